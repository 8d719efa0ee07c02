# DTC: first delay cell light while the clear lets go

Seen: with the extracted DTC at tt, ss and ff, and in the schematic once the clear devices were widened to 8 um, bit 7 weighed 1.2 to 4 % less than four times bit 5 (616 to 619 ps against 624 to 628 ps extracted, 612 against 639 ps in the schematic at ss), for an INL of 1.5 to 3.2 LSB without mismatch. Probing each cell's node x showed that c7a, the first cell in the chain, added about 150 ps for its 32 units where every other coarse cell added 156 ps.

Cause: the first cell starts three inverters after the latch sets, the clear lets go one inverter after it, and the clear driver (1/2 um) drives the gates of all nine clear devices and, in the layout, a track along the whole chain. The clear was still partly on while the first cell's ramp began and took a share of its charge that depends on how fast x rises, so the first cell's code load counted for less.

Fix: the clear driver is 6/6 um, so the clear is down before in0 falls. With the 8 um clear devices of doc/failures/dtc-clear-ripple.md, bit 7 came back to 4.03 times bit 5 in the schematic at ss and ff, and the INL without mismatch to 0.64 and 0.65 LSB.
