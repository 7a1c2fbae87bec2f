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
* the bridges cut trtol to 1 for the whole circuit; keep 7 and bound the step (doc/step_control.md)
set xtrtol=7
tran 20p $&tstop 0 40p
wrdata sdo.txt v(clk) v(done) v(sdo)
.endc
.end
