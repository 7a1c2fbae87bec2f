v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 100 100 100 {}
L 4 -100 -20 -100 100 {}
L 4 100 -20 100 100 {}
T {@symname} -60 105 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
B 5 117.5 -2.5 122.5 2.5 {name=VDDA dir=inout}
L 7 120 0 100 0 {}
T {VDDA} 95 -5 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VSSA dir=inout}
L 7 120 20 100 20 {}
T {VSSA} 95 15 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INP dir=in}
L 7 -120 0 -100 0 {}
T {INP} -95 -5 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
L 7 -120 20 -100 20 {}
T {INN} -95 15 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=REFP dir=in}
L 7 -120 40 -100 40 {}
T {REFP} -95 35 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=REFN dir=in}
L 7 -120 60 -100 60 {}
T {REFN} -95 55 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=EQ dir=in}
L 7 -120 80 -100 80 {}
T {EQ} -95 75 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=OUTP dir=out}
L 7 120 40 100 40 {}
T {OUTP} 95 35 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=OUTN dir=out}
L 7 120 60 100 60 {}
T {OUTN} 95 55 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=IBN dir=inout}
L 7 120 80 100 80 {}
T {IBN} 95 75 0 1 0.2 0.2 {}
