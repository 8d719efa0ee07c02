* venfracsynth divider bench: prescaler and counters, p and s from a sequencer clocked by div
.include setup.spice

vsupply sup 0 {vdd}
vsense sup vdiv 0

* clock through 50 ohm and a kit inverter
vclock source 0 pulse({vdd} 0 0 30p 30p {period/2-30p} {period})
rsource source drive 50
xdrive drive 0 0 sup sup clk sky130_fd_sc_hd__inv_8
cw_clk clk 0 30f

xpre clk mc in vdiv 0 prescaler
cw_in in 0 2f
xcount in p0 p1 p2 p3 s mc div vdiv 0 counters

* dtc input and its wire
xdtc div 0 0 sup sup dtc_in sky130_fd_sc_hd__inv_2
cw_div div 0 4f

* next p and s a fixed lag after each rising edge of div, as the fb-domain logic gives them
vzero zero 0 0
adigital [div zero] [div_d zero_d] to_digital
.model to_digital adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)
asequence [zero_d] div_d zero_d [word0 word1 word2 word3 word4] sequence
.model sequence d_state(clk_delay={lag} reset_delay=1p state_file="states.txt" reset_state=0)
aanalog [word0 word1 word2 word3 word4] [level0 level1 level2 level3 level4] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
xp0 level0 0 0 sup sup p0 sky130_fd_sc_hd__buf_1
xp1 level1 0 0 sup sup p1 sky130_fd_sc_hd__buf_1
xp2 level2 0 0 sup sup p2 sky130_fd_sc_hd__buf_1
xp3 level3 0 0 sup sup p3 sky130_fd_sc_hd__buf_1
xs level4 0 0 sup sup s sky130_fd_sc_hd__buf_1

.option method=trap
.control
set num_threads=1
tran $&run_step $&run_stop
set wr_singlescale
set wr_vecnames
wrdata divider.dat v(clk) v(in) v(div) i(vsense) v(sup) v(p0) v(p1) v(p2) v(p3) v(s)
.endc
.end
