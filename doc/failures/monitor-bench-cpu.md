# Monitor reading over its CPU budget

Seen: with two reference cycles a comparison and the charge tolerance that the readings need (doc/failures/monitor-charge-tolerance.md), one reading took 87 to 88 s of CPU at tt (`make bist`, two readings at once beside other designers' runs), against the 60 s that the CI budget allows. A comparison at reltol=1e-4, which also holds the difference, took 20 s of CPU against 6.6 s.

Cause: every comparison is a transient of about 45 ns in which each clock edge passes through the slicer, the crossbar, both integrators' gates and three flip-flops, about 160 devices in the monitor and 70 in the bench around it, each evaluated at every step with device bypass off.

Fix: one reference cycle a comparison, the fallback that the plan gives, with the logic's MON_INTEGRATE_CYCLES at 1. The bench's clock driver went from inv_4 and inv_16 to inv_2 and inv_8, the DAC bits are driven through 2 kohm instead of kit inverters, and the latch is read 3.5 ns after start rises. In the row's last run (doc/monitor.md, Results) a reading took 41 to 55 s of CPU, the longest at ff, where the pulse source's corners and the three settling cycles before the first window cost about 10 % more than the sine source had.

An earlier design of the monitor took 58 to 151 s a reading for two reference cycles.
