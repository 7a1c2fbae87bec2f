# Crossings of process, supply, temperature and passives

The locked corners pair the slow process with 1.08 V and the fast process with 1.32 V and -40 C,
and move the resistors and capacitors with the transistors. The specification's ranges also allow
the opposite pairings, so the shortest bench of each block runs once at four more corners, defined
in benches/crossings.toml on top of signoff/dervish.toml:

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 V | -40 C | wcs |
| ff_hot_lv | ff | 1.08 V | 85 C | bcs |
| ss_bcs | ss | 1.08 V | -40 C | bcs |
| ff_wcs | ff | 1.32 V | -40 C | wcs |

The last two keep the supply and temperature of ss_cold and ff_cold and swap only the passives,
which matters most for clkgen, whose phases come from rppd and cap_cmim delays. `make crossings`
runs decision, track, startup and ramp at each corner, with output in build/crossings/CORNER and
the printed lines in build/crossings/CORNER.log. These runs are outside CI, and the rows they
print are not part of the sign-off.

## Results

Run: `make crossings CROSSINGS_JOBS=2` on 2026-12-25 from 14:27 to 14:52 UTC, on commit 9277f11,
with the extracted slice and the other blocks as schematics with estimated wire loads. Every row
is met at every crossing.

| figure | limit | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| decision.t_decide_ns | 1.6 ns or less | 0.661 | 0.697 | 1.415 | 0.430 |
| track.bw_mhz, 10 mV common-mode step | 600 MHz or more | 1937 | 1702 | 790 | 2178 |
| track.pedestal_mv | 2.6 mV or less | 1.10 | 1.86 | 1.53 | 1.14 |
| startup.settle_us | 1 us or less | 0.084 | 0.221 | 0.072 | 0.089 |
| ramp.missing_codes | 0 | 0 | 0 | 0 | 0 |
| ramp.bubbles | 0 | 0 | 0 | 0 | 0 |

The figures without a limit, from the same runs:

| figure | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|
| decision, fastest to slowest of the six cases (ns) | 0.566 to 0.661 | 0.600 to 0.697 | 1.254 to 1.415 | 0.365 to 0.430 |
| decision, dynamic threshold shift (mV) | 0.14 | 0.05 to 0.14 | -0.05 to 0.23 | 0.05 to 0.14 |
| decision, LCK rise (ns) | 0.090 | 0.102 | 0.130 | 0.070 |
| track, bandwidth at 0.6 V and 0.8 V, common-mode step (MHz) | 1937, 2047 | 1702, 1808 | 790, 1684 | 2178, 2219 |
| clkgen, hold phase (ns) | 2.43 | 2.31 | 2.42 | 2.38 |
| clkgen, EQ width and its margin to the sampling edge (ns) | 0.45, 1.05 | 0.39, 1.21 | 0.52, 0.94 | 0.37, 1.19 |
| clkgen, EQ peak (V) | 1.35 | 1.08 | 1.04 | 1.35 |
| clkgen, CLK to LCK (ns) | 0.61 | 0.49 | 0.68 | 0.51 |
| startup, bias current (uA) | 9.90 | 10.92 | 10.47 | 8.31 |
| startup, supply current (uA) | 99.4 | 109.3 | 100.0 | 83.8 |

The decision times are higher than in the first crossings run (0.524, 0.557, 1.187 and 0.347 ns
on commit 50daf33) because the decision bench now uses the extracted slice. The clkgen change
below is not the cause. The decision decks of this run, run again in ngspice with the clkgen
netlist of commit 8857ae5, give 0.663, 0.698, 1.417 and 0.428 ns.

The ramp at ss_bcs holds 9 samples of code 0 and 8 of code 1, where the other crossings hold 10
and 7, so the lowest threshold sits about one ramp step lower there. Codes 5 and 6 hold 7 and 8
samples, as at ss_cold_hv and ff_hot_lv.

## EQ at ss_bcs

