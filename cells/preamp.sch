v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp: two crossed NMOS pairs on shared rppd loads, trim DAC at the loads} 0 -220 0 0 0.5 0.5 {}
T {typed out by cells/cellgen.py from cells/preamp.cell} 0 -180 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -200 20 0 0 {name=p1 lab=VSSA}
C {ipin.sym} -200 40 0 0 {name=p2 lab=INP}
C {ipin.sym} -200 60 0 0 {name=p3 lab=INN}
C {ipin.sym} -200 80 0 0 {name=p4 lab=REFP}
C {ipin.sym} -200 100 0 0 {name=p5 lab=REFN}
C {ipin.sym} -200 120 0 0 {name=p6 lab=EQ}
C {opin.sym} -200 140 0 0 {name=p7 lab=OUTP}
C {opin.sym} -200 160 0 0 {name=p8 lab=OUTN}
C {iopin.sym} -200 180 0 0 {name=p9 lab=IBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MA1 model=sg13_lv_nmos spiceprefix=X w=6u l=0.5u ng=2 m=1 as=2.04p ad=1.14p ps=7.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 0 {name=l0 lab=OUTN}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=TA}
C {lab_pin.sym} 220 0 0 0 {name=l3 lab=VSSA}
T {pair A, held input; W/L 12 puts 20 uA near gm/Id 15, 3 um2 for offset} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MA2 model=sg13_lv_nmos spiceprefix=X w=6u l=0.5u ng=2 m=1 as=2.04p ad=1.14p ps=7.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 0 {name=l4 lab=OUTP}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=REFP}
C {lab_pin.sym} 620 30 0 0 {name=l6 lab=TA}
C {lab_pin.sym} 620 0 0 0 {name=l7 lab=VSSA}
T {pair A, own tap, same size} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MB1 model=sg13_lv_nmos spiceprefix=X w=6u l=0.5u ng=2 m=1 as=2.04p ad=1.14p ps=7.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -30 0 0 {name=l8 lab=OUTP}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 1020 30 0 0 {name=l10 lab=TB}
C {lab_pin.sym} 1020 0 0 0 {name=l11 lab=VSSA}
T {pair B, held input, drains crossed with pair A} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MB2 model=sg13_lv_nmos spiceprefix=X w=6u l=0.5u ng=2 m=1 as=2.04p ad=1.14p ps=7.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -30 0 0 {name=l12 lab=OUTN}
C {lab_pin.sym} 1380 0 0 0 {name=l13 lab=REFN}
C {lab_pin.sym} 1420 30 0 0 {name=l14 lab=TB}
C {lab_pin.sym} 1420 0 0 0 {name=l15 lab=VSSA}
T {pair B, own tap} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MTA model=sg13_lv_nmos spiceprefix=X w=24u l=1u ng=4 m=1 as=6.36p ad=4.56p ps=14.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -30 0 0 {name=l16 lab=TA}
C {lab_pin.sym} 1780 0 0 0 {name=l17 lab=IBN}
C {lab_pin.sym} 1820 30 0 0 {name=l18 lab=VSSA}
C {lab_pin.sym} 1820 0 0 0 {name=l19 lab=VSSA}
T {40 uA tail, 4x the diode; wide for a low Vdsat, since pair A of slice 1 leaves it 190 mV at ss_cold} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MTB model=sg13_lv_nmos spiceprefix=X w=24u l=1u ng=4 m=1 as=6.36p ad=4.56p ps=14.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 -30 0 0 {name=l20 lab=TB}
C {lab_pin.sym} 2180 0 0 0 {name=l21 lab=IBN}
C {lab_pin.sym} 2220 30 0 0 {name=l22 lab=VSSA}
C {lab_pin.sym} 2220 0 0 0 {name=l23 lab=VSSA}
T {40 uA tail of pair B} 2260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MD model=sg13_lv_nmos spiceprefix=X w=6u l=1u ng=1 m=1 as=2.04p ad=2.04p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 0 {name=l24 lab=IBN}
C {lab_pin.sym} 180 200 0 0 {name=l25 lab=IBN}
C {lab_pin.sym} 220 230 0 0 {name=l26 lab=VSSA}
C {lab_pin.sym} 220 200 0 0 {name=l27 lab=VSSA}
T {10 uA diode from bias, one tail finger} 260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RLP model=rppd spiceprefix=X w=1u l=24u b=0 m=1 body=VSSA}
C {lab_pin.sym} 600 170 0 0 {name=l28 lab=VDDA}
C {lab_pin.sym} 600 230 0 0 {name=l29 lab=OUTP}
T {6.2 kohm, 0.3 V drop at 40 uA of pairs and 8.6 uA of DAC} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RLN model=rppd spiceprefix=X w=1u l=24u b=0 m=1 body=VSSA}
C {lab_pin.sym} 1000 170 0 0 {name=l30 lab=VDDA}
C {lab_pin.sym} 1000 230 0 0 {name=l31 lab=OUTN}
T {matched load} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MEQ model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 230 0 0 {name=l32 lab=OUTP}
C {lab_pin.sym} 1380 200 0 0 {name=l33 lab=EQB}
C {lab_pin.sym} 1420 170 0 0 {name=l34 lab=OUTN}
C {lab_pin.sym} 1420 200 0 0 {name=l35 lab=VDDA}
T {equaliser, 1 kohm against 6 kohm loads; PMOS since outputs sit near VDDA} 1460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MIN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 170 0 0 {name=l36 lab=EQB}
C {lab_pin.sym} 1780 200 0 0 {name=l37 lab=EQ}
C {lab_pin.sym} 1820 230 0 0 {name=l38 lab=VSSA}
C {lab_pin.sym} 1820 200 0 0 {name=l39 lab=VSSA}
T {local EQ inverter} 1860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MIP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 230 0 0 {name=l40 lab=EQB}
C {lab_pin.sym} 2180 200 0 0 {name=l41 lab=EQ}
C {lab_pin.sym} 2220 170 0 0 {name=l42 lab=VDDA}
C {lab_pin.sym} 2220 200 0 0 {name=l43 lab=VDDA}
T {local EQ inverter} 2260 240 0 0 0.2 0.2 {}
C {capa.sym} 200 400 0 0 {name=cw_OUTP value=4f m=1}
C {lab_pin.sym} 200 370 0 0 {name=l44 lab=OUTP}
C {lab_pin.sym} 200 430 0 0 {name=l45 lab=VSSA}
T {output route to latch and DAC} 260 440 0 0 0.2 0.2 {}
C {capa.sym} 600 400 0 0 {name=cw_OUTN value=4f m=1}
C {lab_pin.sym} 600 370 0 0 {name=l46 lab=OUTN}
C {lab_pin.sym} 600 430 0 0 {name=l47 lab=VSSA}
T {output route to latch and DAC} 660 440 0 0 0.2 0.2 {}
C {capa.sym} 1000 400 0 0 {name=cw_TA value=1f m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l48 lab=TA}
C {lab_pin.sym} 1000 430 0 0 {name=l49 lab=VSSA}
T {tail route} 1060 440 0 0 0.2 0.2 {}
C {capa.sym} 1400 400 0 0 {name=cw_TB value=1f m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l50 lab=TB}
C {lab_pin.sym} 1400 430 0 0 {name=l51 lab=VSSA}
T {tail route} 1460 440 0 0 0.2 0.2 {}
