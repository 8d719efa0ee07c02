# Monitor DAC bits settling into the window

Seen: in the first readings on the current DAC, the comparisons of one search were not monotonic in the code: at tt, code 40 gave +7.2 mV and code 41 +9.0 mV, where each code should lower the difference by about 4 mV.

Cause: a bit that was off left its units without a path, so their drain fell to vss. When the logic switched the bit on at the reference edge, the units' drain recovered through dac_out, and dac_out, held only by a small follower, was still settling when the window opened, so part of that charge came from node B.

Fix: each bit steers its units either onto dac_out or into vdd through a dump switch driven by its own inverter, so no unit ever leaves saturation, and 32 units always on dac_out keep its followers fast (64 fixed units on node A match them). This and the start state of the bench's comparisons (doc/failures/monitor-reset-operating-point.md) together left 0.4 mV of dependence on the previous code.
