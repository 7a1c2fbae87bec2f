Design review
=============

The architecture in doc/design.md was reviewed before any circuit was drawn, by reading and
arithmetic only. Each finding below names the case that broke it, how the design answers it, and
the run that covers it. Where the cover comes with later work, the row says so. Rows 19 onwards
come from a second reading of the architecture that was done after the first circuits existed,
rows 33 to 35 from the first runs of the OpenROAD flow and the model bench, and rows 39 onwards
from a third reading of the converter after it was signed off. Findings 36 to 38, 41, 45, 47 to 49
and 51 of that reading concern the slice, the logic's capture of D and the drawn front end, and
get their rows with the work that answers them.
Each block's section in doc/design.md names the rows that concern it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - A signal pair against a reference pair puts both pairs of slices 1 and 7 about 150 mV off
       balance at their own thresholds, where the slope is a fraction of its balanced value. The
       trim step referred to the input then grows several times and the outer slices mistrim.
     - serious
     - Each input is paired with its own tap (INP with REFP, INN with REFN) and the drains are
       crossed, so every slice is balanced at its own threshold. ``make slice-dc`` shows the same
       gain and trim step for slices 1, 4 and 7 (doc/slice_dc.md).
     - ``make slice-dc`` at -40, 27 and 85 C; trim bench (threshold_error); ramp at every corner
   * - 2
     - Thresholds can only be measured through the track-and-hold in mission mode, where TRIM
       follows TRIM_FUSE, so a bench that drops TEST after the search measures the untrimmed slice.
     - serious
     - The trim bench reads SDO, drives TRIM_FUSE with it and measures in the same ngspice session.
       It compares the TRIM nets with SDO at every decision and fails when they differ.
     - trim bench; logic quick check that loads the shifted word as fuses
   * - 3
     - Seven preamp inputs with their Miller charge make the hold node 450 to 550 fF, so a
       budget of 300 fF and 880 ohm gives only 330 to 490 MHz at ss.
     - serious
     - The node is budgeted from the device sizes, with C_H of 100 fF and the switch sized so that
       source plus switch stay under 480 ohm. Bandwidth is read at a preamp gate behind its tgmux.
     - track bench at ss_hot and ss_cold, 0.6 V and 0.8 V levels
   * - 4
     - One trim code (3 to 3.5 mV) is larger than the 3 mV agreement limit, and a noiseless
       transient search and a noisy model search land a code apart for about one slice in six.
     - serious
     - Agreement is judged at the transistor run's codes with the model's noise off; the model's
       own noisy search is reported beside it.
     - model bench (model_agreement at four corners and three mismatch samples)
   * - 5
     - A replica pair of preamp size has 2.5 to 7 mV of offset against a 25 mV segment, so the
       DAC unit spreads by up to 28% and some dice reach less than 40 mV.
     - serious
     - trimref uses 30 um2 replica devices (W/L 19.2u/1.6u, the preamp's W/L of 12) and divides
       the difference current by 21. In the CI run of 5fd96d7 the reach is 60.9 mV at tt and at
       least 51.3 mV over five mismatch samples.
     - trim bench, trim_reach_mismatch over five samples
   * - 6
     - A resistively loaded preamp at 1.08 V cannot reach a gain of 3 to 4, so a latch allowed
       8.75 mV of noise at its own input is too noisy.
     - serious
     - doc/design.md (preamp) plans the gain at about 1.5 to 2 (1.58 at tt in ``make slice-dc``)
       and the latch is sized for its own noise. A PMOS bleeder stays in reserve.
     - noise bench at the operating points of slices 1, 4 and 7
   * - 7
     - The CPU cost of the trim runs, the transistor count and the repeated searches were
       under-counted.
     - serious
     - The trim bench searches once for each run and bisects one slice per clock cycle while the
       transient runs on. The compiled logic runs only once in an ngspice process, so each supply
       and temperature point after the search is a process of its own with the same seed, and the
       bench checks that the drawn mismatch is the same. The measured cost is in the README.
     - CPU times recorded for each bench at tt
   * - 8
     - The search keeps the highest code below the tap, so it truncates, and a 4-4 vote biases it
       low. The DAC has no zero code.
     - moderate
     - trimdac carries one extra unit that lowers the threshold by half a code in test mode only,
       so the search rounds to the nearest code.
     - logic quick checks with offsets on both sides of a rounding boundary, in both orders;
       trim bench
   * - 9
     - The preamp output does not settle between samples, so a full-scale sample leaves memory in
       the next decision.
     - moderate
     - EQ shorts the preamp outputs during track. LCK rises 0.55 ns after the sampling edge at tt
       and 0.82 ns at ss_cold (track bench, CI run of 5fd96d7).
     - decision bench (full-scale opposite sample one cycle before the 1 mV sample); sine at every
       corner
   * - 10
     - At ss_cold both tgmux devices are near threshold for levels around 0.6 V, a dead band in
       series with the preamp gate.
     - moderate
     - The signal gates are 8u NMOS and 16u PMOS, and bandwidth is read behind them.
     - track bench at ss_cold, 0.6 V level
   * - 11
     - The boosted gate reaches about 2.1 V at ff_cold with overrange, more than the 1.5 V that an
       sg13_lv device takes across two terminals.
     - moderate
     - A cascode at VDDA in the pull-down of the boosted node.
     - device-voltage run at ff_cold with 100 mV of overrange, outside CI (doc/failures.md has the
       figure)
   * - 12
     - The slices' TRIM pins were driven by nothing, because the logic sits outside adc.
     - moderate
     - adc has TEST and TRIM[34:0]; the macro is adc plus dervish_logic in d_cosim.
     - every whole-converter bench; trim bench (reach at codes 0 and 31)
   * - 13
     - The kit's rppd has a body pin that the ladder lacked.
     - moderate
     - The ladder has VSSA as its resistor body.
     - the ladder netlist
   * - 14
     - Latch kickback couples into the shared hold node, and only mission mode sees it, so the
       trim cannot remove it.
     - moderate
     - Kept as a budget line. The preamp sits between the latch and the hold node, and the latch
       input pair was made small (1.5u/0.13u) after kickback was seen to shift the decision.
     - trim bench mission-mode thresholds of slices 1 and 7
   * - 15
     - Test mode bypasses the track-and-hold, so its signal-dependent pedestal is never trimmed.
     - moderate
     - Kept as a budget line. In the nominal trim run at tt (CI run of 5fd96d7) it shows as a
       gain error of about 1.5%. At mid-code the thresholds of slices 1 and 7 sit 2.5 mV and
       1.9 mV further out than that of slice 4, against 1.7 mV in the budget. The total after
       trim still meets 12.5 mV (4.5 mV nominal, 7.5 mV at worst over five samples at tt).
     - trim bench thresholds, measured through the track-and-hold
   * - 16
     - A majority of eight at 3 mV rms leaves more search noise than budgeted.
     - moderate
     - Budgeted at 2 mV rms of comparator noise; the model bench prints the model's own noisy
       search beside the transistor codes.
     - noise bench; model bench
   * - 17
     - The D buffer was counted twice in the power budget, and a logic that clocks in mission
       mode is not idle.
     - moderate
     - The D buffer is inside srlatch only. The engine holds still in mission mode and the logic
       sits on VDDD, outside the power figure.
     - power bench; logic quick check that no engine register moves in mission mode
   * - 18
     - Pair B of slices 1 and 7 has its gates at 0.6 V at ss_cold, leaving the tail little
       headroom.
     - moderate
     - Wide tails (24u/1u, row 24) with W/L 12 input devices.
     - ramp and sine at ss_cold; decision bench at slice 1's operating point at ss_cold
   * - 19
     - Releasing EQ at the sampling edge kicks the floating hold nodes through the input devices'
       gate-drain capacitance, all slices the same way, and shifts the outer thresholds in mission
       mode only.
     - serious
     - clkgen releases EQ during track, a short pulse at the start of track, so the source absorbs
       the charge before the sampling edge. In the CI run of 5fd96d7 the track bench measures the
       release 0.72 ns before the sampling edge at ss_cold and 1.12 ns at tt, and in the nominal
       trim run the mission-mode thresholds of slices 1 and 7 move by -2.5 mV and +1.9 mV against
       slice 4. That is a gain error rather than the 9 to 12 mV shift of the failing case.
     - track bench (EQ margin); trim bench mission-mode thresholds of slices 1 and 7
   * - 20
     - At ff_cold with 0.55 to 0.85 V on each input the boosted gate reaches 1.96 V. The gate of
       MS, MBI and MGB and the drain of the cascode MPC see that against their VSSA body, over
       the 1.5 V that a thin-oxide device may see.
     - serious
     - Isolated p-wells (the kit's isolbox): MS alone in a well on its input side, MBI and MGB
       in a second well on BOT, MPC in a well on its own source. One well for all would
       forward-bias BOT's junctions by up to 0.95 V in hold. The wells hang on driven nodes (the
       input, BOT and CAS), so the boost ratio does not see them.
     - ``make stress``: every terminal pair of every sg13_lv device and every isolated junction at
       ff_cold with 100 mV of overrange and at 85 C (doc/stress.md)
   * - 21
     - The track bench read only slice 7's gates, which its input leaves off balance. Slices 1
       and 2 gave 620 and 617 MHz at ss_cold against 693 MHz printed.
     - moderate
     - The bench reads all fourteen preamp gates at both levels and prints the worst. The tgmux
       signal gates are twice as wide, which gives 787 MHz at ss_cold with the extracted slice,
       for a common-mode step.
     - track bench at ss_hot and ss_cold
   * - 22
     - The decision bench clocked the latch with 50 ps edges, while clkgen's LCK rose in 500 ps
       at ss_cold, where the decision time was then 1.51 ns.
     - moderate
     - The bench takes EQ and LCK from clkgen with seven latches of load, and two inverters square
       LCK. The bench bisects each instance's threshold with a steady input first, because the
       operating point missed a 0.7 mV dynamic offset at slice 1. In the CI run of 5fd96d7 LCK
       rises in 126 ps at ss_cold, and the decision time there is 1.16 ns on the extracted slice
       (row 30).
     - decision_time at every corner
   * - 23
     - The start-up bench rejected only a final current under 2 uA and measured settling against
       its own end value, so a bias stuck at 60 to 120 uA per output read as settled.
     - moderate
     - Every output must end within 7 to 13 uA and the supply within 56 to 140 uA, or the bias
       counts as never settled.
     - bias_startup at every corner; planted fault bias_kick_to_ground
   * - 24
     - At ss_cold slice 1's pair-A tail had 176 mV of Vds against 151 mV of Vdsat.
     - moderate
     - Tails and their diode three times wider (24u/1u, 6u/1u): 63 mV above Vdsat at ss_cold.
     - slice DC bench at ss_cold (doc/slice_dc.md)
   * - 25
     - In the trim bench slice 1 always followed slice 7's +150 mV level, a 300 mV step, and its
       held value was 0.94 mV off at ss_cold.
     - moderate
     - The bisection alternates between slices 1 to 7 and 7 to 1, so no step is larger than
       one tap plus the search window.
     - trim bench; its unit test on the order of levels
   * - 26
     - Powered up with TEST high and no reset pulse, the step into the search cleared neither the
       vote counters nor DONE nor the shifter: with every decision 0, every code came out as 16
       and DONE stayed unknown for 51 cycles, which a count of unknown outputs cannot see.
     - moderate
     - The engine clears them on entry to the search.
     - logic checks: a second instance powered up without a reset
   * - 27
     - With the first cut's figures (3.1 mV pedestal, 4.54 mV step at ff_cold) the worst-case
       threshold budget sums to about 13 mV against 12.5 mV.
     - serious
     - The pedestal must stay at 2.6 mV or less. It is measured as the shift of the held
       difference at slices 1 and 7 against slice 4, at the preamp gates just before LCK, and
       is now a row of its own. See the budget below.
     - pedestal row at every corner; trim bench
   * - 28
     - A 4-of-8 tie clears the trial bit, so the decision point of the search sits 0.15 sigma
       toward the lower code.
     - low
     - A budget line of 0.3 mV at 2 mV rms of comparator noise.
     - threshold budget below
   * - 29
     - Drawing the trim DAC as unit devices puts about 31 devices per slice back into the
       simulated netlist, and 9 s of CPU per cycle against 3 s would take a trim run near an hour.
     - serious
     - The DAC is drawn in unit fingers for its common centroid, and layout/merge_fingers.py joins
       the parallel fingers of Magic's netlist back into one multi-finger device each, so the
       extracted slice has 73 MOS against the schematic's 72 (plus its four rppd segments). The
       CPU of the trim run is measured in CI and given in the README.
     - trim bench CPU time in every sign-off
   * - 30
     - The extracted slice decided in 1.49 ns at ss_cold against 1.6 ns, because D rose one
       stage later than it fell and the latch nodes QN and QP carried 7.4 fF of wiring each,
       1.4 fF of it from LCK running between them.
     - moderate
     - The SR latch drives D straight from QB, so both edges of D arrive within 30 ps. LCK runs two
       tracks from QN and from QP. The decision time at ss_cold is 1.16 ns on the extracted slice.
     - decision_time at every corner, extracted slice (signoff/dervish.toml and signoff/slice.toml)
   * - 31
     - In the NOR latch that srlatch first held, the node between two stacked PMOS floated while
       both were off and was kicked 0.24 V over VDDA, so xmp2 and xmp4 of every slice saw 1.557 V
       at ff_cold, over the 1.5 V rule.
     - serious
     - Cross-coupled inverters with one NMOS set and one NMOS reset device, behind the input
       inverters. No node sits between two off devices, and the worst latch device sees 1.39 V.
     - ``make stress`` (doc/stress.md)
   * - 32
     - At ss with bcs passives (1.08 V, -40 C) the EQ pulse, a NOR of CKSB and its RC copy, peaked
       at 0.53 V: the fast passives shortened the delay while the slow gates still needed their
       full time, so the preamp outputs were hardly equalised.
     - serious
     - EQ is a NAND of CKS and the RC node, with a 12u driver, so both edges pass the same gates
       and the pulse reaches the rail at every corner (1.11 V peak at ss_bcs). The track bench
       stops on an EQ peak under 90% of the supply.
     - track bench at every corner; ``make crossings`` (doc/crossings.md)
   * - 33
     - The decision inputs D were constrained to arrive 0.4 ns before the clock edge, and the
       routed logic then had -0.65 ns of setup slack at the slow corner with a 5% derate, every
       worst path from D into the vote counters.
     - serious
     - D is constrained from its measured timing: LCK 0.76 ns after CLK (the decision bench,
       counted from the start of its CLK edge; the track bench, with th_switch and seven slices
       on clkgen, gives 0.82 ns from half supply) and 1.16 ns of decision
       at ss_cold give 1.92 ns, and 0.30 ns of margin makes 2.22 ns (flow/dervish_logic.sdc).
       The routed logic then meets setup with 0.53 ns at slow, and the worst D path has 0.55 ns,
       so D needs no register of its own. The third reading (finding 37) shows that this
       bound does not hold at the search's own balance point, and that work replaces it.
     - flow bench (flow_setup_slack, flow_hold_slack)
   * - 34
     - Flops that power up with the synchronised TEST high and the engine in its search state
       never pass through the state that clears the counters, and finish a search from whatever
       the counters held. Icarus cannot show it, because its unknown state falls to the default.
     - moderate
     - RST_N must be low while VDDD comes up, or be pulsed before TEST rises (datasheet, pins and
       tester procedure). The logic keeps no power-on reset of its own.
     - datasheet; logic bench (power-up without reset, as far as Icarus can show it)
   * - 35
     - A model fitted on a block of its own draws a different mismatch sample from the converter,
       and the slices' offsets and units are mostly mismatch, so the agreement over samples would
       compare two different circuits.
     - serious
     - Taps, offsets and units are read from the converter run that also makes the transistor
       trim. Only the track, noise, step-drift and decision-law parameters come from blocks of
       their own (the decision law since row 40), and none of them depends much on the sample.
     - model bench (model_agreement_mismatch)
   * - 39
     - The model bench set each slice's offset from its own threshold at mid-code, so at code c
       the model's threshold was that threshold plus 2u(c - 16)/(1 + g). Taps and pedestal
       cancelled, a slice searched to code 16 compared a transistor threshold with itself, and
       ss_cold repeated ss_hot because both compared at 1.2 V and 27 C. Taps 1.5 times too
       large plus 20 mV of random error, or no taps, moved the model's thresholds by 4 uV.
     - serious
     - Each slice's offset and its own unit come from its thresholds at codes 0 and 31, measured
       at 1.2 V and 27 C in the process that makes the search. The model predicts the thresholds
       at the searched codes, and the bench compares them at the corner's own supply and
       temperature after the trim at 1.2 V and 27 C. No compared threshold enters the fit.
       doc/model.md says what the row can and cannot see.
     - model_agreement at four corners, model_agreement_mismatch; tests/test_model_bench.py
   * - 40
     - The decision law was fitted at 1.2 V and 27 C and used at every corner: 0.66 ns at 1 mV
       against 1.16 ns for the extracted slice at ss_cold, so the 500 MS/s curve of
       doc/sndr_ss_cold.md described another slice. benches/trim_step.sp ran at the corner's
       supply while doc/model.md gave 1.2 V.
     - moderate
     - t0, tau and the floor are fitted at the corner from a copy of the decision bench at 0.3, 1
       and 10 mV of overdrive (1.14 ns at 1 mV at ss_cold). trim_step sets its own supply at
       1.08, 1.2 and 1.32 V, and doc/model.md says so. ``make sndr`` was redrawn with the
       ss_cold law: 774 to 1163 of 4096 decisions are lost at 500 MS/s, and SNDR falls to
       14.3 dB near Nyquist.
     - model bench; ``make sndr`` (doc/sndr_ss_cold.md)
   * - 42
     - On a clean clone ``make tb`` stopped in two seconds, because no rule made
       build/layout/slice_pex.spice, and so did testmode, stress, mc, crossings, model-fit and
       signoff. The environment's PDK=sky130A won over ``export PDK ?=``. ``make testmode``
       printed seven codes but neither the search steps nor the SDO word. The README left out
       Magic, Netgen, the KLayout module, numpy, pytest and matplotlib, and a bench ran for
       minutes without a line.
     - serious
     - File rules make the slice's GDS and extraction and the logic's co-simulation build behind
       every simulating target (``make slice-pex`` stays as a name). The Makefile overrides PDK
       with ihp-sg13g2. The testmode bench saves TRIM, and tools/testmode_report.py prints the
       codes after each step, DONE's edge and the 35 SDO bits as the tester reads them, and fails
       when SDO and the search disagree. ``make tb`` prints the ideal code under each output code.
       Each signoff run prints a timed start and end line. The README lists every prerequisite
       and the measured time of both commands.
     - a clean clone with an empty HOME and PDK=sky130A: ``make tb`` (8 min 15 s) and ``make test``
       (29 s); ``make testmode CORNER=ff TEMP=27``; tests/test_testmode_report.py
   * - 43
     - ``tran 10p`` (20p in the sessions) made the print step the maximum step, so 84% of the
       time points sat at 10 ps, and the XSPICE bridges made ngspice cut trtol to 1 for the whole
       circuit. CI took 53 to 57 min against the 30 that the specification aims at.
     - moderate
     - Every converter bench and session bounds the step at 40 ps and sets ``xtrtol=7``; the
       stress bench keeps its 10 ps step for its 51 mV margin. Side by side at tt, ss_cold and
       ff_cold every figure stayed within one code or one bisection bin, at 0.38 to 0.62 of the
       CPU (doc/step_control.md). The clean-clone CI of 359ee02 still took 67.0 min on a slower
       machine, because the model bench now fits and compares more (rows 39 and 46) and
       repeats the trim bench's search. Sharing that search is the next cut; the 30 minutes are
       not met yet.
     - doc/step_control.md (every converter bench before and after); wall time of the clean-clone
       CI run (README, verification cost)
   * - 44
     - Figures were copied into four documents from three runs, and some disagreed: CLK to LCK at
       ss_cold read 0.82 ns (track bench) in two places and 0.76 ns (decision bench, counted from
       the start of its CLK edge, without th_switch on clkgen) in two others. doc/design.md said
       that the logic bench and the flow were not built, and doc/schematics.md called the
       redrawn srlatch and clkgen compared. The trim bench reported bin centres, so a true
       12.9 mV would read 12.5 mV.
     - moderate
     - tools/results_table.py writes one table from one run's values.csv into README and the
       datasheet (``make results``), and fails on a missing row, corner, sample or unreadable
       line. Other documents quote only what they argue from, each with its run. doc/schematics.md
       says the comparison covers the sheets of 4012ab3, and that srlatch, trimref and clkgen
       were redesigned after it. The trim and mc benches report the pessimistic edge of each bin
       and print its width (1 mV for the error, 2.34 mV for the reach, 0.625 mV for the offset).
     - tests/test_results_table.py, tests/test_trim_bench.py, tests/test_mc.py; the results table
       of the clean-clone CI run
   * - 46
     - The changed agreement row would still not see drift: the nominal dice search to within a
       code of 16, where drift hardly shows, and the mismatch samples ran at tt only. A model
       without drift predicts make mc's sample 33 (-9.1 mV after trim at 1.32 V and -40 C) about
       6 mV wrong.
     - serious
     - The three samples are compared at 1.2 V and 27 C, at 1.32 V and -40 C and at 1.08 V and
       85 C, each point in its own ngspice process. The model carries offset and unit drift in
       temperature and supply, fitted from trim_step. In sample 1 (slice 7 trimmed to code 9) the
       figure is 1.81 mV with the drift law and 4.25 mV without it, which the row would fail.
     - model_agreement_mismatch; threshold_agreement_no_drift_mv in the bench's output
   * - 50
     - The decision bench bisects +-3 mV in six steps (0.094 mV bins), so a 0.1 mV point is 0.053
       to 0.147 mV and tau carries -17% to +27% of error.
     - low
     - The law is fitted from 0.3, 1 and 10 mV, and the fit refuses any point under two bins
       (0.19 mV).
     - model bench; tests/test_model_bench.py

Threshold budget
----------------

The threshold error after trim must stay within 12.5 mV over supply and temperature. The budget
below is a worst-case sum. Its first column is the budget of doc/design.md (Budgets), and the
second gives the measured figure where a run measures that line on its own. Measured figures
come from the CI run of commit 5fd96d7 unless another source is named. The step is the mean of
the 31 code steps, (threshold at code 31 minus threshold at code 0) / 31, of the slice with the
largest step in the trim bench. The pedestal is the worst of the pedestal row at the four
corners.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Source
     - Budget
     - Measured
   * - trim quantization after rounding, half a step
     - 2.1 mV
     - 2.23 mV, half of the 4.46 mV step at ff_cold (4.07 mV at tt, 3.74 mV at ss_hot)
   * - a 4-of-8 tie clears the bit, 0.15 sigma toward the lower code (row 28)
     - 0.3 mV
     - not measured; the transient runs are noiseless
   * - search noise, 3 sigma of a majority of eight at 2 mV rms
     - 2.6 mV
     - not measured in transient; the comparator noise is 1.35 mV rms at tt (noise bench)
   * - trim step drift with temperature and supply
     - 1.2 mV
     - -4.8% and +6.5% of the correction from 27 C (doc/slice_dc.md), 1.4 mV at the largest
       correction of ``make mc`` (21.6 mV)
   * - untrimmed offset drift
     - 1.0 mV
     - inside the trim bench's figures, not separated
   * - track-and-hold pedestal, never trimmed
     - 1.7 mV
     - 1.90 mV at ss_cold (1.09 to 1.85 mV at the other corners)
   * - latch kickback through the shared hold node
     - 1.5 mV
     - inside the trim bench's figures, not separated
   * - ladder mismatch and tap loading
     - 0.5 mV
     - not measured on its own
   * - held common mode against the taps
     - 0.5 mV
     - not measured on its own
   * - total, worst-case sum
     - 11.4 mV
     - 11.9 mV with the measured lines in place of the budgeted ones

With the measured step, drift and pedestal the sum still closes, with 0.6 mV to spare. The trim
bench, which holds every line but the two noise lines, gives 4.5 mV at all three process corners
and 4.5 to 7.5 mV over its five mismatch samples. ``make mc`` gives 9.1 mV at worst over 50
samples of slice 1 alone (doc/mc.md).
