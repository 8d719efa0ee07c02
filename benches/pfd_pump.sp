pfd and charge pump, net charge into a held vctrl
.include setup.spice

* supplies, the pump and bias on their own so their power can be read
vsup vdd 0 {vdd}
vpump vdd_pump 0 {vdd}
vbias vdd_bias 0 {vdd}

* bias, its other outputs into diode loads
xbias vdd_bias ipump idtc imon vdd_bias 0 bias
xdtcload idtc idtc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmonload imon imon 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference and feedback through 50 ohm and a kit inverter; fb is late by td
vref refsrc 0 pulse(0 {vdd} 1n 100p 100p {period/2 - 100p} {period})
vfb fbsrc 0 pulse(0 {vdd} {1n + td} 100p 100p {fb_period/2 - 100p} {fb_period})
rref refsrc refin 50
rfb fbsrc fbin 50
xrefdrv refin 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4
xfbdrv fbin 0 0 vdd vdd fb sky130_fd_sc_hd__inv_4

* pfd at mid trim, its sign output into a flip-flop as the logic would
vhold hold 0 {hold * vdd}
xpfd ref fb hold 0 0 0 0 0 0 0 vdd up up_b dn dn_b sign vdd 0 pfd
xsignload ref sign 0 0 vdd vdd signq sky130_fd_sc_hd__dfxtp_1

* pump at its lowest code; the source stands for the filter and oscillator
xpump up up_b dn dn_b 0 0 0 ipump vctrl vdd_pump 0 pump
vctrl vctrl 0 {vc}

.option method=trap reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 101n 0 100p
wrdata pfd_pump.txt i(vctrl) i(vpump) i(vbias) v(up) v(dn)
.endc
.end
