# Monitor latch decided against its inputs

Seen: in a reading at tt without mismatch, three of twelve comparisons returned cmp = 1 while the integrators stood 10 to 17 mV the other way at the moment the latch fired.

Cause: the StrongARM outputs drove the NAND output latch directly. Each output saw one NAND input whose gate charge depends on the latch's state, so the output that had won the last comparison carried a different load from the other, and with the input pair in deep triode at 1.6 V the decision followed that load more than the inputs.

Fix: each output drives one equal inverter, and a NOR latch takes the inverted outputs. The tail was made weaker (0.5/0.15 um) and the input pair 2/0.3 um, so the pair integrates longer before the cross-coupled devices regenerate. Decisions then follow the sign of the integrators' difference less the latch's own offset (about 8 mV in mismatch sample 1 at tt), which the swap cancels.
