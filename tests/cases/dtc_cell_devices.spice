* extracted form: devices renumbered, one subcircuit included from another file
.subckt dtc div fb vdd vss
X0 a_c7a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=4 mult=4
X1 x_c7a in0 a_c7a vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
X2 x_c6a o_c7a a_c6a vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
X3 vss x_c7a y1_c7a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 x_c7a vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends dtc
.subckt other a b
X9 a_c7a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
