v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 250 50 250 {}
N 380 250 340 250 {}
N 20 280 20 310 {}
N 20 310 120 310 {}
N 120 310 380 310 {}
N 380 310 380 280 {}
N 120 400 120 430 {}
N 120 310 120 370 {}
N -80 400 -80 430 {}
N -40 400 0 400 {}
N 0 400 80 400 {}
N 0 400 0 360 {}
N 0 360 -80 360 {}
N -80 370 -80 360 {}
N -80 360 -120 360 {}
N -120 250 -20 250 {}
N -120 480 480 480 {}
N 480 480 480 250 {}
N 480 250 420 250 {}
N 20 0 20 -30 {}
N 20 30 20 60 {}
N 20 60 20 220 {}
N 380 0 380 -30 {}
N 380 30 380 60 {}
N 380 60 380 220 {}
N -260 0 -260 -30 {}
N -220 0 -60 0 {}
N -60 0 -20 0 {}
N -60 0 -60 60 {}
N -60 60 20 60 {}
N -260 250 -260 280 {}
N -260 30 -260 190 {}
N -260 190 -260 220 {}
N -500 250 -500 280 {}
N -460 250 -340 250 {}
N -340 250 -300 250 {}
N -340 250 -340 190 {}
N -340 190 -260 190 {}
N -500 220 -500 160 {}
N 660 0 660 -30 {}
N 420 0 460 0 {}
N 460 0 620 0 {}
N 460 0 460 60 {}
N 460 60 380 60 {}
N 900 0 900 -30 {}
N 660 30 660 120 {}
N 660 120 800 120 {}
N 800 120 900 120 {}
N 900 120 1000 120 {}
N 900 30 900 120 {}
N 940 0 1000 0 {}
N 1080 0 1080 -30 {}
N 1000 0 1040 0 {}
N 1080 30 1180 30 {}
N 1080 120 1080 90 {}
N 1000 120 1040 120 {}
N 1000 0 1000 120 {}
N 1080 150 1180 150 {}
N 1080 240 1080 210 {}
N 1000 240 1040 240 {}
N 1000 120 1000 240 {}
N 1080 270 1180 270 {}
N 1080 360 1080 330 {}
N 1000 360 1040 360 {}
N 1000 240 1000 360 {}
N 1080 390 1180 390 {}
N 1080 480 1080 450 {}
N 1000 480 1040 480 {}
N 1000 360 1000 480 {}
N 1080 510 1180 510 {}
N 1080 600 1080 570 {}
N 1000 600 1040 600 {}
N 1000 480 1000 600 {}
N 1080 630 1180 630 {}
N 1080 720 1080 690 {}
N 1000 720 1040 720 {}
N 1000 600 1000 720 {}
N 1080 750 1180 750 {}
N -560 -160 -500 -160 {}
N -560 -80 -500 -80 {}
C {iopin.sym} -560 -160 0 1 {name=p0 lab=VDDA}
C {iopin.sym} -560 -80 0 1 {name=p1 lab=VSSA}
C {ipin.sym} -120 250 0 0 {name=p2 lab=REFA}
C {ipin.sym} -120 480 0 0 {name=p3 lab=REFB}
C {iopin.sym} -120 360 0 1 {name=p4 lab=IBN}
C {opin.sym} 1180 30 0 0 {name=p5 lab=IUN0}
C {opin.sym} 1180 150 0 0 {name=p6 lab=IUN1}
C {opin.sym} 1180 270 0 0 {name=p7 lab=IUN2}
C {opin.sym} 1180 390 0 0 {name=p8 lab=IUN3}
C {opin.sym} 1180 510 0 0 {name=p9 lab=IUN4}
C {opin.sym} 1180 630 0 0 {name=p10 lab=IUN5}
C {opin.sym} 1180 750 0 0 {name=p11 lab=IUN6}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MRA model=sg13_lv_nmos spiceprefix=X w=19.2u l=1.6u ng=4 m=1 as=5.088p ad=3.648p ps=11.72u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 1 {name=MRB model=sg13_lv_nmos spiceprefix=X w=19.2u l=1.6u ng=4 m=1 as=5.088p ad=3.648p ps=11.72u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MT model=sg13_lv_nmos spiceprefix=X w=8u l=1u ng=4 m=1 as=2.12p ad=1.52p ps=6.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 400 0 1 {name=MD model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA model=sg13_lv_pmos spiceprefix=X w=21u l=1u ng=21 m=1 as=4.14p ad=4.14p ps=9.28u pd=9.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 0 0 1 {name=MPA1 model=sg13_lv_pmos spiceprefix=X w=16u l=1u ng=16 m=1 as=3.34p ad=3.04p ps=8.68u pd=6.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 250 0 0 {name=MNA model=sg13_lv_nmos spiceprefix=X w=16u l=2u ng=16 m=1 as=3.34p ad=3.04p ps=8.68u pd=6.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 250 0 1 {name=MNA1 model=sg13_lv_nmos spiceprefix=X w=16u l=2u ng=16 m=1 as=3.34p ad=3.04p ps=8.68u pd=6.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 1 {name=MPB model=sg13_lv_pmos spiceprefix=X w=21u l=1u ng=21 m=1 as=4.14p ad=4.14p ps=9.28u pd=9.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPB1 model=sg13_lv_pmos spiceprefix=X w=16u l=1u ng=16 m=1 as=3.34p ad=3.04p ps=8.68u pd=6.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 0 1 {name=MPY model=sg13_lv_pmos spiceprefix=X w=16u l=2u ng=16 m=1 as=3.34p ad=3.04p ps=8.68u pd=6.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 0 0 0 {name=MO0 model=sg13_lv_pmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 120 0 0 {name=MO1 model=sg13_lv_pmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 240 0 0 {name=MO2 model=sg13_lv_pmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 360 0 0 {name=MO3 model=sg13_lv_pmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 480 0 0 {name=MO4 model=sg13_lv_pmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 600 0 0 {name=MO5 model=sg13_lv_pmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 720 0 0 {name=MO6 model=sg13_lv_pmos spiceprefix=X w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {capa.sym} 800 150 0 0 {name=cw_X value=5f m=1 hide_texts=true}
C {gnd.sym} 50 250 0 0 {name=l1 lab=VSSA global=false}
C {gnd.sym} 340 250 0 0 {name=l2 lab=VSSA global=false}
C {gnd.sym} 120 430 0 0 {name=l3 lab=VSSA global=false}
C {gnd.sym} -80 430 0 0 {name=l4 lab=VSSA global=false}
C {lab_wire.sym} 250 310 0 0 {name=l5 lab=TR}
C {vdd.sym} 20 -30 0 0 {name=l6 lab=VDDA global=false}
C {vdd.sym} 380 -30 0 0 {name=l7 lab=VDDA global=false}
C {lab_wire.sym} 20 150 0 0 {name=l8 lab=DA}
C {lab_wire.sym} 380 150 0 1 {name=l9 lab=DB}
C {vdd.sym} -260 -30 0 0 {name=l10 lab=VDDA global=false}
C {gnd.sym} -260 280 0 0 {name=l11 lab=VSSA global=false}
C {gnd.sym} -500 280 0 0 {name=l12 lab=VSSA global=false}
C {lab_pin.sym} -500 160 0 0 {name=l13 lab=X}
C {lab_wire.sym} -260 110 0 0 {name=l14 lab=NA}
C {vdd.sym} 660 -30 0 0 {name=l15 lab=VDDA global=false}
C {vdd.sym} 900 -30 0 0 {name=l16 lab=VDDA global=false}
C {gnd.sym} 800 180 0 0 {name=l17 lab=VSSA global=false}
C {lab_wire.sym} 720 120 0 0 {name=l18 lab=X}
C {vdd.sym} 1080 -30 0 0 {name=l19 lab=VDDA global=false}
C {vdd.sym} 1080 90 0 0 {name=l20 lab=VDDA global=false}
C {vdd.sym} 1080 210 0 0 {name=l21 lab=VDDA global=false}
C {vdd.sym} 1080 330 0 0 {name=l22 lab=VDDA global=false}
C {vdd.sym} 1080 450 0 0 {name=l23 lab=VDDA global=false}
C {vdd.sym} 1080 570 0 0 {name=l24 lab=VDDA global=false}
C {vdd.sym} 1080 690 0 0 {name=l25 lab=VDDA global=false}
C {vdd.sym} -500 -160 0 0 {name=l26 lab=VDDA global=false}
C {gnd.sym} -500 -80 0 0 {name=l27 lab=VSSA global=false}
T {MRA 19.2u/1.6u ng=4
replica of a preamp device
at its W/L of 12 and 20 uA,
30 um2 for about 1 mV offset} 90 222 0 0 0.2 0.2 {}
T {MRB 19.2u/1.6u ng=4
replica, other half
of the segment} 490 222 0 0 0.2 0.2 {}
T {MT 8u/1u ng=4
40 uA tail, as in the preamp} 128 372 0 0 0.2 0.2 {}
T {MD 2u/1u
10 uA diode from bias} -88 440 0 1 0.2 0.2 {}
T {MPA 21u/1u ng=21
21 fingers, so MPA1 copies
16/21 of I_A. This sets the
step near 4.1 mV and the
reach near 60 mV at tt} 28 -28 0 0 0.2 0.2 {}
T {MPB 21u/1u ng=21
matched to MPA} 372 -28 0 1 0.2 0.2 {}
T {MPA1 16u/1u ng=16
16 fingers of MPA's kind, so the
subtraction at X sees little mismatch} -268 -28 0 1 0.2 0.2 {}
T {MNA 16u/2u ng=16
turns the A copy
into a sink} -252 302 0 0 0.2 0.2 {}
T {MNA1 16u/2u ng=16
sinks 16 I_A/21 from X} -508 222 0 1 0.2 0.2 {}
T {MPB1 16u/1u ng=16
sources 16 I_B/21 into X} 668 40 0 0 0.2 0.2 {}
T {MPY 16u/2u ng=16
carries 16 (I_A - I_B)/21, so
each 1u/2u MO gives the DAC unit
(I_A - I_B)/21} 892 -28 0 1 0.2 0.2 {}
T {cw_X 5f
unit gate line} 784 140 0 1 0.2 0.2 {}
T {MO0 1u/2u, unit to slice 1} 1108 -28 0 0 0.2 0.2 {}
T {MO1 1u/2u, unit to slice 2} 1108 92 0 0 0.2 0.2 {}
T {MO2 1u/2u, unit to slice 3} 1108 212 0 0 0.2 0.2 {}
T {MO3 1u/2u, unit to slice 4} 1108 332 0 0 0.2 0.2 {}
T {MO4 1u/2u, unit to slice 5} 1108 452 0 0 0.2 0.2 {}
T {MO5 1u/2u, unit to slice 6} 1108 572 0 0 0.2 0.2 {}
T {MO6 1u/2u, unit to slice 7} 1108 692 0 0 0.2 0.2 {}
T {trimref: replica preamp pair across one ladder segment sets the DAC unit} -700 -300 0 0 0.4 0.4 {}
T {drawn by hand} -700 -260 0 0 0.25 0.25 {}
