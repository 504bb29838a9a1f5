v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test bench: operating point of the test pair, supply at the corner's vdd} -100 -260 0 0 0.3 0.3 {}
C {gazlet_test_pair.sym} 0 0 0 0 {name=Xdut}
C {lab_pin.sym} 60 -20 0 1 {name=l1 lab=a}
C {lab_pin.sym} 60 20 0 1 {name=l2 lab=b}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 0 -80 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 0 80 0 1 {name=l5 lab=0}
C {vsource.sym} 200 0 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 200 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 200 30 0 1 {name=l7 lab=0}
C {isource.sym} 300 0 0 0 {name=Iin value=10u}
C {lab_pin.sym} 300 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 300 30 0 1 {name=l9 lab=in}
C {code_shown.sym} 400 -100 0 0 {name=control only_toplevel=true value=".control
set num_threads=1
op
let supply_ua = -1e6 * i(vdd)
print v(a) v(b) v(in)
print supply_ua
.endc"}
