# dervish-trim design

dervish-trim is a 3-bit, 250 MS/s pseudo-differential flash ADC for the AGC and signal-strength
path of a receiver, built in IHP SG13G2 with sg13_lv devices on a 1.08 to 1.32 V supply. The one
idea that sets it apart is where the comparators look. A bootstrapped NMOS track-and-hold samples
VINP and VINN on cap_cmim hold capacitors at the rising edge of CLK, and the seven comparator
slices are clocked only after that, on held voltages that no longer move. Aperture skew between
slices, slew-dependent offsets and most bubble errors then drop out, and only the track-and-hold
ever sees the slope of the signal.

Each slice has a 5-bit current trim at its preamp loads. The production tester trims all seven
slices once at 27 C through a test mode, reads the codes out serially and blows them into fuses,
and in mission mode the chip drives the fuse word back on TRIM_FUSE. The target is every
threshold within 0.25 LSB (12.5 mV) after that trim, over the whole supply and temperature range.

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

The leaf cells are xschem schematics in cells/ (doc/schematics.md says how they are drawn), the
slice and the converter `adc` are SPICE in spice/, and dervish_logic is SystemVerilog in rtl/.
The macro is `adc` plus `dervish_logic`. Only the slice is drawn. The other blocks are simulated
as schematics with junction areas and estimated wire loads. A review row named below is a row of
doc/design_review.rst, which keeps the faults found in this architecture and their fixes. The
figure of every sign-off row is in the results table of doc/datasheet.md, which one sign-off run
writes. This document quotes a figure only where the design argument needs it, together with the
run that made it. The
schematic pictures in doc/sch are made from the sheets by `python3 tools/schematic_png.py`, which
exports SVG from xschem without a display and rasterises it with the system's librsvg.

## Signal levels

Full scale is 400 mV differential, so one LSB is 50 mV. Each input swings 0.7 V plus or minus
100 mV. The ladder runs from VREFN = 0.6 V to VREFP = 0.8 V in eight segments of 25 mV, with taps
T0 = VREFN up to T8 = VREFP. Slice k (k = 1 to 7) has its threshold at (k - 4) x 50 mV and takes
T(k) as REFP and T(8 - k) as REFN.

The preamp does not compare the signal pair with the reference pair. It pairs each input with its
own tap and crosses the drains, so the output is (INP - REFP) - (INN - REFN). At its own threshold
every slice therefore has both of its pairs balanced. Take slice 1 as an example: its threshold is
-150 mV, REFP = T1 = 0.625 V and REFN = T7 = 0.775 V. At the threshold INP = 0.625 V and
INN = 0.775 V, so pair A sees 0.625 V against 0.625 V and pair B 0.775 V against 0.775 V. Gain,
trim step and their drift are then the same for slices 1, 4 and 7, which `make slice-dc` shows to
0.1% (doc/slice_dc.md). A signal pair against a reference pair would have left both pairs of the
outer slices 150 mV off balance (review row 1).

## Timing in one clock period

The period is 4 ns. CLK rising is the sampling instant. The switches turn off at once, and they
turn on again a fixed RC delay after CLK falls, so the hold phase is about 2.4 ns and the track
phase about 1.6 ns. EQ shorts the preamp outputs for a short pulse at the start of track and
releases them well before the next sampling edge, while the source still drives the hold nodes.
LCK rises after the preamp has built its output, the StrongARM decides, and the SR latch holds D
until the next decision. dervish_logic samples D at the following CLK rising edge.

| interval (from the track bench and the decision bench) | tt | ss_cold | ff_cold |
|---|---|---|---|
| CLK rising to CKSB rising (switches off, hold starts) | 0.08 ns | 0.12 ns | 0.06 ns |
| CLK falling to CKS rising (switches on, track starts) | 0.45 ns | 0.67 ns | 0.34 ns |
| hold phase | 2.37 ns | 2.55 ns | 2.28 ns |
| EQ pulse width | 0.42 ns | 0.61 ns | 0.32 ns |
| EQ release to the next sampling edge | 1.12 ns | 0.72 ns | 1.34 ns |
| CLK rising to LCK rising | 0.55 ns | 0.82 ns | 0.41 ns |
| LCK rising to D, 1 mV overdrive (extracted slice) | 0.48 ns | 1.16 ns | 0.29 ns |

