v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 0 20 -30 {}
N 20 160 20 190 {}
N -20 0 -60 0 {}
N -60 0 -60 80 {}
N -60 80 -60 160 {}
N -60 160 -20 160 {}
N 20 30 20 80 {}
N 20 80 20 130 {}
N -200 80 -60 80 {}
N 350 80 440 80 {}
N 20 80 200 80 {}
N 200 80 290 80 {}
N 680 0 680 -30 {}
N 680 160 680 190 {}
N 640 0 600 0 {}
N 600 0 600 80 {}
N 600 80 600 160 {}
N 600 160 640 160 {}
N 680 30 680 80 {}
N 680 80 680 130 {}
N 440 80 520 80 {}
N 520 80 600 80 {}
N 1120 0 1120 -30 {}
N 1120 130 1150 130 {}
N 1120 300 1120 330 {}
N 1220 300 1220 330 {}
N 1120 30 1120 100 {}
N 1120 160 1120 240 {}
N 1120 240 1120 270 {}
N 1220 270 1220 240 {}
N 1220 240 1120 240 {}
N 1160 0 1200 0 {}
N 1260 300 1300 300 {}
N 1080 130 1060 130 {}
N 1060 130 1060 210 {}
N 1060 210 1060 300 {}
N 1060 300 1080 300 {}
N 680 80 920 80 {}
N 920 80 1020 80 {}
N 1020 80 1020 210 {}
N 1020 210 1060 210 {}
N 1580 160 1580 130 {}
N 1580 320 1580 350 {}
N 1540 160 1500 160 {}
N 1500 160 1500 240 {}
N 1500 240 1500 320 {}
N 1500 320 1540 320 {}
N 1580 190 1580 240 {}
N 1580 240 1580 290 {}
N 1220 240 1380 240 {}
N 1380 240 1440 240 {}
N 1440 240 1500 240 {}
N 1440 240 1440 480 {}
N 1440 480 1700 480 {}
N 1700 480 1900 480 {}
N 1580 240 1700 240 {}
N 1700 240 1900 240 {}
N 350 720 440 720 {}
N 200 80 200 720 {}
N 200 720 290 720 {}
N 700 640 700 610 {}
N 700 770 730 770 {}
N 700 940 700 970 {}
N 800 940 800 970 {}
N 700 670 700 740 {}
N 700 800 700 880 {}
N 700 880 700 910 {}
N 800 910 800 880 {}
N 800 880 700 880 {}
N 740 640 780 640 {}
N 840 940 880 940 {}
N 660 770 640 770 {}
N 640 770 640 850 {}
N 640 850 640 940 {}
N 640 940 660 940 {}
N 440 720 600 720 {}
N 600 720 600 850 {}
N 600 850 640 850 {}
N 1060 800 1060 770 {}
N 1060 960 1060 990 {}
N 1020 800 980 800 {}
N 980 800 980 880 {}
N 980 880 980 960 {}
N 980 960 1020 960 {}
N 1060 830 1060 880 {}
N 1060 880 1060 930 {}
N 800 880 880 880 {}
N 880 880 980 880 {}
N 1300 800 1300 770 {}
N 1300 960 1300 990 {}
N 1260 800 1220 800 {}
N 1220 800 1220 880 {}
N 1220 880 1220 960 {}
N 1220 960 1260 960 {}
N 1300 830 1300 880 {}
N 1300 880 1300 930 {}
N 1060 880 1220 880 {}
N 1300 880 1560 880 {}
N 1560 880 1760 880 {}
N -360 -160 -300 -160 {}
N -360 -80 -300 -80 {}
N 200 1260 290 1260 {}
N 350 1260 440 1260 {}
N 440 1260 560 1260 {}
N 560 1180 560 1260 {}
N 560 1260 560 1420 {}
N 560 1180 640 1180 {}
N 560 1420 640 1420 {}
N 680 1150 680 1180 {}
N 1020 1150 1020 1180 {}
N 960 1180 980 1180 {}
N 680 1210 680 1260 {}
N 680 1260 680 1290 {}
N 680 1260 1020 1260 {}
N 1020 1210 1020 1260 {}
N 1020 1260 1180 1260 {}
N 620 1320 640 1320 {}
N 680 1320 710 1320 {}
N 680 1350 680 1390 {}
N 680 1420 680 1450 {}
N 1180 1180 1180 1260 {}
N 1180 1260 1180 1340 {}
N 1180 1180 1220 1180 {}
N 1180 1340 1220 1340 {}
N 1260 1070 1260 1100 {}
N 1260 1100 1260 1150 {}
N 1260 1180 1290 1180 {}
N 1260 1340 1260 1370 {}
N 1260 1210 1260 1260 {}
N 1260 1260 1260 1310 {}
N 1260 1260 1460 1260 {}
N 1460 1260 1700 1260 {}
N 1700 1260 1900 1260 {}
C {iopin.sym} -360 -160 0 1 {name=p0 lab=VDDA}
C {iopin.sym} -360 -80 0 1 {name=p1 lab=VSSA}
C {ipin.sym} -200 80 0 0 {name=p2 lab=CLK}
C {opin.sym} 1900 480 0 0 {name=p3 lab=CKS}
C {opin.sym} 1900 240 0 0 {name=p4 lab=CKSB}
C {opin.sym} 1760 880 0 0 {name=p6 lab=LCK}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MI0N model=sg13_lv_nmos spiceprefix=X w=3u l=0.13u ng=2 m=1 as=1.02p ad=0.57p ps=4.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI0P model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.14p ps=7.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/rppd.sym} 320 80 3 0 {name=RT model=rppd spiceprefix=X w=0.5u l=9.5u b=0 m=1 body=VSSA hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 440 110 0 0 {name=CT model=cap_cmim spiceprefix=X w=6u l=6u m=1 hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 160 0 0 {name=MT1N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=MT1P model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 300 0 1 {name=MSA model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MSB model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 1 {name=MSC model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=6.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 130 0 0 {name=MSD model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=6.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 320 0 0 {name=MSN model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 160 0 0 {name=MSP model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/rppd.sym} 320 720 3 0 {name=RL model=rppd spiceprefix=X w=0.5u l=17u b=0 m=1 body=VSSA hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 440 750 0 0 {name=CL model=cap_cmim spiceprefix=X w=5u l=5u m=1 hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 940 0 0 {name=MLA model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 940 0 1 {name=MLB model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 640 0 1 {name=MLC model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 770 0 0 {name=MLD model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 960 0 0 {name=MLE model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MLF model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 960 0 0 {name=MLG model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 800 0 0 {name=MLH model=sg13_lv_pmos spiceprefix=X w=12u l=0.13u ng=4 m=1 as=3.18p ad=2.28p ps=8.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {capa.sym} 1700 510 0 0 {name=cw_CKS value=8f m=1 hide_texts=true}
C {capa.sym} 1700 270 0 0 {name=cw_CKSB value=8f m=1 hide_texts=true}
C {capa.sym} 1560 910 0 0 {name=cw_LCK value=20f m=1 hide_texts=true}
C {vdd.sym} 20 -30 0 0 {name=l1 lab=VDDA global=false}
C {gnd.sym} 20 190 0 0 {name=l2 lab=VSSA global=false}
C {gnd.sym} 440 140 0 0 {name=l3 lab=VSSA global=false}
C {lab_wire.sym} 170 80 0 0 {name=l4 lab=CLKB}
C {vdd.sym} 680 -30 0 0 {name=l5 lab=VDDA global=false}
C {gnd.sym} 680 190 0 0 {name=l6 lab=VSSA global=false}
C {lab_wire.sym} 510 80 0 0 {name=l7 lab=TD}
C {vdd.sym} 1120 -30 0 0 {name=l8 lab=VDDA global=false}
C {vdd.sym} 1150 130 0 0 {name=l9 lab=VDDA global=false}
C {gnd.sym} 1120 330 0 0 {name=l10 lab=VSSA global=false}
C {gnd.sym} 1220 330 0 0 {name=l11 lab=VSSA global=false}
C {lab_pin.sym} 1200 0 0 1 {name=l12 lab=CLK}
C {lab_pin.sym} 1300 300 0 1 {name=l13 lab=CLK}
C {lab_wire.sym} 1120 65 0 1 {name=l14 lab=SX}
C {lab_wire.sym} 900 80 0 0 {name=l15 lab=CLKD}
C {vdd.sym} 1580 130 0 0 {name=l16 lab=VDDA global=false}
C {gnd.sym} 1580 350 0 0 {name=l17 lab=VSSA global=false}
C {gnd.sym} 1700 540 0 0 {name=l18 lab=VSSA global=false}
C {gnd.sym} 1700 300 0 0 {name=l19 lab=VSSA global=false}
C {gnd.sym} 440 780 0 0 {name=l20 lab=VSSA global=false}
C {vdd.sym} 700 610 0 0 {name=l21 lab=VDDA global=false}
C {vdd.sym} 730 770 0 0 {name=l22 lab=VDDA global=false}
C {gnd.sym} 700 970 0 0 {name=l23 lab=VSSA global=false}
C {gnd.sym} 800 970 0 0 {name=l24 lab=VSSA global=false}
C {lab_pin.sym} 780 640 0 1 {name=l25 lab=CKS}
C {lab_pin.sym} 880 940 0 1 {name=l26 lab=CKS}
C {lab_wire.sym} 700 705 0 1 {name=l27 lab=LX}
C {lab_wire.sym} 540 720 0 0 {name=l28 lab=LD}
C {vdd.sym} 1060 770 0 0 {name=l29 lab=VDDA global=false}
C {gnd.sym} 1060 990 0 0 {name=l30 lab=VSSA global=false}
C {lab_wire.sym} 940 880 0 1 {name=l31 lab=LN}
C {vdd.sym} 1300 770 0 0 {name=l32 lab=VDDA global=false}
C {gnd.sym} 1300 990 0 0 {name=l33 lab=VSSA global=false}
C {lab_wire.sym} 1100 880 0 1 {name=l34 lab=LNB}
C {gnd.sym} 1560 940 0 0 {name=l35 lab=VSSA global=false}
C {vdd.sym} -300 -160 0 0 {name=l50 lab=VDDA global=false}
C {gnd.sym} -300 -80 0 0 {name=l51 lab=VSSA global=false}
C {sg13g2_pr/rppd.sym} 320 1260 3 0 {name=RE model=rppd spiceprefix=X w=0.5u l=6u b=0 m=1 body=VSSA hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 440 1290 0 0 {name=CE model=cap_cmim spiceprefix=X w=5u l=5u m=1 hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1180 0 0 {name=MEP2 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1180 0 0 {name=MEP1 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1320 0 0 {name=MEN1 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1420 0 0 {name=MEN2 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1180 0 0 {name=MEDP model=sg13_lv_pmos spiceprefix=X w=12u l=0.13u ng=2 m=1 as=4.08p ad=2.28p ps=13.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1340 0 0 {name=MEDN model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {capa.sym} 1700 1290 0 0 {name=cw_EQ value=20f m=1 hide_texts=true}
C {opin.sym} 1900 1260 0 0 {name=p5 lab=EQ}
C {lab_pin.sym} 200 1260 0 0 {name=l36 lab=CKSB}
C {gnd.sym} 440 1320 0 0 {name=l37 lab=VSSA global=false}
C {lab_wire.sym} 500 1260 0 0 {name=l38 lab=ED}
C {vdd.sym} 680 1150 0 0 {name=l39 lab=VDDA global=false}
C {vdd.sym} 1020 1150 0 0 {name=l40 lab=VDDA global=false}
C {lab_pin.sym} 960 1180 0 0 {name=l41 lab=CKS}
C {lab_wire.sym} 850 1260 0 0 {name=l42 lab=EXB}
C {lab_pin.sym} 620 1320 0 0 {name=l43 lab=CKS}
C {gnd.sym} 710 1320 0 0 {name=l44 lab=VSSA global=false}
C {lab_wire.sym} 680 1370 0 1 {name=l45 lab=EX}
C {gnd.sym} 680 1450 0 0 {name=l46 lab=VSSA global=false}
C {vdd.sym} 1260 1070 0 0 {name=l47 lab=VDDA global=false}
C {vdd.sym} 1290 1180 0 0 {name=l52 lab=VDDA global=false}
C {gnd.sym} 1260 1370 0 0 {name=l53 lab=VSSA global=false}
C {gnd.sym} 1700 1320 0 0 {name=l56 lab=VSSA global=false}
T {MI0P 6u/0.13u ng=2
matches MI0N} 28 -28 0 0 0.2 0.2 {}
T {MI0N 3u/0.13u ng=2
feeds two RC lines} 28 132 0 0 0.2 0.2 {}
T {RT rppd 0.5u/9.5u
5 kohm, track starts 0.45 ns
after CLK falls at tt} 280 20 0 0 0.2 0.2 {}
T {CT cmim 6u/6u
54 fF} 456 100 0 0 0.2 0.2 {}
T {MT1P 4u/0.13u ng=2
balanced with MT1N to hold
the threshold at mid-supply} 688 -28 0 0 0.2 0.2 {}
T {MT1N 2u/0.13u
reads the RC node
near VDDA/2} 688 132 0 0 0.2 0.2 {}
T {Each delay is an rppd line into a cap_cmim, read by a balanced inverter or gate.
The RC moves about 20% over corners and a gate chain more than twice that.
A skewed reader would also add the shift of Vt against VDDA, which is large at ss_cold.} -200 -220 0 0 0.2 0.2 {}
T {MSC 8u/0.13u ng=4
series pull-up,
early input} 1188 -60 0 0 0.2 0.2 {}
T {MSD 8u/0.13u ng=4
series pull-up, late input
next to the output} 1190 102 0 0 0.2 0.2 {}
T {MSB 1u/0.13u
holds CKS low
until track} 1072 340 0 1 0.2 0.2 {}
T {MSA 4u/0.13u ng=2
sampling edge} 1268 340 0 0 0.2 0.2 {}
T {MSP 4u/0.13u ng=2
drives both
switches} 1588 132 0 0 0.2 0.2 {}
T {MSN 2u/0.13u
drives both
switches} 1588 292 0 0 0.2 0.2 {}
T {cw_CKS 8f
estimated wire load} 1716 500 0 0 0.2 0.2 {}
T {cw_CKSB 8f
estimated wire load} 1716 260 0 0 0.2 0.2 {}
T {CLK drives the NOR directly, so the sampling edge
passes one gate to CKS and two to CKSB.} 1100 -220 0 0 0.2 0.2 {}
T {RL rppd 0.5u/17u
8.9 kohm, LCK 0.55 ns after CLK
at tt and 0.82 ns at ss_cold
(track bench, CI run of 5fd96d7)} 280 660 0 0 0.2 0.2 {}
T {CL cmim 5u/5u
38 fF, plus the
NOR gates} 456 740 0 0 0.2 0.2 {}
T {MLC 4u/0.13u ng=2
series pull-up into
one inverter} 768 580 0 0 0.2 0.2 {}
T {MLD 4u/0.13u ng=2
series pull-up, late input
next to the output} 770 742 0 0 0.2 0.2 {}
T {MLA 1u/0.13u
holds LN low
in track} 652 980 0 1 0.2 0.2 {}
T {MLB 1u/0.13u
drops LN with
the start of track} 848 980 0 0 0.2 0.2 {}
T {MLF 2u/0.13u
first buffer} 1068 772 0 0 0.2 0.2 {}
T {MLE 1u/0.13u
first buffer} 1068 932 0 0 0.2 0.2 {}
T {MLH 12u/0.13u ng=4
LCK driver, strong pull-up
for the rising edge} 1308 772 0 0 0.2 0.2 {}
T {MLG 4u/0.13u ng=2
LCK driver, seven StrongARM
clocks and wire, about 130 fF} 1308 932 0 0 0.2 0.2 {}
T {cw_LCK 20f
estimated wire load
along seven slices} 1576 900 0 0 0.2 0.2 {}
T {The NOR reads the RC node itself, so only one gate adds to the LCK delay and its
spread over corners. Its output still follows the slow RC ramp, so two inverters
square the edge: the StrongARM tail turns on over the whole rise, and a 500 ps
rise at ss_cold cost 0.2 ns of decision time.} 320 480 0 0 0.2 0.2 {}
T {RE rppd 0.5u/6u
about 3.1 kohm with CE,
sets most of the EQ width} 280 1200 0 0 0.2 0.2 {}
T {CE cmim 5u/5u
38 fF} 456 1280 0 0 0.2 0.2 {}
T {MEP2 4u/0.13u ng=2
ends the pulse: wide, so EXB
rises quickly as ED falls} 708 1115 0 0 0.2 0.2 {}
T {MEP1 2u/0.13u
holds EXB high in hold} 1048 1115 0 0 0.2 0.2 {}
T {MEN1 4u/0.13u ng=2
starts the pulse with CKS} 740 1285 0 0 0.2 0.2 {}
T {MEN2 4u/0.13u ng=2
as wide as MEN1, for a
NAND threshold near VDDA/2} 708 1400 0 0 0.2 0.2 {}
T {MEDP 12u/0.13u ng=2
EQ driver: seven EQ inverters
and wire, about 65 fF} 1310 1150 0 0 0.2 0.2 {}
T {MEDN 4u/0.13u ng=2
ends the pulse in track} 1288 1400 0 0 0.2 0.2 {}
T {cw_EQ 20f
estimated wire load
along seven slices} 1716 1280 0 0 0.2 0.2 {}
T {EQ rises with CKS and falls when ED, the RC copy of CKSB, falls through the NAND.
Both edges pass the same NAND and driver, so the pulse is as wide as the CKSB
inverter plus the RC and reaches the rail at every corner. A NOR driving EQ
straight from CKSB peaked at 0.53 V at ss with bcs passives. When the track phase
is shorter than the pulse, CKS falling at the sampling edge ends it through the NAND.
A series PMOS on CLK above MEDP ended it sooner, but its floating source was kicked
to 1.56 V at ff_cold, over the 1.5 V rule.} 320 1500 0 0 0.2 0.2 {}
T {clkgen: switch phases, preamp equaliser and latch clock from CLK} -500 -380 0 0 0.4 0.4 {}
T {drawn by hand} -500 -340 0 0 0.25 0.25 {}
