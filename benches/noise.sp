* noise: comparator input-referred noise at the operating points of slices 1, 4 and 7, an estimate
* the latch input difference below is 1 mV, as used for its integration gain
.param ddiff=1m

* supplies, bench reference and bias
vdd vdda 0 {vdd}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.6
xlad vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 ladder
vtest test 0 0
vhi hi 0 {vdd}

* slices at their thresholds, mid-code, latch in reset
ib1 vdda ibn1 10u
iu1 vdda iun1 0.54u
vp1 inp1 0 dc 0.625 ac 1
vn1 inn1 0 0.775
xs1 vdda 0 inp1 inn1 t1 t7 test 0 0 ibn1 iun1 0 0 0 0 hi d1 slice
ib4 vdda ibn4 10u
iu4 vdda iun4 0.54u
vp4 inp4 0 dc 0.7 ac 1
vn4 inn4 0 0.7
xs4 vdda 0 inp4 inn4 t4 t4 test 0 0 ibn4 iun4 0 0 0 0 hi d4 slice
ib7 vdda ibn7 10u
iu7 vdda iun7 0.54u
vp7 inp7 0 dc 0.775 ac 1
vn7 inn7 0 0.625
xs7 vdda 0 inp7 inn7 t7 t1 test 0 0 ibn7 iun7 0 0 0 0 hi d7 slice

* latch alone on its own supply, inputs at the preamp output level, for its integration phase
vddl vddl 0 {vdd}
vlcks lcks 0 pulse(0 {vdd} 0.2n 20p 20p 1n 2n)
rlck lcks lck 100
vlp lp 0 {0.9+ddiff/2}
vln ln 0 {0.9-ddiff/2}
xl vddl 0 lp ln lck qp qn strongarm

.control
set num_threads=1
* KLU breaks .noise
option sparse
let kt = 1.380649e-23*(273.15+27)

* preamp, trim DAC and tgmux: total output noise referred by the low-frequency gain
noise v(xs1.outp,xs1.outn) vp1 dec 10 1e3 200e9
setplot previous
let gain = abs(onoise_spectrum[0]/inoise_spectrum[0])
set gain1 = "$&gain"
setplot next
let pre = onoise_total/$gain1
set pre1 = "$&pre"

noise v(xs4.outp,xs4.outn) vp4 dec 10 1e3 200e9
setplot previous
let gain = abs(onoise_spectrum[0]/inoise_spectrum[0])
set gain4 = "$&gain"
setplot next
let pre = onoise_total/$gain4
set pre4 = "$&pre"

noise v(xs7.outp,xs7.outn) vp7 dec 10 1e3 200e9
setplot previous
let gain = abs(onoise_spectrum[0]/inoise_spectrum[0])
set gain7 = "$&gain"
setplot next
let pre = onoise_total/$gain7
set pre7 = "$&pre"

* latch: input pair noise integrated on the inner nodes until the PMOS pair turns on,
* sigma^2 = 4kT/(A C) with A the integration gain and C the inner node capacitance (gamma taken as 1)
tran 1p 0.6n
let vddlatch = v(vddl)[0]
let vdd_half = vddlatch/2
let vturn = vddlatch - 0.35
meas tran tstart when v(lck)=$&vdd_half rise=1
meas tran tint when v(xl.xn)=$&vturn fall=1
meas tran vxn find v(xl.xn) at=$&tint
meas tran vxp find v(xl.xp) at=$&tint
let gain_int = abs(vxp - vxn)/1e-3
meas tran iint avg i(vddl) from=$&tstart to=$&tint
let cnode = abs(iint)/2*(tint - tstart)/0.35
let latch = sqrt(4*kt/(gain_int*cnode))

let worst = 0
let total1 = sqrt($pre1^2 + (latch/$gain1)^2)
let total4 = sqrt($pre4^2 + (latch/$gain4)^2)
let total7 = sqrt($pre7^2 + (latch/$gain7)^2)
let worst = total1
if total4 > worst
  let worst = total4
end
if total7 > worst
  let worst = total7
end
let preamp_mv_s1 = $pre1*1e3
let preamp_mv_s4 = $pre4*1e3
let preamp_mv_s7 = $pre7*1e3
let latch_mv = latch*1e3
let vn_in_mv = worst*1e3
echo "note: an estimate, ngspice has no periodic noise analysis"
echo "preamp_mv_s1 = $&preamp_mv_s1"
echo "preamp_mv_s4 = $&preamp_mv_s4"
echo "preamp_mv_s7 = $&preamp_mv_s7"
echo "latch_mv = $&latch_mv"
echo "vn_in_mv = $&vn_in_mv"
.endc
.end
