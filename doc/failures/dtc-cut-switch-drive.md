# DTC: cut switch on node a starving the cell

Seen: a pMOS of 10/0.15 um was put in series between each starving source and its fire switch, with the clear on its gate, so that the clear would turn every cell's path off instead of fighting it, and the watching inverter was enlarged to 2/0.5 um (nMOS) and 1.2/0.5 um (pMOS). On the extraction without mismatch, with the sources at 40 x 1/0.3 um and the diode at 0.6/0.3 um, the INL bench stopped in its gain search at tt and ss ("target 1247 ps below the full scale at gain 0"), and at ff it found the 799 MHz full scale at gain code 4 instead of about 100.

Cause: the cut switch conducts with its gate at 0 V and its source at node a, which sits a few hundred mV above `x` while the cell ramps, so its gate drive is only that voltage. The fire switch is 20 um wide for the same reason, and the 10 um cut switch in series with it took most of the source's current.

Fix: none kept. A cut switch with full drive would be an nMOS between the fire switch and `x` with an inverted clear on its gate, a second clear track through the chain, or a NAND in place of each cell's last inverter. Neither was drawn, and the watching inverters stayed at 1/0.15 and 0.42/0.15 um.
