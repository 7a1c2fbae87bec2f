* testmode: the tester sequence, TEST high, the trim search and the 35 codes on SDO
.param fclk=250e6 tclk0=2n ncycles=92
.csparam tstop={tclk0+ncycles/fclk}
.include $ROOT/benches/macro.inc

* TEST rises between clock edges, so the synchroniser sees it at a known edge
vtest test 0 pwl(0 0 {tclk0+1.5/fclk} 0 {tclk0+1.5/fclk+50p} {vddd})

* inputs parked at the common mode; test mode uses the taps
vinp vinp 0 0.7
vinn vinn 0 0.7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(done) v(sdo) v(test)
* TRIM shows the search register while TEST is high, slice k in bits 5k-5 to 5k-1
save v(xmacro.t0) v(xmacro.t1) v(xmacro.t2) v(xmacro.t3) v(xmacro.t4) v(xmacro.t5) v(xmacro.t6)
save v(xmacro.t7) v(xmacro.t8) v(xmacro.t9) v(xmacro.t10) v(xmacro.t11) v(xmacro.t12) v(xmacro.t13)
save v(xmacro.t14) v(xmacro.t15) v(xmacro.t16) v(xmacro.t17) v(xmacro.t18) v(xmacro.t19) v(xmacro.t20)
save v(xmacro.t21) v(xmacro.t22) v(xmacro.t23) v(xmacro.t24) v(xmacro.t25) v(xmacro.t26) v(xmacro.t27)
save v(xmacro.t28) v(xmacro.t29) v(xmacro.t30) v(xmacro.t31) v(xmacro.t32) v(xmacro.t33) v(xmacro.t34)
* the bridges cut trtol to 1 for the whole circuit; keep 7 and bound the step (doc/step_control.md)
set xtrtol=7
tran 20p $&tstop 0 40p
wrdata testmode.txt v(clk) v(test) v(done) v(sdo) v(xmacro.t0) v(xmacro.t1) v(xmacro.t2) v(xmacro.t3) v(xmacro.t4) v(xmacro.t5) v(xmacro.t6) v(xmacro.t7) v(xmacro.t8) v(xmacro.t9) v(xmacro.t10) v(xmacro.t11) v(xmacro.t12) v(xmacro.t13) v(xmacro.t14) v(xmacro.t15) v(xmacro.t16) v(xmacro.t17) v(xmacro.t18) v(xmacro.t19) v(xmacro.t20) v(xmacro.t21) v(xmacro.t22) v(xmacro.t23) v(xmacro.t24) v(xmacro.t25) v(xmacro.t26) v(xmacro.t27) v(xmacro.t28) v(xmacro.t29) v(xmacro.t30) v(xmacro.t31) v(xmacro.t32) v(xmacro.t33) v(xmacro.t34)
.endc
.end
