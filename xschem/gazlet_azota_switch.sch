v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge-injection-cancelled switch: transmission gate with half-size dummies} -40 -200 0 0 0.5 0.5 {}
T {Closed while clk is high. The dummies take the opposite phase, source and drain on one side.} -40 -160 0 0 0.25 0.25 {}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=in}
C {ipin.sym} -600 -80 0 0 {name=p2 lab=clk}
C {ipin.sym} -600 -60 0 0 {name=p3 lab=clkb}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=out}
C {iopin.sym} -600 -20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=main_nfet W=\{switch_width\} L=\{switch_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=in}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=main_pfet W=\{switch_width\} L=\{switch_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l5 lab=in}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=clkb}
C {lab_pin.sym} 320 170 0 1 {name=l7 lab=out}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=dummy_nfet_in W=\{switch_dummy_width\} L=\{switch_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l9 lab=in}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 620 230 0 1 {name=l11 lab=in}
C {lab_pin.sym} 620 200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=dummy_pfet_in W=\{switch_dummy_width\} L=\{switch_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l13 lab=in}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 920 170 0 1 {name=l15 lab=in}
C {lab_pin.sym} 920 200 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=dummy_nfet_out W=\{switch_dummy_width\} L=\{switch_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l17 lab=out}
C {lab_pin.sym} 1180 200 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 1220 230 0 1 {name=l19 lab=out}
C {lab_pin.sym} 1220 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=dummy_pfet_out W=\{switch_dummy_width\} L=\{switch_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l21 lab=out}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1520 170 0 1 {name=l23 lab=out}
C {lab_pin.sym} 1520 200 0 1 {name=l24 lab=vdd}
