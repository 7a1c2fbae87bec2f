# Device voltages

Every sg13_lv MOS of the converter must keep at most 1.5 V across any two of its terminals, body
included, and every junction of an isolated p-well (the kit's isolbox) must stay reverse-biased,
so its n-well sits at or above both the p-well and the substrate. The boosted switch in th_switch
is where this is hard, because its gate rises to about VIN + VDDA during track. The check runs at
the fast process and 1.32 V, where the boost is largest, at -40 C and at 85 C.

## Testbench

benches/stress.sp drives the whole macro (adc and dervish_logic in d_cosim) in mission mode at
250 MS/s, with the trim fuses at mid-code. Each input comes through 50 ohm and spans 0.55 to
0.85 V, which is full scale plus 100 mV of overrange. VINP rests at 0.55 V for two clocks, ramps
to 0.85 V over ten clocks, stays there for two and ramps back over ten, and VINN mirrors it. Both
inputs therefore sit at both ends of the range for whole periods. The deck keeps every node on a
10 ps grid and writes ngspice's expanded listing beside the binary raw file.

tools/stress.py takes the devices from that listing. Every card whose model is sg13g2_lv_nmos or
sg13g2_lv_pmos is a device, named by its instance path (xmacro.xadc.xthp.xms, for example). Each
isolbox is found from its two junction diodes, dinner (p-well to n-well) and douter (substrate to
n-well). For every device the script takes the largest |V(a) - V(b)| over the whole run for the
pairs d-g, d-s, g-s, d-b, g-b and s-b, prints every device over 1.5 V with its worst pair, and
prints these figures:

| figure | meaning | limit |
|---|---|---|
| stress.vmax_v | largest terminal-pair voltage of any device | 1.5 V |
| stress.devices_over | devices over 1.5 V | 0 |
| stress.iso_forward | isolated wells with a junction forward-biased by more than 1 mV | 0 |

A net of the listing that is missing from the raw file, an empty, truncated or non-finite raw file
and a listing without devices all make the script fail. The limits are rows in benches/extra.toml,
which only the make targets read. `make stress` runs the bench at ff_cold and at ff_cold with
`--at temp=85`, with output in build/stress/ff_cold and build/stress/ff_hot.

The 10 ps grid interpolates the solver's points. On the committed switch a 20 ps grid read the
worst device 3 mV lower (1.963 V against 1.966 V), so the grid was halved. The raw file is about
200 MB for each corner and stays under build/.

## Results

Run: `make stress` on 2026-12-25 from 15:18 to 15:23 UTC, on commit 23bab10, with the extracted
slice (build/layout/slice_pex.spice) and the other blocks as schematics. The two runs ran one
after the other on one core.

| figure | ff, 1.32 V, -40 C | ff, 1.32 V, 85 C | limit |
|---|---|---|---|
| stress.vmax_v | 1.441 V | 1.449 V | 1.5 V |
| stress.devices_over | 0 | 0 | 0 |
| stress.iso_forward | 0 | 0 | 0 |
| worst device | xclk.xmt1p, d-s, 1.441 V | xclk.xmt1p, d-s, 1.449 V | 1.5 V |
| least reverse bias of an isolated junction | xthn.xic, 0.248 V | xthn.xic, 0.153 V | above 0 |

Both runs meet the rule. The same bench on commit e7e3c98, with the new SR latch but the earlier
clkgen, gave these figures for the slice and the switch, whose circuits have not changed since:

| figure | ff, 1.32 V, -40 C | ff, 1.32 V, 85 C |
|---|---|---|
| worst device of th_switch | xthp.xmgc, d-b, 1.416 V | xthn.xmgc, d-b, 1.404 V |
| worst device of a slice | MNR, d-g, 1.427 V | MNR, d-g, 1.422 V |
| worst device of the latch core (QI, QB, D) | MP3, d-s, 1.389 V | MP3, d-s, 1.375 V |

The devices of the extracted slice carry Magic's numbers (MNR is x18 of xs5 in the cold run), so
the table names them by the schematic device with the same nets in the run's cells.spice. In the
slice, QN and QP rise to about 1.42 V, 0.1 V over VDDA, on the LCK edge that starts a decision,
and the R input inverter then has QP on its gate and RI at VSSA. In clkgen, xmt1p is the PMOS of
the inverter after the RC delay of the switch phases.

A clkgen with a PMOS on CLK in series with the EQ driver's pull-up put that driver's PMOS at
1.561 V (cold) in the same bench, and the NOR latch that srlatch held before put xmp2 and xmp4 of
every slice at 1.557 to 1.559 V (cold) and 1.506 to 1.509 V (hot). doc/failures.md gives the
causes and the changes.

## Check on the switch without isolated wells

Before the isolated wells, the checker was run once on th_switch as committed in f732361, where the
boosted devices have their body on VSSA. This was benches/stress.sp at ff_cold as `make stress` runs
it, but with that th_switch netlisted by hand into the run's cells.spice and ngspice started in the
run folder (2026-12-25). It found 22 devices over the rule:

| device | worst pair | voltage, 20 ps grid | voltage, 10 ps grid |
|---|---|---|---|
| xthp.xms, xthn.xms | g-b | 1.963 V | 1.966 V |
| xthp.xmbi, xthn.xmbi | g-b | 1.963 V | 1.966 V |
| xthp.xmgb, xthn.xmgb | g-b | 1.963 V | 1.966 V |
| xthp.xmpc, xthn.xmpc | d-b | 1.963 V | 1.966 V |
| xmp2 and xmp4 of the seven srlatch | d-s | 1.555 to 1.562 V | 1.554 to 1.556 V |

These are the four boosted devices that the isolated wells now relieve, plus the stacked PMOS of
the former NOR latch.
