* behavioural tri-state phase detector with sense flip-flop, for loop bring-up only
.subckt pfd ref fb hold trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 up up_b dn dn_b sign vdd vss
ain [ref fb hold] [dref dfb dhold] pfd_adc
aone one pfd_high
aup one dref NULL rst dup dup_b pfd_flop
adn one dfb NULL rst ddn ddn_b pfd_flop
aboth [dup ddn] both pfd_and
arst [both dhold] rst pfd_or

* trim is ignored: the sense clock takes the mid-code delay
aclk dref dref_late pfd_trim
asense dfb dref_late NULL NULL dsign NULL pfd_flop
aout [dup dup_b ddn ddn_b dsign] [up up_b dn dn_b sign] pfd_dac

.model pfd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12)
.model pfd_high d_pullup(load=0)
.model pfd_flop d_dff(clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_and d_and(rise_delay=200e-12 fall_delay=200e-12 input_load=0)
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
.model pfd_trim d_buffer(rise_delay=100e-12 fall_delay=100e-12 input_load=0)
.ends pfd