At ss_cold D is valid about 2.0 ns after the sampling edge, which leaves about 2 ns for the
logic's setup. The figures come from the track and decision benches of the CI run of commit
5fd96d7 (`bash .ci/run` on a clean clone). `signoff sim signoff/dervish.toml track --corner
ss_cold` on commit 394d458 gave the same clock phases at ss_cold (CLK to LCK 0.817 ns, hold
phase 2.547 ns), and the decision bench there gave 1.158 ns.

The track bench measures CLK to LCK from half supply on CLK behind its 50 ohm source to half supply
on LCK, with both th_switch and seven slices on clkgen, so its 0.82 ns at ss_cold is the
converter's figure. The decision bench puts LCK 0.76 ns after 9.0 ns at ss_cold (commits 1d8a56c
and 394d458), but 9.0 ns is where its source's 50 ps edge starts, not where CLK crosses half
supply, and its clkgen drives no th_switch, so CKS, which gates LCK's NOR, falls sooner. The
0.76 ns in flow/dervish_logic.sdc comes from that bench.

## th_switch: bootstrapped switch and hold capacitor

![th_switch](sch/th_switch.png)

There is one th_switch on each side (xthp, xthn). MS (12u/0.13u, four fingers) connects VIN to
the hold capacitor CH, a 100 fF cap_cmim of 8.2 x 8.2 um. In hold, MBN grounds the bottom plate
BOT of the boost capacitor CB, MCH charges its top plate TOP to VDDA, and MPD pulls the switch gate
BOOT low through the cascode MPC. At the start of track MGK turns MTB on, which puts CB between
BOOT and BOT, and MBI then lets BOT follow the input. The gate sits about 0.88 x VDDA above VIN,
so MS keeps roughly the same on-resistance over the input range. MGB holds the gate of MTB at the
input (BOT) once the gate is boosted, and MGP with its cascode MGC turns MTB off again in hold.

The sizes come from the hold node budget. The hold node carries CH, seven tgmux junctions and
seven preamp gates with their Miller charge, 450 to 550 fF in all, so the 50 ohm source plus the
switch must stay under about 480 ohm for 600 MHz at the slow corner (review row 3). MS gives
130 ohm at ss, 1.08 V and 0.8 V in, and is kept that small for the pedestal and for the load that
its gate puts on CB. CB (16 x 16 um, 380 fF) gives the 0.88 boost ratio against the gate load,
and MTB (4u) sets how fast the gate turns on. CBN (150 fF) on BOT keeps the dip of BOT at the
track edge to 0.1 V, since the gate charges through CB before MBI conducts. Without it BOT went
to -0.25 V and put 1.56 V across MGP at ff_cold, and the cascode MGC takes the rest of the dip
off MGP.

The boosted gate reaches about 2.0 V at ff_cold with 100 mV of overrange, more than the 1.5 V
that a thin-oxide device may see across any two terminals. We therefore put every device that the
boosted gate drives into one of the kit's isolated p-wells (isolbox), with the body following a
driven node: MS alone in a well on VIN (IS), MBI and MGB in a well on BOT (IB), and the cascode MPC
in a well on its own source CAS (IC). One well for all three would forward-bias the junctions on
BOT, which sits at 0 V in hold while the input is at up to 0.85 V (review row 20).

Two hazards come with this cell. In track the boost capacitor floats, and with the isolated wells
the operating point can land on a false solution, so every bench starts with CLK high (hold).
Also, a failed operating point silently becomes a transient one, so track bandwidth is taken from a
transient, never from .ac.

