# PFD bench: search decisions out of order at reltol 1e-4

Seen: once the pfd bench started every run with hold high, it stopped at ff, 1.89 V and -40 °C with high R and C in its last search run with "decisions are not monotonic in offset". The seven offsets of that run, 0.16 ps apart about the decision point, decided 1, 1, 1, 0, 0, 1, 0 from -4.30 to -3.34 ps. The phase detector as it was before the reset delay was lengthened did the same with the new start, and it had passed with the old one.

Cause: the decision within a few tenths of a picosecond of the point rests on the timing of the ref and fb edges through the two delay lines, which ngspice integrates to its local error at reltol = 1e-4 and a 100 ps step limit. The start with hold high changes the time steps of every later cycle, and the error in the edge timing then exceeds the run's 0.16 ps spacing. The latch and the delay lines are the same in both cases, so no circuit change was involved.

Fix: benches/pfd.sp runs at reltol = 1e-5. The whole bench then passed at the three corners and the four crossings, and at ff with high R and C it placed the decision point 0.07 ps before the equal-pulse offset. A run takes 166 to 180 s of CPU at tt, ss and ff and 176 s at that crossing, where the run at reltol = 1e-4 had taken 85 s up to its last search.
