v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trimref: replica preamp pair across one ladder segment sets the DAC unit} 0 -220 0 0 0.5 0.5 {}
T {typed out by cells/cellgen.py from cells/trimref.cell} 0 -180 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -200 20 0 0 {name=p1 lab=VSSA}
C {ipin.sym} -200 40 0 0 {name=p2 lab=REFA}
C {ipin.sym} -200 60 0 0 {name=p3 lab=REFB}
C {iopin.sym} -200 80 0 0 {name=p4 lab=IBN}
C {opin.sym} -200 100 0 0 {name=p5 lab=IUN0}
C {opin.sym} -200 120 0 0 {name=p6 lab=IUN1}
C {opin.sym} -200 140 0 0 {name=p7 lab=IUN2}
C {opin.sym} -200 160 0 0 {name=p8 lab=IUN3}
C {opin.sym} -200 180 0 0 {name=p9 lab=IUN4}
C {opin.sym} -200 200 0 0 {name=p10 lab=IUN5}
C {opin.sym} -200 220 0 0 {name=p11 lab=IUN6}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MRA model=sg13_lv_nmos spiceprefix=X w=19.2u l=1.6u ng=4 m=1 as=5.088p ad=3.648p ps=11.72u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 0 {name=l0 lab=DA}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=REFA}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=TR}
C {lab_pin.sym} 220 0 0 0 {name=l3 lab=VSSA}
T {replica of a preamp device at its W/L of 12 and 20 uA, 30 um2 for about 1 mV of offset} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MRB model=sg13_lv_nmos spiceprefix=X w=19.2u l=1.6u ng=4 m=1 as=5.088p ad=3.648p ps=11.72u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 0 {name=l4 lab=DB}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=REFB}
C {lab_pin.sym} 620 30 0 0 {name=l6 lab=TR}
C {lab_pin.sym} 620 0 0 0 {name=l7 lab=VSSA}
T {replica, other half of the segment} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MT model=sg13_lv_nmos spiceprefix=X w=8u l=1u ng=4 m=1 as=2.12p ad=1.52p ps=6.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -30 0 0 {name=l8 lab=TR}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=IBN}
C {lab_pin.sym} 1020 30 0 0 {name=l10 lab=VSSA}
C {lab_pin.sym} 1020 0 0 0 {name=l11 lab=VSSA}
T {40 uA tail, as in the preamp} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MD model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -30 0 0 {name=l12 lab=IBN}
C {lab_pin.sym} 1380 0 0 0 {name=l13 lab=IBN}
C {lab_pin.sym} 1420 30 0 0 {name=l14 lab=VSSA}
C {lab_pin.sym} 1420 0 0 0 {name=l15 lab=VSSA}
T {10 uA diode from bias} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPA model=sg13_lv_pmos spiceprefix=X w=21u l=1u ng=21 m=1 as=4.14p ad=4.14p ps=9.28u pd=9.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 30 0 0 {name=l16 lab=DA}
C {lab_pin.sym} 1780 0 0 0 {name=l17 lab=DA}
C {lab_pin.sym} 1820 -30 0 0 {name=l18 lab=VDDA}
C {lab_pin.sym} 1820 0 0 0 {name=l19 lab=VDDA}
T {21 fingers, so the copy below divides by 21; this sets the step near 3.7 mV and the reach near 57 mV at tt} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MPA1 model=sg13_lv_pmos spiceprefix=X w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 30 0 0 {name=l20 lab=NA}
C {lab_pin.sym} 2180 0 0 0 {name=l21 lab=DA}
C {lab_pin.sym} 2220 -30 0 0 {name=l22 lab=VDDA}
C {lab_pin.sym} 2220 0 0 0 {name=l23 lab=VDDA}
T {one finger of MPA} 2260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNA model=sg13_lv_nmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 0 {name=l24 lab=NA}
C {lab_pin.sym} 180 200 0 0 {name=l25 lab=NA}
C {lab_pin.sym} 220 230 0 0 {name=l26 lab=VSSA}
C {lab_pin.sym} 220 200 0 0 {name=l27 lab=VSSA}
T {turns the A copy into a sink} 260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNA1 model=sg13_lv_nmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 170 0 0 {name=l28 lab=X}
C {lab_pin.sym} 580 200 0 0 {name=l29 lab=NA}
C {lab_pin.sym} 620 230 0 0 {name=l30 lab=VSSA}
C {lab_pin.sym} 620 200 0 0 {name=l31 lab=VSSA}
T {sinks I_A/21 from X} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPB model=sg13_lv_pmos spiceprefix=X w=21u l=1u ng=21 m=1 as=4.14p ad=4.14p ps=9.28u pd=9.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 230 0 0 {name=l32 lab=DB}
C {lab_pin.sym} 980 200 0 0 {name=l33 lab=DB}
C {lab_pin.sym} 1020 170 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} 1020 200 0 0 {name=l35 lab=VDDA}
T {matched to MPA} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPB1 model=sg13_lv_pmos spiceprefix=X w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 230 0 0 {name=l36 lab=X}
C {lab_pin.sym} 1380 200 0 0 {name=l37 lab=DB}
C {lab_pin.sym} 1420 170 0 0 {name=l38 lab=VDDA}
C {lab_pin.sym} 1420 200 0 0 {name=l39 lab=VDDA}
T {sources I_B/21 into X} 1460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPY model=sg13_lv_pmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 230 0 0 {name=l40 lab=X}
C {lab_pin.sym} 1780 200 0 0 {name=l41 lab=X}
C {lab_pin.sym} 1820 170 0 0 {name=l42 lab=VDDA}
C {lab_pin.sym} 1820 200 0 0 {name=l43 lab=VDDA}
T {carries the difference (I_A - I_B)/21, the DAC unit} 1860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MO0 model=sg13_lv_pmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 230 0 0 {name=l44 lab=IUN0}
C {lab_pin.sym} 2180 200 0 0 {name=l45 lab=X}
C {lab_pin.sym} 2220 170 0 0 {name=l46 lab=VDDA}
C {lab_pin.sym} 2220 200 0 0 {name=l47 lab=VDDA}
T {unit to slice 1} 2260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MO1 model=sg13_lv_pmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 430 0 0 {name=l48 lab=IUN1}
C {lab_pin.sym} 180 400 0 0 {name=l49 lab=X}
C {lab_pin.sym} 220 370 0 0 {name=l50 lab=VDDA}
C {lab_pin.sym} 220 400 0 0 {name=l51 lab=VDDA}
T {unit to slice 2} 260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MO2 model=sg13_lv_pmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 430 0 0 {name=l52 lab=IUN2}
C {lab_pin.sym} 580 400 0 0 {name=l53 lab=X}
C {lab_pin.sym} 620 370 0 0 {name=l54 lab=VDDA}
C {lab_pin.sym} 620 400 0 0 {name=l55 lab=VDDA}
T {unit to slice 3} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MO3 model=sg13_lv_pmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 430 0 0 {name=l56 lab=IUN3}
C {lab_pin.sym} 980 400 0 0 {name=l57 lab=X}
C {lab_pin.sym} 1020 370 0 0 {name=l58 lab=VDDA}
C {lab_pin.sym} 1020 400 0 0 {name=l59 lab=VDDA}
T {unit to slice 4} 1060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MO4 model=sg13_lv_pmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 430 0 0 {name=l60 lab=IUN4}
C {lab_pin.sym} 1380 400 0 0 {name=l61 lab=X}
C {lab_pin.sym} 1420 370 0 0 {name=l62 lab=VDDA}
C {lab_pin.sym} 1420 400 0 0 {name=l63 lab=VDDA}
T {unit to slice 5} 1460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MO5 model=sg13_lv_pmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 430 0 0 {name=l64 lab=IUN5}
C {lab_pin.sym} 1780 400 0 0 {name=l65 lab=X}
C {lab_pin.sym} 1820 370 0 0 {name=l66 lab=VDDA}
C {lab_pin.sym} 1820 400 0 0 {name=l67 lab=VDDA}
T {unit to slice 6} 1860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=MO6 model=sg13_lv_pmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 430 0 0 {name=l68 lab=IUN6}
C {lab_pin.sym} 2180 400 0 0 {name=l69 lab=X}
C {lab_pin.sym} 2220 370 0 0 {name=l70 lab=VDDA}
C {lab_pin.sym} 2220 400 0 0 {name=l71 lab=VDDA}
T {unit to slice 7} 2260 440 0 0 0.2 0.2 {}
C {capa.sym} 200 600 0 0 {name=cw_X value=5f m=1}
C {lab_pin.sym} 200 570 0 0 {name=l72 lab=X}
C {lab_pin.sym} 200 630 0 0 {name=l73 lab=VSSA}
T {unit gate line} 260 640 0 0 0.2 0.2 {}
