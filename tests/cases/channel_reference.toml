# Written by tests/cases/write_channel_reference.py from channel_reference3.spice
# Edited since for the pair primitive's eight end dummies: four nfets of each pair size, their
# bodies on vss and the two buffer output-side drains on blrb. Edited again for the input nfet
# of 120 fingers of 2.5/0.15 um in place of 30 of 10/0.15 um, on the same nets. Edited again
# for the MiM plates turned over for the layout: Cc's top plate on pz and the Miller
# capacitor's top plate on s4, so that out and pre carry their bottom plates.

# Ports of the channel in order
ports = ["in", "out", "vref", "ibias", "clk", "vdd", "vss", "pre", "pz", "sum", "blr", "blrb", "blrf"]

# Device count per model and size
[devices]
"cap_mim_m3_1 W=4.85 L=4.85" = 412
"nfet_01v8 W=0.5 L=20" = 18
"nfet_01v8 W=10 L=0.2" = 16
"nfet_01v8 W=10 L=1" = 16
"nfet_01v8 W=2 L=1" = 35
"nfet_01v8 W=2 L=2" = 52
"nfet_01v8 W=2 L=4" = 5
"nfet_01v8 W=2.5 L=0.15" = 120
"nfet_01v8 W=4 L=0.5" = 20
"pfet_01v8 W=0.42 L=4" = 1
"pfet_01v8 W=0.42 L=8" = 1
"pfet_01v8 W=2 L=1" = 25
"pfet_01v8 W=2 L=2" = 2
"pfet_01v8 W=2 L=3" = 46
"pfet_01v8 W=2 L=4" = 2
"pfet_01v8 W=4 L=0.3" = 8
"pfet_01v8 W=4 L=1" = 64
"pfet_01v8 W=4 L=2" = 8
"res_xhigh_po W=0.35 L=53" = 7
"res_xhigh_po W=0.35 L=68" = 25
"res_xhigh_po W=0.69 L=8" = 32

