# Slice gain and trim step at the outer and middle taps

Each preamp pair compares one input with its own tap, so every slice sits balanced at its own
threshold. The table checks that the outer slices see the same gain and the same trim step as the
middle one, from -40 C to 85 C. The DAC unit comes from trimref, fed with 10 uA like the bias
gives it. Gain is the preamp's differential gain at the slice's threshold, and the step is the
threshold move for one code (16 to 17), referred to the input.

Run: `make slice-dc` (benches/slice_dc.sp, schematic, tt, 1.2 V).

| temperature | gain, slice 1 | gain, slice 4 | gain, slice 7 | step, slice 1 | step, slice 4 | step, slice 7 |
|---|---|---|---|---|---|---|
| -40 C | 1.814 | 1.815 | 1.814 | 3.95 mV | 3.95 mV | 3.95 mV |
| 27 C | 1.542 | 1.544 | 1.542 | 4.20 mV | 4.20 mV | 4.20 mV |
| 85 C | 1.350 | 1.351 | 1.350 | 4.51 mV | 4.50 mV | 4.51 mV |

The three slices agree to 0.1% in gain and step at every temperature, so the outer slices trim
like the middle one. The step itself moves by -5.8% at -40 C and +7.4% at 85 C against 27 C.
A slice trimmed by 20 mV at 27 C therefore moves by about 1.5 mV at 85 C, more than the 1.2 mV
that the budget gives this line. The replica in trimref has the preamp device's W/L but a longer
L (1.6 um against 0.5 um), which is the likely cause. The trim bench measures the effect directly
at both ends of the temperature range.
