v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ping-pong auto-zeroed OTA: two halves, bias and clock generator} -40 -200 0 0 0.5 0.5 {}
T {The phases and hold nodes are probe ports, for benches. Leave them open in a design.} -40 -160 0 0 0.25 0.25 {}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -80 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -60 0 0 {name=p3 lab=out}
C {ipin.sym} -600 -40 0 0 {name=p4 lab=clk}
C {ipin.sym} -600 -20 0 0 {name=p5 lab=ibias}
C {iopin.sym} -600 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 20 0 0 {name=p7 lab=vss}
C {opin.sym} -600 40 0 0 {name=p8 lab=amplify_a}
C {opin.sym} -600 60 0 0 {name=p9 lab=amplify_a_bar}
C {opin.sym} -600 80 0 0 {name=p10 lab=amplify_b}
C {opin.sym} -600 100 0 0 {name=p11 lab=amplify_b_bar}
C {opin.sym} -600 120 0 0 {name=p12 lab=zero_a}
C {opin.sym} -600 140 0 0 {name=p13 lab=zero_a_bar}
C {opin.sym} -600 160 0 0 {name=p14 lab=zero_b}
C {opin.sym} -600 180 0 0 {name=p15 lab=zero_b_bar}
C {opin.sym} -600 200 0 0 {name=p16 lab=select_a}
C {opin.sym} -600 220 0 0 {name=p17 lab=select_a_bar}
C {opin.sym} -600 240 0 0 {name=p18 lab=select_b}
C {opin.sym} -600 260 0 0 {name=p19 lab=select_b_bar}
C {opin.sym} -600 280 0 0 {name=p20 lab=hold_a}
C {opin.sym} -600 300 0 0 {name=p21 lab=hold_b}
T {Bias and clock} -40 100 0 0 0.3 0.3 {}
C {gazlet_azota_bias.sym} 0 200 0 0 {name=Xbias}
C {lab_pin.sym} -120 120 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 120 120 0 1 {name=l2 lab=pb}
C {lab_pin.sym} 120 160 0 1 {name=l3 lab=nb}
C {lab_pin.sym} 120 200 0 1 {name=l4 lab=vcp}
C {lab_pin.sym} 120 240 0 1 {name=l5 lab=vcn}
C {lab_pin.sym} 120 280 0 1 {name=l6 lab=vnull}
C {lab_pin.sym} 0 60 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 0 340 0 1 {name=l8 lab=vss}
C {gazlet_azota_clock.sym} 300 200 0 0 {name=Xclock}
C {lab_pin.sym} 180 -20 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 420 -20 0 1 {name=l10 lab=amplify_a}
C {lab_pin.sym} 420 20 0 1 {name=l11 lab=amplify_a_bar}
C {lab_pin.sym} 420 60 0 1 {name=l12 lab=amplify_b}
C {lab_pin.sym} 420 100 0 1 {name=l13 lab=amplify_b_bar}
C {lab_pin.sym} 420 140 0 1 {name=l14 lab=zero_a}
C {lab_pin.sym} 420 180 0 1 {name=l15 lab=zero_a_bar}
C {lab_pin.sym} 420 220 0 1 {name=l16 lab=zero_b}
C {lab_pin.sym} 420 260 0 1 {name=l17 lab=zero_b_bar}
C {lab_pin.sym} 420 300 0 1 {name=l18 lab=select_a}
C {lab_pin.sym} 420 340 0 1 {name=l19 lab=select_a_bar}
C {lab_pin.sym} 420 380 0 1 {name=l20 lab=select_b}
C {lab_pin.sym} 420 420 0 1 {name=l21 lab=select_b_bar}
C {lab_pin.sym} 300 -80 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 300 480 0 1 {name=l23 lab=vss}
T {Halves} -40 350 0 0 0.3 0.3 {}
C {gazlet_azota_half.sym} 0 450 0 0 {name=Xhalf_a}
C {lab_pin.sym} -120 170 0 0 {name=l24 lab=inp}
C {lab_pin.sym} -120 210 0 0 {name=l25 lab=inn}
C {lab_pin.sym} -120 250 0 0 {name=l26 lab=amplify_a}
C {lab_pin.sym} -120 290 0 0 {name=l27 lab=amplify_a_bar}
C {lab_pin.sym} -120 330 0 0 {name=l28 lab=amplify_b}
C {lab_pin.sym} -120 370 0 0 {name=l29 lab=amplify_b_bar}
C {lab_pin.sym} -120 410 0 0 {name=l30 lab=zero_a}
C {lab_pin.sym} -120 450 0 0 {name=l31 lab=zero_a_bar}
C {lab_pin.sym} -120 490 0 0 {name=l32 lab=select_a}
C {lab_pin.sym} -120 530 0 0 {name=l33 lab=select_a_bar}
C {lab_pin.sym} -120 570 0 0 {name=l34 lab=vnull}
C {lab_pin.sym} -120 610 0 0 {name=l35 lab=vcp}
C {lab_pin.sym} -120 650 0 0 {name=l36 lab=vcn}
C {lab_pin.sym} -120 690 0 0 {name=l37 lab=pb}
C {lab_pin.sym} -120 730 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 120 170 0 1 {name=l39 lab=out}
C {lab_pin.sym} 120 210 0 1 {name=l40 lab=hold_a}
C {lab_pin.sym} 0 110 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 0 790 0 1 {name=l42 lab=vss}
C {gazlet_azota_half.sym} 300 450 0 0 {name=Xhalf_b}
C {lab_pin.sym} 180 170 0 0 {name=l43 lab=inp}
C {lab_pin.sym} 180 210 0 0 {name=l44 lab=inn}
C {lab_pin.sym} 180 250 0 0 {name=l45 lab=amplify_b}
C {lab_pin.sym} 180 290 0 0 {name=l46 lab=amplify_b_bar}
C {lab_pin.sym} 180 330 0 0 {name=l47 lab=amplify_a}
C {lab_pin.sym} 180 370 0 0 {name=l48 lab=amplify_a_bar}
C {lab_pin.sym} 180 410 0 0 {name=l49 lab=zero_b}
C {lab_pin.sym} 180 450 0 0 {name=l50 lab=zero_b_bar}
C {lab_pin.sym} 180 490 0 0 {name=l51 lab=select_b}
C {lab_pin.sym} 180 530 0 0 {name=l52 lab=select_b_bar}
C {lab_pin.sym} 180 570 0 0 {name=l53 lab=vnull}
C {lab_pin.sym} 180 610 0 0 {name=l54 lab=vcp}
C {lab_pin.sym} 180 650 0 0 {name=l55 lab=vcn}
C {lab_pin.sym} 180 690 0 0 {name=l56 lab=pb}
C {lab_pin.sym} 180 730 0 0 {name=l57 lab=nb}
C {lab_pin.sym} 420 170 0 1 {name=l58 lab=out}
C {lab_pin.sym} 420 210 0 1 {name=l59 lab=hold_b}
C {lab_pin.sym} 300 110 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 300 790 0 1 {name=l61 lab=vss}
