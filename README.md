# dervish-trim

dervish-trim is a 3-bit, 250 MS/s differential flash ADC hard macro in IHP SG13G2, for the fast
AGC and signal-strength path of a receiver. A bootstrapped NMOS track-and-hold samples the input
on cap_cmim hold capacitors, and seven comparator slices then decide on the held, near-zero-slew
voltages rather than on the moving signal. Each slice has a 5-bit current trim at its preamp
loads. The production tester runs the trim once at 27 C through a test mode, and the chip keeps
the codes in fuses. Every threshold is meant to land within 0.25 LSB (12.5 mV) after that trim.

```
 VINP --50R--[th_switch P]-- HP --+--------------------------------------+
 VINN --50R--[th_switch N]-- HN --+                                      |
 VREFP --[ ladder: 8 rppd segments ]-- VREFN   taps T1..T7                |
   slice k (x7): tgmux (HP,HN or T(k),T(8-k))                             |
                 -> preamp (HP vs T(k), HN vs T(8-k)) + trimdac           |
                 -> strongarm (LCK) -> srlatch -> D[k-1]                  |
 CLK -> clkgen -> CKS/CKSB, EQ, LCK     bias -> tails    trimref -> DAC unit
 adc (SPICE) + dervish_logic (SystemVerilog): TEST, RST_N, D, TRIM_FUSE -> TRIM, DONE, SDO
```

## Results

The comparator slices are simulated as extracted from their drawn layout (doc/slice_layout.md);
th_switch, the ladder, bias, trimref and clkgen are schematics with estimated wire loads. The
model rows come from the real-number model fitted in the same runs (doc/model.md), the logic rows
from Icarus and the flow rows from the routed logic. The figures come from one `bash .ci/run` on a
clean clone of commit 80e2236 (its `signoff run signoff/dervish.toml` leaves spec/table.md and
spec/values.csv in build/signoff/dervish). Every row of the specification was met there, the four
planted faults failed their rows, and both configurations ended SIGNOFF PASS: signoff/dervish.toml
and signoff/slice.toml, which holds DRC, LVS and extraction of the slice, its planted layout fault,
and its decision time at tt, ss_cold and ff_cold. The CI run of commit 9fec9f0 before it gave the
same figures, row for row.

<!-- results table: begin, written by tools/results_table.py -->

