v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder: reference ladder, eight rppd segments of 25 mV} 0 -220 0 0 0.5 0.5 {}
T {typed out by cells/cellgen.py from cells/ladder.cell} 0 -180 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VREFP}
C {iopin.sym} -200 20 0 0 {name=p1 lab=VREFN}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSSA}
C {opin.sym} -200 60 0 0 {name=p3 lab=T1}
C {opin.sym} -200 80 0 0 {name=p4 lab=T2}
C {opin.sym} -200 100 0 0 {name=p5 lab=T3}
C {opin.sym} -200 120 0 0 {name=p6 lab=T4}
C {opin.sym} -200 140 0 0 {name=p7 lab=T5}
C {opin.sym} -200 160 0 0 {name=p8 lab=T6}
C {opin.sym} -200 180 0 0 {name=p9 lab=T7}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RDU1 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA}
C {lab_pin.sym} 200 -30 0 0 {name=l0 lab=VREFP}
C {lab_pin.sym} 200 30 0 0 {name=l1 lab=VREFP}
T {end dummy, shorted, keeps the etch of segment 8} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R8 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA}
C {lab_pin.sym} 600 -30 0 0 {name=l2 lab=VREFP}
C {lab_pin.sym} 600 30 0 0 {name=l3 lab=T7}
T {115 ohm, so a tap settles kickback in tens of ps} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R7 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA}
C {lab_pin.sym} 1000 -30 0 0 {name=l4 lab=T7}
C {lab_pin.sym} 1000 30 0 0 {name=l5 lab=T6}
T {same segment} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R6 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA}
C {lab_pin.sym} 1400 -30 0 0 {name=l6 lab=T6}
C {lab_pin.sym} 1400 30 0 0 {name=l7 lab=T5}
T {same segment} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R5 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA}
C {lab_pin.sym} 1800 -30 0 0 {name=l8 lab=T5}
C {lab_pin.sym} 1800 30 0 0 {name=l9 lab=T4}
T {same segment} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=R4 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA}
C {lab_pin.sym} 2200 -30 0 0 {name=l10 lab=T4}
C {lab_pin.sym} 2200 30 0 0 {name=l11 lab=T3}
T {same segment} 2260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R3 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA}
C {lab_pin.sym} 200 170 0 0 {name=l12 lab=T3}
C {lab_pin.sym} 200 230 0 0 {name=l13 lab=T2}
T {same segment} 260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R2 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA}
C {lab_pin.sym} 600 170 0 0 {name=l14 lab=T2}
C {lab_pin.sym} 600 230 0 0 {name=l15 lab=T1}
T {same segment} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=R1 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA}
C {lab_pin.sym} 1000 170 0 0 {name=l16 lab=T1}
C {lab_pin.sym} 1000 230 0 0 {name=l17 lab=VREFN}
T {same segment} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RDU2 model=rppd spiceprefix=X w=4u l=1.5u b=0 m=1 body=VSSA}
C {lab_pin.sym} 1400 170 0 0 {name=l18 lab=VREFN}
C {lab_pin.sym} 1400 230 0 0 {name=l19 lab=VREFN}
T {end dummy, shorted} 1460 240 0 0 0.2 0.2 {}
C {capa.sym} 1800 200 0 0 {name=cw_T1 value=10f m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l20 lab=T1}
C {lab_pin.sym} 1800 230 0 0 {name=l21 lab=VSSA}
T {tap route to slices 1 and 7} 1860 240 0 0 0.2 0.2 {}
C {capa.sym} 2200 200 0 0 {name=cw_T2 value=10f m=1}
C {lab_pin.sym} 2200 170 0 0 {name=l22 lab=T2}
C {lab_pin.sym} 2200 230 0 0 {name=l23 lab=VSSA}
T {tap route} 2260 240 0 0 0.2 0.2 {}
C {capa.sym} 200 400 0 0 {name=cw_T3 value=10f m=1}
C {lab_pin.sym} 200 370 0 0 {name=l24 lab=T3}
C {lab_pin.sym} 200 430 0 0 {name=l25 lab=VSSA}
T {tap route, also trimref} 260 440 0 0 0.2 0.2 {}
C {capa.sym} 600 400 0 0 {name=cw_T4 value=10f m=1}
C {lab_pin.sym} 600 370 0 0 {name=l26 lab=T4}
C {lab_pin.sym} 600 430 0 0 {name=l27 lab=VSSA}
T {tap route, also trimref} 660 440 0 0 0.2 0.2 {}
C {capa.sym} 1000 400 0 0 {name=cw_T5 value=10f m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l28 lab=T5}
C {lab_pin.sym} 1000 430 0 0 {name=l29 lab=VSSA}
T {tap route} 1060 440 0 0 0.2 0.2 {}
C {capa.sym} 1400 400 0 0 {name=cw_T6 value=10f m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l30 lab=T6}
C {lab_pin.sym} 1400 430 0 0 {name=l31 lab=VSSA}
T {tap route} 1460 440 0 0 0.2 0.2 {}
C {capa.sym} 1800 400 0 0 {name=cw_T7 value=10f m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l32 lab=T7}
C {lab_pin.sym} 1800 430 0 0 {name=l33 lab=VSSA}
T {tap route} 1860 440 0 0 0.2 0.2 {}
