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
L 4 -100 200 100 200 {}
L 4 -100 -20 -100 200 {}
L 4 100 -20 100 200 {}
T {@symname} -60 205 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
B 5 117.5 -2.5 122.5 2.5 {name=VDDA dir=inout}
L 7 120 0 100 0 {}
T {VDDA} 95 -5 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VSSA dir=inout}
L 7 120 20 100 20 {}
T {VSSA} 95 15 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=REFA dir=in}
L 7 -120 0 -100 0 {}
T {REFA} -95 -5 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=REFB dir=in}
L 7 -120 20 -100 20 {}
T {REFB} -95 15 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=IBN dir=inout}
L 7 120 40 100 40 {}
T {IBN} 95 35 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=IUN0 dir=out}
L 7 120 60 100 60 {}
T {IUN0} 95 55 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=IUN1 dir=out}
L 7 120 80 100 80 {}
T {IUN1} 95 75 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=IUN2 dir=out}
L 7 120 100 100 100 {}
T {IUN2} 95 95 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=IUN3 dir=out}
L 7 120 120 100 120 {}
T {IUN3} 95 115 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=IUN4 dir=out}
L 7 120 140 100 140 {}
T {IUN4} 95 135 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=IUN5 dir=out}
L 7 120 160 100 160 {}
T {IUN5} 95 155 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=IUN6 dir=out}
L 7 120 180 100 180 {}
T {IUN6} 95 175 0 1 0.2 0.2 {}
