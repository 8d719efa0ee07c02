* behavioural divider for loop bring-up, of XSPICE gates: the prescaler passes the clock on and
* this 5-bit down counter loads N = {p, s} = 2P + S when it reaches 1, so div rises every N clocks
.subckt counters in p0 p1 p2 p3 s mc div vdd vss
ain [in s p0 p1 p2 p3] [clk n0 n1 n2 n3 n4] counters_adc
rmc mc vss 1k

* borrow chain
adec0 b0 d0 counters_not
adec1 [b1 ~b0] d1 counters_xor
at2 [~b0 ~b1] t2 counters_and
adec2 [b2 t2] d2 counters_xor
at3 [t2 ~b2] t3 counters_and
adec3 [b3 t3] d3 counters_xor
at4 [t3 ~b3] t4 counters_and
adec4 [b4 t4] d4 counters_xor

* terminal count loads N
atc [b0 ~b1 ~b2 ~b3 ~b4] tc counters_and
al0 [tc n0] l0 counters_and
al1 [tc n1] l1 counters_and
al2 [tc n2] l2 counters_and
al3 [tc n3] l3 counters_and
al4 [tc n4] l4 counters_and
ak0 [~tc d0] k0 counters_and
ak1 [~tc d1] k1 counters_and
ak2 [~tc d2] k2 counters_and
ak3 [~tc d3] k3 counters_and
ak4 [~tc d4] k4 counters_and
am0 [l0 k0] m0 counters_or
am1 [l1 k1] m1 counters_or
am2 [l2 k2] m2 counters_or
am3 [l3 k3] m3 counters_or
am4 [l4 k4] m4 counters_or
af0 m0 clk NULL NULL b0 NULL counters_flop
af1 m1 clk NULL NULL b1 NULL counters_flop
af2 m2 clk NULL NULL b2 NULL counters_flop
af3 m3 clk NULL NULL b3 NULL counters_flop
af4 m4 clk NULL NULL b4 NULL counters_flop
afdiv tc clk NULL NULL ddiv NULL counters_flop
aout [ddiv] [div] counters_dac

.model counters_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model counters_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
.model counters_flop d_dff(clk_delay=50e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model counters_and d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
.model counters_or d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
.model counters_xor d_xor(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
.model counters_not d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
.ends counters
