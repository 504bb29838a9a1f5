v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 100 -80 120 -80 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=ibias dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=pb dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=pbl dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=vcpl dir=out}
B 5 117.5 37.5 122.5 42.5 {name=nbl dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {ibias} -95 -86 0 0 0.15 0.15 {}
T {pb} 95 -86 0 1 0.15 0.15 {}
T {pbl} 95 -46 0 1 0.15 0.15 {}
T {vcpl} 95 -6 0 1 0.15 0.15 {}
T {nbl} 95 34 0 1 0.15 0.15 {}
T {vdd} 5 -96 0 0 0.15 0.15 {}
T {vss} 5 84 0 0 0.15 0.15 {}
T {@symname} -95 -124 0 0 0.2 0.2 {}
T {@name} -95 106 0 0 0.2 0.2 {}
