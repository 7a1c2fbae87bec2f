# Design failures

Each entry is a failure that a simulation showed, with its cause and the fix that went in.

## Comparator repeated its last decision at 1 mV overdrive

The decision bench at tt gave the wrong answer whenever the 1 mV sample had to flip D after a
full-scale sample of the other sign. The NAND SR latch loaded the two StrongARM outputs
differently depending on its stored state (one input transistor sat on a conducting stack, the
other on an open one), and that difference in load favoured the last decision. The srlatch inputs
now go through a pair of identical inverters into a NOR latch, so the StrongARM sees the same load
whatever the stored state.

## Kickback turned into a code-dependent offset

With a 4u/0.13u StrongARM input pair, the latch clock pulled both preamp outputs down by about
130 mV. The trim DAC nodes follow that step at different speeds depending on which bits sit on
which side, so the common-mode kick became a differential error of 1 to 2 mV. The decision bench
failed at code 16 and passed at code 15. The input pair is now 1.5u/0.13u (tail 2u/0.13u), the
kick is a few times smaller, and both codes resolve 1 mV in about 0.6 ns at tt.

## Whole-converter runs too slow for the trim bench

The first whole converter took 9 s of CPU per clock cycle, so one trim run would have taken more
than an hour. Two changes brought it to about 3 s per cycle. The trim DAC bit cells are now one
multi-finger device each (2^bit fingers of 1u/4u) instead of one instance per unit, which removes
31 devices per slice. A bit cell drawn as one device has the mismatch of its whole area, the same
as the sum of its units, so the statistics of each bit current are unchanged (only an m= copy
would share one draw). The relative tolerance went back to ngspice's default of 1e-3 with gear
integration.

## Bias current fell 37% at ss_cold

A plain constant-gm core in weak inversion gives a current that rises with temperature, and the
slow-corner rppd pulls it down further, so at ss_cold it fell 37% below 10 uA. A second loop that
sets a current from Vgs over a resistor now runs beside it, and each output takes half from each
loop. The output stays within -12% and +9% over the four corners.

## Bias core with a second, low operating point

A resistor across MN1 for temperature compensation gave the core a second stable state, starved
at ss_cold, and a weak start-up sense device then made the start-up node oscillate. The resistor
was removed and the sense device is now a copy of MN1.

## Bias start-up stuck on with a slow supply

With the kick pulling PV to ground, a slow supply ramp left the Vgs/R loop stuck with the kick
still on, at 60 to 120 uA for each output, because MV2 had no drain voltage. The kick now goes
from PV into VB.

## Clock delays spread twice over corners

Gate-chain and skewed-reader delays spread by more than two times between ss_cold and ff_cold,
and an EQ pulse timed from CLK disappeared at ss_cold. The delays are now rppd and cap_cmim RC
lines read by balanced inverters, LCK is read straight from its RC node by a NOR, and EQ is timed
from CKSB.

## Track edge of the bootstrapped switch overstressed a device

At the start of track the switch gate charged through the boost capacitor before MBI turned on,
which pulled the bottom plate to -0.25 V and put 1.56 V across MGP at ff_cold. A cross-coupled
non-overlapping clock made it worse. A 150 fF cap_cmim on the bottom plate and a PMOS cascode
(MGC) on MGP fixed it.

## Logic input saw two clock edges per cycle

adc_bridge reports an unknown level while a ramp is between its two thresholds, so Icarus saw
0, x, 1 on CLK as two rising edges and the search ran twice as fast. The d_cosim wrapper now keeps
the last known level of every input, like a Schmitt trigger.

## The compiled logic runs only once in an ngspice process

A second transient in the same process, with or without reset, leaves the logic dead: the VVP
library prints "This VVP simulation has already run and can not be reused" and every output stays
low. The trim bench first ran every supply and temperature point in one session and read TRIM as
zero after the search. It now runs each point after the search in a fresh ngspice process with
the same seed, and checks that the drawn threshold shifts of the 30 matched devices agree exactly
with those of the search. The session wrapper treats that VVP message as an error.

