v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -100 0 -30 {}
N 0 30 0 50 {}
N 0 50 0 70 {}
N 0 50 330 50 {}
N 330 50 600 50 {}
N 0 130 0 150 {}
N 0 150 0 170 {}
N 0 150 330 150 {}
N 330 150 600 150 {}
N 0 230 0 250 {}
N 0 250 0 270 {}
N 0 250 330 250 {}
N 330 250 600 250 {}
N 0 330 0 350 {}
N 0 350 0 370 {}
N 0 350 330 350 {}
N 330 350 600 350 {}
N 0 430 0 450 {}
N 0 450 0 470 {}
N 0 450 330 450 {}
N 330 450 600 450 {}
N 0 530 0 550 {}
N 0 550 0 570 {}
N 0 550 330 550 {}
N 330 550 600 550 {}
N 0 630 0 650 {}
N 0 650 0 670 {}
N 0 650 330 650 {}
N 330 650 600 650 {}
N 0 730 0 800 {}
N -400 -100 -260 -100 {}
N -260 -100 -200 -100 {}
N -200 -100 0 -100 {}
N -200 -100 -200 -60 {}
N -200 0 -200 20 {}
N -200 20 -260 20 {}
N -260 20 -260 -100 {}
N -400 800 -260 800 {}
N -260 800 -200 800 {}
N -200 800 0 800 {}
N -200 860 -200 880 {}
N -200 880 -260 880 {}
N -260 880 -260 800 {}
N -400 300 -340 300 {}
C {iopin.sym} -400 -100 0 1 {name=p0 lab=VREFP}
C {iopin.sym} -400 800 0 1 {name=p1 lab=VREFN}
C {iopin.sym} -400 300 0 1 {name=p2 lab=VSSA}
C {opin.sym} 600 650 0 0 {name=p3 lab=T1}
C {opin.sym} 600 550 0 0 {name=p4 lab=T2}
C {opin.sym} 600 450 0 0 {name=p5 lab=T3}
C {opin.sym} 600 350 0 0 {name=p6 lab=T4}
C {opin.sym} 600 250 0 0 {name=p7 lab=T5}
C {opin.sym} 600 150 0 0 {name=p8 lab=T6}
C {opin.sym} 600 50 0 0 {name=p9 lab=T7}
C {sg13g2_pr/rppd.sym} -200 -30 0 0 {name=RDU1 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R8 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R7 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R6 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R5 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R4 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R3 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R2 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R1 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA hide_texts=true}
C {sg13g2_pr/rppd.sym} -200 830 0 0 {name=RDU2 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA hide_texts=true}
C {capa.sym} 330 680 0 0 {name=cw_T1 value=10f m=1 hide_texts=true}
C {capa.sym} 330 580 0 0 {name=cw_T2 value=10f m=1 hide_texts=true}
C {capa.sym} 330 480 0 0 {name=cw_T3 value=10f m=1 hide_texts=true}
C {capa.sym} 330 380 0 0 {name=cw_T4 value=10f m=1 hide_texts=true}
C {capa.sym} 330 280 0 0 {name=cw_T5 value=10f m=1 hide_texts=true}
C {capa.sym} 330 180 0 0 {name=cw_T6 value=10f m=1 hide_texts=true}
C {capa.sym} 330 80 0 0 {name=cw_T7 value=10f m=1 hide_texts=true}
C {gnd.sym} 330 110 0 0 {name=l1 lab=VSSA global=false}
C {gnd.sym} 330 210 0 0 {name=l2 lab=VSSA global=false}
C {gnd.sym} 330 310 0 0 {name=l3 lab=VSSA global=false}
C {gnd.sym} 330 410 0 0 {name=l4 lab=VSSA global=false}
C {gnd.sym} 330 510 0 0 {name=l5 lab=VSSA global=false}
C {gnd.sym} 330 610 0 0 {name=l6 lab=VSSA global=false}
C {gnd.sym} 330 710 0 0 {name=l7 lab=VSSA global=false}
C {gnd.sym} -340 300 0 0 {name=l8 lab=VSSA global=false}
T {R8 rppd 4u/1.5u
115 ohm, so a tap settles
kickback in tens of ps} 16 -28 0 0 0.2 0.2 {}
T {R7 rppd 4u/1.5u
same segment} 16 72 0 0 0.2 0.2 {}
T {R6 rppd 4u/1.5u
same segment} 16 172 0 0 0.2 0.2 {}
T {R5 rppd 4u/1.5u
same segment} 16 272 0 0 0.2 0.2 {}
T {R4 rppd 4u/1.5u
same segment} 16 372 0 0 0.2 0.2 {}
T {R3 rppd 4u/1.5u
same segment} 16 472 0 0 0.2 0.2 {}
T {R2 rppd 4u/1.5u
same segment} 16 572 0 0 0.2 0.2 {}
T {R1 rppd 4u/1.5u
same segment} 16 672 0 0 0.2 0.2 {}
T {cw_T7 10f
tap route} 346 62 0 0 0.2 0.2 {}
T {cw_T6 10f
tap route} 346 162 0 0 0.2 0.2 {}
T {cw_T5 10f
tap route} 346 262 0 0 0.2 0.2 {}
T {cw_T4 10f
tap route, also trimref} 346 362 0 0 0.2 0.2 {}
T {cw_T3 10f
tap route, also trimref} 346 462 0 0 0.2 0.2 {}
T {cw_T2 10f
tap route} 346 562 0 0 0.2 0.2 {}
T {cw_T1 10f
tap route to slices 1 and 7} 346 662 0 0 0.2 0.2 {}
T {RDU1 rppd 4u/1.5u} -184 -58 0 0 0.2 0.2 {}
T {end dummy, shorted,
keeps the etch
of segment 8} -275 -20 0 1 0.2 0.2 {}
T {RDU2 rppd 4u/1.5u} -184 812 0 0 0.2 0.2 {}
T {end dummy, shorted} -275 840 0 1 0.2 0.2 {}
T {rppd bodies on VSSA} -470 330 0 0 0.2 0.2 {}
T {ladder: reference ladder, eight rppd segments of 25 mV} -560 -230 0 0 0.4 0.4 {}
T {drawn by hand} -560 -190 0 0 0.25 0.25 {}
