* dervish: flash ADC macro with the trim logic in Icarus Verilog through d_cosim
*
* The deck that includes this file must define .param vddd, the digital supply
* of the corner, and substitute $ROOT with the project root. The vvp file must
* be built first (make -f mk/logic.mk cosim-build). ngspice lowercases the
* path in the model line and waits forever when the file cannot be opened, so
* the root must have no capitals and a bench should check that the file exists.

.subckt dervish VDDA VSSA VDDD VSSD VINP VINN VREFP VREFN CLK RST_N TEST F0 F1 F2 F3 F4 F5 F6 F7 F8
+ F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 F32 F33
+ F34 D0 D1 D2 D3 D4 D5 D6 DONE SDO

* analog core
xadc VDDA VSSA VINP VINN VREFP VREFN CLK TEST T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 D0 D1 D2 D3 D4 D5 D6
+ adc

* inputs to the logic
* Thresholds are 0.4 and 0.6 of vddd with 10 ps delays. The XSPICE default of
* 1 ns would move every edge by a quarter of a clock period.
.model dervish_in adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=10p fall_delay=10p
ainputs [CLK RST_N TEST D0 D1 D2 D3 D4 D5 D6
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25
+ F26 F27 F28 F29 F30 F31 F32 F33 F34]
+ [clk_d rst_n_d test_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d
+ f0_d f1_d f2_d f3_d f4_d f5_d f6_d f7_d f8_d f9_d f10_d f11_d f12_d f13_d f14_d f15_d f16_d f17_d
+ f18_d f19_d f20_d f21_d f22_d f23_d f24_d f25_d f26_d f27_d f28_d f29_d f30_d f31_d f32_d f33_d
+ f34_d] dervish_in

* trim logic
* Output delay is 10 ps instead of the 1 ns default.
.model dervish_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/dervish_cosim.vvp"] delay=10p
alogic [clk_d rst_n_d test_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d
+ f0_d f1_d f2_d f3_d f4_d f5_d f6_d f7_d f8_d f9_d f10_d f11_d f12_d f13_d f14_d f15_d f16_d f17_d
+ f18_d f19_d f20_d f21_d f22_d f23_d f24_d f25_d f26_d f27_d f28_d f29_d f30_d f31_d f32_d f33_d
+ f34_d]
+ [t0_d t1_d t2_d t3_d t4_d t5_d t6_d t7_d t8_d t9_d t10_d t11_d t12_d t13_d t14_d t15_d t16_d
+ t17_d t18_d t19_d t20_d t21_d t22_d t23_d t24_d t25_d t26_d t27_d t28_d t29_d t30_d t31_d t32_d
+ t33_d t34_d done_d sdo_d] dervish_vlog

* outputs of the logic
* Full swing between 0 and vddd with 50 ps edges. Unknown bits go to mid-rail.
.model dervish_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=50p t_fall=50p
aoutputs [t0_d t1_d t2_d t3_d t4_d t5_d t6_d t7_d t8_d t9_d t10_d t11_d t12_d t13_d t14_d t15_d
+ t16_d t17_d t18_d t19_d t20_d t21_d t22_d t23_d t24_d t25_d t26_d t27_d t28_d t29_d t30_d t31_d
+ t32_d t33_d t34_d done_d sdo_d]
+ [T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25
+ T26 T27 T28 T29 T30 T31 T32 T33 T34 DONE SDO] dervish_out

.ends dervish
