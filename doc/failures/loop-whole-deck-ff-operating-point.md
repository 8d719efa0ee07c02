# Loop: whole deck's operating point at ff after the ring and bias changes

Seen: in a whole sign-off run of signoff/venfracsynth.toml, the loop bench at ff stopped on "dynamic gmin stepping failed on the whole deck's operating point"; tt and ss converged by dynamic gmin stepping. A run of the same operating point from the sign-off run's files, with the monitor's instance taken out of the top level, failed the same way, so the monitor was not the cause. True gmin stepping completed each time, with hold at vdd.

Cause: the whole deck pins every node it shares with the settling deck to that deck's operating point, and leaves the ring, combiner, prescaler and counters to find their own. Those sit at their symmetric points (every ring node at 0.86 V, the counters' flip-flops halfway), and at ff with the ring's lvt switches and wider bias only true gmin stepping reached that point. The monitor, off in the top level, added more such nodes: its flip-flops' outputs hang on leakage with both clocks low (1.13 V) and its output latch sat at 0.86 V.

Fix: the whole deck's operating point now takes either form of gmin stepping, and still fails on source stepping or when neither completes. hold at vdd, checked on the point and at the first time point of every run, tells a solution from the halfway state that device bypass once gave (failure note "Loop: the whole deck started from an operating point that was no solution"). The settling deck keeps its demand for dynamic gmin stepping, since its point fixes every shared node. The monitor's flip-flops and output latch start in the state that the logic's reset cycle leaves, by .ic, as in the monitor bench.
