v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA half: folded cascode with a nulling pair, its hold capacitor and four switches} -40 -200 0 0 0.5 0.5 {}
T {The main pair drives fold_left from inp and fold_right from gate_minus. The nulling pair,} -40 -160 0 0 0.25 0.25 {}
T {with about a tenth of the main pair's gm, drives fold_right from hold and fold_left from vnull,} -40 -130 0 0 0.25 0.25 {}
T {so that closing half_out onto hold makes negative feedback.} -40 -100 0 0 0.25 0.25 {}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -80 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -60 0 0 {name=p3 lab=amplify}
C {ipin.sym} -600 -40 0 0 {name=p4 lab=amplify_bar}
C {ipin.sym} -600 -20 0 0 {name=p5 lab=short}
C {ipin.sym} -600 0 0 0 {name=p6 lab=short_bar}
C {ipin.sym} -600 20 0 0 {name=p7 lab=zero}
C {ipin.sym} -600 40 0 0 {name=p8 lab=zero_bar}
C {ipin.sym} -600 60 0 0 {name=p9 lab=select}
C {ipin.sym} -600 80 0 0 {name=p10 lab=select_bar}
C {ipin.sym} -600 100 0 0 {name=p11 lab=vnull}
C {ipin.sym} -600 120 0 0 {name=p12 lab=vcp}
C {ipin.sym} -600 140 0 0 {name=p13 lab=vcn}
C {ipin.sym} -600 160 0 0 {name=p14 lab=pb}
C {ipin.sym} -600 180 0 0 {name=p15 lab=nb}
C {iopin.sym} -600 200 0 0 {name=p16 lab=out}
C {opin.sym} -600 220 0 0 {name=p17 lab=hold}
C {iopin.sym} -600 240 0 0 {name=p18 lab=vdd}
C {iopin.sym} -600 260 0 0 {name=p19 lab=vss}
T {Main pair} -40 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=input_plus[1:10] W=\{input_width\} L=\{input_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=fold_left}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=input_minus[1:10] W=\{input_width\} L=\{input_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l5 lab=fold_right}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=gate_minus}
C {lab_pin.sym} 320 230 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=tail[1:10] W=\{source_nfet_width\} L=\{source_nfet_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 620 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l12 lab=vss}
T {Nulling pair} -40 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=null_hold W=\{null_width\} L=\{null_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l13 lab=fold_right}
C {lab_pin.sym} -20 450 0 0 {name=l14 lab=hold}
C {lab_pin.sym} 20 480 0 1 {name=l15 lab=null_tail}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=null_reference W=\{null_width\} L=\{null_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l17 lab=fold_left}
C {lab_pin.sym} 280 450 0 0 {name=l18 lab=vnull}
C {lab_pin.sym} 320 480 0 1 {name=l19 lab=null_tail}
C {lab_pin.sym} 320 450 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=null_tail[1:2] W=\{source_nfet_width\} L=\{source_nfet_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l21 lab=null_tail}
C {lab_pin.sym} 580 450 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 620 480 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 450 0 1 {name=l24 lab=vss}
T {Folded cascode} -40 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=fold_left[1:3] W=\{source_pfet_width\} L=\{source_pfet_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l25 lab=fold_left}
C {lab_pin.sym} -20 700 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 20 670 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=fold_right[1:3] W=\{source_pfet_width\} L=\{source_pfet_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 730 0 1 {name=l29 lab=fold_right}
C {lab_pin.sym} 280 700 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 320 670 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 320 700 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=pcascode_left W=\{pcascode_width\} L=\{pcascode_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 730 0 1 {name=l33 lab=mirror_gate}
C {lab_pin.sym} 580 700 0 0 {name=l34 lab=vcp}
C {lab_pin.sym} 620 670 0 1 {name=l35 lab=fold_left}
C {lab_pin.sym} 620 700 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=pcascode_right W=\{pcascode_width\} L=\{pcascode_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 730 0 1 {name=l37 lab=half_out}
C {lab_pin.sym} 880 700 0 0 {name=l38 lab=vcp}
C {lab_pin.sym} 920 670 0 1 {name=l39 lab=fold_right}
C {lab_pin.sym} 920 700 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=ncascode_left W=\{ncascode_width\} L=\{ncascode_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l41 lab=mirror_gate}
C {lab_pin.sym} 1180 700 0 0 {name=l42 lab=vcn}
C {lab_pin.sym} 1220 730 0 1 {name=l43 lab=mirror_left}
C {lab_pin.sym} 1220 700 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=ncascode_right W=\{ncascode_width\} L=\{ncascode_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l45 lab=half_out}
C {lab_pin.sym} 1480 700 0 0 {name=l46 lab=vcn}
C {lab_pin.sym} 1520 730 0 1 {name=l47 lab=mirror_right}
C {lab_pin.sym} 1520 700 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=mirror_left[1:4] W=\{mirror_width\} L=\{mirror_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l49 lab=mirror_left}
C {lab_pin.sym} -20 950 0 0 {name=l50 lab=mirror_gate}
C {lab_pin.sym} 20 980 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 950 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 950 0 0 {name=mirror_right[1:4] W=\{mirror_width\} L=\{mirror_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 920 0 1 {name=l53 lab=mirror_right}
C {lab_pin.sym} 280 950 0 0 {name=l54 lab=mirror_gate}
C {lab_pin.sym} 320 980 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 950 0 1 {name=l56 lab=vss}
T {Switches and hold capacitor} -40 1100 0 0 0.3 0.3 {}
C {gazlet_azota_switch.sym} 0 1200 0 0 {name=Xinput_switch}
C {lab_pin.sym} 120 1180 0 1 {name=l57 lab=inn}
C {lab_pin.sym} 120 1220 0 1 {name=l58 lab=gate_minus}
C {lab_pin.sym} -120 1180 0 0 {name=l59 lab=amplify}
C {lab_pin.sym} -120 1220 0 0 {name=l60 lab=amplify_bar}
C {lab_pin.sym} 0 1120 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 0 1280 0 1 {name=l62 lab=vss}
C {gazlet_azota_switch.sym} 300 1200 0 0 {name=Xshort_switch}
C {lab_pin.sym} 420 1180 0 1 {name=l63 lab=inp}
C {lab_pin.sym} 420 1220 0 1 {name=l64 lab=gate_minus}
C {lab_pin.sym} 180 1180 0 0 {name=l65 lab=short}
C {lab_pin.sym} 180 1220 0 0 {name=l66 lab=short_bar}
C {lab_pin.sym} 300 1120 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 300 1280 0 1 {name=l68 lab=vss}
C {gazlet_azota_switch.sym} 600 1200 0 0 {name=Xoutput_switch}
C {lab_pin.sym} 720 1180 0 1 {name=l69 lab=half_out}
C {lab_pin.sym} 720 1220 0 1 {name=l70 lab=out}
C {lab_pin.sym} 480 1180 0 0 {name=l71 lab=select}
C {lab_pin.sym} 480 1220 0 0 {name=l72 lab=select_bar}
C {lab_pin.sym} 600 1120 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 600 1280 0 1 {name=l74 lab=vss}
C {gazlet_azota_switch.sym} 900 1200 0 0 {name=Xhold_switch}
C {lab_pin.sym} 1020 1180 0 1 {name=l75 lab=half_out}
C {lab_pin.sym} 1020 1220 0 1 {name=l76 lab=hold}
C {lab_pin.sym} 780 1180 0 0 {name=l77 lab=zero}
C {lab_pin.sym} 780 1220 0 0 {name=l78 lab=zero_bar}
C {lab_pin.sym} 900 1120 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 900 1280 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=hold[1:24] W=\{mim_unit\} L=\{mim_unit\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l81 lab=hold}
C {lab_pin.sym} 1200 1230 0 1 {name=l82 lab=vss}
