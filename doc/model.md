# Real-number model

`model/dervish_model.sv` is the converter in real-number SystemVerilog, with `dervish_logic`
instantiated inside it unchanged. It has the macro's logic pins plus one real input, VIN, the
differential input in volts (Icarus 13 accepts a `real` port, so no bus encoding is needed). It
contains no ngspice and runs in Icarus alone, so long records and many searches cost seconds.

## How it works

While the switches are closed, the held difference v follows VIN as a first-order low-pass
with bandwidth f. The testbench's VIN is taken as constant between its changes, so at each
change, and at each switch event, the model applies the exact step

    v(t) = VIN + (v(t0) - VIN) * exp(-2 pi f (t - t0))

and the result does not depend on how finely the testbench steps VIN. The switches open at the
rising edge of CLK, where v becomes v + pedestal_offset + pedestal_gain * v, and they close
again track_delay after CLK falls.

LCK rises lck_delay after the sampling edge. Each slice k then takes the trim code c of its
five TRIM bits (bits 5k-5 to 5k-1, LSB first) and a Gaussian noise draw n, and computes its
overdrive:

| mode | overdrive |
|---|---|
| mission (TEST low) | v + n - (tap_k + offset_k(T, V) + unit_k(T, V) * (2c - 31)) |
| test (TEST high) | n - (offset_k(T, V) + unit_k(T, V) * (2c - 32)) |

where offset_k and unit_k are the values at 1.2 V and 27 C, the point where the tester trims,
and each drifts away from there with the supply V and the temperature T:

    offset_k(T, V) = offset_k * (1 + offset_tc1 dT + offset_tc2 dT^2 + offset_vc dV + offset_tvc dT dV)
    unit_k(T, V)   = unit_k   * (1 + unit_tc1 dT + unit_tc2 dT^2 + unit_vc dV + unit_tvc dT dV)

with dT = T - 27 and dV = V - 1.2. At the searched code the unit term nearly cancels the
offset, so after the trim a slice moves by about offset_k times the difference of the two
ratios. For a slice trimmed far from mid-code that is several millivolts at the ends of the
supply and temperature range (finding 36 of the design review). In test mode the tgmux ties
the preamp to its own taps, so the track-and-hold is not in the path, and the extra DAC unit
lowers the threshold by one unit so that the search rounds. D[k-1] is 1 when the overdrive is
positive.

The decision takes max(decision_min, decision_t0 + decision_tau * ln(1 mV / |overdrive|)). It
reaches the SR latch, and so D, only if it is done before LCK falls, which happens when the
switches close. A decision that is still running then is lost, D keeps its previous value, and
the model counts it in `misses`. An unknown TRIM code or TEST gives an unknown decision.
dervish_logic samples D at the next rising edge of CLK, as in the converter.

## Parameters

The file named by `+params=FILE` holds one `name value` pair a line, in SI units, and `#` starts
a comment. A missing file, an unknown or repeated name, a missing name or a value that does not
read as a number stops the simulation with `$fatal`. There are no defaults.
`tests/cases/model_params.txt` holds the nominal set.

| name | unit | nominal |
|---|---|---|
| tap1 to tap7 | V | (k - 4) x 50 mV |
| track_bandwidth | Hz | 1.5e9 |
| track_delay | s | 0.5e-9 |
| pedestal_offset | V | 0 |
| pedestal_gain | 1 | 0.012 |
| offset1 to offset7 | V | 0.5, -0.8, 1.2, 0.3, -1.5, 2.0, -0.4 mV |
| unit1 to unit7 | V per DAC unit at 1.2 V and 27 C | 2.03e-3 |
| unit_tc1, offset_tc1 | 1/K | 1.0e-3, -2.2e-3 |
| unit_tc2, offset_tc2 | 1/K^2 | 1.0e-6, 0 |
| unit_vc, offset_vc | 1/V | 0.9, -0.2 |
| unit_tvc, offset_tvc | 1/(K V) | 0, 0 |
| temp | C | 27 |
| supply | V | 1.2 |
| noise_rms | V | 1.35e-3 |
| lck_delay | s | 0.55e-9 |
| decision_t0 | s | 0.48e-9 |
| decision_tau | s | 0.06e-9 |
| decision_min | s | 0.1e-9 |

