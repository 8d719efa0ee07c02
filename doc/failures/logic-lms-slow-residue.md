# LMS diverging when the residue pattern is slow

Seen: with F = 1/128 (15 + 512/65536, 750.4 MHz) the gain ran away from the right code in the cocotb bench. From -10 % and -60 ps it ended at -15.3 % after 30000 cycles with a phase error spread of 239 ps (lms_1_128_gain_low_offset_low). Runs of the same case from other starts, with the committed tt parameters and 30000 cycles after lock, gave:

| frac | Start | Gain error at the end (mean of the last 2048 edges) | Phase error spread (ps) |
|---|---|---|---|
| 256 | +10 %, +60 ps | +106 % | 1662 |
| 256 | -10 %, -60 ps | -26.6 % | 419 |
| 512 | +10 %, +60 ps | +24.2 % | 378 |
| 65024 | -10 %, -60 ps | +30.1 % | 446 |
| 768 | -10 %, -60 ps | -0.04 %, within 0.5 % from 25782 edges | 6 |
| 1024 | +10 %, +60 ps | -0.02 %, within 0.5 % from 15584 edges | 6 |

The model's replica with the plant (venfracsynth.model.lms_run, 60000 cycles) gave the same picture, and at ss F = 3/256 from +10 % and +60 ps also stalled at +0.84 %. F = 0.30, 0.5 and 0.98 converged within 15000 edges.

Cause: the residue ramps by one or two codes an edge and wraps every 128 to 256 edges, a pattern at 195 to 391 kHz, far inside the 2 MHz loop. The loop follows the uncancelled ramp with almost no phase error, so only the few edges after each wrap carry the sign of the gain error. The high-pass with a = 3/4 settles at four times the ramp's step along the ramp (h = 8 at F = 1/128) and falls to -248 at the wrap. The offset loop nulls the mean of the signs over all edges, so it moves the decision point to balance the wrap bursts against the ramp. The ramp's edges then carry the offset loop's dither with a sign of h that is nearly always the same, and their products outweigh the few edges that carry the gain error.

Fix: the LMS updates only where |h| exceeds 24. A residue ramp of 6 codes an edge or less (F within 6/256 of 0 or 1) settles h at 24 or less, so there only the edges just after each wrap update the gain. Faster patterns, which the loop does not follow, keep their ramp edges as before. The rule is the same in rtl/fb_domain.sv (LMS_THRESHOLD) and in venfracsynth.model.FbLogic, which a unit test holds bit for bit.

Each rule was run in the model's replica with the plant (venfracsynth.model.FbLogic closed by venfracsynth.model.run_loop) at the tt, ss and ff parameter files, 60000 cycles from +10 % and -10 % gain with +60 and -60 ps of sense offset (four starts). The grid holds 38 fractions: 1/256, 3/512, 1/128, 3/256, 1/64, 0.02, 3/128, 1/32, 0.04, 0.05, 0.06, 0.08, 0.1, 0.15, 0.2, 0.25, 0.25 + 1/256, 0.3, 1/3, 1/3 + 1/256, 0.4, 0.5, 0.5 + 1/256, 0.6, 2/3, 0.7, 0.75, 0.8, 0.9, 0.92, 0.95, 1 - 1/32, 0.98, 1 - 1/64, 1 - 3/256, 0.99, 1 - 1/128 and 1 - 1/256. A run passes when the gain error averaged over 1024 cycles enters 0.5 % for good and the decision point ends within 3 ps of the pump's zero. Attempts 1 to 3 used the files measured on the ring before its bias was redrawn. Attempt 4 used the files measured on the present ring (tests/cases/params_tt.json, params_ss.json and params_ff.json as committed with this rule), 152 runs a corner, one process a corner, 16 to 18 minutes of CPU each.

| Attempt | Rule | Result |
|---|---|---|
| 1 | update where \|h\| > 32 | every run at tt (152) and ss (152) passes, the slowest after 34987 and 43261 cycles at 1 - 1/256. At ff, 1 - 1/32 from -60 ps rests at -0.51 % (2 of 152 runs). Its ramp settles h at -29, inside the threshold, while the 1.9 MHz ff loop follows that 1.56 MHz pattern only in part, so edges that carried the gain error were dropped. |
| 2 | \|h\| > 48 and \|h\| > 64, ff, 1 - 1/32 only | 48 rests at the same -0.51 %. 64 passes (+0.20 %), but fewer edges remain after each wrap, and at tt F = 1/256 from -10 % and -60 ps is still at -4.1 % after 30000 cycles. |
| 3 | \|h\| > 16 | every run at ss and ff passes (largest error 0.48 % and 0.41 %), and 151 of 152 at tt. F = 0.25 from -10 % and +60 ps rests at -0.58 %. Its 4-edge pattern has h = 100, -117, -23, 47, all above 16, so this is the rule before the fix, which gives exactly the same -0.58 %. The noiseless sign-LMS has a dead band there that the -23 edge decides. |
| 4 | \|h\| > 24 | every run at tt, ss and ff passes (152 each). The largest final errors are 0.25 % (F = 0.5 + 1/256), 0.41 % (F = 0.5) and 0.41 % (F = 0.75), and the decision point ends within 1.75, 1.90 and 1.09 ps of the pump's zero. The slowest runs start at F = 1 - 1/256 from -10 % and -60 ps and converge after 32940, 38967 and 34475 cycles. F = 1 - 1/32 at ff, which failed with 32, converges, because its ramp's h of -29 now lies above the threshold. This rule is kept. |

Not tried: an offset loop that counts only the edges where |h| is small, because at F = 0.5 every edge has |h| = 73 and the offset loop would never step there; and a high-pass corner that follows F, because the threshold was enough. Holding the LMS on slow patterns, as on integer channels, was rejected after a model run at F = 1/256 (750.2 MHz, tt, on the present ring's parameters): with the LMS held a gain error of 1 % leaves a spur of -36.5 dBc at 195 kHz and 5 % leaves -24.9 dBc, because the output follows the uncancelled sawtooth, while the LMS brings it to -46.5 dBc from a start 10 % high.

The cost is a slower pull-in near integer channels, where only the wrap edges update. At 400.5 MHz (F = 0.01) from the 799 MHz preset gain, 46 % low, the gain converges after 88368 cycles at tt in the model bench's run, against 28550 with the rule before the fix (both on the present ring's tt parameters). cal_fail counts updates, so near an integer channel it also comes later in edges.
