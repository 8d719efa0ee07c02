# Monitor's first comparison read while its mirror settled

Seen: in the first readings on the current DAC the integrators had not moved in the first comparison. With a 0.6 pF kick from en the gate line ng was, at tt, 0.542 V 20 ns after en rose and 0.577 V after 40 ns, against 0.592 V in steady state, and the row's first comparisons carried 30 to 65 % of the signal of the later ones. In one ff sample the latch's offset of about 6 mV then kept the MSB at a 45 % clock, and the reading came out 2.5 % high.

Cause: ng carries the gates of about 460 units of 0.5/2 um (the diode, both sources, the DAC, its 32 units always on and the 64 fixed units). The diode settles it with a time constant of its capacitance over the diode's transconductance, about 14 ns at 10 uA, and in weak inversion a line 16 mV short of its working point leaves the sources about 36 % short of their current. The logic started the first window one reference cycle after en.

Tried: a 1.6 pF kick. The inv_1 that drives en in the bench took about 15 ns to charge it, and ng overshot its working point by 70 mV at tt, 20 ns after en.

Fix: the 0.6 pF kick, and the logic holds start high for three reference cycles (MON_SETTLE_CYCLES = 3) before the first window. The first comparison's node difference then matched the later comparisons' (-19.3 mV at ff and -19.6 mV at tt for a 45 % clock at mid-scale).
