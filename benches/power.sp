* power: VDDA power of the whole converter on the sine at 250 MS/s, ladder and logic supply apart
.param fclk=250e6 tclk0=2n nwarm=8 navg=16
.csparam tfrom={tclk0+nwarm/fclk}
.csparam tstop={tclk0+(nwarm+navg)/fclk}
.include $ROOT/benches/macro.inc
.include $ROOT/benches/sine.inc

.control
set num_threads=1
save i(vdda) v(vdda)
* the bridges cut trtol to 1 for the whole circuit; keep 7 and bound the step (doc/step_control.md)
set xtrtol=7
tran 10p $&tstop 0 40p
meas tran iavg avg i(vdda) from=$&tfrom to=$&tstop
meas tran vsupply avg v(vdda) from=$&tfrom to=$&tstop
let p_mw = -iavg*vsupply*1e3
echo "p_mw = $&p_mw"
.endc
.end
