# PFD bench: first cycle lost at the slow and cold crossing

Seen: benches/pfd.py stopped at ss, 1.71 V and -40 °C with "an output pulse is missing outside hold". In the first cycle of its core run (fb 500 ps early) up was already high at the start of the cycle and never rose, and dn's pulse ended when ref arrived. Every later cycle was normal.

Cause: the bench started from the DC operating point with hold low. At this crossing the operating point left both dynamic flip-flop output nodes (xpfd.qb_u and xpfd.qb_d) at half the supply, which is neither the reset state nor a stored edge, and up sat high from the first time point. At the other three crossings the operating point put both nodes at 1.18 V or above with up and dn low, and the first cycle was normal. The loop never meets this state, because hold keeps both flip-flops reset through start-up and the band search.

Fix: every run of the bench now starts with hold high at the operating point, as the pfd_pump bench does, and hold falls 2.5 ns before the first cycle. The bench then ran through at this crossing without an `.ic`, with a minimum pulse of 261.3 to 265.2 ps, and a copy of it with `.ic v(xpfd.qb_u)=1.71 v(xpfd.qb_d)=1.71` is no longer needed. tests/test_pfd.py holds the start: hold high from the first time point and released before the first ref edge. The new start moved the time steps of the later runs, which exposed the search's sensitivity to the solver's tolerance (failure note "PFD bench: search decisions out of order at reltol 1e-4").
