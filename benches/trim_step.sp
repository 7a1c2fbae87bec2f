* trim_step: preamp gain and threshold move for one trim code at slice 4, at three supplies and three temperatures

* supplies, bench reference and the DAC unit from trimref
.param probe=0 upper=0
vdda vdda 0 {vdd}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.6
xlad vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 ladder
vtest test 0 0
vhi hi 0 {vdd}
ibr vdda ibnr 10u
xref vdda 0 t4 t3 ibnr iunx0 iun4 iunx1 iunx2 iunx3 iunx4 iunx5 trimref
* spare unit outputs into their own diodes, as in the converter
xdx0 iunx0 iunx0 0 0 sg13_lv_nmos w=1u l=4u ng=1
xdx1 iunx1 iunx1 0 0 sg13_lv_nmos w=1u l=4u ng=1
xdx2 iunx2 iunx2 0 0 sg13_lv_nmos w=1u l=4u ng=1
xdx3 iunx3 iunx3 0 0 sg13_lv_nmos w=1u l=4u ng=1
xdx4 iunx4 iunx4 0 0 sg13_lv_nmos w=1u l=4u ng=1
xdx5 iunx5 iunx5 0 0 sg13_lv_nmos w=1u l=4u ng=1

* slice 4 at its threshold, code 16, or 17 when upper=1
vlsb lsb 0 {upper*vdd}
ib4 vdda ibn4 10u
vp4 inp4 0 {0.7+probe/2}
vn4 inn4 0 {0.7-probe/2}
xs4 vdda 0 inp4 inn4 t4 t4 test 0 0 ibn4 iun4 lsb 0 0 0 hi d4 slice

.control
set num_threads=1
* The supply is set here at each point, so the header's vdd of the corner is not used.
foreach supply 1.08 1.2 1.32
  foreach celsius -40 27 85
    alterparam vdd=$supply
    alterparam probe=0
    alterparam upper=0
    reset
    option temp=$celsius
    op
    let vd = v(xs4.outp)-v(xs4.outn)
    set base = $&vd
    alterparam probe=1m
    reset
    option temp=$celsius
    op
    let gain_now = (v(xs4.outp)-v(xs4.outn)-$base)/1m
    set gain = $&gain_now
    alterparam probe=0
    alterparam upper=1
    reset
    option temp=$celsius
    op
    let step_now = -(v(xs4.outp)-v(xs4.outn)-$base)/$gain*1e3
    echo "point supply $supply temp $celsius gain $gain step_mv $&step_now"
  end
end
.endc
.end
