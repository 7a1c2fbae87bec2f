dervish cosim wiring check with the behavioural adc stub

* Edges of CLK are at 2 ns + 4 ns * n. Reset ends at 10 ns and eight input
* levels of 12 ns each, from -175 mV to 175 mV in 50 mV steps, start at 32 ns.
* TEST rises at 140 ns, so edge 0 of the search is at 142 ns, and falls at
* 520 ns. The fuses carry the codes 19 9 0 31 15 5 27 until 130 ns and their
* complement after.

.param vddd=1.2
.include dervish.sp
.include $ROOT/tests/cases/adc_stub.sp

vdda vdda 0 {vddd}
vddd vddd 0 {vddd}
vclk clk 0 pulse(0 {vddd} 2n 50p 50p 1.95n 4n)
vrst rst_n 0 pwl(0 0 10n 0 10.05n {vddd})
vtest test 0 pwl(0 0 140n 0 140.05n {vddd} 520n {vddd} 520.05n 0)
vinn vinn 0 0.6
vinp vinp 0 pwl(0 0.425 44n 0.425 44.05n 0.475 56n 0.475 56.05n 0.525 68n 0.525 68.05n 0.575
+ 80n 0.575 80.05n 0.625 92n 0.625 92.05n 0.675 104n 0.675 104.05n 0.725 116n 0.725 116.05n 0.775)
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4

* fuses
vf0 f0 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)
vf1 f1 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)
vf2 f2 0 pwl(0 0 130n 0 130.05n {vddd})
vf3 f3 0 pwl(0 0 130n 0 130.05n {vddd})
vf4 f4 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)
vf5 f5 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)
vf6 f6 0 pwl(0 0 130n 0 130.05n {vddd})
vf7 f7 0 pwl(0 0 130n 0 130.05n {vddd})
vf8 f8 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)
vf9 f9 0 pwl(0 0 130n 0 130.05n {vddd})
vf10 f10 0 pwl(0 0 130n 0 130.05n {vddd})
vf11 f11 0 pwl(0 0 130n 0 130.05n {vddd})
vf12 f12 0 pwl(0 0 130n 0 130.05n {vddd})
vf13 f13 0 pwl(0 0 130n 0 130.05n {vddd})
vf14 f14 0 pwl(0 0 130n 0 130.05n {vddd})
vf15 f15 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)
vf16 f16 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)
vf17 f17 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)
vf18 f18 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)
vf19 f19 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)
vf20 f20 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)
vf21 f21 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)
vf22 f22 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)
vf23 f23 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)
vf24 f24 0 pwl(0 0 130n 0 130.05n {vddd})
vf25 f25 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)
vf26 f26 0 pwl(0 0 130n 0 130.05n {vddd})
vf27 f27 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)
vf28 f28 0 pwl(0 0 130n 0 130.05n {vddd})
vf29 f29 0 pwl(0 0 130n 0 130.05n {vddd})
vf30 f30 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)
vf31 f31 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)
vf32 f32 0 pwl(0 0 130n 0 130.05n {vddd})
vf33 f33 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)
vf34 f34 0 pwl(0 {vddd} 130n {vddd} 130.05n 0)

xdut vdda 0 vddd 0 vinp vinn vrefp vrefn clk rst_n test f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12
+ f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 d0 d1 d2
+ d3 d4 d5 d6 done sdo dervish

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 20p 540n
wrdata cosim_check.txt clk test done sdo d0 d1 d2 d3 d4 d5 d6 xdut.t0 xdut.t1 xdut.t2 xdut.t3
+ xdut.t4 xdut.t5 xdut.t6 xdut.t7 xdut.t8 xdut.t9 xdut.t10 xdut.t11 xdut.t12 xdut.t13 xdut.t14
+ xdut.t15 xdut.t16 xdut.t17 xdut.t18 xdut.t19 xdut.t20 xdut.t21 xdut.t22 xdut.t23 xdut.t24 xdut.t25
+ xdut.t26 xdut.t27 xdut.t28 xdut.t29 xdut.t30 xdut.t31 xdut.t32 xdut.t33 xdut.t34
quit
.endc
.end
