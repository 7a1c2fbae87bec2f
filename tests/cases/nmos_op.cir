One sg13_lv_nmos at its operating point
.lib cornerMOSlv.lib mos_tt
Vd d 0 1.2
Vg g 0 1.2
Xn d g 0 0 sg13_lv_nmos w=1u l=0.13u
.end
