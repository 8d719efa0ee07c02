# Model: step response faster than the transistors

On a first ten-cycle step run of the loop bench at tt (15.98 to 15.82), the model's output fell faster than the transistors' after the step, and the largest difference reached 18 % of the step, close to the specification's 20 %. The model then gave the pump one slope, 53.3 uA, taken between -40 and +40 ps. A pump run at tt with offsets out to 800 ps showed that the net charge is steeper near zero than further out: 53.3 uA within 40 ps, 50.9 uA over 100 ps and 48.0 uA over 800 ps. The step run drives the phase error to 1.1 ns, so the model's pump was about 10 % too strong there.

The pump run now measures the charge at nine offsets from -800 to +800 ps, and the plant follows that curve, with the straight line of Icp within 40 ps of zero. On the same step run the largest difference fell to 11.7 % of the step. The loop figures still use the small-signal Icp, which is the slope that the locked loop sees.