| figure | bench | row |
|---|---|---|
| track bandwidth, worst of fourteen preamp gates at 0.6 V and 0.8 V, read from a 10 mV common-mode step | track | track_bandwidth, 600 MHz or more |
| pedestal, shift of slices 1 and 7 against slice 4 | track | pedestal, 2.6 mV or less |
| largest voltage across two terminals | stress (`make stress`) | outside the sign-off, 1.5 V (doc/stress.md) |

## clkgen: switch phases, equaliser and latch clock

![clkgen](sch/clkgen.png)

clkgen makes CKS and CKSB for the switches, EQ for the preamp equalisers and LCK for the seven
StrongARMs, all from CLK. Every delay is an rppd line into a cap_cmim, read by a balanced inverter
or gate. An RC moves about 20% over the corners, while a chain of gates moved more than twice
that, and an EQ pulse timed by gates vanished at ss_cold (doc/failures.md).

The sampling edge has no RC in its path. CLK drives the NOR directly, so the edge reaches CKS one
gate and CKSB two gates after CLK. The track edge comes from CLK falling through RT and CT
(5 kohm, 54 fF), which gives the 0.45 ns at tt in the timing table.

LCK comes from RL and CL (8.9 kohm, 38 fF), read by a NOR and squared by two inverters. An LCK
that followed the slow RC ramp rose in 500 ps at ss_cold and cost 0.2 ns of decision time,
because the StrongARM tail turns on over the whole rise. The driver (MLH 12u, MLG 4u) carries
seven StrongARM clocks and their wire, about 130 fF, and rises in 0.13 ns at ss_cold (10 to 90%,
decision bench at ss_cold on commit 394d458).

EQ is a NAND of CKS and ED, the RC copy of CKSB (RE about 3.1 kohm, CE 38 fF), followed by a 12u
driver for seven EQ inverters and wire, about 65 fF. Both edges of EQ pass the same NAND and
driver, so the pulse reaches the rail at every corner. An earlier NOR version peaked at 0.53 V
with ss devices and bcs passives (review row 32). The track bench stops when EQ peaks under 90% of
the supply. A series PMOS on CLK that ended the pulse earlier was removed because its floating
source was kicked to 1.56 V at ff_cold.

clkgen is judged through the benches it clocks: the ramp and sine rows at every corner, the
decision bench (clocked from clkgen with seven latches of load) and the EQ figures that the track
bench prints. doc/crossings.md has the same figures at four crossings of process, supply,
temperature and passives.

## ladder

Eight rppd segments of 4u/1.5u (about 115 ohm each) run from VREFP to VREFN, with a shorted dummy
at each end to keep the etch of the end segments, and VSSA as the resistor body (review row 13).
The low resistance lets a tap settle latch kickback in tens of ps. The ladder draws about
0.22 mA from the reference that the chip provides, which the power row excludes. Each tap carries
an estimated 10 fF of route. The ladder is judged by the ramp rows (no missing code, no bubble)
and, through the thresholds, by the trim bench.

## bias

bias gives eight PMOS outputs of 10 uA (IBN0 to IBN6 to the slices, IBN7 to trimref). Each output
is the sum of two 5 uA references. A constant-gm core (unit MN1 5u/1u against MN2, eight units,
with RS of 37 kohm) runs in weak inversion, and its current rises by about 55% from -40 to 85 C.
A Vgs/R loop (the Vgs of MV1 across RV, 55 kohm) falls with temperature. The sum moves about 10%
over the corners, mostly with the rppd sheet resistance. The core alone fell 37% at ss_cold.

Each loop has its own start-up: a weak pull-up (MSU, MWU, 0.15u/20u, about 0.1 uA) holds a kick
device on while the loop is off, and a copy of the loop's own device (MSD, MWD) turns the kick off
once current flows. The kick of the Vgs/R loop feeds PV into VB. When it pulled PV to ground, a
slow supply ramp left that loop stuck at 60 to 120 uA per output (review row 23).

