* venfracsynth oscillator bench: ring, band bank and combiner with their real loads
.include setup.spice

vsupply vdd 0 {vdd}
vsense vdd vdd_osc 0
* vctrl steps between segments of one run
vtune vctrl 0 pwl(0 {vctrl0} {segment} {vctrl0} {segment+100p} {vctrl1} {2*segment} {vctrl1} {2*segment+100p} {vctrl2})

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

* start the ring from a full swing, not from its balanced operating point, so that the first
* segment is read after the same settling time as the others. Both halves are set, because from
* ph alone the two rings take about two cycles to fall into antiphase in band 0 when slow and cold.
.ic v(ph)=0 v(ph_b)={vdd}

.option method=trap
.control
set num_threads=1
tran $&run_step $&run_stop
set wr_singlescale
set wr_vecnames
wrdata osc.dat v(clk_out) v(ph) v(ph_b) i(vsense) v(vdd)
.endc
.end
