# DTC bench delays scattered by the simulator time step

Seen: with the default transient tolerances and a 50 ps maximum step, the delay of codes 1 to 8 scattered by up to 2 ps (0.4 LSB at the 1.25 ns preset), and the early tables showed DNL of several LSB that was not in the circuit.

Cause: with trtol at its default of 7 the step control let the sharp inverter edges inside the chain pass in steps of tens of picoseconds, so each edge time carried an error that changed from period to period.

Fix: the DTC decks run with trtol=1 and reltol=3e-4. The delays of codes 0 to 8 then agree within 0.4 ps with a reltol=1e-4 run, and a trtol=1 run at reltol=1e-4 agreed within 0.2 ps with one at a 5 ps maximum step.
