* Small channel netlist for the tests of the amplifier models: a preamplifier with a cascode and a
* load, a shaper with a pair, a mirror, a tail, an output stage and two Miller units, and one
* resistor of each role
.subckt gazlet_channel in out vref ibias clk vdd vss pre pz sum blr blrb blrf
Xpreamp in pre pbl vdd vss gazlet_small_preamp
Xshaper sum vref out nbl vdd vss gazlet_small_shaper
XRF[1] pre in vss sky130_fd_pr__res_xhigh_po W=0.35 L=68 mult=1 m=1
XRPZ[1] pz pre vss sky130_fd_pr__res_xhigh_po W=0.35 L=53 mult=1 m=1
XRC[1] sum pz vss sky130_fd_pr__res_xhigh_po W=0.69 L=8 mult=1 m=1
XRS[1] out sum vss sky130_fd_pr__res_xhigh_po W=0.69 L=8 mult=1 m=1
XRB[1] sum blrb vss sky130_fd_pr__res_xhigh_po W=0.69 L=8 mult=1 m=1
XRLP[1] blrf blr vss sky130_fd_pr__res_xhigh_po W=0.35 L=68 mult=1 m=1
.ends

.subckt gazlet_small_preamp in pre pbl vdd vss
Xinput[1] d1 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 mult=1 m=1
Xinput[2] d1 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 mult=1 m=1
Xcascode pre vdd d1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 mult=1 m=1
Xload[1] pre pbl vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2 nf=1 mult=1 m=1
Xload[2] pre pbl vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2 nf=1 mult=1 m=1
Xload[3] pre pbl vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2 nf=1 mult=1 m=1
.ends

.subckt gazlet_small_shaper inn inp out nb vdd vss
Xpair s3 inn st vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 mult=1 m=1
Xpair_output s4 inp st vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 mult=1 m=1
Xmirror s3 s3 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 mult=1 m=1
Xmirror_output s4 s3 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 mult=1 m=1
Xtail st nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 mult=1 m=1
Xdriver out s4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=1 mult=1 m=1
Xsink out nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 mult=1 m=1
Xmiller[1] out s4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
Xmiller[2] out s4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
.ends