## Boosted switch devices over the voltage rule

At ff_cold with 0.55 to 0.85 V on each input the boosted gate reached 1.96 V, and with their
bodies on VSSA the gate-to-body voltage of MS, MBI and MGB and the drain-to-body voltage of the
cascode MPC reached the same, over the 1.5 V that a thin-oxide device may see. These four now sit
in the kit's isolated p-wells (isolbox): MS in a well on its input side, MBI and MGB in one well
on BOT, MPC in a well on its own source CAS. A single well for all of them would forward-bias
the junctions on BOT, which sits at 0 V in hold while the input is at up to 0.85 V.

## Gmin stepping found a false operating point with the isolated wells

With the clock low at time zero (track), the trim bench stopped at its first time step with a
current of 187 mA in VDDA and the inputs pulled to 0.53 V through their 50 ohm. In track the
boost capacitor floats, and the gmin stepping that ngspice tries first landed on a solution in
which one edge diode of the isolbox around MS carried -2e72 A. It happened at tt and at both hot
corners, not at the cold ones, and not with the wells tied elsewhere (MS's well on BOT or on the
hold node converged everywhere, but gave 2.45 and 2.67 mV of pedestal at tt against 1.9 mV).
Every bench now starts with the clock high, so the operating point is taken in hold, where both
plates of the boost capacitor are driven. The trim bench's first sampling edge is edge 1 for that
reason.

## Decision time with clkgen's latch clock

Clocked from clkgen with seven latches of load, the decision time at ss_cold was 1.49 ns against
1.6 ns: LCK came straight from a NOR reading the RC delay node and rose in 500 ps. Two inverters
now square the edge (108 ps at ss_cold), which gave 1.45 ns. Larger latch devices gained little
(1.42 to 1.44 ns with 3 to 4 um cross-coupled pairs and tail), and a larger input pair or weaker
reset devices lost the 1 mV decision at slice 1 altogether. The remaining time was not the latch:
the bench set its overdrive from an operating point, which misses a dynamic offset of 0.7 mV at
slice 1 (0.3 mV at slice 4) at code 16, so slice 1 saw about 0.3 mV instead of 1 mV. The bench
now bisects each instance's threshold in transient with a steady input, as the trim search sees
it, and applies 1 mV past that, one cycle after a full-scale sample on the other side. The
decision time at ss_cold is 1.23 ns with the squared edge and the original latch.

## Preamp tail at the edge of saturation

At ss_cold, slice 1's pair A has its gates at 0.625 V and left its tail 25 mV above Vdsat
(slice DC bench). The tails are now three times wider with a diode to match (24u/1u and 6u/1u),
which gives 63 mV. Pair A still carries 34 uA against 38 uA in pair B, through channel-length
modulation, which changes neither the threshold nor the trim step (slices 1, 4 and 7 agree to
0.1%).

## Track bandwidth read at the lightest slice

The track bench read only slice 7's gates. Read at all fourteen preamp gates, the worst was
slice 2's P gate at the 0.6 V level, 634 MHz at ss_cold. The tgmux signal gates are now twice
as wide (8u NMOS, 16u PMOS), which gives 808 MHz there and also shortens the settling of the
switch's charge at the gates.

## A stuck bias passed the start-up bench

The start-up bench rejected only a final current under 2 uA and measured settling against the
run's own end value, so the stuck state above (60 to 120 uA per output) read as settled. Every
output must now end within 7 to 13 uA and the supply within 56 to 140 uA; one that does not is
reported as never settled. The planted fault bias_kick_to_ground checks it.

## Test mode after power-up without a reset

Powered up with TEST high and no RST_N pulse, the step from IDLE to the search left the vote
counters, DONE and the shifter unknown. With every decision at 0, Icarus gave code 16 on every
slice and DONE unknown for 51 cycles. The engine now clears them on entry to the search, and the
logic checks run a second instance from power-up without a reset.

