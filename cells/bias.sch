v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: constant-gm current reference with start-up, eight 10 uA PMOS outputs} 0 -220 0 0 0.5 0.5 {}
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
T {core} -200 240 0 0 0.25 0.25 {}
T {outputs} -200 260 0 0 0.25 0.25 {}
T {start-up} -200 280 0 0 0.25 0.25 {}
T {MSU is the only static load of the start-up once the core runs, so it is made about 0.1 uA.} -200 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 0 {name=l0 lab=NG}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=NG}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=VSSA}
C {lab_pin.sym} 220 0 0 0 {name=l3 lab=VSSA}
T {unit device, moderate inversion at 10 uA} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=40u l=1u ng=8 m=1 as=9.1p ad=7.6p ps=13.64u pd=3.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 0 {name=l4 lab=PG}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=NG}
C {lab_pin.sym} 620 30 0 0 {name=l6 lab=NR}
C {lab_pin.sym} 620 0 0 0 {name=l7 lab=VSSA}
T {eight units} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RS model=rppd spiceprefix=X w=1u l=40u b=0 m=1 body=VSSA}
C {lab_pin.sym} 1000 -30 0 0 {name=l8 lab=NR}
C {lab_pin.sym} 1000 30 0 0 {name=l9 lab=VSSA}
T {10.4 kohm, sets 10.5 uA at tt} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -30 0 0 {name=l10 lab=NG}
C {lab_pin.sym} 1380 0 0 0 {name=l11 lab=PG}
C {lab_pin.sym} 1420 30 0 0 {name=l12 lab=VDDA}
C {lab_pin.sym} 1420 0 0 0 {name=l13 lab=VDDA}
T {mirror, long for low output conductance} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -30 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 1780 0 0 0 {name=l15 lab=PG}
C {lab_pin.sym} 1820 30 0 0 {name=l16 lab=VDDA}
C {lab_pin.sym} 1820 0 0 0 {name=l17 lab=VDDA}
T {mirror diode} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MO0 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 -30 0 0 {name=l18 lab=IBN0}
C {lab_pin.sym} 2180 0 0 0 {name=l19 lab=PG}
C {lab_pin.sym} 2220 30 0 0 {name=l20 lab=VDDA}
C {lab_pin.sym} 2220 0 0 0 {name=l21 lab=VDDA}
T {copy of MP2} 2260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MO1 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 0 {name=l22 lab=IBN1}
C {lab_pin.sym} 180 200 0 0 {name=l23 lab=PG}
C {lab_pin.sym} 220 230 0 0 {name=l24 lab=VDDA}
C {lab_pin.sym} 220 200 0 0 {name=l25 lab=VDDA}
T {copy of MP2} 260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MO2 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 170 0 0 {name=l26 lab=IBN2}
C {lab_pin.sym} 580 200 0 0 {name=l27 lab=PG}
C {lab_pin.sym} 620 230 0 0 {name=l28 lab=VDDA}
C {lab_pin.sym} 620 200 0 0 {name=l29 lab=VDDA}
T {copy of MP2} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MO3 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 170 0 0 {name=l30 lab=IBN3}
C {lab_pin.sym} 980 200 0 0 {name=l31 lab=PG}
C {lab_pin.sym} 1020 230 0 0 {name=l32 lab=VDDA}
C {lab_pin.sym} 1020 200 0 0 {name=l33 lab=VDDA}
T {copy of MP2} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MO4 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 170 0 0 {name=l34 lab=IBN4}
C {lab_pin.sym} 1380 200 0 0 {name=l35 lab=PG}
C {lab_pin.sym} 1420 230 0 0 {name=l36 lab=VDDA}
C {lab_pin.sym} 1420 200 0 0 {name=l37 lab=VDDA}
T {copy of MP2} 1460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MO5 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 170 0 0 {name=l38 lab=IBN5}
C {lab_pin.sym} 1780 200 0 0 {name=l39 lab=PG}
C {lab_pin.sym} 1820 230 0 0 {name=l40 lab=VDDA}
C {lab_pin.sym} 1820 200 0 0 {name=l41 lab=VDDA}
T {copy of MP2} 1860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MO6 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 170 0 0 {name=l42 lab=IBN6}
C {lab_pin.sym} 2180 200 0 0 {name=l43 lab=PG}
C {lab_pin.sym} 2220 230 0 0 {name=l44 lab=VDDA}
C {lab_pin.sym} 2220 200 0 0 {name=l45 lab=VDDA}
T {copy of MP2} 2260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MO7 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 370 0 0 {name=l46 lab=IBN7}
C {lab_pin.sym} 180 400 0 0 {name=l47 lab=PG}
C {lab_pin.sym} 220 430 0 0 {name=l48 lab=VDDA}
C {lab_pin.sym} 220 400 0 0 {name=l49 lab=VDDA}
T {copy of MP2} 260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MSU model=sg13_lv_pmos spiceprefix=X w=0.15u l=20u ng=1 m=1 as=0.051p ad=0.051p ps=0.83u pd=0.83u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 370 0 0 {name=l50 lab=ST}
C {lab_pin.sym} 580 400 0 0 {name=l51 lab=VSSA}
C {lab_pin.sym} 620 430 0 0 {name=l52 lab=VDDA}
C {lab_pin.sym} 620 400 0 0 {name=l53 lab=VDDA}
T {weak pull-up, keeps ST high while the core is off} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MSD model=sg13_lv_nmos spiceprefix=X w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 370 0 0 {name=l54 lab=ST}
C {lab_pin.sym} 980 400 0 0 {name=l55 lab=NG}
C {lab_pin.sym} 1020 430 0 0 {name=l56 lab=VSSA}
C {lab_pin.sym} 1020 400 0 0 {name=l57 lab=VSSA}
T {copy of MN1, sinks 10 uA against 0.1 uA once running} 1060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MSK model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 370 0 0 {name=l58 lab=PG}
C {lab_pin.sym} 1380 400 0 0 {name=l59 lab=ST}
C {lab_pin.sym} 1420 430 0 0 {name=l60 lab=VSSA}
C {lab_pin.sym} 1420 400 0 0 {name=l61 lab=VSSA}
T {kick, pulls the PMOS gates down while ST is high} 1460 440 0 0 0.2 0.2 {}
C {capa.sym} 1800 400 0 0 {name=cw_PG value=10f m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l62 lab=PG}
C {lab_pin.sym} 1800 430 0 0 {name=l63 lab=VSSA}
T {estimated wire load to eight outputs} 1860 440 0 0 0.2 0.2 {}
