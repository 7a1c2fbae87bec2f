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
B 5 -122.5 -62.5 -117.5 -57.5 {name=VREFP dir=inout}
L 4 -120 -60 -100 -60 {}
T {VREFP} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VREFN dir=inout}
L 4 -120 -40 -100 -40 {}
T {VREFN} -95 -46 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSSA dir=inout}
L 4 0 80 0 100 {}
T {VSSA} 0 64 0 0 0.2 0.2 {hcenter=true}
B 5 117.5 57.5 122.5 62.5 {name=T1 dir=out}
L 4 120 60 100 60 {}
T {T1} 95 54 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=T2 dir=out}
L 4 120 40 100 40 {}
T {T2} 95 34 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=T3 dir=out}
L 4 120 20 100 20 {}
T {T3} 95 14 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=T4 dir=out}
L 4 120 0 100 0 {}
T {T4} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=T5 dir=out}
L 4 120 -20 100 -20 {}
T {T5} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=T6 dir=out}
L 4 120 -40 100 -40 {}
T {T6} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=T7 dir=out}
L 4 120 -60 100 -60 {}
T {T7} 95 -66 0 1 0.2 0.2 {}
T {@symname} 0 106 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -124 0 0 0.25 0.25 {hcenter=true}
T {drawn by hand} 0 130 0 0 0.15 0.15 {hcenter=true hide=true}
