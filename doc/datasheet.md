# dervish-trim datasheet

dervish-trim is a 3-bit, 250 MS/s pseudo-differential flash ADC hard macro in IHP SG13G2, made for
the fast AGC and signal-strength path of a receiver. It takes a 400 mV differential input around
0.7 V and gives a 7-bit thermometer code on D[6:0] one clock after each sample. A bootstrapped
track-and-hold samples the input at the rising edge of CLK, and seven comparator slices decide on
the held voltage. Each slice carries a 5-bit trim. The production tester runs the trim once at
27 C through a test mode and blows the result into the chip's fuses, which the chip then drives on
TRIM_FUSE. After that trim every threshold is meant to stay within 12.5 mV (0.25 LSB) over the
full supply and temperature range. doc/design.md describes the circuits.

## Block diagram

```
                  +------------------- dervish --------------------+
VINP, VINN ------>| th_switch P and N, hold nodes HP and HN        |
VREFP, VREFN ---->| ladder, taps T1 to T7                          |
CLK ------------->| clkgen: CKS, CKSB, EQ, LCK     bias, trimref   |
                  |                                                |
                  | seven slices: tgmux, preamp and trimdac,       |
                  | strongarm, srlatch                             |---> D[6:0]
                  |      ^ TRIM[34:0]                   | D[6:0]   |
                  |      |                              v          |
TEST, RST_N ----->| dervish_logic: TEST synchroniser, trim         |---> DONE
TRIM_FUSE[34:0] ->| search, fuse multiplexer, SDO shifter          |---> SDO
                  +------------------------------------------------+
   VDDA, VSSA: analog blocks and clocks      VDDD, VSSD: dervish_logic
```

## Pins

| pin | direction | level | source or load in the benches | use |
|---|---|---|---|---|
| VDDA, VSSA | supply | 1.08 to 1.32 V | about 1.3 mA at 1.2 V, 27 C, 250 MS/s | analog blocks and clocks |
| VDDD, VSSD | supply | as VDDA | about 2.4 mW in mission mode and 3.5 mW in test mode at 1.2 V, 25 C (estimate, below) | dervish_logic, outside the power figure |
| VINP, VINN | input | 0.7 V plus or minus 100 mV each | 50 ohm source each; 740 to 750 fF in track and 35 fF in hold at each pin (below) | signal, 400 mV differential full scale |
| VREFP, VREFN | input | 0.8 V and 0.6 V | ideal sources, about 920 ohm of ladder between them (0.22 mA) | ladder reference from the chip |
| CLK | input | CMOS, VDDA levels | 50 ohm source, 50 ps edges, 50% duty (45 to 55% allowed, below); 21 um of gate at 0.13 um in clkgen | sampling on the rising edge |
| D[6:0] | output | CMOS, VDDA levels | the extracted slice's own wiring, then the logic through an ideal bridge | thermometer code, D[k-1] from slice k |
| TEST | input | CMOS, VDDD levels | asynchronous, synchronised in dervish_logic | 1 selects test mode |
| RST_N | input | CMOS, VDDD levels | asynchronous | logic reset, active low; must be low while VDDD comes up |
| TRIM_FUSE[34:0] | input | CMOS, VDDD levels | static | mission-mode trim, slice k in bits 5k-1 to 5k-5 |
| DONE, SDO | output | CMOS, VDDD levels | 50 ps edges from the logic model | test-mode result |

The input capacitance comes from `signoff sim benches/input_cap.toml input_cap --corner tt` on
commit 394d458. The bench is the track bench's circuit (both th_switch, clkgen and seven extracted
slices at mid-code) and integrates the current through each 50 ohm source resistor after a 10 mV
step. In track it found 749 fF at VINP at 0.6 V and 740 fF at VINN at 0.8 V, and in hold 35 fF at
each. The hold node accounts for 450 to 550 fF of the track figure (the 100 fF hold capacitor and
seven tgmux and preamp gates). Most of the rest is probably BOT, the boost capacitor's bottom plate
with CBN (150 fF), which follows the input through MBI during track. The driver of VINP and VINN must
therefore deliver a charge step of about 750 fF times the input change in each track phase.
These figures are taken from a 10 mV common-mode step on both inputs at once; a differential
change of the input draws more charge.

The logic inputs switch at 0.4 and 0.6 of VDDD in the benches. D[k-1] is 1 when VINP - VINN is
above the threshold of slice k, (k - 4) x 50 mV, so D[0] rises first as the input goes up. The
benches load D only with the slice's extracted wiring. The route from D to the logic, and the
reference's own output impedance, are not covered and must be checked when the macro is placed.

