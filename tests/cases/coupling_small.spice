* Small netlist for tests/cases/test_check_coupling.py, a project-written input in the form that
* signoff extract writes with parasitics "rc": pieces of a split net are NET__PIECE, one piece keeps
* the bare name, and capacitors are C lines. Sums from in, in fF: out 0.4, pre 0.295, 0 0.2,
* untied_substrate 0.1, clk 0.03. Sums from out: vdd 1.0, in 0.4, vss 0.25.
.subckt coupling_small in pre out clk vdd vss
X0 out__label2xt0 in__label0xt0 vss__label5xt0 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29
+ as=0.29 ps=2.29 w=2 l=0.5
X1 pre in sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
Rw0 in in__label0xn0 12.5
Rw1 in__label0xn0 in__label0xt0 8.7005
Rw2 pre pre__1 3.2
Rw3 out out__label2xt0 5.1
Rw4 vss vss__label5xt0 1.3
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
Cw0 in pre 1.2e-16
Cw1 pre__1 in__label0xn0 0.15f
Cw2 in__label0xn0 pre 25aF
Cw3 out in__label0xt0 4e-16
Cw4 in__label0xn0
+ clk 0.00003pF
Cw5 in 0 0.2fF
Cw6 untied_substrate in__label0xt0 0.0001p
Cw7 in in__label0xn0 5e-17
Cw8 out vdd 1e-15
Cw9 vss__label5xt0 out__label2xt0 2.5e-7n
.ends coupling_small
