* decision: slice decision time at 1 mV overdrive, one cycle after a full-scale opposite sample

* threshold shifts of each instance at mid-code: a first guess from operating points, then a
* bisection in transient with a steady input, which the trim search would see too
.param sh1p=0 sh1n=0 sh4p=0 sh4n=0 sh7p=0 sh7n=0 probe=0
.param ovd=1m cm=0.7 fs=0.2 hist=1

* supplies, bench reference and bias currents
vdd vdda 0 {vdd}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.6
xlad vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 ladder
vtest test 0 0
vhi hi 0 {vdd}

* EQ and LCK from clkgen, CLK through 50 ohm with 50 ps edges
* CLK starts high (hold), so the operating points below see EQ released. Sampling edges at
* 1, 5 and 9 ns: the full-scale sample is taken at 5 ns and the 1 mV one at 9 ns.
vclks clks 0 pulse({vdd} 0 0 50p 50p 0.95n 4n)
rclk clks clk 50
xclk vdda 0 clk cks cksb eqb lck clkgen

* seventh latch on EQ and LCK, as in the converter
ibd vdda ibnd 10u
iud vdda iund 0.54u
vcmd cmd 0 {cm}
rpd cmd hpd 300
rnd cmd hnd 300
xsd vdda 0 hpd hnd t4 t4 test eqb lck ibnd iund 0 0 0 0 hi dd slice

* slice 1, overdrive +1 mV
ib1p vdda ibn1p 10u
iu1p vdda iun1p 0.54u
vp1p sp1p 0 pwl(0 {cm+(-0.15+sh1p+(1)*ovd+probe)/2} 10p {cm+((1-hist)*(-0.15+sh1p+(1)*ovd+probe)+hist*(-1)*fs)/2} 7.2n {cm+((1-hist)*(-0.15+sh1p+(1)*ovd+probe)+hist*(-1)*fs)/2} 7.3n {cm+(-0.15+sh1p+(1)*ovd+probe)/2})
vn1p sn1p 0 pwl(0 {cm-(-0.15+sh1p+(1)*ovd+probe)/2} 10p {cm-((1-hist)*(-0.15+sh1p+(1)*ovd+probe)+hist*(-1)*fs)/2} 7.2n {cm-((1-hist)*(-0.15+sh1p+(1)*ovd+probe)+hist*(-1)*fs)/2} 7.3n {cm-(-0.15+sh1p+(1)*ovd+probe)/2})
rp1p sp1p hp1p 300
rn1p sn1p hn1p 300
chp1p hp1p 0 100f
chn1p hn1p 0 100f
xs1p vdda 0 hp1p hn1p t1 t7 test eqb lck ibn1p iun1p 0 0 0 0 hi d1p slice

* slice 1, overdrive -1 mV
ib1n vdda ibn1n 10u
iu1n vdda iun1n 0.54u
vp1n sp1n 0 pwl(0 {cm+(-0.15+sh1n+(-1)*ovd+probe)/2} 10p {cm+((1-hist)*(-0.15+sh1n+(-1)*ovd+probe)+hist*(1)*fs)/2} 7.2n {cm+((1-hist)*(-0.15+sh1n+(-1)*ovd+probe)+hist*(1)*fs)/2} 7.3n {cm+(-0.15+sh1n+(-1)*ovd+probe)/2})
vn1n sn1n 0 pwl(0 {cm-(-0.15+sh1n+(-1)*ovd+probe)/2} 10p {cm-((1-hist)*(-0.15+sh1n+(-1)*ovd+probe)+hist*(1)*fs)/2} 7.2n {cm-((1-hist)*(-0.15+sh1n+(-1)*ovd+probe)+hist*(1)*fs)/2} 7.3n {cm-(-0.15+sh1n+(-1)*ovd+probe)/2})
rp1n sp1n hp1n 300
rn1n sn1n hn1n 300
chp1n hp1n 0 100f
chn1n hn1n 0 100f
xs1n vdda 0 hp1n hn1n t1 t7 test eqb lck ibn1n iun1n 0 0 0 0 hi d1n slice

