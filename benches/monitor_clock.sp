duty-cycle monitor bench clock, measured at the monitor's input
.include setup.spice

vsupply vdd 0 {vdd}
vclock clock_source 0 sin({vdd/2 + clock_offset} {vdd/2} {clock_frequency} {clock_delay})
rclock clock_source clock_in 50
xclock_first clock_in 0 0 vdd vdd clock_mid sky130_fd_sc_hd__inv_1
xclock clock_mid 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
cw_clk clk 0 25f

* the monitor's input leaf is the only load it puts on clk; its window stays open
vwindow window_b 0 0
xinput clk window_b clk_t clk_b vdd 0 monitor_input
cw_clk_t clk_t 0 12f
cw_clk_b clk_b 0 12f

.option method=trap reltol=1e-4 klu
.end
