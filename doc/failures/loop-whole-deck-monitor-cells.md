# Loop: whole deck without the monitor's cells

Seen: after the duty-cycle monitor joined the top level, the loop bench stopped at every corner on the step run's operating point with "unknown subckt: xdut.xmonitor ... monitor" (sign-off run of signoff/venfracsynth.toml, loop bench at ss, build/signoff/venfracsynth/spec/loop/ss/step/operating_point/loop_operating_point.log). The settling run and the model bench, which do not load the top level, ran to their ends, and so did the power bench, which already listed the monitor's cells.

Cause: the top level (spice/venfracsynth.spice) instantiates the monitor, while the loop and loop_whole benches in signoff/venfracsynth.toml listed only the loop's cells, and the loop bench's whole deck did not load spice/monitor.spice. The monitor's bench and the power bench were the only runs of the merged top level before the sign-off run.

Fix: both benches list the monitor's leaf cells, and the whole deck loads spice/monitor.spice ahead of the top level, as the power deck does. The monitor stays off in the loop runs (en tied low in the top level).
