# PFD: sense data path slower than its clock path

Seen: the first sense flip-flop made the latch's complement input with a pass gate and a weak cross-coupled pair, as the outputs do. From the pins, fb reached the latch 190 ps later than ref reached its clock at the mid code, far outside the trim range.

Cause: the pass gate loaded the data buffer with the next stage, and the weak inverter of the pair, still holding the old state, fought the rising edge. The clock side had neither load, so the two delay lines no longer matched.

Fix: the data and clock sides now have the same buffers, and the complement comes from one inverter after the true input. The fb bank is fixed at code 148, which cancels the setup offset of the latch at tt to within one trim step (0.72 ps).
