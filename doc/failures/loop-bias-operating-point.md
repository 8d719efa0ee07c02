# Loop: the whole deck started from an operating point that was no solution

The first ten-cycle transistor runs released hold with the DTC's delay growing from 2.1 ns to 11 ns over six cycles, while its full scale is 1.25 ns. vctrl ran from 0.86 V to 1.30 V and edges slipped. Later, with the new pump, vctrl jumped by 68 mV at the first up pulse.

The operating point of the whole deck had not converged. ngspice's dynamic gmin stepping failed, true gmin stepping reported success, and the transient started from a state with kit inverters half way between the rails while their inputs sat at a rail. Two slow nodes kept the damage: the beta multiplier stayed in its low-current state (idtc at 13 mV instead of 0.55 V), from which the start-up circuit and the gain DAC's several picofarads of gate need hundreds of nanoseconds, and the pump's dump node sat at 1.6 V, so the first pulse shared its charge into vctrl.

The loop bench now gives the operating point a guess (`.nodeset`) on the beta multiplier's gate nodes and its two consumer nodes, and an `.ic` of vctrl on the dump node, which is where the dump buffer holds it. With both, dynamic gmin stepping converges and both decks start with the bias on. Forcing the bias nodes by `.ic` instead of guessing them made gmin stepping fail again, and so did an `.ic` that held one ring node low, so the ring now starts from its operating point.

## Second cause: the guess held at tt only

The next runs at the three corners showed the same state again at ss (125 °C) and ff (-40 °C): dynamic gmin stepping failed and true gmin stepping ended on the same non-solution, with hold half way although two inverters drive it from a source at vdd. A rerun at tt with the same files failed the same way, and so did the settling deck at ff when only its stop time changed, so the decks had been converging by luck. Corner-correct guesses, a larger gmin (up to 1e-8 S), `rshunt`, more iterations, a smaller gmin factor, source stepping alone, the transient operating point (`optran`) and taking the XSPICE accumulator out of the whole deck changed nothing or failed outright. Starting from `uic` did not serve either: every transistor's internal body nodes (the kit's models use a body resistor network) start at zero, and the first step threw the logic above the supply, moved vctrl by up to 40 mV and at ss left the DTC without an output edge.

The cause is ngspice's device bypass (`bypass=1`), which skips devices whose terminals moved little. With bypass off, dynamic gmin stepping converged on the settling deck at all three corners and at every stop time tried. The loop bench now takes the settling deck's operating point once, with bypass off, in a one-step run that writes every node, and checks that gmin stepping converged, that hold reads vdd and that the bias is on. Both runs then pin their nodes to it by `.ic`. The transients first kept bypass on for their speed, and both decks have since turned it off for their settled figures (doc/failures/loop-settled-wander-bypass.md). In the whole deck that leaves only the ring, combiner and dividers to the operating point; whatever point gmin stepping leaves them at, they run within a few nanoseconds of the first pass. Every run also checks that hold reads vdd at its first point.
