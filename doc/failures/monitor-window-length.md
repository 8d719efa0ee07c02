# Monitor window longer than two reference periods

Seen: with the reset and window delays made of long-channel inverters each followed by a short one, the window lasted 39.17 to 39.42 ns for 40.02 ns of start low, at the three corners.

Cause: a long-channel inverter rises and falls at very different speeds, and the short inverter after it does not make up the difference, so the window's opening and closing edges took different delays. A window that is not a whole number of clock periods adds the high time of the part period it gains or loses, up to 0.55 x 0.8 ns / 40 ns, 1.1 % of duty, depending on where the clock's edges fall.

Fix: the delays are chains of equal inverters, which cancel in pairs, the gating at their input is a pair of equal NOR gates, and the pull-up of the inverter that drives window_b (0.84/1.5 um) was set so the window lasts within 22 ps of start's low time at tt, ss and ff (front-end deck of the reset leaf, then the leaf in the monitor).

This note belongs to the capacitor-DAC monitor, whose leaves the current design replaced.
