stress checker case: known terminal voltages on the kit's devices
.lib cornerMOSlv.lib mos_tt
.lib cornerDIO.lib dio_tt

* xhot: gate peaks at 1.8 V for 1 ns against a body at -0.2 V, so g-b is worst at 2.0 V
vgate g 0 pwl(0 0 1n 1.8 2n 1.8 2.1n 0.9)
vdrain d 0 0.5
vneg nb 0 -0.2
xhot d g 0 nb sg13_lv_nmos w=1u l=0.13u

* xcool: a PMOS with 1.0 V from source and body to drain and gate
vone one 0 1.0
xcool 0 0 one one sg13_lv_pmos w=1u l=0.13u

* xgood: n-well at 1.0 V over its p-well and substrate
xgood 0 one 0 isolbox l=10u w=10u

* xleak: p-well held 0.3 V above its n-well
vwell pw 0 0.3
xleak pw 0 0 isolbox l=10u w=10u

.control
set num_threads=1
option interp
tran 10p 3n
listing expand > listing.txt
set filetype=binary
write case.raw
.endc
.end
