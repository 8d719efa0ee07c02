# Logic: the gain's move at a channel change missed setup at the slow corner

Seen: the first RTL of the move computed the log of the new channel, subtracted it from the registered log of the channel before and added the difference to the LMS weight in one fb period. `make logic` passed every case of the bench (27 of 27), and the flow that followed (`python3 benches/flow.py` within it) reported a setup slack of -2.26 ns at the slow corner (sky130_fd_sc_hd ss, 100 °C, 1.60 V), with no routing or antenna violations. The worst path ran from channel_crossing.destination_data[17] (frac) through the log table, the 8 by 9 bit product, two adders and the saturation into loop_logic.weight[15], 21.8 ns of data path against a 20 ns period.

Cause: the log of the channel was taken from the channel input itself on the edge of the move, so the table, the product and the move sat in series in one period. Before the change the fb domain's worst path was the half-period sign path, at +0.40 ns.

Fix: the log of the channel is registered on every fb edge (log_channel, and log_previous one edge later), the arrival strobe is registered as retune, and the weight moves on the edge after the arrival. The table of steps between the integer logs is held as constants, so no subtraction precedes the product. The model's replica (venfracsynth.model.FbLogic) moves on the same edge, and the replica test holds it bit for bit. The flow then gave +0.559 ns of setup slack at the slow corner, on the sign path to trim, and +0.076 ns of hold at the fast corner, with no violations (doc/flow.md, Results). The delay costs nothing, because the LMS is off from the write until lock, about a thousand edges later.
