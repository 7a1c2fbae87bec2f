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
at 1.2 V and 27 C, and its agreement compares thresholds there; its SNDR uses the track, noise and
temperature of the corner. The logic and flow rows run once, with no corner of supply or
temperature; the flow times its own slow and fast Liberty corners.

## Testbenches

Each bench of the sign-off runs alone with the command in the last column. The times are those of
the verification cost table below.

| bench | block | what it measures | CPU time at tt | command |
|---|---|---|---|---|
| trim | whole converter with dervish_logic | test-mode search, offset before trim, reach at codes 0 and 31, thresholds after trim at 1.08 and 1.32 V, -40 and 85 C | 22.3 min | `signoff sim signoff/dervish.toml trim --corner tt` |
| sine | whole converter | largest code error on a -1 dBFS tone near 120 MHz | 5.3 min | `signoff sim signoff/dervish.toml sine --corner tt` |
| ramp | whole converter, ladder, clkgen | missing codes and bubbles on a 64-clock ramp | 5.1 min | `signoff sim signoff/dervish.toml ramp --corner tt` |
| ramp_fast | whole converter | the ramp at 500 MS/s | 3.1 min | `signoff sim signoff/dervish.toml ramp_fast --corner tt` |
| power | whole converter | VDDA power on the sine at 250 MS/s | 2.3 min | `signoff sim signoff/dervish.toml power --corner tt` |
| decision | slice, clocked by clkgen | decision time at 1 mV at the operating points of slices 1, 4 and 7 | 1.6 min | `signoff sim signoff/dervish.toml decision --corner tt` |
| track | th_switch, clkgen, seven slices | track bandwidth at all fourteen preamp gates, pedestal, clock phases and EQ | 1.4 min | `signoff sim signoff/dervish.toml track --corner tt` |
| noise | slice | input-referred comparator noise, an estimate from .noise | 2 s | `signoff sim signoff/dervish.toml noise --corner tt` |
| startup | bias | settling after a 10 ns and a 10 us supply ramp | 1 s | `signoff sim signoff/dervish.toml startup --corner tt` |
| model | whole converter with dervish_logic, track, noise and trim_step benches, the real-number model | fit of the model at the corner and sample, the transistor search and thresholds at mid-code and after trim at 1.2 V and 27 C, the model's thresholds at the same codes, and at ss_hot and ss_cold the model's SNDR | 11.0 min | `signoff sim signoff/dervish.toml model --corner tt` |
| logic | dervish_logic, alone and inside the model | unknown outputs during and after reset in Icarus, and the self-checking bench around the model | 1 s | `signoff sim signoff/dervish.toml logic --corner tt` |
| flow | dervish_logic | the stock OpenROAD flow on sg13g2_stdcell at 4 ns, then route violations and setup and hold slack at the slow and fast corners with a 5% derate | 2.0 min on two cores | `signoff sim signoff/dervish.toml flow --corner tt` |

The benches of the make targets are in benches/extra.toml, outside the sign-off. Their times were
not recorded.

| bench | block | what it measures | command |
|---|---|---|---|
| slice_dc | slice with trimref | preamp gain and trim step at slices 1, 4 and 7 (`make slice-dc`) | `signoff sim benches/extra.toml slice_dc --corner tt` |
| testmode | whole converter with dervish_logic | the tester sequence and the 35 bits on SDO (`make testmode`) | `signoff sim benches/extra.toml testmode --corner tt` |
| stress | whole converter | device voltages with 100 mV of overrange (`make stress`) | `signoff sim benches/extra.toml stress --corner ff_cold` |
| mc | slice 1 alone in the converter | threshold error before and after trim over mismatch samples (`make mc`) | `signoff sim benches/extra.toml mc --corner tt --samples 50` |

## Verification cost

Wall time of one run at tt in the CI run of commit 80e2236 on a clean clone, where about eight
runs shared the eight cores, so each is close to its CPU time. The extracted slice was in every
bench that includes a slice.

| bench | clock cycles | time |
|---|---|---|
| trim | 387 | 22.3 min |
| model | about 170 of the converter, plus the track, noise and trim_step benches | 11.0 min (10.7 to 11.1 min over its seven runs) |
| sine | 69 | 5.3 min |
| ramp | 69 | 5.1 min |
| ramp_fast | 69 | 3.1 min |
| power | 24 | 2.3 min |
| flow | | 2.0 min on two cores |
| decision | 2 | 1.6 min |
| track | 6 | 1.4 min |
| noise | | 2 s |
| logic | | 1 s |
| startup | | 1 s |

The whole CI took 53.3 min of wall time and 346 CPU minutes on eight cores, against the 30 min
that the specification aims at. The eight trim runs (three processes and five mismatch samples)
and the seven model runs (four corners and three samples) set the wall time, and the planted
ladder fault adds two more model runs after them. The converter with the extracted slices costs
about 3.5 s of CPU per clock cycle in the trim and model benches at tt.

## Getting started

The project needs ngspice 45 with its shared library and XSPICE code models, xschem, Icarus
Verilog 13, Yosys with read_slang, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
sign-off tool that judges every row. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

```
make tb       # whole converter on transistors: ramp and sine through 50 ohm, prints the codes
make test     # measurement code, logic quick checks, reset test and d_cosim wiring
```

`make tb CORNER=ss VDD=1.08 TEMP=-40` picks the process corner (tt, ss or ff) and sets supply
and temperature. Other targets:

| target | what it does |
|---|---|
| `make netlist` | xschem schematics of the leaf cells to SPICE in build/netlist |
| `make schematics` | types out again the trim DAC schematic (cells/trimdac.py) and spice/adc.sp |
| `make testmode CORNER=ff TEMP=27` | the tester sequence: TEST high, the search, 35 bits on SDO |
| `make slice-dc` | preamp gain and trim step at the taps of slices 1, 4 and 7 at -40, 27 and 85 C |
| `make slice-gds` | draws the comparator slice (layout/slice.py) and runs the project's own rule script on it |
| `make slice-pex` | extracts the drawn slice for the benches and checks its DRC, LVS and extraction |
| `make slice-plot` | the layout picture in doc/slice_layout.png |
| `make stress` | device voltages of the whole converter at ff, 1.32 V, -40 and 85 C, with overrange (doc/stress.md) |
| `make mc` | 50 fixed-seed mismatch samples of slice 1 before and after trim (doc/mc.md) |
| `make crossings` | the shortest bench of each block at four crossings of process, supply, temperature and passives (doc/crossings.md) |
| `make model-fit CORNER=ss_cold` | the model bench at one corner; the fitted parameters land in build/model/ss_cold/model.params |
| `make sndr CORNER=ss_cold` | long records on that fit at 250 and 500 MS/s over input frequency (doc/sndr_ss_cold.md and .png) |
| `make flow` | dervish_logic through the OpenROAD flow and OpenSTA at slow and fast (flow/run.sh, output in build/flow) |
| `make signoff` | `signoff run signoff/dervish.toml` |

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
