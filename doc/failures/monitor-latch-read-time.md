# Monitor bench read the latch before it had decided

Seen: a reading at tt, 55 %, stopped with cmp at 1.35 V, neither level, 1.5 ns after start rose.

Cause: one comparison left the integrators within a fraction of a millivolt of the latch's trip point, and the latch and its output latch took longer than the bench allowed. The logic samples cmp a whole reference cycle (20 ns) after start rises, so the circuit was right and the bench too quick.

Fix: the bench reads cmp 3 ns after start rises, and still stops with an error if cmp is between 10 and 90 % of vdd then.
