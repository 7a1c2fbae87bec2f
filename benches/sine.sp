* sine: whole converter at 250 MS/s, -1 dBFS tone near 120 MHz through 50 ohm, trim at mid-code
.param fclk=250e6 tclk0=2n nwarm=4 nsamples=64
.csparam tstop={tclk0+(nwarm+nsamples+1)/fclk}
.include $ROOT/benches/macro.inc
.include $ROOT/benches/sine.inc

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
