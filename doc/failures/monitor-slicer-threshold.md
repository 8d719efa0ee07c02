# Monitor reading moved with the corner by the slicer's threshold

Seen: with a balanced first inverter on clk (p/n 3.3:1) and the phases split after it, the swapped reading of a 52.7 % clock was 0.9 % low at tt, 2.5 % low at ss and 0.2 % low at ff. The error of each stage, taken from the duty of every node of the clock path, showed that the first stage alone moved by 1 % between tt and ss, while the later stages moved little.

Cause: a CMOS gate's switching point stays near 0.81 to 0.91 V at all three corners, while vdd/2, where the bench measures the duty, moves from 0.855 V at ss to 0.945 V at ff. With clock edges of 144 ps (rise) and 80 ps (fall) at tt, 45 mV of offset is 6 to 11 ps of high time, 0.5 to 0.9 % at 800 MHz. The swap cannot cancel it, because it lies ahead of the crossbar. Any split of one clock into two phases of opposite polarity leaves one inversion unpaired, so a stage that slices clk always counts in full.

Tried: a differential pair against a resistive vdd/2, alone and behind a resistive mix of clk. The side that clk drives pulls the common source with it, so the two outputs swing unequally, the tail left saturation in one state, and the mix's RC delayed the rising and falling edges by different amounts. None reached a usable symmetry in the time given to it.

Fix: the first inverter has a weak pull-up (1.5/1.5 um), the complement is an equal copy of it, and both phases leave through equal NOR gates. At that ratio the first stage's error stays within 0.1 % over the three corners but sits at +2 % (front-end deck, 53 % clock). Nine DAC units that move with swap (on A while swap is low, on B while it is high) shift the two searches' thresholds apart by about 4 % and take the +2 % out. The trim is a capacitor ratio, so it holds over the corners, but it holds only for clock edges like the bench's (doc/monitor.md, Limits).

This note belongs to the capacitor-DAC monitor, whose leaves the current design replaced.
