# Monitor gain off by a third from slow steering edges

Seen: with the crossbar's output driving the integrating switch directly and an inverter driving the dump switch, the reading's error grew with the distance from 50 %: +1.1 % at 47 % and +5.5 % at 59 % at tt, a gain of 1.35.

Cause: the phase leaving the crossbar's transmission gates rose in about 450 ps. The integrating switch conducts only once its gate is well above the tail, so each integrator lost about 200 ps of current every cycle, the same on both sides. With a capacitor-ratio DAC, charge common to both nodes does not cancel: it is divided by unequal capacitances, and a common share e of the charge per cycle scales the reading by 1/(1 + 2e).

Fix: two inverters in each integrator give the integrating and dump switches sharp complementary gates, and the gates in the clock path have strong pull-ups. The common share left is about +5 % (gain 0.91 at tt, 0.93 at ss, 0.89 at ff in the front-end deck), and the fixed capacitors were sized from readings without mismatch at 45, 50 and 55 %, to 74 units, so that a DAC unit is about 1/219 of the node capacitance and one code, stretched by 1 + 2e, is 0.5 %.

This note belongs to the capacitor-DAC monitor, whose leaves the current design replaced.
