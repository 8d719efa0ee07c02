# DTC starving source lengthened out of the mirror's range

Seen: with every starving source at 40 x 2/0.3 um (four times the area of 40 x 1/0.15 um at the same W/L) and the watching inverters as before, the fast INL bench at ff (`signoff sim signoff/dtc.toml dtc --corner ff --samples 8 -j 4`, schematic) failed all eight samples in the gain search with "target 1247 ps below the full scale at gain 0". On sample 1 the full scale was 2.26 ns at gain 0 and 8.27 ns at gain 96, where 1.25 ns needs about gain 121. No INL was measured.

Cause: the sources mirror the diode Mdio (0.8/0.15 um), and a pMOS at 0.15 um draws much of its current from the threshold lowering of a short channel, which a 0.3 um device lacks. At the same `vbp` the longer source carries a small fraction of the current (a DC operating point gives 0.22 of it at tt and 0.07 at ff), so every cell is several times slower and the gain DAC cannot make it up. The same operating points show that the short source runs at a gm/Id of 3.8 to 4.9 per volt, so its 2.4 mV threshold spread gives 0.9 to 1.2 % of current spread between cells, about as much as the old watching inverter. Lengthening the source raises its gm/Id (to 18 per volt at ff for 0.3 um) and would make that spread larger, not smaller.

Fix: none within the delay cell. A longer source needs a diode of the same length beside the DAC, with the W/L of both chosen for a larger overdrive. A wider source at 0.15 um raises the cell current with its width. By the DAC's unit count, four times the width puts the 400 MHz full scale beyond gain 511 at every corner, and about 2.5 times is the most that the ff samples leave room for, while the fast, hot crossing already falls short of 2.5 ns (doc/failures/dtc-crossing-range.md).