`+seed=N` seeds the noise (1 if not given). The draws come from `$dist_normal` in a fixed order,
slice 1 to 7 at each LCK, so the same seed gives the same record. `+noise=0` turns the noise
off, and so does the module parameter NOISE = 0.

## Fitting

The model bench (`tools/model_bench.py`, bench `model` of signoff/dervish.toml) fits every
parameter at the run's corner and mismatch sample and then holds the model against the
transistors. The converter is trimmed as the tester trims it, at 1.2 V and 27 C whatever the
corner, and the parameters that carry the mismatch sample come from that same ngspice process,
so they see the same draw. No threshold that the bench compares enters the fit.

| parameter | run | conditions |
|---|---|---|
| tap1 to tap7 | the converter: each slice's tap difference, averaged over the search | 1.2 V, 27 C |
| offset1 to offset7, unit1 to unit7 | the converter: each slice's thresholds at codes 0 and 31, bisected through the track-and-hold in mission mode | 1.2 V, 27 C |
| offset_tc1 to offset_tvc | the trim_step bench: the inverse of slice 4's preamp gain, relative to 1.2 V and 27 C, least squares over nine points | 1.08, 1.2, 1.32 V at -40, 27, 85 C |
| unit_tc1 to unit_tvc | the trim_step bench: slice 4's threshold step for one code, relative to 1.2 V and 27 C, the same nine points | as above |
| decision_t0, decision_tau, decision_min | a copy of the decision bench with one run at each of 0.3, 1 and 10 mV of overdrive | corner |
| track_bandwidth, track_delay, lck_delay | the track bench (benches/track.sp); track_bandwidth from its 10 mV common-mode step | corner |
| pedestal_offset, pedestal_gain | the track bench's held differences at -150, 0 and +150 mV, a line | 1.2 V and 27 C for the fit, the corner for the records |
| noise_rms | the noise bench (benches/noise.sp), an estimate from .noise | corner |

### Offsets and units

At the preamp a slice's threshold is tap + offset + unit (2c - 31), so its thresholds at
codes 0 and 31 lie 62 units apart, centred on tap + offset. The bench takes the pedestal out
first (a threshold t at the input is t (1 + pedestal_gain) + pedestal_offset at the preamp)
and then reads each slice's unit as the distance over 62 and its offset as the centre less the
tap. Every slice gets its own unit from its own two codes, so the spread of the DAC unit
between slices (about 5%, doc/failures.md) is in the model.

The windows of the two end codes lie +-20 mV about the threshold that the searched code and the
trim_step unit foretell, six steps each (0.625 mV bins). Interpolated to a searched code, the
two bins leave at most 0.31 mV of error.

### Drift over supply and temperature

The offset drift law takes each slice's offset to be the StrongARM's own, referred to the input
through the preamp, so it scales with the inverse of the preamp's gain. The make mc run of
finding 36 supports it: the error after trim moved by -0.177 mV per mV of offset at 1.32 V and
-40 C and by +0.154 mV/mV at 1.08 V and 85 C, where the trim_step bench at tt gives -0.22 and
+0.20 for a slice whose whole offset sits in the latch. A slice whose offset sits partly in the
preamp pair drifts less than the law says, so the law errs on the side of too much drift. The
unit follows the trim_step bench's own step. Both laws are fitted as quadratics in temperature
and lines in supply, with a cross term, through the nine points; the bench prints the largest
residual as `drift_fit_residual`.

benches/trim_step.sp sets its supply itself (alterparam vdd) at each of its nine points, so the
header's supply of the corner is not used; its process is the corner's. It feeds slice 4 and
trimref from ideal 10 uA sources, so the bias block's own drift (within -12% and +9%) is left
out of both laws.

### Decision law

The law is fitted at the corner from a copy of benches/decision.sp that the model bench writes
into its run folder. The copy keeps the deck's bisection of each instance's dynamic threshold
and replaces its one run at 1 mV by three, at 0.3, 1 and 10 mV past the threshold, each one
cycle after a full-scale sample on the other side. The six instances (slices 1, 4 and 7, both
signs) give 18 decisions, and t0 and tau are the least-squares line of the decision time
against ln(1 mV / overdrive). The floor is the fastest decision, which is at 10 mV. The bench
bisects in 0.094 mV bins, so the fit refuses any overdrive under two bins. The copy runs with a
20 ps maximum step, which took 77 s of CPU against 243 s with the deck's 5 ps and moved no
decision time by more than 5 ps at ss_cold. The fitted laws are below (bench of commit e65edfa).
At ss_cold the decision at 1 mV takes 1.14 ns, where the earlier bench had fitted 0.66 ns from
the converter at 1.2 V and 27 C and used it at every corner.

