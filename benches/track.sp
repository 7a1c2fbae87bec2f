* track: track-mode bandwidth of the two th_switch with seven slice loads, clocked by clkgen
.param tck=4n
.param tedge=50p
.param lvlp=0.6
.param lvln=0.8
.param vstep=10m
.param tstep={4.5*tck+2n}
.param tstop={tstep+3n}


* supplies and taps
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VTCK TCKV 0 {tck}
VSTP STEPV 0 {vstep}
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

* inputs through 50 ohm
* The samples at edges 2, 3 and 4 sit at 0, +150 and -150 mV differential for the pedestal.
* Each level is set at the falling CLK edge before its sample, after the previous decision,
* because the input moves the hold node through the switch's drain junction during hold.
* Then P parks at 0.6 V and N at 0.8 V and both step by vstep in track, so one run covers
* both levels.
.param tset1={1.25*tck}
.param tset2={2.25*tck}
.param tset3={3.25*tck}
.param tset4={4.25*tck}
VSRCP SRCP 0 PWL(0 0.7 {tset1} 0.7 {tset1+20p} 0.7 {tset2} 0.7 {tset2+20p} 0.775
+ {tset3} 0.775 {tset3+20p} 0.625 {tset4} 0.625 {tset4+20p} {lvlp} {tstep} {lvlp} {tstep+20p} {lvlp+vstep})
VSRCN SRCN 0 PWL(0 0.7 {tset1} 0.7 {tset1+20p} 0.7 {tset2} 0.7 {tset2+20p} 0.625
+ {tset3} 0.625 {tset3+20p} 0.775 {tset4} 0.775 {tset4+20p} {lvln} {tstep} {lvln} {tstep+20p} {lvln+vstep})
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
save v(TCKV) v(STEPV) v(VDDA) v(CLK) v(CKS) v(CKSB) v(EQ) v(LCK) v(SRCP) v(SRCN) v(HP) v(HN)
+ v(xs1.gp) v(xs1.gn) v(xs2.gp) v(xs2.gn) v(xs3.gp) v(xs3.gn) v(xs4.gp) v(xs4.gn)
+ v(xs5.gp) v(xs5.gn) v(xs6.gp) v(xs6.gn) v(xs7.gp) v(xs7.gn)
run

* clock timing on the last full period
meas tran tck find v(TCKV) at=0
meas tran vstep find v(STEPV) at=0
meas tran vsupply find v(VDDA) at=0
let half = vsupply/2
let tr = 3.75*tck
let tf = 4.25*tck
let tp = 3.25*tck
let d_open = -1
let d_close = -1
let t_eqoff = -1
let t_lck = -1
let t_lckoff = -1
let eq_peak = -1
meas tran d_open trig v(CLK) val=$&half rise=1 td=$&tr targ v(CKSB) val=$&half rise=1 td=$&tr
meas tran d_close trig v(CLK) val=$&half fall=1 td=$&tf targ v(CKS) val=$&half rise=1 td=$&tf
meas tran t_eqoff when v(EQ)=$&half fall=1 td=$&tp
meas tran eq_peak max v(EQ) from=$&tp to=$&tr
meas tran t_lck trig v(CLK) val=$&half rise=1 td=$&tr targ v(LCK) val=$&half rise=1 td=$&tr
meas tran t_lckoff trig v(CKS) val=$&half rise=1 td=$&tp targ v(LCK) val=$&half fall=1 td=$&tp
if d_open < 0 or d_close < 0 or t_eqoff < 0 or t_lck < 0 or t_lckoff < 0
  echo "error: a clock edge is missing"
  quit 1
end

* A runt EQ still crosses half supply but leaves the preamp outputs partly shorted.
if eq_peak < 0.9*vsupply
  echo "error: EQ peaks at $&eq_peak V, under 90 % of the supply"
  quit 1
end
let clkgen_open_ns = d_open*1e9
let clkgen_close_ns = d_close*1e9
let clkgen_hold_ns = (tf - tr + d_close - d_open)*1e9
let clkgen_eq_margin_ns = (tr - t_eqoff)*1e9
let clkgen_eq_width_ns = (t_eqoff - tp - d_close)*1e9
let clkgen_lck_ns = t_lck*1e9
let clkgen_lck_fall_ns = t_lckoff*1e9
echo "clkgen_open_ns = $&clkgen_open_ns"
echo "clkgen_close_ns = $&clkgen_close_ns"
echo "clkgen_hold_ns = $&clkgen_hold_ns"
echo "clkgen_eq_margin_ns = $&clkgen_eq_margin_ns"
echo "clkgen_eq_width_ns = $&clkgen_eq_width_ns"
echo "clkgen_eq_peak_v = $&eq_peak"
echo "clkgen_lck_ns = $&clkgen_lck_ns"
echo "clkgen_lck_fall_ns = $&clkgen_lck_fall_ns"

