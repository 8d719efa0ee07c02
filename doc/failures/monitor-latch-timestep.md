# Monitor latch decided against its inputs in the bench

Seen: with the transient at the default trtol, `make bist DUTY=45` at tt returned cmp against the integrators' difference in three of twelve comparisons, by up to 30 mV (node B 30 mV above node A and cmp low). The latch alone, with the same inputs and a 2 ps step, decided the right way in both orders.

Cause: the solver stepped 150 ps at a time across the latch's regeneration, which takes about 100 ps, so the outputs were settled by a step that spanned the whole decision.

Fix: each comparison forces time points every 10 ps from 0.1 ns before to 1 ns after the clk rise that fires the latch, through a PWL source on a resistor of its own. With them all twelve decisions followed the sign of the difference at the firing, and a reading cost about 10 % more CPU.
