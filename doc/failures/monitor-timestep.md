# Monitor readings wrong at the default time-step tolerance

Seen: the same reading (tt, mismatch sample 1, 55 % clock) gave code 80 with trtol=2 and code 109, 61.25 %, with trtol=7. In single comparisons, the integrators' difference moved by 1 to 7 mV between the two settings, up to 0.6 % of duty.

Cause: the default tolerance lets the steps span the steering transitions, which last about 20 ps and happen twice a clock period in each integrator, so the share of the current that each node receives at every edge carries an error. The error follows the phases, not the integrators, so the swap does not cancel it.

Fix: the monitor deck runs with trtol=2 and reltol=1e-3. Against a run at a 2 ps maximum step and reltol=1e-4, two comparisons agreed within 0.06 % of duty, and trtol=1 agreed with trtol=2 within 0.3 mV. A pulse source with 100 ps edges put four breakpoints into every clock period and doubled the time points, so the bench's clock comes from a sine generator through kit inverters, and its duty is measured in a separate run at a 3 ps step.

The current monitor deck runs at the default trtol with chgtol=1e-15 instead (doc/failures/monitor-charge-tolerance.md).
