Case 1 shaper pulse shape and series noise

* The preamplifier and every shaper amplifier are ideal controlled sources.
* Only Rn is noisy, so .noise sees the white series noise and nothing else.
* The vref level is taken as 0 V, so every output reads from its baseline.

* Set the plan's values
.param cdet=5p cf=200f tauf=30n rf={tauf/cf}
.param cs=100f taus=30n rs={taus/cs} cc=250f rc={rs*cs/cc}
.param q=10f

* Inject 10 fC of electrons
Iin in 0 dc 0 ac 1 pulse(0 {q/0.2n} 1n 0.02n 0.02n 0.18n 1)
Cdet in 0 {cdet}

* Build the preamplifier
Rn in gate 1k
Epre pre 0 gate 0 -1e5
Cf in pre {cf}
Rf in pre {rf} noisy=0

* Add a 7 ns amplifier pole
Epole polein 0 pre 0 1
Rpole polein prepole 7k noisy=0
Cpole prepole 0 1p
Eslow preslow 0 prepole 0 1

* Couple pre through Cc
.subckt plan_shaper input output
Cc input sum {cc}
Rs output sum {rs} noisy=0
Cs output sum {cs}
Eamp output 0 0 sum 1e5
.ends

* Couple pre through Rc
.subckt fix_shaper input output
Rc input sum {rc} noisy=0
Rs output sum {rs} noisy=0
Cs output sum {cs}
Eamp output 0 0 sum 1e5
.ends

* Drive each shaper twice
Xplan pre out_plan plan_shaper
Xfix pre out_fix fix_shaper
Xplanslow preslow out_plan_slow plan_shaper
Xfixslow preslow out_fix_slow fix_shaper

.control
set num_threads=1
echo "case 1: transient of 10 fC through each shaper"
tran 0.02n 400n

* Normalise to Q*Cc/(Cf*Cs)
let scale = 10e-15*250e-15/(200e-15*100e-15)

* Read peaks and undershoots
let peak_plan = -vecmin(v(out_plan))
let over_plan = vecmax(v(out_plan))
let peak_fix = -vecmin(v(out_fix))
let over_fix = vecmax(v(out_fix))
let peak_plan_slow = -vecmin(v(out_plan_slow))
let over_plan_slow = vecmax(v(out_plan_slow))
let peak_fix_slow = -vecmin(v(out_fix_slow))
let over_fix_slow = vecmax(v(out_fix_slow))

* Find the peaking times
meas tran time_plan_slow min_at v(out_plan_slow) from=0 to=400n
meas tran time_fix_slow min_at v(out_fix_slow) from=0 to=400n

* Print the shapes
* Count peaking times from 1.1 ns, the centre of the charge pulse.
let peak_factor_expected = exp(-1)
let peak_factor_plan = peak_plan/scale
let undershoot_plan_pct = 100*over_plan/scale
let peak_factor_fix = peak_fix/scale
let undershoot_fix_pct = 100*over_fix/scale
let peak_factor_plan_7ns = peak_plan_slow/scale
let undershoot_plan_7ns_pct = 100*over_plan_slow/scale
let peaking_plan_7ns_ns = 1e9*(time_plan_slow - 1.1e-9)
let peak_factor_fix_7ns = peak_fix_slow/scale
let undershoot_fix_7ns_pct = 100*over_fix_slow/scale
let peaking_fix_7ns_ns = 1e9*(time_fix_slow - 1.1e-9)
print peak_factor_expected
print peak_factor_plan undershoot_plan_pct
print peak_factor_fix undershoot_fix_pct
print peak_factor_plan_7ns undershoot_plan_7ns_pct peaking_plan_7ns_ns
print peak_factor_fix_7ns undershoot_fix_7ns_pct peaking_fix_7ns_ns

* Print the charge gains
let gain_plan_mv_fc = 1e3*peak_plan/10
let gain_plan_7ns_mv_fc = 1e3*peak_plan_slow/10
let gain_fix_mv_fc = 1e3*peak_fix/10
let gain_fix_7ns_mv_fc = 1e3*peak_fix_slow/10
print gain_plan_mv_fc gain_plan_7ns_mv_fc gain_fix_mv_fc gain_fix_7ns_mv_fc

* Keep the gains per electron
* Store them as shell variables, because a vector stays in its own plot
* and the noise runs open new ones.
let electrons = 10e-15/1.602177e-19
let gain = peak_plan_slow/electrons
set gain_plan_7ns = "$&gain"
let gain = peak_fix_slow/electrons
set gain_fix_7ns = "$&gain"
let gain = peak_fix/electrons
set gain_fix = "$&gain"
let gain = peak_plan/electrons
set gain_plan = "$&gain"

echo "case 1: series white noise at each output"
noise v(out_plan_slow) Iin dec 40 10k 10G
set noise_plan_7ns = "$&onoise_total"
noise v(out_fix_slow) Iin dec 40 10k 10G
set noise_fix_7ns = "$&onoise_total"
noise v(out_fix) Iin dec 40 10k 10G
set noise_fix = "$&onoise_total"
noise v(out_plan) Iin dec 40 10k 1G
set noise_plan_1ghz = "$&onoise_total"
noise v(out_plan) Iin dec 40 10k 10G
set noise_plan_10ghz = "$&onoise_total"

* Compare series ENC
let enc_plan_7ns_e = $noise_plan_7ns/$gain_plan_7ns
let enc_fix_7ns_e = $noise_fix_7ns/$gain_fix_7ns
let enc_fix_e = $noise_fix/$gain_fix
let enc_ratio_7ns = enc_plan_7ns_e/enc_fix_7ns_e
let enc_ratio_against_ideal_crrc = enc_plan_7ns_e/enc_fix_e
let enc_ratio_ideal_to_1ghz = ($noise_plan_1ghz/$gain_plan)/enc_fix_e
let enc_ratio_ideal_to_10ghz = ($noise_plan_10ghz/$gain_plan)/enc_fix_e
print enc_plan_7ns_e enc_fix_7ns_e enc_fix_e
print enc_ratio_7ns enc_ratio_against_ideal_crrc
print enc_ratio_ideal_to_1ghz enc_ratio_ideal_to_10ghz

* Scale the plan's series budget
* Use the ratio against the ideal CR-RC, because the plan's 920 e- of series
* noise came from a CR-RC weighting. The other 392 e- of its 1000 e- stay as they are.
let enc_series_plan_e = 920*enc_ratio_against_ideal_crrc
let enc_total_plan_e = sqrt(1000^2 - 920^2 + enc_series_plan_e^2)
print enc_series_plan_e enc_total_plan_e
.endc
.end
