v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -80 100 -80 100 80 -100 80 -100 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDA dir=inout}
L 4 0 -100 0 -80 {}
T {VDDA} 0 -76 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 97.5 2.5 102.5 {name=VSSA dir=inout}
L 4 0 80 0 100 {}
T {VSSA} 0 64 0 0 0.2 0.2 {hcenter=true}
B 5 117.5 -62.5 122.5 -57.5 {name=OUTP dir=inout}
L 4 120 -60 100 -60 {}
T {OUTP} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=OUTN dir=inout}
L 4 120 -40 100 -40 {}
T {OUTN} 95 -46 0 1 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=TEST dir=in}
L 4 -120 -60 -100 -60 {}
T {TEST} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=TRIM0 dir=in}
L 4 -120 -40 -100 -40 {}
T {TRIM0} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=TRIM1 dir=in}
L 4 -120 -20 -100 -20 {}
T {TRIM1} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=TRIM2 dir=in}
L 4 -120 0 -100 0 {}
T {TRIM2} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=TRIM3 dir=in}
L 4 -120 20 -100 20 {}
T {TRIM3} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=TRIM4 dir=in}
L 4 -120 40 -100 40 {}
T {TRIM4} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=IUN dir=inout}
L 4 -120 60 -100 60 {}
T {IUN} -95 54 0 0 0.2 0.2 {}
T {@symname} 0 106 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -124 0 0 0.25 0.25 {hcenter=true}
T {drawn by hand} 0 130 0 0 0.15 0.15 {hcenter=true hide=true}
