bias start-up from a dead supply, currents into the pump and diode loads
.include setup.spice

* supply ramps up from zero with en tied to it, then en drops at 6 us
vsup vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd} 6u {vdd} 6.01u 0)
xbias en ipump idtc imon vdd 0 bias

* consumers: the pump idle at its lowest code, diodes for the other two
vpumpin ipump ipump_in 0
vdtcin idtc idtc_in 0
vmonin imon imon_in 0
xpump 0 vdd 0 vdd 0 0 0 ipump_in vctrl vdd 0 pump
vctrl vctrl 0 {vdd / 2}
xdtcload idtc_in idtc_in 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmonload imon_in imon_in 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option method=trap
.control
set num_threads=1
tran 1n 8u 0 10n uic
meas tran bias_ipump avg i(vpumpin) from=5u to=5.9u
meas tran bias_idtc avg i(vdtcin) from=5u to=5.9u
meas tran bias_imon avg i(vmonin) from=5u to=5.9u
meas tran bias_ipump_off avg i(vpumpin) from=7.5u to=8u
* the pump's current follows vdd over its reference resistor, so start-up is timed to 90 % of its own
* settled value
let start_level = 0.9 * bias_ipump
meas tran bias_start when i(vpumpin)=$&start_level rise=1
print bias_ipump bias_idtc bias_imon bias_ipump_off bias_start
.endc
.end
