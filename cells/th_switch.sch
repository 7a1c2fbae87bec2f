v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {th_switch: bootstrapped NMOS sampling switch with its hold capacitor} 0 -220 0 0 0.5 0.5 {}
T {typed out by cells/cellgen.py from cells/th_switch.cell} 0 -180 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -200 20 0 0 {name=p1 lab=VSSA}
C {ipin.sym} -200 40 0 0 {name=p2 lab=VIN}
C {opin.sym} -200 60 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -200 80 0 0 {name=p4 lab=CKS}
C {ipin.sym} -200 100 0 0 {name=p5 lab=CKSB}
T {isolated p-wells} -200 160 0 0 0.25 0.25 {}
T {The boosted gate reaches about 2 V at ff_cold, so every device it drives sits in an isolated} -200 180 0 0 0.25 0.25 {}
T {p-well whose body follows its source, and no gate or drain sees more than 1.5 V to its body.} -200 200 0 0 0.25 0.25 {}
T {MBI and MGB share BOT} -200 220 0 0 0.25 0.25 {}
T {is at 0.55 to 0.85 V and would forward-bias their source junctions.} -200 240 0 0 0.25 0.25 {}
T {sampling switch and hold capacitor} -200 260 0 0 0.25 0.25 {}
T {boost capacitor} -200 280 0 0 0.25 0.25 {}
T {hold: charge the boost capacitor} -200 300 0 0 0.25 0.25 {}
T {track: stack the capacitor on the input} -200 320 0 0 0.25 0.25 {}
T {At the track edge the gate charges through CB before MBI has turned on, so BOT (and GP with} -200 340 0 0 0.25 0.25 {}
T {it) is pulled below ground, by 0.25 V without CBN and 0.1 V with it. MGC takes the rest of} -200 360 0 0 0.25 0.25 {}
T {that dip off MGP, which would otherwise see more than 1.5 V at ff_cold.} -200 380 0 0 0.25 0.25 {}
T {gate pull-down} -200 400 0 0 0.25 0.25 {}
T {MPC keeps its gate at VDDA, so the boosted gate (2.0 V at ff_cold with overrange) is shared} -200 420 0 0 0.25 0.25 {}
T {between two devices.} -200 440 0 0 0.25 0.25 {}
C {sg13g2_pr/isolbox.sym} 200 0 0 0 {name=IS model=isolbox spiceprefix=X w=7u l=6u}
C {lab_pin.sym} 200 -60 0 0 {name=l0 lab=VIN}
C {lab_pin.sym} 200 0 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 200 60 0 0 {name=l2 lab=VSSA}
T {MS alone, well on the input side} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 600 0 0 0 {name=IB model=isolbox spiceprefix=X w=6u l=5u}
C {lab_pin.sym} 600 -60 0 0 {name=l3 lab=BOT}
C {lab_pin.sym} 600 0 0 0 {name=l4 lab=VDDA}
C {lab_pin.sym} 600 60 0 0 {name=l5 lab=VSSA}
T {MBI and MGB, well on BOT} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1000 0 0 0 {name=IC model=isolbox spiceprefix=X w=5u l=4.5u}
C {lab_pin.sym} 1000 -60 0 0 {name=l6 lab=CAS}
C {lab_pin.sym} 1000 0 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 1000 60 0 0 {name=l8 lab=VSSA}
T {MPC, well on its own source} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MS model=sg13_lv_nmos spiceprefix=X w=12u l=0.13u ng=4 m=1 as=3.18p ad=2.28p ps=8.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=VOUT}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=BOOT}
C {lab_pin.sym} 1420 30 0 0 {name=l11 lab=VIN}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=VIN}
T {130 ohm at ss 1.08 V and 0.8 V in, kept small for pedestal and gate load} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CH model=cap_cmim spiceprefix=X w=8.2u l=8.2u m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 lab=VOUT}
C {lab_pin.sym} 1800 30 0 0 {name=l14 lab=VSSA}
T {100 fF hold capacitor} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CB model=cap_cmim spiceprefix=X w=16u l=16u m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l15 lab=TOP}
C {lab_pin.sym} 2200 30 0 0 {name=l16 lab=BOT}
T {380 fF, boost about 0.88 x VDDA against the gate load} 2260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MCH model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=3.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 230 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=BOOT}
C {lab_pin.sym} 220 170 0 0 {name=l19 lab=TOP}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=TOP}
T {refills CB to VDDA within the hold phase} 260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MBN model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=BOT}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=CKSB}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=VSSA}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=VSSA}
T {bottom plate to ground during hold} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MTB model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 230 0 0 {name=l25 lab=BOOT}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=GP}
C {lab_pin.sym} 1020 170 0 0 {name=l27 lab=TOP}
C {lab_pin.sym} 1020 200 0 0 {name=l28 lab=TOP}
T {connects CB to the switch gate, sets the turn-on time} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MBI model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 170 0 0 {name=l29 lab=VIN}
C {lab_pin.sym} 1380 200 0 0 {name=l30 lab=BOOT}
C {lab_pin.sym} 1420 230 0 0 {name=l31 lab=BOT}
C {lab_pin.sym} 1420 200 0 0 {name=l32 lab=BOT}
T {bottom plate follows the input} 1460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MGK model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 170 0 0 {name=l33 lab=GP}
C {lab_pin.sym} 1780 200 0 0 {name=l34 lab=CKS}
C {lab_pin.sym} 1820 230 0 0 {name=l35 lab=BOT}
C {lab_pin.sym} 1820 200 0 0 {name=l36 lab=VSSA}
T {starts MTB at the track edge} 1860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MGB model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 170 0 0 {name=l37 lab=GP}
C {lab_pin.sym} 2180 200 0 0 {name=l38 lab=BOOT}
C {lab_pin.sym} 2220 230 0 0 {name=l39 lab=BOT}
C {lab_pin.sym} 2220 200 0 0 {name=l40 lab=BOT}
T {holds MTB gate at the input once boosted} 2260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MGP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 430 0 0 {name=l41 lab=GPC}
C {lab_pin.sym} 180 400 0 0 {name=l42 lab=CKS}
C {lab_pin.sym} 220 370 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 220 400 0 0 {name=l44 lab=VDDA}
T {turns MTB off in hold} 260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MGC model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 430 0 0 {name=l45 lab=GP}
C {lab_pin.sym} 580 400 0 0 {name=l46 lab=VSSA}
C {lab_pin.sym} 620 370 0 0 {name=l47 lab=GPC}
C {lab_pin.sym} 620 400 0 0 {name=l48 lab=VDDA}
T {cascode of MGP} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CBN model=cap_cmim spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l49 lab=BOT}
C {lab_pin.sym} 1000 430 0 0 {name=l50 lab=VSSA}
T {150 fF on BOT} 1060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MPC model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 370 0 0 {name=l51 lab=BOOT}
C {lab_pin.sym} 1380 400 0 0 {name=l52 lab=VDDA}
C {lab_pin.sym} 1420 430 0 0 {name=l53 lab=CAS}
C {lab_pin.sym} 1420 400 0 0 {name=l54 lab=CAS}
T {cascode, limits MPD to VDDA - Vt} 1460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MPD model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 370 0 0 {name=l55 lab=CAS}
C {lab_pin.sym} 1780 400 0 0 {name=l56 lab=CKSB}
C {lab_pin.sym} 1820 430 0 0 {name=l57 lab=VSSA}
C {lab_pin.sym} 1820 400 0 0 {name=l58 lab=VSSA}
T {pulls the gate down at the sampling edge} 1860 440 0 0 0.2 0.2 {}
C {capa.sym} 2200 400 0 0 {name=cw_BOOT value=3f m=1}
C {lab_pin.sym} 2200 370 0 0 {name=l59 lab=BOOT}
C {lab_pin.sym} 2200 430 0 0 {name=l60 lab=VSSA}
T {estimated wire load} 2260 440 0 0 0.2 0.2 {}
C {capa.sym} 200 600 0 0 {name=cw_VOUT value=5f m=1}
C {lab_pin.sym} 200 570 0 0 {name=l61 lab=VOUT}
C {lab_pin.sym} 200 630 0 0 {name=l62 lab=VSSA}
T {estimated wire load} 260 640 0 0 0.2 0.2 {}
