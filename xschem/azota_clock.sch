v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock bench of the OTA: non-overlap gaps and supply power} -40 -200 0 0 0.5 0.5 {}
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
C {code_shown.sym} 2000 -200 0 0 {name=control only_toplevel=true value="* Non-overlap of the switch phases on every edge of two clock periods, and supply power

* Take short steps on the fast edges of the clock generator
.options trtol=1

.control
set num_threads=1
let nonoverlap = 1
let precharge = 1
let valid = 1

* Run two clock periods after the first 25 us
tran 0.1n 125.1u 0 5n
let half = 0.5 * v(vdd)[0]

* Take each phase as on from its first edge to its last, of the phase and its complement. Each
* edge must come within 1 us of its clock edge, since a failed measure keeps an older value.
foreach edge 25u 75u
  * zero_a off, select_a on
  let off_true = 0
  let off_bar = 0
  let on_true = 0
  let on_bar = 0
  meas tran off_true when v(zero_a)=$&half fall=1 td=$edge
  meas tran off_bar when v(zero_a_bar)=$&half rise=1 td=$edge
  meas tran on_true when v(select_a)=$&half rise=1 td=$edge
  meas tran on_bar when v(select_a_bar)=$&half fall=1 td=$edge
  let times = vector(4)
  let times[0] = off_true
  let times[1] = off_bar
  let times[2] = on_true
  let times[3] = on_bar
  let const.valid = const.valid and (vecmin(times) gt $edge) and (vecmax(times) lt $edge + 1u)
  let off = (off_true + off_bar + abs(off_true - off_bar)) / 2
  let on = (on_true + on_bar - abs(on_true - on_bar)) / 2
  let gap = on - off
  let const.nonoverlap = (const.nonoverlap + gap - abs(const.nonoverlap - gap)) / 2
  * amplify_b off, amplify_a on
  let off_true = 0
  let off_bar = 0
  let on_true = 0
  let on_bar = 0
  meas tran off_true when v(amplify_b)=$&half fall=1 td=$edge
  meas tran off_bar when v(amplify_b_bar)=$&half rise=1 td=$edge
  meas tran on_true when v(amplify_a)=$&half rise=1 td=$edge
  meas tran on_bar when v(amplify_a_bar)=$&half fall=1 td=$edge
  let times = vector(4)
  let times[0] = off_true
  let times[1] = off_bar
  let times[2] = on_true
  let times[3] = on_bar
  let const.valid = const.valid and (vecmin(times) gt $edge) and (vecmax(times) lt $edge + 1u)
  let off = (off_true + off_bar + abs(off_true - off_bar)) / 2
  let on = (on_true + on_bar - abs(on_true - on_bar)) / 2
  let gap = on - off
  let const.nonoverlap = (const.nonoverlap + gap - abs(const.nonoverlap - gap)) / 2
  * select_b off, zero_b on
  let off_true = 0
  let off_bar = 0
  let on_true = 0
  let on_bar = 0
  meas tran off_true when v(select_b)=$&half fall=1 td=$edge
  meas tran off_bar when v(select_b_bar)=$&half rise=1 td=$edge
  meas tran on_true when v(zero_b)=$&half rise=1 td=$edge
  meas tran on_bar when v(zero_b_bar)=$&half fall=1 td=$edge
  let times = vector(4)
  let times[0] = off_true
  let times[1] = off_bar
  let times[2] = on_true
  let times[3] = on_bar
  let const.valid = const.valid and (vecmin(times) gt $edge) and (vecmax(times) lt $edge + 1u)
  let off = (off_true + off_bar + abs(off_true - off_bar)) / 2
  let on = (on_true + on_bar - abs(on_true - on_bar)) / 2
  let gap = on - off
  let const.nonoverlap = (const.nonoverlap + gap - abs(const.nonoverlap - gap)) / 2
  * zero_a off, amplify_a on
  let off_true = 0
  let off_bar = 0
  let on_true = 0
  let on_bar = 0
  meas tran off_true when v(zero_a)=$&half fall=1 td=$edge
  meas tran off_bar when v(zero_a_bar)=$&half rise=1 td=$edge
  meas tran on_true when v(amplify_a)=$&half rise=1 td=$edge
  meas tran on_bar when v(amplify_a_bar)=$&half fall=1 td=$edge
  let times = vector(4)
  let times[0] = off_true
  let times[1] = off_bar
  let times[2] = on_true
  let times[3] = on_bar
  let const.valid = const.valid and (vecmin(times) gt $edge) and (vecmax(times) lt $edge + 1u)
  let off = (off_true + off_bar + abs(off_true - off_bar)) / 2
  let on = (on_true + on_bar - abs(on_true - on_bar)) / 2
  let gap = on - off
  let const.nonoverlap = (const.nonoverlap + gap - abs(const.nonoverlap - gap)) / 2
  * amplify_b off, zero_b on
  let off_true = 0
  let off_bar = 0
  let on_true = 0
  let on_bar = 0
  meas tran off_true when v(amplify_b)=$&half fall=1 td=$edge
  meas tran off_bar when v(amplify_b_bar)=$&half rise=1 td=$edge
  meas tran on_true when v(zero_b)=$&half rise=1 td=$edge
  meas tran on_bar when v(zero_b_bar)=$&half fall=1 td=$edge
  let times = vector(4)
  let times[0] = off_true
  let times[1] = off_bar
  let times[2] = on_true
  let times[3] = on_bar
  let const.valid = const.valid and (vecmin(times) gt $edge) and (vecmax(times) lt $edge + 1u)
  let off = (off_true + off_bar + abs(off_true - off_bar)) / 2
  let on = (on_true + on_bar - abs(on_true - on_bar)) / 2
  let gap = on - off
  let const.nonoverlap = (const.nonoverlap + gap - abs(const.nonoverlap - gap)) / 2
  * precharge of half a
  let precharge_start = 0
  let precharge_end = 0
  meas tran precharge_start when v(select_a)=$&half rise=1 td=$edge
  meas tran precharge_end when v(amplify_b)=$&half fall=1 td=$edge
  let const.valid = const.valid and (precharge_start gt $edge) and (precharge_end lt $edge + 1u)
  let length = precharge_end - precharge_start
  let const.precharge = (const.precharge + length - abs(const.precharge - length)) / 2
end
foreach edge 50u 100u
  * zero_b off, select_b on
  let off_true = 0
  let off_bar = 0
  let on_true = 0
  let on_bar = 0
  meas tran off_true when v(zero_b)=$&half fall=1 td=$edge
  meas tran off_bar when v(zero_b_bar)=$&half rise=1 td=$edge
  meas tran on_true when v(select_b)=$&half rise=1 td=$edge
  meas tran on_bar when v(select_b_bar)=$&half fall=1 td=$edge
  let times = vector(4)
  let times[0] = off_true
  let times[1] = off_bar
  let times[2] = on_true
  let times[3] = on_bar
  let const.valid = const.valid and (vecmin(times) gt $edge) and (vecmax(times) lt $edge + 1u)
  let off = (off_true + off_bar + abs(off_true - off_bar)) / 2
  let on = (on_true + on_bar - abs(on_true - on_bar)) / 2
  let gap = on - off
  let const.nonoverlap = (const.nonoverlap + gap - abs(const.nonoverlap - gap)) / 2
  * amplify_a off, amplify_b on
  let off_true = 0
  let off_bar = 0
  let on_true = 0
  let on_bar = 0
  meas tran off_true when v(amplify_a)=$&half fall=1 td=$edge
  meas tran off_bar when v(amplify_a_bar)=$&half rise=1 td=$edge
  meas tran on_true when v(amplify_b)=$&half rise=1 td=$edge
  meas tran on_bar when v(amplify_b_bar)=$&half fall=1 td=$edge
  let times = vector(4)
  let times[0] = off_true
  let times[1] = off_bar
  let times[2] = on_true
  let times[3] = on_bar
  let const.valid = const.valid and (vecmin(times) gt $edge) and (vecmax(times) lt $edge + 1u)
  let off = (off_true + off_bar + abs(off_true - off_bar)) / 2
  let on = (on_true + on_bar - abs(on_true - on_bar)) / 2
  let gap = on - off
  let const.nonoverlap = (const.nonoverlap + gap - abs(const.nonoverlap - gap)) / 2
  * select_a off, zero_a on
  let off_true = 0
  let off_bar = 0
  let on_true = 0
  let on_bar = 0
  meas tran off_true when v(select_a)=$&half fall=1 td=$edge
  meas tran off_bar when v(select_a_bar)=$&half rise=1 td=$edge
  meas tran on_true when v(zero_a)=$&half rise=1 td=$edge
  meas tran on_bar when v(zero_a_bar)=$&half fall=1 td=$edge
  let times = vector(4)
  let times[0] = off_true
  let times[1] = off_bar
  let times[2] = on_true
  let times[3] = on_bar
  let const.valid = const.valid and (vecmin(times) gt $edge) and (vecmax(times) lt $edge + 1u)
  let off = (off_true + off_bar + abs(off_true - off_bar)) / 2
  let on = (on_true + on_bar - abs(on_true - on_bar)) / 2
  let gap = on - off
  let const.nonoverlap = (const.nonoverlap + gap - abs(const.nonoverlap - gap)) / 2
  * zero_b off, amplify_b on
  let off_true = 0
  let off_bar = 0
  let on_true = 0
  let on_bar = 0
  meas tran off_true when v(zero_b)=$&half fall=1 td=$edge
  meas tran off_bar when v(zero_b_bar)=$&half rise=1 td=$edge
  meas tran on_true when v(amplify_b)=$&half rise=1 td=$edge
  meas tran on_bar when v(amplify_b_bar)=$&half fall=1 td=$edge
  let times = vector(4)
  let times[0] = off_true
  let times[1] = off_bar
  let times[2] = on_true
  let times[3] = on_bar
  let const.valid = const.valid and (vecmin(times) gt $edge) and (vecmax(times) lt $edge + 1u)
  let off = (off_true + off_bar + abs(off_true - off_bar)) / 2
  let on = (on_true + on_bar - abs(on_true - on_bar)) / 2
  let gap = on - off
  let const.nonoverlap = (const.nonoverlap + gap - abs(const.nonoverlap - gap)) / 2
  * amplify_a off, zero_a on
  let off_true = 0
  let off_bar = 0
  let on_true = 0
  let on_bar = 0
  meas tran off_true when v(amplify_a)=$&half fall=1 td=$edge
  meas tran off_bar when v(amplify_a_bar)=$&half rise=1 td=$edge
  meas tran on_true when v(zero_a)=$&half rise=1 td=$edge
  meas tran on_bar when v(zero_a_bar)=$&half fall=1 td=$edge
  let times = vector(4)
  let times[0] = off_true
  let times[1] = off_bar
  let times[2] = on_true
  let times[3] = on_bar
  let const.valid = const.valid and (vecmin(times) gt $edge) and (vecmax(times) lt $edge + 1u)
  let off = (off_true + off_bar + abs(off_true - off_bar)) / 2
  let on = (on_true + on_bar - abs(on_true - on_bar)) / 2
  let gap = on - off
  let const.nonoverlap = (const.nonoverlap + gap - abs(const.nonoverlap - gap)) / 2
  * precharge of half b
  let precharge_start = 0
  let precharge_end = 0
  meas tran precharge_start when v(select_b)=$&half rise=1 td=$edge
  meas tran precharge_end when v(amplify_a)=$&half fall=1 td=$edge
  let const.valid = const.valid and (precharge_start gt $edge) and (precharge_end lt $edge + 1u)
  let length = precharge_end - precharge_start
  let const.precharge = (const.precharge + length - abs(const.precharge - length)) / 2
end

* Average the power of Vdd over two whole periods, Ibias included
let supply = -v(vdd) * i(vdd)
meas tran supply_mean avg supply from=25u to=125u

* Scale to ns and uW
let nonoverlap_ns = 1e9 * const.nonoverlap
let precharge_ns = 1e9 * const.precharge
let power_uw = 1e6 * supply_mean

* Print the figures only when every edge was found after its own clock edge
if const.valid
  print nonoverlap_ns
  print precharge_ns
  print power_uw
else
  echo a phase edge was missing or late, so no figure is printed
end
.endc"}
