v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 300 0 300 30 {}
N 260 0 240 0 {}
N 240 0 240 -100 {}
N 300 30 300 90 {}
N 300 90 300 120 {}
N 440 0 440 30 {}
N 440 30 440 90 {}
N 440 90 300 90 {}
N 440 -30 440 -100 {}
N 300 180 300 260 {}
N 140 260 200 260 {}
N 200 260 300 260 {}
N 300 260 520 260 {}
N 520 260 600 260 {}
N 600 260 780 260 {}
N 140 330 140 360 {}
N 140 300 140 260 {}
N -200 330 100 330 {}
N 300 330 300 300 {}
N 300 300 300 260 {}
N 520 260 520 320 {}
N 520 380 550 380 {}
N 600 -10 600 -40 {}
N 640 -10 680 -10 {}
N 600 80 570 80 {}
N 640 80 660 80 {}
N 600 20 600 50 {}
N 600 200 630 200 {}
N 560 200 520 200 {}
N 780 200 780 230 {}
N 600 110 600 140 {}
N 600 140 600 170 {}
N 780 170 780 140 {}
N 780 140 600 140 {}
N 600 140 520 140 {}
N 520 140 520 0 {}
N 520 0 480 0 {}
N 600 230 600 260 {}
N 780 230 780 260 {}
N 240 -100 440 -100 {}
N 440 -100 840 -100 {}
N 840 -100 1000 -100 {}
N 1000 -100 1100 -100 {}
N 1100 -100 1260 -100 {}
N 840 -100 840 200 {}
N 840 200 840 480 {}
N 840 480 360 480 {}
N 360 480 360 330 {}
N 360 330 340 330 {}
N 840 200 820 200 {}
N 1000 -100 1000 460 {}
N 1000 500 1000 530 {}
N 1000 530 950 530 {}
N -200 600 300 600 {}
N 300 600 500 600 {}
N 500 600 950 600 {}
N 950 600 950 530 {}
N 950 530 950 500 {}
N 950 500 970 500 {}
N 300 360 300 600 {}
N 500 600 500 640 {}
N 500 700 530 700 {}
N 1030 500 1100 500 {}
N 1100 500 1180 500 {}
N 1180 500 1300 500 {}
N 1260 100 1260 130 {}
N 1260 70 1260 -100 {}
N 1220 100 1200 100 {}
N 1260 220 1260 250 {}
N 1260 130 1260 160 {}
N 1260 160 1260 190 {}
N 1220 220 1180 220 {}
N 1260 160 1500 160 {}
N 1500 220 1530 220 {}
N -200 -160 -140 -160 {}
N -200 -80 -140 -80 {}
C {iopin.sym} -200 -160 0 1 {name=p0 lab=VDDA}
C {iopin.sym} -200 -80 0 1 {name=p1 lab=VSSA}
C {ipin.sym} -200 600 0 0 {name=p2 lab=VIN}
C {opin.sym} 1300 500 0 0 {name=p3 lab=VOUT}
C {ipin.sym} 520 200 0 0 {name=p4 lab=CKS}
C {ipin.sym} -200 330 0 0 {name=p5 lab=CKSB}
C {sg13g2_pr/isolbox.sym} 500 700 0 0 {name=IS model=isolbox spiceprefix=X w=7u l=6u hide_texts=true}
C {sg13g2_pr/isolbox.sym} 520 380 0 0 {name=IB model=isolbox spiceprefix=X w=6u l=5u hide_texts=true}
C {sg13g2_pr/isolbox.sym} 1500 220 0 0 {name=IC model=isolbox spiceprefix=X w=5u l=4.5u hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 1 0 {name=MS model=sg13_lv_nmos spiceprefix=X w=12u l=0.13u ng=4 m=1 as=3.18p ad=2.28p ps=8.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1100 530 0 0 {name=CH model=cap_cmim spiceprefix=X w=8.2u l=8.2u m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 300 150 0 0 {name=CB model=cap_cmim spiceprefix=X w=16u l=16u m=1 hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 2 1 {name=MCH model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=3.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 330 0 0 {name=MBN model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 2 0 {name=MTB model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 330 2 0 {name=MBI model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 200 0 0 {name=MGK model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 1 {name=MGB model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -10 0 1 {name=MGP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 80 0 1 {name=MGC model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 200 290 0 0 {name=CBN model=cap_cmim spiceprefix=X w=10u l=10u m=1 hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 100 0 0 {name=MPC model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 220 0 0 {name=MPD model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {capa.sym} 1100 -70 0 0 {name=cw_BOOT value=3f m=1 hide_texts=true}
C {capa.sym} 1180 530 0 0 {name=cw_VOUT value=5f m=1 hide_texts=true}
C {vdd.sym} 300 -30 0 0 {name=l1 lab=VDDA global=false}
C {lab_wire.sym} 380 90 0 0 {name=l2 lab=TOP}
C {gnd.sym} 140 360 0 0 {name=l3 lab=VSSA global=false}
C {gnd.sym} 200 320 0 0 {name=l4 lab=VSSA global=false}
C {vdd.sym} 550 380 0 0 {name=l5 lab=VDDA global=false}
C {gnd.sym} 520 440 0 0 {name=l6 lab=VSSA global=false}
C {lab_wire.sym} 250 260 0 0 {name=l7 lab=BOT}
C {vdd.sym} 600 -40 0 0 {name=l8 lab=VDDA global=false}
C {lab_pin.sym} 680 -10 0 1 {name=l9 lab=CKS}
C {vdd.sym} 570 80 0 0 {name=l10 lab=VDDA global=false}
C {gnd.sym} 660 80 0 0 {name=l11 lab=VSSA global=false}
C {lab_wire.sym} 600 35 0 0 {name=l12 lab=GPC}
C {gnd.sym} 630 200 0 0 {name=l13 lab=VSSA global=false}
C {lab_wire.sym} 560 140 0 0 {name=l14 lab=GP}
C {lab_wire.sym} 900 -100 0 1 {name=l15 lab=BOOT}
C {gnd.sym} 1100 -40 0 0 {name=l16 lab=VSSA global=false}
C {vdd.sym} 530 700 0 0 {name=l17 lab=VDDA global=false}
C {gnd.sym} 500 760 0 0 {name=l18 lab=VSSA global=false}
C {gnd.sym} 1100 560 0 0 {name=l19 lab=VSSA global=false}
C {gnd.sym} 1180 560 0 0 {name=l20 lab=VSSA global=false}
C {vdd.sym} 1200 100 0 0 {name=l21 lab=VDDA global=false}
C {gnd.sym} 1260 250 0 0 {name=l22 lab=VSSA global=false}
C {lab_pin.sym} 1180 220 0 0 {name=l23 lab=CKSB}
C {vdd.sym} 1530 220 0 0 {name=l24 lab=VDDA global=false}
C {gnd.sym} 1500 280 0 0 {name=l25 lab=VSSA global=false}
C {lab_wire.sym} 1290 160 0 1 {name=l26 lab=CAS}
C {vdd.sym} -140 -160 0 0 {name=l27 lab=VDDA global=false}
C {gnd.sym} -140 -80 0 0 {name=l28 lab=VSSA global=false}
T {MCH 2u/0.13u ng=2
refills CB to VDDA
within the hold phase} 230 -28 0 1 0.2 0.2 {}
T {CB cmim 16u/16u
380 fF, boost about 0.88 x VDDA
against the gate load} 284 140 0 1 0.2 0.2 {}
T {MTB 4u/0.13u ng=2
connects CB to the switch
gate, sets the turn-on time} 320 100 0 0 0.2 0.2 {}
T {MBN 2u/0.13u
bottom plate to ground
during hold} 92 370 0 1 0.2 0.2 {}
T {CBN cmim 10u/10u
150 fF on BOT} 150 215 0 0 0.2 0.2 {}
T {MBI 4u/0.13u ng=2
bottom plate follows
the input} 370 400 0 0 0.2 0.2 {}
T {IB isolbox 6u/5u
MBI and MGB} 536 410 0 0 0.2 0.2 {}
T {MGP 1u/0.13u
turns MTB off in hold} 668 -70 0 0 0.2 0.2 {}
T {MGC 1u/0.13u
cascode of MGP} 688 52 0 0 0.2 0.2 {}
T {MGK 1u/0.13u
starts MTB at the
track edge} 650 150 0 0 0.2 0.2 {}
T {MGB 1u/0.13u
holds MTB gate at the
input once boosted} 860 230 0 0 0.2 0.2 {}
T {At the track edge the gate charges through CB before
MBI has turned on, so BOT (and GP with it) is pulled
below ground, by 0.25 V without CBN and 0.1 V with it.
MGC takes the rest of that dip off MGP, which would
otherwise see more than 1.5 V at ff_cold.} 560 -300 0 0 0.2 0.2 {}
T {cw_BOOT 3f
estimated wire load} 1116 -80 0 0 0.2 0.2 {}
T {MS 12u/0.13u ng=4
130 ohm at ss 1.08 V and 0.8 V in,
kept small for pedestal and gate load} 1010 400 0 0 0.2 0.2 {}
T {IS isolbox 7u/6u
MS alone, well on
the input side} 484 660 0 1 0.2 0.2 {}
T {CH cmim 8.2u/8.2u
100 fF hold
capacitor} 1084 570 0 1 0.2 0.2 {}
T {cw_VOUT 5f
estimated
wire load} 1196 520 0 0 0.2 0.2 {}
T {MPC 4u/0.13u ng=2
cascode, limits MPD
to VDDA - Vt} 1330 72 0 0 0.2 0.2 {}
T {MPD 4u/0.13u ng=2
pulls the gate down
at the sampling edge} 1330 210 0 0 0.2 0.2 {}
T {IC isolbox 5u/4.5u
MPC, well on
its own source} 1550 220 0 0 0.2 0.2 {}
T {MPC keeps its gate at VDDA, so the boosted gate
(2.0 V at ff_cold with overrange) is shared
between two devices.} 1180 -300 0 0 0.2 0.2 {}
T {The boosted gate reaches about 2 V at ff_cold, so every device it drives sits in an isolated p-well
whose body follows its source, and no gate or drain sees more than 1.5 V to its body. MBI and MGB
share BOT. MS cannot join them, because BOT sits at 0 V in hold while the input is at 0.55 to 0.85 V
and would forward-bias their source junctions.} -200 820 0 0 0.2 0.2 {}
T {th_switch: bootstrapped NMOS sampling switch with its hold capacitor} -340 -420 0 0 0.4 0.4 {}
T {drawn by hand} -340 -380 0 0 0.25 0.25 {}
