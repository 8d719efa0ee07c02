# Pump charge that depended on the bench's history

Seen: the pfd_pump bench held vctrl with one source and stepped it from 0.5 V to vdd - 0.5 V and then to vdd/2 within a single transient, and began to measure six cycles after each step. At tt without mismatch it read a static phase error of 8.54 ps at the top of the window. A transient that started from its own operating point at 1.3 V read 2.25 ps, and the stepped transient with 60 cycles after each step in place of 6 read 2.30 ps. In that long run the net charge at -40 ps stayed at -1.24 fC a cycle for eight cycles after the step and then moved to -1.07 fC over the next twenty, so the drift between the measured cycles (0.018 fC in the six-cycle run) did not show it. At ff, where the six-cycle run read 2.48 ps at the top and a transient from its own operating point 1.33 ps, the charge was still moving 60 cycles after the step. Tt sample 7 read -20.9 ps at the top in the stepped run and -29.1 ps from its own operating point. The first point of the run also moved: the operating point left the phase detector's dynamic flip-flops in any state (up set in tt sample 1, dn in sample 4, both in sample 7), sample 1 took 245 fC in its first cycle, and the charge of sample 7 still moved by 0.003 to 0.008 fC a cycle over the first measured cycles.

Cause: at code 0 the segments that are switched off at their gates keep only their cascodes between the mirror drains (nm1 to nm3, pm1 to pm3) and sn or sp. The step of 0.8 V in 1 ns left pm1 to pm3 at the 1.08 V of the bottom of the window, against 1.34 V at an operating point at the top, and they charged from sp through their cascodes at about 18 mV a cycle. Between pulses the dump buffer supplied that current, which held dump 0.7 mV below its settled level, and every pulse then moved the charge of sn and sp over that difference into vctrl. The charging current stays nearly constant until the nodes reach sp, so the charge a cycle stays flat and the drift figure sees nothing. nm1 to nm3 recover more slowly still: at vdd/2, 60 cycles after the step down, the charge at -40 ps was still 0.003 fC from that of a transient started there. In the loop vctrl moves slowly enough for these nodes to follow, so the pump is unchanged.

Fix: the deck runs one transient for each vctrl point, each from its own operating point, with hold high at that operating point so that the phase detector starts reset. Hold falls 2 ns after the first source edge, and the measurement starts after one cycle of pulses, with two cycles an offset. On tt and ss without mismatch, tt samples 1 and 7 and ss samples 1 and 2, every point lay within 0.16 ps of the same transients with six settling cycles and three cycles an offset. A fit through -40 and +40 ps alone, taken from the cycles of those runs, moved the points by up to 1.75 ps, so the zero offset stays in the fit.
