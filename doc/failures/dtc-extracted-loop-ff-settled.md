# DTC extraction in the loop: step run at ff misses its settled check under device bypass

Seen: with the extracted DTC (12/6 um fb driver) in the clock generator's configuration, `signoff sim signoff/venfracsynth.toml loop --corner ff` read `locked = 0`. The settling run locked, the sense sign was right at all 52 judged comparisons, every correction went the right way and model_error_pct was 5.7, but the output over the last 8 cycles of the step run lay 10.6 % of the step below the new channel, over the bench's 10 %. The schematic with the same driver lay at 7.9 % in a run of the same bench on the same machine load, and the ss run on the extraction at 6.1 %.

Cause: the extraction's and the schematic's outputs follow each other within their cycle-to-cycle scatter of about 0.2 MHz up to 35 cycles after the step, after which the extraction's stays 0.2 to 0.3 MHz lower, about 1 mV of vctrl. The DTC's INL is not the reason: the model at ff (the model bench's parameters on the extraction) puts the same mean at 7.72 % with the extraction's INL table (1.84 LSB), 7.69 % without it and 7.74 % with it doubled. The same bench on the extraction, run with device bypass off in both loop decks from a copy of the project outside it, locked with the output 6.5 % of the step below the channel, the sense sign right at 52 of 52 comparisons and model_error_pct 4.2. The miss therefore points to device bypass, which doc/loop.md already names as the cause of the ring's frequency wander in these decks, rather than to the circuit. One run each way was made, so the size of the scatter is not known.

Fix: none in the DTC. Both loop decks (benches/loop.sp and benches/loop_settle.sp) now run with bypass=0, and the bench fails before it takes an operating point if either deck does not set it. With the extraction in the clock generator's configuration, `signoff sim signoff/venfracsynth.toml loop --corner ff` then locked with the output 6.4 % of the step below the channel, the sense sign right at 51 of 51 comparisons and model_error_pct 3.6, in 39.4 CPU-minutes on a machine running 4 to 6 simulations (84.7 without bypass and 71.5 with it under 5 to 9). tt and ss locked too (doc/loop.md, Results).
