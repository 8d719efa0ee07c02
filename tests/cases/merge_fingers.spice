* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=2 as=1 pd=6 ps=3 w=6.72 l=3
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=3 ps=6
+ w=6.72 l=3
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=3 ps=3 w=6.72 l=0.15
X3 b g vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=3 ps=3 w=6.72 l=3
X4 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=3 ps=3 w=1 l=0.15
X5 vdd g b vdd sky130_fd_pr__pfet_01v8 ad=3 as=1 pd=5 ps=3 w=1 l=0.15
X6 a vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
X7 a vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Cw0 a b 1.5e-15
.ends cell
