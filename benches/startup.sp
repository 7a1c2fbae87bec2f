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

* each IBN pin into an NMOS diode as in the preamp, through an ammeter
.subckt ibn_load VDDA VSSA IBN0 IBN1 IBN2 IBN3 IBN4 IBN5 IBN6 IBN7
XD0 IBN0 IBN0 VSSA VSSA sg13_lv_nmos w=6u l=1u ng=1
XD1 IBN1 IBN1 VSSA VSSA sg13_lv_nmos w=6u l=1u ng=1
XD2 IBN2 IBN2 VSSA VSSA sg13_lv_nmos w=6u l=1u ng=1
XD3 IBN3 IBN3 VSSA VSSA sg13_lv_nmos w=6u l=1u ng=1
XD4 IBN4 IBN4 VSSA VSSA sg13_lv_nmos w=6u l=1u ng=1
XD5 IBN5 IBN5 VSSA VSSA sg13_lv_nmos w=6u l=1u ng=1
XD6 IBN6 IBN6 VSSA VSSA sg13_lv_nmos w=6u l=1u ng=1
XD7 IBN7 IBN7 VSSA VSSA sg13_lv_nmos w=6u l=1u ng=1
.ends ibn_load

XBF VDDF VSSA F0 F1 F2 F3 F4 F5 F6 F7 bias
VAF0 F0 FD0 0
VAF1 F1 FD1 0
VAF2 F2 FD2 0
VAF3 F3 FD3 0
VAF4 F4 FD4 0
VAF5 F5 FD5 0
VAF6 F6 FD6 0
VAF7 F7 FD7 0
XLF VDDF VSSA FD0 FD1 FD2 FD3 FD4 FD5 FD6 FD7 ibn_load
XBS VDDS VSSA S0 S1 S2 S3 S4 S5 S6 S7 bias
VAS0 S0 SD0 0
VAS1 S1 SD1 0
VAS2 S2 SD2 0
VAS3 S3 SD3 0
VAS4 S4 SD4 0
VAS5 S5 SD5 0
VAS6 S6 SD6 0
VAS7 S7 SD7 0
XLS VDDS VSSA SD0 SD1 SD2 SD3 SD4 SD5 SD6 SD7 ibn_load

.tran 1n {t0+tslow+4u} 0 10n
.control
set num_threads=1
save i(VF) i(VS) i(VAF0) i(VAF1) i(VAF2) i(VAF3) i(VAF4) i(VAF5) i(VAF6) i(VAF7)
+ i(VAS0) i(VAS1) i(VAS2) i(VAS3) i(VAS4) i(VAS5) i(VAS6) i(VAS7) v(TFAST) v(TSLOW)
run

* Every output must end near its 10 uA design value and the supply near its own. An output or
* a supply that ends outside its band never settled to a working bias (a dead core, or one
* stuck in its start-up kick at 60 to 120 uA for each output), so its settling time is the
* whole run after the ramp.
let i_min_ua = 7
let i_max_ua = 13
let idd_min_ua = 56
let idd_max_ua = 140
let last = length(time) - 1
let tstop = time[last]
let settle_us = 0
let ibias_min_ua = 1e6
let ibias_max_ua = 0
let ramp_end = vector(2)
let ramp_end[0] = v(TFAST)[0]
let ramp_end[1] = v(TSLOW)[0]
let ramp_index = 0
foreach ramp F S
  let tend = ramp_end[ramp_index]
  let ramp_index = ramp_index + 1
  let never = (tstop - tend)*1e6
  foreach out 0 1 2 3 4 5 6 7
    let iout = i(VA{$ramp}{$out})
    let fin = iout[last]
    let fin_ua = fin*1e6
    let ibias_min_ua = min(ibias_min_ua, fin_ua)
    let ibias_max_ua = max(ibias_max_ua, fin_ua)

    * last sample outside 5% of the final current, counted from the end of the ramp
    let outside = abs(iout - fin) gt 0.05*abs(fin)
    let settle = (vecmax(time*outside) - tend)*1e6
    if fin_ua < i_min_ua or fin_ua > i_max_ua
      echo "stuck: output $out ends at $&fin_ua uA after ramp $ramp, outside 7 to 13 uA"
      let settle = never
    end
    let settle_us = max(settle_us, settle)
  end
  let idd_ua = -i(V{$ramp})[last]*1e6
  echo "idd_{$ramp}_ua = $&idd_ua"
  if idd_ua < idd_min_ua or idd_ua > idd_max_ua
    echo "stuck: supply current $&idd_ua uA after ramp $ramp, outside 56 to 140 uA"
    let settle_us = max(settle_us, never)
  end
end
echo "ibias_min_ua = $&ibias_min_ua"
echo "ibias_max_ua = $&ibias_max_ua"
echo "settle_us = $&settle_us"
.endc
.end
