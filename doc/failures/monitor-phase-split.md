# Monitor reading moved with the corner by the clock split

Seen: without mismatch, the reading's error at a 45 % clock was -0.3 % at tt, -1.0 % at ss and +0.6 % at ff, and at 55 % +0.45, 0.0 and +0.25 % (sub-code estimates from the comparisons, one reference cycle, sine source). With the pulse source, which keeps the clock's edges at every duty, the errors were -0.37, -0.77 and +0.41 % at 45 % and +0.14, -0.27 and +0.20 % at 55 %: offsets of about -0.1, -0.5 and +0.3 % at tt, ss and ff. The duty of every node of the clock path at ss, 44.8 % clock, put -0.96 % of it in the slicer alone: its output's low time was 43.85 % against 44.80 % at `clk`, while the inverter after it added +0.36 % to the other phase.

Cause: a CMOS inverter switches near 0.88 V at every corner while vdd/2 moves from 0.855 to 0.945 V, so its threshold error runs from about +36 mV at ss to -49 mV at ff (3.75/1.5 um), and its rise and fall delays differ with the corner as well. Ahead of the crossbar the swap cannot cancel either: they shift the instant at which each phase begins and ends, not an integrator.

Tried, each judged by the charge the steering pairs passed, or by readings, at tt, ss and ff:
- both phases gated by equal NOR gates ahead of the crossbar: 0.9 % of spread;
- a tapered inverter chain, and the phases from the second and third inverters: 1.2 to 1.9 %;
- the present split, slicer and an equal inverter with equal loads, crossbar ahead of each integrator's own gate: 1.6 % in readings; a slicer of 2/0.8 or 7.5/3 um instead of 3.75/1.5 made ss worse by 0.8 to 1.0 %;
- an lvt pull-up, whose threshold moved least over the corners (about 50 mV against 85 mV): its weak rise cost 4 % of duty;
- a comparator of clk against a resistive vdd/2 (lvt pair, resistor loads, one inverter on each output): the common source followed clk up and took about 0.7 ns to come down again, so the reference side hardly conducted in the low phase.

- a slicer whose input is shifted to its own threshold by a servo on a replica, with a longer chain after it: within 0.05 % over tt, ss and ff with an ideal shift, within 0.1 % with the servo built, but with the replica's mismatch it did not lower the worst reading expected over eight samples (doc/failures/monitor-threshold-servo.md);
- a narrower slicer pull-up (3.5 instead of 3.75 um): the offsets of the readings without mismatch (sub-code means of 45 and 55 %) moved from -0.16, -0.77 and -0.10 % at tt, ss and ff to +0.15, -0.11 and +0.16 %, adopted.

Open: the spread of the front end over the corners is still about 0.6 % ahead of the swap. A servoed slicer whose input keeps clk's edges (a coupling capacitor beside the shifting resistor) and whose replica is large enough to match it, or a comparator whose threshold is vdd/2 by construction, is the change to make.
