# PFD bench: first cycle lost at the slow and cold crossing

Seen: benches/pfd.py stopped at ss, 1.71 V and -40 °C with "an output pulse is missing outside hold". In the first cycle of its core run (fb 500 ps early) up was already high at the start of the cycle and never rose, and dn's pulse ended when ref arrived. Every later cycle was normal.

Cause: the bench starts from the DC operating point with hold low. At this crossing the operating point left both dynamic flip-flop output nodes (xpfd.qb_u and xpfd.qb_d) at half the supply, which is neither the reset state nor a stored edge, and up sat high from the first time point. At the other three crossings the operating point put both nodes at 1.18 V or above with up and dn low, and the first cycle was normal. The loop never meets this state, because hold keeps both flip-flops reset through start-up and the band search.

Fix: the bench should start the phase detector in its reset state, for example by an `.ic` of vdd on both qb nodes or a first cycle with hold high. benches/pfd.py is unchanged. A copy of it that adds `.ic v(xpfd.qb_u)=1.71 v(xpfd.qb_d)=1.71` ran through at the same crossing, and its figures are listed in doc/crossings.md under that name.
