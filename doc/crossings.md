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

Run: `make crossings CROSSINGS_JOBS=3` on 2026-12-25 from 10:54 to 11:19 UTC, on commit 50daf33,
schematic with estimated wire loads. The printed lines of ss_cold_hv were lost from its log, so
that corner was run again alone with `make crossings CROSSINGS=ss_cold_hv` (RERUN) and gave the
same figures.

| figure | limit | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| decision.t_decide_ns | 1.6 ns or less | 0.524 | 0.557 | 1.187 | 0.347 |
| track.bw_mhz | 600 MHz or more | 1898 | 1608 | not measured | 2047 |
| track.pedestal_mv | 2.6 mV or less | 0.53 | 1.99 | not measured | 0.93 |
| startup.settle_us | 1 us or less | 0.084 | 0.221 | 0.072 | 0.089 |
| ramp.missing_codes | 0 | 0 | 0 | 0 | 0 |
| ramp.bubbles | 0 | 0 | 0 | 0 | 0 |

Every row is met where it was measured. At ss_bcs the track bench stopped before it measured
anything, as described below. The figures without a limit, from the same runs:

| figure | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|
| decision, slowest to fastest of slices 1, 4 and 7 (ns) | 0.478 to 0.524 | 0.515 to 0.557 | 1.110 to 1.187 | 0.317 to 0.347 |
| decision, dynamic threshold shift (mV) | 0.70 to 0.80 | 0.80 to 0.89 | 0.14 to 0.70 | 0.80 |
| decision, LCK rise (ns) | 0.077 | 0.089 | 0.109 | 0.062 |
| track, bandwidth at 0.6 V and 0.8 V (MHz) | 1898, 2010 | 1608, 1742 | | 2047, 2117 |
| clkgen, hold phase (ns) | 2.41 | 2.30 | | 2.37 |
| clkgen, EQ width and its margin to the sampling edge (ns) | 0.46, 1.05 | 0.37, 1.24 | | 0.38, 1.19 |
| clkgen, CLK to LCK (ns) | 0.60 | 0.48 | | 0.51 |
| startup, bias current (uA) | 9.90 | 10.92 | 10.47 | 8.31 |
| startup, supply current (uA) | 99.4 | 109.3 | 100.0 | 83.8 |

## EQ collapses at ss_bcs

At ss_bcs the track bench ends with "a clock edge is missing": the measure of EQ's falling edge
finds none. The EQ pulse that clkgen makes from CKSB and its rppd-cap_cmim delay (XRE, XCE) has
become a runt. With the bench's waveform written out, EQ peaks at 0.529 V in every period, against
the 0.54 V half-supply threshold at 1.08 V, where ss_cold (same transistors, wcs passives) gives a
full pulse 0.56 ns wide. The bcs passives shorten the delay that sets the pulse width while the
slow, cold gates still need their full time to swing, so the pulse no longer reaches the rail.
The preamp's EQ inverter then sees no clean pulse and its outputs are equalised only partly, if at
all. The ramp at the same corner still has every code and no bubble, but its codes 5 and 6 hold
7 and 8 samples where every other corner has 8 and 7, so the threshold between them moved by about
one ramp step (6 mV). The circuit was not changed here. The EQ delay in clkgen needs a design
margin against the passives at the slow corner, and ss_bcs should become a corner of the track and
ramp rows once it works.
