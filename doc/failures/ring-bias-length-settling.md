# Ring: longer bias devices too slow for the oscillator bench

Seen: with four times the gate area in the ring bias by length (vn diode 44.2/2 um, vp copy 29/2 um, vp diode 28.6/0.6 um, reference diode and control legs at L = 1 um, currents unchanged), the oscillator bench's readings 4 ns after a vctrl step spread by 1.06 to 2.69 % at tt, ss and ff with 1.71 V and 125 °C, in bands 0 and 15, and every run was rejected.

Cause: the gate capacitance of the reference node vq rose about threefold while its diode still carried only the control current and 10 uA, and the vn and vp nodes gained the diodes' area at the same conductance, so the bias took several nanoseconds to follow vctrl.

Fix: the area was added by width at the same current density instead. Every device and resistor of the bias is four times wider (or four in parallel), so vn, vp and the tuning curves are unchanged, the conductances rise with the capacitances and the bias follows vctrl faster than before. The flicker voltage of each diode halves. The cost is the bias current: at the 800 MHz setting at tt the vn diode carries 696 uA and the vp diode 441 uA, and the ring and combiner take 4.15 mW against 2.44 mW before.
