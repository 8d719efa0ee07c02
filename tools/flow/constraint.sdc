current_design venfracsynth_logic

# clocks
set period 20.0
create_clock -name clk_ref -period $period [get_ports clk_ref]
create_clock -name fb -period $period [get_ports fb]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_clock_uncertainty 0.1 [all_clocks]

# fb can lead the reference edge by up to 1.18 ns in lock after a frequency step, which the
# half-period path from the sign capture register loses on top of the jitter
set_clock_uncertainty -from [get_clocks clk_ref] -to [get_clocks fb] -setup 1.3
set_clock_uncertainty -from [get_clocks clk_ref] -to [get_clocks fb] -hold 0.1

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# register port and monitor latch, 30 % of the period outside the logic
set port_budget [expr {0.3 * $period}]
set reference_inputs [get_ports {reg_write reg_address[*] reg_write_data[*] mon_cmp}]
set_input_delay -clock clk_ref -max $port_budget $reference_inputs
set_input_delay -clock clk_ref -min 0 $reference_inputs
set reference_outputs [get_ports {reg_read_data[*] en hold preset band[*] icp[*] mon_en mon_swap mon_dac[*] mon_start}]
set_output_delay -clock clk_ref -max $port_budget $reference_outputs
set_output_delay -clock clk_ref -min 0 $reference_outputs

# sense flip-flop output, 0.58 ns (ff) to 1.18 ns (ss) after the reference edge; only the
# capture register on the falling edge takes it, so it has half a period
set_input_delay -clock clk_ref -max 1.18 [get_ports sign]
set_input_delay -clock clk_ref -min 0.58 [get_ports sign]

# the DTC starts an edge at the div edge, up to 6.6 ns (ss, 400 MHz) ahead of the fb edge
# that it delays, so code, p and s must settle within half a period
set fb_outputs [get_ports {p[*] s code[*] gain[*] trim[*]}]
set_output_delay -clock fb -max [expr {$period / 2}] $fb_outputs
set_output_delay -clock fb -min 0 $fb_outputs

# crossings: every path between the domains other than the sign capture is bounded at half a
# period of data path alone, which keeps the bits of a Gray count within one fb edge of each
# other and a handshake word ahead of the request that announces it. None has a hold check.
set bound [expr {$period / 2}]

# reset_n is asynchronous to both clocks, and a two-stage synchroniser releases it in each domain
set_input_delay -clock clk_ref 0 [get_ports reset_n]
set_max_delay -ignore_clock_latency $bound -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]

# enable clears the fb domain through its own reset synchroniser
set to_fb_reset [get_pins {loop_logic.reset_sync.*/RESET_B}]
set_max_delay -ignore_clock_latency $bound -from [get_clocks clk_ref] -to $to_fb_reset
set_false_path -hold -from [get_clocks clk_ref] -to $to_fb_reset

# first stages of the two-stage synchronisers into the fb domain (handshake requests and
# acknowledges, the LMS and offset enables)
set to_fb_synchronisers [get_pins {channel_crossing.request_sync.meta*/D preset_crossing.request_sync.meta*/D
    readback_crossing.acknowledge_sync.meta*/D loop_logic.enable_sync.meta*/D}]
set_max_delay -ignore_clock_latency $bound -from [get_clocks clk_ref] -to $to_fb_synchronisers
set_false_path -hold -from [get_clocks clk_ref] -to $to_fb_synchronisers

# first stages into the clk_ref domain (handshake requests and acknowledges, cal_fail)
set to_reference_synchronisers [get_pins {channel_crossing.acknowledge_sync.meta*/D
    preset_crossing.acknowledge_sync.meta*/D readback_crossing.request_sync.meta*/D cal_fail_sync.meta*/D}]
set_max_delay -ignore_clock_latency $bound -from [get_clocks fb] -to $to_reference_synchronisers
set_false_path -hold -from [get_clocks fb] -to $to_reference_synchronisers

# Gray count of fb edges, captured on the falling reference edge; one bit changes at a time
set to_gray_capture [get_pins {divided_count.gray_captured*/D}]
set_max_delay -ignore_clock_latency $bound -from [get_clocks fb] -to $to_gray_capture
set_false_path -hold -from [get_clocks fb] -to $to_gray_capture

# handshake words, held by the source until the acknowledge returns, so the destination
# copies a stable word
set to_fb_words [get_pins {channel_crossing.destination_data*/D preset_crossing.destination_data*/D}]
set_max_delay -ignore_clock_latency $bound -from [get_clocks clk_ref] -to $to_fb_words
set_false_path -hold -from [get_clocks clk_ref] -to $to_fb_words
set to_reference_words [get_pins {readback_crossing.destination_data*/D}]
set_max_delay -ignore_clock_latency $bound -from [get_clocks fb] -to $to_reference_words
set_false_path -hold -from [get_clocks fb] -to $to_reference_words

# the sign capture register (falling clk_ref) to the fb domain keeps its own timing, half a
# period less the skew between the two trees, which holds in lock, the only time that the LMS
# and the offset loop read it
