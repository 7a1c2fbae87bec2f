# Comparator slice layout

The slice is drawn by layout/slice.py, a KLayout script that places the kit's SG13_dev PCells and
routes them on fixed tracks. `make slice-gds` writes build/layout/slice.gds and runs the project's
own rule script on it, and `make slice-pex` extracts it and checks DRC, LVS and the extraction
through `signoff run signoff/slice.toml --only drc,lvs,pex`. The GDS and the extracted netlist stay
in build/.

![slice layout](slice_layout.png)

The cell is 97.3 um wide and 39.4 um high (3835 um2). Seven slices stack at that pitch, every
second one mirrored in y, so neighbours share the VSSA ring at the bottom or the VDDA n-well band
at the top. The lines that every slice shares (VDDA and VSSA on Metal5, INP, INN, TEST, EQ and
LCK on Metal4) keep their x and reach both edges, so the stack needs no routing of its own. The
per-slice ports (REFP, REFN, IBN, IUN, TRIM0 to TRIM4) leave on the left and D on the right. Every
port is labelled on its metal in the top cell.

## Floorplan

The devices sit in four rows. The NMOS row along the middle holds, from left to right, the
tgmux, the preamp, the trim DAC switches, the StrongARM and the SR latch. The PMOS row above it
holds their PMOS twins, each above the NMOS that shares its nets, so that a strip at one x carries
one net. The two DAC rows below hold the current sinks.

| block | how it is drawn |
|---|---|
| preamp input pairs | each pair split into two halves in an ABBA row, both pairs on one axis, with a substrate tie between them |
| preamp loads RLP and RLN | rppd cross-quad, two segments each (P1 N1 over N2 P2), 11.9 um per segment |
| trim DAC sinks | unit fingers (1 um / 4 um) in two rows, the upper one turned by 180 degrees, so every split bit has its centroid in the middle, where MU and MC0 sit; five dummies with every terminal on VSSA |
| StrongARM and the latch's input inverters | mirrored about the tail M0, with mirror-image spans on every track |
| guard ring | substrate ties along the bottom and both sides, the n-well tie along the top |

The StrongARM block is drawn as a mirror image because a few fF of difference between QP and QN,
or in their coupling to LCK, moved the extracted threshold by more than 10 mV in early drafts.
LCK runs two tracks away from QN and QP (doc/failures.md, decision time on the extracted slice).

Every device keeps the schematic's finger width. In the kit's model a single 8 um finger at
l = 4 um carries 46% more current per um than 1 um fingers near 0.5 uA, so wider fingers would
break the tail and DAC ratios.

## Checks

tools/rules.py measures two of the kit's rules that the sign-off deck does not cover for this
cell: every part of an N+ area outside a well lies within 20 um of a substrate tie (LU.b), and the
space beside a wide line meets the wide-metal rules on Metal1 to Metal5 and TopMetal2. It has
small GDS cases in tests/cases, one just inside and one just outside each rule, which run under
`make test`, and `make slice-gds` runs it on the slice.

LVS compares the layout with build/layout/slice_lvs.spice, the leaf netlists of tgmux, preamp,
trimdac, strongarm and srlatch without their estimated wire loads, under spice/slice.sp. It
merges the two halves of each input pair and the unit fingers of DAC bits 1 to 4 into the
schematic's one device each, and drops the five shorted dummies. The schematic therefore keeps
one device for each DAC bit.

The planted fault tests/faults/dac_bit_neighbour.patch wires one half of DAC bit 1 to bit 2's
drain net, a slip of one name in the placement table of layout/slice.py. The layout stays clean for DRC and the rule
script, and LVS finds the wrong widths of bits 1 and 2. signoff/slice.toml carries it as a
[[fault]].

## Extraction and simulation cost

The slice is drawn as 85 MOS PCells, because the input pairs and DAC bits 1 to 4 are split into
two halves and the five dummies stand apart. Magic writes one device for each finger, 121 MOS
for the slice (the schematic's 116 fingers and the five dummies). layout/merge_fingers.py joins
parallel fingers of equal width, length and nets into one multi-finger device of the kit's
model, which simulates the same and costs one instance, so the extracted slice has 73 MOS, four
rppd segments and 472 capacitors, against 72 MOS in the schematic. The one extra device is the
five dummies, which share every net and merge into one. Every bench of signoff/dervish.toml that
includes the slice simulates this extracted netlist. These counts are from `make slice-pex` at
commit b8345ea and agree with the CI run of 5fd96d7.

With the extracted slice in the whole converter, the trim bench's machinery at tt (1.2 V, 27 C, code 16 on every slice): 49 clock cycles of bisection
took 191 to 201 s of CPU, about 4 s per cycle, while eight simulations shared the eight cores
(2026-12-25). In the sign-off of commit c788d57 (`bash .ci/run` on a clean clone, eight runs on
eight cores) the trim run at tt took 25.4 min of wall time for its 387 clock cycles, 3.9 s per
cycle, and the ramp 5.7 min for 69 cycles at the bench's finer 10 ps print step. Drawing each DAC
bit as unit fingers and merging them back keeps this near the schematic's figure (24 min for the
trim run before the layout) rather than the 9 s per cycle that the design review expected from
unit devices (doc/design_review.rst, row 29).
