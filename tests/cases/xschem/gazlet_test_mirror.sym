v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 40 -20 60 -20 {}
L 4 -60 0 -40 0 {}
L 4 40 20 60 20 {}
L 4 0 40 0 60 {}
B 5 57.5 -22.5 62.5 -17.5 {name=out dir=out}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 17.5 62.5 22.5 {name=tap dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -35 -60 0 0 0.2 0.2 {}
T {@name} -35 45 0 0 0.2 0.2 {}
T {out} 35 -25 0 1 0.15 0.15 {}
T {in} -35 -5 0 0 0.15 0.15 {}
T {tap} 35 15 0 1 0.15 0.15 {}
T {vss} 5 25 0 0 0.15 0.15 {}
