v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-input NOR gate} -40 -200 0 0 0.5 0.5 {}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=a}
C {ipin.sym} -600 -80 0 0 {name=p2 lab=b}
C {opin.sym} -600 -60 0 0 {name=p3 lab=y}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -20 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=pull_down_a W=\{logic_nfet_width\} L=\{logic_nfet_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=y}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=pull_down_b W=\{logic_nfet_width\} L=\{logic_nfet_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l5 lab=y}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=b}
C {lab_pin.sym} 320 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=pull_up_a W=\{nor_pfet_width\} L=\{nor_pfet_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l9 lab=series}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=a}
C {lab_pin.sym} 620 170 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 200 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=pull_up_b W=\{nor_pfet_width\} L=\{nor_pfet_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l13 lab=y}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=b}
C {lab_pin.sym} 920 170 0 1 {name=l15 lab=series}
C {lab_pin.sym} 920 200 0 1 {name=l16 lab=vdd}
