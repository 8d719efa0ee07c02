* behavioural output combiner, for loop bring-up only
.subckt combiner ph ph_b clk_out vdd vss
bout clk_out vss v = v(vdd,vss) * 0.5 * (1 + tanh(40 * (v(ph,vss) - v(ph_b,vss)) / v(vdd,vss)))
.ends combiner
