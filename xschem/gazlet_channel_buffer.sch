v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Restorer buffer: five-transistor follower from in to out} -40 -140 0 0 0.5 0.5 {}
C {ipin.sym} -400 -60 0 0 {name=p1 lab=in}
C {opin.sym} -400 -40 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=nb}
C {iopin.sym} -400 0 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 40 120 0 0 {name=mirror_reference W=\{buffer_mirror_width\} L=\{buffer_mirror_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 150 0 1 {name=l1 lab=b3}
C {lab_pin.sym} 20 120 0 0 {name=l2 lab=b3}
C {lab_pin.sym} 60 90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 60 120 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 120 0 0 {name=mirror_output W=\{buffer_mirror_width\} L=\{buffer_mirror_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=l5 lab=out}
C {lab_pin.sym} 280 120 0 0 {name=l6 lab=b3}
C {lab_pin.sym} 320 90 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 120 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 320 0 0 {name=buffer_pair[1:2] W=\{buffer_pair_width\} L=\{buffer_pair_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 290 0 1 {name=l9 lab=b3}
C {lab_pin.sym} 20 320 0 0 {name=l10 lab=in}
C {lab_pin.sym} 60 350 0 1 {name=l11 lab=bt}
C {lab_pin.sym} 60 320 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=buffer_pair_output[1:2] W=\{buffer_pair_width\} L=\{buffer_pair_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l13 lab=out}
C {lab_pin.sym} 280 320 0 0 {name=l14 lab=out}
C {lab_pin.sym} 320 350 0 1 {name=l15 lab=bt}
C {lab_pin.sym} 320 320 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 170 520 0 0 {name=tail W=\{reference_width\} L=\{reference_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 190 490 0 1 {name=l17 lab=bt}
C {lab_pin.sym} 150 520 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 190 550 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 190 520 0 1 {name=l20 lab=vss}
T {End dummies of the pair primitive: gate and source on the tail} 0 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 420 0 0 {name=buffer_pair_dummy[1:2] W=\{buffer_pair_width\} L=\{buffer_pair_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 390 0 1 {name=l21 lab=b3}
C {lab_pin.sym} 20 420 0 0 {name=l22 lab=bt}
C {lab_pin.sym} 60 450 0 1 {name=l23 lab=bt}
C {lab_pin.sym} 60 420 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 420 0 0 {name=buffer_pair_output_dummy[1:2] W=\{buffer_pair_width\} L=\{buffer_pair_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 390 0 1 {name=l25 lab=out}
C {lab_pin.sym} 280 420 0 0 {name=l26 lab=bt}
C {lab_pin.sym} 320 450 0 1 {name=l27 lab=bt}
C {lab_pin.sym} 320 420 0 1 {name=l28 lab=vss}