bias is the only self-biased block, and the design has no feedback amplifier, so start-up is
its only stability question. The startup bench ramps the supply in 10 ns and in 10 us and
requires every output to end within 7 to 13 uA and the supply current within 56 to 140 uA, or the
bias counts as never settled. Row bias_startup (1 us or less) judges it at every corner. The
planted fault tests/faults/bias_kick_to_ground.patch must fail that row.

## trimref: the DAC unit

![trimref](sch/trimref.png)

trimref makes the trim DAC's unit current so that the input-referred trim step is a fixed fraction
of a ladder segment, whatever the process, supply and temperature. A replica pair (MRA, MRB) of
the preamp's input device, at the same W/L of 12 and the same 40 uA tail (MT, fed from IBN7
through the diode MD), sees T4 and T3, one 25 mV segment apart. Its difference current is what a
preamp pair makes from one segment. MPA and MPB mirror the two drain currents (21 fingers each),
MPA1 and MPB1 copy 16/21 of them to the node X, where MNA and MNA1 subtract the A copy, and MPY
carries 16 (I_A - I_B)/21. Each 1u/2u output MO0 to MO6 then gives one slice the unit
(I_A - I_B)/21, about 0.54 uA at tt.

The replica's offset scales the step of every slice at once, so MRA and MRB are 19.2u/1.6u
(30 um2, about 1 mV sigma) instead of the preamp's 6u/0.5u (review row 5). The mirrors that copy
I_A and I_B were single 1 um fingers at first, and their mismatch, multiplied about threefold by
the subtraction, cost one mismatch sample a third of its range (38.8 mV of reach). At 16 fingers
the spread of the unit over 60 seeds fell from 15.8% to 5.2% (doc/failures.md). The divide by 21
sets the step near 4.1 mV per code and the reach near 60 mV at tt. The trim bench of the CI run of
5fd96d7 found 4.07 mV per code at tt, 3.68 mV at ss_hot and 4.41 to 4.46 mV at ff_cold (code 0
to code 31 over 31).

| figure | bench | row |
|---|---|---|
| trim reach, smallest of the seven slices either way | trim | trim_reach, 40 mV or more |
| trim reach, five mismatch samples at tt | trim | trim_reach_mismatch, 40 mV or more |

## tgmux

tgmux feeds the preamp gates GP and GN. In mission mode the signal gates (MNP 8u and MPP 16u, and
MNN, MPN on the other side) pass the held inputs HP and HN. In test mode the small test gates
(1u NMOS, 2u PMOS) pass the slice's own taps REFP and REFN instead, so both preamp pairs are
balanced and the preamp output is the slice's offset alone. The test gates pass static levels
and are kept small to keep the hold node light.

The signal gates are the second pole of the track-and-hold, against the preamp gate. At ss_cold
around 0.6 V both halves of the gate are near threshold (review row 10). When the track bench
read all fourteen preamp gates instead of slice 7's only, the worst was 634 MHz, so the signal
gates were doubled to their present size (review row 21). They give 787 MHz at ss_cold with the
extracted slice (`signoff sim signoff/dervish.toml track --corner ss_cold` on commit 394d458,
the same as in the CI run of 5fd96d7). That figure is for a common-mode step, 10 mV on both
inputs at once. For a differential input the extracted slice's track bandwidth at ss_cold falls
below 600 MHz, failing that level; the specification's row is set on the schematic. The trim
bench exercises both modes.

## preamp

![preamp](sch/preamp.png)

The preamp has two NMOS pairs on shared rppd loads. Pair A compares GP (the held INP) with REFP
and pair B compares GN (the held INN) with REFN, and the drains are crossed (MA1 and MB2 on OUTN,
MA2 and MB1 on OUTP). The trim DAC's currents join at the same loads.

| device | size | why |
|---|---|---|
| MA1, MA2, MB1, MB2 | 6u/0.5u, two fingers | W/L of 12 puts 20 uA near gm/Id of 15, and 3 um2 each for offset |
| MTA, MTB | 24u/1u, four fingers | 40 uA tails, four times the diode, wide for a low Vdsat |
| MD | 6u/1u | diode for the 10 uA from bias, one tail finger |
| RLP, RLN | rppd 1u/24u | 6.2 kohm, a 0.3 V drop at 40 uA of pairs and 8.6 uA of DAC |
| MEQ | PMOS 2u/0.13u | equaliser, 1 kohm against the 6 kohm loads, PMOS because the outputs sit near VDDA |

