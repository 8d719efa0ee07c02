# Band switched on the edge that released the loop

Seen: the first cocotb runs of the LMS cases failed the check that the band never moves while hold is low. The band moved once in each run, at the start of acquisition.

Cause: the sequencer wrote the chosen band and released preset and hold on the same reference edge, both after the neighbour count and in manual mode. The ring then changed band in the cycle in which the phase detector started, and a real ring takes a few cycles to settle after a band switch.

Fix: the chosen band is set first and held for the 8-cycle settling time with preset and hold still high, and only then are they released. Every cold start, band-edge and manual case now checks that the band does not move with hold low.
