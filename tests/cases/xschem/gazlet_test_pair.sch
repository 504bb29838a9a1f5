v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test pair: two copies of the test mirror as one vector instance, each loaded by a diode pfet} -100 -260 0 0 0.3 0.3 {}
C {iopin.sym} -100 -200 0 0 {name=p1 lab=vss}
C {iopin.sym} -100 -180 0 0 {name=p2 lab=vdd}
C {ipin.sym} -100 -160 0 0 {name=p3 lab=in}
C {opin.sym} -100 -140 0 0 {name=p4 lab=a}
C {opin.sym} -100 -120 0 0 {name=p5 lab=b}
C {gazlet_test_mirror.sym} 0 0 0 0 {name=X[1:2]}
C {lab_pin.sym} 60 -20 0 1 {name=l1 lab=a,b}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 60 20 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 0 60 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP[1:2] W=\{w_load\} L=\{l_load\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=a,b}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=a,b}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
