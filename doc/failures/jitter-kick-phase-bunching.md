# Jitter: kicks bunched at eight phases, oscillator gain check failed

Seen: the model bench at tt on the redrawn ring stopped in its jitter stage with "the impulse sensitivity predicts -6.84 times the measured oscillator gain". A run of `python3 -m venfracsynth.jitter` on the same cells an hour before had passed at 1.02 times.

Cause: the kicks were placed with the preset's period, and the preset is only held within 0.1 % of 799 MHz. In the failing run the kick deck rang about 0.05 % away from it, so over each 12-cycle slot the phase of the next kick moved by 0.375 of a cycle instead of the golden ratio's 0.382. The 20 single kicks of each node then fell at eight phases, two or three within 0.03 rad of each other with different sensitivities, and the periodic cubic spline through them swung to five times the largest measured value between the bunches. The oscillator gain from the spline came out with the wrong sign, and the ring noise from it would have been wrong too. The runs on the ring before had the same exposure and passed.

Fix: `isf_run` first runs the kick deck without kicks at the same time step, takes its period over an even number of clk_out periods after the warm-up, and places the kicks by that period. On the committed ring at tt the kick phases are then spread by the golden ratio, the spline follows them without overshoot, and the impulse sensitivity predicts 1.10 times the measured gain. The first run adds about a tenth of the kick run's CPU.
