v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Noise bench of the channel. ENC at 5, 0 and 10 pF with a 4kT/R source across every resistor body} -700 -560 0 0 0.4 0.4 {}
T {ngspice gives the res_xhigh_po body no thermal noise. Each Rnoise is the body of one whole chain, segments times one body,} -700 -500 0 0 0.25 0.25 {}
T {and is shorted by its Vnoise. Fnoise copies its noise current across the chain's end ports, so DC and AC are unchanged.} -700 -470 0 0 0.25 0.25 {}
T {The bench has no servo, because the servo would stay in the small-signal solution.} -700 -440 0 0 0.25 0.25 {}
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
C {isource.sym} 300 400 0 0 {name=Iin value="dc 0 ac 1 pulse(0 10u 0.25u 0.1n 0.1n 0.9n 1)"}
C {lab_pin.sym} 300 370 0 1 {name=l24 lab=in}
C {lab_pin.sym} 300 430 0 1 {name=l25 lab=0}
C {res.sym} -700 700 0 0 {name=Rnoise_rf value="'\{feedback_resistor_segments\}*sw_sky130_fd_pr__res_xhigh_po_rs*(\{feedback_resistor_length\}-0.0592)/((\{feedback_resistor_width\}-0.056+2*sw_polycd)-0.0672*max(0.69-\{feedback_resistor_width\},0))'"}
C {lab_pin.sym} -700 670 0 1 {name=l26 lab=noise_rf}
C {lab_pin.sym} -700 730 0 1 {name=l27 lab=0}
C {vsource.sym} -500 700 0 0 {name=Vnoise_rf value=0 savecurrent=false}
C {lab_pin.sym} -500 670 0 1 {name=l28 lab=noise_rf}
C {lab_pin.sym} -500 730 0 1 {name=l29 lab=0}
C {cccs.sym} -300 700 0 0 {name=Fnoise_rf vnam=Vnoise_rf value=1}
C {lab_pin.sym} -300 670 0 1 {name=l30 lab=in}
C {lab_pin.sym} -300 730 0 1 {name=l31 lab=pre}
C {res.sym} -100 700 0 0 {name=Rnoise_rpz value="'\{polezero_resistor_segments\}*sw_sky130_fd_pr__res_xhigh_po_rs*(\{polezero_resistor_length\}-0.0592)/((\{feedback_resistor_width\}-0.056+2*sw_polycd)-0.0672*max(0.69-\{feedback_resistor_width\},0))'"}
C {lab_pin.sym} -100 670 0 1 {name=l32 lab=noise_rpz}
C {lab_pin.sym} -100 730 0 1 {name=l33 lab=0}
C {vsource.sym} 100 700 0 0 {name=Vnoise_rpz value=0 savecurrent=false}
C {lab_pin.sym} 100 670 0 1 {name=l34 lab=noise_rpz}
C {lab_pin.sym} 100 730 0 1 {name=l35 lab=0}
C {cccs.sym} 300 700 0 0 {name=Fnoise_rpz vnam=Vnoise_rpz value=1}
C {lab_pin.sym} 300 670 0 1 {name=l36 lab=pre}
C {lab_pin.sym} 300 730 0 1 {name=l37 lab=pz}
C {res.sym} -700 1000 0 0 {name=Rnoise_rc value="'\{input_resistor_segments\}*sw_sky130_fd_pr__res_xhigh_po_rs*(\{shaper_resistor_length\}-0.0592)/((\{shaper_resistor_width\}-0.056+2*sw_polycd)-0.0672*max(0.69-\{shaper_resistor_width\},0))'"}
C {lab_pin.sym} -700 970 0 1 {name=l38 lab=noise_rc}
C {lab_pin.sym} -700 1030 0 1 {name=l39 lab=0}
C {vsource.sym} -500 1000 0 0 {name=Vnoise_rc value=0 savecurrent=false}
C {lab_pin.sym} -500 970 0 1 {name=l40 lab=noise_rc}
C {lab_pin.sym} -500 1030 0 1 {name=l41 lab=0}
C {cccs.sym} -300 1000 0 0 {name=Fnoise_rc vnam=Vnoise_rc value=1}
C {lab_pin.sym} -300 970 0 1 {name=l42 lab=pz}
C {lab_pin.sym} -300 1030 0 1 {name=l43 lab=sum}
C {res.sym} -100 1000 0 0 {name=Rnoise_rs value="'\{shaper_feedback_segments\}*sw_sky130_fd_pr__res_xhigh_po_rs*(\{shaper_resistor_length\}-0.0592)/((\{shaper_resistor_width\}-0.056+2*sw_polycd)-0.0672*max(0.69-\{shaper_resistor_width\},0))'"}
C {lab_pin.sym} -100 970 0 1 {name=l44 lab=noise_rs}
C {lab_pin.sym} -100 1030 0 1 {name=l45 lab=0}
C {vsource.sym} 100 1000 0 0 {name=Vnoise_rs value=0 savecurrent=false}
C {lab_pin.sym} 100 970 0 1 {name=l46 lab=noise_rs}
C {lab_pin.sym} 100 1030 0 1 {name=l47 lab=0}
C {cccs.sym} 300 1000 0 0 {name=Fnoise_rs vnam=Vnoise_rs value=1}
C {lab_pin.sym} 300 970 0 1 {name=l48 lab=sum}
C {lab_pin.sym} 300 1030 0 1 {name=l49 lab=out}
C {res.sym} -700 1300 0 0 {name=Rnoise_rb value="'\{restorer_resistor_segments\}*sw_sky130_fd_pr__res_xhigh_po_rs*(\{shaper_resistor_length\}-0.0592)/((\{shaper_resistor_width\}-0.056+2*sw_polycd)-0.0672*max(0.69-\{shaper_resistor_width\},0))'"}
C {lab_pin.sym} -700 1270 0 1 {name=l50 lab=noise_rb}
C {lab_pin.sym} -700 1330 0 1 {name=l51 lab=0}
C {vsource.sym} -500 1300 0 0 {name=Vnoise_rb value=0 savecurrent=false}
C {lab_pin.sym} -500 1270 0 1 {name=l52 lab=noise_rb}
C {lab_pin.sym} -500 1330 0 1 {name=l53 lab=0}
C {cccs.sym} -300 1300 0 0 {name=Fnoise_rb vnam=Vnoise_rb value=1}
C {lab_pin.sym} -300 1270 0 1 {name=l54 lab=blrb}
C {lab_pin.sym} -300 1330 0 1 {name=l55 lab=sum}
C {res.sym} -100 1300 0 0 {name=Rnoise_rlp value="'\{lowpass_resistor_segments\}*sw_sky130_fd_pr__res_xhigh_po_rs*(\{feedback_resistor_length\}-0.0592)/((\{feedback_resistor_width\}-0.056+2*sw_polycd)-0.0672*max(0.69-\{feedback_resistor_width\},0))'"}
C {lab_pin.sym} -100 1270 0 1 {name=l56 lab=noise_rlp}
C {lab_pin.sym} -100 1330 0 1 {name=l57 lab=0}
C {vsource.sym} 100 1300 0 0 {name=Vnoise_rlp value=0 savecurrent=false}
C {lab_pin.sym} 100 1270 0 1 {name=l58 lab=noise_rlp}
C {lab_pin.sym} 100 1330 0 1 {name=l59 lab=0}
C {cccs.sym} 300 1300 0 0 {name=Fnoise_rlp vnam=Vnoise_rlp value=1}
C {lab_pin.sym} 300 1270 0 1 {name=l60 lab=blr}
C {lab_pin.sym} 300 1330 0 1 {name=l61 lab=blrf}
C {code_shown.sym} 400 -560 0 0 {name=control only_toplevel=true value="* Equivalent noise charge of the channel at 5, 0 and 10 pF

* Start the operating point from the port levels and go straight to gmin stepping, and tie
* every node to ground through 1e15 ohm. Without these the Newton steps throw a res_xhigh_po
* body expression out of range in some mismatch samples, which ngspice reports as an error.
* The shunts move the baseline by about 1 uV.
.options noopiter rshunt=1e15
.nodeset v(in)=0.575 v(pre)=0.575 v(pz)=1.1 v(sum)=1.109 v(out)=1.1 v(blr)=1.261 v(blrf)=1.261 v(blrb)=1.246 v(ibias)=0.664

.control
set num_threads=1

* The specification adds the hold capacitors' kT/C to the ENC. The channel has no hold
* capacitor yet, because its BLR is one transconductor half without auto-zero, so that term is
* zero here.

* Hold the gain, the ENC at each detector capacitance and whether every run starts inside the rails
let plausible = 1
let gain = 0
let encs = vector(3)
let point = 0
let enc_e = 0
let enc_0pf_e = 0
let enc_10pf_e = 0
let enc_slope_e_pf = 0

* Run 5 pF first, the specification's, then 0 and 10 pF
foreach capacitance 5p 0 10p
  alter cdet $capacitance

  * Measure the gain per electron of a 10 fC pulse as in the pulse bench
  tran 0.1n 0.65u 0 2n

  * Allow 10 mV at out, which the BLR alone holds here
  * Check that the run starts inside the rails with out at vref
  let rail = v(vdd)[0]
  let inside = abs(v(out)[0] - v(vref)[0]) lt 10m
  foreach port in pre pz sum blr blrb blrf
    let inside = inside and (v($port)[0] gt 0) and (v($port)[0] lt rail)
  end
  let const.plausible = const.plausible and inside

  let drop = v(vref) - v(out)
  meas tran baseline avg drop from=0.15u to=0.25u
  meas tran top max drop from=0.25u to=0.65u
  let const.gain = (top - baseline) / (10f / 1.602176634e-19)

  * Integrate the output noise from 100 Hz to 1 GHz
  noise v(out) iin dec 20 100 1g
  let const.encs[const.point] = onoise_total / const.gain
  let const.point = const.point + 1
end

* Name enc_e at 5 pF only, the others under their own names
setplot const
let enc_e = encs[0]
let enc_0pf_e = encs[1]
let enc_10pf_e = encs[2]
let enc_slope_e_pf = (enc_10pf_e - enc_0pf_e) / 10

* Print the figures only when every run started inside the rails
setplot const
if plausible
  print enc_e
  print enc_0pf_e
  print enc_10pf_e
  print enc_slope_e_pf
else
  echo the operating point lies outside the rails, so no figure is printed
end
.endc
"}
