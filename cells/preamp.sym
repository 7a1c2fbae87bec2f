v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -70 100 -70 100 70 -100 70 -100 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDDA dir=inout}
L 4 0 -90 0 -70 {}
T {VDDA} 0 -66 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 87.5 2.5 92.5 {name=VSSA dir=inout}
L 4 0 70 0 90 {}
T {VSSA} 0 54 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -52.5 -117.5 -47.5 {name=INP dir=in}
L 4 -120 -50 -100 -50 {}
T {INP} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=INN dir=in}
L 4 -120 -30 -100 -30 {}
T {INN} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=REFP dir=in}
L 4 -120 -10 -100 -10 {}
T {REFP} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=REFN dir=in}
L 4 -120 10 -100 10 {}
T {REFN} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=EQ dir=in}
L 4 -120 30 -100 30 {}
T {EQ} -95 24 0 0 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=OUTP dir=out}
L 4 120 -50 100 -50 {}
T {OUTP} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=OUTN dir=out}
L 4 120 -30 100 -30 {}
T {OUTN} 95 -36 0 1 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=IBN dir=inout}
L 4 -120 50 -100 50 {}
T {IBN} -95 44 0 0 0.2 0.2 {}
T {@symname} 0 96 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -114 0 0 0.25 0.25 {hcenter=true}
T {drawn by hand} 0 120 0 0 0.15 0.15 {hcenter=true hide=true}
