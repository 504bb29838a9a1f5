v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Readout channel: preamplifier, pole-zero network, shaper and baseline restorer} -40 -140 0 0 0.5 0.5 {}
C {ipin.sym} -500 -60 0 0 {name=p1 lab=in}
C {opin.sym} -500 -40 0 0 {name=p2 lab=out}
C {ipin.sym} -500 -20 0 0 {name=p3 lab=vref}
C {ipin.sym} -500 0 0 0 {name=p4 lab=ibias}
C {ipin.sym} -500 20 0 0 {name=p5 lab=clk}
C {iopin.sym} -500 40 0 0 {name=p6 lab=vdd}
C {iopin.sym} -500 60 0 0 {name=p7 lab=vss}
C {opin.sym} -500 80 0 0 {name=p8 lab=pre}
C {opin.sym} -500 100 0 0 {name=p9 lab=pz}
C {opin.sym} -500 120 0 0 {name=p10 lab=sum}
C {opin.sym} -500 140 0 0 {name=p11 lab=blr}
C {opin.sym} -500 160 0 0 {name=p12 lab=blrb}
C {opin.sym} -500 180 0 0 {name=p13 lab=blrf}
T {Bias} 0 20 0 0 0.3 0.3 {}
C {gazlet_channel_bias.sym} 120 240 0 0 {name=Xbias}
C {lab_pin.sym} 0 160 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 240 160 0 1 {name=l2 lab=pb}
C {lab_pin.sym} 240 200 0 1 {name=l3 lab=pbl}
C {lab_pin.sym} 240 240 0 1 {name=l4 lab=vcpl}
C {lab_pin.sym} 240 280 0 1 {name=l6 lab=nbl}
C {lab_pin.sym} 120 120 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 120 360 0 1 {name=l8 lab=vss}
T {Preamplifier} 500 20 0 0 0.3 0.3 {}
C {gazlet_channel_preamp.sym} 620 240 0 0 {name=Xpreamp}
C {lab_pin.sym} 500 180 0 0 {name=l9 lab=in}
C {lab_pin.sym} 500 220 0 0 {name=l10 lab=pbl}
C {lab_pin.sym} 500 260 0 0 {name=l11 lab=vcpl}
C {lab_pin.sym} 740 180 0 1 {name=l13 lab=pre}
C {lab_pin.sym} 620 120 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 620 360 0 1 {name=l15 lab=vss}
T {Shaper} 1000 20 0 0 0.3 0.3 {}
C {gazlet_channel_shaper.sym} 1120 240 0 0 {name=Xshaper}
C {lab_pin.sym} 1000 200 0 0 {name=l16 lab=sum}
C {lab_pin.sym} 1000 240 0 0 {name=l17 lab=vref}
C {lab_pin.sym} 1000 280 0 0 {name=l18 lab=nbl}
C {lab_pin.sym} 1240 200 0 1 {name=l19 lab=out}
C {lab_pin.sym} 1120 140 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1120 340 0 1 {name=l21 lab=vss}
T {Restorer transconductor} 0 520 0 0 0.3 0.3 {}
C {gazlet_channel_transconductor.sym} 120 720 0 0 {name=Xtransconductor}
C {lab_pin.sym} 0 680 0 0 {name=l22 lab=out}
C {lab_pin.sym} 0 720 0 0 {name=l23 lab=vref}
C {lab_pin.sym} 0 760 0 0 {name=l24 lab=pb}
C {lab_pin.sym} 240 680 0 1 {name=l25 lab=blr}
C {lab_pin.sym} 120 620 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 120 820 0 1 {name=l27 lab=vss}
T {Restorer buffer} 500 520 0 0 0.3 0.3 {}
C {gazlet_channel_buffer.sym} 620 720 0 0 {name=Xbuffer}
C {lab_pin.sym} 500 700 0 0 {name=l28 lab=blrf}
C {lab_pin.sym} 500 740 0 0 {name=l29 lab=ibias}
C {lab_pin.sym} 740 700 0 1 {name=l30 lab=blrb}
C {lab_pin.sym} 620 640 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 620 800 0 1 {name=l32 lab=vss}
T {Preamplifier feedback, pole-zero network, shaper feedback} 0 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} 40 1100 0 0 {name=feedback_resistor[1:20] W=\{feedback_resistor_width\} L=\{feedback_resistor_length\} mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 40 1130 0 1 {name=l33 lab=in,rf[1:19]}
C {lab_pin.sym} 40 1070 0 1 {name=l34 lab=rf[1:19],pre}
C {lab_pin.sym} 20 1100 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1100 0 0 {name=feedback_capacitor[1:4] W=\{capacitor_side\} L=\{capacitor_side\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 240 1070 0 1 {name=l36 lab=pre}
C {lab_pin.sym} 240 1130 0 1 {name=l37 lab=in}
C {sky130_fd_pr/res_xhigh_po.sym} 440 1100 0 0 {name=polezero_resistor[1:7] W=\{feedback_resistor_width\} L=\{polezero_resistor_length\} mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 440 1130 0 1 {name=l38 lab=pre,rpz[1:6]}
C {lab_pin.sym} 440 1070 0 1 {name=l39 lab=rpz[1:6],pz}
C {lab_pin.sym} 420 1100 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1100 0 0 {name=coupling_capacitor[1:14] W=\{capacitor_side\} L=\{capacitor_side\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 1070 0 1 {name=l41 lab=pz}
C {lab_pin.sym} 640 1130 0 1 {name=l42 lab=pre}
C {sky130_fd_pr/res_xhigh_po.sym} 840 1100 0 0 {name=input_resistor[1:2] W=\{shaper_resistor_width\} L=\{shaper_resistor_length\} mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 840 1130 0 1 {name=l43 lab=pz,rc[1:1]}
C {lab_pin.sym} 840 1070 0 1 {name=l44 lab=rc[1:1],sum}
C {lab_pin.sym} 820 1100 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 1100 0 0 {name=shaper_feedback[1:7] W=\{shaper_resistor_width\} L=\{shaper_resistor_length\} mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 1040 1130 0 1 {name=l46 lab=sum,rs[1:6]}
C {lab_pin.sym} 1040 1070 0 1 {name=l47 lab=rs[1:6],out}
C {lab_pin.sym} 1020 1100 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1100 0 0 {name=shaper_capacitor[1:4] W=\{capacitor_side\} L=\{capacitor_side\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1240 1070 0 1 {name=l49 lab=out}
C {lab_pin.sym} 1240 1130 0 1 {name=l50 lab=sum}
T {Baseline restorer: hold capacitor, low-pass, return resistor} 0 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 1400 0 0 {name=restorer_capacitor[1:200] W=\{capacitor_side\} L=\{capacitor_side\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 40 1370 0 1 {name=l51 lab=blr}
C {lab_pin.sym} 40 1430 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 240 1400 0 0 {name=lowpass_resistor[1:5] W=\{feedback_resistor_width\} L=\{feedback_resistor_length\} mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 240 1430 0 1 {name=l53 lab=blr,rlp[1:4]}
C {lab_pin.sym} 240 1370 0 1 {name=l54 lab=rlp[1:4],blrf}
C {lab_pin.sym} 220 1400 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1400 0 0 {name=lowpass_capacitor[1:40] W=\{capacitor_side\} L=\{capacitor_side\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 440 1370 0 1 {name=l56 lab=blrf}
C {lab_pin.sym} 440 1430 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 640 1400 0 0 {name=restorer_resistor[1:23] W=\{shaper_resistor_width\} L=\{shaper_resistor_length\} mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 640 1430 0 1 {name=l58 lab=blrb,rb[1:22]}
C {lab_pin.sym} 640 1370 0 1 {name=l59 lab=rb[1:22],sum}
C {lab_pin.sym} 620 1400 0 0 {name=l60 lab=vss}
T {clk is reserved for the auto-zeroed transconductor and connects to nothing yet.} 0 1520 0 0 0.25 0.25 {}
