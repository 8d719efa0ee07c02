pfd and charge pump at code 2, net charge and sense decisions at mid-window
.include setup.spice

vsup vdd 0 {vdd}
vpump vdd_pump 0 {vdd}

* bias, its other outputs into diode loads
xbias vdd ipump idtc imon vdd 0 bias
xdtcload idtc idtc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmonload imon imon 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference and feedback through 50 ohm and kit inverters; stimulus.spice holds fb and vctrl
.include stimulus.spice
vref refsrc 0 pulse(0 {vdd} {start} 100p 100p {period/2 - 100p} {period})
rref refsrc refin 50
rfb fbsrc fbin 50
xrefdrv refin 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4
xfbdrv fbin 0 0 vdd vdd fb sky130_fd_sc_hd__inv_4
xholdtie 0 0 vdd vdd holdhi hold sky130_fd_sc_hd__conb_1

* pfd at trim 128, sign into a flip-flop as the logic would
xpfd ref fb hold 0 0 0 0 0 0 0 vdd up up_b dn dn_b sign vdd 0 pfd
xsignload ref sign 0 0 vdd vdd signq sky130_fd_sc_hd__dfxtp_1

* pump at code 2; the source stands for the filter and oscillator
xpump up up_b dn dn_b 0 vdd 0 ipump vctrl vdd_pump 0 pump

.option method=trap reltol=3e-5 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p $&run_stop 0 1n
wrdata pump_icp.txt i(vctrl) v(ref) v(dn) v(sign)
.endc
.end
