v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 0 -20 -30 {}
N 260 0 260 -30 {}
N 20 0 150 0 {}
N 150 0 220 0 {}
N 150 0 150 60 {}
N 150 60 260 60 {}
N 260 30 260 60 {}
N 260 60 260 90 {}
N 260 90 260 190 {}
N -20 220 -20 250 {}
N 260 220 290 220 {}
N -20 30 -20 160 {}
N -20 160 -20 190 {}
N 20 220 60 220 {}
N 60 220 100 220 {}
N 100 220 220 220 {}
N 60 220 60 160 {}
N 60 160 -20 160 {}
N 260 250 260 300 {}
N 600 120 600 150 {}
N 260 90 600 90 {}
N 860 0 860 -30 {}
N 820 0 800 0 {}
N 800 0 800 30 {}
N 860 220 860 250 {}
N 860 30 860 120 {}
N 860 120 860 190 {}
N 640 120 860 120 {}
N 820 220 790 220 {}
N 1260 0 1260 -30 {}
N 1540 0 1540 -30 {}
N 1300 0 1430 0 {}
N 1430 0 1500 0 {}
N 1430 0 1430 60 {}
N 1430 60 1540 60 {}
N 1260 220 1260 250 {}
N 1540 220 1570 220 {}
N 1260 30 1260 120 {}
N 1260 120 1260 190 {}
N 1260 120 1400 120 {}
N 1400 120 1400 220 {}
N 1400 220 1500 220 {}
N 1540 30 1540 60 {}
N 1540 60 1540 100 {}
N 1540 100 1540 190 {}
N 1540 250 1540 280 {}
N 1540 280 1540 310 {}
N 1300 220 1340 220 {}
N 1340 220 1340 280 {}
N 1340 280 1540 280 {}
N 1760 220 1720 220 {}
N 1540 100 1760 100 {}
N 1760 100 1760 190 {}
N 1760 250 1760 280 {}
N 1760 280 1540 280 {}
N 2020 0 2020 -30 {}
N 1980 0 1960 0 {}
N 1960 0 1960 30 {}
N 2020 220 2020 250 {}
N 2020 30 2020 160 {}
N 2020 160 2020 190 {}
N 2020 160 1840 160 {}
N 1840 160 1840 220 {}
N 1840 220 1800 220 {}
N 1980 220 1920 220 {}
N 2540 0 2540 -30 {}
N 2600 0 2600 -30 {}
N 2540 30 2540 50 {}
N 2540 50 2570 50 {}
N 2570 50 2600 50 {}
N 2600 50 2600 30 {}
N 2570 50 2570 80 {}
N 2500 0 2460 0 {}
N 2640 0 2680 0 {}
N 2540 190 2540 160 {}
N 2600 190 2600 160 {}
N 2540 220 2540 240 {}
N 2540 240 2570 240 {}
N 2570 240 2600 240 {}
N 2600 240 2600 220 {}
N 2570 240 2570 270 {}
N 2500 190 2460 190 {}
N 2640 190 2680 190 {}
N 2540 380 2540 350 {}
N 2600 380 2600 350 {}
N 2540 410 2540 430 {}
N 2540 430 2570 430 {}
N 2570 430 2600 430 {}
N 2600 430 2600 410 {}
N 2570 430 2570 460 {}
N 2500 380 2460 380 {}
N 2640 380 2680 380 {}
N 2540 570 2540 540 {}
N 2600 570 2600 540 {}
N 2540 600 2540 620 {}
N 2540 620 2570 620 {}
N 2570 620 2600 620 {}
N 2600 620 2600 600 {}
N 2570 620 2570 650 {}
N 2500 570 2460 570 {}
N 2640 570 2680 570 {}
N 2900 0 2900 -30 {}
N 2960 0 2960 -30 {}
N 2900 30 2900 50 {}
N 2900 50 2930 50 {}
N 2930 50 2960 50 {}
N 2960 50 2960 30 {}
N 2930 50 2930 80 {}
N 2860 0 2820 0 {}
N 3000 0 3040 0 {}
N 2900 190 2900 160 {}
N 2960 190 2960 160 {}
N 2900 220 2900 240 {}
N 2900 240 2930 240 {}
N 2930 240 2960 240 {}
N 2960 240 2960 220 {}
N 2930 240 2930 270 {}
N 2860 190 2820 190 {}
N 3000 190 3040 190 {}
N 2900 380 2900 350 {}
N 2960 380 2960 350 {}
N 2900 410 2900 430 {}
N 2900 430 2930 430 {}
N 2930 430 2960 430 {}
N 2960 430 2960 410 {}
N 2930 430 2930 460 {}
N 2860 380 2820 380 {}
N 3000 380 3040 380 {}
N 2900 570 2900 540 {}
N 2960 570 2960 540 {}
N 2900 600 2900 620 {}
N 2900 620 2930 620 {}
N 2930 620 2960 620 {}
N 2960 620 2960 600 {}
N 2930 620 2930 650 {}
N 2860 570 2820 570 {}
N 3000 570 3040 570 {}
N 2460 -160 2460 -100 {}
N 2460 -100 2460 0 {}
N 2460 0 2460 190 {}
N 2460 190 2460 380 {}
N 2460 380 2460 570 {}
N 2680 -160 2680 -100 {}
N 2680 -100 2680 0 {}
N 2680 0 2680 190 {}
N 2680 190 2680 380 {}
N 2680 380 2680 570 {}
N 2820 -160 2820 -100 {}
N 2820 -100 2820 0 {}
N 2820 0 2820 190 {}
N 2820 190 2820 380 {}
N 2820 380 2820 570 {}
N 3040 -160 3040 -100 {}
N 3040 -100 3040 0 {}
N 3040 0 3040 190 {}
N 3040 190 3040 380 {}
N 3040 380 3040 570 {}
N 2460 -100 2380 -100 {}
N 3040 -100 3120 -100 {}
N -300 -120 -240 -120 {}
N -300 -40 -240 -40 {}
C {iopin.sym} -300 -120 0 1 {name=p0 lab=VDDA}
C {iopin.sym} -300 -40 0 1 {name=p1 lab=VSSA}
C {opin.sym} 2570 80 0 0 {name=p2 lab=IBN0}
C {opin.sym} 2570 270 0 0 {name=p3 lab=IBN1}
C {opin.sym} 2570 460 0 0 {name=p4 lab=IBN2}
C {opin.sym} 2570 650 0 0 {name=p5 lab=IBN3}
C {opin.sym} 2930 80 0 0 {name=p6 lab=IBN4}
C {opin.sym} 2930 270 0 0 {name=p7 lab=IBN5}
C {opin.sym} 2930 460 0 0 {name=p8 lab=IBN6}
C {opin.sym} 2930 650 0 0 {name=p9 lab=IBN7}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 1 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 220 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=40u l=1u ng=8 m=1 as=9.1p ad=7.6p ps=13.64u pd=3.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/rppd.sym} 260 330 0 0 {name=RS model=rppd spiceprefix=X w=1u l=47u b=2 m=1 body=VSSA hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 1 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 220 0 1 {name=MV1 model=sg13_lv_nmos spiceprefix=X w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 220 0 0 {name=MV2 model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/rppd.sym} 1540 340 0 0 {name=RV model=rppd spiceprefix=X w=0.5u l=26u b=3 m=1 body=VSSA hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 1 {name=MPV1 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 0 0 0 {name=MPV2 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=MO0 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 0 0 1 {name=MQ0 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 190 0 0 {name=MO1 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 190 0 1 {name=MQ1 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 380 0 0 {name=MO2 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 380 0 1 {name=MQ2 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 570 0 0 {name=MO3 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 570 0 1 {name=MQ3 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 0 0 0 {name=MO4 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 0 0 1 {name=MQ4 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 190 0 0 {name=MO5 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 190 0 1 {name=MQ5 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 380 0 0 {name=MO6 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 380 0 1 {name=MQ6 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 570 0 0 {name=MO7 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 570 0 1 {name=MQ7 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=9.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MSU model=sg13_lv_pmos spiceprefix=X w=0.15u l=20u ng=1 m=1 as=0.051p ad=0.051p ps=0.83u pd=0.83u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 0 {name=MSD model=sg13_lv_nmos spiceprefix=X w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 120 0 1 {name=MSK model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MWU model=sg13_lv_pmos spiceprefix=X w=0.15u l=20u ng=1 m=1 as=0.051p ad=0.051p ps=0.83u pd=0.83u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 220 0 0 {name=MWD model=sg13_lv_nmos spiceprefix=X w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 220 0 1 {name=MWK model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {capa.sym} 2380 -70 0 0 {name=cw_PG value=10f m=1 hide_texts=true}
C {capa.sym} 3120 -70 0 0 {name=cw_PV value=10f m=1 hide_texts=true}
C {vdd.sym} -20 -30 0 0 {name=l1 lab=VDDA global=false}
C {vdd.sym} 260 -30 0 0 {name=l2 lab=VDDA global=false}
C {gnd.sym} -20 250 0 0 {name=l3 lab=VSSA global=false}
C {gnd.sym} 290 220 0 0 {name=l4 lab=VSSA global=false}
C {gnd.sym} 260 360 0 0 {name=l5 lab=VSSA global=false}
C {lab_wire.sym} -20 100 0 0 {name=l6 lab=NG}
C {lab_wire.sym} 260 285 0 1 {name=l7 lab=NR}
C {gnd.sym} 600 150 0 0 {name=l8 lab=VSSA global=false}
C {vdd.sym} 860 -30 0 0 {name=l9 lab=VDDA global=false}
C {gnd.sym} 800 30 0 0 {name=l10 lab=VSSA global=false}
C {gnd.sym} 860 250 0 0 {name=l11 lab=VSSA global=false}
C {lab_pin.sym} 790 220 0 0 {name=l12 lab=NG}
C {lab_wire.sym} 860 70 0 1 {name=l13 lab=ST}
C {vdd.sym} 1260 -30 0 0 {name=l14 lab=VDDA global=false}
C {vdd.sym} 1540 -30 0 0 {name=l15 lab=VDDA global=false}
C {gnd.sym} 1260 250 0 0 {name=l16 lab=VSSA global=false}
C {gnd.sym} 1570 220 0 0 {name=l17 lab=VSSA global=false}
C {gnd.sym} 1540 370 0 0 {name=l18 lab=VSSA global=false}
C {lab_wire.sym} 1260 90 0 0 {name=l19 lab=VA}
C {lab_pin.sym} 1540 60 0 1 {name=l20 lab=PV}
C {lab_wire.sym} 1420 280 0 0 {name=l21 lab=VB}
C {gnd.sym} 1720 220 0 0 {name=l22 lab=VSSA global=false}
C {vdd.sym} 2020 -30 0 0 {name=l23 lab=VDDA global=false}
C {gnd.sym} 1960 30 0 0 {name=l24 lab=VSSA global=false}
C {gnd.sym} 2020 250 0 0 {name=l25 lab=VSSA global=false}
C {lab_pin.sym} 1920 220 0 0 {name=l26 lab=VB}
C {lab_wire.sym} 2020 90 0 1 {name=l27 lab=SW}
C {vdd.sym} 2540 -30 0 0 {name=l28 lab=VDDA global=false}
C {vdd.sym} 2600 -30 0 0 {name=l29 lab=VDDA global=false}
C {vdd.sym} 2540 160 0 0 {name=l30 lab=VDDA global=false}
C {vdd.sym} 2600 160 0 0 {name=l31 lab=VDDA global=false}
C {vdd.sym} 2540 350 0 0 {name=l32 lab=VDDA global=false}
C {vdd.sym} 2600 350 0 0 {name=l33 lab=VDDA global=false}
C {vdd.sym} 2540 540 0 0 {name=l34 lab=VDDA global=false}
C {vdd.sym} 2600 540 0 0 {name=l35 lab=VDDA global=false}
C {vdd.sym} 2900 -30 0 0 {name=l36 lab=VDDA global=false}
C {vdd.sym} 2960 -30 0 0 {name=l37 lab=VDDA global=false}
C {vdd.sym} 2900 160 0 0 {name=l38 lab=VDDA global=false}
C {vdd.sym} 2960 160 0 0 {name=l39 lab=VDDA global=false}
C {vdd.sym} 2900 350 0 0 {name=l40 lab=VDDA global=false}
C {vdd.sym} 2960 350 0 0 {name=l41 lab=VDDA global=false}
C {vdd.sym} 2900 540 0 0 {name=l42 lab=VDDA global=false}
C {vdd.sym} 2960 540 0 0 {name=l43 lab=VDDA global=false}
C {lab_pin.sym} 2460 -160 0 0 {name=l44 lab=PG}
C {lab_pin.sym} 2680 -160 0 1 {name=l45 lab=PV}
C {lab_pin.sym} 2820 -160 0 0 {name=l46 lab=PG}
C {lab_pin.sym} 3040 -160 0 1 {name=l47 lab=PV}
C {gnd.sym} 2380 -40 0 0 {name=l48 lab=VSSA global=false}
C {gnd.sym} 3120 -40 0 0 {name=l49 lab=VSSA global=false}
C {lab_pin.sym} 260 60 0 1 {name=l50 lab=PG}
C {vdd.sym} -240 -120 0 0 {name=l51 lab=VDDA global=false}
C {gnd.sym} -240 -40 0 0 {name=l52 lab=VSSA global=false}
T {MP1 8u/2u ng=2
mirror, long for
low output conductance} -28 -28 0 1 0.2 0.2 {}
T {MP2 8u/2u ng=2
mirror diode} 268 -28 0 0 0.2 0.2 {}
T {MN1 5u/1u
unit device, weak
inversion at 5 uA} -28 192 0 1 0.2 0.2 {}
T {MN2 40u/1u ng=8
eight units} 320 192 0 0 0.2 0.2 {}
T {RS rppd 1u/47u b=2
37 kohm, about 5 uA} 276 302 0 0 0.2 0.2 {}
T {In weak inversion this current rises with absolute
temperature, by about 55% from -40 to 85 C. Half of
each output comes from the Vgs/R loop, which falls
with temperature, so the sum moves about 10% over
the corners, mostly with the rppd sheet resistance.} -160 450 0 0 0.2 0.2 {}
T {constant-gm core} -160 -140 0 0 0.3 0.3 {}
T {MSK 1u/0.5u
kick, pulls the PMOS
gates down while
ST is high} 592 160 0 1 0.2 0.2 {}
T {MSU 0.15u/20u
keeps ST high while
the core is off} 868 -28 0 0 0.2 0.2 {}
T {MSD 5u/1u
copy of MN1, pulls ST
down once running} 868 192 0 0 0.2 0.2 {}
T {start-up of the core} 580 -140 0 0 0.3 0.3 {}
T {MPV1 8u/2u ng=2
feeds MV1} 1252 -28 0 1 0.2 0.2 {}
T {MPV2 8u/2u ng=2
mirror diode} 1548 -28 0 0 0.2 0.2 {}
T {MV1 2u/2u
its Vgs sits across RV} 1252 260 0 1 0.2 0.2 {}
T {MV2 2u/1u
drives RV from VA} 1600 192 0 0 0.2 0.2 {}
T {RV rppd 0.5u/26u b=3
55 kohm, about 5 uA} 1556 312 0 0 0.2 0.2 {}
T {Vgs/R loop} 1120 -140 0 0 0.3 0.3 {}
T {MWK 1u/0.5u
kick} 1752 160 0 1 0.2 0.2 {}
T {MWU 0.15u/20u
keeps SW high while
the loop is off} 2028 -28 0 0 0.2 0.2 {}
T {MWD 2u/2u
copy of MV1, pulls SW
down once running} 2028 192 0 0 0.2 0.2 {}
T {start-up of the loop} 1720 -140 0 0 0.3 0.3 {}
T {MWK feeds PV into VB rather than to ground. Pulling PV to
ground leaves MV2 no drain voltage, and the loop then
stays in the kick with 60 to 120 uA per output after a
slow ramp.} 1580 450 0 0 0.2 0.2 {}
T {The weak pull-ups MSU and MWU are the only static load
once both loops run, about 0.1 uA each.} 1580 540 0 0 0.2 0.2 {}
T {MO0} 2496 -28 0 1 0.2 0.2 {}
T {MQ0} 2644 -28 0 0 0.2 0.2 {}
T {MO1} 2496 162 0 1 0.2 0.2 {}
T {MQ1} 2644 162 0 0 0.2 0.2 {}
T {MO2} 2496 352 0 1 0.2 0.2 {}
T {MQ2} 2644 352 0 0 0.2 0.2 {}
T {MO3} 2496 542 0 1 0.2 0.2 {}
T {MQ3} 2644 542 0 0 0.2 0.2 {}
T {MO4} 2856 -28 0 1 0.2 0.2 {}
T {MQ4} 3004 -28 0 0 0.2 0.2 {}
T {MO5} 2856 162 0 1 0.2 0.2 {}
T {MQ5} 3004 162 0 0 0.2 0.2 {}
T {MO6} 2856 352 0 1 0.2 0.2 {}
T {MQ6} 3004 352 0 0 0.2 0.2 {}
T {MO7} 2856 542 0 1 0.2 0.2 {}
T {MQ7} 3004 542 0 0 0.2 0.2 {}
T {cw_PG 10f
estimated wire load
to eight outputs} 2364 -30 0 1 0.2 0.2 {}
T {cw_PV 10f
estimated wire load
to eight outputs} 3136 -98 0 0 0.2 0.2 {}
T {outputs, 5 uA from each reference} 2400 -280 0 0 0.3 0.3 {}
T {MO0 to MO7 8u/2u ng=2, copies of MP2
MQ0 to MQ7 8u/2u ng=2, copies of MPV2} 2400 -240 0 0 0.2 0.2 {}
T {bias: constant-gm and Vgs/R references summed into eight 10 uA PMOS outputs} -460 -330 0 0 0.4 0.4 {}
T {drawn by hand} -460 -290 0 0 0.25 0.25 {}
