# Loop: the whole deck started from an operating point that was no solution

The first ten-cycle transistor runs released hold with the DTC's delay growing from 2.1 ns to 11 ns over six cycles, while its full scale is 1.25 ns. vctrl ran from 0.86 V to 1.30 V and edges slipped. Later, with the new pump, vctrl jumped by 68 mV at the first up pulse.

The operating point of the whole deck had not converged. ngspice's dynamic gmin stepping failed, true gmin stepping reported success, and the transient started from a state with kit inverters half way between the rails while their inputs sat at a rail. Two slow nodes kept the damage: the beta multiplier stayed in its low-current state (idtc at 13 mV instead of 0.55 V), from which the start-up circuit and the gain DAC's several picofarads of gate need hundreds of nanoseconds, and the pump's dump node sat at 1.6 V, so the first pulse shared its charge into vctrl.

The loop bench now gives the operating point a guess (`.nodeset`) on the beta multiplier's gate nodes and its two consumer nodes, and an `.ic` of vctrl on the dump node, which is where the dump buffer holds it. With both, dynamic gmin stepping converges and both decks start with the bias on. Forcing the bias nodes by `.ic` instead of guessing them made gmin stepping fail again, and so did an `.ic` that held one ring node low, so the ring now starts from its operating point.
