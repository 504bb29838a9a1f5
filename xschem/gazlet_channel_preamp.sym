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
L 4 -120 -60 -100 -60 {}
L 4 100 -60 120 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=in dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=pre dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=pbl dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=vcpl dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {in} -95 -66 0 0 0.15 0.15 {}
T {pre} 95 -66 0 1 0.15 0.15 {}
T {pbl} -95 -26 0 0 0.15 0.15 {}
T {vcpl} -95 14 0 0 0.15 0.15 {}
T {vdd} 5 -96 0 0 0.15 0.15 {}
T {vss} 5 84 0 0 0.15 0.15 {}
T {@symname} -95 -124 0 0 0.2 0.2 {}
T {@name} -95 106 0 0 0.2 0.2 {}
