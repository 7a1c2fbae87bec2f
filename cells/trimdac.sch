v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -320 470 -320 500 {}
N -400 410 -320 410 {}
N -320 410 -320 440 {}
N -320 410 -240 410 {}
N -240 410 -240 470 {}
N -240 470 -240 520 {}
N -280 470 -240 470 {}
N 20 170 20 20 {}
N 180 170 180 -20 {}
N 20 200 50 200 {}
N 180 200 140 200 {}
N 20 230 20 260 {}
N 20 260 100 260 {}
N 100 260 180 260 {}
N 180 260 180 230 {}
N 100 330 100 360 {}
N 100 260 100 300 {}
N 60 330 40 330 {}
N 40 330 40 520 {}
N 320 150 320 120 {}
N 320 250 320 280 {}
N 320 180 320 200 {}
N 320 200 320 220 {}
N 320 200 220 200 {}
N 360 150 380 150 {}
N 380 150 380 250 {}
N 380 250 360 250 {}
N -100 460 -60 460 {}
N -60 460 -60 200 {}
N -60 200 -20 200 {}
N -60 460 380 460 {}
N 380 460 380 250 {}
N 620 170 620 20 {}
N 780 170 780 -20 {}
N 620 200 650 200 {}
N 780 200 740 200 {}
N 620 230 620 260 {}
N 620 260 700 260 {}
N 700 260 780 260 {}
N 780 260 780 230 {}
N 700 330 700 360 {}
N 700 260 700 300 {}
N 660 330 640 330 {}
N 640 330 640 520 {}
N 920 150 920 120 {}
N 920 250 920 280 {}
N 920 180 920 200 {}
N 920 200 920 220 {}
N 920 200 820 200 {}
N 960 150 980 150 {}
N 980 150 980 250 {}
N 980 250 960 250 {}
N 500 460 540 460 {}
N 540 460 540 200 {}
N 540 200 580 200 {}
N 540 460 980 460 {}
N 980 460 980 250 {}
N 1220 170 1220 20 {}
N 1380 170 1380 -20 {}
N 1220 200 1250 200 {}
N 1380 200 1340 200 {}
N 1220 230 1220 260 {}
N 1220 260 1300 260 {}
N 1300 260 1380 260 {}
N 1380 260 1380 230 {}
N 1300 330 1300 360 {}
N 1300 260 1300 300 {}
N 1260 330 1240 330 {}
N 1240 330 1240 520 {}
N 1520 150 1520 120 {}
N 1520 250 1520 280 {}
N 1520 180 1520 200 {}
N 1520 200 1520 220 {}
N 1520 200 1420 200 {}
N 1560 150 1580 150 {}
N 1580 150 1580 250 {}
N 1580 250 1560 250 {}
N 1100 460 1140 460 {}
N 1140 460 1140 200 {}
N 1140 200 1180 200 {}
N 1140 460 1580 460 {}
N 1580 460 1580 250 {}
N 1820 170 1820 20 {}
N 1980 170 1980 -20 {}
N 1820 200 1850 200 {}
N 1980 200 1940 200 {}
N 1820 230 1820 260 {}
N 1820 260 1900 260 {}
N 1900 260 1980 260 {}
N 1980 260 1980 230 {}
N 1900 330 1900 360 {}
N 1900 260 1900 300 {}
N 1860 330 1840 330 {}
N 1840 330 1840 520 {}
N 2120 150 2120 120 {}
N 2120 250 2120 280 {}
N 2120 180 2120 200 {}
N 2120 200 2120 220 {}
N 2120 200 2020 200 {}
N 2160 150 2180 150 {}
N 2180 150 2180 250 {}
N 2180 250 2160 250 {}
N 1700 460 1740 460 {}
N 1740 460 1740 200 {}
N 1740 200 1780 200 {}
N 1740 460 2180 460 {}
N 2180 460 2180 250 {}
N 2420 170 2420 20 {}
N 2580 170 2580 -20 {}
N 2420 200 2450 200 {}
N 2580 200 2540 200 {}
N 2420 230 2420 260 {}
N 2420 260 2500 260 {}
N 2500 260 2580 260 {}
N 2580 260 2580 230 {}
N 2500 330 2500 360 {}
N 2500 260 2500 300 {}
N 2460 330 2440 330 {}
N 2440 330 2440 520 {}
N 2720 150 2720 120 {}
N 2720 250 2720 280 {}
N 2720 180 2720 200 {}
N 2720 200 2720 220 {}
N 2720 200 2620 200 {}
N 2760 150 2780 150 {}
N 2780 150 2780 250 {}
N 2780 250 2760 250 {}
N 2300 460 2340 460 {}
N 2340 460 2340 200 {}
N 2340 200 2380 200 {}
N 2340 460 2780 460 {}
N 2780 460 2780 250 {}
N 3020 170 3020 -20 {}
N 3020 200 3050 200 {}
N 3180 200 3180 170 {}
N 3020 230 3020 260 {}
N 3020 260 3100 260 {}
N 3100 260 3180 260 {}
N 3180 260 3180 230 {}
N 3100 330 3100 360 {}
N 3100 260 3100 300 {}
N 3060 330 3040 330 {}
N 3040 330 3040 520 {}
N 2900 460 2940 460 {}
N 2940 460 2940 200 {}
N 2940 200 2980 200 {}
N 2940 460 3260 460 {}
N 3260 460 3260 200 {}
N 3260 200 3220 200 {}
N 20 20 620 20 {}
N 620 20 1220 20 {}
N 1220 20 1820 20 {}
N 1820 20 2420 20 {}
N 2420 20 3420 20 {}
N 180 -20 780 -20 {}
N 780 -20 1380 -20 {}
N 1380 -20 1980 -20 {}
N 1980 -20 2580 -20 {}
N 2580 -20 3020 -20 {}
N 3020 -20 3420 -20 {}
N -240 520 40 520 {}
N 40 520 640 520 {}
N 640 520 1240 520 {}
N 1240 520 1840 520 {}
N 1840 520 2440 520 {}
N 2440 520 3040 520 {}
N -400 -160 -340 -160 {}
N -400 -80 -340 -80 {}
C {iopin.sym} -400 -160 0 1 {name=p0 lab=VDDA}
C {iopin.sym} -400 -80 0 1 {name=p1 lab=VSSA}
C {iopin.sym} 3420 20 0 0 {name=p2 lab=OUTP}
C {iopin.sym} 3420 -20 0 0 {name=p3 lab=OUTN}
C {ipin.sym} 2900 460 0 0 {name=p4 lab=TEST}
C {ipin.sym} -100 460 0 0 {name=p5 lab=TRIM0}
C {ipin.sym} 500 460 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} 1100 460 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} 1700 460 0 0 {name=p8 lab=TRIM3}
C {ipin.sym} 2300 460 0 0 {name=p9 lab=TRIM4}
C {iopin.sym} -400 410 0 1 {name=p10 lab=IUN}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 470 0 1 {name=MU model=sg13_lv_nmos spiceprefix=X w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {gnd.sym} -320 500 0 0 {name=l1 lab=VSSA global=false}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MSP0 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 1 {name=MSN0 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {gnd.sym} 50 200 0 0 {name=l2 lab=VSSA global=false}
C {gnd.sym} 140 200 0 0 {name=l3 lab=VSSA global=false}
C {lab_wire.sym} 60 260 0 0 {name=l4 lab=N0}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 330 0 0 {name=MC0 model=sg13_lv_nmos spiceprefix=X w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {gnd.sym} 100 360 0 0 {name=l5 lab=VSSA global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 150 0 1 {name=MIP0 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 250 0 1 {name=MIN0 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {vdd.sym} 320 120 0 0 {name=l6 lab=VDDA global=false}
C {gnd.sym} 320 280 0 0 {name=l7 lab=VSSA global=false}
C {lab_wire.sym} 280 200 0 0 {name=l8 lab=TRIMB0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MSP1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 1 {name=MSN1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {gnd.sym} 650 200 0 0 {name=l9 lab=VSSA global=false}
C {gnd.sym} 740 200 0 0 {name=l10 lab=VSSA global=false}
C {lab_wire.sym} 660 260 0 0 {name=l11 lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 330 0 0 {name=MC1 model=sg13_lv_nmos spiceprefix=X w=2u l=4u ng=2 m=1 as=0.68p ad=0.38p ps=3.36u pd=0.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {gnd.sym} 700 360 0 0 {name=l12 lab=VSSA global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 150 0 1 {name=MIP1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 250 0 1 {name=MIN1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {vdd.sym} 920 120 0 0 {name=l13 lab=VDDA global=false}
C {gnd.sym} 920 280 0 0 {name=l14 lab=VSSA global=false}
C {lab_wire.sym} 880 200 0 0 {name=l15 lab=TRIMB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MSP2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 1 {name=MSN2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {gnd.sym} 1250 200 0 0 {name=l16 lab=VSSA global=false}
C {gnd.sym} 1340 200 0 0 {name=l17 lab=VSSA global=false}
C {lab_wire.sym} 1260 260 0 0 {name=l18 lab=N2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 330 0 0 {name=MC2 model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=4 m=1 as=1.06p ad=0.76p ps=4.12u pd=1.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {gnd.sym} 1300 360 0 0 {name=l19 lab=VSSA global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 150 0 1 {name=MIP2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 250 0 1 {name=MIN2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {vdd.sym} 1520 120 0 0 {name=l20 lab=VDDA global=false}
C {gnd.sym} 1520 280 0 0 {name=l21 lab=VSSA global=false}
C {lab_wire.sym} 1480 200 0 0 {name=l22 lab=TRIMB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MSP3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 1 {name=MSN3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {gnd.sym} 1850 200 0 0 {name=l23 lab=VSSA global=false}
C {gnd.sym} 1940 200 0 0 {name=l24 lab=VSSA global=false}
C {lab_wire.sym} 1860 260 0 0 {name=l25 lab=N3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 330 0 0 {name=MC3 model=sg13_lv_nmos spiceprefix=X w=8u l=4u ng=8 m=1 as=1.82p ad=1.52p ps=5.64u pd=3.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {gnd.sym} 1900 360 0 0 {name=l26 lab=VSSA global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 150 0 1 {name=MIP3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 250 0 1 {name=MIN3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {vdd.sym} 2120 120 0 0 {name=l27 lab=VDDA global=false}
C {gnd.sym} 2120 280 0 0 {name=l28 lab=VSSA global=false}
C {lab_wire.sym} 2080 200 0 0 {name=l29 lab=TRIMB3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MSP4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 1 {name=MSN4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {gnd.sym} 2450 200 0 0 {name=l30 lab=VSSA global=false}
C {gnd.sym} 2540 200 0 0 {name=l31 lab=VSSA global=false}
C {lab_wire.sym} 2460 260 0 0 {name=l32 lab=N4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 330 0 0 {name=MC4 model=sg13_lv_nmos spiceprefix=X w=16u l=4u ng=16 m=1 as=3.34p ad=3.04p ps=8.68u pd=6.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {gnd.sym} 2500 360 0 0 {name=l33 lab=VSSA global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 150 0 1 {name=MIP4 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 250 0 1 {name=MIN4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {vdd.sym} 2720 120 0 0 {name=l34 lab=VDDA global=false}
C {gnd.sym} 2720 280 0 0 {name=l35 lab=VSSA global=false}
C {lab_wire.sym} 2680 200 0 0 {name=l36 lab=TRIMB4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MST model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 1 {name=MSD model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {gnd.sym} 3050 200 0 0 {name=l37 lab=VSSA global=false}
C {vdd.sym} 3180 170 0 0 {name=l38 lab=VDDA global=false}
C {lab_wire.sym} 3060 260 0 0 {name=l39 lab=NT}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 330 0 0 {name=MCT model=sg13_lv_nmos spiceprefix=X w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" hide_texts=true}
C {gnd.sym} 3100 360 0 0 {name=l40 lab=VSSA global=false}
C {vdd.sym} -340 -160 0 0 {name=l41 lab=VDDA global=false}
C {gnd.sym} -340 -80 0 0 {name=l42 lab=VSSA global=false}
T {MU 1u/4u
unit diode, takes the
0.54 uA unit from trimref} -450 520 0 0 0.2 0.2 {}
T {MSP0} 28 150 0 0 0.2 0.2 {}
T {MSN0} 172 150 0 1 0.2 0.2 {}
T {MC0} 108 302 0 0 0.2 0.2 {}
T {MIP0} 312 140 0 1 0.2 0.2 {}
T {MIN0} 312 258 0 1 0.2 0.2 {}
T {MC0 1u/4u, unit sink, long L for matching at 0.54 uA
MSP0, MSN0 0.5u/0.13u, bit 0 to OUTP raises the threshold
MIP0 1u/0.13u, MIN0 0.5u/0.13u, bit inverter} -100 600 0 0 0.2 0.2 {}
T {MSP1} 628 150 0 0 0.2 0.2 {}
T {MSN1} 772 150 0 1 0.2 0.2 {}
T {MC1} 708 302 0 0 0.2 0.2 {}
T {MIP1} 912 140 0 1 0.2 0.2 {}
T {MIN1} 912 258 0 1 0.2 0.2 {}
T {MC1 2u/4u ng=2, 2 unit fingers
MSP1, MSN1 0.5u/0.13u, bit 1 to OUTP raises the threshold
MIP1 1u/0.13u, MIN1 0.5u/0.13u, bit inverter} 500 600 0 0 0.2 0.2 {}
T {MSP2} 1228 150 0 0 0.2 0.2 {}
T {MSN2} 1372 150 0 1 0.2 0.2 {}
T {MC2} 1308 302 0 0 0.2 0.2 {}
T {MIP2} 1512 140 0 1 0.2 0.2 {}
T {MIN2} 1512 258 0 1 0.2 0.2 {}
T {MC2 4u/4u ng=4, 4 unit fingers
MSP2, MSN2 0.5u/0.13u, bit 2 to OUTP raises the threshold
MIP2 1u/0.13u, MIN2 0.5u/0.13u, bit inverter} 1100 600 0 0 0.2 0.2 {}
T {MSP3} 1828 150 0 0 0.2 0.2 {}
T {MSN3} 1972 150 0 1 0.2 0.2 {}
T {MC3} 1908 302 0 0 0.2 0.2 {}
T {MIP3} 2112 140 0 1 0.2 0.2 {}
T {MIN3} 2112 258 0 1 0.2 0.2 {}
T {MC3 8u/4u ng=8, 8 unit fingers
MSP3, MSN3 0.5u/0.13u, bit 3 to OUTP raises the threshold
MIP3 1u/0.13u, MIN3 0.5u/0.13u, bit inverter} 1700 600 0 0 0.2 0.2 {}
T {MSP4} 2428 150 0 0 0.2 0.2 {}
T {MSN4} 2572 150 0 1 0.2 0.2 {}
T {MC4} 2508 302 0 0 0.2 0.2 {}
T {MIP4} 2712 140 0 1 0.2 0.2 {}
T {MIN4} 2712 258 0 1 0.2 0.2 {}
T {MC4 16u/4u ng=16, 16 unit fingers
MSP4, MSN4 0.5u/0.13u, bit 4 to OUTP raises the threshold
MIP4 1u/0.13u, MIN4 0.5u/0.13u, bit inverter} 2300 600 0 0 0.2 0.2 {}
T {MST} 3028 150 0 0 0.2 0.2 {}
T {MSD} 3172 230 0 1 0.2 0.2 {}
T {MCT} 3108 302 0 0 0.2 0.2 {}
T {MCT 1u/4u, test-mode unit, half a code
MST 0.5u/0.13u, test mode: lowers the threshold by half a code so the search rounds
MSD 0.5u/0.13u, mission mode: unit dumped to VDDA, no differential current} 2900 600 0 0 0.2 0.2 {}
T {trimdac: 5-bit steered current trim, offset binary, plus the test-mode half-code unit} -540 -300 0 0 0.4 0.4 {}
T {typed out by cells/trimdac.py} -540 -260 0 0 0.25 0.25 {}
