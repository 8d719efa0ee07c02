# Monitor windows reaching their integrators after the idle half-period at ss

Seen: in a comparison at ss without mismatch, 45 % clock, the window of the integrator on the clk-low phase (win_b_b with swap low) moved 0.68 to 0.69 ns after the clk rise that set it, while clk was high for only 0.56 ns. The window of the clk-high integrator moved 0.61 to 0.64 ns after a clk fall, which at 55 % is again later than the half-period. The integrator's own phase had already begun or was about to, so the first and last pulses of the window were cut or formed by the window edge.

Cause: the path from clk to the integrator's gate ran through the ck gate (a NOR of clk_n and en_b with 1 um series pull-ups, 0.31 ns after the clk rise), the window flip-flop (0.19 ns), the window NAND (0.11 ns) and the crossbar's window gates (0.09 ns). At tt the same path took about 0.42 ns.

Fix: ck and ckb gates of 3/1 um, window NAND gates with 3 um pull-ups and 4 um series pull-downs, and crossbar window gates of 0.84/1.68 um. At ss the windows then reached the integrators 0.51 ns after the clk rise and 0.53 to 0.56 ns after the clk fall, inside the phase in which each integrator is idle (its phase lags clk by the slicer's delay, about 0.08 ns). The offset at ss without mismatch (the mean of the 45 and 55 % sub-code readings) stayed at -0.74 to -0.77 %, so the cut pulses were not the main part of it.
