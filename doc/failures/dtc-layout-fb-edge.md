# DTC layout: slow fb edge misleads the sense flip-flop

Seen: with the extracted DTC in the loop bench (`signoff sim signoff/venfracsynth.toml loop --corner C` with the DTC's layout key, before the mirror went to 1:71), the settling runs locked and the model agreed within 13.7 % (ss) and 6.3 % (ff) of the step, but both step runs failed their sense-sign check. The sense flip-flop read fb late at phase errors of -12.1 to -16.3 ps four times at ss and at -16.1 ps once at ff, against the check's 10 ps. On the schematic the untrimmed decision point lies within 5.3 ps of the pump's zero at every corner.

Cause: in the drawing fb leaves the chain at the block's right edge and runs back across the block, along the top of the gain DAC, to the reset path at the left. That is about 37 fF of wire on a node that the schematic loads only with the reset path and the output. The fb driver (1.5/3 um) sat in the chain's 3.3 um end margin, and under the loop's load on fb (the phase detector and 15 fF of top-level wire) it rose in 297 ps at ss, 231 ps at ff and 259 ps at tt (10 to 90 %, in the deck described below), against 142, 108 and 123 ps for the same driver in the schematic. The phase detector and the sense flip-flop take such an edge at different points of its swing, which moved the decision point beyond 16 ps.

Fix: the fb driver has three fingers of 4 um (pMOS) and 2 um (nMOS), 12/6 um in all, in an end margin widened from 3.3 to 4.8 um. Its sources reach their rails on met2, because the fingers' far gate bar blocks a met1 strip, and its drains join on a met2 bus to the output lane. The block keeps its size, because the gain DAC sets the width. fb now carries 39.4 fF of wiring. A deck outside the project measured the edges without mismatch: the DTC with the bias block at the 799 MHz gain code and code 128, with fb loaded by the phase detector and 15 fF as in the loop, run on the extraction before and after the change and on both schematics. In the extraction fb now rises in 79 ps at tt, 95 ps at ss and 67 ps at ff, and in the schematic with the same driver in 46, 57 and 38 ps. The extraction's base delay fell by 54 to 59 ps and its fb pulse by 46 to 88 ps, and the deck's supply current rose by 1.3 to 2.8 uA (0.2 to 0.6 %).

Confirmed: the loop bench with the new extraction (the clock generator's configuration with a [[cell]] entry that gives the DTC its layout, schematic and extraction) read the sense sign right at all 50 judged comparisons at ss and all 52 at ff, with model_error_pct at 11.8 and 5.7. fb rose in 96 to 101 ps at ss and 67 to 74 ps at ff on every edge of those step runs. The ss run locked. The ff run missed its settled check for another reason (doc/failures/dtc-extracted-loop-ff-settled.md).
