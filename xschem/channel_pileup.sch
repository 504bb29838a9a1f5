v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pileup bench of the channel. 3 fC 500 ns after 100 fC, against 3 fC alone} -700 -560 0 0 0.4 0.4 {}
T {Bservo holds out at vref through blr at the operating point only, and is zero in the transient.} -700 -500 0 0 0.25 0.25 {}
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
C {vsource.sym} -100 400 0 0 {name=Vclk value="pulse(0 \{vdd\} 0.1u 1n 1n 24.999u 50u)" savecurrent=false}
C {lab_pin.sym} -100 370 0 1 {name=l20 lab=clk}
C {lab_pin.sym} -100 430 0 1 {name=l21 lab=0}
C {capa.sym} 100 400 0 0 {name=Cdet value=5p}
C {lab_pin.sym} 100 370 0 1 {name=l22 lab=in}
C {lab_pin.sym} 100 430 0 1 {name=l23 lab=0}
C {isource.sym} -700 700 0 0 {name=Ilarge value="pulse(0 100u 0.25u 0.1n 0.1n 0.9n 1)"}
C {lab_pin.sym} -700 670 0 1 {name=l24 lab=in}
C {lab_pin.sym} -700 730 0 1 {name=l25 lab=0}
C {isource.sym} -500 700 0 0 {name=Ismall value="pulse(0 3u 0.75u 0.1n 0.1n 0.9n 1)"}
C {lab_pin.sym} -500 670 0 1 {name=l26 lab=in}
C {lab_pin.sym} -500 730 0 1 {name=l27 lab=0}
C {bsource.sym} -300 700 0 0 {name=Bservo VAR=I FUNC="'time <= 0 ? servo_limit*tanh((v(out)-v(vref))*1m/servo_limit) : 0'"}
C {lab_pin.sym} -300 670 0 1 {name=l28 lab=0}
C {lab_pin.sym} -300 730 0 1 {name=l29 lab=blr}
C {code_shown.sym} 400 -560 0 0 {name=control only_toplevel=true value="* Amplitude of a 3 fC pulse 500 ns after a 100 fC pulse, against a lone 3 fC pulse

* Start the operating point from the port levels and go straight to gmin stepping, and tie
* every node to ground through 1e15 ohm. Without these the Newton steps throw a res_xhigh_po
* body expression out of range in some mismatch samples, which ngspice reports as an error.
* The shunts move the baseline by about 1 uV.
.options noopiter rshunt=1e15

* Solve with KLU, which runs the extracted channel three to four times faster. The pulse and
* linearity figures of the extracted channel came out the same to six digits as with the
* default solver.
.options klu
.nodeset v(in)=0.575 v(pre)=0.575 v(pz)=1.1 v(sum)=1.109 v(out)=1.1 v(blr)=1.261 v(blrf)=1.261 v(blrb)=1.246 v(ibias)=0.664

* Bound the servo current, 1 mS about vref
.param servo_limit=1u

.control
set num_threads=1

* Hold the amplitude after the large pulse, the figure and whether every run starts inside the rails
let plausible = 1
let piled = 0
let amplitude_change_pct = 0

* Run 100 fC, then 3 fC 500 ns later
tran 0.1n 1.15u 0 2n

* Check that the run starts inside the rails with out at vref
let rail = v(vdd)[0]
let inside = abs(v(out)[0] - v(vref)[0]) lt 1m
foreach port in pre pz sum blr blrb blrf
  let inside = inside and (v($port)[0] gt 0) and (v($port)[0] lt rail)
end
let const.plausible = const.plausible and inside

* Measure the drop of out below vref, because meas keeps only seven digits of what it prints
let drop = v(vref) - v(out)
meas tran baseline avg drop from=0.15u to=0.25u
meas tran top max drop from=0.75u to=1.15u
let const.piled = top - baseline

* Run the 3 fC pulse alone
alter @ilarge[pulse] = [ 0 0 0.25u 0.1n 0.1n 0.9n 1 ]
tran 0.1n 1.15u 0 2n

* Check that the run starts inside the rails with out at vref
let rail = v(vdd)[0]
let inside = abs(v(out)[0] - v(vref)[0]) lt 1m
foreach port in pre pz sum blr blrb blrf
  let inside = inside and (v($port)[0] gt 0) and (v($port)[0] lt rail)
end
let const.plausible = const.plausible and inside

* Compare, both from the quiet baseline before the first pulse
let drop = v(vref) - v(out)
meas tran baseline avg drop from=0.15u to=0.25u
meas tran top max drop from=0.75u to=1.15u
let const.amplitude_change_pct = 100 * (const.piled - (top - baseline)) / (top - baseline)

* Print the figures only when every run started inside the rails
setplot const
if plausible
  print amplitude_change_pct
else
  echo the operating point lies outside the rails, so no figure is printed
end
.endc
"}
