# Loop: the sense flip-flop misreads large early errors at ff

In the step run at ff the sense flip-flop's sign read late at 24 of the 55 comparisons, every one with fb more than about 620 ps early. The frequency step drives the error to -1180 ps, and the sign stayed wrong from the comparison at -702 ps until the error had come back to -576 ps. The phase detector and the pump corrected the right way at every comparison.

The sense flip-flop samples the level of fb with the trim-delayed reference, and fb is a short pulse. The DTC ends it with its own latch reset, three inverters after fb, so fb is high for 0.72 ns at ff and 1.41 ns at tt. An fb edge that comes earlier than the pulse width before the sampling edge has fallen again when the latch decides. At tt the window reaches about -1.3 ns, just past the -1.2 ns peak of the step, and the sign was right at every comparison there and at ss.

In lock the errors are tens of picoseconds and the sign is right. During a step or an acquisition the LMS and the offset loop take wrong signs for as long as the error lies beyond the window. Either fb must stay high longer than the largest error the loop meets at every corner, or the sense path must capture the edge of fb instead of its level. The loop bench's sign check is unchanged.

Fix: the DTC's latch reset is slower in the direction that resets the latch. The second inverter after fb has a 0.42/2 um pull-up and the third a 0.42/2.5 um pull-down, so fb now stays high for 2.18 ns at ff, 3.50 ns at tt and 6.62 to 7.21 ns at ss (4.78 ns at ff, 1.71 V, 125 °C). The other two devices of those inverters stay short, so the reset lets go soon after fb falls. The DTC's delays, INL and gain code are unchanged (doc/dtc.md). At ss the pulse is longer than the 6 ns aimed at, for a reason outside the reset path (doc/failures/dtc-clear-ripple.md).

Confirmed: the loop bench was run again at tt, ss and ff with the resized reset path (`signoff sim signoff/venfracsynth.toml loop --corner C`, the runs of the results in doc/loop.md). fb stayed high for 3.53 to 3.59 ns at tt, 6.63 to 7.21 ns at ss and 2.19 to 2.21 ns at ff on every edge of the step run. The sense sign was right at every judged comparison (54, 49 and 48), among them 25 at ff with fb more than 620 ps early and down to -1162 ps, and `locked` read 1 at every corner.
