v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -60 100 -60 100 60 -100 60 -100 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
L 4 0 -80 0 -60 {}
T {VDDA} 0 -56 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 77.5 2.5 82.5 {name=VSSA dir=inout}
L 4 0 60 0 80 {}
T {VSSA} 0 44 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in}
L 4 -120 -40 -100 -40 {}
T {INP} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INN dir=in}
L 4 -120 -20 -100 -20 {}
T {INN} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=REFP dir=in}
L 4 -120 0 -100 0 {}
T {REFP} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=REFN dir=in}
L 4 -120 20 -100 20 {}
T {REFN} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=TEST dir=in}
L 4 -120 40 -100 40 {}
T {TEST} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=OUTP dir=out}
L 4 120 -40 100 -40 {}
T {OUTP} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTN dir=out}
L 4 120 -20 100 -20 {}
T {OUTN} 95 -26 0 1 0.2 0.2 {}
T {@symname} 0 86 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -104 0 0 0.25 0.25 {hcenter=true}
T {drawn by hand} 0 110 0 0 0.15 0.15 {hcenter=true hide=true}
