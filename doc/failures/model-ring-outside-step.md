# Model: ring beyond the window not steady at the run's time step

Seen: `python3 -m venfracsynth.params --limits tests/cases/params_tt.json` stopped on the redrawn ring with "band 0 at 0.1 V: clk_out not steady, periods spread by 1.13 %", after both the osc bench's 4 ns and the longer 20 ns of settling. The ring ran at about 262 MHz, and its periods scattered between 3.80 and 3.83 ns from one cycle to the next without any trend.

Cause: `osc.plan_between`, which plans a run between two expected frequencies, sets the step from the higher one alone and has no cap, so the slowest band ran at a 64 ps step. The osc bench's own plan holds every band to osc.MAX_STEP_S (25 ps), because trap's crossing scatter at coarser steps reaches 1 % of a band-0 period. The scatter, not the ring, failed the steadiness check.

Fix: a run of ring_outside that fails at the plan's step and at the longer settling time is run a third time with the step capped at osc.MAX_STEP_S. Runs that passed before keep their figures, and only the slow bands that need it pay for the finer step.