* slice 4, overdrive +1 mV
ib4p vdda ibn4p 10u
iu4p vdda iun4p 0.54u
vp4p sp4p 0 pwl(0 {cm+(0+sh4p+(1)*ovd+probe)/2} 10p {cm+((1-hist)*(0+sh4p+(1)*ovd+probe)+hist*(-1)*fs)/2} 7.2n {cm+((1-hist)*(0+sh4p+(1)*ovd+probe)+hist*(-1)*fs)/2} 7.3n {cm+(0+sh4p+(1)*ovd+probe)/2})
vn4p sn4p 0 pwl(0 {cm-(0+sh4p+(1)*ovd+probe)/2} 10p {cm-((1-hist)*(0+sh4p+(1)*ovd+probe)+hist*(-1)*fs)/2} 7.2n {cm-((1-hist)*(0+sh4p+(1)*ovd+probe)+hist*(-1)*fs)/2} 7.3n {cm-(0+sh4p+(1)*ovd+probe)/2})
rp4p sp4p hp4p 300
rn4p sn4p hn4p 300
chp4p hp4p 0 100f
chn4p hn4p 0 100f
xs4p vdda 0 hp4p hn4p t4 t4 test eqb lck ibn4p iun4p 0 0 0 0 hi d4p slice

* slice 4, overdrive -1 mV
ib4n vdda ibn4n 10u
iu4n vdda iun4n 0.54u
vp4n sp4n 0 pwl(0 {cm+(0+sh4n+(-1)*ovd+probe)/2} 10p {cm+((1-hist)*(0+sh4n+(-1)*ovd+probe)+hist*(1)*fs)/2} 7.2n {cm+((1-hist)*(0+sh4n+(-1)*ovd+probe)+hist*(1)*fs)/2} 7.3n {cm+(0+sh4n+(-1)*ovd+probe)/2})
vn4n sn4n 0 pwl(0 {cm-(0+sh4n+(-1)*ovd+probe)/2} 10p {cm-((1-hist)*(0+sh4n+(-1)*ovd+probe)+hist*(1)*fs)/2} 7.2n {cm-((1-hist)*(0+sh4n+(-1)*ovd+probe)+hist*(1)*fs)/2} 7.3n {cm-(0+sh4n+(-1)*ovd+probe)/2})
rp4n sp4n hp4n 300
rn4n sn4n hn4n 300
chp4n hp4n 0 100f
chn4n hn4n 0 100f
xs4n vdda 0 hp4n hn4n t4 t4 test eqb lck ibn4n iun4n 0 0 0 0 hi d4n slice

* slice 7, overdrive +1 mV
ib7p vdda ibn7p 10u
iu7p vdda iun7p 0.54u
vp7p sp7p 0 pwl(0 {cm+(0.15+sh7p+(1)*ovd+probe)/2} 10p {cm+((1-hist)*(0.15+sh7p+(1)*ovd+probe)+hist*(-1)*fs)/2} 7.2n {cm+((1-hist)*(0.15+sh7p+(1)*ovd+probe)+hist*(-1)*fs)/2} 7.3n {cm+(0.15+sh7p+(1)*ovd+probe)/2})
vn7p sn7p 0 pwl(0 {cm-(0.15+sh7p+(1)*ovd+probe)/2} 10p {cm-((1-hist)*(0.15+sh7p+(1)*ovd+probe)+hist*(-1)*fs)/2} 7.2n {cm-((1-hist)*(0.15+sh7p+(1)*ovd+probe)+hist*(-1)*fs)/2} 7.3n {cm-(0.15+sh7p+(1)*ovd+probe)/2})
rp7p sp7p hp7p 300
rn7p sn7p hn7p 300
chp7p hp7p 0 100f
chn7p hn7p 0 100f
xs7p vdda 0 hp7p hn7p t7 t1 test eqb lck ibn7p iun7p 0 0 0 0 hi d7p slice

* slice 7, overdrive -1 mV
ib7n vdda ibn7n 10u
iu7n vdda iun7n 0.54u
vp7n sp7n 0 pwl(0 {cm+(0.15+sh7n+(-1)*ovd+probe)/2} 10p {cm+((1-hist)*(0.15+sh7n+(-1)*ovd+probe)+hist*(1)*fs)/2} 7.2n {cm+((1-hist)*(0.15+sh7n+(-1)*ovd+probe)+hist*(1)*fs)/2} 7.3n {cm+(0.15+sh7n+(-1)*ovd+probe)/2})
vn7n sn7n 0 pwl(0 {cm-(0.15+sh7n+(-1)*ovd+probe)/2} 10p {cm-((1-hist)*(0.15+sh7n+(-1)*ovd+probe)+hist*(1)*fs)/2} 7.2n {cm-((1-hist)*(0.15+sh7n+(-1)*ovd+probe)+hist*(1)*fs)/2} 7.3n {cm-(0.15+sh7n+(-1)*ovd+probe)/2})
rp7n sp7n hp7n 300
rn7n sn7n hn7n 300
chp7n hp7n 0 100f
chn7n hn7n 0 100f
xs7n vdda 0 hp7n hn7n t7 t1 test eqb lck ibn7n iun7n 0 0 0 0 hi d7n slice

