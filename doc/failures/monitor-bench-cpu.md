# Monitor reading over its CPU budget

Seen: one reading (twelve comparisons) takes 61 to 102 s of CPU in the monitor row's runs at tt, with other designers' runs on the machine. The CI budget allows under 40 s a reading, and 15 to 20 s was the aim.

Cause: a comparison is a 43 ns transient of 800 MHz clocking in which every clock edge passes through the slicer, the crossbar and two steering pairs, and the integrators' charge is only right when the time step resolves those edges (trtol=2, doc/failures/monitor-timestep.md). That needs about 34 time points a nanosecond, about 1,500 a comparison, at about four Newton iterations each. The deck holds about 195 devices: the monitor's 146, the bias block's 16 and about 30 in the kit cells of the clock and of the logic's drivers. Device bypass saved about 10 %, but had to be turned off (doc/failures/monitor-operating-point-bypass.md), and a reading then took 77 s (make bist, with less beside it on the machine) to 151 s.

Tried: the logic in d_cosim over one 760 ns transient (380 s of CPU with a pulse clock and a finer step), dropping the XSPICE devices that force trtol=1 (by running each comparison as its own transient from the reset state, which also leaves out the reset cycles), a sine clock in place of a pulse source (about half the time points), trtol=7 (wrong readings), looser vntol and abstol (0.1 to 0.6 % moved).

Open: the reading still needs about 2 to 2.5 times its budget. What is left to try is fewer devices that see every clock edge and a shorter deck around them; the number of comparisons and their length are the logic's.
