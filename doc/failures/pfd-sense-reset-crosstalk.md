# PFD: sense clock delay moved with the reset activity

Seen: the sense clock delay at a fixed trim code was 1.8 ps shorter when fb came 1 ns before ref than when it came 1 ns after, which made the trim steps look non-monotonic in a run that alternated the two.

Cause: the trim delay line hung on the same input buffer as the phase detector's ref flip-flop. When fb was early, the reset fired while the ref edge was still travelling down the slow bank node, and its switching coupled back into the shared buffer.

Fix: the sense path has its own input buffers on ref and fb. The trim steps are measured with fb held late of the sense clock in every cycle. The size of the remaining coupling was not measured on its own.
