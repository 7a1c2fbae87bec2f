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
L 4 -100 60 100 60 {}
L 4 -100 -20 -100 60 {}
L 4 100 -20 100 60 {}
T {@symname} -60 65 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
B 5 117.5 -2.5 122.5 2.5 {name=VDDA dir=inout}
L 7 120 0 100 0 {}
T {VDDA} 95 -5 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VSSA dir=inout}
L 7 120 20 100 20 {}
T {VSSA} 95 15 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VIN dir=in}
L 7 -120 0 -100 0 {}
T {VIN} -95 -5 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VOUT dir=out}
L 7 120 40 100 40 {}
T {VOUT} 95 35 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=CKS dir=in}
L 7 -120 20 -100 20 {}
T {CKS} -95 15 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=CKSB dir=in}
L 7 -120 40 -100 40 {}
T {CKSB} -95 35 0 0 0.2 0.2 {}
