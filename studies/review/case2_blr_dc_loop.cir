Case 2 baseline restorer DC loop

* The shaper amplifier and the OTA are ideal controlled sources.
* The shaper's 3 mV input offset sits in series with its non-inverting input.
* The OTA drives Cblr with 2 uS through an output resistance rout, which gives
* the grounded Cblr node the DC path the operating point needs. Return rout to
* vref, the level the OTA output would rest at with no input, so that it adds
* no standing current of its own.

* Set the plan's values
.param cs=100f rs=300k rb=30meg cc=250f
.param gint=2u cblr=10p rfilter=1meg cfilter=7.5p offset=3m

* Hold the references
Vref vref 0 1.1
Vpre pre 0 0.55

* Wire Cblr straight to Rb
.subckt plain_loop out vref pre params: rout=1e12
Voffset plus vref {offset}
Eamp out 0 plus sum 1e6
Rs out sum {rs}
Cs out sum {cs}
Cc pre sum {cc}
Gota 0 blr out vref {gint}
Rout blr vref {rout}
Cblr blr 0 {cblr}
Rfilter blr filtered {rfilter}
Cfilter filtered 0 {cfilter}
Rb filtered sum {rb}
.ends

* Buffer Cblr before Rb
.subckt buffered_loop out vref pre params: rout=1e12
Voffset plus vref {offset}
Eamp out 0 plus sum 1e6
Rs out sum {rs}
Cs out sum {cs}
Cc pre sum {cc}
Gota 0 blr out vref {gint}
Rout blr vref {rout}
Cblr blr 0 {cblr}
Ebuffer driven 0 blr 0 1
Rfilter driven filtered {rfilter}
Cfilter filtered 0 {cfilter}
Rb filtered sum {rb}
.ends

* Build the four loops
* The 500 Mohm output resistance gives the OTA its locked 60 dB gain limit.
Xplain out_plain vref pre plain_loop rout=1e12
Xbuffered out_buffered vref pre buffered_loop rout=1e12
Xplain60 out_plain_60db vref pre plain_loop rout=500meg
Xbuffered60 out_buffered_60db vref pre buffered_loop rout=500meg

.control
set num_threads=1
echo "case 2: operating point of each baseline loop"
op

* Print the residual offsets
* The buffered 60 dB loop gain is 1000*Rs/(Rb + Rfilter), because Rfilter
* carries the same current as Rb.
let offset_plain_mv = 1e3*(v(out_plain) - v(vref))
let offset_buffered_mv = 1e3*(v(out_buffered) - v(vref))
let offset_plain_60db_mv = 1e3*(v(out_plain_60db) - v(vref))
let offset_buffered_60db_mv = 1e3*(v(out_buffered_60db) - v(vref))
let offset_expected_plain_mv = 3/(1 + 2e-6*300e3)
let offset_expected_buffered_60db_mv = 3*(1 + 300e3/31e6)/(1 + 1000*300e3/31e6)
print offset_plain_mv offset_expected_plain_mv
print offset_buffered_mv
print offset_plain_60db_mv
print offset_buffered_60db_mv offset_expected_buffered_60db_mv

* Print the blr swing
let blr_shift_buffered_mv = 1e3*(v(xbuffered.blr) - v(vref))
print blr_shift_buffered_mv
.endc
.end
