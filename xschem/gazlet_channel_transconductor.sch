v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Restorer transconductor: telescopic OTA half at a few nA} -40 -140 0 0 0.5 0.5 {}
C {ipin.sym} -400 -60 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -20 0 0 {name=p3 lab=out}
C {ipin.sym} -400 0 0 0 {name=p4 lab=pb}
C {iopin.sym} -400 20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p6 lab=vss}
T {Divider: two 1:16 steps to nna} 0 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 120 0 0 {name=divider_source W=\{reference_width\} L=\{reference_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 150 0 1 {name=l1 lab=na1}
C {lab_pin.sym} 20 120 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 60 90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 60 120 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=divider[1:16] W=\{reference_width\} L=\{reference_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l5 lab=na1}
C {lab_pin.sym} 280 120 0 0 {name=l6 lab=na1}
C {lab_pin.sym} 320 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 120 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 120 0 0 {name=pfet_divider_sink W=\{reference_width\} L=\{reference_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 90 0 1 {name=l9 lab=na2}
C {lab_pin.sym} 540 120 0 0 {name=l10 lab=na1}
C {lab_pin.sym} 580 150 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 580 120 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 120 0 0 {name=pfet_divider[1:16] W=\{reference_width\} L=\{reference_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 150 0 1 {name=l13 lab=na2}
C {lab_pin.sym} 800 120 0 0 {name=l14 lab=na2}
C {lab_pin.sym} 840 90 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 840 120 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 120 0 0 {name=nano_source W=\{reference_width\} L=\{reference_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 150 0 1 {name=l17 lab=nna}
C {lab_pin.sym} 1060 120 0 0 {name=l18 lab=na2}
C {lab_pin.sym} 1100 90 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1100 120 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 120 0 0 {name=nano_reference[1:2] W=\{nano_width\} L=\{nano_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 90 0 1 {name=l21 lab=nna}
C {lab_pin.sym} 1320 120 0 0 {name=l22 lab=nna}
C {lab_pin.sym} 1360 150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1360 120 0 1 {name=l24 lab=vss}
T {Nfet cascode gate vcn2} 0 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 440 0 0 {name=cascode_gate_source W=\{reference_width\} L=\{reference_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 470 0 1 {name=l25 lab=vcn2}
C {lab_pin.sym} 20 440 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 60 410 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 60 440 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 440 0 0 {name=cascode_gate_upper W=\{reference_width\} L=\{reference_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l29 lab=vcn2}
C {lab_pin.sym} 280 440 0 0 {name=l30 lab=vcn2}
C {lab_pin.sym} 320 470 0 1 {name=l31 lab=vm}
C {lab_pin.sym} 320 440 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 640 0 0 {name=cascode_gate_lower W=\{reference_width\} L=\{reference_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 610 0 1 {name=l33 lab=vm}
C {lab_pin.sym} 280 640 0 0 {name=l34 lab=vm}
C {lab_pin.sym} 320 670 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 640 0 1 {name=l36 lab=vss}
T {Pair, cascodes and wide-swing pfet cascode mirror} 600 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 440 0 0 {name=mirror_reference W=\{ota_mirror_width\} L=\{ota_mirror_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 470 0 1 {name=l37 lab=y1}
C {lab_pin.sym} 620 440 0 0 {name=l38 lab=x1}
C {lab_pin.sym} 660 410 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 660 440 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=mirror_output W=\{ota_mirror_width\} L=\{ota_mirror_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l41 lab=y2}
C {lab_pin.sym} 880 440 0 0 {name=l42 lab=x1}
C {lab_pin.sym} 920 410 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 920 440 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 640 0 0 {name=mirror_cascode_reference W=\{ota_cascode_width\} L=\{ota_cascode_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 670 0 1 {name=l45 lab=x1}
C {lab_pin.sym} 620 640 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 660 610 0 1 {name=l47 lab=y1}
C {lab_pin.sym} 660 640 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 640 0 0 {name=mirror_cascode_output W=\{ota_cascode_width\} L=\{ota_cascode_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l49 lab=out}
C {lab_pin.sym} 880 640 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 920 610 0 1 {name=l51 lab=y2}
C {lab_pin.sym} 920 640 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 840 0 0 {name=cascode_reference W=\{ota_cascode_width\} L=\{ota_cascode_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 810 0 1 {name=l53 lab=x1}
C {lab_pin.sym} 620 840 0 0 {name=l54 lab=vcn2}
C {lab_pin.sym} 660 870 0 1 {name=l55 lab=c1}
C {lab_pin.sym} 660 840 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 840 0 0 {name=cascode_output W=\{ota_cascode_width\} L=\{ota_cascode_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 810 0 1 {name=l57 lab=out}
C {lab_pin.sym} 880 840 0 0 {name=l58 lab=vcn2}
C {lab_pin.sym} 920 870 0 1 {name=l59 lab=c2}
C {lab_pin.sym} 920 840 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1040 0 0 {name=pair_plus W=\{ota_pair_width\} L=\{ota_pair_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l61 lab=c1}
C {lab_pin.sym} 620 1040 0 0 {name=l62 lab=inp}
C {lab_pin.sym} 660 1070 0 1 {name=l63 lab=ot}
C {lab_pin.sym} 660 1040 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=pair_minus W=\{ota_pair_width\} L=\{ota_pair_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l65 lab=c2}
C {lab_pin.sym} 880 1040 0 0 {name=l66 lab=inn}
C {lab_pin.sym} 920 1070 0 1 {name=l67 lab=ot}
C {lab_pin.sym} 920 1040 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 770 1240 0 0 {name=tail W=\{nano_width\} L=\{nano_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 790 1210 0 1 {name=l69 lab=ot}
C {lab_pin.sym} 750 1240 0 0 {name=l70 lab=nna}
C {lab_pin.sym} 790 1270 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 790 1240 0 1 {name=l72 lab=vss}
