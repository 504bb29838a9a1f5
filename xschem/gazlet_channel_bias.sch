v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Channel bias: reference diodes, mirrors, cascode gates and filters} -40 -140 0 0 0.5 0.5 {}
C {ipin.sym} -400 -60 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 -40 0 0 {name=p2 lab=pb}
C {opin.sym} -400 -20 0 0 {name=p3 lab=pbl}
C {opin.sym} -400 0 0 0 {name=p4 lab=vcpl}
C {opin.sym} -400 20 0 0 {name=p5 lab=nbl}
C {iopin.sym} -400 40 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 60 0 0 {name=p7 lab=vss}
T {Reference diode and pb} 0 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 120 0 0 {name=reference[1:2] W=\{reference_width\} L=\{reference_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 90 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 20 120 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 60 150 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 60 120 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=pfet_reference_sink[1:2] W=\{reference_width\} L=\{reference_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 280 120 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 120 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 120 0 0 {name=pfet_reference[1:2] W=\{reference_width\} L=\{reference_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 150 0 1 {name=l9 lab=pb}
C {lab_pin.sym} 540 120 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 580 90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 580 120 0 1 {name=l12 lab=vdd}
T {Preamplifier load reference pl} 900 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 120 0 0 {name=load_reference_sink[1:2] W=\{reference_width\} L=\{reference_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 90 0 1 {name=l13 lab=pl}
C {lab_pin.sym} 920 120 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 960 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 960 120 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=load_reference[1:2] W=\{load_width\} L=\{load_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 150 0 1 {name=l17 lab=pl}
C {lab_pin.sym} 1180 120 0 0 {name=l18 lab=pl}
C {lab_pin.sym} 1220 90 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 120 0 1 {name=l20 lab=vdd}
T {Pfet cascode gate diode vcp} 0 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 440 0 0 {name=pcascode_bias_sink W=\{reference_width\} L=\{reference_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 410 0 1 {name=l29 lab=vcp}
C {lab_pin.sym} 20 440 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 60 470 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 60 440 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=pcascode_bias W=\{pcascode_bias_width\} L=\{pcascode_bias_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l33 lab=vcp}
C {lab_pin.sym} 280 440 0 0 {name=l34 lab=vcp}
C {lab_pin.sym} 320 410 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 320 440 0 1 {name=l36 lab=vdd}
T {Shaper reference nsr} 1160 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=shaper_reference_source[1:2] W=\{reference_width\} L=\{reference_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l37 lab=nsr}
C {lab_pin.sym} 1180 440 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 1220 410 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 440 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 440 0 0 {name=shaper_reference[1:2] W=\{shaper_sink_width\} L=\{shaper_sink_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 410 0 1 {name=l41 lab=nsr}
C {lab_pin.sym} 1440 440 0 0 {name=l42 lab=nsr}
C {lab_pin.sym} 1480 470 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1480 440 0 1 {name=l44 lab=vss}
T {Filters: series nfets held on by vdd, MiM units to a rail} 0 670 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 760 0 0 {name=load_filter_nfet[1:6] W=\{filter_width\} L=\{filter_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 730 0 1 {name=l45 lab=pl,pl_filter[1:5]}
C {lab_pin.sym} 20 760 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 60 790 0 1 {name=l47 lab=pl_filter[1:5],pbl}
C {lab_pin.sym} 60 760 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 760 0 0 {name=load_filter[1:80] W=\{capacitor_side\} L=\{capacitor_side\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 730 0 1 {name=l49 lab=pbl}
C {lab_pin.sym} 300 790 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 760 0 0 {name=pcascode_filter_nfet[1:6] W=\{filter_width\} L=\{filter_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 730 0 1 {name=l51 lab=vcp,vcp_filter[1:5]}
C {lab_pin.sym} 540 760 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 580 790 0 1 {name=l53 lab=vcp_filter[1:5],vcpl}
C {lab_pin.sym} 580 760 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 760 0 0 {name=pcascode_filter[1:20] W=\{capacitor_side\} L=\{capacitor_side\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 820 730 0 1 {name=l55 lab=vcpl}
C {lab_pin.sym} 820 790 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 760 0 0 {name=shaper_filter_nfet[1:6] W=\{filter_width\} L=\{filter_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 730 0 1 {name=l63 lab=nsr,nsr_filter[1:5]}
C {lab_pin.sym} 1060 760 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1100 790 0 1 {name=l65 lab=nsr_filter[1:5],nbl}
C {lab_pin.sym} 1100 760 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 760 0 0 {name=shaper_filter[1:20] W=\{capacitor_side\} L=\{capacitor_side\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1340 730 0 1 {name=l67 lab=nbl}
C {lab_pin.sym} 1340 790 0 1 {name=l68 lab=vss}
