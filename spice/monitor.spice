* duty-cycle monitor: slicer, swap crossbar, two integrators, offset DAC, latch and timing
.subckt monitor clk en swap dac0 dac1 dac2 dac3 dac4 dac5 start cmp imon vdd vss
xbias imon en ng vdd vss monitor_bias
xreset start en window_b lclk rst_b vdd vss monitor_reset
xinput clk window_b clk_t clk_b vdd vss monitor_input
xswap clk_t clk_b swap phase_a phase_b vdd vss monitor_swap
xinta phase_a rst_b ng int_a vdd vss monitor_integrator
xintb phase_b rst_b ng int_b vdd vss monitor_integrator
xdac dac0 dac1 dac2 dac3 dac4 dac5 swap int_a int_b vdd vss monitor_dac
xlatch int_a int_b lclk cmp vdd vss monitor_latch

* estimated wire loads, about 0.1 fF/um of route plus vias
cw_clk_t clk_t vss 3f
cw_clk_b clk_b vss 3f
cw_phase_a phase_a vss 4f
cw_phase_b phase_b vss 4f
cw_window_b window_b vss 4f
cw_rst_b rst_b vss 6f
cw_lclk lclk vss 3f
cw_ng ng vss 8f
cw_int_a int_a vss 8f
cw_int_b int_b vss 8f
.ends monitor
