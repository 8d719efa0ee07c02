# Monitor comparisons started from discharged integrators

Seen: after the first comparison of a reading, the integrators stood at 0.35 to 0.43 V when the latch fired, about 1.1 V below where one window takes them.

Cause: the bench runs every comparison as its own transient from an operating point. With en high and no decision yet in the latch, the operating point had the reset off, and the integrators' nodes settled where the sources' leakage left them. The circuit itself resets them in the reference cycle before each window, once the latch has decided.

Fix: the monitor deck sets both nodes to vdd with .ic, which the operating point holds and the transient releases, so each comparison starts where the logic's reset cycle leaves it.
