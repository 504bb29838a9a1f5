v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Settle bench of the OTA: time constants of each nulling loop in one auto-zero phase} -40 -200 0 0 0.5 0.5 {}
T {Unity-gain follower at mid-supply into the rated load of 10 pF, clock at 20 kHz.} -40 -160 0 0 0.25 0.25 {}
T {clk is low for the first 25 us, while half b amplifies and half a nulls.} -40 -130 0 0 0.25 0.25 {}
T {Bkick_a and Bkick_b push each hold node off while its half amplifies.} -40 -100 0 0 0.25 0.25 {}
C {gazlet_azota.sym} 0 200 0 0 {name=Xdut}
C {lab_pin.sym} -120 -80 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -120 -40 0 0 {name=l2 lab=out}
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
C {vsource.sym} 900 200 0 0 {name=Vclk value="pulse(0 \{vdd\} 25u 2n 2n 25u 50u)" savecurrent=false}
C {lab_pin.sym} 900 170 0 1 {name=l26 lab=clk}
C {lab_pin.sym} 900 230 0 1 {name=l27 lab=0}
C {vsource.sym} 1200 200 0 0 {name=Vinp value=0.9 savecurrent=false}
C {lab_pin.sym} 1200 170 0 1 {name=l28 lab=inp}
C {lab_pin.sym} 1200 230 0 1 {name=l29 lab=0}
C {capa.sym} 1500 200 0 0 {name=Cload value=10p}
C {lab_pin.sym} 1500 170 0 1 {name=l30 lab=out}
C {lab_pin.sym} 1500 230 0 1 {name=l31 lab=0}
C {bsource.sym} 0 450 0 0 {name=Bkick_a VAR=I FUNC="'time > 30u && time < 40u ? 1n : 0'"}
C {lab_pin.sym} 0 420 0 1 {name=l32 lab=0}
C {lab_pin.sym} 0 480 0 1 {name=l33 lab=hold_a}
C {bsource.sym} 300 450 0 0 {name=Bkick_b VAR=I FUNC="'time > 55u && time < 65u ? 1n : 0'"}
C {lab_pin.sym} 300 420 0 1 {name=l34 lab=0}
C {lab_pin.sym} 300 480 0 1 {name=l35 lab=hold_b}
C {code_shown.sym} 2000 -200 0 0 {name=control only_toplevel=true value="* Time constants of each half's nulling loop in one auto-zero phase

.control
set num_threads=1
let kicked = 1

* Run two clock periods. Each half's hold node takes 10 nC/s for 10 us while it amplifies,
* about 8 mV, and then nulls it.
tran 10n 100.5u 0 20n
let half = 0.5 * v(vdd)[0]

* Find half a's null phase after its kick
meas tran zero_start_a when v(zero_a)=$&half rise=1 td=45u
meas tran zero_end_a when v(zero_a)=$&half fall=1 td=45u

* Take the hold voltage at the end of the phase as final
let final_time = zero_end_a - 20n
meas tran final_a find v(hold_a) at=$&final_time
let deviation_a = v(hold_a) - final_a

* Time the deviation from 1/e to 1/e^3 of its value 1 us into the phase
let first_time = zero_start_a + 1u
meas tran first_a find deviation_a at=$&first_time
let level = first_a * exp(-1)
meas tran cross_one_a when deviation_a=$&level cross=1 td=$&first_time
let level = first_a * exp(-3)
meas tran cross_three_a when deviation_a=$&level cross=1 td=$&first_time
let tau_a = (cross_three_a - cross_one_a) / 2
let constants_a = (zero_end_a - zero_start_a) / tau_a
let kicked = kicked and (abs(first_a) gt 2m)

* Find half b's null phase after its kick
meas tran zero_start_b when v(zero_b)=$&half rise=1 td=70u
meas tran zero_end_b when v(zero_b)=$&half fall=1 td=70u

* Take the hold voltage at the end of the phase as final
let final_time = zero_end_b - 20n
meas tran final_b find v(hold_b) at=$&final_time
let deviation_b = v(hold_b) - final_b

* Time the deviation from 1/e to 1/e^3 of its value 1 us into the phase
let first_time = zero_start_b + 1u
meas tran first_b find deviation_b at=$&first_time
let level = first_b * exp(-1)
meas tran cross_one_b when deviation_b=$&level cross=1 td=$&first_time
let level = first_b * exp(-3)
meas tran cross_three_b when deviation_b=$&level cross=1 td=$&first_time
let tau_b = (cross_three_b - cross_one_b) / 2
let constants_b = (zero_end_b - zero_start_b) / tau_b
let kicked = kicked and (abs(first_b) gt 2m)

* Scale and take the smaller count
let tau_a_us = 1e6 * tau_a
let tau_b_us = 1e6 * tau_b
let time_constants = (constants_a + constants_b - abs(constants_a - constants_b)) / 2

* Print the figures only when both kicks moved the hold nodes
if kicked
  print tau_a_us
  print tau_b_us
  print time_constants
else
  echo a kick did not move its hold node by 2 mV, so no figure is printed
end
.endc"}
