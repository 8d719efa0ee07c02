# Model: the plant's pump kept its full current outside the control window

Seen: drift_lost_relock failed in the logic bench. The loop was locked 20 mV under the top of band 11's window at tt (751.23 MHz, 1.280 V), every band was then made 2 % slower, and the loop simply followed the drift to 1.368 V and stayed locked. No loss of lock could ever be shown.

Cause: the plant's pump delivered the charge curve measured at mid-window whatever vctrl was, and the band's parabola through its three window points was extended to any vctrl. The real pump's source runs out of headroom above the window and its sink below it, and the ring does not follow the parabola outside the window. A 2 % drift is also well inside what the loop can follow, so the case as written could not fail on a healthy design.

Fix: the pump's source and sink currents and its charge at zero offset are measured near both rails, and every band's frequency beyond both ends of the window (`python3 -m venfracsynth.params --limits`, keys pump_rails and ring_outside). The plant scales the source's or the sink's share of a comparison by that current over its value at the window's nearer end and adds the change of the zero-offset charge, and each band continues outside the window along a parabola through the window's end and the two outside points, held flat past its vertex. Inside the window nothing changes. `Plant.holding_range()` gives the vctrl beyond which the pump can no longer pull vctrl back with fb a whole reference period off.

These are schematic figures from the pump deck at code 2 (fb 800 ps late and early) and the osc bench's ring, added by `python3 -m venfracsynth.params --limits` to tests/cases/params_tt.json, params_ss.json and params_ff.json on the present ring:

| Figure | tt | ss | ff |
|---|---|---|---|
| Source current at vdd - 0.5, - 0.2, - 0.1 V (uA) | 46.7, 37.1, 8.9 | 49.0, 32.2, 4.8 | 49.6, 42.0, 14.1 |
| Zero-offset charge at vdd - 0.1 V (fC) | -13.7 | -20.8 | -9.9 |
| Sink current at 0.5, 0.2, 0.1 V (uA) | 47.1, 42.5, 24.9 | 48.4, 40.2, 16.7 | 48.9, 45.8, 32.4 |
| Highest vctrl the pump holds (V) | 1.728 | 1.623 | 1.838 |
| Ring 0.3 and 0.1 V from vdd, above the window's top (%) | 4.2 to 4.6, 8.0 to 9.3 | 3.9 to 4.7, 7.5 to 9.3 | 4.5 to 4.7, 8.7 to 9.3 |
| Ring at 0.3 and 0.1 V, under the window's bottom (%) | -2.6 to -2.7, -2.7 to -2.9 | -3.2 to -3.4, -3.8 to -4.2 | -1.9 to -2.0, -2.0 |

The ring flattens below about 0.3 V, where the starving current is the fixed share alone, so at the bottom the ring sets the range and at the top the pump does. At tt band 11 reaches 9.7 % above the channel of the case before the pump gives out, far more than the 2 % of DR-8. The case therefore warms the part first until the band reaches only 1 % above the channel at that vctrl, which the loop follows above the window with lock held, and then applies the 2 % drift, which raises lost, restarts the search and relocks in band 13.

A first tt run of the limits took the ring's netlists while they were replaced and mixed both rings across the bands. It was discarded and rerun.
