v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: constant-gm and Vgs/R references summed into eight 10 uA PMOS outputs} 0 -220 0 0 0.5 0.5 {}
T {typed out by cells/cellgen.py from cells/bias.cell} 0 -180 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -200 20 0 0 {name=p1 lab=VSSA}
C {opin.sym} -200 40 0 0 {name=p2 lab=IBN0}
C {opin.sym} -200 60 0 0 {name=p3 lab=IBN1}
C {opin.sym} -200 80 0 0 {name=p4 lab=IBN2}
C {opin.sym} -200 100 0 0 {name=p5 lab=IBN3}
C {opin.sym} -200 120 0 0 {name=p6 lab=IBN4}
C {opin.sym} -200 140 0 0 {name=p7 lab=IBN5}
C {opin.sym} -200 160 0 0 {name=p8 lab=IBN6}
C {opin.sym} -200 180 0 0 {name=p9 lab=IBN7}
T {constant-gm core} -200 240 0 0 0.25 0.25 {}
T {In weak inversion this current rises with absolute temperature, by about 55% from -40 to 85 C.} -200 260 0 0 0.25 0.25 {}
T {Half of each output comes from the Vgs/R loop below, which falls with temperature, so the sum} -200 280 0 0 0.25 0.25 {}
T {moves about 10% over the corners, mostly with the rppd sheet resistance.} -200 300 0 0 0.25 0.25 {}
T {Vgs/R loop} -200 320 0 0 0.25 0.25 {}
T {outputs, 5 uA from each reference} -200 340 0 0 0.25 0.25 {}
T {start-up, one for each loop} -200 360 0 0 0.25 0.25 {}
T {The weak pull-ups MSU and MWU are the only static load once both loops run, about 0.1 uA each.} -200 380 0 0 0.25 0.25 {}
T {MWK feeds PV into VB rather than to ground. Pulling PV to ground leaves MV2 no drain voltage,} -200 400 0 0 0.25 0.25 {}
T {and the loop then stays in the kick with 60 to 120 uA per output after a slow ramp.} -200 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 0 {name=l0 lab=NG}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=NG}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=VSSA}
C {lab_pin.sym} 220 0 0 0 {name=l3 lab=VSSA}
T {unit device, weak inversion at 5 uA} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=40u l=1u ng=8 m=1 as=9.1p ad=7.6p ps=13.64u pd=3.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 0 {name=l4 lab=PG}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=NG}
C {lab_pin.sym} 620 30 0 0 {name=l6 lab=NR}
C {lab_pin.sym} 620 0 0 0 {name=l7 lab=VSSA}
T {eight units} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RS model=rppd spiceprefix=X w=1u l=47u b=2 m=1 body=VSSA}
C {lab_pin.sym} 1000 -30 0 0 {name=l8 lab=NR}
C {lab_pin.sym} 1000 30 0 0 {name=l9 lab=VSSA}
T {37 kohm, about 5 uA} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 30 0 0 {name=l10 lab=NG}
C {lab_pin.sym} 1380 0 0 0 {name=l11 lab=PG}
C {lab_pin.sym} 1420 -30 0 0 {name=l12 lab=VDDA}
C {lab_pin.sym} 1420 0 0 0 {name=l13 lab=VDDA}
T {mirror, long for low output conductance} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 30 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 1780 0 0 0 {name=l15 lab=PG}
C {lab_pin.sym} 1820 -30 0 0 {name=l16 lab=VDDA}
C {lab_pin.sym} 1820 0 0 0 {name=l17 lab=VDDA}
T {mirror diode} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MV1 model=sg13_lv_nmos spiceprefix=X w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 -30 0 0 {name=l18 lab=VA}
C {lab_pin.sym} 2180 0 0 0 {name=l19 lab=VB}
C {lab_pin.sym} 2220 30 0 0 {name=l20 lab=VSSA}
C {lab_pin.sym} 2220 0 0 0 {name=l21 lab=VSSA}
T {its Vgs sits across RV} 2260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MV2 model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 0 {name=l22 lab=PV}
C {lab_pin.sym} 180 200 0 0 {name=l23 lab=VA}
C {lab_pin.sym} 220 230 0 0 {name=l24 lab=VB}
C {lab_pin.sym} 220 200 0 0 {name=l25 lab=VSSA}
T {drives RV from VA} 260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RV model=rppd spiceprefix=X w=0.5u l=26u b=3 m=1 body=VSSA}
C {lab_pin.sym} 600 170 0 0 {name=l26 lab=VB}
C {lab_pin.sym} 600 230 0 0 {name=l27 lab=VSSA}
T {55 kohm, about 5 uA} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPV1 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 230 0 0 {name=l28 lab=VA}
C {lab_pin.sym} 980 200 0 0 {name=l29 lab=PV}
C {lab_pin.sym} 1020 170 0 0 {name=l30 lab=VDDA}
C {lab_pin.sym} 1020 200 0 0 {name=l31 lab=VDDA}
T {feeds MV1} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPV2 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 230 0 0 {name=l32 lab=PV}
C {lab_pin.sym} 1380 200 0 0 {name=l33 lab=PV}
C {lab_pin.sym} 1420 170 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} 1420 200 0 0 {name=l35 lab=VDDA}
T {mirror diode} 1460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MO0 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 230 0 0 {name=l36 lab=IBN0}
C {lab_pin.sym} 1780 200 0 0 {name=l37 lab=PG}
C {lab_pin.sym} 1820 170 0 0 {name=l38 lab=VDDA}
C {lab_pin.sym} 1820 200 0 0 {name=l39 lab=VDDA}
T {copy of MP2} 1860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MQ0 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 230 0 0 {name=l40 lab=IBN0}
C {lab_pin.sym} 2180 200 0 0 {name=l41 lab=PV}
C {lab_pin.sym} 2220 170 0 0 {name=l42 lab=VDDA}
C {lab_pin.sym} 2220 200 0 0 {name=l43 lab=VDDA}
T {copy of MPV2} 2260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MO1 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 430 0 0 {name=l44 lab=IBN1}
C {lab_pin.sym} 180 400 0 0 {name=l45 lab=PG}
C {lab_pin.sym} 220 370 0 0 {name=l46 lab=VDDA}
C {lab_pin.sym} 220 400 0 0 {name=l47 lab=VDDA}
T {copy of MP2} 260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MQ1 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 430 0 0 {name=l48 lab=IBN1}
C {lab_pin.sym} 580 400 0 0 {name=l49 lab=PV}
C {lab_pin.sym} 620 370 0 0 {name=l50 lab=VDDA}
C {lab_pin.sym} 620 400 0 0 {name=l51 lab=VDDA}
T {copy of MPV2} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MO2 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 430 0 0 {name=l52 lab=IBN2}
C {lab_pin.sym} 980 400 0 0 {name=l53 lab=PG}
C {lab_pin.sym} 1020 370 0 0 {name=l54 lab=VDDA}
C {lab_pin.sym} 1020 400 0 0 {name=l55 lab=VDDA}
T {copy of MP2} 1060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MQ2 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 430 0 0 {name=l56 lab=IBN2}
C {lab_pin.sym} 1380 400 0 0 {name=l57 lab=PV}
C {lab_pin.sym} 1420 370 0 0 {name=l58 lab=VDDA}
C {lab_pin.sym} 1420 400 0 0 {name=l59 lab=VDDA}
T {copy of MPV2} 1460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MO3 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 430 0 0 {name=l60 lab=IBN3}
C {lab_pin.sym} 1780 400 0 0 {name=l61 lab=PG}
C {lab_pin.sym} 1820 370 0 0 {name=l62 lab=VDDA}
C {lab_pin.sym} 1820 400 0 0 {name=l63 lab=VDDA}
T {copy of MP2} 1860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=MQ3 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 430 0 0 {name=l64 lab=IBN3}
C {lab_pin.sym} 2180 400 0 0 {name=l65 lab=PV}
C {lab_pin.sym} 2220 370 0 0 {name=l66 lab=VDDA}
C {lab_pin.sym} 2220 400 0 0 {name=l67 lab=VDDA}
T {copy of MPV2} 2260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MO4 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 630 0 0 {name=l68 lab=IBN4}
C {lab_pin.sym} 180 600 0 0 {name=l69 lab=PG}
C {lab_pin.sym} 220 570 0 0 {name=l70 lab=VDDA}
C {lab_pin.sym} 220 600 0 0 {name=l71 lab=VDDA}
T {copy of MP2} 260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MQ4 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 630 0 0 {name=l72 lab=IBN4}
C {lab_pin.sym} 580 600 0 0 {name=l73 lab=PV}
C {lab_pin.sym} 620 570 0 0 {name=l74 lab=VDDA}
C {lab_pin.sym} 620 600 0 0 {name=l75 lab=VDDA}
T {copy of MPV2} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MO5 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 630 0 0 {name=l76 lab=IBN5}
C {lab_pin.sym} 980 600 0 0 {name=l77 lab=PG}
C {lab_pin.sym} 1020 570 0 0 {name=l78 lab=VDDA}
C {lab_pin.sym} 1020 600 0 0 {name=l79 lab=VDDA}
T {copy of MP2} 1060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MQ5 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 630 0 0 {name=l80 lab=IBN5}
C {lab_pin.sym} 1380 600 0 0 {name=l81 lab=PV}
C {lab_pin.sym} 1420 570 0 0 {name=l82 lab=VDDA}
C {lab_pin.sym} 1420 600 0 0 {name=l83 lab=VDDA}
T {copy of MPV2} 1460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MO6 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 630 0 0 {name=l84 lab=IBN6}
C {lab_pin.sym} 1780 600 0 0 {name=l85 lab=PG}
C {lab_pin.sym} 1820 570 0 0 {name=l86 lab=VDDA}
C {lab_pin.sym} 1820 600 0 0 {name=l87 lab=VDDA}
T {copy of MP2} 1860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=MQ6 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 630 0 0 {name=l88 lab=IBN6}
C {lab_pin.sym} 2180 600 0 0 {name=l89 lab=PV}
C {lab_pin.sym} 2220 570 0 0 {name=l90 lab=VDDA}
C {lab_pin.sym} 2220 600 0 0 {name=l91 lab=VDDA}
T {copy of MPV2} 2260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MO7 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 830 0 0 {name=l92 lab=IBN7}
C {lab_pin.sym} 180 800 0 0 {name=l93 lab=PG}
C {lab_pin.sym} 220 770 0 0 {name=l94 lab=VDDA}
C {lab_pin.sym} 220 800 0 0 {name=l95 lab=VDDA}
T {copy of MP2} 260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MQ7 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 830 0 0 {name=l96 lab=IBN7}
C {lab_pin.sym} 580 800 0 0 {name=l97 lab=PV}
C {lab_pin.sym} 620 770 0 0 {name=l98 lab=VDDA}
C {lab_pin.sym} 620 800 0 0 {name=l99 lab=VDDA}
T {copy of MPV2} 660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MSU model=sg13_lv_pmos spiceprefix=X w=0.15u l=20u ng=1 m=1 as=0.051p ad=0.051p ps=0.83u pd=0.83u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 830 0 0 {name=l100 lab=ST}
C {lab_pin.sym} 980 800 0 0 {name=l101 lab=VSSA}
C {lab_pin.sym} 1020 770 0 0 {name=l102 lab=VDDA}
C {lab_pin.sym} 1020 800 0 0 {name=l103 lab=VDDA}
T {keeps ST high while the core is off} 1060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MSD model=sg13_lv_nmos spiceprefix=X w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 770 0 0 {name=l104 lab=ST}
C {lab_pin.sym} 1380 800 0 0 {name=l105 lab=NG}
C {lab_pin.sym} 1420 830 0 0 {name=l106 lab=VSSA}
C {lab_pin.sym} 1420 800 0 0 {name=l107 lab=VSSA}
T {copy of MN1, pulls ST down once running} 1460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MSK model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 770 0 0 {name=l108 lab=PG}
C {lab_pin.sym} 1780 800 0 0 {name=l109 lab=ST}
C {lab_pin.sym} 1820 830 0 0 {name=l110 lab=VSSA}
C {lab_pin.sym} 1820 800 0 0 {name=l111 lab=VSSA}
T {kick, pulls the PMOS gates down while ST is high} 1860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 800 0 0 {name=MWU model=sg13_lv_pmos spiceprefix=X w=0.15u l=20u ng=1 m=1 as=0.051p ad=0.051p ps=0.83u pd=0.83u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 830 0 0 {name=l112 lab=SW}
C {lab_pin.sym} 2180 800 0 0 {name=l113 lab=VSSA}
C {lab_pin.sym} 2220 770 0 0 {name=l114 lab=VDDA}
C {lab_pin.sym} 2220 800 0 0 {name=l115 lab=VDDA}
T {keeps SW high while the loop is off} 2260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MWD model=sg13_lv_nmos spiceprefix=X w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 970 0 0 {name=l116 lab=SW}
C {lab_pin.sym} 180 1000 0 0 {name=l117 lab=VB}
C {lab_pin.sym} 220 1030 0 0 {name=l118 lab=VSSA}
C {lab_pin.sym} 220 1000 0 0 {name=l119 lab=VSSA}
T {copy of MV1, pulls SW down once running} 260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MWK model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 970 0 0 {name=l120 lab=PV}
C {lab_pin.sym} 580 1000 0 0 {name=l121 lab=SW}
C {lab_pin.sym} 620 1030 0 0 {name=l122 lab=VB}
C {lab_pin.sym} 620 1000 0 0 {name=l123 lab=VSSA}
T {kick} 660 1040 0 0 0.2 0.2 {}
C {capa.sym} 1000 1000 0 0 {name=cw_PG value=10f m=1}
C {lab_pin.sym} 1000 970 0 0 {name=l124 lab=PG}
C {lab_pin.sym} 1000 1030 0 0 {name=l125 lab=VSSA}
T {estimated wire load to eight outputs} 1060 1040 0 0 0.2 0.2 {}
C {capa.sym} 1400 1000 0 0 {name=cw_PV value=10f m=1}
C {lab_pin.sym} 1400 970 0 0 {name=l126 lab=PV}
C {lab_pin.sym} 1400 1030 0 0 {name=l127 lab=VSSA}
T {estimated wire load to eight outputs} 1460 1040 0 0 0.2 0.2 {}
