# Monitor slicer threshold held at vdd/2 by a replica

Seen: the front end's error moves with the corner (doc/failures/monitor-phase-split.md), and the slicer's static threshold less vdd/2 runs from -78 mV (slow_cold) to +47 mV (fast_hot), -30, +21 and -59 mV at tt, ss and ff. A servo that holds that threshold at vdd/2 was tried on the front end alone before anything was built into the monitor.

The front-end deck drives the input leaf (or a trial) from the bench's clock path and loads it with the crossbar and both integrators, window held open, for 16 clock periods. Its figure is the mean of clk_n's low time and clk_p's high time at vdd/2 less clk's duty at vdd/2, at a 45 % clock, which follows the readings' offset (-0.48 % at ss against a sub-code offset of -0.52 %). The deck was a scratch deck in build/ and is not kept. Figures in % of duty, without mismatch:

| Front end | tt | ss | ff | fast_hot | slow_cold |
|---|---|---|---|---|---|
| slicer 3.75/1.5 and an equal inverter (the design of the last attempt) | -0.02 | -0.48 | +0.16 | -0.23 | +0.20 |
| the same, both stages' pull-ups resized so each static threshold is vdd/2 | -1.24 | +0.79 | -1.64 | +1.55 | no pull-up up to 12 um reaches it |
| the same, clk shifted at the slicer's input by an ideal source to its threshold | -0.40 | -0.12 | -0.40 | +0.35 | -1.38 |
| the same, both stages' inputs shifted so | -0.15 | -0.36 | -0.05 | -0.05 | -0.42 |
| slicer 3.5/1.5, then 7.5/3, 7.5/3 and an equal inverter for clk_p, slicer's input shifted ideally | -0.01 | +0.05 | +0.01 | +0.38 | -0.42 |
| that chain with a replica servo (below) | -0.12 | -0.04 | -0.14 | +0.30 | -0.25 |
| the same with footers that turn slicer and replica off, slicer 3.25/1.5 | -0.13 | -0.08 | -0.05 | +0.32 | -0.25 |

Resizing a stage until its static threshold is vdd/2 does not make its rising and falling delays equal: the pull-up that centres the threshold at about 0.9 V, where the pfet is near its threshold, is far too strong at full swing. A shift of the input leaves the devices as they are, and in a chain whose stages have matched loads it left the row's corners within 0.05 % of each other.

The servo shifted the slicer's input through 3 kohm from clk, a pull-up resistor of ten times that and a sink from the kit's units, and a quarter-scale copy of that network whose Thevenin source is two resistors from vdd to vss. A five-transistor amplifier on the monitor's mirror (4 uA) held the copy's input at the threshold of a self-biased replica of the slicer (two in parallel) by setting the sinks. Its problems:

- Mismatch: the replica's threshold differs from the slicer's by about 10 mV (sigma, from 8 mV measured on lone 3.5/1.5 inverters), and the 3 kohm network slows the slicer's input edge, so each millivolt costs more time than on clk. Over eight samples at tt the chain with the servo gave -0.18 % mean and 0.12 % sigma against 0.00 % and 0.12 % for the last design; with the footers, four samples at tt gave -0.33 % and 0.22 %, six at ss -0.32 % and 0.32 % (the last design at ss: -0.44 % and 0.16 %). With a 2/0.84 slicer the sigma at ss was 0.23 %.
- The 3 kohm network moved the figure by about -0.1 % at every corner against the ideal shift, and the figure follows the slicer's ratio closely (3.25/1.5 gave +0.11 to +0.28 %, 3.5/1.5 -0.04 to -0.14 %, 3.75/1.5 -0.31 to -0.36 % at tt, ss and ff), so a small mismatch of the slicer's devices moves it too.
- Settling: from en the sinks' gate was still 50 mV from its final level after 60 ns, the three reference cycles the logic allows (2/0.84 slicer, ss).
- In the monitor deck the first comparison (en rising from the reset state) stopped with 'Timestep too small' at its first time point (2/0.84 slicer, ss); this was not traced.
- The replica, the copy network, the pull-ups and the sinks draw roughly 0.2 to 0.3 mA while the monitor reads (estimated from the branches, not measured as a whole), and the chain after the slicer follows clk_out with en low unless the slicer is gated.

Not built: the servo did not lower the worst reading expected under mismatch, and it was set aside for this attempt. A coupling capacitor of ten times the slicer's gate in parallel with a large series resistor would keep clk's edges at the slicer, at the cost of an error of (vdd/2 - mean of clk) x (1/a - 1), a being the capacitive ratio, and a replica scaled to the same resistor ratio.
