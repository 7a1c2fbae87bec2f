v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -280 -300 -280 -330 {}
N -280 -150 -280 -120 {}
N -320 -300 -340 -300 {}
N -340 -300 -340 -225 {}
N -340 -225 -340 -150 {}
N -340 -150 -320 -150 {}
N -420 -225 -340 -225 {}
N -280 -270 -280 -225 {}
N -280 -225 -280 -180 {}
N -280 60 -280 30 {}
N -280 240 -280 270 {}
N -320 60 -340 60 {}
N -340 60 -340 150 {}
N -340 150 -340 240 {}
N -340 240 -320 240 {}
N -420 150 -340 150 {}
N -280 90 -280 150 {}
N -280 150 -280 210 {}
N -420 -560 -360 -560 {}
N -420 -480 -360 -480 {}
N -280 -225 -120 -225 {}
N -120 -225 -120 480 {}
N -120 480 480 480 {}
N 480 480 480 330 {}
N 480 330 500 330 {}
N -280 150 -40 150 {}
N -40 150 -40 330 {}
N -40 330 200 330 {}
N 120 0 120 -30 {}
N 120 150 120 180 {}
N 120 30 120 75 {}
N 120 75 120 120 {}
N 80 0 60 0 {}
N 60 0 60 75 {}
N 60 75 60 150 {}
N 60 150 80 150 {}
N 420 0 420 -30 {}
N 420 150 420 180 {}
N 420 30 420 75 {}
N 420 75 420 120 {}
N 380 0 360 0 {}
N 360 0 360 75 {}
N 360 75 360 150 {}
N 360 150 380 150 {}
N 120 75 240 75 {}
N 240 75 360 75 {}
N 240 300 240 75 {}
N 240 330 240 360 {}
N 540 330 540 360 {}
N 540 300 540 75 {}
N 420 75 540 75 {}
N 540 75 600 75 {}
N 600 75 660 75 {}
N 60 75 20 75 {}
N 20 75 20 -80 {}
N 20 -80 600 -80 {}
N 600 -80 600 75 {}
N 720 0 720 -30 {}
N 720 150 720 180 {}
N 720 30 720 75 {}
N 720 75 720 120 {}
N 680 0 660 0 {}
N 660 0 660 75 {}
N 660 75 660 150 {}
N 660 150 680 150 {}
N 720 75 900 75 {}
C {iopin.sym} -420 -560 0 1 {name=p0 lab=VDDA}
C {iopin.sym} -420 -480 0 1 {name=p1 lab=VSSA}
C {ipin.sym} -420 -225 0 0 {name=p2 lab=S}
C {ipin.sym} -420 150 0 0 {name=p3 lab=R}
C {opin.sym} 900 75 0 0 {name=p4 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -150 0 0 {name=MNS model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MPS model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 240 0 0 {name=MNR model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 60 0 0 {name=MPR model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MP3 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=MN3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP4 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MN4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 330 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 330 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP5 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=MN5 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {vdd.sym} -280 -330 0 0 {name=l1 lab=VDDA global=false}
C {vdd.sym} -280 30 0 0 {name=l2 lab=VDDA global=false}
C {vdd.sym} 120 -30 0 0 {name=l3 lab=VDDA global=false}
C {vdd.sym} 420 -30 0 0 {name=l4 lab=VDDA global=false}
C {vdd.sym} 720 -30 0 0 {name=l5 lab=VDDA global=false}
C {vdd.sym} -360 -560 0 0 {name=l6 lab=VDDA global=false}
C {gnd.sym} -280 -120 0 0 {name=l7 lab=VSSA global=false}
C {gnd.sym} -280 270 0 0 {name=l8 lab=VSSA global=false}
C {gnd.sym} 120 180 0 0 {name=l9 lab=VSSA global=false}
C {gnd.sym} 420 180 0 0 {name=l10 lab=VSSA global=false}
C {gnd.sym} 720 180 0 0 {name=l11 lab=VSSA global=false}
C {gnd.sym} 240 360 0 0 {name=l12 lab=VSSA global=false}
C {gnd.sym} 540 360 0 0 {name=l13 lab=VSSA global=false}
C {gnd.sym} -360 -480 0 0 {name=l14 lab=VSSA global=false}
C {lab_wire.sym} -200 -225 0 0 {name=l15 lab=SI}
C {lab_wire.sym} -200 150 0 0 {name=l16 lab=RI}
C {lab_wire.sym} 300 75 0 0 {name=l17 lab=QI}
C {lab_wire.sym} 480 75 0 0 {name=l18 lab=QB}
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
T {The input inverters give both StrongARM outputs the
same load whatever the stored state, which would
otherwise favour the last decision.} -440 -420 0 0 0.2 0.2 {}
T {MP3 0.5u/0.13u
weak keeper, MN1
pulls QI down past it} 128 -28 0 0 0.2 0.2 {}
T {MN3 0.5u/0.13u
keeper} 128 178 0 0 0.2 0.2 {}
T {MP4 2u/0.13u
raises QB and the D
driver gates on reset} 428 -28 0 0 0.2 0.2 {}
T {MN4 0.5u/0.13u
keeper} 428 178 0 0 0.2 0.2 {}
T {MN1 2u/0.13u
reset, overrides MP3} 248 358 0 0 0.2 0.2 {}
T {MN2 2u/0.13u
set, overrides MP4;
same size as MN1 so
SI and RI see one load} 548 358 0 0 0.2 0.2 {}
T {MP5 2u/0.13u
D driver} 728 -28 0 0 0.2 0.2 {}
T {MN5 1u/0.13u
D driver for the logic
input and its route} 728 178 0 0 0.2 0.2 {}
T {Set and reset are single NMOS pull-downs, so no node
of the latch floats between two off devices. D is taken
from QB, one stage after the set device and two after
the reset device.} 40 520 0 0 0.2 0.2 {}
T {srlatch: inverter-buffered SR latch holding the decision, and the D driver} -560 -700 0 0 0.4 0.4 {}
T {drawn by hand} -560 -660 0 0 0.25 0.25 {}