# Pins on each port, by model, size and terminal
[attached.in]
"cap_mim_m3_1 W=4.85 L=4.85 c1" = 4
"nfet_01v8 W=2.5 L=0.15 g" = 120
"res_xhigh_po W=0.35 L=68 end" = 1
[attached.out]
"cap_mim_m3_1 W=4.85 L=4.85 c0" = 4
"cap_mim_m3_1 W=4.85 L=4.85 c1" = 30
"nfet_01v8 W=2 L=2 d" = 24
"nfet_01v8 W=2 L=4 g" = 1
"pfet_01v8 W=4 L=0.3 d" = 8
"res_xhigh_po W=0.69 L=8 end" = 1
[attached.vref]
"nfet_01v8 W=2 L=4 g" = 1
"nfet_01v8 W=4 L=0.5 g" = 8
[attached.ibias]
"nfet_01v8 W=2 L=1 d" = 2
"nfet_01v8 W=2 L=1 g" = 8
[attached.clk]
[attached.vdd]
"cap_mim_m3_1 W=4.85 L=4.85 c1" = 100
"nfet_01v8 W=0.5 L=20 g" = 18
"pfet_01v8 W=0.42 L=4 b" = 1
"pfet_01v8 W=0.42 L=4 s" = 1
"pfet_01v8 W=0.42 L=8 b" = 1
"pfet_01v8 W=0.42 L=8 s" = 1
"pfet_01v8 W=2 L=1 b" = 25
"pfet_01v8 W=2 L=1 s" = 25
"pfet_01v8 W=2 L=2 b" = 2
"pfet_01v8 W=2 L=3 b" = 46
"pfet_01v8 W=2 L=3 s" = 46
"pfet_01v8 W=2 L=4 b" = 2
"pfet_01v8 W=2 L=4 s" = 2
"pfet_01v8 W=4 L=0.3 b" = 8
"pfet_01v8 W=4 L=0.3 s" = 8
"pfet_01v8 W=4 L=1 b" = 64
"pfet_01v8 W=4 L=2 b" = 8
"pfet_01v8 W=4 L=2 s" = 8
[attached.vss]
"cap_mim_m3_1 W=4.85 L=4.85 c1" = 260
"nfet_01v8 W=0.5 L=20 b" = 18
"nfet_01v8 W=10 L=0.2 b" = 16
"nfet_01v8 W=10 L=1 b" = 16
"nfet_01v8 W=10 L=1 s" = 16
"nfet_01v8 W=2 L=1 b" = 35
"nfet_01v8 W=2 L=1 s" = 26
"nfet_01v8 W=2 L=2 b" = 52
"nfet_01v8 W=2 L=2 s" = 50
"nfet_01v8 W=2 L=4 b" = 5
"nfet_01v8 W=2 L=4 s" = 3
"nfet_01v8 W=2.5 L=0.15 b" = 120
"nfet_01v8 W=2.5 L=0.15 s" = 120
"nfet_01v8 W=4 L=0.5 b" = 20
"res_xhigh_po W=0.35 L=53 body" = 7
"res_xhigh_po W=0.35 L=68 body" = 25
"res_xhigh_po W=0.69 L=8 body" = 32
[attached.pre]
"cap_mim_m3_1 W=4.85 L=4.85 c0" = 4
"cap_mim_m3_1 W=4.85 L=4.85 c1" = 14
"nfet_01v8 W=10 L=0.2 d" = 16
"pfet_01v8 W=4 L=1 d" = 64
"res_xhigh_po W=0.35 L=53 end" = 1
"res_xhigh_po W=0.35 L=68 end" = 1
[attached.pz]
"cap_mim_m3_1 W=4.85 L=4.85 c0" = 14
"res_xhigh_po W=0.35 L=53 end" = 1
"res_xhigh_po W=0.69 L=8 end" = 1
[attached.sum]
"cap_mim_m3_1 W=4.85 L=4.85 c1" = 4
"nfet_01v8 W=4 L=0.5 g" = 8
"res_xhigh_po W=0.69 L=8 end" = 3
[attached.blr]
"cap_mim_m3_1 W=4.85 L=4.85 c0" = 200
"nfet_01v8 W=2 L=2 d" = 1
"pfet_01v8 W=2 L=2 d" = 1
"res_xhigh_po W=0.35 L=68 end" = 1
[attached.blrb]
"nfet_01v8 W=2 L=1 d" = 4
"nfet_01v8 W=2 L=1 g" = 2
"pfet_01v8 W=2 L=1 d" = 1
"res_xhigh_po W=0.69 L=8 end" = 1
[attached.blrf]
"cap_mim_m3_1 W=4.85 L=4.85 c0" = 40
"nfet_01v8 W=2 L=1 g" = 2
"res_xhigh_po W=0.35 L=68 end" = 1

# Series chains: resistor segments and filter nfets
[[chains]]
kind = "nfet_01v8 W=0.5 L=20"
segments = 6
ends = ["nbl", "nsr"]
[[chains]]
kind = "nfet_01v8 W=0.5 L=20"
segments = 6
ends = ["pbl", "pl"]
[[chains]]
kind = "nfet_01v8 W=0.5 L=20"
segments = 6
ends = ["vcp", "vcpl"]
[[chains]]
kind = "res_xhigh_po W=0.35 L=53"
segments = 7
ends = ["pre", "pz"]
[[chains]]
kind = "res_xhigh_po W=0.35 L=68"
segments = 5
ends = ["blr", "blrf"]
[[chains]]
kind = "res_xhigh_po W=0.35 L=68"
segments = 20
ends = ["in", "pre"]
[[chains]]
kind = "res_xhigh_po W=0.69 L=8"
segments = 2
ends = ["pz", "sum"]
[[chains]]
kind = "res_xhigh_po W=0.69 L=8"
segments = 7
ends = ["out", "sum"]
[[chains]]
kind = "res_xhigh_po W=0.69 L=8"
segments = 23
ends = ["blrb", "sum"]
