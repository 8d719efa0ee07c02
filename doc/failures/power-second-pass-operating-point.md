# Power bench: operating point of the second held pass

Seen: after the DTC's latch reset was lengthened, the power bench at tt stopped with "dynamic gmin stepping failed on the power deck's operating point". The first held pass's point (vctrl 0.7809 V) converged, and the second pass's point, 4 mV lower, needed true gmin stepping, which the bench refuses because under bypass that path has ended on points that were no solution.

Cause: each pass took its operating point from guesses on the bias nodes alone. The slower reset path adds slowly settling nodes to the DTC's latch, and from the bias guesses Newton's first steps landed far enough from the solution for dynamic gmin stepping to give up.

Fix: from the second pass on, every node that the runs pin is guessed by .nodeset at the previous pass's point, which lies a few millivolts of vctrl away. The second pass's point then converged by dynamic gmin stepping, and the bench met the power row with 3.694 mW (doc/power.md).
