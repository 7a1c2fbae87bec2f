# Step control of the converter benches

Every converter bench runs the macro with dervish_logic in d_cosim, and its transient used to be
`tran 10p STOP` (20p in the in-process ngspice runs of the trim, model and mc benches). With no
maximum step ngspice takes the print step as its maximum, so most time points sat on that grid
whether the circuit moved or not. The XSPICE bridges also make ngspice cut trtol to 1 for the whole
circuit ("Reducing trtol to 1 for xspice 'A' devices"), which tightens the truncation error check
everywhere. The benches now bound the step at 40 ps and put trtol back to 7 with `set xtrtol=7`:

```
set xtrtol=7
tran 10p $&tstop 0 40p
```

benches/ramp.inc (ramp and ramp_fast), sine.sp, power.sp and testmode.sp (20p print step) carry
these lines, and tools/trim_bench.py sets the same in its sessions (PRINT_STEP 20 ps, MAX_STEP
40 ps), which the model and mc benches use too. The stress bench keeps `tran 10p` with no
bound, because its 51 mV margin on the boosted gate is too small to spend on the step (a 20 ps
grid read 3 mV lower there). The block benches (decision, track, noise, startup) have no bridge
and are unchanged.

The setting was chosen on short runs at tt, as the design review's third round records in its
finding 43: the 40 ps bound with xtrtol 7 moved the held difference at the preamp gates by at most
0.045 mV and LCK by 2.2 ps, and left every decision and bisected threshold the same. Without a
bound the held input moved by 0.7 mV, and a 100 ps bound moved it by 0.19 mV, so both were
rejected.

## Before and after

Each bench was run at tt, ss_cold and ff_cold (the corner with the fastest edges) on commit
b831bb6 (before) and on commit 394d458 (after), which differ only in the step control. Each run
is `signoff sim signoff/dervish.toml BENCH --corner CORNER -j 2 --out DIR`
(benches/extra.toml for testmode), with `--samples 0` at ss_cold and ff_cold, so that tt alone
carries the mismatch samples as in the sign-off. Both sets ran side by side on the eight cores
of one machine, with a load of 9 to 13.

A figure is unchanged when it stays within its resolution: one output code for a code, and one
bisection bin for a bisected threshold. The trim bench's bins are 0.625 mV before trim, 1.72 mV
for the code 0 and code 31 thresholds and 1 mV after trim, and its figures here are bin centres
as that commit reports them.

### Whole-converter benches

| bench | figure | corner | before | after |
|---|---|---|---|---|
| sine | largest code error; the 64 output codes | tt | 1 LSB | 1 LSB, the same 64 codes |
| sine | | ss_cold | 1 LSB | 1 LSB, the same 64 codes |
| sine | | ff_cold | 1 LSB | 1 LSB, the same 64 codes |
| ramp | missing codes, bubbles; the 64 codes | tt | 0, 0 | 0, 0, the same 64 codes |
| ramp | | ss_cold | 0, 0 | 0, 0, the same 64 codes |
| ramp | | ff_cold | 0, 0 | 0, 0, the same 64 codes |
| ramp_fast | missing codes, bubbles; the 64 codes | tt | 0, 0 | 0, 0, the same 64 codes |
| ramp_fast | | ss_cold | 0, 0 | 0, 0; one code of 64 moves by one (3 to 4, one clock earlier) |
| ramp_fast | | ff_cold | 0, 0 | 0, 0, the same 64 codes |
| power | VDDA power at 250 MS/s | tt | 1.5667 mW | 1.5674 mW |
| power | | ss_cold | 1.1470 mW | 1.1463 mW |
| power | | ff_cold | 1.9208 mW | 1.9230 mW |
| testmode | searched codes and the 35 SDO bits | tt | 16 on every slice | the same word |
| testmode | | ss_cold | 15 15 16 16 16 16 16 | the same word |
| testmode | | ff_cold | 16 on every slice | the same word |

### Trim bench

The before runs of the trim bench took longer than the bench's 60-minute time-out on the loaded
machine, so several of them stopped before their last thresholds after trim. The table compares
the points that both runs reached. Every searched code is the same except slice 2 at ss_cold,
which ended on 15 before and 16 after, one code apart at the search's balance point. Every
other moved threshold moved by one bin (0.625 mV before trim, 1.72 mV at codes 0 and 31, 1 mV
after trim). With all four points the after runs give 4.5 mV at tt, ss_cold and ff_cold and 4.5
to 7.5 mV over the samples.