| row | limit | from | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| sine, max code error (convert_typical, convert_corners) | 1 LSB or less | extracted slice | 1 | 1 | 1 | 1 |
| ramp, missing codes | 0 | extracted slice | 0 | 0 | 0 | 0 |
| ramp, bubbles | 0 | extracted slice | 0 | 0 | 0 | 0 |
| threshold error after trim | 12.5 mV or less | extracted slice | 4.5 mV | 4.5 mV | (as ss_hot) | 4.5 mV |
| threshold error, five mismatch samples at tt | 12.5 mV or less | extracted slice | 4.5 to 7.5 mV | | | |
| trim reach, either way | 40 mV or more | extracted slice | 60.9 mV | 55.4 mV | (as ss_hot) | 66.5 mV |
| trim reach, five mismatch samples at tt | 40 mV or more | extracted slice | 51.3 to 63.4 mV | | | |
| offset before trim (reported) | none | extracted slice | 4.1 mV; 10.9 to 29.1 mV over samples | | | |
| decision time at 1 mV | 1.6 ns or less | extracted slice | 0.48 ns | 0.94 ns | 1.16 ns | 0.29 ns |
| track bandwidth, worst of 14 gates and both levels | 600 MHz or more | th_switch schematic, extracted slices | | 1238 MHz | 787 MHz | |
| comparator noise, an estimate from .noise | 3 mV rms or less | extracted slice | 1.35 mV | | | |
| power at 1.2 V, 27 C, 250 MS/s | 3 mW or less | extracted slice | 1.57 mW | | | |
| bias start-up | 1 us or less | schematic | 0.12 us | 0.18 us | 0.09 us | 0.09 us |
| pedestal of the track-and-hold (the project's own row) | 2.6 mV or less | th_switch schematic, extracted slices | 1.84 mV | 1.85 mV | 1.90 mV | 1.09 mV |
| SNDR, -1 dBFS at 120.06 MHz | 16 dB or more | model | | 19.17 dB | 19.09 dB | |
| SNDR of the ideal 3-bit quantizer, same record (reported) | none | ideal | | 19.72 dB | 19.72 dB | |
| model agreement, post-trim thresholds | 3 mV or less | model against extracted slice | 0.63 mV | 1.13 mV | 1.14 mV | 0.88 mV |
| model agreement, three mismatch samples at tt | 3 mV or less | model against extracted slice | 1.48 to 1.71 mV | | | |
| logic bench around the model, failures | 0 | RTL in Icarus | 0 | | | |
| reset test, unknown outputs | 0 | RTL in Icarus | 0 | | | |
| flow, route violations | 0 | routed logic | 0 | | | |
| flow, setup slack, slow and fast, 5% derate | 0 ns or more | routed logic | 0.53 ns | | | |
| flow, hold slack, slow and fast, 5% derate | 0 ns or more | routed logic | 0.088 ns | | | |
| ramp at 500 MS/s (stretch) | 0 and 0 | extracted slice | 0 and 0 | | | |
| threshold error 5 mV (stretch, missed) | 5 mV or less | extracted slice | 4.5 mV; 7.5 mV worst sample | 4.5 mV | | 4.5 mV |

<!-- results table: end -->

The trim bench runs its search at 1.2 V and 27 C for each process and then measures at 1.08 and
1.32 V, -40 and 85 C, so its ss_hot column stands for ss_cold too. The model bench likewise trims
at 1.2 V and 27 C, then compares its thresholds with the transistors' at the corner's own supply
and temperature (a mismatch sample at 1.2 V and 27 C, 1.32 V and -40 C, and 1.08 V and 85 C);
its SNDR uses the track, noise, decision law and temperature of the corner. The logic and flow rows run once, with no corner of supply or
temperature; the flow times its own slow and fast Liberty corners.

## Testbenches

Each bench of the sign-off runs alone with the command in the last column. The times are the wall
times of one run at tt in the CI run of the verification cost table below.

| bench | block | what it measures | CPU time at tt | command |
|---|---|---|---|---|
| trim | whole converter with dervish_logic | test-mode search, offset before trim, reach at codes 0 and 31, thresholds after trim at 1.08 and 1.32 V, -40 and 85 C | 21.0 min | `signoff sim signoff/dervish.toml trim --corner tt` |
| sine | whole converter | largest code error on a -1 dBFS tone near 120 MHz | 4.2 min | `signoff sim signoff/dervish.toml sine --corner tt` |
| ramp | whole converter, ladder, clkgen | missing codes and bubbles on a 64-clock ramp | 4.1 min | `signoff sim signoff/dervish.toml ramp --corner tt` |
| ramp_fast | whole converter | the ramp at 500 MS/s | 2.4 min | `signoff sim signoff/dervish.toml ramp_fast --corner tt` |
| power | whole converter | VDDA power on the sine at 250 MS/s | 1.3 min | `signoff sim signoff/dervish.toml power --corner tt` |
| decision | slice, clocked by clkgen | decision time at 1 mV at the operating points of slices 1, 4 and 7 | 2.6 min | `signoff sim signoff/dervish.toml decision --corner tt` |
| track | th_switch, clkgen, seven slices | track bandwidth at all fourteen preamp gates, pedestal, clock phases and EQ | 2.4 min | `signoff sim signoff/dervish.toml track --corner tt` |
| noise | slice | input-referred comparator noise, an estimate from .noise | 6 s | `signoff sim signoff/dervish.toml noise --corner tt` |
| startup | bias | settling after a 10 ns and a 10 us supply ramp | 6 s | `signoff sim signoff/dervish.toml startup --corner tt` |
| model | whole converter with dervish_logic, track, noise, trim_step and decision benches, the real-number model | fit of the model at the corner and sample from thresholds at codes 0 and 31 and a copy of the decision bench, the transistor search at 1.2 V and 27 C, thresholds at the searched codes at the corner's own supply and temperature against the model's, and at ss_hot and ss_cold the model's SNDR | 14.8 min | `signoff sim signoff/dervish.toml model --corner tt` |
| logic | dervish_logic, alone and inside the model | unknown outputs during and after reset in Icarus, and the self-checking bench around the model | 1 s | `signoff sim signoff/dervish.toml logic --corner tt` |
| flow | dervish_logic | the stock OpenROAD flow on sg13g2_stdcell at 4 ns, then route violations and setup and hold slack at the slow and fast corners with a 5% derate | 2.6 min on two cores | `signoff sim signoff/dervish.toml flow --corner tt` |

The benches of the make targets are in benches/extra.toml, outside the sign-off. Their times were
not recorded.

| bench | block | what it measures | command |
|---|---|---|---|
| slice_dc | slice with trimref | preamp gain and trim step at slices 1, 4 and 7 (`make slice-dc`) | `signoff sim benches/extra.toml slice_dc --corner tt` |
| testmode | whole converter with dervish_logic | the TRIM codes after each search step, the edge of DONE and the 35 bits on SDO (`make testmode`) | `signoff sim benches/extra.toml testmode --corner tt` |
| stress | whole converter | device voltages with 100 mV of overrange (`make stress`) | `signoff sim benches/extra.toml stress --corner ff_cold` |
| mc | slice 1 alone in the converter | threshold error before and after trim over mismatch samples (`make mc`) | `signoff sim benches/extra.toml mc --corner tt --samples 50` |

## Verification cost

Wall time of each run in the CI run of commit 359ee02 on a clean clone (`bash .ci/run` with an
empty HOME), where about eight runs shared the eight cores, so each run is close to its CPU time.
The converter benches bound their time step at 40 ps with trtol at 7 (doc/step_control.md), which
about halved their CPU in runs side by side on this machine. The extracted slice was in every bench
that includes a slice.

| bench | clock cycles | time of one run |
|---|---|---|
| trim | 387 | 20.8 to 22.1 min (at tt: search 12.8 min, then 2 min for each of four points) |
| model | the trim's search and thresholds at codes 0 and 31, then one or three compared points, plus the track, noise, trim_step and decision benches | 14.8 min at tt, 17.8 to 18.5 min at the other corners, 20 min for each mismatch sample |
| sine | 69 | 3.8 to 4.8 min |
| ramp | 69 | 3.4 to 4.4 min |
| ramp_fast | 69 | 2.4 min |
| power | 24 | 1.3 min |
| flow | | 2.6 min on two cores |
| decision | 2 | 2.3 to 2.7 min |
| track | 6 | 2.1 to 2.4 min |
| noise, startup, logic | | seconds |

CI_TOTAL

## Getting started

### Prerequisites

| tool | version used here | needed for |
|---|---|---|
| ngspice with its shared library, XSPICE code models and d_cosim | 45 | every bench, `make test` |
| Icarus Verilog | 13.0 | dervish_logic in every converter bench, the logic checks |
| Yosys with read_slang | 0.69 | lint of the logic in `make test` |
| OpenROAD and the OpenROAD flow scripts at `$FLOW_HOME` | 26Q2 | `make flow` |
| xschem | 3.4.7 | `make netlist` |
| Magic | 8.3.629 | extraction and LVS of the slice (run by signoff) |
| Netgen | 1.5.321 | LVS of the slice (run by signoff) |
| KLayout and its Python module | 0.30 | drawing the slice, and its DRC (run by signoff) |
| Python 3 with numpy, pytest and matplotlib | 3.11 | measurement code, tests and plots |
| IHP SG13G2 kit (ihp-sg13g2) under `$PDK_ROOT` | | every netlist, the layout and every bench |
| signoff, the project's sign-off tool | 1.6c | every bench and the sign-off |

The Makefile sets PDK to ihp-sg13g2 whatever the environment holds, because the kit's ngspice
start-up file and xschemrc read it. The slice layout script runs under `$PYTHON_EXE` when that
is set and under python3 otherwise, and it needs the klayout module there. .ci/run installs the
Python packages with pip.

signoff judges every row. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list, and SIGNOFF PARTIAL that part of
the checks was left out.

### First commands

Two commands show that a clone works. `make tb` builds what it simulates first (the leaf
netlists, the drawn and extracted slice, and the logic for d_cosim), so a fresh clone needs no
other step, and `make test` builds the logic it runs.

```
make tb       # whole converter on transistors: ramp and sine through 50 ohm, codes beside the ideal ones
make test     # measurement code, logic quick checks, reset test and d_cosim wiring
```

`make tb CORNER=ss VDD=1.08 TEMP=-40` picks the process corner (tt, ss or ff) and sets supply
and temperature. For each of the ramp and the sine it prints the thermometer words, the output
codes, the ideal 3-bit code of the input difference at each sampling edge below them, and how many
codes differ from the ideal ones. A bench prints nothing while it simulates, so each signoff run
starts and ends with a line that gives the time, the bench, the corner and the exit status.

On a clean clone of commit 3c86d23 with an empty HOME (`git clone`, then `env -i
HOME=$(mktemp -d) PATH=$PATH PDK_ROOT=$PDK_ROOT PDK=sky130A make tb`), `make tb` took 6 min 31 s
of wall time and 6.7 min of CPU: about 15 s for the netlists, the slice and the logic, then the
ramp and the sine at about 3 min each. `make test` on another clean clone of that commit took 25 s
of wall time and 26 s of CPU. Both were measured with /usr/bin/time on an 8-core machine while
the last part of a CI run shared it.

### Other targets

| target | what it does |
|---|---|
| `make netlist` | xschem schematics of the leaf cells to SPICE in build/netlist |
| `make schematics` | types out again the trim DAC schematic (cells/trimdac.py) and spice/adc.sp |
| `make testmode CORNER=ff TEMP=27` | the tester sequence on the whole converter (see below) |
| `make slice-dc` | preamp gain and trim step at the taps of slices 1, 4 and 7 at -40, 27 and 85 C |
| `make slice-gds` | draws the comparator slice (layout/slice.py) and runs the project's own rule script on it |
| `make slice-pex` | extracts the drawn slice into build/layout/slice_pex.spice and checks its DRC, LVS and extraction |
| `make slice-plot` | the layout picture in doc/slice_layout.png |
| `make stress` | device voltages of the whole converter at ff, 1.32 V, -40 and 85 C, with overrange (doc/stress.md) |
| `make mc` | 50 fixed-seed mismatch samples of slice 1 before and after trim (doc/mc.md) |
| `make crossings` | the shortest bench of each block at four crossings of process, supply, temperature and passives (doc/crossings.md) |
| `make model-fit CORNER=ss_cold` | the model bench at one corner; the fitted parameters land in build/model/ss_cold/model.params |
| `make sndr CORNER=ss_cold` | long records on that fit at 250 and 500 MS/s over input frequency (doc/sndr_ss_cold.md and .png); runs the fit first if the corner has none |
| `make flow` | dervish_logic through the OpenROAD flow and OpenSTA at slow and fast (flow/run.sh, output in build/flow) |
| `make signoff` | `signoff run signoff/dervish.toml` |

Every simulating target depends on the files it simulates, so a changed schematic, layout script
or logic source is rebuilt before the run and nothing is rebuilt when nothing changed.

`make testmode` raises TEST on the whole converter and prints what a tester sees, read from the
bench's waveforms by tools/testmode_report.py. The search table gives the TRIM code of each slice
(decimal and bits 4 to 0) after edge 2, where the search starts at 16, and after the edge that
decides each bit. Then come the edge after which DONE rises and its time, and the 35 bits on SDO
in the order in which they are read (edge 53 + i carries fuse bit i, slice 1 first, LSB first),
with each slice's code decoded. The run fails if SDO differs from the search's last codes, if a
step changes more than its own bit, or if DONE does not rise after edge 52. At ff, 1.2 V and 27 C,
`make testmode CORNER=ff TEMP=27` at commit a862af8 printed the lines below. Every slice ended
on code 16 there. The bench draws no mismatch sample.

```
CLK 250.0 MHz, TEST rises at 8.025 ns, edge 0 (the first to sample TEST high) at 10.002 ns

search: TRIM of each slice after the edge that decides a bit, as code and bits 4..0
step  bit  edge  slice 1    slice 2    slice 3    slice 4    slice 5    slice 6    slice 7
start  -       2  16 10000  16 10000  16 10000  16 10000  16 10000  16 10000  16 10000
1      4      12  24 11000  24 11000  24 11000  24 11000  24 11000  24 11000  24 11000
2      3      22  20 10100  20 10100  20 10100  20 10100  20 10100  20 10100  20 10100
3      2      32  18 10010  18 10010  18 10010  18 10010  18 10010  18 10010  18 10010
4      1      42  17 10001  17 10001  17 10001  17 10001  17 10001  17 10001  17 10001
5      0      52  16 10000  16 10000  16 10000  16 10000  16 10000  16 10000  16 10000

DONE rises after edge 52, at 218.062 ns (208.060 ns after edge 0)

SDO: fuse bit i read at edge 53 + i, slice 1 first, LSB first
  slice 1: fuse bits  0 to  4, edges 53 to 57: 0 0 0 0 1  code 16
  slice 2: fuse bits  5 to  9, edges 58 to 62: 0 0 0 0 1  code 16
  slice 3: fuse bits 10 to 14, edges 63 to 67: 0 0 0 0 1  code 16
  slice 4: fuse bits 15 to 19, edges 68 to 72: 0 0 0 0 1  code 16
  slice 5: fuse bits 20 to 24, edges 73 to 77: 0 0 0 0 1  code 16
  slice 6: fuse bits 25 to 29, edges 78 to 82: 0 0 0 0 1  code 16
  slice 7: fuse bits 30 to 34, edges 83 to 87: 0 0 0 0 1  code 16
sdo 00001000010000100001000010000100001 (word 0x421084210)
```

The d_cosim link in ngspice lowers the case of the logic's file name. A checkout whose path has
capitals is reached through a lowercase twin of that path, which `make cosim-link` creates.

## Pins

| pin | direction | level | use |
|---|---|---|---|
| VDDA, VSSA | supply | 1.08 to 1.32 V | analog and clocks |
| VDDD, VSSD | supply | as VDDA | dervish_logic |
| VINP, VINN | input | 0.7 V +- 100 mV | signal, 400 mV differential full scale |
| VREFP, VREFN | input | 0.8 V, 0.6 V | ladder reference from the chip |
| CLK | input | CMOS | 250 MS/s, 50% duty, sampling on the rising edge |
| D[6:0] | output | CMOS | thermometer code, D[k-1] from slice k |
| TEST | input | CMOS | 1 selects test mode |
| RST_N | input | CMOS | logic reset, active low |
| TRIM_FUSE[34:0] | input | CMOS | mission-mode trim, slice k in bits 5k-1 to 5k-5 |
| DONE, SDO | output | CMOS | test-mode result |

## Tester procedure

Hold RST_N high, run CLK at 250 MHz and raise TEST. The search takes two cycles of
synchronisation and five steps of ten cycles, then DONE rises and SDO shifts the 35 bits out,
slice 1 first and LSB first, one bit for each CLK rising edge. Counting edge 0 as the first rising
edge that samples TEST high, DONE rises after edge 52 and SDO bit i is read at edge 53 + i. The
tester blows the fuses with that word and lowers TEST. The sequence is 87 cycles.

## Layout of the repository

| folder | contents |
|---|---|
| cells | leaf cells: drawn xschem schematics and symbols, with the reason for every size beside its device; trimdac.py types out the trim DAC's bit cells |
| spice | slice and adc in hand-written or typed-out SPICE, and the dervish macro with its d_cosim bridges |
| rtl | dervish_logic and its d_cosim wrapper |
| model | the real-number model of the converter around dervish_logic, and its threshold, search and record testbenches (doc/model.md) |
| flow | the OpenROAD configuration, the timing constraints and the script that runs the flow and OpenSTA |
| benches | ngspice testbenches, one for each figure |
| tools | measurement code: thermometer codes, bisection, the trim and model benches, the FFT, the flow's report reader, and the scripts behind the plots |
| tests | tests of the measurement code and the logic; tests/cases holds inputs written here |
| signoff | the sign-off configuration, the locked limits and the pending list |
| layout | the slice layout script, the finger merge of the extracted netlist and the layout plot |
| doc | datasheet, design description, model notes, design review, design failures, and the results of the slice DC, slice layout, stress, mismatch, crossing and SNDR runs |
