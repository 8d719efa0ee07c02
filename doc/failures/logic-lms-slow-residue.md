# LMS diverging when the residue pattern is slow

Seen: with F = 1/128 (15 + 512/65536, 750.4 MHz) the gain runs away from the right code in the cocotb bench. From -10 % and -60 ps it ends at -15.3 % after 30000 cycles with a phase error spread of 239 ps (lms_1_128_gain_low_offset_low in the bench run of doc/logic.md). Runs of the same case from other starts, with the committed tt parameters and 30000 cycles after lock, gave:

| frac | Start | Gain error at the end (mean of the last 2048 edges) | Phase error spread (ps) |
|---|---|---|---|
| 256 | +10 %, +60 ps | +106 % | 1662 |
| 256 | -10 %, -60 ps | -26.6 % | 419 |
| 512 | +10 %, +60 ps | +24.2 % | 378 |
| 65024 | -10 %, -60 ps | +30.1 % | 446 |
| 768 | -10 %, -60 ps | -0.04 %, within 0.5 % from 25782 edges | 6 |
| 1024 | +10 %, +60 ps | -0.02 %, within 0.5 % from 15584 edges | 6 |

F = 0.30, 0.5 and 0.98 converge within 15000 edges.

Cause: the residue ramps by one code every edge or two and wraps every 128 to 256 edges, a pattern at 195 to 391 kHz, far inside the 2 MHz loop. The loop follows the uncancelled ramp with almost no phase error, so only the few edges after each wrap carry the sign of the gain error. The high-pass with a = 3/4 turns the wrap into a short burst of negative h, while h stays small and positive along the ramp. The offset loop nulls the mean of the signs over all edges, so it moves the decision point to balance the wrap bursts against the ramp, and the product that the LMS sums then no longer follows the gain error.

Fix: none in the logic, because the rule is shared bit for bit with the model (venfracsynth.model.FbLogic) and belongs to the architecture. Possible fixes are a high-pass corner that follows F, holding the LMS while the residue period exceeds a limit (as on integer channels), or updating only on the edges after a wrap. The case stays in the bench as a failure until one of them is chosen.
