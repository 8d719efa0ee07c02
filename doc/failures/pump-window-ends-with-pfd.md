# Static phase error at the window ends with the real phase detector

Seen: with the pfd cell in place of the stand-in and eight mismatch samples per corner (signoff sim, schematic), the static phase error reached +143 ps at the top of the window at tt, +87.5 ps at ss and +253.6 ps at ff, against the 60 ps row. The net charge at zero offset at code 0 reached 3.8 fC a cycle at 0.5 V (tt), well above the 1 fC target, and it moved from sample to sample by more than 2 fC. At the top of the window the charge slope against offset fell to 9 to 20 uA for a 25 uA pump, and the charge of successive cycles drifted by up to 0.33 fC.

Cause: found by driving the pump alone from kit inverters with up only, dn only and both, at widths of 150, 250 and 350 ps, and probing the steering gates, the switch currents, sn, sp and dump across each pulse (tt, no mismatch). Three effects add up.

1. The local timing circuit was slow. Its minimum inverters gave edges of about 60 ps on the gates, so the vctrl gate opened only 170 ps after dn rose, and both gates of a side conducted for about 80 ps at each edge. The straight-line fit of charge against width put the dead time of the sink at 125 ps at 0.5 V, 89 ps at mid-window and -37 ps at the top, against 44, 45 and 34 ps for the source, so the two sides did not match.
2. While both gates of a side conduct, the dump node and vctrl are tied through two switches in series. The dump buffer sat 6.2 mV above vctrl at 0.5 V and 9.0 mV below it at vdd - 0.5 V, so a few microamperes flowed between the two nodes during every overlap. Both sides push charge the same way, positive at the bottom of the window and negative at the top, which is the pattern of the failing runs.
3. Outside the overlap, sn and sp sit at the dump voltage between pulses and at vctrl during a pulse, so every pulse moves the charge of their capacitance (about 100 to 130 fF together, mostly the source cascodes) times the buffer offset into vctrl. With the steering fixed and the old buffer kept, the net charge at zero offset was still +0.81 fC at 0.5 V, -0.11 fC at mid-window and -0.92 fC at the top, in line with that product. The offset of the old buffer came from the unequal drain voltages of its input and load devices and moved by 15 mV across the window.

The mismatch part of the old spread was the same mechanism: the overlap share depended on the thresholds of the minimum-size timing devices and of the switches, and the old buffer had a random offset of a few millivolts on small input pairs.

Attempts:

| Attempt | Change | Figure |
|---|---|---|
| 1 | Local timing circuit (inverter chain and NAND), old buffer | 143 ps at tt, 87.5 ps at ss, 253.6 ps at ff (signoff sim, 8 samples) |
| 2 | One inverter on each PFD output drives the gates directly, 4 um switches, old buffer | +0.81, -0.11, -0.92 fC at 0.5 V, mid, top (tt, no mismatch, inverter drive) |
| 3 | Attempt 2 with a folded-cascode buffer, 10 uA tails, top mirror of eight 12/2 um units | 0.03 fC at 0.5 V, but 1.5 to 2 fC of drift between cycles after a single-side pulse (tt, no mismatch) |
| 4 | Attempt 3 with 20 uA tails, 30 uA folds and a 30/0.5 um top mirror | 33.0 ps at tt, 40.3 ps at ss, 27.1 ps at ff (signoff sim, 8 samples), row met |

Two variants of attempt 4 were set aside after a DC check over the eight tt samples: cascodes of L = 0.25 um (half the node capacitance) moved the buffer offset at the top of the window to -7.9 mV without mismatch, and input pairs of L = 4 um widened the spread of the offset instead of narrowing it, because the folding devices then dominate.

Fix: attempt 4. The switches are driven by one inverter each straight from the phase detector's complementary outputs, so the gates of a side change together in about 15 ps and the switch that closes last sets each edge of the pulse, the same on both sides. The dump buffer is a folded cascode with complementary inputs, which holds dump within 1 mV of vctrl across the window without mismatch.
