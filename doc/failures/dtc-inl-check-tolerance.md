# DTC fast INL check tighter than its own scatter

Seen: with a tolerance of 0.3 LSB on the prediction of each measured code from the other 16, the fast INL bench failed the ss run without mismatch (codes 1, 4 and 16 at -0.38 LSB) and 10 of 24 mismatch runs (0.30 to 0.49 LSB). The tolerance had been set from one tt run without mismatch, whose checks reached 0.21 LSB.

Cause: each delay scatters by about 0.08 LSB rms with the simulator's time step, so a prediction from the other codes misses by about 0.11 LSB rms, and the largest of 17 reaches 0.3 LSB or more in many runs without any fault. The carries of bits 6 and 7 add up to about 0.2 LSB of real non-additivity.

Fix: the tolerance is 0.5 LSB. A finer time step (reltol 1e-4) cost a third more CPU and lowered the largest check of one tt run only from 0.19 to 0.17 LSB.
