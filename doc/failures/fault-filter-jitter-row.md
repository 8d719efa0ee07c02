# Planted filter slip no longer caught by the jitter row

Seen: with the quieter ring, the model bench at tt in a copy of the project with tests/faults/filter_c1_units.patch applied (`signoff sim signoff/venfracsynth.toml model --corner tt`) gave a jitter estimate of 11.20 ps, under both the 15 ps row and the 12 ps stretch row that the fault named. The same run gave a phase margin of 12.3° and a bandwidth of 3.01 to 3.16 MHz.

Cause: the slip moves the loop zero to 3.2 MHz and peaks the loop, which amplifies the noise near the loop's bandwidth. On the ring before, the bias's 10.6 ps took the total over 15 ps. The ring's bias now gives half of it, so the peaked total stays under the row.

Fix: the fault names the phase_margin row, which the slip misses by 38°. That row has no corner list, so the fault reruns the model bench at tt, ss and ff, about 11 CPU-minutes more than the jitter row's run at tt alone.
