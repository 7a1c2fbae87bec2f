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
B 5 -122.5 -62.5 -117.5 -57.5 {name=REFA dir=in}
L 4 -120 -60 -100 -60 {}
T {REFA} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=REFB dir=in}
L 4 -120 -40 -100 -40 {}
T {REFB} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IBN dir=inout}
L 4 -120 -20 -100 -20 {}
T {IBN} -95 -26 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=IUN0 dir=out}
L 4 120 -60 100 -60 {}
T {IUN0} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=IUN1 dir=out}
L 4 120 -40 100 -40 {}
T {IUN1} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=IUN2 dir=out}
L 4 120 -20 100 -20 {}
T {IUN2} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=IUN3 dir=out}
L 4 120 0 100 0 {}
T {IUN3} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=IUN4 dir=out}
L 4 120 20 100 20 {}
T {IUN4} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=IUN5 dir=out}
L 4 120 40 100 40 {}
T {IUN5} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=IUN6 dir=out}
L 4 120 60 100 60 {}
T {IUN6} 95 54 0 1 0.2 0.2 {}
T {@symname} 0 106 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -124 0 0 0.25 0.25 {hcenter=true}
T {drawn by hand} 0 130 0 0 0.15 0.15 {hcenter=true hide=true}