.control
set num_threads=1

* Bisection state lives in the const plot, which every analysis leaves alone.
setplot const
let out_zero = vector(6)
let guess = vector(6)
let bound_lo = vector(6)
let bound_hi = vector(6)
let step = 0

* first guess: preamp output at the ideal threshold and 10 mV above it
alterparam ovd=0
alterparam probe=0
reset
op
let index = 0
foreach out 1p 1n 4p 4n 7p 7n
  let const.out_zero[index] = v(xs{$out}.outp) - v(xs{$out}.outn)
  let index = index + 1
end
alterparam probe=10m
reset
op
let index = 0
foreach out 1p 1n 4p 4n 7p 7n
  let gain = (v(xs{$out}.outp) - v(xs{$out}.outn) - const.out_zero[index])/10m
  let const.guess[index] = -const.out_zero[index]/gain
  let const.bound_lo[index] = const.guess[index] - 3m
  let const.bound_hi[index] = const.guess[index] + 3m
  let index = index + 1
end
alterparam probe=0

* bisection of each instance's threshold with a steady input, 6 steps over +-3 mV, read after
* the decision at the 5 ns edge
alterparam hist=0
while const.step < 6
  let index = 0
  foreach out 1p 1n 4p 4n 7p 7n
    let middle = (const.bound_lo[index] + const.bound_hi[index])/2
    alterparam sh{$out}=$&middle
    let index = index + 1
  end
  reset
  tran 5p 7.4n
  let decided = v(vdda)[0]/2
  let index = 0
  foreach out 1p 1n 4p 4n 7p 7n
    meas tran dlast find v(d{$out}) at=7.39n
    let middle = (const.bound_lo[index] + const.bound_hi[index])/2
    if dlast > decided
      let const.bound_hi[index] = middle
    else
      let const.bound_lo[index] = middle
    end
    let index = index + 1
  end
  let const.step = const.step + 1
end
let index = 0
foreach out 1p 1n 4p 4n 7p 7n
  let middle = (const.bound_lo[index] + const.bound_hi[index])/2
  if abs(middle - const.guess[index]) > 2.9m
    echo "error: threshold of $out lies outside the bisection window"
    quit 1
  end
  let moved_mv = (middle - const.guess[index])*1e3
  echo "dynamic_shift_$out = $&moved_mv"
  alterparam sh{$out}=$&middle
  let index = index + 1
end

* 1 mV past that threshold, one cycle after a full-scale sample on the other side
alterparam hist=1
alterparam ovd=1m
reset

tran 5p 11.5n
let half = v(vdda)[0]/2
let lck_lo = 0.1*v(vdda)[0]
let lck_hi = 0.9*v(vdda)[0]

* LCK edge after the 9 ns sampling edge, then each D edge after it
* D must move to the 1 mV answer after the full-scale opposite one; a latch that stays put or
* is still undecided at the end has no edge and fails the run.
let tlck = -1
meas tran tlck when v(lck)=$&half rise=1 td=8.9n
if tlck < 8.9e-9
  echo "error: no LCK edge after the 9 ns sampling edge"
  quit 1
end
let worst = 0
foreach out 1p 1n 4p 4n 7p 7n
  let tq = -1
  if ( '$out' = '1p' ) or ( '$out' = '4p' ) or ( '$out' = '7p' )
    meas tran tq when v(d{$out})=$&half rise=1 td=8.9n
  else
    meas tran tq when v(d{$out})=$&half fall=1 td=8.9n
  end
  if tq < tlck
    echo "error: D of slice $out does not resolve 1 mV"
    quit 1
  end
  let t_out = (tq - tlck)*1e9
  echo "t_decide_$out = $&t_out"
  if t_out > worst
    let worst = t_out
  end
end
let t_decide_ns = worst
echo "t_decide_ns = $&t_decide_ns"
* 10-90 % rise of the latch clock, for the record
meas tran lck_rise trig v(lck) val=$&lck_lo rise=1 td=8.9n targ v(lck) val=$&lck_hi rise=1 td=8.9n
let lck_rise_ns = lck_rise*1e9
echo "lck_rise_ns = $&lck_rise_ns"
.endc
.end