## Operating conditions

| parameter | minimum | typical | maximum |
|---|---|---|---|
| VDDA, VDDD | 1.08 V | 1.2 V | 1.32 V |
| temperature | -40 C | 27 C | 85 C |
| clock | | 250 MHz | 500 MHz (stretch, tested at tt only) |
| CLK duty cycle | 45% | 50% | 55% |
| input common mode | | 0.7 V | |
| differential full scale | | 400 mV (one LSB is 50 mV) | |
| trim, run by the tester | | 1.2 V, 27 C | |

Every figure below is judged at these corners:

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |

The trim bench trims at each process, 1.2 V and 27 C, then measures at 1.08 and 1.32 V and at
-40 and 85 C itself, so its ss_hot run stands for ss_cold too.

Every bench drives CLK at 50% duty, and no other duty cycle has been simulated. The 45 to 55%
range is derived from the clock phases at ss_cold (track bench, CI run of 5fd96d7). A high time
of 1.8 ns starts track 2.47 ns after the sampling edge, still 0.47 ns after D is valid (2.0 ns),
and a low time of 1.8 ns leaves 0.52 ns from the release of EQ to the next sampling edge, about
2.5 preamp time constants. A high time under 1.33 ns would start track before the slowest slice
has decided.

## Mission-mode timing

The sample taken at a rising edge of CLK appears on D after the latch clock and the decision, and
stays there until the next decision. Capture D with the next rising edge of CLK.

| interval | tt | ss_cold | ff_cold |
|---|---|---|---|
| sampling edge to D valid (CLK to LCK plus the decision at 1 mV) | 1.0 ns | 2.0 ns | 0.7 ns |
| next rising edge to the earliest change of D (CLK to LCK) | 0.55 ns | 0.82 ns | 0.41 ns |

A larger overdrive decides sooner than 1 mV, but D cannot change before LCK rises. The figures
come from the track and decision benches of the CI run of commit 5fd96d7, and the ss_cold column
was measured again on commit 394d458 (`signoff sim signoff/dervish.toml track --corner ss_cold`
gave 0.817 ns from CLK to LCK, and the decision bench 1.158 ns). CLK to LCK is the track bench's
figure, from half supply on CLK to half supply on LCK with both th_switch and seven slices on
clkgen. flow/dervish_logic.sdc quotes 0.76 ns from the decision bench instead, which counts from
the start of its source's clock edge (0.74 ns from half supply) and drives no th_switch.

dervish_logic is timed with D arriving between 0.31 ns and 2.22 ns after the rising edge of CLK.
The latest arrival covers CLK to LCK (0.82 ns) and the decision at 1 mV (1.16 ns) at ss_cold with
0.24 ns for the route. In the routed netlist of `make flow` on commit 394d458 the worst path has
0.53 ns of setup slack at the slow corner with a 5% derate, so the route from the slices to the
logic may add up to about 0.5 ns before the timing must be run again.

## Results

The results table is written by `make results` (tools/results_table.py) from the values.csv of
one `signoff run signoff/dervish.toml`, and the same table goes into README.md. It names the
commit and the command of its run, and the generator stops on a missing row, corner or sample
or on a line that it cannot read. The table below comes from one `bash .ci/run` on a clean
clone of commit 359ee02 with an empty HOME, which ended SIGNOFF PASS on both configurations.
In every bench that contains a comparator slice, the slice is the netlist
extracted from its drawn layout and the other blocks are schematics with estimated wire loads.
The model rows come from the real-number model, fitted in the same run at the same corner and
sample (doc/model.md). Each row can be run alone with `signoff sim signoff/dervish.toml BENCH
--corner CORNER`. The rows marked stretch are printed and gate nothing.

The trim bench finds each threshold by bisection, so a threshold is known only to within a bin.
From commit d0d4e92 on it reports the pessimistic edge of the bin and prints the bin beside the
figure (trim.threshold_error_resolution_mv and the like):

| row | figure reported | bin |
|---|---|---|
| threshold_error, threshold_error_mismatch, threshold_error_5mv | edge farther from zero | 1 mV |
| trim_reach, trim_reach_mismatch | edge nearer zero (a difference of two bisected thresholds) | 2.34 mV |
| offset_before_trim | larger magnitude | 0.625 mV |

<!-- results table: begin, written by tools/results_table.py -->

