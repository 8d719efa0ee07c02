# Ring: logic bench's band-edge case at ss on the new band table

Seen: with the bands and ring_outside of tests/cases/params_tt.json, params_ss.json and params_ff.json measured again on the ring with lvt switches (bands from the model bench's runs at each corner, ring_outside by `params.ring_outside` with those runs' headers and cells, every other section as before), `python3 benches/logic.py` failed 1 of its 26 cases. band_edges_ss settled at 448.9701 MHz against 448.9655 MHz, 1.02e-5 away against the case's 1e-5. The other 25 cases passed, among them the cold starts at tt, ss and ff, which tried bands [8, 12, 10, 11, 12], [8, 12, 14, 15, 14, 15] and [8, 12, 10, 9, 8, 9] and locked in bands 12, 15 and 9, and band_edges_ff.

Cause: the case takes its targets 20 % of a band step inside two adjacent bands at the preset voltage, so the target moves with the band table. At ss it now falls at N = 8.979, whose residue pattern repeats every 48 reference cycles. The case runs without a DTC gain for the channel, so the uncancelled pattern moves the output's phase, and its check of the mean frequency over the last 1024 division cycles, which is not a whole number of patterns, reads the part of a pattern that is left over.

Fix: none in the ring. The parameter files were left as they were, holding the ring before, because the logic bench is a locked row. The measured files are not in the project. The case's tolerance or window belongs to the logic bench.
