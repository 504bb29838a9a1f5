* Small channel netlist for the tests of the channel checks: two input fingers in a preamplifier
* block, a cascode, and one resistor chain of each role, written as xschem writes vectors
.subckt gazlet_channel in out vref ibias clk vdd vss pre pz sum blr blrb blrf
Xpreamp in pre vdd vss gazlet_small_preamp
XRF[1] rf[1] in vss sky130_fd_pr__res_xhigh_po W=0.35 L=68 mult=1 m=1
XRF[2] pre rf[1] vss sky130_fd_pr__res_xhigh_po W=0.35 L=68 mult=1 m=1
XRPZ[1] pz pre vss sky130_fd_pr__res_xhigh_po W=0.35 L=65 mult=1 m=1
XRC[1] rc[1] pz vss sky130_fd_pr__res_xhigh_po W=0.69 L=8 mult=1 m=1
XRC[2] sum rc[1] vss sky130_fd_pr__res_xhigh_po W=0.69 L=8 mult=1 m=1
XRS[1] out sum vss sky130_fd_pr__res_xhigh_po W=0.69 L=8 mult=1 m=1
XRB[1] sum blrb vss sky130_fd_pr__res_xhigh_po W=0.69 L=8 mult=1 m=1
XRLP[1] blrf blr vss sky130_fd_pr__res_xhigh_po W=0.35 L=68 mult=1 m=1
XCF[1] in pre sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
.ends

.subckt gazlet_small_preamp in pre vdd vss
Xinput[1] d1 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
Xinput[2] d1 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 mult=1 m=1
Xcascode pre vdd d1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 mult=1 m=1
.ends
