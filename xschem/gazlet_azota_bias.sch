v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA bias: mirrors from ibias, cascode gates and the nulling reference} -40 -200 0 0 0.5 0.5 {}
T {ibias sinks 5 uA into the reference diode. pb carries 500 nA, nb 250 nA in five 50 nA fingers,} -40 -160 0 0 0.25 0.25 {}
T {and vcp, vcn and vnull 250 nA each.} -40 -130 0 0 0.25 0.25 {}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=ibias}
C {opin.sym} -600 -80 0 0 {name=p2 lab=pb}
C {opin.sym} -600 -60 0 0 {name=p3 lab=nb}
C {opin.sym} -600 -40 0 0 {name=p4 lab=vcp}
C {opin.sym} -600 -20 0 0 {name=p5 lab=vcn}
C {opin.sym} -600 0 0 0 {name=p6 lab=vnull}
C {iopin.sym} -600 20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p8 lab=vss}
T {Reference and pfet bias} -40 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=reference[1:10] W=\{source_nfet_width\} L=\{source_nfet_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=pfet_reference_sink W=\{source_nfet_width\} L=\{source_nfet_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=pfet_reference[1:2] W=\{source_pfet_width\} L=\{source_pfet_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l9 lab=pb}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 620 170 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 200 0 1 {name=l12 lab=vdd}
T {Tail bias} -40 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=tail_reference_source W=\{source_pfet_width\} L=\{source_pfet_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l13 lab=nb}
C {lab_pin.sym} -20 450 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 20 420 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=tail_reference[1:5] W=\{source_nfet_width\} L=\{source_nfet_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l17 lab=nb}
C {lab_pin.sym} 280 450 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 320 480 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 450 0 1 {name=l20 lab=vss}
T {Cascode gates} -40 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=pcascode_bias_sink[1:5] W=\{source_nfet_width\} L=\{source_nfet_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l21 lab=vcp}
C {lab_pin.sym} -20 700 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 20 730 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=pcascode_bias W=\{pcascode_bias_width\} L=\{pcascode_bias_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 730 0 1 {name=l25 lab=vcp}
C {lab_pin.sym} 280 700 0 0 {name=l26 lab=vcp}
C {lab_pin.sym} 320 670 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 320 700 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=ncascode_bias_source W=\{source_pfet_width\} L=\{source_pfet_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 730 0 1 {name=l29 lab=vcn}
C {lab_pin.sym} 580 700 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 620 670 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 620 700 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=ncascode_bias_top W=\{ncascode_bias_width\} L=\{ncascode_bias_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l33 lab=vcn}
C {lab_pin.sym} 880 700 0 0 {name=l34 lab=vcn}
C {lab_pin.sym} 920 730 0 1 {name=l35 lab=vcn_low}
C {lab_pin.sym} 920 700 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=ncascode_bias_bottom W=\{ncascode_bias_width\} L=\{ncascode_bias_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l37 lab=vcn_low}
C {lab_pin.sym} 1180 700 0 0 {name=l38 lab=vcn_low}
C {lab_pin.sym} 1220 730 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l40 lab=vss}
T {Nulling reference} -40 850 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=null_reference_sink[1:5] W=\{source_nfet_width\} L=\{source_nfet_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l41 lab=vnull}
C {lab_pin.sym} -20 950 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 20 980 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 950 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 950 0 0 {name=null_reference W=\{null_reference_width\} L=\{null_reference_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 980 0 1 {name=l45 lab=vnull}
C {lab_pin.sym} 280 950 0 0 {name=l46 lab=vnull}
C {lab_pin.sym} 320 920 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 320 950 0 1 {name=l48 lab=vdd}