From `bash .ci/run, which runs signoff run signoff/dervish.toml` on commit 359ee02 (build/signoff/dervish/spec/values.csv), every row of signoff/dervish.toml with its figure at each corner and mismatch sample.

| row | figure | netlist | limit | unit | worst | tt | ss_hot | ss_cold | ff_cold | samples |
|---|---|---|---|---|---|---|---|---|---|---|
| convert_typical | sine.max_code_error_lsb | schematic | at most 1 | LSB | 1.0 | 1.0 |  |  |  |  |
| convert_corners | sine.max_code_error_lsb | schematic | at most 1 | LSB | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 |  |
| ramp_missing_codes | ramp.missing_codes | schematic | at most 0 |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |  |
| ramp_bubbles | ramp.bubbles | schematic | at most 0 |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |  |
| threshold_error | trim.threshold_error_mv | schematic | at most 12.5 | mV | 5.0 | 5.0 | 5.0 |  | 5.0 |  |
| threshold_error_mismatch | trim.threshold_error_mv | schematic | at most 12.5 | mV | 8.0 |  |  |  |  | tt: 8.0, 5.0, 5.0, 5.0, 7.0 |
| trim_reach | trim.reach_mv | schematic | at least 40 | mV | 54.219 | 59.688 | 54.219 |  | 65.312 |  |
| trim_reach_mismatch | trim.reach_mv | schematic | at least 40 | mV | 50.156 |  |  |  |  | tt: 56.094, 62.031, 55.313, 50.156, 62.188 |
| offset_before_trim | trim.offset_before_mv | schematic | reported | mV | 11.875 to 29.375 |  |  |  |  | tt: 29.375, 18.125, 11.875, 20.0, 12.5 |
| decision_time | decision.t_decide_ns | schematic | at most 1.6 | ns | 1.15756 | 0.477331 | 0.944704 | 1.15756 | 0.287212 |  |
| comparator_noise | noise.vn_in_mv | schematic | at most 3 | mV rms | 1.35104 | 1.35104 |  |  |  |  |
| track_bandwidth | track.bw_mhz | schematic | at least 600 | MHz | 787.342 |  | 1238.49 | 787.342 |  |  |
| power | power.p_mw | schematic | at most 3 | mW | 1.56739 | 1.56739 |  |  |  |  |
| bias_startup | startup.settle_us | schematic | at most 1 | us | 0.175033 | 0.121437 | 0.175033 | 0.0873909 | 0.0858003 |  |
| sndr | model.sndr_db | schematic | at least 16 | dB | 19.162 |  | 19.204 | 19.162 |  |  |
| sndr_ideal | model.sndr_ideal_db | schematic | reported | dB | 19.721 |  | 19.721 | 19.721 |  |  |
| model_agreement | model.threshold_agreement_mv | schematic | at most 3 | mV | 1.836 | 1.183 | 1.836 | 1.36 | 1.718 |  |
| model_agreement_mismatch | model.threshold_agreement_mv | schematic | at most 3 | mV | 2.694 |  |  |  |  | tt: 1.808, 2.446, 2.694 |
| logic_bench | logic.failures | configured | at most 0 |  | 0.0 | 0.0 |  |  |  |  |
| logic_reset | logic.unknown_outputs | configured | at most 0 |  | 0.0 | 0.0 |  |  |  |  |
| flow_violations | flow.route_violations | configured | at most 0 |  | 0.0 | 0.0 |  |  |  |  |
| flow_setup_slack | flow.setup_slack_ns | configured | at least 0 | ns | 0.5325 | 0.5325 |  |  |  |  |
| flow_hold_slack | flow.hold_slack_ns | configured | at least 0 | ns | 0.0877 | 0.0877 |  |  |  |  |
| ramp_500_missing_codes | ramp_fast.missing_codes | schematic | at most 0 (stretch) |  | 0.0 | 0.0 |  |  |  |  |
| ramp_500_bubbles | ramp_fast.bubbles | schematic | at most 0 (stretch) |  | 0.0 | 0.0 |  |  |  |  |
| threshold_error_5mv | trim.threshold_error_mv | schematic | at most 5 (stretch) | mV | 5.0 | 5.0 | 5.0 |  | 5.0 |  |
| threshold_error_5mv_mismatch | trim.threshold_error_mv | schematic | at most 5 (stretch) | mV | 8.0 |  |  |  |  | tt: 8.0, 5.0, 5.0, 5.0, 7.0 |
| pedestal | track.pedestal_mv | schematic | at most 2.6 | mV | 1.90107 | 1.83567 | 1.85096 | 1.90107 | 1.09007 |  |

