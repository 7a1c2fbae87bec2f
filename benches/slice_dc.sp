* slice_dc: preamp gain and trim step at the taps of slices 1, 4 and 7, unit from trimref
.param probe=0 upper=0

* supplies, bench reference and bias
vdda vdda 0 {vdd}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.6
xlad vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 ladder
vtest test 0 0
vhi hi 0 {vdd}
ibr vdda ibnr 10u
xref vdda 0 t4 t3 ibnr iun1 iun4 iun7 iunx1 iunx2 iunx3 iunx4 trimref
* spare unit outputs into their own diodes, as in the converter
xdx1 iunx1 iunx1 0 0 sg13_lv_nmos w=1u l=4u ng=1
xdx2 iunx2 iunx2 0 0 sg13_lv_nmos w=1u l=4u ng=1
xdx3 iunx3 iunx3 0 0 sg13_lv_nmos w=1u l=4u ng=1
xdx4 iunx4 iunx4 0 0 sg13_lv_nmos w=1u l=4u ng=1

* code 16, or 17 when upper=1
vlsb lsb 0 {upper*vdd}
* slice 1 at its threshold
ib1 vdda ibn1 10u
vp1 inp1 0 {0.7+(-0.15+probe)/2}
vn1 inn1 0 {0.7-(-0.15+probe)/2}
xs1 vdda 0 inp1 inn1 t1 t7 test 0 0 ibn1 iun1 lsb 0 0 0 hi d1 slice
* slice 4 at its threshold
ib4 vdda ibn4 10u
vp4 inp4 0 {0.7+(0+probe)/2}
vn4 inn4 0 {0.7-(0+probe)/2}
xs4 vdda 0 inp4 inn4 t4 t4 test 0 0 ibn4 iun4 lsb 0 0 0 hi d4 slice
* slice 7 at its threshold
ib7 vdda ibn7 10u
vp7 inp7 0 {0.7+(0.15+probe)/2}
vn7 inn7 0 {0.7-(0.15+probe)/2}
xs7 vdda 0 inp7 inn7 t7 t1 test 0 0 ibn7 iun7 lsb 0 0 0 hi d7 slice

.control
set num_threads=1
op

* tail headroom of both pairs at the slices' own thresholds
foreach slice 1 4 7
  foreach pair a b
    let tail_vds = v(xs{$slice}.xpre.t{$pair})
    let tail_vdsat = @n.xs{$slice}.xpre.xmt{$pair}.nsg13_lv_nmos[vdss]
    let tail_id = @n.xs{$slice}.xpre.xmt{$pair}.nsg13_lv_nmos[ids]
    let tail_margin_mv = (tail_vds - tail_vdsat)*1e3
    let tail_ua = tail_id*1e6
    echo "tail_margin_mv_s{$slice}{$pair} = $&tail_margin_mv"
    echo "tail_ua_s{$slice}{$pair} = $&tail_ua"
  end
end
let vd = v(xs1.outp)-v(xs1.outn)
set base1 = $&vd
let vd = v(xs4.outp)-v(xs4.outn)
set base4 = $&vd
let vd = v(xs7.outp)-v(xs7.outn)
set base7 = $&vd
alterparam probe=1m
reset
op
let gain_s1 = (v(xs1.outp)-v(xs1.outn)-$base1)/1m
set gain1 = $&gain_s1
echo "gain_s1 = $&gain_s1"
let gain_s4 = (v(xs4.outp)-v(xs4.outn)-$base4)/1m
set gain4 = $&gain_s4
echo "gain_s4 = $&gain_s4"
let gain_s7 = (v(xs7.outp)-v(xs7.outn)-$base7)/1m
set gain7 = $&gain_s7
echo "gain_s7 = $&gain_s7"
alterparam probe=0
alterparam upper=1
reset
op
let step_mv_s1 = -(v(xs1.outp)-v(xs1.outn)-$base1)/$gain1*1e3
echo "step_mv_s1 = $&step_mv_s1"
let step_mv_s4 = -(v(xs4.outp)-v(xs4.outn)-$base4)/$gain4*1e3
echo "step_mv_s4 = $&step_mv_s4"
let step_mv_s7 = -(v(xs7.outp)-v(xs7.outn)-$base7)/$gain7*1e3
echo "step_mv_s7 = $&step_mv_s7"
.endc
.end