The tails were 8u/1u at first. Pair A of slice 1 has its gates at 0.625 V at its own threshold,
and at ss_cold that left its tail 25 mV above Vdsat. At 24u/1u the margin is 63 mV there
(doc/slice_dc.md, review row 24).

A resistive load on a 1.08 V supply cannot give much gain, so we plan on a gain of about 1.5 to 2
and size the latch for its own noise (review row 6). `make slice-dc` measured 1.58 at tt and 27 C,
1.84 at -40 C and 1.39 at 85 C. The preamp output does not settle fully between samples
(tau about 0.2 ns), which is why EQ shorts it during track (review row 9).

| figure | bench | row |
|---|---|---|
| comparator noise, input-referred, an estimate from .noise | noise | comparator_noise, 3 mV rms or less |
| gain and trim step at slices 1, 4 and 7 | slice_dc (`make slice-dc`) | outside the sign-off (doc/slice_dc.md) |

## trimdac

![trimdac](sch/trimdac.png)

The trim DAC steers current between the two preamp loads. Bit b has a sink MCb of 2^b unit
fingers (1u/4u each, a long L for matching at 0.54 uA), and the switches MSPb and MSNb send it to
OUTP or OUTN. A set bit goes to OUTP and raises the threshold. Every bit always flows into one load
or the other, so code c gives (2c - 31) units of differential current while the common mode of the
loads does not move with the code. One code is therefore two units. At tt one unit moves the
threshold by about 2.04 mV and one code by 4.07 mV (trim bench, CI run of 5fd96d7), and the full
range is 31 units either way of the untrimmed threshold.

MU (1u/4u) is the diode that takes the unit from trimref. The extra unit MCT is steered by TEST.
In test mode MST puts it on the side that lowers the threshold by one unit, half a code, and in
mission mode MSD dumps it to VDDA with no differential current. The search keeps the highest code
whose threshold is still below the tap, so without this unit it would truncate, and with it the
search rounds to the nearest code (review row 8).

Each bit is one multi-finger device in the schematic, not 2^b instances. One instance per unit cost
9 s of CPU per clock cycle of the converter against 3 s, and a device of 2^b fingers has the
mismatch of its whole area, the same as the sum of its units. The layout draws unit fingers in a
common centroid and layout/merge_fingers.py joins them back after extraction (review row 29).

| figure | bench | row |
|---|---|---|
| threshold error after trim, 1.08 and 1.32 V, -40 and 85 C | trim | threshold_error, 12.5 mV or less |
| the same, five mismatch samples at tt | trim | threshold_error_mismatch, 12.5 mV or less |
| offset before trim, reported | trim | offset_before_trim |
| 50 mismatch samples of slice 1 | mc (`make mc`) | outside the sign-off (doc/mc.md) |

The trim bench bisects each threshold and reports the pessimistic edge of its bin, with the bin
printed beside the figure: 1 mV for the threshold error (the upper edge), 0.625 mV for the offset
before trim (the larger magnitude), and 2.34 mV for the reach, a difference of a 0.625 mV and a
1.72 mV bin (the lower edge). Runs before commit d0d4e92 printed bin centres, so their 4.5 mV
error was anywhere from 4 to 5 mV.

## strongarm

![strongarm](sch/strongarm.png)

The StrongARM latch has an NMOS input pair (M1, M2) on a clocked tail (M0), cross-coupled NMOS
(M3, M4) and PMOS (M5, M6) devices, and four reset devices. M7 and M8 reset the outputs QN and QP
while LCK is low, and M9 and M10 reset the inner nodes XN and XP, which clears the memory of the
last decision. Every device is minimum length, at 1 to 2 um of width.

