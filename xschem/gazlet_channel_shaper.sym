v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 100 -40 120 -40 {}
L 4 -120 40 -100 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inn dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=out dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=nb dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {inn} -95 -46 0 0 0.15 0.15 {}
T {inp} -95 -6 0 0 0.15 0.15 {}
T {out} 95 -46 0 1 0.15 0.15 {}
T {nb} -95 34 0 0 0.15 0.15 {}
T {vdd} 5 -76 0 0 0.15 0.15 {}
T {vss} 5 64 0 0 0.15 0.15 {}
T {@symname} -95 -104 0 0 0.2 0.2 {}
T {@name} -95 86 0 0 0.2 0.2 {}
