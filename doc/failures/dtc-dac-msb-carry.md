# DTC gain DAC stepped the wrong way at the MSB carry

Seen: with one 0.42/0.5 um steering switch per group, the DAC output current rose by 0.7% from gain code 255 to 256 at tt, where it should fall by 0.35%.

Cause: the 256-unit group carries about 3 uA through the same switch as the 1-unit group. Its drain sat 20 to 40 mV away from the other groups, and in weak inversion that drain-voltage difference cost the group about 2% of its current, several units at the MSB.

Fix: each steering switch has one 0.42/0.15 um finger per unit of its group, so every group sees the same drop, and the unit devices are 0.42/3 um to cut the drain-voltage sensitivity. The DC operating point then falls by 0.33% at the carry.
