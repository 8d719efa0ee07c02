* duty-cycle monitor: clock split, swap, two integrators with their offset DAC, latch and timing
.subckt monitor clk en swap dac0 dac1 dac2 dac3 dac4 dac5 start cmp imon vdd vss
xbias imon en ng en_b vdd vss monitor_bias
xinput clk en_b clk_n clk_p ck ckb vdd vss monitor_input
xswap clk_n clk_p swap window_b window_f_b sel_a sel_b win_a_b win_b_b vdd vss monitor_swap
xinta sel_a win_a_b rst_b ng int_a vdd vss monitor_integrator
xintb sel_b win_b_b rst_b ng int_b vdd vss monitor_integrator
xdac dac0 dac1 dac2 dac3 dac4 dac5 window window_b ng int_a int_b vdd vss monitor_dac
xlatch int_a int_b lclk out_a_b out_b_b cmp vdd vss monitor_latch
xtiming ck ckb start en_b out_a_b out_b_b window window_b lclk rst_b window_f_b vdd vss monitor_timing

* estimated wire loads, about 0.1 fF/um of route plus vias
cw_clk_n clk_n vss 3f
cw_clk_p clk_p vss 3f
cw_sel_a sel_a vss 4f
cw_sel_b sel_b vss 4f
cw_ck ck vss 3f
cw_ckb ckb vss 3f
cw_window_f_b window_f_b vss 4f
cw_win_a_b win_a_b vss 3f
cw_win_b_b win_b_b vss 3f
cw_window window vss 4f
cw_window_b window_b vss 6f
cw_rst_b rst_b vss 6f
cw_lclk lclk vss 3f
cw_ng ng vss 10f
cw_int_a int_a vss 8f
cw_int_b int_b vss 8f
.ends monitor
