* Behavioural stand-in for the adc subcircuit, for wiring checks of dervish without transistors
*
* Slice k latches on the rising CLK edge and its decision is valid 0.3 ns
* later. In mission mode it compares VINP - VINN with (k - 4) * 50 mV plus its
* offset and trim shift. In test mode it compares its own tap, so the input
* term is zero and the half-code unit pulls the threshold down by 1.75 mV.
* A code step is 3.5 mV and a higher code raises the threshold.

.subckt adc VDDA VSSA VINP VINN VREFP VREFN CLK TEST T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13
+ T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 D0 D1 D2 D3 D4
+ D5 D6
.param offset1=-13.8m offset2=21.1m offset3=60m offset4=-60m offset5=0.5m offset6=35.3m offset7=-40m
.param tap1=-150m tap2=-100m tap3=-50m tap4=0 tap5=50m tap6=100m tap7=150m
.param unit=1.75m

* test mode and clock
btest test_on 0 v = v(TEST) > 0.5*v(VDDA) ? 1 : 0
.model stub_clock adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p
aclock [CLK] [clk_d] stub_clock

* comparators
.model stub_sign adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model stub_latch d_dff clk_delay=300p set_delay=300p reset_delay=300p rise_delay=1p fall_delay=1p
.model stub_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=50p t_fall=50p

* slice 1
bcode1 code1 0 v = 1*(v(T0) > 0.5*v(VDDA) ? 1 : 0)
+ + 2*(v(T1) > 0.5*v(VDDA) ? 1 : 0) + 4*(v(T2) > 0.5*v(VDDA) ? 1 : 0)
+ + 8*(v(T3) > 0.5*v(VDDA) ? 1 : 0) + 16*(v(T4) > 0.5*v(VDDA) ? 1 : 0)
bmargin1 margin1 0 v = (1 - v(test_on))*(v(VINP) - v(VINN) - {tap1})
+ - {offset1} - (2*v(code1) - 31)*{unit} + v(test_on)*{unit}
asign1 [margin1] [above1] stub_sign
alatch1 above1 clk_d NULL NULL decision1 NULL stub_latch
abuffer1 [decision1] [D0] stub_out

* slice 2
bcode2 code2 0 v = 1*(v(T5) > 0.5*v(VDDA) ? 1 : 0)
+ + 2*(v(T6) > 0.5*v(VDDA) ? 1 : 0) + 4*(v(T7) > 0.5*v(VDDA) ? 1 : 0)
+ + 8*(v(T8) > 0.5*v(VDDA) ? 1 : 0) + 16*(v(T9) > 0.5*v(VDDA) ? 1 : 0)
bmargin2 margin2 0 v = (1 - v(test_on))*(v(VINP) - v(VINN) - {tap2})
+ - {offset2} - (2*v(code2) - 31)*{unit} + v(test_on)*{unit}
asign2 [margin2] [above2] stub_sign
alatch2 above2 clk_d NULL NULL decision2 NULL stub_latch
abuffer2 [decision2] [D1] stub_out

* slice 3
bcode3 code3 0 v = 1*(v(T10) > 0.5*v(VDDA) ? 1 : 0)
+ + 2*(v(T11) > 0.5*v(VDDA) ? 1 : 0) + 4*(v(T12) > 0.5*v(VDDA) ? 1 : 0)
+ + 8*(v(T13) > 0.5*v(VDDA) ? 1 : 0) + 16*(v(T14) > 0.5*v(VDDA) ? 1 : 0)
bmargin3 margin3 0 v = (1 - v(test_on))*(v(VINP) - v(VINN) - {tap3})
+ - {offset3} - (2*v(code3) - 31)*{unit} + v(test_on)*{unit}
asign3 [margin3] [above3] stub_sign
alatch3 above3 clk_d NULL NULL decision3 NULL stub_latch
abuffer3 [decision3] [D2] stub_out

* slice 4
bcode4 code4 0 v = 1*(v(T15) > 0.5*v(VDDA) ? 1 : 0)
+ + 2*(v(T16) > 0.5*v(VDDA) ? 1 : 0) + 4*(v(T17) > 0.5*v(VDDA) ? 1 : 0)
+ + 8*(v(T18) > 0.5*v(VDDA) ? 1 : 0) + 16*(v(T19) > 0.5*v(VDDA) ? 1 : 0)
bmargin4 margin4 0 v = (1 - v(test_on))*(v(VINP) - v(VINN) - {tap4})
+ - {offset4} - (2*v(code4) - 31)*{unit} + v(test_on)*{unit}
asign4 [margin4] [above4] stub_sign
alatch4 above4 clk_d NULL NULL decision4 NULL stub_latch
abuffer4 [decision4] [D3] stub_out

* slice 5
bcode5 code5 0 v = 1*(v(T20) > 0.5*v(VDDA) ? 1 : 0)
+ + 2*(v(T21) > 0.5*v(VDDA) ? 1 : 0) + 4*(v(T22) > 0.5*v(VDDA) ? 1 : 0)
+ + 8*(v(T23) > 0.5*v(VDDA) ? 1 : 0) + 16*(v(T24) > 0.5*v(VDDA) ? 1 : 0)
bmargin5 margin5 0 v = (1 - v(test_on))*(v(VINP) - v(VINN) - {tap5})
+ - {offset5} - (2*v(code5) - 31)*{unit} + v(test_on)*{unit}
asign5 [margin5] [above5] stub_sign
alatch5 above5 clk_d NULL NULL decision5 NULL stub_latch
abuffer5 [decision5] [D4] stub_out

* slice 6
bcode6 code6 0 v = 1*(v(T25) > 0.5*v(VDDA) ? 1 : 0)
+ + 2*(v(T26) > 0.5*v(VDDA) ? 1 : 0) + 4*(v(T27) > 0.5*v(VDDA) ? 1 : 0)
+ + 8*(v(T28) > 0.5*v(VDDA) ? 1 : 0) + 16*(v(T29) > 0.5*v(VDDA) ? 1 : 0)
bmargin6 margin6 0 v = (1 - v(test_on))*(v(VINP) - v(VINN) - {tap6})
+ - {offset6} - (2*v(code6) - 31)*{unit} + v(test_on)*{unit}
asign6 [margin6] [above6] stub_sign
alatch6 above6 clk_d NULL NULL decision6 NULL stub_latch
abuffer6 [decision6] [D5] stub_out

* slice 7
bcode7 code7 0 v = 1*(v(T30) > 0.5*v(VDDA) ? 1 : 0)
+ + 2*(v(T31) > 0.5*v(VDDA) ? 1 : 0) + 4*(v(T32) > 0.5*v(VDDA) ? 1 : 0)
+ + 8*(v(T33) > 0.5*v(VDDA) ? 1 : 0) + 16*(v(T34) > 0.5*v(VDDA) ? 1 : 0)
bmargin7 margin7 0 v = (1 - v(test_on))*(v(VINP) - v(VINN) - {tap7})
+ - {offset7} - (2*v(code7) - 31)*{unit} + v(test_on)*{unit}
asign7 [margin7] [above7] stub_sign
alatch7 above7 clk_d NULL NULL decision7 NULL stub_latch
abuffer7 [decision7] [D6] stub_out

.ends adc
