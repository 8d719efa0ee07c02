# Monitor comparisons started from a state the circuit never reaches

Seen: after the first comparison of a reading, the integrators stood at 0.35 to 0.43 V when the latch fired, about 1.1 V below where one window takes them. With the nodes set to vdd by .ic, the difference at the firing still moved by up to 4.9 mV (2.5 codes) with the DAC code of the comparison before, at ss.

Cause: the bench runs every comparison as its own transient from an operating point. There the flip-flops' dynamic nodes and the latch sat wherever the solver left them: the reset was off, and the window was open for the first nanosecond, so the DAC fed node B before the reference edge with the previous code's current.

Fix: the deck's .ic sets both integrators to vdd, the three flip-flop outputs low (window shut) and the latch outputs decided, the state in which the logic's reset cycle leaves the monitor. The difference then moved by 0.4 mV at most with the previous code.
