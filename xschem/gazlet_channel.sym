v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 100 -160 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -160 {}
L 4 -120 -120 -100 -120 {}
L 4 100 -120 120 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
L 4 100 -80 120 -80 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 100 80 120 80 {}
L 4 100 120 120 120 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=in dir=in}
B 5 117.5 -122.5 122.5 -117.5 {name=out dir=out}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vref dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ibias dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=clk dir=in}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=pre dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=pz dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=sum dir=out}
B 5 117.5 37.5 122.5 42.5 {name=blr dir=out}
B 5 117.5 77.5 122.5 82.5 {name=blrb dir=out}
B 5 117.5 117.5 122.5 122.5 {name=blrf dir=out}
T {in} -95 -126 0 0 0.15 0.15 {}
T {out} 95 -126 0 1 0.15 0.15 {}
T {vref} -95 -86 0 0 0.15 0.15 {}
T {ibias} -95 -46 0 0 0.15 0.15 {}
T {clk} -95 -6 0 0 0.15 0.15 {}
T {vdd} 5 -156 0 0 0.15 0.15 {}
T {vss} 5 144 0 0 0.15 0.15 {}
T {pre} 95 -86 0 1 0.15 0.15 {}
T {pz} 95 -46 0 1 0.15 0.15 {}
T {sum} 95 -6 0 1 0.15 0.15 {}
T {blr} 95 34 0 1 0.15 0.15 {}
T {blrb} 95 74 0 1 0.15 0.15 {}
T {blrf} 95 114 0 1 0.15 0.15 {}
T {@symname} -95 -184 0 0 0.2 0.2 {}
T {@name} -95 166 0 0 0.2 0.2 {}
