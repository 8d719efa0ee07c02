loop filter admittance, preset voltage and preset resistance
.include setup.spice

vsup vdd 0 {vdd}

* preset low, vctrl driven for the admittance
vtest vctrl 0 dc {vdd/2} ac 1
xfilter vctrl 0 vdd 0 filter

* preset high: floating, and held either side of mid-window
xfloat vfloat vdd vdd 0 filter
vlow vlow 0 {vdd/2 - 0.1}
xlow vlow vdd vdd 0 filter
vhigh vhigh 0 {vdd/2 + 0.1}
xhigh vhigh vdd vdd 0 filter

.control
set num_threads=1
op
echo "vpreset = $&v(vfloat)"
echo "ipreset_low = $&i(vlow)"
echo "ipreset_high = $&i(vhigh)"
ac dec 10 10k 1g
set wr_singlescale
set wr_vecnames
let yre = real(-i(vtest))
let yim = imag(-i(vtest))
wrdata filter_ac.txt yre yim
.endc
.end
