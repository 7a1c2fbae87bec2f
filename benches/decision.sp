* decision: slice decision time at 1 mV overdrive, one cycle after a full-scale opposite sample
* slice comes from the cell list

* threshold shifts of each instance at mid-code, found by the operating points below
.param sh1p=0 sh1n=0 sh4p=0 sh4n=0 sh7p=0 sh7n=0 probe=0
.param ovd=1m cm=0.7 fs=0.2

* supplies, bench reference and bias currents
vdd vdda 0 {vdd}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.6
xlad vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 ladder
vtest test 0 0
vhi hi 0 {vdd}

* EQ and LCK through 200 ohm with 50 ps edges, as from clkgen
veqs eqs 0 pulse(0 {vdd} 2.5n 50p 50p 0.7n 4n)
req eqs eqb 200
vlcks lcks 0 pulse(0 {vdd} 0.7n 50p 50p 1.75n 4n)
rlck lcks lck 200

* slice 1, overdrive +1 mV
ib1p vdda ibn1p 10u
iu1p vdda iun1p 0.54u
vp1p sp1p 0 pwl(0 {cm+(-0.15+sh1p+(1)*ovd+probe)/2} 10p {cm+(-1)*fs/2} 3n {cm+(-1)*fs/2} 3.1n {cm+(-0.15+sh1p+(1)*ovd+probe)/2})
vn1p sn1p 0 pwl(0 {cm-(-0.15+sh1p+(1)*ovd+probe)/2} 10p {cm-(-1)*fs/2} 3n {cm-(-1)*fs/2} 3.1n {cm-(-0.15+sh1p+(1)*ovd+probe)/2})
rp1p sp1p hp1p 300
rn1p sn1p hn1p 300
chp1p hp1p 0 100f
chn1p hn1p 0 100f
xs1p vdda 0 hp1p hn1p t1 t7 test eqb lck ibn1p iun1p 0 0 0 0 hi d1p slice

* slice 1, overdrive -1 mV
ib1n vdda ibn1n 10u
iu1n vdda iun1n 0.54u
vp1n sp1n 0 pwl(0 {cm+(-0.15+sh1n+(-1)*ovd+probe)/2} 10p {cm+(1)*fs/2} 3n {cm+(1)*fs/2} 3.1n {cm+(-0.15+sh1n+(-1)*ovd+probe)/2})
vn1n sn1n 0 pwl(0 {cm-(-0.15+sh1n+(-1)*ovd+probe)/2} 10p {cm-(1)*fs/2} 3n {cm-(1)*fs/2} 3.1n {cm-(-0.15+sh1n+(-1)*ovd+probe)/2})
rp1n sp1n hp1n 300
rn1n sn1n hn1n 300
chp1n hp1n 0 100f
chn1n hn1n 0 100f
xs1n vdda 0 hp1n hn1n t1 t7 test eqb lck ibn1n iun1n 0 0 0 0 hi d1n slice

* slice 4, overdrive +1 mV
ib4p vdda ibn4p 10u
iu4p vdda iun4p 0.54u
vp4p sp4p 0 pwl(0 {cm+(0+sh4p+(1)*ovd+probe)/2} 10p {cm+(-1)*fs/2} 3n {cm+(-1)*fs/2} 3.1n {cm+(0+sh4p+(1)*ovd+probe)/2})
vn4p sn4p 0 pwl(0 {cm-(0+sh4p+(1)*ovd+probe)/2} 10p {cm-(-1)*fs/2} 3n {cm-(-1)*fs/2} 3.1n {cm-(0+sh4p+(1)*ovd+probe)/2})
rp4p sp4p hp4p 300
rn4p sn4p hn4p 300
chp4p hp4p 0 100f
chn4p hn4p 0 100f
xs4p vdda 0 hp4p hn4p t4 t4 test eqb lck ibn4p iun4p 0 0 0 0 hi d4p slice

* slice 4, overdrive -1 mV
ib4n vdda ibn4n 10u
iu4n vdda iun4n 0.54u
vp4n sp4n 0 pwl(0 {cm+(0+sh4n+(-1)*ovd+probe)/2} 10p {cm+(1)*fs/2} 3n {cm+(1)*fs/2} 3.1n {cm+(0+sh4n+(-1)*ovd+probe)/2})
vn4n sn4n 0 pwl(0 {cm-(0+sh4n+(-1)*ovd+probe)/2} 10p {cm-(1)*fs/2} 3n {cm-(1)*fs/2} 3.1n {cm-(0+sh4n+(-1)*ovd+probe)/2})
rp4n sp4n hp4n 300
rn4n sn4n hn4n 300
chp4n hp4n 0 100f
chn4n hn4n 0 100f
xs4n vdda 0 hp4n hn4n t4 t4 test eqb lck ibn4n iun4n 0 0 0 0 hi d4n slice

