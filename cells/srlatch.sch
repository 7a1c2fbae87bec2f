v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 0 20 -30 {}
N 20 130 -10 130 {}
N 20 30 20 100 {}
N 20 300 20 330 {}
N 120 300 120 330 {}
N 20 160 20 240 {}
N 20 240 20 270 {}
N 120 270 120 240 {}
N 120 240 20 240 {}
N -20 0 -60 0 {}
N -60 0 -60 150 {}
N -60 150 -60 300 {}
N -60 300 -20 300 {}
N 60 130 200 130 {}
N 200 130 200 210 {}
N 200 210 200 300 {}
N 200 300 160 300 {}
N 620 0 620 -30 {}
N 620 130 650 130 {}
N 620 30 620 100 {}
N 620 300 620 330 {}
N 520 300 520 330 {}
N 620 160 620 210 {}
N 620 210 620 240 {}
N 620 240 620 270 {}
N 520 270 520 240 {}
N 520 240 620 240 {}
N 660 0 700 0 {}
N 700 0 700 300 {}
N 700 300 660 300 {}
N 580 130 440 130 {}
N 440 130 440 240 {}
N 440 240 440 300 {}
N 440 300 480 300 {}
N 120 240 440 240 {}
N 620 210 200 210 {}
N -280 -300 -280 -330 {}
N -280 -150 -280 -120 {}
N -320 -300 -340 -300 {}
N -340 -300 -340 -225 {}
N -340 -225 -340 -150 {}
N -340 -150 -320 -150 {}
N -420 -225 -340 -225 {}
N -280 -270 -280 -225 {}
N -280 -225 -280 -180 {}
N -280 -225 700 -225 {}
N 700 -225 700 0 {}
N -280 60 -280 30 {}
N -280 240 -280 270 {}
N -320 60 -340 60 {}
N -340 60 -340 150 {}
N -340 150 -340 240 {}
N -340 240 -320 240 {}
N -420 150 -340 150 {}
N -280 90 -280 150 {}
N -280 150 -280 210 {}
N -280 150 -60 150 {}
N 520 520 520 490 {}
N 520 680 520 710 {}
N 480 520 460 520 {}
N 460 520 460 600 {}
N 460 600 460 680 {}
N 460 680 480 680 {}
N 440 300 440 600 {}
N 440 600 460 600 {}
N 520 550 520 600 {}
N 520 600 520 650 {}
N 720 520 720 490 {}
N 720 680 720 710 {}
N 680 520 660 520 {}
N 660 520 660 600 {}
N 660 600 660 680 {}
N 660 680 680 680 {}
N 520 600 660 600 {}
N 720 550 720 600 {}
N 720 600 720 650 {}
N 720 600 840 600 {}
N 840 600 980 600 {}
N -420 -560 -360 -560 {}
N -420 -480 -360 -480 {}
C {iopin.sym} -420 -560 0 1 {name=p0 lab=VDDA}
C {iopin.sym} -420 -480 0 1 {name=p1 lab=VSSA}
C {ipin.sym} -420 -225 0 0 {name=p2 lab=S}
C {ipin.sym} -420 150 0 0 {name=p3 lab=R}
C {opin.sym} 980 600 0 0 {name=p4 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -150 0 0 {name=MNS model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MPS model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 240 0 0 {name=MNR model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 60 0 0 {name=MPR model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 300 0 1 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 130 0 1 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 300 0 1 {name=MN3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 1 {name=MP3 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 130 0 0 {name=MP4 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 680 0 0 {name=MN5 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 520 0 0 {name=MP5 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 680 0 0 {name=MN6 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 520 0 0 {name=MP6 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {vdd.sym} 20 -30 0 0 {name=l1 lab=VDDA global=false}
C {vdd.sym} -10 130 0 0 {name=l2 lab=VDDA global=false}
C {gnd.sym} 20 330 0 0 {name=l3 lab=VSSA global=false}
C {gnd.sym} 120 330 0 0 {name=l4 lab=VSSA global=false}
C {lab_wire.sym} 20 65 0 1 {name=l5 lab=P1}
C {vdd.sym} 620 -30 0 0 {name=l6 lab=VDDA global=false}
C {vdd.sym} 650 130 0 0 {name=l7 lab=VDDA global=false}
C {gnd.sym} 620 330 0 0 {name=l8 lab=VSSA global=false}
C {gnd.sym} 520 330 0 0 {name=l9 lab=VSSA global=false}
C {lab_wire.sym} 620 65 0 0 {name=l10 lab=P2}
C {lab_wire.sym} 90 240 0 1 {name=l11 lab=QI}
C {lab_wire.sym} 590 210 0 0 {name=l12 lab=QB}
C {vdd.sym} -280 -330 0 0 {name=l13 lab=VDDA global=false}
C {gnd.sym} -280 -120 0 0 {name=l14 lab=VSSA global=false}
C {lab_wire.sym} -200 -225 0 0 {name=l15 lab=SI}
C {vdd.sym} -280 30 0 0 {name=l16 lab=VDDA global=false}
C {gnd.sym} -280 270 0 0 {name=l17 lab=VSSA global=false}
C {lab_wire.sym} -150 150 0 0 {name=l18 lab=RI}
C {vdd.sym} 520 490 0 0 {name=l19 lab=VDDA global=false}
C {gnd.sym} 520 710 0 0 {name=l20 lab=VSSA global=false}
C {vdd.sym} 720 490 0 0 {name=l21 lab=VDDA global=false}
C {gnd.sym} 720 710 0 0 {name=l22 lab=VSSA global=false}
C {lab_wire.sym} 590 600 0 0 {name=l23 lab=DB}
C {vdd.sym} -360 -560 0 0 {name=l25 lab=VDDA global=false}
C {gnd.sym} -360 -480 0 0 {name=l26 lab=VSSA global=false}
T {MP1 2u/0.13u
NOR1 stack, twice the
NMOS for the series pair} 28 -28 0 0 0.2 0.2 {}
T {MP2 2u/0.13u
NOR1 stack} 68 86 0 0 0.2 0.2 {}
T {MN1 0.5u/0.13u
NOR1, RI high clears} -50 356 0 0 0.2 0.2 {}
T {MN2 0.5u/0.13u
NOR1} 156 356 0 0 0.2 0.2 {}
T {MP3 2u/0.13u
NOR2 stack} 612 -28 0 1 0.2 0.2 {}
T {MP4 2u/0.13u
NOR2 stack} 572 86 0 1 0.2 0.2 {}
T {MN3 0.5u/0.13u
NOR2, SI high sets} 690 356 0 1 0.2 0.2 {}
T {MN4 0.5u/0.13u
NOR2} 430 356 0 1 0.2 0.2 {}
T {MPS 1u/0.13u
input inverter} -272 -328 0 0 0.2 0.2 {}
T {MNS 0.5u/0.13u
input inverter} -272 -178 0 0 0.2 0.2 {}
T {MPR 1u/0.13u
input inverter,
other side} -272 32 0 0 0.2 0.2 {}
T {MNR 0.5u/0.13u
input inverter,
other side} -272 212 0 0 0.2 0.2 {}
T {The input inverters give both latch outputs the same
load whatever the stored state, which would otherwise
favour the last decision.} -440 -420 0 0 0.2 0.2 {}
T {MP5 1u/0.13u
buffer first stage} 528 492 0 0 0.2 0.2 {}
T {MN5 0.5u/0.13u
buffer first stage,
light on QI} 472 720 0 1 0.2 0.2 {}
T {MP6 2u/0.13u
D driver} 728 492 0 0 0.2 0.2 {}
T {MN6 1u/0.13u
D driver for the logic
input and its route} 728 736 0 0 0.2 0.2 {}
T {srlatch: buffered NOR SR latch holding the decision, and the D buffer} -560 -700 0 0 0.4 0.4 {}
T {drawn by hand} -560 -660 0 0 0.25 0.25 {}
