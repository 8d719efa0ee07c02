# DTC layout: wide clear driver against the wide-metal spacing

Seen: with the clear driver widened from 6/6 to 10/10 um for the extra gates of the cut switches (doc/failures/dtc-cut-switch-drive.md), Magic reported 79 met1.3b and 10 met1.3a errors and KLayout 5 m1.3ab errors at the driver in the start part. Drawn as two 5 um halves side by side, it still gave 60, 7 and 5.

Cause: the start part joins each source strap to its rail with a met1 rectangle as wide as the device, so a device wider than about 3 um makes a met1 region over 3 um in both directions. The wide-metal rule then asks 0.28 um to any other met1, and the next column's gate riser sits 0.19 um away.

Fix: the driver stayed at 6/6 um, which passes. A wider one would need its rail joins narrowed or its neighbour's riser moved.