The input pair is 1.5u/0.13u. With 4u devices the latch clock pulled both preamp outputs down by
about 130 mV, and the DAC nodes followed that step at code-dependent speeds, so the kick became an
offset of 1 to 2 mV that moved with the code (doc/failures.md). At 1.5u the kick stays under the
signal. Larger cross-coupled devices gained little decision time (1.42 to 1.44 ns against
1.45 ns at ss_cold on the schematic), and a larger input pair or weaker resets lost the 1 mV
decision at slice 1.

The decision bench takes EQ and LCK from clkgen with seven latches of load. For each of slices 1,
4 and 7 it bisects the instance's threshold in transient with a steady input, as the trim search
sees it, then applies 1 mV past that, one cycle after a full-scale sample of the other sign. The
bisection matters, because the operating point misses a dynamic offset of up to 0.7 mV.

| figure | bench | row |
|---|---|---|
| LCK rising to D at 1 mV, worst of six cases, extracted slice | decision | decision_time, 1.6 ns or less |
| latch noise at its own input | noise | part of comparator_noise |

## srlatch

![srlatch](sch/srlatch.png)

srlatch holds the decision from one LCK to the next and drives D. Its inputs S and R take QN and
QP through two identical inverters. A NAND latch on the StrongARM outputs loaded them differently
depending on the stored state, and that favoured the last decision at 1 mV (doc/failures.md).
The latch itself is a pair of cross-coupled inverters with a single NMOS set device (MN2 on QB,
gated by SI) and a single NMOS reset device (MN1 on QI, gated by RI), both 2u so that SI and RI
carry the same load. No node of the latch can float between two off devices. The NOR latch that
came before it had a stacked PMOS whose middle node was kicked to 1.557 V at ff_cold (review row
31).

D is taken from QB through the driver MP5 and MN5, sized for the logic input and its route. It
rises one stage after the set device and falls two stages after the reset device, and MP4 (2u)
raises QB fast enough that both edges of D arrive within 30 ps at ss_cold (review row 30). The
latch is judged with the slice by the decision bench, and its device voltages by `make stress`
(1.389 V worst, doc/stress.md).

## The slice and its layout

spice/slice.sp joins tgmux, preamp, trimdac, strongarm and srlatch into one comparator. The slice
is the only drawn block. layout/slice.py places the kit's PCells and routes them on fixed tracks,
and the cell is 97.3 um wide and 39.4 um high (3835 um2). Seven slices stack at that pitch, every
second one mirrored, and the shared lines (VDDA and VSSA on Metal5, INP, INN, TEST, EQ and LCK on
Metal4) run straight through, so the stack needs no routing of its own.

![slice layout](slice_layout.png)

The input pairs are split into halves in an ABBA row on one axis, the loads are an rppd cross-quad,
and the DAC sinks are unit fingers in two rows with a common centroid and five dummies. The
StrongARM and the latch's input inverters are drawn as a mirror image, because a few fF of
difference between QP and QN moved the extracted threshold by more than 10 mV in early drafts.
LCK runs two tracks away from QN and QP. The 7.4 fF of wiring on each of them had set 0.34 ns of
the decision time at ss_cold, and 1.4 fF of that came from LCK running between them.
doc/slice_layout.md gives the floorplan and the checks.

`make slice-pex` extracts the slice with Magic and joins the parallel fingers back into
multi-finger devices, and every bench of signoff/dervish.toml that contains a slice simulates
that extracted netlist. signoff/slice.toml checks DRC, LVS and extraction, and the decision time
of the extracted slice at tt, ss_cold and ff_cold. Its planted fault
(tests/faults/dac_bit_neighbour.patch) wires half of DAC bit 1 to bit 2's drain, and LVS must
catch it. tools/rules.py measures LU.b and the wide-metal spacing rules on the GDS.

## dervish_logic and the trim search

dervish_logic runs the trim search in test mode and passes the fuses through in mission mode.

