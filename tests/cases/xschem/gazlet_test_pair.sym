v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 -60 0 -40 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 57.5 -22.5 62.5 -17.5 {name=a dir=out}
B 5 57.5 17.5 62.5 22.5 {name=b dir=out}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -35 -80 0 0 0.2 0.2 {}
T {@name} -35 65 0 0 0.2 0.2 {}
T {a} 35 -25 0 1 0.15 0.15 {}
T {b} 35 15 0 1 0.15 0.15 {}
T {in} -35 -5 0 0 0.15 0.15 {}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
