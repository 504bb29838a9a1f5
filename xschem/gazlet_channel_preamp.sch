v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier: input nfet, regulated nfet cascode, pfet cascode and load} -40 -140 0 0 0.5 0.5 {}
C {ipin.sym} -400 -60 0 0 {name=p1 lab=in}
C {opin.sym} -400 -40 0 0 {name=p2 lab=pre}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=pbl}
C {ipin.sym} -400 0 0 0 {name=p4 lab=vcpl}
C {iopin.sym} -400 20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p6 lab=vss}
T {Input nfet, regulated nfet cascode} 0 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 360 0 0 {name=input[1:120] W=\{input_width\} L=\{input_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 330 0 1 {name=l1 lab=d1}
C {lab_pin.sym} 20 360 0 0 {name=l2 lab=in}
C {lab_pin.sym} 60 390 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 60 360 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 40 120 0 0 {name=cascode[1:16] W=\{cascode_width\} L=\{cascode_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 90 0 1 {name=l5 lab=pre}
C {lab_pin.sym} 20 120 0 0 {name=l6 lab=gcn}
C {lab_pin.sym} 60 150 0 1 {name=l7 lab=d1}
C {lab_pin.sym} 60 120 0 1 {name=l8 lab=vss}
T {Pfet load, pfet cascode} 400 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 120 0 0 {name=load[1:44] W=\{load_width\} L=\{load_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 150 0 1 {name=l9 lab=d2}
C {lab_pin.sym} 420 120 0 0 {name=l10 lab=pbl}
C {lab_pin.sym} 460 90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 460 120 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 360 0 0 {name=pcascode[1:64] W=\{pcascode_width\} L=\{pcascode_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 390 0 1 {name=l13 lab=pre}
C {lab_pin.sym} 420 360 0 0 {name=l14 lab=vcpl}
C {lab_pin.sym} 460 330 0 1 {name=l15 lab=d2}
C {lab_pin.sym} 460 360 0 1 {name=l16 lab=vdd}
T {Booster: senses d1 and drives the cascode gate gcn, which holds d1 and raises the output resistance at pre} -40 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 600 0 0 {name=booster[1:16] W=\{booster_width\} L=\{booster_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 570 0 1 {name=l17 lab=gcn}
C {lab_pin.sym} 20 600 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 60 630 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 60 600 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 600 0 0 {name=booster_source W=\{booster_source_width\} L=\{booster_source_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 630 0 1 {name=l21 lab=gcn}
C {lab_pin.sym} 420 600 0 0 {name=l22 lab=pbl}
C {lab_pin.sym} 460 570 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 460 600 0 1 {name=l24 lab=vdd}
