v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 200 50 200 {}
N 180 200 140 200 {}
N 460 200 490 200 {}
N 620 200 580 200 {}
N 20 170 20 -80 {}
N 20 -80 320 -80 {}
N 320 -80 460 -80 {}
N 460 -80 740 -80 {}
N 740 -80 1080 -80 {}
N 1080 -80 1320 -80 {}
N 460 170 460 -80 {}
N 180 170 180 60 {}
N 180 60 320 60 {}
N 320 60 620 60 {}
N 620 60 740 60 {}
N 740 60 1080 60 {}
N 1080 60 1320 60 {}
N 620 170 620 60 {}
N 320 -110 320 -80 {}
N 320 40 320 60 {}
N 740 -40 740 -80 {}
N 740 20 740 60 {}
N 740 -10 710 -10 {}
N 860 160 860 130 {}
N 860 300 860 330 {}
N 860 190 860 230 {}
N 860 230 860 270 {}
N 860 230 840 230 {}
N 840 230 840 -10 {}
N 840 -10 780 -10 {}
N 900 160 940 160 {}
N 940 160 940 300 {}
N 940 300 900 300 {}
N 940 300 940 400 {}
N 940 400 900 400 {}
N 20 230 20 260 {}
N 20 260 100 260 {}
N 100 260 140 260 {}
N 140 260 180 260 {}
N 180 260 180 230 {}
N 100 330 100 360 {}
N 100 260 100 300 {}
N 460 230 460 260 {}
N 460 260 540 260 {}
N 540 260 580 260 {}
N 580 260 620 260 {}
N 620 260 620 230 {}
N 540 330 540 360 {}
N 540 260 540 300 {}
N -120 330 -120 360 {}
N -80 330 -40 330 {}
N -40 330 60 330 {}
N -40 330 -40 280 {}
N -40 280 -120 280 {}
N -120 300 -120 280 {}
N -120 280 -200 280 {}
N 500 330 480 330 {}
N -200 200 -20 200 {}
N 190 450 250 450 {}
N 250 450 250 200 {}
N 250 200 220 200 {}
N 330 480 390 480 {}
N 390 480 390 200 {}
N 390 200 420 200 {}
N 640 480 700 480 {}
N 700 480 700 200 {}
N 700 200 660 200 {}
N -360 -220 -300 -220 {}
N -360 -140 -300 -140 {}
C {iopin.sym} -360 -220 0 1 {name=p0 lab=VDDA}
C {iopin.sym} -360 -140 0 1 {name=p1 lab=VSSA}
C {ipin.sym} -200 200 0 0 {name=p2 lab=INP}
C {ipin.sym} 640 480 0 0 {name=p3 lab=INN}
C {ipin.sym} 190 450 0 0 {name=p4 lab=REFP}
C {ipin.sym} 330 480 0 0 {name=p5 lab=REFN}
C {ipin.sym} 900 400 0 0 {name=p6 lab=EQ}
C {opin.sym} 1320 60 0 0 {name=p7 lab=OUTP}
C {opin.sym} 1320 -80 0 0 {name=p8 lab=OUTN}
C {iopin.sym} -200 280 0 1 {name=p9 lab=IBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MA1 model=sg13_lv_nmos spiceprefix=X w=6u l=0.5u ng=2 m=1 as=2.04p ad=1.14p ps=7.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 1 {name=MA2 model=sg13_lv_nmos spiceprefix=X w=6u l=0.5u ng=2 m=1 as=2.04p ad=1.14p ps=7.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 1 {name=MB1 model=sg13_lv_nmos spiceprefix=X w=6u l=0.5u ng=2 m=1 as=2.04p ad=1.14p ps=7.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 200 0 0 {name=MB2 model=sg13_lv_nmos spiceprefix=X w=6u l=0.5u ng=2 m=1 as=2.04p ad=1.14p ps=7.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 330 0 0 {name=MTA model=sg13_lv_nmos spiceprefix=X w=24u l=1u ng=4 m=1 as=6.36p ad=4.56p ps=14.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 330 0 0 {name=MTB model=sg13_lv_nmos spiceprefix=X w=24u l=1u ng=4 m=1 as=6.36p ad=4.56p ps=14.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 330 0 1 {name=MD model=sg13_lv_nmos spiceprefix=X w=6u l=1u ng=1 m=1 as=2.04p ad=2.04p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/rppd.sym} 320 10 0 1 {name=RLP model=rppd spiceprefix=X w=1u l=24u b=0 m=1 body=VSSA hide_texts=true}
C {sg13g2_pr/rppd.sym} 320 -140 0 0 {name=RLN model=rppd spiceprefix=X w=1u l=24u b=0 m=1 body=VSSA hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -10 0 1 {name=MEQ model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 300 0 1 {name=MIN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 160 0 1 {name=MIP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {gnd.sym} 50 200 0 0 {name=l1 lab=VSSA global=false}
C {gnd.sym} 140 200 0 0 {name=l2 lab=VSSA global=false}
C {gnd.sym} 490 200 0 0 {name=l3 lab=VSSA global=false}
C {gnd.sym} 580 200 0 0 {name=l4 lab=VSSA global=false}
C {vdd.sym} 320 -170 0 0 {name=l5 lab=VDDA global=false}
C {vdd.sym} 320 -20 0 0 {name=l6 lab=VDDA global=false}
C {vdd.sym} 710 -10 0 0 {name=l9 lab=VDDA global=false}
C {vdd.sym} 860 130 0 0 {name=l10 lab=VDDA global=false}
C {gnd.sym} 860 330 0 0 {name=l11 lab=VSSA global=false}
C {lab_wire.sym} 840 200 0 0 {name=l12 lab=EQB}
C {gnd.sym} 100 360 0 0 {name=l13 lab=VSSA global=false}
C {gnd.sym} 540 360 0 0 {name=l15 lab=VSSA global=false}
C {lab_wire.sym} 60 260 0 0 {name=l17 lab=TA}
C {lab_wire.sym} 500 260 0 0 {name=l18 lab=TB}
C {gnd.sym} -120 360 0 0 {name=l19 lab=VSSA global=false}
C {lab_pin.sym} 480 330 0 0 {name=l20 lab=IBN}
C {vdd.sym} -300 -220 0 0 {name=l21 lab=VDDA global=false}
C {gnd.sym} -300 -140 0 0 {name=l22 lab=VSSA global=false}
T {MA1 6u/0.5u ng=2
pair A, held input. W/L 12 puts
20 uA near gm/Id 15, 3 um2
for offset} -28 120 0 1 0.2 0.2 {}
T {MA2 6u/0.5u ng=2
pair A, own tap,
same size} 265 100 0 0 0.2 0.2 {}
T {MB2 6u/0.5u ng=2
pair B, own tap} 470 100 0 0 0.2 0.2 {}
T {MB1 6u/0.5u ng=2
pair B, held input,
drains crossed
with pair A} 710 240 0 0 0.2 0.2 {}
T {RLN rppd 1u/24u
matched load} 336 -168 0 0 0.2 0.2 {}
T {RLP rppd 1u/24u
6.2 kohm, 0.3 V drop at 40 uA
of pairs and 8.6 uA of DAC} 304 -18 0 1 0.2 0.2 {}
T {MEQ 2u/0.13u
equaliser, 1 kohm against
6 kohm loads. PMOS since
outputs sit near VDDA} 480 -60 0 0 0.2 0.2 {}
T {MIP 1u/0.13u
local EQ inverter} 950 132 0 0 0.2 0.2 {}
T {MIN 0.5u/0.13u
local EQ inverter} 950 272 0 0 0.2 0.2 {}
T {MTA 24u/1u ng=4
40 uA tail, 4x the diode.
Wide for a low Vdsat,
since pair A of slice 1
leaves it 190 mV at ss_cold} -100 460 0 0 0.2 0.2 {}
T {MTB 24u/1u ng=4
40 uA tail of pair B} 500 400 0 0 0.2 0.2 {}
T {MD 6u/1u
10 uA diode from bias,
one tail finger} -128 370 0 1 0.2 0.2 {}
T {preamp: two crossed NMOS pairs on shared rppd loads, trim DAC at the loads} -500 -360 0 0 0.4 0.4 {}
T {drawn by hand} -500 -320 0 0 0.25 0.25 {}
