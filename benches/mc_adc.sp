* adc with slice 1 alone, for the mismatch bench: same ports as spice/adc.sp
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

* slice under test
xs1 VDDA VSSA HP HN T1 T7 TEST EQ LCK IBN0 IUN0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 D0 slice

* Slices 2 to 7 are left out to keep a sample within its CPU budget. Their hold-node load is
* lumped at 50 fF each (tgmux junctions and one preamp gate, the middle of the 40 to 65 fF
* estimate), and their bias and unit currents sink into copies of the slice's mirror inputs.
cl_hp HP VSSA 300f
cl_hn HN VSSA 300f
xmd1 IBN1 IBN1 VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xmd2 IBN2 IBN2 VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xmd3 IBN3 IBN3 VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xmd4 IBN4 IBN4 VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xmd5 IBN5 IBN5 VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xmd6 IBN6 IBN6 VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xmu1 IUN1 IUN1 VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmu2 IUN2 IUN2 VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmu3 IUN3 IUN3 VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmu4 IUN4 IUN4 VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmu5 IUN5 IUN5 VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmu6 IUN6 IUN6 VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

* absent slices decide low, so the search gives them code 0
rd1 D1 VSSA 10k
rd2 D2 VSSA 10k
rd3 D3 VSSA 10k
rd4 D4 VSSA 10k
rd5 D5 VSSA 10k
rd6 D6 VSSA 10k
.ends adc