| port | direction | width | use |
|---|---|---|---|
| CLK | in | 1 | the converter clock, rising edge |
| RST_N | in | 1 | asynchronous reset, active low |
| TEST | in | 1 | test mode, asynchronous, synchronised inside |
| D | in | 7 | decisions, D[k-1] from slice k |
| TRIM_FUSE | in | 35 | mission-mode trim, slice k in bits 5k-1 to 5k-5 |
| TRIM | out | 35 | trim codes to the slices |
| DONE | out | 1 | the search is finished and SDO carries the word |
| SDO | out | 1 | serial trim word, LSB of slice 1 first |

Two flip-flops synchronise TEST. With the synchronised TEST high, the engine runs five
successive-approximation steps on all seven slices at once, MSB first, starting from code 16.
Each step sets the trial bit, waits two cycles for the preamp and DAC to settle, and counts eight
decisions. A one means the threshold is still below the tap, so five or more ones keep the bit
and four or fewer clear it. After the fifth step DONE rises and the shifter puts the 35 bits on
SDO, one for each CLK rising edge. TRIM shows the search register while TEST is high and
TRIM_FUSE while it is low, and in mission mode no engine register moves (review row 17).

Counting edge 0 as the first rising edge that samples TEST high, step s (0 to 4) sets its trial
bit at edge 2 + 10s and counts the decisions sampled at edges 5 + 10s to 12 + 10s. DONE rises
after edge 52, SDO carries TRIM[i] after edge 52 + i, and a tester reads bit i at edge 53 + i.
After TEST falls, TRIM returns to TRIM_FUSE at the second edge and DONE drops at the third.
doc/datasheet.md has the full table and this picture:

![test-mode timing](testmode_timing.png)

Two cases needed care. Powered up with TEST high and no reset pulse, the engine entered the search
with unknown counters, so it now clears them on entry (review row 26). The trim is lost when TEST
falls, because TRIM then follows TRIM_FUSE, so the trim bench reads SDO, drives TRIM_FUSE with
that word and measures in mission mode in the same session, as the tester does with the fuses
(review row 2).

In transistor runs the logic runs in Icarus inside ngspice through d_cosim (spice/dervish.sp).
The bridges switch at 0.4 and 0.6 of VDDD with 10 ps delays, and the outputs have 50 ps edges.
The wrapper rtl/dervish_cosim.sv keeps the last known level of each input, because the input
bridge reports an unknown level during a slow edge and Icarus saw two clock edges per cycle. The
compiled logic runs only once in an ngspice process, so the trim bench starts a new process with
the same seed for every supply and temperature point after the search.

| figure | bench | row |
|---|---|---|
| unknown outputs during and after reset, in Icarus | logic | logic_reset, 0 |
| self-checking bench around the model | logic | logic_bench, 0 |
| routed flow on sg13g2_stdcell at 4 ns | flow | flow_violations, flow_setup_slack, flow_hold_slack |
| logic quick checks (tests/logic) | `make test` | outside the sign-off |
| tester sequence on transistors | testmode (`make testmode`) | outside the sign-off |

Both the logic bench and the flow are built and run in every sign-off. On commit 394d458,
`signoff sim signoff/dervish.toml logic --corner tt` ran 733 checks around the model with no
failure and no unknown output after reset, and `make flow` routed the logic with no violation and
0.53 ns of setup and 0.088 ns of hold slack, the worst of the slow and fast corners with a 5%
derate.

## Real-number model

Long records are too slow on transistors, so we run them on a real-number model of the whole
converter, `model/dervish_model.sv`, with dervish_logic inside it unchanged. It is a first-order
track with a pedestal that grows with the signal, the ladder's taps, and seven slices each with
its offset, its trim unit and that unit's drift with temperature, a Gaussian noise draw per
decision, and a decision time that grows as ln(1 mV / overdrive). Every parameter comes from a
block run at the same corner and mismatch sample, made by the model bench, which also runs the
transistor trim and compares the model's thresholds with the transistors' at the searched codes.
doc/model.md gives the equations, the fit and the testbenches. The rows that judge it are
model_agreement (3 mV at every corner and over three mismatch samples) and sndr (16 dB at
ss_hot and ss_cold), and the logic bench around it judges dervish_logic.

