v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test mirror: one reference finger, two output fingers, a three-segment chain from in to tap and a MiM cap on out} -100 -220 0 0 0.3 0.3 {}
C {ipin.sym} -100 -160 0 0 {name=p1 lab=in}
C {iopin.sym} -100 -140 0 0 {name=p2 lab=vss}
C {opin.sym} -100 -120 0 0 {name=p3 lab=out}
C {iopin.sym} -100 -100 0 0 {name=p4 lab=tap}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=\{w_unit\} L=\{l_unit\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M[2:3] W=\{w_unit\} L=\{l_unit\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 400 0 0 0 {name=R[1:3] W=\{w_res\} L=\{l_res\} mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=in,rf[1:2]}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=rf[1:2],tap}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 W=\{w_cap\} L=\{l_cap\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l12 lab=out}
C {lab_pin.sym} 600 30 0 1 {name=l13 lab=vss}