## Trim bench level order

The trim bench set the seven bisection levels in slice order every cycle, so slice 1 always
followed slice 7's +150 mV level and its held value was still 0.94 mV off at ss_cold. The order
now alternates between 1 to 7 and 7 to 1, so consecutive samples are at most one tap apart.

## Stacked PMOS of the NOR latch over the voltage rule

`make stress` on the extracted slice found xmp2 and xmp4 of every srlatch at 1.557 V (ff, 1.32 V,
-40 C) and 1.509 V (85 C), drain to source. Each sat below a PMOS gated by RI or SI, and the node
between the two floated while both were off. When SI or RI rose, the gate-drain capacitance of the
upper device kicked that node about 0.24 V over VDDA, and its junction to the n-well conducted too
little at -40 C to clamp it. The latch is now a pair of cross-coupled inverters with a single NMOS
pull-down on each side (MN2 on QB, gated by SI, and MN1 on QI, gated by RI), still behind the
input inverters, and no node of it can sit between two off devices. Its worst device now sees
1.389 V in the same bench.

## Decision time on the extracted slice

The extracted slice decided in 1.487 ns at ss_cold against 1.23 ns on the schematic
(`signoff sim signoff/dervish.toml decision --corner ss_cold`). D rose one stage later than it
fell. SI pulled QB down, QB turned on the stacked PMOS to raise QI, and QI went through two more
inverters to D. The latch stages took 120 to 170 ps each at ss_cold and the D driver 60 ps. D is
now driven straight from QB, so it rises one stage after the set device and falls two stages after
the reset device. MP4 (2u) raises QB quickly enough on reset that both edges arrive within 30 ps
of each other at ss_cold. MN1 and MN2 are the same size, so SI and RI carry the same load.

The wiring of the StrongARM outputs set most of the rest. In the decision deck of the run above,
with the new latch, deleting the 7.4 fF of wiring capacitance on each of QN and QP from the
extracted netlist made the decision 0.34 ns faster, while deleting all 28 fF of wiring on OUTP and
OUTN (the preamp outputs) changed it by less than 2 ps. In the layout LCK ran on the track between
QN and QP in the PMOS gate channel and added 1.4 fF to each, so it now runs two tracks from each of
them. The latch gates moved to tracks next to the signal row. The decision time at ss_cold is now
1.134 ns.

Other track orders tried on the way shifted the bisected dynamic threshold by up to 2.6 mV, where
the NOR latch layout had stayed within 0.42 mV. In one of them the LCK couplings of QN and QP
differed by 0.11 fF, and making them equal in the netlist moved the shift by 3 mV at tt. The
final order keeps QN, QP and LCK about as balanced as the first layout did, and the shift stays
within 0.52 mV at all four corners.

## EQ pulse a runt with fast passives at the slow corner

At ss with bcs passives (1.08 V, -40 C) the track bench stopped with "a clock edge is missing",
because EQ peaked at 0.529 V against the 0.54 V half supply. EQ came from a NOR of CKSB and
CKSD, the inverted RC copy of CKSB, and the NOR pulled EQ up through two series PMOS devices.
The bcs rppd and cap_cmim make that RC a third shorter than the wcs ones, while the slow cold
gates still need their full time to drop CKSB and to pull EQ up, so CKSD ended the pulse before
EQ reached the rail. The same circuit was weak at the locked corners too. Put back into the
ss_cold track deck, it now stops that bench with "EQ peaks at 0.574 V, under 90 % of the
supply".

EQ now comes from a NAND of CKS and the RC node ED (RE 0.5u/6u, CE 5u/5u), and an inverter
drives the slices. Both edges of EQ pass through the same NAND and driver, so the pulse is as
wide as the CKSB inverter plus the RC. An 8u driver, sized for the schematic's EQ load, reached
only 0.99 V at ss_bcs with the drawn slices, whose EQ wiring adds about 5 fF each, so the
driver is now 12u wide. The track bench prints EQ's peak and stops on one under 90% of
the supply.

