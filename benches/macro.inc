* macro: dervish (adc and dervish_logic) with supplies, reference, clock and fuses at mid-code
.include $ROOT/spice/adc.sp
.include $ROOT/spice/dervish.sp

* supplies and bench reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.6

* clock through 50 ohm with 50 ps edges, rising edges at tclk0 + k/fclk from k = 1
* The clock starts high, so the operating point is taken in hold. In track the boost capacitor
* floats, and with the isolated wells gmin stepping then lands on a false solution.
vclk clks 0 pulse({vdd} 0 {tclk0+0.5/fclk-25p} 50p 50p {0.5/fclk-50p} {1/fclk})
rclk clks clk 50

* reset released before the first edge; the deck drives TEST
vrst rst_n 0 pwl(0 0 0.5n 0 0.55n {vddd})

* TRIM_FUSE at mid-code 16 on every slice
vfhi fhi 0 {vddd}
xmacro vdda 0 vddd 0 vinp vinn vrefp vrefn clk rst_n test
+ 0 0 0 0 fhi 0 0 0 0 fhi 0 0 0 0 fhi 0 0 0
+ 0 fhi 0 0 0 0 fhi 0 0 0 0 fhi 0 0 0 0 fhi
+ d0 d1 d2 d3 d4 d5 d6 done sdo dervish

* The operating point is taken in hold with LCK high. Without a hint it can land on the
* StrongARMs' balanced point and fail (ramp at ss_hot), so each starts from one decided state,
* which the first sampling edge overwrites.
.nodeset v(xmacro.xadc.xs1.qp)=0 v(xmacro.xadc.xs1.qn)=1.2 v(xmacro.xadc.xs2.qp)=0 v(xmacro.xadc.xs2.qn)=1.2
.nodeset v(xmacro.xadc.xs3.qp)=0 v(xmacro.xadc.xs3.qn)=1.2 v(xmacro.xadc.xs4.qp)=0 v(xmacro.xadc.xs4.qn)=1.2
.nodeset v(xmacro.xadc.xs5.qp)=0 v(xmacro.xadc.xs5.qn)=1.2 v(xmacro.xadc.xs6.qp)=0 v(xmacro.xadc.xs6.qn)=1.2
.nodeset v(xmacro.xadc.xs7.qp)=0 v(xmacro.xadc.xs7.qn)=1.2
