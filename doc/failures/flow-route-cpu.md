# Flow: routing took 25 minutes of CPU

Seen: the first whole flow (cells placed at 40 % utilisation and a density of 0.55, no padding, two threads) met timing and routed clean, but took 1522 s of CPU and 14.6 minutes of wall time, against the 15 CPU-minutes that CI has for it. Global routing took 377 s and detailed routing 957 s, and all the other stages together 154 s.

Cause: pin access, which the flow runs once before global routing and again in the detailed router, took 318 s and 404 s of CPU, and the detailed router's first pass left 1157 violations, mostly met1 shorts and spacing, which four more passes cleared in 525 s. Congestion was low (33 % of met1), which points at cells packed side by side rather than at the wiring. Pin access alone on the same placement took 267 s on one thread, and 243 s with every cell above drive 4 swapped for its drive-4 version, so the large cells were not the cause. A sparser floorplan (30 % utilisation, density 0.40) made it worse: more tap cells, 277 s of pin access, and 1219 violations after the first pass and 355 after the third, where that run was stopped.

Fix: one free site on each side of every cell in global and detailed placement (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1). On one thread pin access then took 186 s and 175 s, the first pass left 940 violations and four passes cleared them in 258 s, and the whole flow took 844 s of CPU, routed with no violation and with 0.40 ns of setup slack in place of 0.58 ns.

The CPU time follows the machine's load. The run of the results in doc/flow.md, with six to seven other jobs on the eight cores, gave the same layout and figures in 1173 s. Two free sites on each side did not help: 1245 s in a run beside it at the same load, and 0.24 ns of setup slack.