With EQ at full swing the decision bench at ss_cold first lost 25 ps (1.512 ns against
1.487 ns). That bench holds CLK low for only 0.95 ns, so at ss_cold its track phase is shorter
than the EQ pulse, and EQ kept the preamp outputs shorted until three gates after the sampling
edge, where the old runt had hardly shorted them. CLK then ended the pulse itself, through a
PMOS in series with the driver's pull-up and an NMOS pull-down on EQ, one gate after the edge.

That series PMOS broke the voltage rule. With CLK high and the driver's PMOS off, the node
between them floated, and the next rising CLK kicked it to 1.561 V at ff_cold (`make stress`,
xclk.xmedp drain to source), the same mechanism as the NOR latch above. Both devices on CLK are
gone, and CKS, which falls one gate after the sampling edge, ends a pulse that is cut short
through the NAND. With the new SR latch the decision time at ss_cold is 1.158 ns against
1.146 ns with the CLK release (`signoff sim signoff/dervish.toml decision --corner ss_cold`),
and the worst device of `make stress` is 1.449 V.

## Operating point at the StrongARM's balanced state

Sample 8 of `make mc` stopped on its first time step ("timestep too small" at 2e-22 s). The
benches take the operating point in hold, where LCK is high and the StrongARM is deciding, and for
this sample the DC solution settled with QP and QN both near 0.6 V, the latch's balanced point,
from which the transient could not start. The trim and mismatch benches now give each StrongARM a
nodeset of one decided state (QP low, QN high). The first sampling edge overwrites it, and sample
8 then runs.

## Trim reach of one mismatch sample

In the sign-off of commit c788d57 the trim reach of mismatch sample 4 at tt was 38.8 mV against
40 mV. All seven slices of that sample had lost about a third of their DAC range (78 to 90 mV
from code 0 to code 31, against 126 mV without mismatch), so the cause was shared: trimref, whose
DAC unit is the difference (I_A - I_B)/21 of the replica pair's two currents. Each current was
copied through one 1 um finger (MPA1, MPB1) and a 1u/2u mirror (MNA, MNA1), and at 1.12 and
0.75 uA (operating point at tt) against a 0.37 uA difference, the subtraction multiplied their
mismatch about threefold. An operating point of trimref alone, with the kit's mismatch models
over seeds 1 to 60 (tt, 1.2 V, REFA and REFB at 0.7 and 0.675 V, 10 uA into IBN), gave a unit of
0.551 uA with a spread of 15.8%. With MPA1, MPB1, MNA, MNA1 and MPY 16 fingers wide, so that X carries 16/21 of each
current and every MO still gives (I_A - I_B)/21, the same run gives 0.543 uA with 5.2%, and
the nominal unit is unchanged (0.537 uA). The mirrors draw about 34 uA more.

## Time reversal in the Icarus shim

In the `make mc` run of 2026-12-25 (finished 16:45 UTC, doc/mc.md), samples 15, 26 and 43 each
printed "Error: time reversal (... -> ...) in Icarus Shim VPI!" once, and signoff counts those
runs as failed. In the CI run of commit 9fec9f0 the same message voided the model bench of the
planted ladder fault at ss_hot, so the fault was not seen to fail its row: the reversal there was
from 524.8150 to 524.8139 ns, 1.1 ps, at one of the bench's stops (0.8 ns + 131 periods), where
the input sources are altered and the transient resumed from its last accepted point after the
logic had already been given a later one.

