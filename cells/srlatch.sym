v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -40 100 -40 100 40 -100 40 -100 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDDA dir=inout}
L 4 0 -60 0 -40 {}
T {VDDA} 0 -36 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 57.5 2.5 62.5 {name=VSSA dir=inout}
L 4 0 40 0 60 {}
T {VSSA} 0 24 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -22.5 -117.5 -17.5 {name=S dir=in}
L 4 -120 -20 -100 -20 {}
T {S} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=R dir=in}
L 4 -120 0 -100 0 {}
T {R} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=Q dir=out}
L 4 120 -20 100 -20 {}
T {Q} 95 -26 0 1 0.2 0.2 {}
T {@symname} 0 66 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -84 0 0 0.25 0.25 {hcenter=true}
T {drawn by hand} 0 90 0 0 0.15 0.15 {hcenter=true hide=true}
