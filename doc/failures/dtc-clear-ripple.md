# DTC: fb pulse at ss longer than aimed, because the clear ripples along the chain

Seen: after the latch reset was lengthened for the sense flip-flop (doc/failures/loop-sense-short-fb-pulse.md), fb was high for 2.18 ns at ff but for 6.62 to 7.21 ns at ss, against an aim of 6 ns at most there. Before the change it was already 3.38 to 3.96 ns at ss, against 0.70 ns at ff and 1.37 ns at tt. The clear rises 0.29 ns after fb at ff and 0.50 ns at ss, so most of the pulse at ss came after the clear.

Cause: while the latch is set every fire switch is on, and a clear device (2 um) cannot pull its node x below the watching inverter's trip point against the starving source and the 20 um fire switch. At ss, 1.71 V and 125 °C with the 799 MHz gain code, every x stopped at 1.28 V. A cell clears only when the cell before it has cleared and its output turns the fire switch off, so the clear ripples through the nine cells in turn, and fb falls when it reaches the dummy cell. This takes about 0.4 ns at ff, 1 ns at tt and 2.9 to 3.5 ns at ss, longest at code 255 and when the code changes before the clear. With the weaker starving current of the 400 MHz gain code (295 at ss) it takes about 0.9 ns. A delay of inverters is about 2.1 times longer at ss than at ff, so a reset that holds fb high for 2 ns at ff arrives 3.7 ns after fb at ss, and the ripple adds the rest.

Fix: none in the cell. The reset path alone can't give both 2 ns at ff and 6 ns at ss. The reset lets go quickly after fb falls instead (short r2n and r3p), so the latch's reset input is back high at least 8.5 ns before the next div edge in every run, including ss with the 400 MHz gain code and slow_cold. The clear itself would end the pulse at once if it turned the fire switches off, for example by gating each cell's fire switch with the latch output, but that changes the delay cells and has not been tried.