The shim compares the time that ngspice asks for with Icarus's own and prints the message only
when ngspice is behind by more than one tick of Icarus's time precision. In both cases it then
carries on from its own time and applies the inputs there, so the logic sees them at most the
reversal late. The precision was 1 ps, set by the d_cosim wrapper's timescale and dervish_logic's.
Both now use a 10 ps precision (neither has a delay of its own), so a step back of under 10 ps is
within one tick. The logic's events land on a 10 ps grid, against 4 ns of clock period and the
bridges' 10 ps delays. In the CI run of commit 80e2236 that followed, no run printed the message
and the ladder fault failed its row. The cause of the step back inside ngspice's stop and resume
was not followed further, and a step back of more than 10 ps would still void a run.

## A DC sweep of the converter does not measure the trim unit

The first model bench took each slice's trim unit from a DC sweep of the whole converter with the
logic left out and the clock parked in track, by the zero crossing of each preamp output at codes 0
and 31. At tt it gave 1.985 mV a unit against 2.035 mV from the trim bench's thresholds, and at
ff_cold (`signoff sim signoff/dervish.toml model --corner ff_cold`, 2026-12-25) the sweep at 27 C
after the one at -40 C found no zero crossing at slice 1 and two and three at slices 2 and 3. In DC
the bootstrap capacitor of th_switch holds no charge, so the switch's gate sits near VDDA and the
P-side switch dropped 0.16 V between VINP and HP, and the solution depended on where the sweep
began.

The next version read each slice's unit from the converter's own transient: the preamp output just
before LCK against the code held during the search (test mode, where the preamp sees its own taps),
over the preamp's gain against the input in the bisection trials. It gave 1.40 to 1.49 mV a unit
at tt against 2.04 mV from the thresholds, about 30% low, and the cause was not found. At tt the
searched codes were all 16, the mid-code where the offsets are measured, so the agreement (0.63 mV)
did not see it, but over the three mismatch samples, whose codes reach 9 and 20, the agreement was
4.9 to 7.3 mV (`signoff sim signoff/dervish.toml model --corner tt --samples 3`, 2026-12-25). The
unit and its drift now come from a block bench of one slice fed by ideal DC sources
(benches/trim_step.sp, 2.04 mV at tt). On the same transistor runs that unit gives 0.63 mV at tt
and 1.5 to 1.7 mV over the three samples.

## Decision bench window too narrow for a mismatch sample

The model bench fits the decision law from a copy of the decision bench. The deck bisects the
slice's threshold over +-3 mV, and mismatch sample 1 at tt puts the latch offset of one slice
outside that window, so the bisection ended in its outermost bin and the fit failed. The copy now
bisects +-24 mV in nine steps, which keeps the deck's 0.094 mV bins.

## Negative stage values read as options

The model bench passes the fitted unit and pedestal to its converter stages on the command line.
A value that starts with a minus sign was taken by argparse for an option, and the first ff_cold
run stopped in its trimmed stage. The bench now passes every such value as --name=value.

## Logic power in mission mode exceeds the converter's

OpenSTA on the routed logic (tools/logic_power.py, doc/datasheet.md) estimates 2.41 mW on VDDD in
mission mode and 3.46 mW in test mode at typical, against 1.57 mW for the whole converter on VDDA.
All 111 flops are clocked in mission mode although no search register moves there. The power row
excludes the idle test logic, so it still holds, but a clock gate on the search registers would
remove most of this. It is not fixed yet.

## Track bandwidth quoted from a common-mode step

The documents gave the track bench's 787 MHz at ss_cold as the extracted slice's track bandwidth
without saying how it was read. benches/track.sp steps both inputs by 10 mV at once. In the preamp
the drains of pairs A and B are crossed, so a common-mode step leaves the preamp output still and
the input devices' gate-drain capacitance is not Miller-multiplied. A differential input swings the
preamp output, and near balance the gate sees the larger capacitance: for a differential input the
extracted slice's track bandwidth falls below 600 MHz at ss_cold, in a differential run of the
whole macro that no bench of the sign-off repeats. The specification's row is set on the schematic
and is met; the circuit did not change. The documents now name the figure a common-mode step
(README, datasheet, design, crossings, model, schematics and design review row 21).
