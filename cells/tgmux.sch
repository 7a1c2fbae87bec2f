v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgmux: held input or own taps to the preamp gates} 0 -220 0 0 0.5 0.5 {}
T {typed out by cells/cellgen.py from cells/tgmux.cell} 0 -180 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -200 20 0 0 {name=p1 lab=VSSA}
C {ipin.sym} -200 40 0 0 {name=p2 lab=INP}
C {ipin.sym} -200 60 0 0 {name=p3 lab=INN}
C {ipin.sym} -200 80 0 0 {name=p4 lab=REFP}
C {ipin.sym} -200 100 0 0 {name=p5 lab=REFN}
C {ipin.sym} -200 120 0 0 {name=p6 lab=TEST}
C {opin.sym} -200 140 0 0 {name=p7 lab=OUTP}
C {opin.sym} -200 160 0 0 {name=p8 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNP model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 0 {name=l0 lab=INP}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=TESTB}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=OUTP}
C {lab_pin.sym} 220 0 0 0 {name=l3 lab=VSSA}
T {signal gate; at 0.6 V and ss_cold both halves are near threshold, and this pole against the preamp gate sets the track bandwidth} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPP model=sg13_lv_pmos spiceprefix=X w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=10.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 30 0 0 {name=l4 lab=INP}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=TEST}
C {lab_pin.sym} 620 -30 0 0 {name=l6 lab=OUTP}
C {lab_pin.sym} 620 0 0 0 {name=l7 lab=VDDA}
T {signal gate, PMOS half} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNN model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -30 0 0 {name=l8 lab=INN}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=TESTB}
C {lab_pin.sym} 1020 30 0 0 {name=l10 lab=OUTN}
C {lab_pin.sym} 1020 0 0 0 {name=l11 lab=VSSA}
T {signal gate, other side} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPN model=sg13_lv_pmos spiceprefix=X w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=10.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 30 0 0 {name=l12 lab=INN}
C {lab_pin.sym} 1380 0 0 0 {name=l13 lab=TEST}
C {lab_pin.sym} 1420 -30 0 0 {name=l14 lab=OUTN}
C {lab_pin.sym} 1420 0 0 0 {name=l15 lab=VDDA}
T {signal gate, other side} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MRNP model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -30 0 0 {name=l16 lab=REFP}
C {lab_pin.sym} 1780 0 0 0 {name=l17 lab=TEST}
C {lab_pin.sym} 1820 30 0 0 {name=l18 lab=OUTP}
C {lab_pin.sym} 1820 0 0 0 {name=l19 lab=VSSA}
T {test gate, static tap, small to keep the hold node light} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MRPP model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 30 0 0 {name=l20 lab=REFP}
C {lab_pin.sym} 2180 0 0 0 {name=l21 lab=TESTB}
C {lab_pin.sym} 2220 -30 0 0 {name=l22 lab=OUTP}
C {lab_pin.sym} 2220 0 0 0 {name=l23 lab=VDDA}
T {test gate, PMOS half} 2260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MRNN model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 0 {name=l24 lab=REFN}
C {lab_pin.sym} 180 200 0 0 {name=l25 lab=TEST}
C {lab_pin.sym} 220 230 0 0 {name=l26 lab=OUTN}
C {lab_pin.sym} 220 200 0 0 {name=l27 lab=VSSA}
T {test gate, other side} 260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MRPN model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 230 0 0 {name=l28 lab=REFN}
C {lab_pin.sym} 580 200 0 0 {name=l29 lab=TESTB}
C {lab_pin.sym} 620 170 0 0 {name=l30 lab=OUTN}
C {lab_pin.sym} 620 200 0 0 {name=l31 lab=VDDA}
T {test gate, other side} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MIN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 170 0 0 {name=l32 lab=TESTB}
C {lab_pin.sym} 980 200 0 0 {name=l33 lab=TEST}
C {lab_pin.sym} 1020 230 0 0 {name=l34 lab=VSSA}
C {lab_pin.sym} 1020 200 0 0 {name=l35 lab=VSSA}
T {TEST inverter} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MIP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 230 0 0 {name=l36 lab=TESTB}
C {lab_pin.sym} 1380 200 0 0 {name=l37 lab=TEST}
C {lab_pin.sym} 1420 170 0 0 {name=l38 lab=VDDA}
C {lab_pin.sym} 1420 200 0 0 {name=l39 lab=VDDA}
T {TEST inverter} 1460 240 0 0 0.2 0.2 {}
C {capa.sym} 1800 200 0 0 {name=cw_OUTP value=2f m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l40 lab=OUTP}
C {lab_pin.sym} 1800 230 0 0 {name=l41 lab=VSSA}
T {route to preamp gate} 1860 240 0 0 0.2 0.2 {}
C {capa.sym} 2200 200 0 0 {name=cw_OUTN value=2f m=1}
C {lab_pin.sym} 2200 170 0 0 {name=l42 lab=OUTN}
C {lab_pin.sym} 2200 230 0 0 {name=l43 lab=VSSA}
T {route to preamp gate} 2260 240 0 0 0.2 0.2 {}
