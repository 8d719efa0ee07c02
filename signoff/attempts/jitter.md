# jitter: gate area in the ring bias

The row holds the integrated jitter at 799 MHz and tt within 15 ps, and the stretch row within 12 ps. Before these attempts the model bench gave 11.78 ps, 10.59 ps of it from the ring bias, whose diodes and mirrors set the starving current of all six halves at once (doc/jitter.md).

The attempts were estimated with `python3 -m venfracsynth.jitter tests/cases/params_tt.json`, with the signoff variables set to the tt header that tools/crossings.py writes and to scratch copies of the leaf netlists of build/xschem, one thread. This run integrates with the module's closed-form tt loop, not the model bench's sampled loop, so its totals lie 0.1 to 0.3 ps above the bench's. The first three runs placed the kicks by the preset's period, as the estimate did before doc/failures/jitter-kick-phase-bunching.md.

| Design | Change in ring_bias | Total (ps) | ring_bias | ring_white | ring_flicker | Result |
|---|---|---|---|---|---|---|
| ring before | | 11.91 | 10.72 | 3.76 | 3.27 | as committed before |
| range design | stage and band plan of signoff/attempts/range_high.md, attempt 14 | 11.96 | 10.82 | 3.83 | 3.05 | the range work alone leaves the noise where it was |
| attempt 1 | four times the gate area by length at the same currents: vn diode 44.2/2 um, vp copy 29/2 um, vp diode 28.6/0.6 um, reference diode and control legs at L = 1 um | not estimated | | | | the preset stopped with periods spread by 1.39 % in band 8, because the bias followed vctrl too slowly (doc/failures/ring-bias-length-settling.md) |
| attempt 2 | every device and resistor four times wider at the same current density | 7.87 | 5.64 | 4.32 | 3.06 | kept |
| attempt 2, kicks by the deck's period | the committed cells | 7.58 | 5.50 | 3.96 | 3.07 | |
| ring before, kicks by the deck's period | | 11.78 | 10.65 | 3.64 | 3.19 | the same estimate on the old cells, for comparison |

Within ring_bias of the range design the vn diode gave 6.6 ps, the vp diode 4.6 ps, the vp copy 4.3 ps, the reference diode 3.8 ps and the control copy 2.0 ps. Attempt 2 halves the flicker voltage of each of them and costs 0.9 mA of bias current at the 800 MHz setting at tt. The model bench's run on the committed ring is in doc/ring.md.
