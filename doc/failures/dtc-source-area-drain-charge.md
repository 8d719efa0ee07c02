# DTC: larger starving source and the fine bits' additivity

Seen: with the starving sources at 40 x 2/0.3 um and the mirror diode at 1.2/0.3 um (four times the area of 40 x 1/0.15 and 0.56/0.15 at the same W/L), the extracted DTC's INL over 8 mismatch samples fell to 0.95, 0.98 and 1.06 LSB at tt, ss and ff, but 15 of the 24 runs stopped on the bench's check, nearly all with the single fine codes 1, 4 and 16 (or 2 and 8) 0.50 to 0.91 LSB below the weights of the other codes. On tt sample 1 code 31 lay 0.75 LSB above the sum of the five single fine codes. The same bench on the drawing with the 40 x 1/0.15 um sources had its single fine codes within 0.36 LSB without mismatch, and 5 of 24 mismatch runs stopped on a check.

Cause: the source's drain, node a, sits at vdd while its cell waits, and its charge goes into `x` when the fire switch closes. Doubling the source's width raises its drain junction by about 60 % and doubles its gate overlap, and the extraction gives node a 16.5 fF of wiring against 10.6 fF before. The jump of `x` at the start then covers more of the way to the watching inverter's threshold, most of all when the fine cell carries one or two code units, so the delay of a light fine code grows less than its load. The schematic of the same circuit, whose `x` carries no wiring, shows the same disagreement more strongly (checks of 0.78 to 1.48 LSB without mismatch).

Fix: none kept. The sources at 40 x 1/0.3 um, the same width at twice the length with the diode at 0.6/0.3 um, left the checks as before (4 of 24 runs stopped) but matched worse: 1.55, 1.28 and 2.19 LSB, because at that width and length the source runs in weak inversion at ff (doc/failures/dtc-starving-source-length.md). The drawing keeps 40 x 2/0.3 um, the best INL, and the row stays open (signoff/attempts/dtc_inl.md).