<!-- results table: end -->

signoff's own table labels these netlists "schematic", although its note lists only th_switch,
clkgen, ladder, bias and trimref as simulated without layout, and the slice's cells.spice in
each run folder is the extracted one. The same CI run also signed off the drawn slice alone
(`signoff run signoff/slice.toml`, SIGNOFF PASS): DRC, LVS and extraction are clean, and its
decision time on the extracted netlist is 0.48 ns at tt, 1.16 ns at ss_cold and 0.29 ns at
ff_cold.

track_bandwidth comes from a common-mode step, 10 mV on both inputs at once; for a differential
input the extracted slice's track bandwidth falls below 600 MHz at ss_cold.

Outside the sign-off, `make stress` found at most 1.449 V across any two terminals of any device
at ff, 1.32 V, -40 and 85 C with 100 mV of overrange, against 1.5 V (doc/stress.md). `make mc`
gave at most 9.1 mV of threshold error after trim over 50 mismatch samples of slice 1, a bin
centre of 0.625 mV bins, so 9.4 mV at the pessimistic edge (doc/mc.md).

## Views delivered

Every view is built from the sources in the repository, and none of the built files is committed.

| view | cells | source | built file | made by |
|---|---|---|---|---|
| schematic netlists | th_switch, ladder, tgmux, preamp, trimdac, strongarm, srlatch, bias, trimref, clkgen | cells/NAME.sch (xschem) | build/netlist/NAME.spice | `make netlist` |
| slice and converter netlists | slice, adc, dervish (adc with the logic in d_cosim) | spice/slice.sp, spice/adc.sp, spice/dervish.sp | | hand-written, adc.sp typed out by spice/adc.py |
| slice layout | slice | layout/slice.py (KLayout) | build/layout/slice.gds | `make slice-gds` |
| extracted slice | slice | the slice GDS | build/layout/slice_pex.spice | `make slice-pex` (Magic, fingers merged) |
| logic | dervish_logic | rtl/dervish_logic.sv (SystemVerilog) | | |
| routed logic | dervish_logic | the RTL, flow/config.mk, flow/dervish_logic.sdc | build/flow/results/ihp-sg13g2/dervish_logic/base/6_final.gds, .def, .v, .spef, .odb | `make flow` |
| real-number model | dervish (adc and logic) | model/dervish_model.sv | fitted parameters in build/model/CORNER/model.params | `make model-fit` |
| Liberty | none | | | |

There is no Liberty view of the macro. Its timing at the D, TRIM and clock pins is analog: D
moves at a time that depends on the overdrive (the decision law in doc/model.md), and the
sign-off judges the converter through its transistor benches and its real-number model rather
than through a characterised cell. Only the slice is drawn, so there is no layout of the whole
macro, and th_switch, ladder, bias, trimref and clkgen exist as schematics with estimated wire
loads.

## Logic power

dervish_logic runs on VDDD, outside the 3 mW power row. `python3 tools/logic_power.py` estimates
its power with OpenSTA on the routed result of `make flow` (typical Liberty, 1.2 V and 25 C, with
the routed parasitics). CLK runs at 250 MHz, and each D toggles on half of the clock cycles in
both modes, since the slices carry a signal in mission mode and sit at balance during the search.
TRIM_FUSE and RST_N are static. OpenSTA carries those input activities through the logic.

| mode | total | clock tree | flip-flops | other gates | leakage |
|---|---|---|---|---|---|
| mission (TEST low) | 2.41 mW | 0.91 mW | 1.47 mW | 0.03 mW | 0.15 uW |
| test (TEST high, the search) | 3.46 mW | 0.91 mW | 2.00 mW | 0.54 mW | 0.16 uW |

The figures come from the flow and the script on commit 394d458. In mission mode no register
of the search engine moves, but all 111 flip-flops are still clocked, and their clock pins and
the clock tree make up nearly all of the 2.4 mW. This is an estimate from propagated activity,
not from a simulation of the netlist.

## Curves

![output code against a ramp](ramp_codes.png)

The ramp bench sweeps the source difference from -220 to +220 mV over 64 clocks at 250 MS/s, and
each sample after the four warm-up clocks is plotted at the difference of its sampling edge, over
the ideal transfer. The data are the ramp bench at tt from the CI run of commit 5fd96d7, plotted in
that clone by `python3 tools/plot_ramp.py build/signoff/dervish/spec/ramp/tt/codes.txt
'signoff run signoff/dervish.toml, CI of 5fd96d7, ramp at tt' doc/ramp_codes.png`.

