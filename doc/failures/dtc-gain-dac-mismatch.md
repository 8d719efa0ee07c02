# DTC gain DAC stepped too far at its carries under mismatch

Seen: with DAC units of 0.42/3 um, the one-code steps of the full scale around the carries into bits 6 to 8 ranged from -0.85 % to +1.37 % of the gain over 8 mismatch samples at tt, and from -0.63 % to +1.10 % at ss. Four samples at tt and three at ss stepped more than the 1 % allowed, all at the carries into bit 7 (127 to 128, 383 to 384) or bit 8 (255 to 256).

Cause: at a carry the DAC swaps a group of 2^b units for the 2^b - 1 units of the lower groups, so the step carries the threshold mismatch of about 2^(b+1) units against a nominal step of one unit. The units run in weak inversion, where 1 mV of threshold offset moves their current by about 3 %, and the kit's mismatch terms give a 0.42 um wide device a large offset for its area (about 4.9 mV for one unit, by the model's formula).

Fix: every DAC unit, fixed or switched, is 6.72/3 um, sixteen times the area, which brings the offset of one unit to about 0.8 mV by the same formula. The length stays at 3 um against the drain-voltage error, and all units keep one size so the ratio is unchanged. Over the same samples the steps then lie between +0.08 % and +0.73 % at tt and between +0.14 % and +0.62 % at ss.

