# Loop: the whole transistor deck is too slow for one corner

With every block as transistors (about 950 devices), 150 reference cycles took 44 minutes of CPU at tt, and 4.6 Newton iterations a time point. Bypass, KLU and trtol 7 together roughly halved an earlier estimate, and looser tolerances (reltol 2e-3, abstol 1e-9) changed nothing. The time step is held at 25 ps by the oscillator, and the phase detector and DTC alone are 415 devices.

The bench now judges lock by a settling run with a behavioural oscillator and dividers, fitted at the corner, followed by ten reference cycles of the whole deck started in lock. The whole deck remains as `make loop-whole`.
