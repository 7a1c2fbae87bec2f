v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {srlatch: buffered NOR SR latch holding the decision, and the D buffer} 0 -220 0 0 0.5 0.5 {}
T {typed out by cells/cellgen.py from cells/srlatch.cell} 0 -180 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -200 20 0 0 {name=p1 lab=VSSA}
C {ipin.sym} -200 40 0 0 {name=p2 lab=S}
C {ipin.sym} -200 60 0 0 {name=p3 lab=R}
C {opin.sym} -200 80 0 0 {name=p4 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNS model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 0 {name=l0 lab=SI}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=S}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=VSSA}
C {lab_pin.sym} 220 0 0 0 {name=l3 lab=VSSA}
T {input inverter: the latch outputs see the same load whatever the stored state, which would otherwise favour the last decision} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPS model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 30 0 0 {name=l4 lab=SI}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=S}
C {lab_pin.sym} 620 -30 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} 620 0 0 0 {name=l7 lab=VDDA}
T {input inverter} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNR model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -30 0 0 {name=l8 lab=RI}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=R}
C {lab_pin.sym} 1020 30 0 0 {name=l10 lab=VSSA}
C {lab_pin.sym} 1020 0 0 0 {name=l11 lab=VSSA}
T {input inverter, other side} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPR model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 30 0 0 {name=l12 lab=RI}
C {lab_pin.sym} 1380 0 0 0 {name=l13 lab=R}
C {lab_pin.sym} 1420 -30 0 0 {name=l14 lab=VDDA}
C {lab_pin.sym} 1420 0 0 0 {name=l15 lab=VDDA}
T {input inverter, other side} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -30 0 0 {name=l16 lab=QI}
C {lab_pin.sym} 1780 0 0 0 {name=l17 lab=RI}
C {lab_pin.sym} 1820 30 0 0 {name=l18 lab=VSSA}
C {lab_pin.sym} 1820 0 0 0 {name=l19 lab=VSSA}
T {NOR1, RI high clears} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 -30 0 0 {name=l20 lab=QI}
C {lab_pin.sym} 2180 0 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 2220 30 0 0 {name=l22 lab=VSSA}
C {lab_pin.sym} 2220 0 0 0 {name=l23 lab=VSSA}
T {NOR1} 2260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 230 0 0 {name=l24 lab=P1}
C {lab_pin.sym} 180 200 0 0 {name=l25 lab=RI}
C {lab_pin.sym} 220 170 0 0 {name=l26 lab=VDDA}
C {lab_pin.sym} 220 200 0 0 {name=l27 lab=VDDA}
T {NOR1 stack, twice the NMOS for the series pair} 260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 230 0 0 {name=l28 lab=QI}
C {lab_pin.sym} 580 200 0 0 {name=l29 lab=QB}
C {lab_pin.sym} 620 170 0 0 {name=l30 lab=P1}
C {lab_pin.sym} 620 200 0 0 {name=l31 lab=VDDA}
T {NOR1 stack} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 170 0 0 {name=l32 lab=QB}
C {lab_pin.sym} 980 200 0 0 {name=l33 lab=SI}
C {lab_pin.sym} 1020 230 0 0 {name=l34 lab=VSSA}
C {lab_pin.sym} 1020 200 0 0 {name=l35 lab=VSSA}
T {NOR2, SI high sets} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 170 0 0 {name=l36 lab=QB}
C {lab_pin.sym} 1380 200 0 0 {name=l37 lab=QI}
C {lab_pin.sym} 1420 230 0 0 {name=l38 lab=VSSA}
C {lab_pin.sym} 1420 200 0 0 {name=l39 lab=VSSA}
T {NOR2} 1460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MP3 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 230 0 0 {name=l40 lab=P2}
C {lab_pin.sym} 1780 200 0 0 {name=l41 lab=SI}
C {lab_pin.sym} 1820 170 0 0 {name=l42 lab=VDDA}
C {lab_pin.sym} 1820 200 0 0 {name=l43 lab=VDDA}
T {NOR2 stack} 1860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MP4 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 230 0 0 {name=l44 lab=QB}
C {lab_pin.sym} 2180 200 0 0 {name=l45 lab=QI}
C {lab_pin.sym} 2220 170 0 0 {name=l46 lab=P2}
C {lab_pin.sym} 2220 200 0 0 {name=l47 lab=VDDA}
T {NOR2 stack} 2260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MN5 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 370 0 0 {name=l48 lab=DB}
C {lab_pin.sym} 180 400 0 0 {name=l49 lab=QI}
C {lab_pin.sym} 220 430 0 0 {name=l50 lab=VSSA}
C {lab_pin.sym} 220 400 0 0 {name=l51 lab=VSSA}
T {buffer first stage, light on QI} 260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MP5 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 430 0 0 {name=l52 lab=DB}
C {lab_pin.sym} 580 400 0 0 {name=l53 lab=QI}
C {lab_pin.sym} 620 370 0 0 {name=l54 lab=VDDA}
C {lab_pin.sym} 620 400 0 0 {name=l55 lab=VDDA}
T {buffer first stage} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MN6 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 370 0 0 {name=l56 lab=Q}
C {lab_pin.sym} 980 400 0 0 {name=l57 lab=DB}
C {lab_pin.sym} 1020 430 0 0 {name=l58 lab=VSSA}
C {lab_pin.sym} 1020 400 0 0 {name=l59 lab=VSSA}
T {D driver for the logic input and its route} 1060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MP6 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 430 0 0 {name=l60 lab=Q}
C {lab_pin.sym} 1380 400 0 0 {name=l61 lab=DB}
C {lab_pin.sym} 1420 370 0 0 {name=l62 lab=VDDA}
C {lab_pin.sym} 1420 400 0 0 {name=l63 lab=VDDA}
T {D driver} 1460 440 0 0 0.2 0.2 {}
C {capa.sym} 1800 400 0 0 {name=cw_Q value=10f m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l64 lab=Q}
C {lab_pin.sym} 1800 430 0 0 {name=l65 lab=VSSA}
T {D route to the logic} 1860 440 0 0 0.2 0.2 {}
