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

Figures come from the schematic (no block is drawn yet) and from the runs named in the last
column. "signoff sim" is `signoff sim signoff/dervish.toml BENCH --corner CORNER`, run here.

| figure | limit | corner | view | result | run |
|---|---|---|---|---|---|
| max code error, -1 dBFS sine near 120 MHz | 1 LSB or less | tt | schematic | 1 LSB | signoff sim sine, tt |
| missing codes, 64-clock ramp | 0 | tt | schematic | 0 | signoff sim ramp, tt |
| bubbles, 64-clock ramp | 0 | tt | schematic | 0 | signoff sim ramp, tt |
| decision time at 1 mV | 1.6 ns or less | tt | schematic | 0.60 ns | signoff sim decision, tt |
| track bandwidth, 0.6 V level | 600 MHz or more | ss_cold | schematic | 693 MHz | signoff sim track, ss_cold |
| comparator noise (estimate) | 3 mV rms or less | tt | schematic | 1.56 mV | signoff sim noise, tt |
| bias start-up | 1 us or less | tt | schematic | 0.13 us | signoff sim startup, tt |
| reset test, unknown outputs | 0 | logic | RTL | 0 | signoff sim logic |

The full table over corners and mismatch samples is written by `signoff run` to spec/table.md.
Rows that are not met yet, and the parts not built yet, are listed in signoff/pending.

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
| `make schematics` | types the schematics out again from cells/*.cell |
| `make testmode CORNER=ff TEMP=27` | the tester sequence: TEST high, the search, 35 bits on SDO |
| `make slice-dc` | preamp gain and trim step at the taps of slices 1, 4 and 7 at -40, 27 and 85 C |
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
| cells | leaf cells: a device list (NAME.cell) with the reason for every size, typed out by cellgen.py into xschem schematics and symbols |
| spice | slice and adc in hand-written or typed-out SPICE, and the dervish macro with its d_cosim bridges |
| rtl | dervish_logic and its d_cosim wrapper |
| benches | ngspice testbenches, one for each figure |
| tools | measurement code: thermometer codes, bisection, the trim bench and its ngspice session |
| tests | tests of the measurement code and the logic; tests/cases holds inputs written here |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review, design failures, slice DC results |
