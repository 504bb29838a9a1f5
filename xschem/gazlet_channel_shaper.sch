v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shaper amplifier: two-stage Miller, inverting input inn} -40 -140 0 0 0.5 0.5 {}
C {ipin.sym} -400 -60 0 0 {name=p1 lab=inn}
C {ipin.sym} -400 -40 0 0 {name=p2 lab=inp}
C {opin.sym} -400 -20 0 0 {name=p3 lab=out}
C {ipin.sym} -400 0 0 0 {name=p4 lab=nb}
C {iopin.sym} -400 20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p6 lab=vss}
T {Pfet mirror} 0 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 120 0 0 {name=shaper_mirror[1:4] W=\{shaper_mirror_width\} L=\{shaper_mirror_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 150 0 1 {name=l1 lab=s3}
C {lab_pin.sym} 20 120 0 0 {name=l2 lab=s3}
C {lab_pin.sym} 60 90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 60 120 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 120 0 0 {name=shaper_mirror_output[1:4] W=\{shaper_mirror_width\} L=\{shaper_mirror_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=l5 lab=s4}
C {lab_pin.sym} 280 120 0 0 {name=l6 lab=s3}
C {lab_pin.sym} 320 90 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 120 0 1 {name=l8 lab=vdd}
T {Nfet pair and tail} 0 270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 360 0 0 {name=shaper_pair[1:8] W=\{shaper_pair_width\} L=\{shaper_pair_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 330 0 1 {name=l9 lab=s3}
C {lab_pin.sym} 20 360 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 60 390 0 1 {name=l11 lab=st}
C {lab_pin.sym} 60 360 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=shaper_pair_output[1:8] W=\{shaper_pair_width\} L=\{shaper_pair_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l13 lab=s4}
C {lab_pin.sym} 280 360 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 320 390 0 1 {name=l15 lab=st}
C {lab_pin.sym} 320 360 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 170 600 0 0 {name=shaper_tail[1:24] W=\{shaper_sink_width\} L=\{shaper_sink_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 190 570 0 1 {name=l17 lab=st}
C {lab_pin.sym} 150 600 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 190 630 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 190 600 0 1 {name=l20 lab=vss}
T {End dummies of the pair primitive: gate and source on the tail} 0 410 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 470 0 0 {name=shaper_pair_dummy[1:2] W=\{shaper_pair_width\} L=\{shaper_pair_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 440 0 1 {name=l31 lab=s3}
C {lab_pin.sym} 20 470 0 0 {name=l32 lab=st}
C {lab_pin.sym} 60 500 0 1 {name=l33 lab=st}
C {lab_pin.sym} 60 470 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 470 0 0 {name=shaper_pair_output_dummy[1:2] W=\{shaper_pair_width\} L=\{shaper_pair_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 440 0 1 {name=l35 lab=s4}
C {lab_pin.sym} 280 470 0 0 {name=l36 lab=st}
C {lab_pin.sym} 320 500 0 1 {name=l37 lab=st}
C {lab_pin.sym} 320 470 0 1 {name=l38 lab=vss}
T {Second stage and Miller capacitor} 600 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 120 0 0 {name=shaper_driver[1:8] W=\{shaper_driver_width\} L=\{shaper_driver_length\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 150 0 1 {name=l21 lab=out}
C {lab_pin.sym} 620 120 0 0 {name=l22 lab=s4}
C {lab_pin.sym} 660 90 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 660 120 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 360 0 0 {name=shaper_output[1:24] W=\{shaper_sink_width\} L=\{shaper_sink_length\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 330 0 1 {name=l25 lab=out}
C {lab_pin.sym} 620 360 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 660 390 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 660 360 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 240 0 0 {name=miller[1:30] W=\{capacitor_side\} L=\{capacitor_side\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 210 0 1 {name=l29 lab=s4}
C {lab_pin.sym} 900 270 0 1 {name=l30 lab=out}
