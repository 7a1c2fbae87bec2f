v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm: StrongARM latch, NMOS input pair} 0 -220 0 0 0.5 0.5 {}
T {typed out by cells/cellgen.py from cells/strongarm.cell} 0 -180 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -200 20 0 0 {name=p1 lab=VSSA}
C {ipin.sym} -200 40 0 0 {name=p2 lab=INP}
C {ipin.sym} -200 60 0 0 {name=p3 lab=INN}
C {ipin.sym} -200 80 0 0 {name=p4 lab=LCK}
C {opin.sym} -200 100 0 0 {name=p5 lab=QP}
C {opin.sym} -200 120 0 0 {name=p6 lab=QN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M0 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 0 {name=l0 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=LCK}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=VSSA}
C {lab_pin.sym} 220 0 0 0 {name=l3 lab=VSSA}
T {clocked tail} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=2.18u pd=2.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 0 {name=l4 lab=XN}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 620 30 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=l7 lab=VSSA}
T {input pair, small so the kick on the 6 kohm preamp outputs stays under the signal} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=2.18u pd=2.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -30 0 0 {name=l8 lab=XP}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 1020 30 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 1020 0 0 0 {name=l11 lab=VSSA}
T {input pair} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -30 0 0 {name=l12 lab=QN}
C {lab_pin.sym} 1380 0 0 0 {name=l13 lab=QP}
C {lab_pin.sym} 1420 30 0 0 {name=l14 lab=XN}
C {lab_pin.sym} 1420 0 0 0 {name=l15 lab=VSSA}
T {cross-coupled NMOS} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -30 0 0 {name=l16 lab=QP}
C {lab_pin.sym} 1780 0 0 0 {name=l17 lab=QN}
C {lab_pin.sym} 1820 30 0 0 {name=l18 lab=XP}
C {lab_pin.sym} 1820 0 0 0 {name=l19 lab=VSSA}
T {cross-coupled NMOS} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M5 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 30 0 0 {name=l20 lab=QN}
C {lab_pin.sym} 2180 0 0 0 {name=l21 lab=QP}
C {lab_pin.sym} 2220 -30 0 0 {name=l22 lab=VDDA}
C {lab_pin.sym} 2220 0 0 0 {name=l23 lab=VDDA}
T {cross-coupled PMOS} 2260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 230 0 0 {name=l24 lab=QP}
C {lab_pin.sym} 180 200 0 0 {name=l25 lab=QN}
C {lab_pin.sym} 220 170 0 0 {name=l26 lab=VDDA}
C {lab_pin.sym} 220 200 0 0 {name=l27 lab=VDDA}
T {cross-coupled PMOS} 260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M7 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 230 0 0 {name=l28 lab=QN}
C {lab_pin.sym} 580 200 0 0 {name=l29 lab=LCK}
C {lab_pin.sym} 620 170 0 0 {name=l30 lab=VDDA}
C {lab_pin.sym} 620 200 0 0 {name=l31 lab=VDDA}
T {output reset} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M8 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 230 0 0 {name=l32 lab=QP}
C {lab_pin.sym} 980 200 0 0 {name=l33 lab=LCK}
C {lab_pin.sym} 1020 170 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} 1020 200 0 0 {name=l35 lab=VDDA}
T {output reset} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M9 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 230 0 0 {name=l36 lab=XN}
C {lab_pin.sym} 1380 200 0 0 {name=l37 lab=LCK}
C {lab_pin.sym} 1420 170 0 0 {name=l38 lab=VDDA}
C {lab_pin.sym} 1420 200 0 0 {name=l39 lab=VDDA}
T {inner reset, clears the memory of the last decision} 1460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M10 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 230 0 0 {name=l40 lab=XP}
C {lab_pin.sym} 1780 200 0 0 {name=l41 lab=LCK}
C {lab_pin.sym} 1820 170 0 0 {name=l42 lab=VDDA}
C {lab_pin.sym} 1820 200 0 0 {name=l43 lab=VDDA}
T {inner reset} 1860 240 0 0 0.2 0.2 {}
C {capa.sym} 2200 200 0 0 {name=cw_QP value=2f m=1}
C {lab_pin.sym} 2200 170 0 0 {name=l44 lab=QP}
C {lab_pin.sym} 2200 230 0 0 {name=l45 lab=VSSA}
T {route to srlatch} 2260 240 0 0 0.2 0.2 {}
C {capa.sym} 200 400 0 0 {name=cw_QN value=2f m=1}
C {lab_pin.sym} 200 370 0 0 {name=l46 lab=QN}
C {lab_pin.sym} 200 430 0 0 {name=l47 lab=VSSA}
T {route to srlatch} 260 440 0 0 0.2 0.2 {}
