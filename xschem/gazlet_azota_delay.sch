v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay inverter: long gates for the non-overlap gaps} -40 -200 0 0 0.5 0.5 {}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=a}
C {opin.sym} -600 -80 0 0 {name=p2 lab=y}
C {iopin.sym} -600 -60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=pull_down W=\{delay_nfet_width\} L=\{delay_nfet_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=y}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=pull_up W=\{delay_pfet_width\} L=\{delay_pfet_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l5 lab=y}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=a}
C {lab_pin.sym} 320 170 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=vdd}
