* venfracsynth ring impulse sensitivity: small charge kicks into the running ring at the 799 MHz preset
.include setup.spice

vsupply vdd 0 {vdd}
vsense vdd vdd_osc 0
vtune vctrl 0 {vctrl}

xcode band0 band1 band2 band3 vdd 0 band_code
xring vctrl band0 band1 band2 band3 ph ph_b vdd_osc 0 ring
cw_ph ph 0 3f
cw_ph_b ph_b 0 3f
xcomb ph ph_b clk_out vdd_osc 0 combiner

* next stages: prescaler (mc low), clock tree buffer and its wire
xpre clk_out 0 div vdd 0 prescaler
cw_div div 0 5f
xtree clk_out 0 0 vdd vdd tree sky130_fd_sc_hd__clkbuf_16
cw_clk clk_out 0 100f
cw_tree tree 0 100f

* kicks: ideal current pulses into xring.n1 and ph, a bench stimulus and not part of the circuit
.include stimulus.spice

.ic v(ph)=0

.option method=trap reltol=1e-4
.control
set num_threads=1
tran $&run_step $&run_stop 0 $&run_step
set wr_singlescale
set wr_vecnames
wrdata isf.dat v(clk_out) v(ph) v(ph_b) v(xring.n1) v(xring.n1_b) v(xring.n2) v(xring.n2_b) v(xring.vn) v(xring.vp) i(vsense) v(vdd)
.endc
.end