| run | searched codes (after) | offset before trim, before / after | reach, before / after | threshold error at the common points, before / after | bisected thresholds that moved, worst move |
|---|---|---|---|---|---|
| tt | 16 16 16 16 16 16 16 | 4.06 / 4.06 mV | 60.86 / 60.86 mV | 3.5 / 3.5 mV (3 of 4 points) | 1 of 42, 0.63 mV |
| tt sample 1 | 15 14 16 19 17 16 9 | 29.06 / 29.06 mV | 57.27 / 57.27 mV | 7.5 / 7.5 mV (3 of 4) | 9 of 42, 1.72 mV |
| tt sample 2 | 17 20 14 16 15 15 16 | 17.81 / 17.81 mV | 63.20 / 63.20 mV | 3.5 / 3.5 mV (1 of 4) | 1 of 28, 0.62 mV |
| tt sample 3 | 16 18 18 17 18 19 17 | 10.94 / 11.56 mV | 56.48 / 56.48 mV | 2.5 / 2.5 mV (1 of 4) | 7 of 28, 1.72 mV |
| tt sample 4 | 18 17 11 16 13 13 11 | 19.06 / 19.69 mV | 51.33 / 51.33 mV | 4.5 / 4.5 mV (4 of 4) | 2 of 49, 1.71 mV |
| tt sample 5 | 16 14 19 18 15 17 15 | 12.19 / 12.19 mV | 63.36 / 63.36 mV | 6.5 / 6.5 mV (3 of 4) | 8 of 42, 1.72 mV |
| ss_cold | 15 16 16 16 16 16 16 | 4.06 / 4.06 mV | 55.39 / 55.39 mV | 4.5 / 4.5 mV (3 of 4) | 5 of 42, 3.00 mV (slice 2's code) |
| ff_cold | 16 16 16 16 16 16 16 | 4.06 / 4.06 mV | 66.48 / 66.48 mV | 4.5 / 4.5 mV (4 of 4) | 6 of 49, 1.00 mV |

### Model bench

The model bench compared here is the one of those commits, which fits at 1.2 V and 27 C
(doc/model.md describes the bench that replaced it). Its rows do not depend on the step control
beyond the thresholds and codes above.

| figure | corner | before | after |
|---|---|---|---|
| threshold agreement | tt | 0.627 mV | 0.627 mV |
| threshold agreement, samples 1, 2, 3 | tt | 1.482, 1.693, 1.709 mV | 1.482, 1.693, 1.709 mV |
| threshold agreement | ss_cold | 1.135 mV | 0.885 mV (slice 2's searched code moved by one) |
| threshold agreement | ff_cold | 0.877 mV | 0.877 mV |
| SNDR at 120 MHz | ss_cold | 19.094 dB | 19.140 dB |
| decision law t0, tau at 1.2 V and 27 C | tt | 0.494 ns, 50.6 ps | 0.471 ns, 43.1 ps |

The decision law of that bench was fitted from the decision times of the converter's own
bisection trials, whose overdrives follow the bisected thresholds, so it moved with them. The
model bench now fits the law from a copy of the decision bench, which has no bridge.

## CPU

CPU time (user and system) of each bench at tt, with its mismatch samples where the sign-off has
them, in the same runs:

| bench | runs | before | after | after / before |
|---|---|---|---|---|
| trim | tt and five samples | at least 247.0 min (five of the six runs stopped by the time-out) | 153.9 min | 0.62 or less |
| trim | ff_cold, one run, both complete | 49.4 min | 26.0 min | 0.53 |
| model, the bench of those commits | tt and three samples | 89.7 min | 51.8 min | 0.58 |
| sine | tt | 9.5 min | 4.7 min | 0.49 |
| ramp | tt | 10.0 min | 4.6 min | 0.46 |
| ramp_fast | tt | 7.2 min | 3.4 min | 0.47 |
| power | tt | 4.2 min | 1.8 min | 0.43 |
| testmode | tt | 10.5 min | 5.4 min | 0.51 |

At ss_cold and ff_cold the ratios were 0.38 to 0.62 for the same benches.

The machine was loaded throughout (load 9 to 13 on eight cores), which makes each run's CPU time
about 1.8 times that of the same run in a CI run with one run per core: the sine bench took
5.3 min in the CI run of 80e2236 and 9.5 min here before the change.

## The whole CI

The clean-clone CI run of commit 359ee02 (`bash .ci/run` with an empty HOME) took 67.0 min of
wall time and 396 CPU minutes on eight cores, with SIGNOFF PASS on both configurations. The
trim runs there took 20.8 to 22.1 min each, against 22.3 min in the CI run of 80e2236 on a faster
machine before the change. The model bench of that commit fits from codes 0 and 31 and compares
at the corner's own supply and temperature (doc/model.md), and its runs took 14.8 to 20.1 min, so
the CI does not reach the 30 minutes that the specification aims at. The README's verification
cost table gives every bench's time in that run.