![decision time against overdrive](decision_overdrive.png)

Each point is the time from LCK to D at one overdrive in the model bench's copy of the decision
bench at ss_cold (ss process, 1.08 V, -40 C), and the line is the decision law that the model
fitted through the points at 0.3, 1 and 10 mV. The run is `make model-fit CORNER=ss_cold`, and
`python3 tools/plot_decision.py` drew the plot from the model_decision.json and model.params that
it left in build/model/ss_cold.

![SNDR against input frequency](sndr_ss_cold.png)

This is the SNDR of the fitted model for a -1 dBFS tone at 250 and 500 MS/s, next to the ideal
3-bit quantizer. `make sndr` drew it from the parameters of `make model-fit CORNER=ss_cold`
(doc/sndr_ss_cold.md).

![threshold error before and after trim](mc.png)

The histogram shows the threshold error of slice 1 over 50 mismatch samples at tt, before trim at
mid-code and after trim at the worst of 1.2 V, 27 C and the four ends of supply and temperature.
tools/mc_report.py drew it from the run `signoff sim benches/extra.toml mc --corner tt --samples
50 -j 8 --out build/mc/tt` (doc/mc.md).

![layout of the comparator slice](slice_layout.png)

This is one comparator slice (97.3 x 39.4 um) as layout/slice.py draws it. `make slice-plot`
renders it from build/layout/slice.gds (doc/slice_layout.md).

## Tester procedure

1. Apply VDDA and VDDD at 1.2 V at 27 C, VREFP at 0.8 V and VREFN at 0.6 V. Park VINP and VINN at
   0.7 V, since test mode does not use them. The bias settles within 1 us.
2. Run CLK at 250 MHz with 50% duty, and hold TEST low.
3. Pulse RST_N low, then hold it high. The logic has no power-on reset of its own: flops that
   power up in the middle of a search with TEST high would finish that search from whatever the
   vote counters held, so RST_N must be low at power-up or pulsed before TEST rises.
4. Raise TEST between two rising edges of CLK, for example at a falling edge. The first rising
   edge that samples TEST high is edge 0.
5. Wait for DONE. It rises after edge 52, 208 ns after edge 0 at 250 MHz. A part whose DONE is
   not high by edge 60 has failed.
6. Read SDO at the rising edges 53 to 87, one bit for each edge. The bit read at edge 53 + i is
   fuse bit i (i = 0 to 34).
7. Blow the fuses with that word, TRIM_FUSE[i] = SDO bit i.
8. Lower TEST at any time after edge 87. TRIM follows TRIM_FUSE from the second rising edge after
   that and DONE falls at the third.
9. The part is now in mission mode and D[6:0] carries the thermometer code.

The whole sequence from edge 0 to the last bit is 87 cycles, 348 ns at 250 MHz. If TEST is raised
close to a rising edge, edge 0 may come one edge later. DONE marks edge 52 in either case, so the
tester should count from DONE rather than from TEST. While TEST is high the searched codes are in
force, and once TEST falls the slices run on TRIM_FUSE, so the fuses must hold the word before
the part is used.

## Test-mode timing

Edge 0 is the first rising edge of CLK that samples TEST high, and "after edge n" means the value
that the logic launches at edge n, which a tester strobes at edge n + 1.

| edge | what happens |
|---|---|
| before 0 | TEST rises, asynchronously |
| 0 | the first synchroniser flip-flop takes TEST |
| 1 | the synchronised TEST is high, and TRIM shows the cleared search register (code 0) |
| 2 | the search starts with code 16 (bit 4 set) on every slice |
| 3, 4 | settle, decisions not counted |
| 5 to 12 | eight decisions counted for bit 4; at edge 12 bit 4 is kept or cleared and bit 3 is set |
| 15 to 22 | eight decisions for bit 3; at edge 22 bit 3 is decided and bit 2 is set |
| 25 to 32 | eight decisions for bit 2; at edge 32 bit 2 is decided and bit 1 is set |
| 35 to 42 | eight decisions for bit 1; at edge 42 bit 1 is decided and bit 0 is set |
| 45 to 52 | eight decisions for bit 0; at edge 52 the codes are final |
| 52 | DONE rises and SDO carries fuse bit 0 |
| 53 + i | the tester reads fuse bit i on SDO (i = 0 to 34) |
| 87 | the last bit (fuse bit 34, bit 4 of slice 7) is read |
| after 87 | SDO stays low and DONE high while TEST is high |
| TEST falls, then 2 | TRIM shows TRIM_FUSE |
| TEST falls, then 3 | DONE falls |

