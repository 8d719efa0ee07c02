# Ring: bank plates floated behind off switches

Seen: the ring frequency crept up after a start or a vctrl step. In band 15 at tt with vctrl at 0.9 V it rose by 0.49 % between 5 ns and 75 ns and was still moving at the end of the run. Band 0, with every bank switch on, was steady within 0.04 % from 10 ns.

Cause: the bottom plate of a bank capacitor whose switch was off was held by nothing. It followed the ring node through the capacitor and swung from -0.50 V to 1.10 V, so the switch's drain junction conducted on every low half-cycle and charged the plate. Only the off switch's leakage pulled it back. The plate's mean level therefore climbed slowly (0.27 V at 5 ns, 0.36 V at 75 ns), and with it the junction capacitance in series with the bank.

Fix: each bit of ring_bank has a minimum nMOS keeper from the ring node to the bottom plate, gated by the true band bit. While the switch is off the keeper ties the plate to the node during the low half of each cycle, so the plate swings from 0.01 V to 1.6 V and no junction conducts. While the switch is on the keeper's gate is low and it is off. The frequency is now steady within 0.02 % from 5 ns on. The keepers add about 3 fF to a node in the top band, which lowers band 15 at tt and vctrl 0.9 V from 1002 MHz to 939 MHz. fmax stays above 800 MHz at ss (879 MHz).
