v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}

L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 120 -80 100 -80 {}
L 4 120 -40 100 -40 {}
L 4 120 0 100 0 {}
L 4 120 40 100 40 {}
L 4 120 80 100 80 {}
L 4 0 -140 0 -120 {}
L 4 0 140 0 120 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=ibias dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=pb dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=nb dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=vcp dir=out}
B 5 117.5 37.5 122.5 42.5 {name=vcn dir=out}
B 5 117.5 77.5 122.5 82.5 {name=vnull dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {ibias} -95 -86 0 0 0.15 0.15 {}
T {pb} 95 -86 0 1 0.15 0.15 {}
T {nb} 95 -46 0 1 0.15 0.15 {}
T {vcp} 95 -6 0 1 0.15 0.15 {}
T {vcn} 95 34 0 1 0.15 0.15 {}
T {vnull} 95 74 0 1 0.15 0.15 {}
T {vdd} 5 -116 0 0 0.15 0.15 {}
T {vss} 5 104 0 0 0.15 0.15 {}
T {@symname} -95 -144 0 0 0.2 0.2 {}
T {@name} -95 126 0 0 0.2 0.2 {}