* slice 7, overdrive +1 mV
ib7p vdda ibn7p 10u
iu7p vdda iun7p 0.54u
vp7p sp7p 0 pwl(0 {cm+(0.15+sh7p+(1)*ovd+probe)/2} 10p {cm+(-1)*fs/2} 3n {cm+(-1)*fs/2} 3.1n {cm+(0.15+sh7p+(1)*ovd+probe)/2})
vn7p sn7p 0 pwl(0 {cm-(0.15+sh7p+(1)*ovd+probe)/2} 10p {cm-(-1)*fs/2} 3n {cm-(-1)*fs/2} 3.1n {cm-(0.15+sh7p+(1)*ovd+probe)/2})
rp7p sp7p hp7p 300
rn7p sn7p hn7p 300
chp7p hp7p 0 100f
chn7p hn7p 0 100f
xs7p vdda 0 hp7p hn7p t7 t1 test eqb lck ibn7p iun7p 0 0 0 0 hi d7p slice

* slice 7, overdrive -1 mV
ib7n vdda ibn7n 10u
iu7n vdda iun7n 0.54u
vp7n sp7n 0 pwl(0 {cm+(0.15+sh7n+(-1)*ovd+probe)/2} 10p {cm+(1)*fs/2} 3n {cm+(1)*fs/2} 3.1n {cm+(0.15+sh7n+(-1)*ovd+probe)/2})
vn7n sn7n 0 pwl(0 {cm-(0.15+sh7n+(-1)*ovd+probe)/2} 10p {cm-(1)*fs/2} 3n {cm-(1)*fs/2} 3.1n {cm-(0.15+sh7n+(-1)*ovd+probe)/2})
rp7n sp7n hp7n 300
rn7n sn7n hn7n 300
chp7n hp7n 0 100f
chn7n hn7n 0 100f
xs7n vdda 0 hp7n hn7n t7 t1 test eqb lck ibn7n iun7n 0 0 0 0 hi d7n slice

.control
set num_threads=1

* threshold shift: preamp output at the ideal threshold and 10 mV above it
alterparam ovd=0
alterparam probe=0
reset
op
let vd = v(xs1p.outp)-v(xs1p.outn)
set v01p = $&vd
let vd = v(xs1n.outp)-v(xs1n.outn)
set v01n = $&vd
let vd = v(xs4p.outp)-v(xs4p.outn)
set v04p = $&vd
let vd = v(xs4n.outp)-v(xs4n.outn)
set v04n = $&vd
let vd = v(xs7p.outp)-v(xs7p.outn)
set v07p = $&vd
let vd = v(xs7n.outp)-v(xs7n.outn)
set v07n = $&vd
alterparam probe=10m
reset
op
let gain = (v(xs1p.outp)-v(xs1p.outn)-$v01p)/10m
let shift = -$v01p/gain
set sh = $&shift
alterparam sh1p=$sh
let gain = (v(xs1n.outp)-v(xs1n.outn)-$v01n)/10m
let shift = -$v01n/gain
set sh = $&shift
alterparam sh1n=$sh
let gain = (v(xs4p.outp)-v(xs4p.outn)-$v04p)/10m
let shift = -$v04p/gain
set sh = $&shift
alterparam sh4p=$sh
let gain = (v(xs4n.outp)-v(xs4n.outn)-$v04n)/10m
let shift = -$v04n/gain
set sh = $&shift
alterparam sh4n=$sh
let gain = (v(xs7p.outp)-v(xs7p.outn)-$v07p)/10m
let shift = -$v07p/gain
set sh = $&shift
alterparam sh7p=$sh
let gain = (v(xs7n.outp)-v(xs7n.outn)-$v07n)/10m
let shift = -$v07n/gain
set sh = $&shift
alterparam sh7n=$sh
alterparam probe=0
alterparam ovd=1m
reset

tran 5p 7.5n
let half = v(vdda)[0]/2

* LCK edge of the second cycle, then each D edge after it
meas tran tlck when v(lck)=$&half rise=2
meas tran tq1p when v(d1p)=$&half rise=1 td=4.5n
meas tran tq1n when v(d1n)=$&half fall=1 td=4.5n
meas tran tq4p when v(d4p)=$&half rise=1 td=4.5n
meas tran tq4n when v(d4n)=$&half fall=1 td=4.5n
meas tran tq7p when v(d7p)=$&half rise=1 td=4.5n
meas tran tq7n when v(d7n)=$&half fall=1 td=4.5n
let worst = tq1p
if tq1n > worst
  let worst = tq1n
end
if tq4p > worst
  let worst = tq4p
end
if tq4n > worst
  let worst = tq4n
end
if tq7p > worst
  let worst = tq7p
end
if tq7n > worst
  let worst = tq7n
end
let t_decide_ns = (worst - tlck)*1e9
echo "t_decide_ns = $&t_decide_ns"
.endc
.end
