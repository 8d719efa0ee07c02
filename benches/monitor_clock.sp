duty-cycle monitor bench clock, measured at the monitor's input
.include setup.spice

vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 {clock_edge} {clock_edge} {clock_width} {1/clock_frequency})
rclock clock_source clock_in 50
xclock_first clock_in 0 0 vdd vdd clock_mid sky130_fd_sc_hd__inv_2
xclock clock_mid 0 0 vdd vdd clk sky130_fd_sc_hd__inv_8
cw_clk clk 0 15f

* the monitor's input leaf is the only load it puts on clk, with the crossbar's gates on its outputs
ven_b en_b 0 0
xinput clk en_b clk_n clk_p ck ckb vdd 0 monitor_input
cw_clk_n clk_n 0 8f
cw_clk_p clk_p 0 8f

.option method=trap reltol=1e-4 klu
.end
