v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset bench of the OTA: each half's residual offset in its own active phase} -40 -200 0 0 0.5 0.5 {}
T {Unity-gain follower at mid-supply into the rated load of 10 pF, clock at 20 kHz.} -40 -160 0 0 0.25 0.25 {}
T {clk is low for the first 25 us, while half b amplifies and half a nulls.} -40 -130 0 0 0.25 0.25 {}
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
C {code_shown.sym} 2000 -200 0 0 {name=control only_toplevel=true value="* Residual input offset of each half in its own active phase

.control
set num_threads=1

* Run three and a half clock periods, so that each half has nulled three times
tran 10n 175u 0 200n

* Check that each half amplifies in its own window
let rail = v(vdd)[0]
meas tran active_a avg v(amplify_a) from=145u to=149.9u
meas tran active_b avg v(amplify_b) from=170u to=174.9u
let plausible = (active_a gt 0.9*rail) and (active_b gt 0.9*rail)

* Average out minus inp over the last 5 us of each half's active phase
let error = v(out) - v(inp)
meas tran offset_a avg error from=145u to=149.9u
meas tran offset_b avg error from=170u to=174.9u

* Square and average the halves, so that opposite offsets do not cancel
let offset_a_mv = 1e3 * offset_a
let offset_b_mv = 1e3 * offset_b
let offset_sq_mv2 = (offset_a_mv^2 + offset_b_mv^2) / 2

* Print the figures only when each half was active in its window
if plausible
  print offset_a_mv
  print offset_b_mv
  print offset_sq_mv2
else
  echo a half was not active in its measuring window, so no figure is printed
end
.endc"}
