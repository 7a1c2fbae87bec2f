* startup: bias current after a fast and a slow supply ramp
.param tfast=10n
.param tslow=10u
.param t0=10n

* 10 ns and 10 us supply ramps from zero
VF VDDF 0 PWL(0 0 {t0} 0 {t0+tfast} {vdd})
VS VDDS 0 PWL(0 0 {t0} 0 {t0+tslow} {vdd})
VSS VSSA 0 0
VTF TFAST 0 {t0+tfast}
VTS TSLOW 0 {t0+tslow}

* each IBN pin into an NMOS diode as in the preamp, pin 0 through an ammeter
.subckt ibn_load VDDA VSSA IBN0 IBN1 IBN2 IBN3 IBN4 IBN5 IBN6 IBN7
XD0 IBN0 IBN0 VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1
XD1 IBN1 IBN1 VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1
XD2 IBN2 IBN2 VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1
XD3 IBN3 IBN3 VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1
XD4 IBN4 IBN4 VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1
XD5 IBN5 IBN5 VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1
XD6 IBN6 IBN6 VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1
XD7 IBN7 IBN7 VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1
.ends ibn_load

XBF VDDF VSSA F0 F1 F2 F3 F4 F5 F6 F7 bias
VAF F0 FD 0
XLF VDDF VSSA FD F1 F2 F3 F4 F5 F6 F7 ibn_load
XBS VDDS VSSA S0 S1 S2 S3 S4 S5 S6 S7 bias
VAS S0 SD 0
XLS VDDS VSSA SD S1 S2 S3 S4 S5 S6 S7 ibn_load

.tran 1n {t0+tslow+4u} 0 10n
.control
set num_threads=1
save i(VF) i(VS) i(VAF) i(VAS) v(TFAST) v(TSLOW)
run

* settling: last sample outside 5% of the final current, counted from the end of the ramp
let tend_fast = v(TFAST)[0]
let tend_slow = v(TSLOW)[0]
let ifast = i(VAF)
let islow = i(VAS)
let last = length(time) - 1
let fin_fast = ifast[last]
let fin_slow = islow[last]
let out_fast = abs(ifast - fin_fast) gt 0.05*abs(fin_fast)
let out_slow = abs(islow - fin_slow) gt 0.05*abs(fin_slow)
let settle_fast_us = (vecmax(time*out_fast) - tend_fast)*1e6
let settle_slow_us = (vecmax(time*out_slow) - tend_slow)*1e6
if settle_fast_us < 0
  let settle_fast_us = 0
end
if settle_slow_us < 0
  let settle_slow_us = 0
end
if settle_fast_us > settle_slow_us
  let settle_us = settle_fast_us
else
  let settle_us = settle_slow_us
end
let ibias_ua = fin_fast*1e6
let ibias_slow_ua = fin_slow*1e6
let idd_ua = -i(VF)[last]*1e6

* a dead or reversed bias must not read as settled
if ibias_ua < 2
  echo "error: bias current $&ibias_ua uA after the fast ramp"
  quit 1
end
if ibias_slow_ua < 2
  echo "error: bias current $&ibias_slow_ua uA after the slow ramp"
  quit 1
end
echo "ibias_ua = $&ibias_ua"
echo "ibias_slow_ua = $&ibias_slow_ua"
echo "idd_ua = $&idd_ua"
echo "settle_fast_us = $&settle_fast_us"
echo "settle_slow_us = $&settle_slow_us"
echo "settle_us = $&settle_us"
.endc
.end
