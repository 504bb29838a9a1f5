v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}

L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 120 -20 100 -20 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=a dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=b dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=y dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {a} -95 -26 0 0 0.15 0.15 {}
T {b} -95 14 0 0 0.15 0.15 {}
T {y} 95 -26 0 1 0.15 0.15 {}
T {vdd} 5 -56 0 0 0.15 0.15 {}
T {vss} 5 44 0 0 0.15 0.15 {}
T {@symname} -95 -84 0 0 0.2 0.2 {}
T {@name} -95 66 0 0 0.2 0.2 {}
