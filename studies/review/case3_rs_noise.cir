Case 3 thermal noise of the shaper feedback resistor

* The shaper amplifier is an ideal controlled source with its non-inverting
* input at AC ground, so the summing node is a virtual ground.
* Every resistor here is an ideal noisy resistor, unlike a res_xhigh_po body.

* Set the hot corner
.param cs=100f rs=300k cc=250f rc={rs*cs/cc}
.temp 85

* Drive pre
Vpre pre 0 dc 0 ac 1

* Build the plan's shaper
Cc pre sum {cc}
Rs out sum {rs}
Cs out sum {cs}
Eamp out 0 0 sum 1e6

* Build the Rc-coupled shaper
* Rc = Rs*Cs/Cc keeps the gain of 2.5, as in case 1.
Rc pre sum_rc {rc}
Rs_rc out_rc sum_rc {rs}
Cs_rc out_rc sum_rc {cs}
Eamp_rc out_rc 0 0 sum_rc 1e6

.control
set num_threads=1
echo "case 3: noise of Rs at out, 85 C"
noise v(out) Vpre dec 20 1 1T
set noise_rs = "$&onoise_total"

echo "case 3: noise of Rs and Rc at out_rc, 85 C"
noise v(out_rc) Vpre dec 20 1 1T
set noise_rs_rc = "$&onoise_total"

* Compare with sqrt(kT/Cs)
let noise_rs_uv = 1e6*$noise_rs
let expected_uv = 1e6*sqrt(1.380649e-23*358.15/100e-15)
print noise_rs_uv expected_uv

* Refer to the input
let electrons_per_volt = 6241.51/5e-3
let enc_rs_e = $noise_rs*electrons_per_volt
let enc_without_rs_e = 1180
let enc_with_rs_e = sqrt(1180^2 + enc_rs_e^2)
print enc_rs_e enc_without_rs_e enc_with_rs_e

* Add Rc's share
let noise_rs_rc_uv = 1e6*$noise_rs_rc
let enc_rs_rc_e = $noise_rs_rc*electrons_per_volt
print noise_rs_rc_uv enc_rs_rc_e
.endc
.end
