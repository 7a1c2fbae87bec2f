* 64-clock differential ramp about 0.7 V through 50 ohm, held at its start during warm-up; the deck sets fclk
.param tstart={tclk0+nwarm/fclk}
.csparam tstop={tclk0+(nwarm+nramp+1)/fclk}
.include $ROOT/benches/macro.inc

vinps vinps 0 pwl(0 {0.7-span/4} {tstart} {0.7-span/4} {tstart+nramp/fclk} {0.7+span/4})
vinns vinns 0 pwl(0 {0.7+span/4} {tstart} {0.7+span/4} {tstart+nramp/fclk} {0.7-span/4})
rinp vinps vinp 50
rinn vinns vinn 50

* mission mode
vtest test 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vinps) v(vinns) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
* the bridges cut trtol to 1 for the whole circuit; keep 7 and bound the step (doc/step_control.md)
set xtrtol=7
tran 10p $&tstop 0 40p
wrdata codes.txt v(clk) v(vinps) v(vinns) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
.endc
.end
