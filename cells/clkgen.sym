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
B 5 -122.5 -2.5 -117.5 2.5 {name=CLK dir=in}
L 7 -120 0 -100 0 {}
T {CLK} -95 -5 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=CKS dir=out}
L 7 120 40 100 40 {}
T {CKS} 95 35 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=CKSB dir=out}
L 7 120 60 100 60 {}
T {CKSB} 95 55 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=EQ dir=out}
L 7 120 80 100 80 {}
T {EQ} 95 75 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=LCK dir=out}
L 7 120 100 100 100 {}
T {LCK} 95 95 0 1 0.2 0.2 {}
