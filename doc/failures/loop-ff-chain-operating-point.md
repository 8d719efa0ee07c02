# Loop: settling deck's operating point at ff on the DTC with its head cell

Seen: with the DTC redrawn (head cell, shielded `vbp` with 12 pF, 40 x 2/0.3 um starving sources), `signoff sim signoff/venfracsynth.toml loop --corner ff` stopped after 1.4 minutes with "dynamic gmin stepping failed on the settling deck's operating point". Dynamic and true gmin stepping both failed, and source stepping completed. The same bench at tt and ss converged by dynamic gmin stepping, and so had ff on the earlier drawing.

Cause: the point that source stepping reached was no usable start. The sense flip-flop sat halfway between its states (its outputs at 0.89 V and `sign` at 0.84 V at a 1.89 V supply), which the bench's refusal of every path past dynamic gmin stepping is there to catch. Repeated by hand from the run's own snapshot folder, a guess (`.nodeset`) of the DTC's start latch in its reset state (as the DTC's own decks give it), a corrected guess of `idtc` at its solved 0.487 V, or no guess of `idtc` at all failed the same way. Guessing the ten delay cells' outputs at vdd, the state in which the clear holds the chain, let dynamic gmin stepping converge, with the sense flip-flop at its rails, and so did guessing the second inverter of every cell low. The likely reason is that each cell's output drives the next cell's fire switch, so a chain that the first Newton steps leave undecided ties every cell to its neighbours.

Fix: the settling deck's guess now also holds every cell's output at vdd (`chain_guess` in benches/loop.py), beside the bias guess. With it the snapshots at tt, ss and ff all converge by dynamic gmin stepping. At tt and ss the new points differ from the earlier ones by at most 7.9 mV, on the pump's switch nodes, so the loop runs at all three corners were repeated with the fix (doc/loop.md, Results).
