# Dump buffer recovered slowly through its mirror

Seen: with the first folded-cascode dump buffer (10 uA tails, a top mirror of eight 12/2 um units on each side), the pump held a net charge of 0.03 fC at 0.5 V with both pulses equal, but after a cycle with up or dn alone the charge of the next two cycles differed by 1.5 to 2 fC (tt, no mismatch). At the top of the window the charge of successive equal-pulse cycles wandered between -0.09 and -0.31 fC.

Cause: the mirror's gate node carried about 3.4 pF of gate capacitance against a transconductance of about 150 uS, a pole near 7 MHz, well below the buffer's unity-gain frequency with the 0.5 pF dump capacitor. Half of the signal passes through that pole, so the dump node settled with a tail of about 20 ns, longer than a reference cycle. A smaller mirror tried next (16/1 um at 40 uA tails) had an overdrive above the 0.2 V across it, sat in triode, and its gate fell to 0.37 V.

Fix: the mirror became one 30/0.5 um device per side, wide enough to stay saturated with 0.2 V across it and short enough that its pole lies well above the loop, and the tails went to 20 uA. After a 350 ps pulse on dn alone at 0.5 V (tt), dump now starts 9 mV high and is back within 0.2 mV of its idle value 10 ns later, and the following cycles with equal pulses agree within 0.04 fC when the run uses a 20 ps step limit.
