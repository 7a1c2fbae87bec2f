# Leaf-cell schematics

The ten leaf cells are xschem schematics in cells/NAME.sch with a symbol in cells/NAME.sym, and
these files are the sources: a change to a cell is made in xschem. `make netlist` turns each one
into build/netlist/NAME.spice, which spice/slice.sp and spice/adc.sp instantiate by pin position,
so the pin order of a symbol is the subcircuit's pin order and must not change.

## How a sheet is drawn

Signals run from left to right: input ports on the left, output ports on the right. Each device
is placed by its role, so a differential pair sits side by side, a current mirror faces its
diode, a stack is drawn vertically and a NOR gate keeps its series PMOS over its parallel NMOS.
VDDA and VSSA reach each device through a local rail symbol (vdd.sym, gnd.sym). These carry
`global=false`, so the netlist gets no `.GLOBAL` line and VSSA stays a pin of the subcircuit.
Everything else is joined by wires, except a net that would have to cross the whole sheet,
which is joined by labels (lab_pin.sym): PG, PV, NG and VB in bias, X in trimref, CLK, CKS and
CKSB in clkgen, CKS and CKSB in th_switch, LCK at the reset devices of strongarm and IBN at the
second tail of preamp.

Internal nets are named with lab_wire.sym (NG, TA, BOOT, CLKD, ...). The names stay the same as
in the earlier device lists, so node names in saved vectors and in the sorted comparison below
keep their meaning.

Next to every device is one text with its name, its size and the reason for that size, shortened
from the old device lists. The kit symbols' own texts are hidden (`hide_texts=true`) because the
body pin of sg13_lv_nmos and sg13_lv_pmos sits under them and a body wire would run through them.
The size in that text is plain text, so it must be edited together with the device's
properties. Each sheet repeats the cell's title and says how it was made.

The estimated wire loads (cw_NET, capa.sym) hang from the net they load in the cells that are
not drawn (th_switch, ladder, bias, trimref and clkgen). The leaves of the slice (tgmux, preamp,
trimdac, strongarm and srlatch) have none, because the benches simulate the extracted slice,
whose wiring capacitance comes from the layout. The rppd bodies are set by the instance attribute
`body`, not by a pin.

## Junction areas

Every MOS instance carries as, ad, ps and pd, because ngspice takes zero junction area
otherwise. They follow the drawn strips of a straight multi-finger device: 0.34 um at an outer
edge and 0.38 um between fingers, each strip as wide as one finger (w/ng). With an odd ng the
source and drain each get one outer strip and (ng-1)/2 inner ones. With an even ng the drain
gets ng/2 inner strips and the source two outer strips and ng/2-1 inner ones. Area is the sum of
strip length times finger width, and perimeter adds twice each strip length plus the finger width
for each outer strip. For example, MP1 in bias (w=8u, ng=2) has as=2.72p, ad=1.52p, ps=9.36u
and pd=0.76u. A change of w or ng in xschem needs these four recomputed by that rule.

## Typed-out arrays

The trim DAC's five bit cells and its test-mode unit form a regular row, so cells/trimdac.sch is
typed out by cells/trimdac.py, and says so on the sheet. `make schematics` runs it again (with
spice/adc.py) and `make check-generated` fails when the committed file differs from its output.
The ladder is drawn like the other eight cells.

## Viewing a sheet

```
xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc cells/preamp.sch
```

The kit's xschemrc sources files under `$PDK_ROOT/$PDK`, so PDK must be ihp-sg13g2 when the
environment names another kit, or xschem stops at a dialog. With Xvfb, a PNG comes from
`xschem ... -q --command "xschem zoom_full; xschem print png out.png 2400 1500; exit" FILE`.

## Comparison with the typed-out netlists

When the cells were first drawn in xschem (commit 4012ab3), each drawn sheet was compared with the
netlist of the typed-out schematic that it replaced. Those netlists had been saved in build/sch_old
just before, for th_switch, tgmux, preamp, strongarm and clkgen after their repairs. Each cell was
compared in two ways after `make -B netlist`:

- sorted netlist lines, which compares every device by name, terminal nets in order, model and
  parameters, together with the `.subckt` pin order:
  `diff <(grep -v '^\*\* sch_path' build/sch_old/CELL.spice | sort) <(grep -v '^\*\* sch_path' build/netlist/CELL.spice | sort)`
- netgen with the kit's setup:
  `netgen -batch lvs "build/sch_old/CELL.spice CELL" "build/netlist/CELL.spice CELL" $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl build/sch_old/CELL.lvs`

Every one of the ten cells gave equal sorted lines and "Circuits match uniquely" from netgen. Both
checks fail on a planted change: with the drain of MA1 in preamp moved from OUTN to OUTP in a copy
of the netlist, the sorted lines differ and netgen reports that the netlists do not match.

That comparison covers the sheets of 4012ab3 only. Three cells were redesigned after it: srlatch
(cross-coupled inverters with NMOS set and reset, commit d6cee27), clkgen (the EQ gate and driver
and the CLK release, commits 111c1b2 to 06a1a08) and trimref (16-finger mirrors, commit 1f65dad).
Their present sheets were never compared with a typed-out netlist, since none exists for them. The
srlatch sheet is compared with the drawn slice by the LVS of signoff/slice.toml, and all three are
judged by the benches that simulate them. The leaves of the slice (tgmux, preamp, strongarm) lost
their estimated wire loads in commit 8857ae5.

To show what the old comparison still covers, every sheet of 4012ab3 was netlisted again with the
same xschem command as `make netlist` and compared by sorted lines with build/netlist of commit
394d458:

| cell | differing lines | differing lines without cw_ wire loads |
|---|---|---|
| th_switch | 0 | 0 |
| ladder | 0 | 0 |
| tgmux | 2 | 0 |
| preamp | 4 | 0 |
| trimdac | 0 | 0 |
| strongarm | 2 | 0 |
| bias | 0 | 0 |
| srlatch | 19 | 18 |
| trimref | 10 | 10 |
| clkgen | 16 | 16 |

So seven cells are the compared circuits, apart from the wire loads that the extracted slice now
carries, and srlatch, trimref and clkgen are not.

Two benches were run again on the drawn schematics of 4012ab3 on 2026-12-25, on one core.
`signoff sim signoff/dervish.toml decision --corner tt --out build/sch_sim/decision` gave a
decision time of 0.547 ns (limit 1.6 ns), and `signoff sim signoff/dervish.toml track --corner
ss_cold --out build/sch_sim/track` gave a worst track bandwidth of 807 MHz for its 10 mV
common-mode step (limit 600 MHz) and a pedestal of 1.07 mV (limit 2.6 mV). Both runs predate the
drawn slice and the three redesigns, so they describe those sheets and not the present converter.