| corner | decision_t0 (1 mV) | decision_tau | decision_min (10 mV) |
|---|---|---|---|
| tt | 0.469 ns | 43 ps | 0.367 ns |
| ss_cold | 1.142 ns | 160 ps | 0.771 ns |
| ff_cold | 0.274 ns | 23 ps | 0.221 ns |

### Comparison

After the search the converter bisects each slice's threshold at the searched word at the
compared points, +-16 mV about the tap in six steps (0.5 mV bins). Each point other than
1.2 V and 27 C runs in an ngspice process of its own, because the compiled logic runs only
once in a process, and the bench checks that the matched devices carry the same draw in every
process.

| run | compared points |
|---|---|
| nominal corner | the corner's own: tt 1.2 V 27 C, ss_hot 1.08 V 85 C, ss_cold 1.08 V -40 C, ff_cold 1.32 V -40 C |
| mismatch sample (SIGNOFF_SEED set) | 1.2 V 27 C, 1.32 V -40 C and 1.08 V 85 C |

A run is a sample when signoff sets SIGNOFF_SEED, and the bench fails if the header's MOS models
are not the mismatch ones exactly then. The model runs threshold_tb with its noise off at each
point, with temp and supply set there and the pedestal of that point, and
model.threshold_agreement_mv is the largest difference over every slice and every point. The
bench also prints the figure for each point (agreement_mv_1p32V_m40C and so on) and
threshold_agreement_no_drift_mv, the same comparison with every drift term set to zero.

The model's own noisy search (search_tb, seed of the sample) is printed beside it. At ss_hot and
ss_cold the bench also runs record_tb with the searched codes and the corner's parameters,
4096 samples of a -1 dBFS tone at 120.06 MHz (1967 cycles, prime to the length), and prints
model.sndr_db and model.sndr_ideal_db, the ideal 3-bit quantizer on the same input. The FFT is
`tools/spectrum.py`: a rectangular window on a coherent record, the tone's bin against every
other bin but DC.

### What the agreement row sees

The fit and the comparison share the converter, so some errors cancel and the row cannot see
them:

- The taps. They are measured in the converter, so a faulty ladder (the planted fault
  ladder_segment_long) goes into the model as it is and the row does not see it; the SNDR row
  does. A tap of the model that is wrong by x moves the fitted offset by -x, and at 1.2 V and
  27 C the prediction does not change. Away from that point the wrong part of the offset
  drifts with it, so the row sees x times one less the offset law's ratio, about 0.16 x at
  1.32 V and -40 C.
- The pedestal at 1.2 V and 27 C. It is taken out in the fit and put back in the prediction, so
  a pedestal that is wrong by the same amount at both ends cancels. What the row does see is
  the change of the pedestal between 1.2 V and 27 C and the compared point: a wrong change of
  pedestal_gain by g moves slices 1 and 7 by 150 mV times g. A sample's points away from 1.2 V
  and 27 C use the pedestal of 1.2 V and 27 C, because the track bench costs about 2 min of
  CPU a run, so there the row takes the pedestal's drift (a few tenths of a millivolt) as
  model error.
- The units. Each slice's unit between codes 0 and 31 is measured, so the spread of the unit
  between slices is fitted rather than seen. The row compares at the searched code in between
  and sees the DAC's departure from a straight line there, together with the bins of the three
  bisections (up to 0.56 mV).
- The drift. This is the row's main content. At a point away from 1.2 V and 27 C a wrong or
  missing drift law shows as roughly offset_k times the error of the two ratios. A model with
  no drift term misses a slice trimmed far from mid-code by several millivolts (make mc's
  sample 33: 21.6 mV before trim, -9.1 mV after at 1.32 V and -40 C), and
  threshold_agreement_no_drift_mv shows what that costs on the run's own dice.

