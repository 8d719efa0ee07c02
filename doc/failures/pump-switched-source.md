# Switches below the cascodes gave a large net charge

Seen: steering the mirror drains with switches below separate vctrl and dump cascodes gave +9.1 fC a cycle at every vctrl (tt), and the source current at code 7 fell by 25%.

Cause: the source of an idle cascode drifts by a few hundred millivolts, and the vctrl cascode, idle for most of the cycle, drifts much further than the dump cascode, idle only during a pulse. The large source cascode (W = 60 um) turned that difference into several femtocoulombs. The single cascode also ran at 2.2 times the density of its bias replica at code 7, which took the mirror out of saturation.

Fix: the switches went back above per-segment cascodes, with the dump node held by the buffer.
