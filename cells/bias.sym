v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -90 100 -90 100 90 -100 90 -100 -90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDDA dir=inout}
L 4 0 -110 0 -90 {}
T {VDDA} 0 -86 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 107.5 2.5 112.5 {name=VSSA dir=inout}
L 4 0 90 0 110 {}
T {VSSA} 0 74 0 0 0.2 0.2 {hcenter=true}
B 5 117.5 -72.5 122.5 -67.5 {name=IBN0 dir=out}
L 4 120 -70 100 -70 {}
T {IBN0} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=IBN1 dir=out}
L 4 120 -50 100 -50 {}
T {IBN1} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=IBN2 dir=out}
L 4 120 -30 100 -30 {}
T {IBN2} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=IBN3 dir=out}
L 4 120 -10 100 -10 {}
T {IBN3} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=IBN4 dir=out}
L 4 120 10 100 10 {}
T {IBN4} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=IBN5 dir=out}
L 4 120 30 100 30 {}
T {IBN5} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=IBN6 dir=out}
L 4 120 50 100 50 {}
T {IBN6} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=IBN7 dir=out}
L 4 120 70 100 70 {}
T {IBN7} 95 64 0 1 0.2 0.2 {}
T {@symname} 0 116 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -134 0 0 0.25 0.25 {hcenter=true}
T {drawn by hand} 0 140 0 0 0.15 0.15 {hcenter=true hide=true}
