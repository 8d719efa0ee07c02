# Monitor's clk-high integrator cut by its own window

Seen: at ss without mismatch, with both integrators gated by the window taken on rising clk edges, a 45 % clock read 42.9 % and a 55 % clock 55.2 %, a reading gain of 1.23.

Cause, as far as traced: the window opens and closes 0.3 to 0.4 ns after a clk rise at ss, inside the high phase. The integrator on the clk-high phase therefore starts with a pulse cut short and ends with a runt, and the steering charge of such pulses is not the charge of their length. The shorter the high phase, the larger their share. This was not isolated from the other errors of that deck.

Fix: a second flip-flop takes the window again on the falling clk edge (window_f_b), and the swap crossbar gives it to whichever integrator holds the clk-high phase. Each integrator's gate then moves only while its own phase is idle, and each takes 16 whole pulses. With it and the bench's start state corrected (doc/failures/monitor-reset-operating-point.md) the same clocks read 43.9 % and 55.1 %. The low reading at 45 % that remains comes mostly from the slicer (doc/failures/monitor-phase-split.md).
