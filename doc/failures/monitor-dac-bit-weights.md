# Monitor reading stretched by the DAC's bit weights

Seen: the readings without mismatch spread away from 50 % by 3 to 5 % more than the duty did (a gain of 1.03 at tt and 1.055 at ss), and the gain stayed there when the comparisons were rerun at reltol=1e-4 (doc/failures/monitor-bench-tolerance.md). Operating points of the DAC with the nodes held 0.1 V below vdd measured each bit's current against 1 % of an integrator's source: 1.000 for the LSB, falling steadily to 0.974 for the MSB at tt and 0.968 at ss.

Cause: every bit steered its units through a 0.42/0.15 um switch, so the MSB's switch carried 32 times the LSB's current, and its units sat lower below dac_out. The units are 0.5/2 um in weak inversion, where a few tens of millivolts of drain voltage move the current by percent. The search at 45 % ends near codes 22 and 44, which lean on different bits, so the shortfall of the large bits reads as gain.

Fix: the switch and dump of bit b are 0.42 x 2^b um wide, so each unit of every bit sees the same drop, and the inverters of bits 4 and 5 are twice and four times the others to drive the wider dumps. The bits then measured 0.999 to 1.006 of 1 % of a source at tt, ss and ff.
