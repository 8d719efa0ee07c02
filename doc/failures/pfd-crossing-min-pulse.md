# PFD: minimum pulse under 150 ps with ff devices and high R and C

Seen: the pfd development bench at ff, 1.89 V, -40 °C with high R and C gave a minimum up or dn pulse of 147.0 to 148.4 ps over its offsets, under the 150 ps floor of the phase detector's 150 to 300 ps design window. At the ff corner (low R and C) it was 154.7 to 156.1 ps. The pfd_pump bench at the same crossing measured a reset pulse of 155.1 ps into the pump's own inputs, a static phase error of 8.2 ps at most and 17.1 uA of Icp at code 0.

Cause: the only change from the ff corner is the high corner of R and C, which moved the minimum pulse from 155 to 147 ps. The reset path is made of gates alone, so the shift comes through the capacitors on the outputs (the bench loads each output with a MIM capacitor for its wire). No run has isolated it.

Fix: none. The floor keeps the pump clear of a dead zone, and at this crossing the pump bench shows none (gain of up minus dn against offset 1.0028 in the pfd bench, static error 8.2 ps in the pump bench). The miss is listed in doc/crossings.md.
