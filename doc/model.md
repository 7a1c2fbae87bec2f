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

FITTING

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
