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
L 4 -100 120 100 120 {}
L 4 -100 -20 -100 120 {}
L 4 100 -20 100 120 {}
T {@symname} -60 125 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
B 5 117.5 -2.5 122.5 2.5 {name=VDDA dir=inout}
L 7 120 0 100 0 {}
T {VDDA} 95 -5 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VSSA dir=inout}
L 7 120 20 100 20 {}
T {VSSA} 95 15 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=OUTP dir=inout}
L 7 120 40 100 40 {}
T {OUTP} 95 35 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=OUTN dir=inout}
L 7 120 60 100 60 {}
T {OUTN} 95 55 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=TEST dir=in}
L 7 -120 0 -100 0 {}
T {TEST} -95 -5 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=TRIM0 dir=in}
L 7 -120 20 -100 20 {}
T {TRIM0} -95 15 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=TRIM1 dir=in}
L 7 -120 40 -100 40 {}
T {TRIM1} -95 35 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=TRIM2 dir=in}
L 7 -120 60 -100 60 {}
T {TRIM2} -95 55 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=TRIM3 dir=in}
L 7 -120 80 -100 80 {}
T {TRIM3} -95 75 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=TRIM4 dir=in}
L 7 -120 100 -100 100 {}
T {TRIM4} -95 95 0 0 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=IUN dir=inout}
L 7 120 80 100 80 {}
T {IUN} 95 75 0 1 0.2 0.2 {}
