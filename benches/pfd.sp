pfd and sense flip-flop testbench
.include setup.spice
.include stimulus.spice
* the search places decisions 0.16 ps apart, finer than the edge timing error at reltol=1e-4, which at
* ff with high R and C gave a decision out of order
.option method=trap trtol=1 reltol=1e-5

vdd vdd 0 {vdd}
vdd_refbuf vdd_refbuf 0 {vdd}
vdd_pfd vdd_pfd 0 {vdd}
vss vss 0 0

* reference through the crystal oscillator's output stand-in and refbuf
rref ref_source ref_drive 50
xref_drive ref_drive vss vss vdd vdd ref_in sky130_fd_sc_hd__inv_2
xref_wire ref_in vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xrefbuf ref_in ref vdd_refbuf vss refbuf

* feedback from a kit inverter in place of the dtc output stage
rfb fb_source fb_drive 50
xfb_drive fb_drive vss vss vdd vdd fb sky130_fd_sc_hd__inv_4

* hold and trim from logic outputs
rhold hold_source hold_drive 50
xhold_drive hold_drive vss vss vdd vdd hold sky130_fd_sc_hd__inv_1
rtrim0 trim_source0 trim_drive0 50
xtrim_drive0 trim_drive0 vss vss vdd vdd trim0 sky130_fd_sc_hd__inv_1
rtrim1 trim_source1 trim_drive1 50
xtrim_drive1 trim_drive1 vss vss vdd vdd trim1 sky130_fd_sc_hd__inv_1
rtrim2 trim_source2 trim_drive2 50
xtrim_drive2 trim_drive2 vss vss vdd vdd trim2 sky130_fd_sc_hd__inv_1
rtrim3 trim_source3 trim_drive3 50
xtrim_drive3 trim_drive3 vss vss vdd vdd trim3 sky130_fd_sc_hd__inv_1
rtrim4 trim_source4 trim_drive4 50
xtrim_drive4 trim_drive4 vss vss vdd vdd trim4 sky130_fd_sc_hd__inv_1
rtrim5 trim_source5 trim_drive5 50
xtrim_drive5 trim_drive5 vss vss vdd vdd trim5 sky130_fd_sc_hd__inv_1
rtrim6 trim_source6 trim_drive6 50
xtrim_drive6 trim_drive6 vss vss vdd vdd trim6 sky130_fd_sc_hd__inv_1
rtrim7 trim_source7 trim_drive7 50
xtrim_drive7 trim_drive7 vss vss vdd vdd trim7 sky130_fd_sc_hd__inv_1

xpfd ref fb hold trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 up up_b dn dn_b sign vdd_pfd vss pfd

* the pump's input gates: one inverter on each of up, up_b, dn and dn_b
xup_p up_load up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup_n up_load up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup_b_p up_b_load up_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup_b_n up_b_load up_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn_p dn_load dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_n dn_load dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn_b_p dn_b_load dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_b_n dn_b_load dn_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire to the pump
xup_wire up vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xup_b_wire up_b vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xdn_wire dn vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xdn_b_wire dn_b vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* logic flip-flop on sign
xsign_ff vss sign vss vss vdd vdd sign_q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(ref_in) v(ref) v(fb) v(hold) v(up) v(up_b) v(dn) v(dn_b) v(sign) v(xpfd.rst) v(xpfd.ck) v(xpfd.sd) v(xpfd.op) v(xpfd.on) v(xpfd.qb_u) v(xpfd.qb_d) i(vdd_refbuf) i(vdd_pfd)
.endc
.end
