# Jitter estimate: DTC edges run started with the start latch half set

Seen: after the pump's reference was added to the bias cell, the model bench at tt stopped in the jitter estimate with "no rise crossing after 2.08e-09 s". In the edges run the DTC's first cell crossed its trip level (0.773 V) at 2.076 ns, 6 ps before div reached mid-rail, and fb rose at 5.20 ns. The same deck with the former bias netlist put the first cell at 2.924 ns and fb at 6.032 ns.

Cause: with div and fb low the DTC's start latch has three operating points, and the edges deck (benches/noise_edges.sp) took the operating point without a guess. The added devices of the bias moved gmin stepping onto the middle solution, so the chain started before div rose. The DTC's own decks already lead the latch to its reset state (failure note "DTC start latch halfway at the operating point, still felt after the first period").

Fix: the edges deck takes the operating point with the same `.nodeset v(xdtc.q)=0 v(xdtc.qb)={vdd}`. With it both bias netlists give the first cell at 2.924 ns and fb at 6.032 ns, the figures of the former bias without the nodeset.
