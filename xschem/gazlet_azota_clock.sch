v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping clock generator for the two halves} -40 -200 0 0 0.5 0.5 {}
T {clk high: half a amplifies and half b nulls. Each pair of phases that must not overlap is made} -40 -160 0 0 0.25 0.25 {}
T {by cross-coupled gates: a phase rises only after the delayed copy of the other has fallen.} -40 -130 0 0 0.25 0.25 {}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=clk}
C {opin.sym} -600 -80 0 0 {name=p2 lab=amplify_a}
C {opin.sym} -600 -60 0 0 {name=p3 lab=amplify_a_bar}
C {opin.sym} -600 -40 0 0 {name=p4 lab=amplify_b}
C {opin.sym} -600 -20 0 0 {name=p5 lab=amplify_b_bar}
C {opin.sym} -600 0 0 0 {name=p6 lab=zero_a}
C {opin.sym} -600 20 0 0 {name=p7 lab=zero_a_bar}
C {opin.sym} -600 40 0 0 {name=p8 lab=zero_b}
C {opin.sym} -600 60 0 0 {name=p9 lab=zero_b_bar}
C {opin.sym} -600 80 0 0 {name=p10 lab=select_a}
C {opin.sym} -600 100 0 0 {name=p11 lab=select_a_bar}
C {opin.sym} -600 120 0 0 {name=p12 lab=select_b}
C {opin.sym} -600 140 0 0 {name=p13 lab=select_b_bar}
C {iopin.sym} -600 160 0 0 {name=p14 lab=vdd}
C {iopin.sym} -600 180 0 0 {name=p15 lab=vss}
T {Input buffer and precharge delay} -40 100 0 0 0.3 0.3 {}
C {gazlet_azota_inverter.sym} 0 200 0 0 {name=Xinput_bar}
C {lab_pin.sym} -120 200 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 120 200 0 1 {name=l2 lab=clk_bar}
C {lab_pin.sym} 0 140 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 0 260 0 1 {name=l4 lab=vss}
C {gazlet_azota_inverter.sym} 300 200 0 0 {name=Xinput}
C {lab_pin.sym} 180 200 0 0 {name=l5 lab=clk_bar}
C {lab_pin.sym} 420 200 0 1 {name=l6 lab=clk_buffered}
C {lab_pin.sym} 300 140 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 300 260 0 1 {name=l8 lab=vss}
C {gazlet_azota_slow.sym} 600 200 0 0 {name=Xprecharge_delay[1:4]}
C {lab_pin.sym} 480 200 0 0 {name=l9 lab=clk_buffered,late[1:3]}
C {lab_pin.sym} 720 200 0 1 {name=l10 lab=late[1:3],clk_late}
C {lab_pin.sym} 600 140 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 600 260 0 1 {name=l12 lab=vss}
C {gazlet_azota_inverter.sym} 900 200 0 0 {name=Xlate_bar}
C {lab_pin.sym} 780 200 0 0 {name=l13 lab=clk_late}
C {lab_pin.sym} 1020 200 0 1 {name=l14 lab=clk_late_bar}
C {lab_pin.sym} 900 140 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 900 260 0 1 {name=l16 lab=vss}
T {Half a: amplify} -40 350 0 0 0.3 0.3 {}
C {gazlet_azota_nor.sym} 0 450 0 0 {name=Xstart_a}
C {lab_pin.sym} -120 430 0 0 {name=l17 lab=clk_late_bar}
C {lab_pin.sym} -120 470 0 0 {name=l18 lab=amplify_b_late}
C {lab_pin.sym} 120 430 0 1 {name=l19 lab=start_a}
C {lab_pin.sym} 0 370 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 0 530 0 1 {name=l21 lab=vss}
C {gazlet_azota_delay.sym} 300 450 0 0 {name=Xamplify_a_delay1}
C {lab_pin.sym} 180 450 0 0 {name=l22 lab=start_a}
C {lab_pin.sym} 420 450 0 1 {name=l23 lab=start_a_1}
C {lab_pin.sym} 300 390 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 300 510 0 1 {name=l25 lab=vss}
C {gazlet_azota_delay.sym} 600 450 0 0 {name=Xamplify_a_delay2}
C {lab_pin.sym} 480 450 0 0 {name=l26 lab=start_a_1}
C {lab_pin.sym} 720 450 0 1 {name=l27 lab=start_a_2}
C {lab_pin.sym} 600 390 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 600 510 0 1 {name=l29 lab=vss}
C {gazlet_azota_inverter.sym} 900 450 0 0 {name=Xamplify_a_bar}
C {lab_pin.sym} 780 450 0 0 {name=l30 lab=start_a_2}
C {lab_pin.sym} 1020 450 0 1 {name=l31 lab=amplify_a_bar}
C {lab_pin.sym} 900 390 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 900 510 0 1 {name=l33 lab=vss}
C {gazlet_azota_inverter.sym} 1200 450 0 0 {name=Xamplify_a}
C {lab_pin.sym} 1080 450 0 0 {name=l34 lab=amplify_a_bar}
C {lab_pin.sym} 1320 450 0 1 {name=l35 lab=amplify_a}
C {lab_pin.sym} 1200 390 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1200 510 0 1 {name=l37 lab=vss}
C {gazlet_azota_delay.sym} 1500 450 0 0 {name=Xamplify_a_late1}
C {lab_pin.sym} 1380 450 0 0 {name=l38 lab=start_a_2}
C {lab_pin.sym} 1620 450 0 1 {name=l39 lab=amplify_a_late_1}
C {lab_pin.sym} 1500 390 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1500 510 0 1 {name=l41 lab=vss}
C {gazlet_azota_delay.sym} 0 700 0 0 {name=Xamplify_a_late2}
C {lab_pin.sym} -120 700 0 0 {name=l42 lab=amplify_a_late_1}
C {lab_pin.sym} 120 700 0 1 {name=l43 lab=amplify_a_late}
C {lab_pin.sym} 0 640 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 0 760 0 1 {name=l45 lab=vss}
T {Half a: select and zero} -40 850 0 0 0.3 0.3 {}
C {gazlet_azota_nor.sym} 0 950 0 0 {name=Xprecharge_a}
C {lab_pin.sym} -120 930 0 0 {name=l46 lab=clk_bar}
C {lab_pin.sym} -120 970 0 0 {name=l47 lab=zero_a_late}
C {lab_pin.sym} 120 930 0 1 {name=l48 lab=precharge_a}
C {lab_pin.sym} 0 870 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 0 1030 0 1 {name=l50 lab=vss}
C {gazlet_azota_nor.sym} 300 950 0 0 {name=Xselect_a_nor}
C {lab_pin.sym} 180 930 0 0 {name=l51 lab=amplify_a}
C {lab_pin.sym} 180 970 0 0 {name=l52 lab=precharge_a}
C {lab_pin.sym} 420 930 0 1 {name=l53 lab=select_a_bar}
C {lab_pin.sym} 300 870 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 300 1030 0 1 {name=l55 lab=vss}
C {gazlet_azota_inverter.sym} 600 950 0 0 {name=Xselect_a}
C {lab_pin.sym} 480 950 0 0 {name=l56 lab=select_a_bar}
C {lab_pin.sym} 720 950 0 1 {name=l57 lab=select_a}
C {lab_pin.sym} 600 890 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 600 1010 0 1 {name=l59 lab=vss}
C {gazlet_azota_delay.sym} 900 950 0 0 {name=Xselect_a_late1}
C {lab_pin.sym} 780 950 0 0 {name=l60 lab=select_a}
C {lab_pin.sym} 1020 950 0 1 {name=l61 lab=select_a_late_1}
C {lab_pin.sym} 900 890 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 900 1010 0 1 {name=l63 lab=vss}
C {gazlet_azota_delay.sym} 1200 950 0 0 {name=Xselect_a_late2}
C {lab_pin.sym} 1080 950 0 0 {name=l64 lab=select_a_late_1}
C {lab_pin.sym} 1320 950 0 1 {name=l65 lab=select_a_late}
C {lab_pin.sym} 1200 890 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1200 1010 0 1 {name=l67 lab=vss}
C {gazlet_azota_nor.sym} 1500 950 0 0 {name=Xzero_a_nor}
C {lab_pin.sym} 1380 930 0 0 {name=l68 lab=clk_buffered}
C {lab_pin.sym} 1380 970 0 0 {name=l69 lab=select_a_late}
C {lab_pin.sym} 1620 930 0 1 {name=l70 lab=zero_a_start}
C {lab_pin.sym} 1500 870 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1500 1030 0 1 {name=l72 lab=vss}
C {gazlet_azota_inverter.sym} 0 1200 0 0 {name=Xzero_a_bar}
C {lab_pin.sym} -120 1200 0 0 {name=l73 lab=zero_a_start}
C {lab_pin.sym} 120 1200 0 1 {name=l74 lab=zero_a_bar}
C {lab_pin.sym} 0 1140 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 0 1260 0 1 {name=l76 lab=vss}
C {gazlet_azota_inverter.sym} 300 1200 0 0 {name=Xzero_a}
C {lab_pin.sym} 180 1200 0 0 {name=l77 lab=zero_a_bar}
C {lab_pin.sym} 420 1200 0 1 {name=l78 lab=zero_a}
C {lab_pin.sym} 300 1140 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 300 1260 0 1 {name=l80 lab=vss}
C {gazlet_azota_delay.sym} 600 1200 0 0 {name=Xzero_a_late1}
C {lab_pin.sym} 480 1200 0 0 {name=l81 lab=zero_a}
C {lab_pin.sym} 720 1200 0 1 {name=l82 lab=zero_a_late_1}
C {lab_pin.sym} 600 1140 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 600 1260 0 1 {name=l84 lab=vss}
C {gazlet_azota_delay.sym} 900 1200 0 0 {name=Xzero_a_late2}
C {lab_pin.sym} 780 1200 0 0 {name=l85 lab=zero_a_late_1}
C {lab_pin.sym} 1020 1200 0 1 {name=l86 lab=zero_a_late}
C {lab_pin.sym} 900 1140 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 900 1260 0 1 {name=l88 lab=vss}
T {Half b: amplify} -40 1350 0 0 0.3 0.3 {}
C {gazlet_azota_nor.sym} 0 1450 0 0 {name=Xstart_b}
C {lab_pin.sym} -120 1430 0 0 {name=l89 lab=clk_late}
C {lab_pin.sym} -120 1470 0 0 {name=l90 lab=amplify_a_late}
C {lab_pin.sym} 120 1430 0 1 {name=l91 lab=start_b}
C {lab_pin.sym} 0 1370 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 0 1530 0 1 {name=l93 lab=vss}
C {gazlet_azota_delay.sym} 300 1450 0 0 {name=Xamplify_b_delay1}
C {lab_pin.sym} 180 1450 0 0 {name=l94 lab=start_b}
C {lab_pin.sym} 420 1450 0 1 {name=l95 lab=start_b_1}
C {lab_pin.sym} 300 1390 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 300 1510 0 1 {name=l97 lab=vss}
C {gazlet_azota_delay.sym} 600 1450 0 0 {name=Xamplify_b_delay2}
C {lab_pin.sym} 480 1450 0 0 {name=l98 lab=start_b_1}
C {lab_pin.sym} 720 1450 0 1 {name=l99 lab=start_b_2}
C {lab_pin.sym} 600 1390 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 600 1510 0 1 {name=l101 lab=vss}
C {gazlet_azota_inverter.sym} 900 1450 0 0 {name=Xamplify_b_bar}
C {lab_pin.sym} 780 1450 0 0 {name=l102 lab=start_b_2}
C {lab_pin.sym} 1020 1450 0 1 {name=l103 lab=amplify_b_bar}
C {lab_pin.sym} 900 1390 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 900 1510 0 1 {name=l105 lab=vss}
C {gazlet_azota_inverter.sym} 1200 1450 0 0 {name=Xamplify_b}
C {lab_pin.sym} 1080 1450 0 0 {name=l106 lab=amplify_b_bar}
C {lab_pin.sym} 1320 1450 0 1 {name=l107 lab=amplify_b}
C {lab_pin.sym} 1200 1390 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 1200 1510 0 1 {name=l109 lab=vss}
C {gazlet_azota_delay.sym} 1500 1450 0 0 {name=Xamplify_b_late1}
C {lab_pin.sym} 1380 1450 0 0 {name=l110 lab=start_b_2}
C {lab_pin.sym} 1620 1450 0 1 {name=l111 lab=amplify_b_late_1}
C {lab_pin.sym} 1500 1390 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 1500 1510 0 1 {name=l113 lab=vss}
C {gazlet_azota_delay.sym} 0 1700 0 0 {name=Xamplify_b_late2}
C {lab_pin.sym} -120 1700 0 0 {name=l114 lab=amplify_b_late_1}
C {lab_pin.sym} 120 1700 0 1 {name=l115 lab=amplify_b_late}
C {lab_pin.sym} 0 1640 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 0 1760 0 1 {name=l117 lab=vss}
T {Half b: select and zero} -40 1850 0 0 0.3 0.3 {}
C {gazlet_azota_nor.sym} 0 1950 0 0 {name=Xprecharge_b}
C {lab_pin.sym} -120 1930 0 0 {name=l118 lab=clk_buffered}
C {lab_pin.sym} -120 1970 0 0 {name=l119 lab=zero_b_late}
C {lab_pin.sym} 120 1930 0 1 {name=l120 lab=precharge_b}
C {lab_pin.sym} 0 1870 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 0 2030 0 1 {name=l122 lab=vss}
C {gazlet_azota_nor.sym} 300 1950 0 0 {name=Xselect_b_nor}
C {lab_pin.sym} 180 1930 0 0 {name=l123 lab=amplify_b}
C {lab_pin.sym} 180 1970 0 0 {name=l124 lab=precharge_b}
C {lab_pin.sym} 420 1930 0 1 {name=l125 lab=select_b_bar}
C {lab_pin.sym} 300 1870 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 300 2030 0 1 {name=l127 lab=vss}
C {gazlet_azota_inverter.sym} 600 1950 0 0 {name=Xselect_b}
C {lab_pin.sym} 480 1950 0 0 {name=l128 lab=select_b_bar}
C {lab_pin.sym} 720 1950 0 1 {name=l129 lab=select_b}
C {lab_pin.sym} 600 1890 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 600 2010 0 1 {name=l131 lab=vss}
C {gazlet_azota_delay.sym} 900 1950 0 0 {name=Xselect_b_late1}
C {lab_pin.sym} 780 1950 0 0 {name=l132 lab=select_b}
C {lab_pin.sym} 1020 1950 0 1 {name=l133 lab=select_b_late_1}
C {lab_pin.sym} 900 1890 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 900 2010 0 1 {name=l135 lab=vss}
C {gazlet_azota_delay.sym} 1200 1950 0 0 {name=Xselect_b_late2}
C {lab_pin.sym} 1080 1950 0 0 {name=l136 lab=select_b_late_1}
C {lab_pin.sym} 1320 1950 0 1 {name=l137 lab=select_b_late}
C {lab_pin.sym} 1200 1890 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1200 2010 0 1 {name=l139 lab=vss}
C {gazlet_azota_nor.sym} 1500 1950 0 0 {name=Xzero_b_nor}
C {lab_pin.sym} 1380 1930 0 0 {name=l140 lab=clk_bar}
C {lab_pin.sym} 1380 1970 0 0 {name=l141 lab=select_b_late}
C {lab_pin.sym} 1620 1930 0 1 {name=l142 lab=zero_b_start}
C {lab_pin.sym} 1500 1870 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1500 2030 0 1 {name=l144 lab=vss}
C {gazlet_azota_inverter.sym} 0 2200 0 0 {name=Xzero_b_bar}
C {lab_pin.sym} -120 2200 0 0 {name=l145 lab=zero_b_start}
C {lab_pin.sym} 120 2200 0 1 {name=l146 lab=zero_b_bar}
C {lab_pin.sym} 0 2140 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 0 2260 0 1 {name=l148 lab=vss}
C {gazlet_azota_inverter.sym} 300 2200 0 0 {name=Xzero_b}
C {lab_pin.sym} 180 2200 0 0 {name=l149 lab=zero_b_bar}
C {lab_pin.sym} 420 2200 0 1 {name=l150 lab=zero_b}
C {lab_pin.sym} 300 2140 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 300 2260 0 1 {name=l152 lab=vss}
C {gazlet_azota_delay.sym} 600 2200 0 0 {name=Xzero_b_late1}
C {lab_pin.sym} 480 2200 0 0 {name=l153 lab=zero_b}
C {lab_pin.sym} 720 2200 0 1 {name=l154 lab=zero_b_late_1}
C {lab_pin.sym} 600 2140 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 600 2260 0 1 {name=l156 lab=vss}
C {gazlet_azota_delay.sym} 900 2200 0 0 {name=Xzero_b_late2}
C {lab_pin.sym} 780 2200 0 0 {name=l157 lab=zero_b_late_1}
C {lab_pin.sym} 1020 2200 0 1 {name=l158 lab=zero_b_late}
C {lab_pin.sym} 900 2140 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 900 2260 0 1 {name=l160 lab=vss}
