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

* reference, feedback and hold through 50 ohm and kit inverters
* stimulus.spice holds fb's offset cycle by cycle and hold
.include stimulus.spice
vref refsrc 0 pulse(0 {vdd} {start} 100p 100p {period/2 - 100p} {period})
rref refsrc refin 50
rfb fbsrc fbin 50
rhold holdsrc holdin 50
xrefdrv refin 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4
xfbdrv fbin 0 0 vdd vdd fb sky130_fd_sc_hd__inv_4
xholddrv holdin 0 0 vdd vdd hold sky130_fd_sc_hd__inv_2

* pfd at mid trim, its sign output into a flip-flop as the logic would
xpfd ref fb hold 0 0 0 0 0 0 0 vdd up up_b dn dn_b sign vdd 0 pfd
xsignload ref sign 0 0 vdd vdd signq sky130_fd_sc_hd__dfxtp_1

* pump at its lowest code; the source stands for the filter and oscillator
xpump up up_b dn dn_b 0 0 0 ipump vctrl vdd_pump 0 pump
vctrl vctrl 0 {vdd/2}

* klu and a 1 ns step limit give the charges of reltol=1e-5 with the default solver within 0.002 fC
.option method=trap reltol=3e-5 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* one run a vctrl point, each from its own operating point
alter vctrl dc = $&point_1
tran 2p $&stop_1 0 1n
wrdata pfd_pump_1.txt i(vctrl) i(vpump) i(vbias) v(up) v(dn) v(hold)
alter vctrl dc = $&point_2
tran 2p $&stop_2 0 1n
wrdata pfd_pump_2.txt i(vctrl) i(vpump) i(vbias) v(up) v(dn) v(hold)
alter vctrl dc = $&point_3
tran 2p $&stop_3 0 1n
wrdata pfd_pump_3.txt i(vctrl) i(vpump) i(vbias) v(up) v(dn) v(hold)
.endc
.end
