# Divider delay depends on the ratio

Seen: at tt and 800 MHz the delay from a rising clk edge to the rising edge of div was 358 ps after an N = 15 cycle and 370 ps after an N = 16 cycle. N = 8 and 9 gave values in between.

Cause: all five counter flip-flops were clocked directly from the prescaler output, through an inverter of 1.3/0.65 um. At the load edge the counter moves from 001 to the new value of p, so which flip-flops switch depends on P. Their Miller charge on the clock node changed its edge by 8 ps, and the div flip-flop, clocked by the same edge, added 4 ps more.

Fix: the prescaler output stage was widened to 5/2.5 um, and the three counter bits now take their clock from their own buffer (counter_clock). The prescaler output drives only that buffer and the div and mc flip-flops, whose load does not change with P. The delay now varies by less than 1 ps over N = 8, 9, 15 and 16 and the 15/16 alternation at tt, ss and ff.
