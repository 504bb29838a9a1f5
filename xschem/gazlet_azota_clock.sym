v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}

L 4 -100 -260 100 -260 {}
L 4 100 -260 100 260 {}
L 4 100 260 -100 260 {}
L 4 -100 260 -100 -260 {}
L 4 -120 -220 -100 -220 {}
L 4 120 -220 100 -220 {}
L 4 120 -180 100 -180 {}
L 4 120 -140 100 -140 {}
L 4 120 -100 100 -100 {}
L 4 120 -60 100 -60 {}
L 4 120 -20 100 -20 {}
L 4 120 20 100 20 {}
L 4 120 60 100 60 {}
L 4 120 100 100 100 {}
L 4 120 140 100 140 {}
L 4 120 180 100 180 {}
L 4 120 220 100 220 {}
L 4 0 -280 0 -260 {}
L 4 0 280 0 260 {}
B 5 -122.5 -222.5 -117.5 -217.5 {name=clk dir=in}
B 5 117.5 -222.5 122.5 -217.5 {name=amplify_a dir=out}
B 5 117.5 -182.5 122.5 -177.5 {name=amplify_a_bar dir=out}
B 5 117.5 -142.5 122.5 -137.5 {name=amplify_b dir=out}
B 5 117.5 -102.5 122.5 -97.5 {name=amplify_b_bar dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=zero_a dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=zero_a_bar dir=out}
B 5 117.5 17.5 122.5 22.5 {name=zero_b dir=out}
B 5 117.5 57.5 122.5 62.5 {name=zero_b_bar dir=out}
B 5 117.5 97.5 122.5 102.5 {name=select_a dir=out}
B 5 117.5 137.5 122.5 142.5 {name=select_a_bar dir=out}
B 5 117.5 177.5 122.5 182.5 {name=select_b dir=out}
B 5 117.5 217.5 122.5 222.5 {name=select_b_bar dir=out}
B 5 -2.5 -282.5 2.5 -277.5 {name=vdd dir=inout}
B 5 -2.5 277.5 2.5 282.5 {name=vss dir=inout}
T {clk} -95 -226 0 0 0.15 0.15 {}
T {amplify_a} 95 -226 0 1 0.15 0.15 {}
T {amplify_a_bar} 95 -186 0 1 0.15 0.15 {}
T {amplify_b} 95 -146 0 1 0.15 0.15 {}
T {amplify_b_bar} 95 -106 0 1 0.15 0.15 {}
T {zero_a} 95 -66 0 1 0.15 0.15 {}
T {zero_a_bar} 95 -26 0 1 0.15 0.15 {}
T {zero_b} 95 14 0 1 0.15 0.15 {}
T {zero_b_bar} 95 54 0 1 0.15 0.15 {}
T {select_a} 95 94 0 1 0.15 0.15 {}
T {select_a_bar} 95 134 0 1 0.15 0.15 {}
T {select_b} 95 174 0 1 0.15 0.15 {}
T {select_b_bar} 95 214 0 1 0.15 0.15 {}
T {vdd} 5 -256 0 0 0.15 0.15 {}
T {vss} 5 244 0 0 0.15 0.15 {}
T {@symname} -95 -284 0 0 0.2 0.2 {}
T {@name} -95 266 0 0 0.2 0.2 {}
