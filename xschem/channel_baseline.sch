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
C {bsource.sym} -700 700 0 0 {name=Bservo VAR=I FUNC="'time < 50u ? servo_limit*tanh((v(out)-v(vref))*1m/servo_limit) : 0'"}
C {lab_pin.sym} -700 670 0 1 {name=l24 lab=0}
C {lab_pin.sym} -700 730 0 1 {name=l25 lab=blr}
C {code_shown.sym} 400 -560 0 0 {name=control only_toplevel=true value="* Baseline offset and ripple of the channel with no input

* Start the operating point from the port levels and go straight to gmin stepping, and tie
* every node to ground through 1e15 ohm. Without these the Newton steps throw a res_xhigh_po
* body expression out of range in some mismatch samples, which ngspice reports as an error.
* The shunts move the baseline by about 1 uV.
.options noopiter rshunt=1e15

* Solve with KLU. The extracted channel runs a sample about four times faster with it, for the
* same figure (20.37744 against 20.37749 mV^2 in one sample). The noise bench keeps the default
* solver, because with KLU its transient on the extracted channel crawled at picosecond steps.
.options klu
.nodeset v(in)=0.575 v(pre)=0.575 v(pz)=1.1 v(sum)=1.109 v(out)=1.1 v(blr)=1.261 v(blrf)=1.261 v(blrb)=1.246 v(ibias)=0.664

* Bound the servo current, 1 mS about vref
.param servo_limit=1u

.control
set num_threads=1

* Hold the figures and whether the run starts inside the rails
let plausible = 0
let offset_sq_mv2 = 0
let ripple_mv_pp = 0

* Run the servo for one clock period, then 300 us free
tran 1u 350u 0 1u

* Check that the run starts inside the rails with out at vref
let rail = v(vdd)[0]
let inside = abs(v(out)[0] - v(vref)[0]) lt 1m
foreach port in pre pz sum blr blrb blrf
  let inside = inside and (v($port)[0] gt 0) and (v($port)[0] lt rail)
end
let const.plausible = inside

* Run again with the servo bound at 10 uA, then 100 nA, while the start lies outside the
* rails. ngspice can settle in a spurious solution with res_xhigh_po bodies at hundreds of
* volts, and the samples where it does so change with the servo's bound.
foreach limit 10u 100n
  if const.plausible
    break
  end
  alterparam servo_limit = $limit
  reset
  tran 1u 350u 0 1u
  * Check that the run starts inside the rails with out at vref
  let rail = v(vdd)[0]
  let inside = abs(v(out)[0] - v(vref)[0]) lt 1m
  foreach port in pre pz sum blr blrb blrf
    let inside = inside and (v($port)[0] gt 0) and (v($port)[0] lt rail)
  end
  let const.plausible = inside
end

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
if (abs(bend) gt 1e-3 * (abs(step_first) + abs(step_second))) and (abs(step_second) lt abs(step_first))
  let final = third - step_second * step_second / bend
end

* Square the offset in mV
let const.offset_sq_mv2 = (1e3 * final) * (1e3 * final)

* Remove the settling's straight-line trend over the last two clock periods
meas tran early avg offset from=250u to=300u
let trend = early + (third - early) * (time - 275u) / 50u
let residual = offset - trend
meas tran residual_top max residual from=250u to=350u
meas tran residual_bottom min residual from=250u to=350u
let const.ripple_mv_pp = 1e3 * (residual_top - residual_bottom)

* Print the figures only when every run started inside the rails
setplot const
if plausible
  print offset_sq_mv2
  print ripple_mv_pp
else
  echo the operating point lies outside the rails, so no figure is printed
end
.endc
"}