The nominal corners search to within a code or two of mid-code, where the offset and the unit
term are both small, so their drift is nearly invisible and they chiefly check the pedestal at
the corner and the DAC's shape. The three mismatch samples, whose searched codes run from 9 to
20, are the ones that test the drift law.

### Results

The tt runs used the bench of commit 90f0454 and the others that of f370897, which differ only
in the decision copy's bisection window (+-3 mV in six steps before, +-24 mV in nine after, the
same 0.094 mV bins). The agreement is the largest difference over
the seven slices and the compared points.

| run | searched codes | threshold_agreement_mv | without drift terms | CPU |
|---|---|---|---|---|
| tt, nominal | 16 16 16 16 16 16 16 | 1.18 mV (1.2 V 27 C) | 1.18 mV | see below |
| tt, sample 1 | 15 14 16 19 17 16 9 | 1.81 mV (1.16, 1.81, 1.81 mV at 1.2 V 27 C, 1.32 V -40 C, 1.08 V 85 C) | 4.25 mV | see below |
| tt, sample 2 | 17 20 14 16 15 15 16 | 2.45 mV (1.84, 2.45, 2.00 mV) | 4.03 mV | see below |
| tt, sample 3 | 16 18 18 17 18 19 17 | 2.69 mV (0.91, 1.62, 2.69 mV) | 2.51 mV | see below |
| ss_cold | 15 16 16 16 16 16 16 | 1.36 mV (1.08 V -40 C) | 1.83 mV | 23.3 min |
| ss_hot, ladder fault | 15 15 15 16 16 16 16 | 1.54 mV (1.08 V 85 C) | 1.52 mV | 22.5 min |

Sample 1 is the large correction that the drift law is there for: slice 7 has 25.9 mV of offset
and is trimmed to code 9. At 1.32 V and -40 C its threshold moved by -4.0 mV from 1.2 V and
27 C, the model with its drift terms moved it by -5.3 mV, and the model without them did not
move it, a miss of 4.25 mV that the row would fail. The law's error there (1.3 mV, the model
drifting a third too far) is in line with the offset sitting mostly, not wholly, in the latch.
In sample 3, whose largest correction is three codes, the drift terms cost 0.19 mV at 1.08 V and
85 C. ff_cold was not run with this bench. `signoff sim signoff/dervish.toml model --corner tt
-j 2` (the nominal run and its three samples) took 98 min of CPU (/usr/bin/time, 5877 s) and
54 min of wall time on a shared machine, about 24 min a run, of which the converter's search
stage (93 edges of search, 90 cycles of end codes, 45 of compared thresholds) takes about 14 min,
each further compared point about 3.5 min, the track bench 2 min and the decision copy 1.5 min.

At ss_cold the corner's own decision law gives model.sndr_db = 19.16 dB against 19.72 dB for the
ideal quantizer, with one decision lost in 4096. With the planted ladder fault
(tests/faults/ladder_segment_long.patch, applied to a copy of the tree, `make netlist`) the bench
at ss_hot gave 9.73 dB, so the fault still fails the sndr row, while the agreement stayed at
1.54 mV because the fitted taps follow the faulty ladder.

At 500 MS/s the hold phase at ss_cold is about 0.85 ns from LCK to the closing switches, less
than the 1.14 ns that a decision at 1 mV takes, so every decision under about 6 mV is lost.
doc/sndr_ss_cold.md shows 774 to 1163 lost decisions in each record of 4096 and the SNDR falling
from 19.2 dB at 10 MHz to 14.3 dB near Nyquist. At 250 MS/s the same law loses one to four
decisions a record and the SNDR stays within 0.6 dB of the ideal quantizer.

`make model-fit CORNER=ss_cold` runs the bench at one corner and copies the parameter file, the
searched codes and the decision points to build/model/ss_cold/. `make sndr CORNER=ss_cold` then
runs records at 250 and 500 MS/s over input frequency on those parameters and writes
doc/sndr_ss_cold.md and doc/sndr_ss_cold.png. `python3 tools/plot_decision.py` draws
doc/decision_overdrive.png from model_decision.json and model.params of the same run.

## Testbenches

Each testbench prints `name = value` lines and stops with `$fatal` when it cannot give a
figure. All of them take `+params=FILE`, and `+seed` and `+noise` where noise is on. The clock
is 4 ns unless a plusarg sets it.

