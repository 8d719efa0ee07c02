# Monitor comparisons moved by the transient's time-step control

Seen: the same comparisons at tt without mismatch, run with the bench's options (reltol=1e-3, chgtol=1e-15) and again at reltol=1e-4 and chgtol=1e-16, differed by up to 1.7 mV at the latch's firing, almost a DAC code. The difference was nearly the same within each search (about -1 mV in both searches at 45 %, +1.1 to +1.7 mV with swap low and 0 to +0.5 mV with swap high at 55 %), so part of it cancels in the swapped reading and part does not: up to about 0.6 of a code, 0.15 % of duty. At ss a single comparison moved by 1.3 mV. Gains fitted to readings at 45 and 55 % (1.05 at tt and ss, 0.98 at ff in the earlier results) carried this scatter, and a tight run put the gain at 1.03 (tt) and 1.055 (ss) before the DAC's bit weights were corrected (doc/failures/monitor-dac-bit-weights.md).

Cause: the time-step control holds each step's local error, and the error it lets through at the steering edges adds up over the 32 edges an integrator sees in a window. One millivolt on a 1 pF node is 0.1 ps of integrated source current, so the reading needs the edges resolved to a fraction of that.

Tried, on three comparisons from the reset state at tt (CPU of the run, error against the tight run):

| Options | CPU (s) | Largest error (mV) |
|---|---|---|
| reltol=1e-3, chgtol=1e-15 (the bench) | 18 to 20 | 1.1 |
| reltol=1e-3, chgtol=1e-16 | 25 to 29 | 0.2 |
| reltol=1e-3, chgtol=3e-16 | 22 | 1.4 |
| reltol=1e-3, chgtol=1e-15, trtol=1 | 36 | 0.2 |
| reltol=1e-3, chgtol=1e-14, trtol=1 | 23 | 0.5 |
| method=gear, reltol=1e-3, chgtol=1e-15 | 25 | 0.7 |
| reltol=1e-3, chgtol=1e-16, device bypass on | 20 | 1.0 |
| reltol=1e-4, chgtol=1e-16 (reference) | 63 | |

At ff chgtol=1e-16 was off by up to 0.7 mV. Whole readings with chgtol=1e-16 took 73 s at tt and 79 s at ff against 45 to 50 s, and trtol=1 took 109 s, so neither fits the 60 s a reading may take. The bench keeps its options, and the scatter is counted in the row's figures (doc/monitor.md, Limits).
