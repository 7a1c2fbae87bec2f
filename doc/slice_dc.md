# Slice gain and trim step at the outer and middle taps

Each preamp pair compares one input with its own tap, so every slice sits balanced at its own
threshold. The table checks that the outer slices see the same gain and the same trim step as the
middle one, from -40 C to 85 C. The DAC unit comes from trimref, fed with 10 uA like the bias
gives it. Gain is the preamp's differential gain at the slice's threshold, and the step is the
threshold move for one code (16 to 17), referred to the input.

Run: `make slice-dc` (benches/slice_dc.sp, schematic, tt, 1.2 V), 2026-12-25.

| temperature | gain, slice 1 | gain, slice 4 | gain, slice 7 | step, slice 1 | step, slice 4 | step, slice 7 |
|---|---|---|---|---|---|---|
| -40 C | 1.839 | 1.840 | 1.838 | 3.89 mV | 3.89 mV | 3.89 mV |
| 27 C | 1.577 | 1.579 | 1.577 | 4.09 mV | 4.08 mV | 4.09 mV |
| 85 C | 1.391 | 1.392 | 1.391 | 4.35 mV | 4.35 mV | 4.35 mV |

The three slices agree to 0.1% in gain and step at every temperature, so the outer slices trim
like the middle one. The step itself moves by -4.8% at -40 C and +6.5% at 85 C against 27 C.
A slice trimmed by 20 mV at 27 C therefore moves by about 1.3 mV at 85 C, a little more than the
1.2 mV that the budget gives this line. The replica in trimref has the preamp device's W/L but a
longer L (1.6 um against 0.5 um), which is the likely cause. The trim bench measures the effect
directly at both ends of the temperature range.

## Tail headroom

Pair A of slice 1 and pair B of slice 7 have their gates at 0.625 V at their own thresholds, the
lowest level any pair sees there. The margin is the tail's Vds less its Vdsat, read from the
operating point of the same bench.

| corner | margin, slice 1 pair A | margin, slice 1 pair B | margin, slice 4 | current, slice 1 pair A | current, slice 1 pair B |
|---|---|---|---|---|---|
| tt, 27 C | 105 mV | 231 mV | 168 mV | 38.2 uA | 41.4 uA |
| ss_hot | 59 mV | | | | |
| ss_cold | 63 mV | 189 mV | 126 mV | 34.1 uA | 37.7 uA |
| ff_cold | 149 mV | | | | |

Runs: `signoff sim benches/extra.toml slice_dc --corner CORNER` on 2026-12-25 (ss_hot and ff_cold
rows print slice 1 pair A only here). The tails were 8u/1u before, with 25 mV of margin at
ss_cold; at 24u/1u with a 6u/1u diode the worst tail keeps 63 mV. The 10% current difference
between the pairs comes from channel-length modulation and moves neither the threshold nor the
step, since both pairs are balanced at the threshold.