* pedestal: held difference against the applied one at slice 4's gates for the 0 mV sample,
* at slice 7's for +150 mV and at slice 1's for -150 mV, 20 ps before LCK rises. Slice 4's
* error is common to every threshold, so the outer slices' shift against it is the figure.
let vdiff_src = v(SRCP) - v(SRCN)
let ped_err = vector(3)
let ped_edge = vector(3)
let ped_edge[0] = 1.75*tck
let ped_edge[1] = 2.75*tck
let ped_edge[2] = 3.75*tck
let ped_gate = v(xs4.gp) - v(xs4.gn)
let ped_index = 0
while ped_index < 3
  if ped_index = 1
    let ped_gate = v(xs7.gp) - v(xs7.gn)
  end
  if ped_index = 2
    let ped_gate = v(xs1.gp) - v(xs1.gn)
  end
  let ped_from = ped_edge[ped_index]
  let ped_lck = -1
  meas tran ped_lck when v(LCK)=$&half rise=1 td=$&ped_from
  if ped_lck < ped_from
    echo "error: no LCK edge after the pedestal sample at $&ped_from"
    quit 1
  end
  let ped_time = ped_lck - 20e-12
  meas tran ped_held find ped_gate at=$&ped_time
  meas tran ped_applied find vdiff_src at=$&ped_from
  let ped_err[ped_index] = ped_held - ped_applied
  let ped_index = ped_index + 1
end
let ped_up = abs(ped_err[1] - ped_err[0])*1e3
let ped_down = abs(ped_err[2] - ped_err[0])*1e3
if ped_up > ped_down
  let pedestal_mv = ped_up
else
  let pedestal_mv = ped_down
end
let pedestal_zero_mv = ped_err[0]*1e3
echo "pedestal_zero_mv = $&pedestal_zero_mv"
echo "pedestal_up_mv = $&ped_up"
echo "pedestal_down_mv = $&ped_down"
echo "pedestal_mv = $&pedestal_mv"

* 10-90 % rise at every preamp gate behind its tgmux, P gates at 0.6 V and N gates at 0.8 V
let ts = 4.5*tck + 2e-9
let tb = ts - 10e-12
let te = ts + 3e-9 - 10e-12
let bw_mhz = 1e12
let bw_mhz_0p6 = 1e12
let bw_mhz_0p8 = 1e12
foreach side gp gn
foreach slice 1 2 3 4 5 6 7
  set gate = xs{$slice}.{$side}
  meas tran g_lo find v($gate) at=$&tb
  meas tran g_hi find v($gate) at=$&te

  * A step that arrives smaller than half or larger than 1.5 times the applied one is not a track response.
  let g_gain = (g_hi - g_lo)/vstep
  if g_gain < 0.5 or g_gain > 1.5
    echo "error: step response gain $&g_gain at $gate"
    quit 1
  end
  let g10 = g_lo + 0.1*(g_hi - g_lo)
  let g90 = g_lo + 0.9*(g_hi - g_lo)
  let g_rise = -1
  meas tran g_rise trig v($gate) val=$&g10 rise=1 td=$&tb targ v($gate) val=$&g90 rise=1 td=$&tb
  if g_rise <= 0
    echo "error: no 10-90 % rise at $gate"
    quit 1
  end
  let g_bw = ln(9)/(2*pi*g_rise)/1e6
  echo "bw_mhz_$side$slice = $&g_bw"
  if g_bw < bw_mhz
    let bw_mhz = g_bw
  end
  if g_lo < 0.7 and g_bw < bw_mhz_0p6
    let bw_mhz_0p6 = g_bw
  end
  if g_lo > 0.7 and g_bw < bw_mhz_0p8
    let bw_mhz_0p8 = g_bw
  end
end
end
echo "bw_mhz_0p6 = $&bw_mhz_0p6"
echo "bw_mhz_0p8 = $&bw_mhz_0p8"
echo "bw_mhz = $&bw_mhz"
.endc
.end