## Budgets

Threshold error after trim, over the supply and temperature range, against 12.5 mV (5 mV is the
stretch goal). The lines add as a worst case.

| source | budget |
|---|---|
| trim quantization after rounding, half a step | 2.1 mV |
| a 4-of-8 tie clears the bit, 0.15 sigma toward the lower code | 0.3 mV |
| search noise, 3 sigma of a majority of eight at 2 mV rms | 2.6 mV |
| trim step drift with temperature and supply, 3% of a 40 mV correction | 1.2 mV |
| untrimmed offset drift (beta and load mismatch) | 1.0 mV |
| track-and-hold pedestal, never trimmed | 1.7 mV |
| latch kickback through the shared hold node, mission mode only | 1.5 mV |
| ladder mismatch and tap loading | 0.5 mV |
| held common mode against the taps | 0.5 mV |
| total | 11.4 mV |

doc/design_review.rst (Threshold budget) puts the measured figure beside each line. With the
measured step, drift and pedestal the sum is 11.9 mV, so the pedestal has its own row at 2.6 mV.

Power at 1.2 V, 27 C and 250 MS/s, against 3 mW, with the ladder and the logic supply excluded:

| block | planned |
|---|---|
| seven preamps, 80 uA of tails and the DAC current each | 0.97 mW |
| seven StrongARM latches, SR latches and D drivers | 0.20 mW |
| bias and trimref | 0.15 mW |
| clkgen, switch drivers, boost capacitors, EQ and latch clocks | 0.70 mW |
| total | 2.0 mW |

The power bench measured 1.57 mW at tt in the CI run of 5fd96d7.

The logic's VDDD power is outside that row, and it is not small. OpenSTA gives 2.4 mW in mission
mode and 3.5 mW in test mode at 1.2 V and 25 C (`python3 tools/logic_power.py` after `make flow`
on commit 394d458). About 1.5 mW of the mission figure is the clock pins of the 111 flip-flops,
which are clocked at 250 MHz although no engine register moves in mission mode, and 0.9 mW is the
clock tree. A clock gate on the engine would remove most of it.

Comparator noise, against 3 mV rms: we planned 1.2 mV for the preamp and DAC and 2.5 mV for the
latch referred to the input, which asks for 5 mV rms or less at the latch's own input. The noise
bench estimates 0.58 mV and 1.88 mV (1.35 mV in all at the input, `signoff sim
signoff/dervish.toml noise --corner tt` on commit 394d458). ngspice has no periodic noise
analysis, so this figure is an estimate from .noise at the operating points of slices 1, 4 and 7
with the latch's integration phase taken from a short transient.

## Where each block is judged

Every bench that contains a slice simulates the extracted slice, and the other blocks are
schematics. The figures are in the results table of doc/datasheet.md.

| block | bench | rows |
|---|---|---|
| th_switch | track | track_bandwidth, pedestal |
| clkgen | ramp, sine, decision, track | convert_corners, ramp_missing_codes, ramp_bubbles, decision_time |
| ladder | ramp | ramp_missing_codes, ramp_bubbles |
| bias | startup | bias_startup |
| trimref | trim | trim_reach, trim_reach_mismatch |
| tgmux | track, trim | track_bandwidth, threshold_error |
| preamp | decision, noise | decision_time, comparator_noise |
| trimdac | trim | threshold_error, threshold_error_mismatch |
| strongarm | decision, noise | decision_time, comparator_noise |
| srlatch | decision | decision_time |
| slice | signoff/slice.toml | DRC, LVS, extraction, decision_time |
| whole converter | power, ramp_fast | power, ramp_500_missing_codes, ramp_500_bubbles |
| dervish_logic | logic, flow | logic_reset, logic_bench, flow_violations, flow_setup_slack, flow_hold_slack |
