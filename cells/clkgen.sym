v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -50 100 -50 100 50 -100 50 -100 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDDA dir=inout}
L 4 0 -70 0 -50 {}
T {VDDA} 0 -46 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 67.5 2.5 72.5 {name=VSSA dir=inout}
L 4 0 50 0 70 {}
T {VSSA} 0 34 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -32.5 -117.5 -27.5 {name=CLK dir=in}
L 4 -120 -30 -100 -30 {}
T {CLK} -95 -36 0 0 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=CKS dir=out}
L 4 120 -30 100 -30 {}
T {CKS} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=CKSB dir=out}
L 4 120 -10 100 -10 {}
T {CKSB} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=EQ dir=out}
L 4 120 10 100 10 {}
T {EQ} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=LCK dir=out}
L 4 120 30 100 30 {}
T {LCK} 95 24 0 1 0.2 0.2 {}
T {@symname} 0 76 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -94 0 0 0.25 0.25 {hcenter=true}
T {drawn by hand} 0 100 0 0 0.15 0.15 {hcenter=true hide=true}
