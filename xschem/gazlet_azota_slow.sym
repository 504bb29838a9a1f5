v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}

L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 100 40 -100 40 {}
L 4 -100 40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 120 0 100 0 {}
L 4 0 -60 0 -40 {}
L 4 0 60 0 40 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=a dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {a} -95 -6 0 0 0.15 0.15 {}
T {y} 95 -6 0 1 0.15 0.15 {}
T {vdd} 5 -36 0 0 0.15 0.15 {}
T {vss} 5 24 0 0 0.15 0.15 {}
T {@symname} -95 -64 0 0 0.2 0.2 {}
T {@name} -95 46 0 0 0.2 0.2 {}
