* adc: track-and-hold, ladder, bias, trimref, clkgen and seven slices
* typed out by spice/adc.py
.subckt adc VDDA VSSA VINP VINN VREFP VREFN CLK TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 D0 D1 D2 D3 D4 D5 D6

* front end
xthp VDDA VSSA VINP HP CKS CKSB th_switch
xthn VDDA VSSA VINN HN CKS CKSB th_switch
xclk VDDA VSSA CLK CKS CKSB EQ LCK clkgen

* references
xlad VREFP VREFN VSSA T1 T2 T3 T4 T5 T6 T7 ladder
xbias VDDA VSSA IBN0 IBN1 IBN2 IBN3 IBN4 IBN5 IBN6 IBN7 bias
xtref VDDA VSSA T4 T3 IBN7 IUN0 IUN1 IUN2 IUN3 IUN4 IUN5 IUN6 trimref

* hold-node routes across the slice column
cw_hp HP VSSA 15f
cw_hn HN VSSA 15f

* slice k compares with T(k) and T(8-k)
xs1 VDDA VSSA HP HN T1 T7 TEST EQ LCK IBN0 IUN0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 D0 slice
xs2 VDDA VSSA HP HN T2 T6 TEST EQ LCK IBN1 IUN1 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 D1 slice
xs3 VDDA VSSA HP HN T3 T5 TEST EQ LCK IBN2 IUN2 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 D2 slice
xs4 VDDA VSSA HP HN T4 T4 TEST EQ LCK IBN3 IUN3 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 D3 slice
xs5 VDDA VSSA HP HN T5 T3 TEST EQ LCK IBN4 IUN4 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 D4 slice
xs6 VDDA VSSA HP HN T6 T2 TEST EQ LCK IBN5 IUN5 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 D5 slice
xs7 VDDA VSSA HP HN T7 T1 TEST EQ LCK IBN6 IUN6 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 D6 slice
.ends adc
