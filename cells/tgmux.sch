v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 20 0 40 {}
N 0 120 0 100 {}
N -30 20 -60 20 {}
N -60 20 -60 70 {}
N -60 70 -60 120 {}
N -60 120 -30 120 {}
N 30 20 60 20 {}
N 60 20 60 70 {}
N 60 70 60 120 {}
N 60 120 30 120 {}
N -160 70 -60 70 {}
N 0 340 0 360 {}
N 0 440 0 420 {}
N -30 340 -60 340 {}
N -60 340 -60 390 {}
N -60 390 -60 440 {}
N -60 440 -30 440 {}
N 30 340 60 340 {}
N 60 340 60 390 {}
N 60 390 60 440 {}
N 60 440 30 440 {}
N -160 390 -60 390 {}
N 0 660 0 680 {}
N 0 760 0 740 {}
N -30 660 -60 660 {}
N -60 660 -60 710 {}
N -60 710 -60 760 {}
N -60 760 -30 760 {}
N 30 660 60 660 {}
N 60 660 60 710 {}
N 60 710 60 760 {}
N 60 760 30 760 {}
N -160 710 -60 710 {}
N 0 980 0 1000 {}
N 0 1080 0 1060 {}
N -30 980 -60 980 {}
N -60 980 -60 1030 {}
N -60 1030 -60 1080 {}
N -60 1080 -30 1080 {}
N 30 980 60 980 {}
N 60 980 60 1030 {}
N 60 1030 60 1080 {}
N 60 1080 30 1080 {}
N -160 1030 -60 1030 {}
N 60 120 60 340 {}
N 60 390 360 390 {}
N 360 390 480 390 {}
N 60 760 60 980 {}
N 60 710 360 710 {}
N 360 710 480 710 {}
N 0 -20 0 -40 {}
N 0 -40 -400 -40 {}
N 0 160 0 230 {}
N 0 230 0 300 {}
N 0 230 -250 230 {}
N 0 480 0 500 {}
N 0 500 -400 500 {}
N 0 620 0 600 {}
N 0 600 -250 600 {}
N 0 800 0 870 {}
N 0 870 0 940 {}
N 0 870 -400 870 {}
N 0 1120 0 1140 {}
N 0 1140 -250 1140 {}
N -400 -40 -400 380 {}
N -400 380 -400 500 {}
N -400 500 -400 870 {}
N -250 230 -250 600 {}
N -250 600 -250 1140 {}
N -560 300 -560 270 {}
N -560 460 -560 490 {}
N -600 300 -640 300 {}
N -640 300 -640 460 {}
N -640 460 -600 460 {}
N -560 330 -560 380 {}
N -560 380 -560 430 {}
N -560 380 -400 380 {}
N -640 460 -640 1140 {}
N -640 1140 -250 1140 {}
N -760 1140 -640 1140 {}
N -760 -160 -700 -160 {}
N -760 -80 -700 -80 {}
C {iopin.sym} -760 -160 0 1 {name=p0 lab=VDDA}
C {iopin.sym} -760 -80 0 1 {name=p1 lab=VSSA}
C {ipin.sym} -160 70 0 0 {name=p2 lab=INP}
C {ipin.sym} -160 1030 0 0 {name=p3 lab=INN}
C {ipin.sym} -160 390 0 0 {name=p4 lab=REFP}
C {ipin.sym} -160 710 0 0 {name=p5 lab=REFN}
C {ipin.sym} -760 1140 0 0 {name=p6 lab=TEST}
C {opin.sym} 480 390 0 0 {name=p7 lab=OUTP}
C {opin.sym} 480 710 0 0 {name=p8 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 3 1 {name=MNP model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 1 1 {name=MPP model=sg13_lv_pmos spiceprefix=X w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=10.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 3 1 {name=MNN model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 1 1 {name=MPN model=sg13_lv_pmos spiceprefix=X w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=10.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 3 1 {name=MRNP model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 1 1 {name=MRPP model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 3 1 {name=MRNN model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 1 1 {name=MRPN model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 460 0 0 {name=MIN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 300 0 0 {name=MIP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {gnd.sym} 0 40 0 0 {name=l1 lab=VSSA global=false}
C {vdd.sym} 0 100 0 0 {name=l2 lab=VDDA global=false}
C {gnd.sym} 0 360 0 0 {name=l3 lab=VSSA global=false}
C {vdd.sym} 0 420 0 0 {name=l4 lab=VDDA global=false}
C {gnd.sym} 0 680 0 0 {name=l5 lab=VSSA global=false}
C {vdd.sym} 0 740 0 0 {name=l6 lab=VDDA global=false}
C {gnd.sym} 0 1000 0 0 {name=l7 lab=VSSA global=false}
C {vdd.sym} 0 1060 0 0 {name=l8 lab=VDDA global=false}
C {lab_wire.sym} -120 230 0 1 {name=l11 lab=TEST}
C {lab_wire.sym} -320 -40 0 1 {name=l12 lab=TESTB}
C {vdd.sym} -560 270 0 0 {name=l13 lab=VDDA global=false}
C {gnd.sym} -560 490 0 0 {name=l14 lab=VSSA global=false}
C {vdd.sym} -700 -160 0 0 {name=l15 lab=VDDA global=false}
C {gnd.sym} -700 -80 0 0 {name=l16 lab=VSSA global=false}
T {MNP 8u/0.13u ng=2
signal gate. At 0.6 V and ss_cold
both halves are near threshold, and
this pole against the preamp gate
sets the track bandwidth} 80 -40 0 0 0.2 0.2 {}
T {MPP 16u/0.13u ng=4
signal gate, PMOS half} 80 110 0 0 0.2 0.2 {}
T {MRNP 1u/0.13u
test gate, static tap, small
to keep the hold node light} 80 280 0 0 0.2 0.2 {}
T {MRPP 2u/0.13u
test gate, PMOS half} 80 430 0 0 0.2 0.2 {}
T {MRNN 1u/0.13u
test gate, other side} 80 600 0 0 0.2 0.2 {}
T {MRPN 2u/0.13u
test gate, other side} 80 750 0 0 0.2 0.2 {}
T {MNN 8u/0.13u ng=2
signal gate, other side} 80 920 0 0 0.2 0.2 {}
T {MPN 16u/0.13u ng=4
signal gate, other side} 80 1070 0 0 0.2 0.2 {}
T {MIP 1u/0.13u
TEST inverter} -552 272 0 0 0.2 0.2 {}
T {MIN 0.5u/0.13u
TEST inverter} -552 432 0 0 0.2 0.2 {}
T {tgmux: held input or own taps to the preamp gates} -900 -300 0 0 0.4 0.4 {}
T {drawn by hand} -900 -260 0 0 0.25 0.25 {}
