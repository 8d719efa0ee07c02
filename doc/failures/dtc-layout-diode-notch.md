# DTC layout: notch beside the mirror diode's gate pad

Seen: with the mirror diode Mdio lengthened from 0.15 to 0.3 um, Magic and KLayout each reported met1 spacing under 0.14 um at the diode (Magic six places, KLayout one).

Cause: the diode's drain strap is joined to its gate pad on met1. At 0.15 um the strap and the pad overlapped. At 0.3 um the strap moved 0.075 um out and left a gap of 0.035 um beside the foot of the pad, below the join, which counts as a spacing on one net.

Fix: the join is filled down to the foot of the pad, and the strap offsets follow the diode's length instead of the 0.15 um finger's constant.
