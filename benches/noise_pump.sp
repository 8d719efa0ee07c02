* venfracsynth pump, bias and filter noise into a held vctrl
.include setup.spice

vsupply vdd 0 {vdd}

* bias, its other outputs into diode loads
xbias vdd ipump idtc imon vdd 0 bias
xdtcload idtc idtc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmonload imon imon 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pump at code 2 with its steering held, both sides on as in the overlap of a locked cycle
vup up 0 dc {vdd}
vupb up_b 0 dc 0
vdn dn 0 dc {vdd}
vdnb dn_b 0 dc 0
xpump up up_b dn dn_b 0 vdd 0 ipump vctrl vdd 0 pump
vhold hold 0 dc {vctrl} ac 1
rsense vctrl hold 1 noisy=0

* filter with the preset off, its own vctrl held the same way
xfilter vfilter 0 vdd 0 filter
vhold_filter hold_filter 0 dc {vctrl}
rsense_filter vfilter hold_filter 1 noisy=0
.csparam supply={vdd}

.control
set num_threads=1
set filetype=ascii
op
let ivctrl = i(vhold)
echo pump_both_current = $&ivctrl
noise v(vctrl,hold) vhold dec 5 1e3 1e9 1
setplot previous
write noise_pump_both.raw
destroy all

alter vdn dc = 0
alter vdnb dc = supply
op
let ivctrl = i(vhold)
echo pump_up_current = $&ivctrl
noise v(vctrl,hold) vhold dec 5 1e3 1e9 1
setplot previous
write noise_pump_up.raw
destroy all

alter vup dc = 0
alter vupb dc = supply
alter vdn dc = supply
alter vdnb dc = 0
op
let ivctrl = i(vhold)
echo pump_dn_current = $&ivctrl
noise v(vctrl,hold) vhold dec 5 1e3 1e9 1
setplot previous
write noise_pump_dn.raw
destroy all

noise v(vfilter,hold_filter) vhold dec 5 1e3 1e9 1
setplot previous
write noise_filter.raw
.endc
.end
