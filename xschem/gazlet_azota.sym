v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}

L 4 -100 -320 100 -320 {}
L 4 100 -320 100 320 {}
L 4 100 320 -100 320 {}
L 4 -100 320 -100 -320 {}
L 4 -120 -280 -100 -280 {}
L 4 -120 -240 -100 -240 {}
L 4 120 -280 100 -280 {}
L 4 -120 -200 -100 -200 {}
L 4 -120 -160 -100 -160 {}
L 4 0 -340 0 -320 {}
L 4 0 340 0 320 {}
L 4 120 -240 100 -240 {}
L 4 120 -200 100 -200 {}
L 4 120 -160 100 -160 {}
L 4 120 -120 100 -120 {}
L 4 120 -80 100 -80 {}
L 4 120 -40 100 -40 {}
L 4 120 0 100 0 {}
L 4 120 40 100 40 {}
L 4 120 80 100 80 {}
L 4 120 120 100 120 {}
L 4 120 160 100 160 {}
L 4 120 200 100 200 {}
L 4 120 240 100 240 {}
L 4 120 280 100 280 {}
B 5 -122.5 -282.5 -117.5 -277.5 {name=inp dir=in}
B 5 -122.5 -242.5 -117.5 -237.5 {name=inn dir=in}
B 5 117.5 -282.5 122.5 -277.5 {name=out dir=out}
B 5 -122.5 -202.5 -117.5 -197.5 {name=clk dir=in}
B 5 -122.5 -162.5 -117.5 -157.5 {name=ibias dir=in}
B 5 -2.5 -342.5 2.5 -337.5 {name=vdd dir=inout}
B 5 -2.5 337.5 2.5 342.5 {name=vss dir=inout}
B 5 117.5 -242.5 122.5 -237.5 {name=amplify_a dir=out}
B 5 117.5 -202.5 122.5 -197.5 {name=amplify_a_bar dir=out}
B 5 117.5 -162.5 122.5 -157.5 {name=amplify_b dir=out}
B 5 117.5 -122.5 122.5 -117.5 {name=amplify_b_bar dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=zero_a dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=zero_a_bar dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=zero_b dir=out}
B 5 117.5 37.5 122.5 42.5 {name=zero_b_bar dir=out}
B 5 117.5 77.5 122.5 82.5 {name=select_a dir=out}
B 5 117.5 117.5 122.5 122.5 {name=select_a_bar dir=out}
B 5 117.5 157.5 122.5 162.5 {name=select_b dir=out}
B 5 117.5 197.5 122.5 202.5 {name=select_b_bar dir=out}
B 5 117.5 237.5 122.5 242.5 {name=hold_a dir=out}
B 5 117.5 277.5 122.5 282.5 {name=hold_b dir=out}
T {inp} -95 -286 0 0 0.15 0.15 {}
T {inn} -95 -246 0 0 0.15 0.15 {}
T {out} 95 -286 0 1 0.15 0.15 {}
T {clk} -95 -206 0 0 0.15 0.15 {}
T {ibias} -95 -166 0 0 0.15 0.15 {}
T {vdd} 5 -316 0 0 0.15 0.15 {}
T {vss} 5 304 0 0 0.15 0.15 {}
T {amplify_a} 95 -246 0 1 0.15 0.15 {}
T {amplify_a_bar} 95 -206 0 1 0.15 0.15 {}
T {amplify_b} 95 -166 0 1 0.15 0.15 {}
T {amplify_b_bar} 95 -126 0 1 0.15 0.15 {}
T {zero_a} 95 -86 0 1 0.15 0.15 {}
T {zero_a_bar} 95 -46 0 1 0.15 0.15 {}
T {zero_b} 95 -6 0 1 0.15 0.15 {}
T {zero_b_bar} 95 34 0 1 0.15 0.15 {}
T {select_a} 95 74 0 1 0.15 0.15 {}
T {select_a_bar} 95 114 0 1 0.15 0.15 {}
T {select_b} 95 154 0 1 0.15 0.15 {}
T {select_b_bar} 95 194 0 1 0.15 0.15 {}
T {hold_a} 95 234 0 1 0.15 0.15 {}
T {hold_b} 95 274 0 1 0.15 0.15 {}
T {@symname} -95 -344 0 0 0.2 0.2 {}
T {@name} -95 326 0 0 0.2 0.2 {}
