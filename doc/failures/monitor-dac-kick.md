# Monitor comparisons skewed by the DAC switches' kick

Seen: over eight mismatch samples at tt the readings scattered by 0.6 to 0.9 % (sigma) at each duty, and eight of 24 missed the 1 % row. The first comparison of every reading put 3.5 % more of the charge on node A than the second did (sample 6, 50 %), and a reading without mismatch showed node B 15.6 mV above vdd 0.4 ns after start fell.

Cause: the logic changes the DAC code on the same edge that lowers start. The gates of the moved units' pMOS switches swing by vdd and couple up to 7 fC into the nodes through their overlap. The 2/0.15 um reset switch needed about 1 ns to take that charge out, but let go 0.4 ns after start fell, so each comparison started with a code-dependent difference of several millivolts, about 1 % of duty for a move of the MSB.

Fix: the reset switches are 16/0.15 um (0.2 ns with the node capacitance), and the reset lets go 1.8 to 3.2 ns after start falls, through four 1 um long inverters. The integrators then differ by 0.3 mV when the reset lets go. The bench also sets the DAC to mid-scale a reference cycle before the first comparison, as the logic does.

This note belongs to the capacitor-DAC monitor, whose leaves the current design replaced.
