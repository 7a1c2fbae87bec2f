v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 0 -120 -30 {}
N 120 0 120 -30 {}
N -120 130 -160 130 {}
N 120 130 150 130 {}
N -120 30 -120 65 {}
N -120 65 -120 100 {}
N 120 30 120 45 {}
N 120 45 120 65 {}
N 120 65 120 100 {}
N -80 0 -50 0 {}
N -50 0 -50 45 {}
N -50 45 -50 130 {}
N -50 130 -80 130 {}
N 80 0 50 0 {}
N 50 0 50 85 {}
N 50 85 50 130 {}
N 50 130 80 130 {}
N -50 45 120 45 {}
N -120 85 50 85 {}
N -120 260 -90 260 {}
N 120 260 80 260 {}
N -120 160 -120 195 {}
N -120 195 -120 230 {}
N 120 160 120 195 {}
N 120 195 120 230 {}
N -120 290 -120 320 {}
N -120 320 0 320 {}
N 0 320 120 320 {}
N 120 320 120 290 {}
N 0 390 0 420 {}
N 0 320 0 360 {}
N -400 260 -160 260 {}
N -400 460 200 460 {}
N 200 460 200 260 {}
N 200 260 160 260 {}
N -400 390 -40 390 {}
N -340 0 -340 -30 {}
N -340 140 -340 110 {}
N 340 0 340 -30 {}
N 340 140 340 110 {}
N -380 0 -420 0 {}
N -380 140 -420 140 {}
N 380 0 420 0 {}
N 380 140 420 140 {}
N -340 30 -340 65 {}
N -340 65 -120 65 {}
N -340 170 -340 195 {}
N -340 195 -120 195 {}
N 340 30 340 65 {}
N 340 65 120 65 {}
N 340 170 340 195 {}
N 340 195 120 195 {}
N -340 65 -540 65 {}
N -540 65 -660 65 {}
N 340 65 540 65 {}
N 540 65 660 65 {}
N -600 -200 -540 -200 {}
N -600 -120 -540 -120 {}
C {iopin.sym} -600 -200 0 1 {name=p0 lab=VDDA}
C {iopin.sym} -600 -120 0 1 {name=p1 lab=VSSA}
C {ipin.sym} -400 260 0 0 {name=p2 lab=INP}
C {ipin.sym} -400 460 0 0 {name=p3 lab=INN}
C {ipin.sym} -400 390 0 0 {name=p4 lab=LCK}
C {opin.sym} 660 65 0 0 {name=p5 lab=QP}
C {opin.sym} -660 65 0 1 {name=p6 lab=QN}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 390 0 0 {name=M0 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 260 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=2.18u pd=2.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 260 0 1 {name=M2 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=2.18u pd=2.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 130 0 1 {name=M3 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 130 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 1 {name=M5 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 0 0 0 {name=M7 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 1 {name=M8 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 140 0 0 {name=M9 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 140 0 1 {name=M10 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {vdd.sym} -120 -30 0 0 {name=l1 lab=VDDA global=false}
C {vdd.sym} 120 -30 0 0 {name=l2 lab=VDDA global=false}
C {gnd.sym} -160 130 0 0 {name=l3 lab=VSSA global=false}
C {gnd.sym} 150 130 0 0 {name=l4 lab=VSSA global=false}
C {gnd.sym} -90 260 0 0 {name=l5 lab=VSSA global=false}
C {gnd.sym} 80 260 0 0 {name=l6 lab=VSSA global=false}
C {gnd.sym} 0 420 0 0 {name=l7 lab=VSSA global=false}
C {lab_wire.sym} -60 320 0 0 {name=l8 lab=TAIL}
C {lab_wire.sym} -120 175 0 0 {name=l9 lab=XN}
C {lab_wire.sym} 120 175 0 1 {name=l10 lab=XP}
C {vdd.sym} -340 -30 0 0 {name=l11 lab=VDDA global=false}
C {vdd.sym} -340 110 0 0 {name=l12 lab=VDDA global=false}
C {vdd.sym} 340 -30 0 0 {name=l13 lab=VDDA global=false}
C {vdd.sym} 340 110 0 0 {name=l14 lab=VDDA global=false}
C {lab_pin.sym} -420 0 0 0 {name=l15 lab=LCK}
C {lab_pin.sym} -420 140 0 0 {name=l16 lab=LCK}
C {lab_pin.sym} 420 0 0 1 {name=l17 lab=LCK}
C {lab_pin.sym} 420 140 0 1 {name=l18 lab=LCK}
C {lab_wire.sym} -200 65 0 0 {name=l21 lab=QN}
C {lab_wire.sym} 200 65 0 1 {name=l22 lab=QP}
C {vdd.sym} -540 -200 0 0 {name=l23 lab=VDDA global=false}
C {gnd.sym} -540 -120 0 0 {name=l24 lab=VSSA global=false}
T {M5 2u/0.13u
cross-coupled PMOS} -128 -28 0 1 0.2 0.2 {}
T {M3 2u/0.13u
cross-coupled NMOS} -128 80 0 1 0.2 0.2 {}
T {M6 2u/0.13u
cross-coupled PMOS} 128 -28 0 0 0.2 0.2 {}
T {M4 2u/0.13u
cross-coupled NMOS} 128 80 0 0 0.2 0.2 {}
T {M1 1.5u/0.13u
input pair, small so the
kick on the 6 kohm preamp
outputs stays under the signal} -168 275 0 1 0.2 0.2 {}
T {M2 1.5u/0.13u
input pair} 210 232 0 0 0.2 0.2 {}
T {M0 2u/0.13u
clocked tail} 8 362 0 0 0.2 0.2 {}
T {M7 1u/0.13u
output reset} -388 16 0 1 0.2 0.2 {}
T {M9 1u/0.13u
inner reset, clears the
memory of the last decision} -388 156 0 1 0.2 0.2 {}
T {M8 1u/0.13u
output reset} 388 16 0 0 0.2 0.2 {}
T {M10 1u/0.13u
inner reset} 388 156 0 0 0.2 0.2 {}
T {strongarm: StrongARM latch, NMOS input pair} -740 -340 0 0 0.4 0.4 {}
T {drawn by hand} -740 -300 0 0 0.25 0.25 {}
