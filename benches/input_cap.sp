* input_cap: capacitance at VINP and VINN in hold and in track, from the charge that a 10 mV step draws
.param tck=4n
.param tedge=50p
.param vstep=10m
.param thold={3.75*tck+0.5n}
.param ttrack={5.25*tck}
.param tstop={ttrack+3n}

* supplies and taps
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VREFP VREFP 0 0.8
VREFN VREFN 0 0.6
XLAD VREFP VREFN VSSA T1 T2 T3 T4 T5 T6 T7 ladder
VTEST TEST 0 0

* bench clock: four periods from hold, then parked low so the switches stay in track
VCK CKSRC 0 PWL(0 {vdd} {0.25*tck} {vdd} {0.25*tck+tedge} 0
+ {0.75*tck} 0 {0.75*tck+tedge} {vdd} {1.25*tck} {vdd} {1.25*tck+tedge} 0
+ {1.75*tck} 0 {1.75*tck+tedge} {vdd} {2.25*tck} {vdd} {2.25*tck+tedge} 0
+ {2.75*tck} 0 {2.75*tck+tedge} {vdd} {3.25*tck} {vdd} {3.25*tck+tedge} 0
+ {3.75*tck} 0 {3.75*tck+tedge} {vdd} {4.25*tck} {vdd} {4.25*tck+tedge} 0)
RCK CKSRC CLK 50

* inputs through 50 ohm, the current read across the resistors
* Both sit at 0.7 V and step by vstep 0.5 ns into the last hold phase. At the falling edge after
* it P moves to 0.6 V and N to 0.8 V, and both step by vstep again 4 ns into track.
VSRCP SRCP 0 PWL(0 0.7 {thold} 0.7 {thold+20p} {0.7+vstep} {4.25*tck} {0.7+vstep} {4.25*tck+20p} 0.6
+ {ttrack} 0.6 {ttrack+20p} {0.6+vstep})
VSRCN SRCN 0 PWL(0 0.7 {thold} 0.7 {thold+20p} {0.7+vstep} {4.25*tck} {0.7+vstep} {4.25*tck+20p} 0.8
+ {ttrack} 0.8 {ttrack+20p} {0.8+vstep})
RSP SRCP VINP 50
RSN SRCN VINN 50

XCLK VDDA VSSA CLK CKS CKSB EQ LCK clkgen
XTHP VDDA VSSA VINP HP CKS CKSB th_switch
XTHN VDDA VSSA VINN HN CKS CKSB th_switch
* seven slices at mid-code, bias currents from the bench
IB1 VDDA IBN1 10u
IU1 VDDA IUN1 0.54u
XS1 VDDA VSSA HP HN T1 T7 TEST EQ LCK IBN1 IUN1 VSSA VSSA VSSA VSSA VDDA D1 slice
IB2 VDDA IBN2 10u
IU2 VDDA IUN2 0.54u
XS2 VDDA VSSA HP HN T2 T6 TEST EQ LCK IBN2 IUN2 VSSA VSSA VSSA VSSA VDDA D2 slice
IB3 VDDA IBN3 10u
IU3 VDDA IUN3 0.54u
XS3 VDDA VSSA HP HN T3 T5 TEST EQ LCK IBN3 IUN3 VSSA VSSA VSSA VSSA VDDA D3 slice
IB4 VDDA IBN4 10u
IU4 VDDA IUN4 0.54u
XS4 VDDA VSSA HP HN T4 T4 TEST EQ LCK IBN4 IUN4 VSSA VSSA VSSA VSSA VDDA D4 slice
IB5 VDDA IBN5 10u
IU5 VDDA IUN5 0.54u
XS5 VDDA VSSA HP HN T5 T3 TEST EQ LCK IBN5 IUN5 VSSA VSSA VSSA VSSA VDDA D5 slice
IB6 VDDA IBN6 10u
IU6 VDDA IUN6 0.54u
XS6 VDDA VSSA HP HN T6 T2 TEST EQ LCK IBN6 IUN6 VSSA VSSA VSSA VSSA VDDA D6 slice
IB7 VDDA IBN7 10u
IU7 VDDA IUN7 0.54u
XS7 VDDA VSSA HP HN T7 T1 TEST EQ LCK IBN7 IUN7 VSSA VSSA VSSA VSSA VDDA D7 slice

.tran 2p {tstop}
.control
set num_threads=1
save v(CLK) v(CKS) v(HP) v(HN) v(SRCP) v(SRCN) v(VINP) v(VINN)
run
let ip = (v(SRCP) - v(VINP))/50
let in = (v(SRCN) - v(VINN))/50

* The hold step is taken against the same window one period earlier, which has the same clock
* edges and no step, so the charge of the clock feedthrough cancels.
let th = 3.75*4e-9 + 0.5e-9
let th_end = th + 1.4e-9
let tb = th - 4e-9
let tb_end = th_end - 4e-9
let tt = 5.25*4e-9
let tt_end = tt + 3e-9
let tq = tt - 1e-9
meas tran q_hold_p integ ip from=$&th to=$&th_end
meas tran q_hold_n integ in from=$&th to=$&th_end
meas tran q_base_p integ ip from=$&tb to=$&tb_end
meas tran q_base_n integ in from=$&tb to=$&tb_end
meas tran q_track_p integ ip from=$&tt to=$&tt_end
meas tran q_track_n integ in from=$&tt to=$&tt_end
meas tran q_quiet_p integ ip from=$&tq to=$&tt
meas tran q_quiet_n integ in from=$&tq to=$&tt

* A track step must have settled in 3 ns, about fifteen time constants.
meas tran i_end_p find ip at=$&tt_end
meas tran i_end_n find in at=$&tt_end
if abs(i_end_p) > 1e-6 or abs(i_end_n) > 1e-6
  echo "error: the track step has not settled"
  quit 1
end

let cin_hold_p_ff = (q_hold_p - q_base_p)/0.01*1e15
let cin_hold_n_ff = (q_hold_n - q_base_n)/0.01*1e15
let cin_track_0p6_ff = q_track_p/0.01*1e15
let cin_track_0p8_ff = q_track_n/0.01*1e15
let q_quiet_fc = (abs(q_quiet_p) + abs(q_quiet_n))*1e15
echo "cin_hold_p_ff = $&cin_hold_p_ff"
echo "cin_hold_n_ff = $&cin_hold_n_ff"
echo "cin_track_0p6_ff = $&cin_track_0p6_ff"
echo "cin_track_0p8_ff = $&cin_track_0p8_ff"
echo "q_quiet_fc = $&q_quiet_fc"
.endc
.end
