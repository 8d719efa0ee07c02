# DTC INL from the bias kick building up along the chain

Seen: with the fine stage first and the four bit 7 cells last, code 128 sat 0.62 LSB above the endpoint line at the 1.25 ns preset.

Cause: every cell that fires pulls charge through the gate capacitance of its starving source, so the shared bias vbp moves by about 1 mV a cell and recovers slowly. Cells late in the chain therefore run at a slightly different current from early ones, and the bit 7 cells, all at the end, weighed more than the lower bits.

Fix: the cells fire in a common-centroid order (c7a c6a c7b fine c5 c7c c6b c7d) so each bit's cells sit around the middle of the chain, and a dummy cell at the end gives the last coded cell the same load as the others. Code 128 then sits at +0.38 LSB.
