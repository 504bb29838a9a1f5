v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Open-loop bench of the OTA: one half held active into the rated load} -40 -200 0 0 0.5 0.5 {}
T {Half a is active with clk high. Its hold node is preset to the voltage it nulled to with clk low.} -40 -160 0 0 0.25 0.25 {}
T {Binn holds out at 1.26 V with inp at 1.1 V through a servo that Cservo opens at every ac frequency.} -40 -130 0 0 0.25 0.25 {}
C {gazlet_azota.sym} 0 200 0 0 {name=Xdut}
C {lab_pin.sym} -120 -80 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -120 -40 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 120 -80 0 1 {name=l3 lab=out}
C {lab_pin.sym} -120 0 0 0 {name=l4 lab=clk}
C {lab_pin.sym} -120 40 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 0 -140 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 0 540 0 1 {name=l7 lab=0}
C {lab_pin.sym} 120 -40 0 1 {name=l8 lab=amplify_a}
C {lab_pin.sym} 120 0 0 1 {name=l9 lab=amplify_a_bar}
C {lab_pin.sym} 120 40 0 1 {name=l10 lab=amplify_b}
C {lab_pin.sym} 120 80 0 1 {name=l11 lab=amplify_b_bar}
C {lab_pin.sym} 120 120 0 1 {name=l12 lab=zero_a}
C {lab_pin.sym} 120 160 0 1 {name=l13 lab=zero_a_bar}
C {lab_pin.sym} 120 200 0 1 {name=l14 lab=zero_b}
C {lab_pin.sym} 120 240 0 1 {name=l15 lab=zero_b_bar}
C {lab_pin.sym} 120 280 0 1 {name=l16 lab=select_a}
C {lab_pin.sym} 120 320 0 1 {name=l17 lab=select_a_bar}
C {lab_pin.sym} 120 360 0 1 {name=l18 lab=select_b}
C {lab_pin.sym} 120 400 0 1 {name=l19 lab=select_b_bar}
C {lab_pin.sym} 120 440 0 1 {name=l20 lab=hold_a}
C {lab_pin.sym} 120 480 0 1 {name=l21 lab=hold_b}
C {vsource.sym} 300 200 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 300 170 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 300 230 0 1 {name=l23 lab=0}
C {isource.sym} 600 200 0 0 {name=Ibias value=5u}
C {lab_pin.sym} 600 170 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 600 230 0 1 {name=l25 lab=ibias}
C {bsource.sym} 900 200 0 0 {name=Bclk VAR=V FUNC="'clock_level * v(vdd)'"}
C {lab_pin.sym} 900 170 0 1 {name=l26 lab=clk}
C {lab_pin.sym} 900 230 0 1 {name=l27 lab=0}
C {vsource.sym} 1200 200 0 0 {name=Vinp value="dc 1.1 ac 1" savecurrent=false}
C {lab_pin.sym} 1200 170 0 1 {name=l28 lab=inp}
C {lab_pin.sym} 1200 230 0 1 {name=l29 lab=0}
C {capa.sym} 1500 200 0 0 {name=Cload value=10p}
C {lab_pin.sym} 1500 170 0 1 {name=l30 lab=out}
C {lab_pin.sym} 1500 230 0 1 {name=l31 lab=0}
C {bsource.sym} 0 450 0 0 {name=Bsense VAR=V FUNC="'v(out)'"}
C {lab_pin.sym} 0 420 0 1 {name=l32 lab=sense}
C {lab_pin.sym} 0 480 0 1 {name=l33 lab=0}
C {res.sym} 300 450 0 0 {name=Rservo value=1e9}
C {lab_pin.sym} 300 420 0 1 {name=l34 lab=sense}
C {lab_pin.sym} 300 480 0 1 {name=l35 lab=servo}
C {capa.sym} 600 450 0 0 {name=Cservo value=1}
C {lab_pin.sym} 600 420 0 1 {name=l36 lab=servo}
C {lab_pin.sym} 600 480 0 1 {name=l37 lab=0}
C {bsource.sym} 900 450 0 0 {name=Binn VAR=V FUNC="'1.1 + v(servo) - 1.26'"}
C {lab_pin.sym} 900 420 0 1 {name=l38 lab=inn}
C {lab_pin.sym} 900 480 0 1 {name=l39 lab=0}
C {bsource.sym} 1200 450 0 0 {name=Bpreset VAR=I FUNC="'preset_on * 1m * (v(hold_a) - preset)'"}
C {lab_pin.sym} 1200 420 0 1 {name=l40 lab=hold_a}
C {lab_pin.sym} 1200 480 0 1 {name=l41 lab=0}
C {code_shown.sym} 2000 -200 0 0 {name=control only_toplevel=true value="* Open-loop gain and unity-gain frequency of half a at the channel's operating point

* Start with clk low, so that half a nulls
.param clock_level=0 preset=0 preset_on=0

.control
set num_threads=1

* Hold the preset and whether the operating point is the one asked for
let held = 0
let plausible = 0
let difference = 0

* Null half a with its inputs at 1.1 V, and keep its hold voltage
op
let hold = v(hold_a)
let const.held = hold

* Hold half a active with its hold node preset to that voltage
alterparam clock_level = 1
alterparam preset = $&hold
alterparam preset_on = 1
reset
op

* Check the operating point: out at 1.26 V, half a active, hold node at its preset
let rail = v(vdd)
let plausible = (abs(v(out) - 1.26) lt 1m) and (v(amplify_a) gt 0.9*rail) and (abs(v(hold_a) - const.held) lt 1m)
let const.plausible = plausible

* Read the input difference that holds out at 1.26 V after nulling at 1.1 V
let input_difference_mv = 1e3 * (v(inp) - v(inn))
let const.difference = input_difference_mv

* Sweep from inp to out, with the servo open above a few nHz
ac dec 20 1 100meg
meas ac gain_db find vdb(out) at=1
meas ac ugf when vdb(out)=0
meas ac phase find vp(out) at=ugf
let ugf_khz = ugf / 1e3
let phase_margin_deg = 180 + phase * 180 / pi

* Print the figures only when the operating point holds
if const.plausible
  print gain_db
  print ugf_khz
  print phase_margin_deg
  let input_difference_mv = const.difference
  print input_difference_mv
else
  echo the operating point of the active half is not the one asked for, so no figure is printed
end
.endc"}
