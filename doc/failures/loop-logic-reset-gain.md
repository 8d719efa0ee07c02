# Loop: the logic's reset disturbed the DTC's gain DAC

The fb-domain logic clears its gain register while reset is held and takes the gain preset on its first fb edge after the reset synchronizer releases, three fb edges after reset_n rises. In the whole deck the DTC therefore saw gain code 0 for the first 50 ns of every run. A run of the DTC and bias alone at tt, with the gain code at 0 from 1 ns to 67 ns and at 96 around it, moved the delay at code 128 by up to 1.1 ns, and the gain DAC's bias node then took about 60 ns per time constant to return (300 ps off after 120 ns, 11 ps after 320 ns, within 1 ps after 420 ns). A start in lock would have needed about 400 ns of held run before the first comparison.

The cosim wrapper now resets the logic and clocks it three times within 8 ps of reset_n's first rise, and the deck raises reset_n at 1 ps, so the gain and trim presets are on the DTC and the sense trim from about 10 ps on, as after the start-up sequence. d_cosim hands a Verilog module no input before the first one changes, so the start-up waits for that rise. The accumulator takes one update in that start-up, which the count check and the model's start both include.

d_cosim shows every output at 0 until its own delay has passed, which with the 1 ns that stood for the logic's clock-to-output delay cleared the gain code for the first nanosecond. Its delay is now 1 ps, its least, and XSPICE buffers add the 1 ns on p, s and code only. A first try that put the 1 ns inside the wrapper as a Verilog delay stopped ngspice with "time reversal in Icarus Shim VPI": the logic had run ahead to a time step that ngspice then rejected. A wrapper with a time precision of 1 fs met the same message at a step back of 0.4 ps in a run at a 10 ps step, because the shim allows one tick of the precision. The wrapper keeps 1 ps.
