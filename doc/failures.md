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