| testbench | plusargs | prints |
|---|---|---|
| model/threshold_tb.sv | `+codes=c1,...,c7` (decimal) | `threshold1` to `threshold7` in V, 6 decimals |
| model/search_tb.sv | `+seed=N`, `+noise=0` | `code1` to `code7`, `misses` |
| model/record_tb.sv | `+codes`, `+amplitude` (V), `+frequency` (Hz), `+period` (s), `+samples`, `+steps` (VIN updates per period, even, 64 or more, default 64), `+out=FILE`, `+seed`, `+noise=0` | `samples`, `misses`, and the file |

threshold_tb runs in mission mode with noise off. For each slice it holds a DC VIN for three
cycles per trial and bisects in a window of +-200 mV around the slice's tap down to 0.01 mV. A
threshold outside the window fails. The thresholds are at VIN, so they include the pedestal.

search_tb pulses RST_N, raises TEST 1 ns after a rising edge (the next edge is edge 0) and
reads SDO bit i at edge 53 + i, before the logic moves. It fails if DONE does not rise after
edge 52 or if the shifted word differs from TRIM at the end.

record_tb drives a sine of VIN = amplitude * sin(2 pi frequency t) on a grid of period / steps,
with the sampling edges on that grid at t = (n + 4) x period for sample n. Line n of the file
holds n and the code (the count of ones of D) that sample n gave, read just before the next
sampling edge.

## Logic bench

`tests/logic/dervish_model_tb.sv` checks dervish_logic inside the model and counts failures
instead of stopping. The expected codes come from the model's equation (the highest code whose
test-mode threshold is still below the tap), not from the logic. Every full search also drops
TEST after the word, checks that TRIM shows TRIM_FUSE at the second edge and DONE falls at the
third, fuses the shifted word, and checks each slice's mission decision 0.3 mV either side of its
expected threshold.

| case | noise | expected |
|---|---|---|
| offsets of the parameter file | off | exact codes |
| offsets 0.05 mV above and below rounding boundaries (2 m unit), in both orders across slices | off | exact codes, threshold within one unit of the tap |
| offsets beyond the reach (+-70 mV) and at the end-code boundaries | off | exact codes 0, 1, 30, 31 |
| the boundary offsets again | on | codes within one |
| offsets exactly on a boundary, 40 searches | on | higher code in 93/256 of 280 slice searches, within 3 sigma |
| TEST dropped at edge 25, held low, raised | off | search register at the first edge, fuses at the second, DONE low, clean restart |
| TEST low for one cycle at edge 35 | off | clean restart from the next edge |
| TEST high for one cycle in mission mode | off | fuses back by the second edge, DONE and SDO low |
| RST_N asserted at edge 40 with TEST high | off | fuses and DONE low at once, clean search after release |
| power-up with TEST high and no reset pulse (second instance) | off | DONE known from the second edge, exact codes |

The tie case is the one that sees the vote itself. At balance each decision is a coin toss, so
a tie that kept the bit (163/256) or a window of seven or nine votes moves the fraction by more
than three standard deviations. Thirty seeds passed it with the design as it is.

`benches/logic.sh` runs the reset test (`benches/logic_reset.sh`) and this bench and prints
`checks`, `failures` and `unknown_outputs`. It is the `logic` bench of signoff/dervish.toml and
runs under `make test` as `logic-bench`. `signoff sim signoff/dervish.toml logic --corner tt`
gave failures = 0 and unknown_outputs = 0 with 733 checks, in about 2 s of CPU. The planted
fault tests/faults/tie_keeps_bit.patch (MAJORITY 4) gives failures = 1 there, from the tie case.

## Power-up without reset in simulation

In Icarus the synchroniser and the state register start unknown, and an unknown `test_sync`
takes the engine's else branch, where the unknown state falls to the default and goes to IDLE.
A power-up with TEST high therefore always enters the search through IDLE, one edge earlier
than after a reset, and the bench does not check that edge. Silicon has no unknown state. If
the flops power up with `test_sync` high and the state at SEARCH, the engine finishes a search
from whatever its counters held and never passes through IDLE, so its code can be wrong. The
tester raises TEST after power-up, so the normal sequence is not affected.
