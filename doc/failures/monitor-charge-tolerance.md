# Monitor decisions scattered by the transient's charge tolerance

Seen: at tt, from the reset state, DAC codes 34, 35 and 36 (swap high, two reference cycles) gave node differences of -5.4, -1.5 and -12.4 mV at the latch's firing, where one code is about 4 mV. A run at trtol=1 and reltol=1e-4 gave -5.9 and -9.9 mV for 34 and 35. trtol=1, trtol=2 or trtol=3 at reltol=1e-3 still strayed by 1 to 4 mV.

Cause: the step control holds the charge error of each step within chgtol, 10 fC by default, which is more than two DAC codes on a 1 pF node. The integrators switch their current at every clock edge, so those errors add up over a window and do not cancel between the nodes.

Fix: the deck runs with chgtol=1e-15. At ss, codes 18, 19 and 20 then agreed with the tight run within 0.4 to 0.7 mV, about a third of a code at one reference cycle. reltol=1e-4 would have cost three times the CPU of a reading.
