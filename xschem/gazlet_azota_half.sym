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
L 4 -120 -200 -100 -200 {}
L 4 -120 -160 -100 -160 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 -120 120 -100 120 {}
L 4 -120 160 -100 160 {}
L 4 -120 200 -100 200 {}
L 4 -120 240 -100 240 {}
L 4 -120 280 -100 280 {}
L 4 120 -280 100 -280 {}
L 4 120 -240 100 -240 {}
L 4 0 -340 0 -320 {}
L 4 0 340 0 320 {}
B 5 -122.5 -282.5 -117.5 -277.5 {name=inp dir=in}
B 5 -122.5 -242.5 -117.5 -237.5 {name=inn dir=in}
B 5 -122.5 -202.5 -117.5 -197.5 {name=amplify dir=in}
B 5 -122.5 -162.5 -117.5 -157.5 {name=amplify_bar dir=in}
B 5 -122.5 -122.5 -117.5 -117.5 {name=short dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=short_bar dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=zero dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=zero_bar dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=select dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=select_bar dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=vnull dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=vcp dir=in}
B 5 -122.5 197.5 -117.5 202.5 {name=vcn dir=in}
B 5 -122.5 237.5 -117.5 242.5 {name=pb dir=in}
B 5 -122.5 277.5 -117.5 282.5 {name=nb dir=in}
B 5 117.5 -282.5 122.5 -277.5 {name=out dir=inout}
B 5 117.5 -242.5 122.5 -237.5 {name=hold dir=out}
B 5 -2.5 -342.5 2.5 -337.5 {name=vdd dir=inout}
B 5 -2.5 337.5 2.5 342.5 {name=vss dir=inout}
T {inp} -95 -286 0 0 0.15 0.15 {}
T {inn} -95 -246 0 0 0.15 0.15 {}
T {amplify} -95 -206 0 0 0.15 0.15 {}
T {amplify_bar} -95 -166 0 0 0.15 0.15 {}
T {short} -95 -126 0 0 0.15 0.15 {}
T {short_bar} -95 -86 0 0 0.15 0.15 {}
T {zero} -95 -46 0 0 0.15 0.15 {}
T {zero_bar} -95 -6 0 0 0.15 0.15 {}
T {select} -95 34 0 0 0.15 0.15 {}
T {select_bar} -95 74 0 0 0.15 0.15 {}
T {vnull} -95 114 0 0 0.15 0.15 {}
T {vcp} -95 154 0 0 0.15 0.15 {}
T {vcn} -95 194 0 0 0.15 0.15 {}
T {pb} -95 234 0 0 0.15 0.15 {}
T {nb} -95 274 0 0 0.15 0.15 {}
T {out} 95 -286 0 1 0.15 0.15 {}
T {hold} 95 -246 0 1 0.15 0.15 {}
T {vdd} 5 -316 0 0 0.15 0.15 {}
T {vss} 5 304 0 0 0.15 0.15 {}
T {@symname} -95 -344 0 0 0.2 0.2 {}
T {@name} -95 326 0 0 0.2 0.2 {}
