v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen: switch phases, preamp equaliser and latch clock from CLK} 0 -220 0 0 0.5 0.5 {}
T {typed out by cells/cellgen.py from cells/clkgen.cell} 0 -180 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -200 20 0 0 {name=p1 lab=VSSA}
C {ipin.sym} -200 40 0 0 {name=p2 lab=CLK}
C {opin.sym} -200 60 0 0 {name=p3 lab=CKS}
C {opin.sym} -200 80 0 0 {name=p4 lab=CKSB}
C {opin.sym} -200 100 0 0 {name=p5 lab=EQ}
C {opin.sym} -200 120 0 0 {name=p6 lab=LCK}
T {clock input} -200 180 0 0 0.25 0.25 {}
T {track delay} -200 200 0 0 0.25 0.25 {}
T {Each delay is an rppd line into a cap_cmim, read by a balanced inverter. The RC moves about 20%} -200 220 0 0 0.25 0.25 {}
T {over corners and a gate chain more than twice that. A skewed reader would also add the shift of} -200 240 0 0 0.25 0.25 {}
T {Vt against VDDA, which is large at ss_cold.} -200 260 0 0 0.25 0.25 {}
T {switch phases} -200 280 0 0 0.25 0.25 {}
T {CLK drives the NOR directly, so the sampling edge passes one gate to CKS and two to CKSB.} -200 300 0 0 0.25 0.25 {}
T {equaliser delay} -200 320 0 0 0.25 0.25 {}
T {EQ is timed from CKSB, not from CLK, because the gate delay to CKSB at ss_cold would eat} -200 340 0 0 0.25 0.25 {}
T {the whole pulse.} -200 360 0 0 0.25 0.25 {}
T {equaliser} -200 380 0 0 0.25 0.25 {}
T {latch clock} -200 400 0 0 0.25 0.25 {}
T {The NOR reads the RC node itself, so only one gate adds to the LCK delay and its spread over} -200 420 0 0 0.25 0.25 {}
T {corners. Its output still follows the slow RC ramp, so two inverters square the edge: the} -200 440 0 0 0.25 0.25 {}
T {StrongARM tail turns on over the whole rise, and a 500 ps rise at ss_cold cost 0.2 ns of} -200 460 0 0 0.25 0.25 {}
T {decision time.} -200 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MI0N model=sg13_lv_nmos spiceprefix=X w=3u l=0.13u ng=2 m=1 as=1.02p ad=0.57p ps=4.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 0 {name=l0 lab=CLKB}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=VSSA}
C {lab_pin.sym} 220 0 0 0 {name=l3 lab=VSSA}
T {feeds two RC lines} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MI0P model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.14p ps=7.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 30 0 0 {name=l4 lab=CLKB}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 620 -30 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} 620 0 0 0 {name=l7 lab=VDDA}
T {matches MI0N} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RT model=rppd spiceprefix=X w=0.5u l=9.5u b=0 m=1 body=VSSA}
C {lab_pin.sym} 1000 -30 0 0 {name=l8 lab=CLKB}
C {lab_pin.sym} 1000 30 0 0 {name=l9 lab=TD}
T {5 kohm, track starts 0.45 ns after CLK falls at tt} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CT model=cap_cmim spiceprefix=X w=6u l=6u m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l10 lab=TD}
C {lab_pin.sym} 1400 30 0 0 {name=l11 lab=VSSA}
T {54 fF} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MT1N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -30 0 0 {name=l12 lab=CLKD}
C {lab_pin.sym} 1780 0 0 0 {name=l13 lab=TD}
C {lab_pin.sym} 1820 30 0 0 {name=l14 lab=VSSA}
C {lab_pin.sym} 1820 0 0 0 {name=l15 lab=VSSA}
T {reads the RC node near VDDA/2} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MT1P model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 30 0 0 {name=l16 lab=CLKD}
C {lab_pin.sym} 2180 0 0 0 {name=l17 lab=TD}
C {lab_pin.sym} 2220 -30 0 0 {name=l18 lab=VDDA}
C {lab_pin.sym} 2220 0 0 0 {name=l19 lab=VDDA}
T {balanced with MT1N to hold the threshold at mid-supply} 2260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MSA model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 0 {name=l20 lab=CKS}
C {lab_pin.sym} 180 200 0 0 {name=l21 lab=CLK}
C {lab_pin.sym} 220 230 0 0 {name=l22 lab=VSSA}
C {lab_pin.sym} 220 200 0 0 {name=l23 lab=VSSA}
T {sampling edge} 260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MSB model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 170 0 0 {name=l24 lab=CKS}
C {lab_pin.sym} 580 200 0 0 {name=l25 lab=CLKD}
C {lab_pin.sym} 620 230 0 0 {name=l26 lab=VSSA}
C {lab_pin.sym} 620 200 0 0 {name=l27 lab=VSSA}
T {holds CKS low until track} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MSC model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=6.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 230 0 0 {name=l28 lab=SX}
C {lab_pin.sym} 980 200 0 0 {name=l29 lab=CLK}
C {lab_pin.sym} 1020 170 0 0 {name=l30 lab=VDDA}
C {lab_pin.sym} 1020 200 0 0 {name=l31 lab=VDDA}
T {series pull-up, early input} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MSD model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=6.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 230 0 0 {name=l32 lab=CKS}
C {lab_pin.sym} 1380 200 0 0 {name=l33 lab=CLKD}
C {lab_pin.sym} 1420 170 0 0 {name=l34 lab=SX}
C {lab_pin.sym} 1420 200 0 0 {name=l35 lab=VDDA}
T {series pull-up, late input next to the output} 1460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MSN model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 170 0 0 {name=l36 lab=CKSB}
C {lab_pin.sym} 1780 200 0 0 {name=l37 lab=CKS}
C {lab_pin.sym} 1820 230 0 0 {name=l38 lab=VSSA}
C {lab_pin.sym} 1820 200 0 0 {name=l39 lab=VSSA}
T {drives both switches} 1860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MSP model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 230 0 0 {name=l40 lab=CKSB}
C {lab_pin.sym} 2180 200 0 0 {name=l41 lab=CKS}
C {lab_pin.sym} 2220 170 0 0 {name=l42 lab=VDDA}
C {lab_pin.sym} 2220 200 0 0 {name=l43 lab=VDDA}
T {drives both switches} 2260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RE model=rppd spiceprefix=X w=0.5u l=5u b=0 m=1 body=VSSA}
C {lab_pin.sym} 200 370 0 0 {name=l44 lab=CKSB}
C {lab_pin.sym} 200 430 0 0 {name=l45 lab=ED}
T {2.7 kohm, EQ about 0.4 ns wide at tt} 260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CE model=cap_cmim spiceprefix=X w=6u l=6u m=1}
C {lab_pin.sym} 600 370 0 0 {name=l46 lab=ED}
C {lab_pin.sym} 600 430 0 0 {name=l47 lab=VSSA}
T {54 fF} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=ME1N model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 370 0 0 {name=l48 lab=CKSD}
C {lab_pin.sym} 980 400 0 0 {name=l49 lab=ED}
C {lab_pin.sym} 1020 430 0 0 {name=l50 lab=VSSA}
C {lab_pin.sym} 1020 400 0 0 {name=l51 lab=VSSA}
T {reads the RC node near VDDA/2} 1060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=ME1P model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 430 0 0 {name=l52 lab=CKSD}
C {lab_pin.sym} 1380 400 0 0 {name=l53 lab=ED}
C {lab_pin.sym} 1420 370 0 0 {name=l54 lab=VDDA}
C {lab_pin.sym} 1420 400 0 0 {name=l55 lab=VDDA}
T {balanced with ME1N} 1460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MEA model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 370 0 0 {name=l56 lab=EQ}
C {lab_pin.sym} 1780 400 0 0 {name=l57 lab=CKSB}
C {lab_pin.sym} 1820 430 0 0 {name=l58 lab=VSSA}
C {lab_pin.sym} 1820 400 0 0 {name=l59 lab=VSSA}
T {releases EQ at the sampling edge at the latest} 1860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MEB model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 370 0 0 {name=l60 lab=EQ}
C {lab_pin.sym} 2180 400 0 0 {name=l61 lab=CKSD}
C {lab_pin.sym} 2220 430 0 0 {name=l62 lab=VSSA}
C {lab_pin.sym} 2220 400 0 0 {name=l63 lab=VSSA}
T {ends the EQ pulse} 2260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MEC model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.14p ps=7.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 630 0 0 {name=l64 lab=EX}
C {lab_pin.sym} 180 600 0 0 {name=l65 lab=CKSB}
C {lab_pin.sym} 220 570 0 0 {name=l66 lab=VDDA}
C {lab_pin.sym} 220 600 0 0 {name=l67 lab=VDDA}
T {series pull-up for seven EQ inverters and wire, about 35 fF} 260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MED model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.14p ps=7.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 630 0 0 {name=l68 lab=EQ}
C {lab_pin.sym} 580 600 0 0 {name=l69 lab=CKSD}
C {lab_pin.sym} 620 570 0 0 {name=l70 lab=EX}
C {lab_pin.sym} 620 600 0 0 {name=l71 lab=VDDA}
T {series pull-up} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RL model=rppd spiceprefix=X w=0.5u l=17u b=0 m=1 body=VSSA}
C {lab_pin.sym} 1000 570 0 0 {name=l72 lab=CLKB}
C {lab_pin.sym} 1000 630 0 0 {name=l73 lab=LD}
T {8.9 kohm, LCK 0.6 ns after CLK at tt and 0.87 ns at ss_cold} 1060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=CL model=cap_cmim spiceprefix=X w=5u l=5u m=1}
C {lab_pin.sym} 1400 570 0 0 {name=l74 lab=LD}
C {lab_pin.sym} 1400 630 0 0 {name=l75 lab=VSSA}
T {38 fF, plus the NOR gates} 1460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MLA model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 570 0 0 {name=l76 lab=LN}
C {lab_pin.sym} 1780 600 0 0 {name=l77 lab=LD}
C {lab_pin.sym} 1820 630 0 0 {name=l78 lab=VSSA}
C {lab_pin.sym} 1820 600 0 0 {name=l79 lab=VSSA}
T {holds LN low in track} 1860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MLB model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 570 0 0 {name=l80 lab=LN}
C {lab_pin.sym} 2180 600 0 0 {name=l81 lab=CKS}
C {lab_pin.sym} 2220 630 0 0 {name=l82 lab=VSSA}
C {lab_pin.sym} 2220 600 0 0 {name=l83 lab=VSSA}
T {drops LN with the start of track} 2260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MLC model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 830 0 0 {name=l84 lab=LX}
C {lab_pin.sym} 180 800 0 0 {name=l85 lab=CKS}
C {lab_pin.sym} 220 770 0 0 {name=l86 lab=VDDA}
C {lab_pin.sym} 220 800 0 0 {name=l87 lab=VDDA}
T {series pull-up into one inverter} 260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MLD model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 830 0 0 {name=l88 lab=LN}
C {lab_pin.sym} 580 800 0 0 {name=l89 lab=LD}
C {lab_pin.sym} 620 770 0 0 {name=l90 lab=LX}
C {lab_pin.sym} 620 800 0 0 {name=l91 lab=VDDA}
T {series pull-up, late input next to the output} 660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MLE model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 770 0 0 {name=l92 lab=LNB}
C {lab_pin.sym} 980 800 0 0 {name=l93 lab=LN}
C {lab_pin.sym} 1020 830 0 0 {name=l94 lab=VSSA}
C {lab_pin.sym} 1020 800 0 0 {name=l95 lab=VSSA}
T {first buffer} 1060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MLF model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 830 0 0 {name=l96 lab=LNB}
C {lab_pin.sym} 1380 800 0 0 {name=l97 lab=LN}
C {lab_pin.sym} 1420 770 0 0 {name=l98 lab=VDDA}
C {lab_pin.sym} 1420 800 0 0 {name=l99 lab=VDDA}
T {first buffer} 1460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MLG model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=5.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 770 0 0 {name=l100 lab=LCK}
C {lab_pin.sym} 1780 800 0 0 {name=l101 lab=LNB}
C {lab_pin.sym} 1820 830 0 0 {name=l102 lab=VSSA}
C {lab_pin.sym} 1820 800 0 0 {name=l103 lab=VSSA}
T {LCK driver, seven StrongARM clocks and wire, about 130 fF} 1860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 800 0 0 {name=MLH model=sg13_lv_pmos spiceprefix=X w=12u l=0.13u ng=4 m=1 as=3.18p ad=2.28p ps=8.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 830 0 0 {name=l104 lab=LCK}
C {lab_pin.sym} 2180 800 0 0 {name=l105 lab=LNB}
C {lab_pin.sym} 2220 770 0 0 {name=l106 lab=VDDA}
C {lab_pin.sym} 2220 800 0 0 {name=l107 lab=VDDA}
T {LCK driver, strong pull-up for the rising edge} 2260 840 0 0 0.2 0.2 {}
C {capa.sym} 200 1000 0 0 {name=cw_CKS value=8f m=1}
C {lab_pin.sym} 200 970 0 0 {name=l108 lab=CKS}
C {lab_pin.sym} 200 1030 0 0 {name=l109 lab=VSSA}
T {estimated wire load} 260 1040 0 0 0.2 0.2 {}
C {capa.sym} 600 1000 0 0 {name=cw_CKSB value=8f m=1}
C {lab_pin.sym} 600 970 0 0 {name=l110 lab=CKSB}
C {lab_pin.sym} 600 1030 0 0 {name=l111 lab=VSSA}
T {estimated wire load} 660 1040 0 0 0.2 0.2 {}
C {capa.sym} 1000 1000 0 0 {name=cw_EQ value=20f m=1}
C {lab_pin.sym} 1000 970 0 0 {name=l112 lab=EQ}
C {lab_pin.sym} 1000 1030 0 0 {name=l113 lab=VSSA}
T {estimated wire load along seven slices} 1060 1040 0 0 0.2 0.2 {}
C {capa.sym} 1400 1000 0 0 {name=cw_LCK value=20f m=1}
C {lab_pin.sym} 1400 970 0 0 {name=l114 lab=LCK}
C {lab_pin.sym} 1400 1030 0 0 {name=l115 lab=VSSA}
T {estimated wire load along seven slices} 1460 1040 0 0 0.2 0.2 {}
