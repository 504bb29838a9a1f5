v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Baseline bench of the channel. Offset and ripple of out with no input, after the servo lets go} -700 -560 0 0 0.4 0.4 {}
T {Bservo holds out at vref through blr until 50 us, one clock period, then lets go.} -700 -500 0 0 0.25 0.25 {}
C {gazlet_channel.sym} 0 0 0 0 {name=Xdut}
C {lab_pin.sym} -120 -120 0 0 {name=l1 lab=in}
C {lab_pin.sym} 120 -120 0 1 {name=l2 lab=out}
C {lab_pin.sym} -120 -80 0 0 {name=l3 lab=vref}
C {lab_pin.sym} -120 -40 0 0 {name=l4 lab=ibias}
C {lab_pin.sym} -120 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 0 -180 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 0 180 0 1 {name=l7 lab=0}
C {lab_pin.sym} 120 -80 0 1 {name=l8 lab=pre}
C {lab_pin.sym} 120 -40 0 1 {name=l9 lab=pz}
C {lab_pin.sym} 120 0 0 1 {name=l10 lab=sum}
C {lab_pin.sym} 120 40 0 1 {name=l11 lab=blr}
C {lab_pin.sym} 120 80 0 1 {name=l12 lab=blrb}
C {lab_pin.sym} 120 120 0 1 {name=l13 lab=blrf}
C {vsource.sym} -700 400 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -700 370 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -700 430 0 1 {name=l15 lab=0}
C {vsource.sym} -500 400 0 0 {name=Vref value=1.1 savecurrent=false}
C {lab_pin.sym} -500 370 0 1 {name=l16 lab=vref}
C {lab_pin.sym} -500 430 0 1 {name=l17 lab=0}
C {isource.sym} -300 400 0 0 {name=Ibias value=5u}
C {lab_pin.sym} -300 370 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -300 430 0 1 {name=l19 lab=ibias}
C {vsource.sym} -100 400 0 0 {name=Vclk value="pulse(0 \{vdd\} 0 1n 1n 24.999u 50u)" savecurrent=false}
C {lab_pin.sym} -100 370 0 1 {name=l20 lab=clk}
C {lab_pin.sym} -100 430 0 1 {name=l21 lab=0}
C {capa.sym} 100 400 0 0 {name=Cdet value=5p}
C {lab_pin.sym} 100 370 0 1 {name=l22 lab=in}
C {lab_pin.sym} 100 430 0 1 {name=l23 lab=0}
C {bsource.sym} -700 700 0 0 {name=Bservo VAR=I FUNC="'time < 50u ? 10u*tanh(100*(v(out)-v(vref))) : 0'"}
C {lab_pin.sym} -700 670 0 1 {name=l24 lab=0}
C {lab_pin.sym} -700 730 0 1 {name=l25 lab=blr}
C {code_shown.sym} 400 -560 0 0 {name=control only_toplevel=true value="* Baseline offset and ripple of the channel with no input

* Start the operating point from the port levels and go straight to gmin stepping, because
* the first Newton steps otherwise throw a res_xhigh_po body expression out of range in some
* mismatch samples, and ngspice reports that as an error.
.options noopiter
.nodeset v(in)=0.59 v(pre)=0.59 v(pz)=1.097 v(sum)=1.105 v(out)=1.1 v(blr)=1.232 v(blrf)=1.232 v(blrb)=1.219 v(ibias)=0.672

.control
set num_threads=1

* Run the servo for one clock period, then 300 us free
tran 1u 350u 0 1u

* Average out - vref over three whole clock periods, 100 us apart. Measure the difference,
* because meas keeps only seven digits of what it prints.
let offset = v(out) - v(vref)
meas tran first avg offset from=100u to=150u
meas tran second avg offset from=200u to=250u
meas tran third avg offset from=300u to=350u

* Extrapolate the final baseline with Aitken's formula. Keep the last window where the steps
* are nearly equal or do not shrink, because the formula would then throw the baseline far off
* or hide a drift.
let step_first = second - first
let step_second = third - second
let bend = step_second - step_first
let final = third
if abs(bend) > 1e-3 * (abs(step_first) + abs(step_second)) & abs(step_second) < abs(step_first)
  let final = third - step_second * step_second / bend
end

* Square the offset in mV
let offset_sq_mv2 = (1e3 * final) * (1e3 * final)
print offset_sq_mv2

* Remove the settling's straight-line trend over the last two clock periods
meas tran early avg offset from=250u to=300u
let trend = early + (third - early) * (time - 275u) / 50u
let residual = offset - trend
meas tran residual_top max residual from=250u to=350u
meas tran residual_bottom min residual from=250u to=350u
let ripple_mv_pp = 1e3 * (residual_top - residual_bottom)
print ripple_mv_pp
.endc
"}