In the first crossings run the track bench stopped at ss_bcs with "a clock edge is missing".
EQ was then a NOR of CKSB and CKSD, the inverted RC copy of CKSB, pulled up through two series
PMOS devices, and it peaked at 0.529 V against the 0.54 V half supply. The bcs passives make the
RC a third shorter than the wcs ones, while the slow cold gates still need their full time, so
CKSD ended the pulse before EQ got near the rail. The failure is described in doc/failures.md.

EQ is now a NAND of CKS and the RC node ED, followed by a 12u driver. Both edges of EQ pass the
same NAND and driver, so the pulse lasts as long as the CKSB inverter plus the RC and reaches the
rail at every corner. When the track phase is shorter than the pulse, CLK ends it one gate after the
sampling edge. The track bench now prints EQ's peak and stops when it is under 90% of the
supply. The old circuit fails that check at ss_cold as well (0.574 V).

The width is set at the fast end and the margin at the slow end. Measured on commit 9277f11 with
`signoff sim signoff/dervish.toml track --corner CORNER` at the locked corners:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| clkgen, EQ width and its margin to the sampling edge (ns) | 0.42, 1.13 | 0.59, 0.79 | 0.61, 0.73 | 0.32, 1.34 |
| clkgen, EQ peak (V) | 1.22 | 1.08 | 1.10 | 1.34 |
| track.pedestal_mv | 1.84 | 1.86 | 1.91 | 1.09 |

The narrowest pulse is 0.32 ns at ff_cold, and the smallest margin is 0.73 ns at ss_cold, about
three preamp time constants. The old circuit gave 0.82 ns of margin at ss_cold, but only because
its runt ended early. The pulse width spreads by about two between these corners, because the RC
and its reader move with the corner as well. At ss_cold the pedestal fell from 2.22 mV to 1.91 mV
and the worst track bandwidth went from 785 MHz to 787 MHz. The decision time with the full EQ is
1.488 ns at ss_cold (1.487 ns before) and 0.421 ns at ff_cold (unchanged), from
`signoff sim signoff/dervish.toml decision --corner CORNER`. At ss_cold the hold phase grew from
2.529 to 2.547 ns, because CKSB carries less load and CKS a little more, and CLK to LCK is
unchanged (0.819 ns, the track bench's clkgen_lck_ns).

## ss_bcs in the sign-off

A row can narrow its corners with `corners = [...]` and a reason (`signoff help spec`), and a
corner added in signoff/dervish.toml passes `signoff validate`. But a row without its own list
runs at every corner of the configuration, and the locked rows convert_corners,
ramp_missing_codes, ramp_bubbles, decision_time and bias_startup have none. A configuration with
ss_bcs added ran the start-up bench at five corners (`signoff sim ... startup` without
`--corner`). ss_bcs in signoff/dervish.toml would therefore add the sine, ramp, decision,
start-up and track benches to every sign-off, about 12 CPU minutes at the README's rates, and
not one short bench. It was not added, and the crossings stay a make target.

## After the latch and EQ driver changes

The SR latch changed after the run above (doc/failures.md, decision time on the extracted slice),
and clkgen lost the devices on CLK that ended EQ at the sampling edge, because they broke the
voltage rule. The decision and track benches were run again at the four crossings on commit
23bab10 with `signoff sim benches/crossings.toml decision track --corner
ss_bcs,ss_cold_hv,ff_hot_lv,ff_wcs -j 4` (2026-12-25), and every row is met:

| figure | limit | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| decision.t_decide_ns | 1.6 ns or less | 0.458 | 0.493 | 1.080 | 0.296 |
| track.bw_mhz, 10 mV common-mode step | 600 MHz or more | 1937 | 1702 | 790 | 2178 |
| track.pedestal_mv | 2.6 mV or less | 1.10 | 1.86 | 1.52 | 1.14 |
| clkgen, EQ width and its margin to the sampling edge (ns) | | 0.45, 1.05 | 0.39, 1.21 | 0.53, 0.93 | 0.37, 1.19 |
| clkgen, EQ peak (V) | | 1.34 | 1.09 | 1.11 | 1.33 |

The start-up bench and the ramp were not run again at the crossings. The bias has not changed,
and the ramp runs at the four locked corners in every sign-off.
