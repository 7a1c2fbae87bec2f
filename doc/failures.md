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
