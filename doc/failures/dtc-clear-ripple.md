# DTC: fb pulse at ss longer than aimed, because the clear ripples along the chain

Seen: after the latch reset was lengthened for the sense flip-flop (doc/failures/loop-sense-short-fb-pulse.md), fb was high for 2.18 ns at ff but for 6.62 to 7.21 ns at ss, against an aim of 6 ns at most there. Before the change it was already 3.38 to 3.96 ns at ss, against 0.70 ns at ff and 1.37 ns at tt. The clear rises 0.29 ns after fb at ff and 0.50 ns at ss, so most of the pulse at ss came after the clear.

Cause: while the latch is set every fire switch is on, and a clear device (2 um) cannot pull its node x below the watching inverter's trip point against the starving source and the 20 um fire switch. At ss, 1.71 V and 125 °C with the 799 MHz gain code, every x stopped at 1.28 V. A cell clears only when the cell before it has cleared and its output turns the fire switch off, so the clear ripples through the nine cells in turn, and fb falls when it reaches the dummy cell. This takes about 0.4 ns at ff, 1 ns at tt and 2.9 to 3.5 ns at ss, longest at code 255 and when the code changes before the clear. With the weaker starving current of the 400 MHz gain code (295 at ss) it takes about 0.9 ns. A delay of inverters is about 2.1 times longer at ss than at ff, so a reset that holds fb high for 2 ns at ff arrives 3.7 ns after fb at ss, and the ripple adds the rest.

The extracted DTC made it worse. Its x nodes carry about 50 fF of wiring and each code unit about 1.5 fF, so the starving sources run about 35 % harder at the 799 MHz gain code, and fb was high for 7.1 to 8.0 ns at tt and 10.9 to 11.7 ns at ss (`signoff sim signoff/dtc.toml dtc --samples 0`, extracted). At the 400 MHz gain code the ripple doubles again, past the 20 ns reference period at ss.

Fix: every clear device is 8 um wide, so it pulls its x below the trip point against the starving source through the fire switch, and all nine cells clear at once. The clear driver grew with it (doc/failures/dtc-first-cell-clear-release.md), and r3n is 3 um long so that fb still stays high for at least 2 ns at ff. In the schematic without mismatch fb is now high for 2.06 ns at ff and 4.3 ns at ss (before r3n was lengthened), and the DTC's power fell from 0.889 to 0.50 mW at ss, because the sources no longer fight the clear for several nanoseconds. A gate switch in series with each fire switch was tried first and cost too much headroom (doc/failures/dtc-gate-switch-headroom.md).