A decision counted at edge n is the one that the comparator took at the sampling edge n - 1.
Five or more ones out of eight keep the trial bit, and a one means the slice's threshold is still
below its tap.

![test-mode timing](testmode_timing.png)

The picture comes from `python3 tools/testmode_wave.py`, an Icarus run of rtl/dervish_logic.sv
with a behavioural slice model of fixed offsets (tools/testmode_wave_tb.sv). With offsets of +12,
-7, +3, -1, +24, -17 and +6 mV on slices 1 to 7 and 2.04 mV per DAC unit, the search returns the
codes 13, 17, 15, 16, 10, 20 and 14, and SDO carries the word 0x3a8a83e2d.

## Fuse map

| fuse bits | slice | code bits |
|---|---|---|
| 4 to 0 | 1 (D[0], threshold -150 mV) | 4 to 0 |
| 9 to 5 | 2 (D[1], -100 mV) | 4 to 0 |
| 14 to 10 | 3 (D[2], -50 mV) | 4 to 0 |
| 19 to 15 | 4 (D[3], 0 mV) | 4 to 0 |
| 24 to 20 | 5 (D[4], +50 mV) | 4 to 0 |
| 29 to 25 | 6 (D[5], +100 mV) | 4 to 0 |
| 34 to 30 | 7 (D[6], +150 mV) | 4 to 0 |

Fuse bit 5(k - 1) + b is bit b of the code of slice k, and SDO sends the bits in that order.

Code c (0 to 31) moves the slice's threshold by (2c - 31) DAC units, so one code is two units and a
higher code raises the threshold. The trim bench's step gives about 2.0 mV per unit at tt
(4.07 mV per code), 1.85 mV at ss_hot and 2.2 mV at ff_cold. For example, code 16 raises the
threshold by one unit (about 2 mV at tt) from its untrimmed value, code 31 by about 63 mV and
code 0 lowers it by about 63 mV. Code 16 (fuse bits 10000 for each slice) is the untrimmed
setting that the converter benches use.

Warning: the macro has no default trim of its own. A part whose fuses are not blown (all 0) runs
every slice at code 0, with every threshold about 63 mV (1.3 LSB) below its place. Code 0 is 31
units below the untrimmed threshold, 63 mV at 2.04 mV per unit at tt, and 32 units (about 65 mV)
below code 16. The trim bench measures the same step from code 16 to code 0 as part of the reach,
at least 59.7 mV at tt, 54.2 mV at ss_hot and 65.3 mV at ff_cold over the seven slices (lower
bin edges, CI run of 359ee02). Such a part reads every input more than one code high, so
the fuses must be blown before the part is used.

## Area

| part | area | how it was found |
|---|---|---|
| comparator slice | 97.3 x 39.4 um, 3835 um2 | drawn (doc/slice_layout.md) |
| seven slices | 97.3 x 275.8 um, 26846 um2 | stacked at the slice's pitch |
| two th_switch, clkgen, ladder, bias, trimref | about 16300 um2 | estimate, below |
| analog part | about 43100 um2 | sum of the above |
| dervish_logic | 198.5 x 198.5 um, 39416 um2 (734 cells, 12008 um2 of cells) | routed by the stock OpenROAD flow at 40% starting utilisation (flow bench) |
| macro | about 100000 um2 | analog part and logic side by side, with 20% for the D, TRIM and supply routing between them |

The blocks that are not drawn are estimated by `python3 tools/area_estimate.py` from their
netlists (`make netlist`). Each device gets its own footprint (each MOS finger with 0.5 um of
diffusion and 1 um of spacing, each cap_cmim and rppd with a margin around it), and the sum is
scaled by the ratio that the drawn slice shows between its cell area and the same sum over its
own devices, 5.33. The estimate gives th_switch 2980 um2 each, bias 4600 um2, trimref 3410 um2,
clkgen 1660 um2 and the ladder 670 um2. The factor comes from a cell full of small devices and
tracks, so it probably overstates th_switch, whose area is mostly cap_cmim.

The logic's figures come from the flow's report of the run `signoff sim signoff/dervish.toml flow
--corner tt` (2026-12-25). Its core was left at 40% utilisation for routing ease and ended at 46%,
so a tighter floorplan could halve it. The macro estimate adds the analog part (43100 um2) and
the routed logic (39400 um2) and 20% for the wiring between them.
