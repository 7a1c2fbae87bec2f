v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trimdac: 5-bit steered current trim, offset binary, plus the test-mode half-code unit} 0 -220 0 0 0.5 0.5 {}
T {typed out by cells/cellgen.py from cells/trimdac.cell} 0 -180 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -200 20 0 0 {name=p1 lab=VSSA}
C {iopin.sym} -200 40 0 0 {name=p2 lab=OUTP}
C {iopin.sym} -200 60 0 0 {name=p3 lab=OUTN}
C {ipin.sym} -200 80 0 0 {name=p4 lab=TEST}
C {ipin.sym} -200 100 0 0 {name=p5 lab=TRIM0}
C {ipin.sym} -200 120 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -200 140 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} -200 160 0 0 {name=p8 lab=TRIM3}
C {ipin.sym} -200 180 0 0 {name=p9 lab=TRIM4}
C {iopin.sym} -200 200 0 0 {name=p10 lab=IUN}
T {typed out by cells/trimdac.py} -200 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MU model=sg13_lv_nmos spiceprefix=X w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 0 {name=l0 lab=IUN}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=IUN}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=VSSA}
C {lab_pin.sym} 220 0 0 0 {name=l3 lab=VSSA}
T {unit diode, takes the 0.54 uA unit from trimref} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MC0 model=sg13_lv_nmos spiceprefix=X w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 0 {name=l4 lab=N0}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=IUN}
C {lab_pin.sym} 620 30 0 0 {name=l6 lab=VSSA}
C {lab_pin.sym} 620 0 0 0 {name=l7 lab=VSSA}
T {unit sink, long L for matching at 0.54 uA} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MSP0 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -30 0 0 {name=l8 lab=OUTP}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=TRIM0}
C {lab_pin.sym} 1020 30 0 0 {name=l10 lab=N0}
C {lab_pin.sym} 1020 0 0 0 {name=l11 lab=VSSA}
T {bit 0 to OUTP raises the threshold} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MSN0 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -30 0 0 {name=l12 lab=OUTN}
C {lab_pin.sym} 1380 0 0 0 {name=l13 lab=TRIMB0}
C {lab_pin.sym} 1420 30 0 0 {name=l14 lab=N0}
C {lab_pin.sym} 1420 0 0 0 {name=l15 lab=VSSA}
T {bit 0 to OUTN} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MIN0 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -30 0 0 {name=l16 lab=TRIMB0}
C {lab_pin.sym} 1780 0 0 0 {name=l17 lab=TRIM0}
C {lab_pin.sym} 1820 30 0 0 {name=l18 lab=VSSA}
C {lab_pin.sym} 1820 0 0 0 {name=l19 lab=VSSA}
T {bit inverter} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MIP0 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 30 0 0 {name=l20 lab=TRIMB0}
C {lab_pin.sym} 2180 0 0 0 {name=l21 lab=TRIM0}
C {lab_pin.sym} 2220 -30 0 0 {name=l22 lab=VDDA}
C {lab_pin.sym} 2220 0 0 0 {name=l23 lab=VDDA}
T {bit inverter} 2260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MC1 model=sg13_lv_nmos spiceprefix=X w=2u l=4u ng=2 m=1 as=0.68p ad=0.38p ps=3.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 0 {name=l24 lab=N1}
C {lab_pin.sym} 180 200 0 0 {name=l25 lab=IUN}
C {lab_pin.sym} 220 230 0 0 {name=l26 lab=VSSA}
C {lab_pin.sym} 220 200 0 0 {name=l27 lab=VSSA}
T {2 unit fingers} 260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MSP1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 170 0 0 {name=l28 lab=OUTP}
C {lab_pin.sym} 580 200 0 0 {name=l29 lab=TRIM1}
C {lab_pin.sym} 620 230 0 0 {name=l30 lab=N1}
C {lab_pin.sym} 620 200 0 0 {name=l31 lab=VSSA}
T {bit 1 to OUTP raises the threshold} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MSN1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 170 0 0 {name=l32 lab=OUTN}
C {lab_pin.sym} 980 200 0 0 {name=l33 lab=TRIMB1}
C {lab_pin.sym} 1020 230 0 0 {name=l34 lab=N1}
C {lab_pin.sym} 1020 200 0 0 {name=l35 lab=VSSA}
T {bit 1 to OUTN} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MIN1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 170 0 0 {name=l36 lab=TRIMB1}
C {lab_pin.sym} 1380 200 0 0 {name=l37 lab=TRIM1}
C {lab_pin.sym} 1420 230 0 0 {name=l38 lab=VSSA}
C {lab_pin.sym} 1420 200 0 0 {name=l39 lab=VSSA}
T {bit inverter} 1460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MIP1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 230 0 0 {name=l40 lab=TRIMB1}
C {lab_pin.sym} 1780 200 0 0 {name=l41 lab=TRIM1}
C {lab_pin.sym} 1820 170 0 0 {name=l42 lab=VDDA}
C {lab_pin.sym} 1820 200 0 0 {name=l43 lab=VDDA}
T {bit inverter} 1860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MC2 model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=4 m=1 as=1.06p ad=0.76p ps=4.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 170 0 0 {name=l44 lab=N2}
C {lab_pin.sym} 2180 200 0 0 {name=l45 lab=IUN}
C {lab_pin.sym} 2220 230 0 0 {name=l46 lab=VSSA}
C {lab_pin.sym} 2220 200 0 0 {name=l47 lab=VSSA}
T {4 unit fingers} 2260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MSP2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 370 0 0 {name=l48 lab=OUTP}
C {lab_pin.sym} 180 400 0 0 {name=l49 lab=TRIM2}
C {lab_pin.sym} 220 430 0 0 {name=l50 lab=N2}
C {lab_pin.sym} 220 400 0 0 {name=l51 lab=VSSA}
T {bit 2 to OUTP raises the threshold} 260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MSN2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 370 0 0 {name=l52 lab=OUTN}
C {lab_pin.sym} 580 400 0 0 {name=l53 lab=TRIMB2}
C {lab_pin.sym} 620 430 0 0 {name=l54 lab=N2}
C {lab_pin.sym} 620 400 0 0 {name=l55 lab=VSSA}
T {bit 2 to OUTN} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MIN2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 370 0 0 {name=l56 lab=TRIMB2}
C {lab_pin.sym} 980 400 0 0 {name=l57 lab=TRIM2}
C {lab_pin.sym} 1020 430 0 0 {name=l58 lab=VSSA}
C {lab_pin.sym} 1020 400 0 0 {name=l59 lab=VSSA}
T {bit inverter} 1060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MIP2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 430 0 0 {name=l60 lab=TRIMB2}
C {lab_pin.sym} 1380 400 0 0 {name=l61 lab=TRIM2}
C {lab_pin.sym} 1420 370 0 0 {name=l62 lab=VDDA}
C {lab_pin.sym} 1420 400 0 0 {name=l63 lab=VDDA}
T {bit inverter} 1460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MC3 model=sg13_lv_nmos spiceprefix=X w=8u l=4u ng=8 m=1 as=1.82p ad=1.52p ps=5.64u pd=3.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 370 0 0 {name=l64 lab=N3}
C {lab_pin.sym} 1780 400 0 0 {name=l65 lab=IUN}
C {lab_pin.sym} 1820 430 0 0 {name=l66 lab=VSSA}
C {lab_pin.sym} 1820 400 0 0 {name=l67 lab=VSSA}
T {8 unit fingers} 1860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MSP3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 370 0 0 {name=l68 lab=OUTP}
C {lab_pin.sym} 2180 400 0 0 {name=l69 lab=TRIM3}
C {lab_pin.sym} 2220 430 0 0 {name=l70 lab=N3}
C {lab_pin.sym} 2220 400 0 0 {name=l71 lab=VSSA}
T {bit 3 to OUTP raises the threshold} 2260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MSN3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 570 0 0 {name=l72 lab=OUTN}
C {lab_pin.sym} 180 600 0 0 {name=l73 lab=TRIMB3}
C {lab_pin.sym} 220 630 0 0 {name=l74 lab=N3}
C {lab_pin.sym} 220 600 0 0 {name=l75 lab=VSSA}
T {bit 3 to OUTN} 260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MIN3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 570 0 0 {name=l76 lab=TRIMB3}
C {lab_pin.sym} 580 600 0 0 {name=l77 lab=TRIM3}
C {lab_pin.sym} 620 630 0 0 {name=l78 lab=VSSA}
C {lab_pin.sym} 620 600 0 0 {name=l79 lab=VSSA}
T {bit inverter} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MIP3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 630 0 0 {name=l80 lab=TRIMB3}
C {lab_pin.sym} 980 600 0 0 {name=l81 lab=TRIM3}
C {lab_pin.sym} 1020 570 0 0 {name=l82 lab=VDDA}
C {lab_pin.sym} 1020 600 0 0 {name=l83 lab=VDDA}
T {bit inverter} 1060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MC4 model=sg13_lv_nmos spiceprefix=X w=16u l=4u ng=16 m=1 as=3.34p ad=3.04p ps=8.68u pd=6.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 570 0 0 {name=l84 lab=N4}
C {lab_pin.sym} 1380 600 0 0 {name=l85 lab=IUN}
C {lab_pin.sym} 1420 630 0 0 {name=l86 lab=VSSA}
C {lab_pin.sym} 1420 600 0 0 {name=l87 lab=VSSA}
T {16 unit fingers} 1460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MSP4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 570 0 0 {name=l88 lab=OUTP}
C {lab_pin.sym} 1780 600 0 0 {name=l89 lab=TRIM4}
C {lab_pin.sym} 1820 630 0 0 {name=l90 lab=N4}
C {lab_pin.sym} 1820 600 0 0 {name=l91 lab=VSSA}
T {bit 4 to OUTP raises the threshold} 1860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MSN4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 570 0 0 {name=l92 lab=OUTN}
C {lab_pin.sym} 2180 600 0 0 {name=l93 lab=TRIMB4}
C {lab_pin.sym} 2220 630 0 0 {name=l94 lab=N4}
C {lab_pin.sym} 2220 600 0 0 {name=l95 lab=VSSA}
T {bit 4 to OUTN} 2260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MIN4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 770 0 0 {name=l96 lab=TRIMB4}
C {lab_pin.sym} 180 800 0 0 {name=l97 lab=TRIM4}
C {lab_pin.sym} 220 830 0 0 {name=l98 lab=VSSA}
C {lab_pin.sym} 220 800 0 0 {name=l99 lab=VSSA}
T {bit inverter} 260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MIP4 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 830 0 0 {name=l100 lab=TRIMB4}
C {lab_pin.sym} 580 800 0 0 {name=l101 lab=TRIM4}
C {lab_pin.sym} 620 770 0 0 {name=l102 lab=VDDA}
C {lab_pin.sym} 620 800 0 0 {name=l103 lab=VDDA}
T {bit inverter} 660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MCT model=sg13_lv_nmos spiceprefix=X w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 770 0 0 {name=l104 lab=NT}
C {lab_pin.sym} 980 800 0 0 {name=l105 lab=IUN}
C {lab_pin.sym} 1020 830 0 0 {name=l106 lab=VSSA}
C {lab_pin.sym} 1020 800 0 0 {name=l107 lab=VSSA}
T {test-mode unit, half a code} 1060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MST model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 770 0 0 {name=l108 lab=OUTN}
C {lab_pin.sym} 1380 800 0 0 {name=l109 lab=TEST}
C {lab_pin.sym} 1420 830 0 0 {name=l110 lab=NT}
C {lab_pin.sym} 1420 800 0 0 {name=l111 lab=VSSA}
T {test mode: lowers the threshold by half a code so the search rounds} 1460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MSD model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 830 0 0 {name=l112 lab=NT}
C {lab_pin.sym} 1780 800 0 0 {name=l113 lab=TEST}
C {lab_pin.sym} 1820 770 0 0 {name=l114 lab=VDDA}
C {lab_pin.sym} 1820 800 0 0 {name=l115 lab=VDDA}
T {mission mode: unit dumped to VDDA, no differential current} 1860 840 0 0 0.2 0.2 {}
