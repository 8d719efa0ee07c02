# Model: the channel change never locked in its first runs

Seen: the first runs of `model.channel_change_run` on tests/cases/params_tt.json stopped with "no lock within 4096 cycles at 8.0500", although the loop had settled at 402.5 MHz within about 100 cycles of the release, with the phase error inside ±110 ps and the output within 0.06 %.

Cause: the run counted fb edges in windows of 64 reference periods that started on rising reference edges. In lock each fb edge lies within tens of picoseconds of a rising reference edge, so an edge that fell just before or just after a window's start moved between windows, and the windows read 63, 64 or 65 in turn. The logic counts fb in a Gray counter captured on the falling reference edge for this reason (doc/logic.md, Start-up sequencer), so its windows start half a period away from the edges that fb locks to.

Fix: the model's windows start half a reference period after the release, on the falling edge. The runs then declare lock 1072 to 1136 cycles after the write at every corner, against 1104 cycles in the logic bench's channel_change_799_402 case on the RTL. The known-answer tests of `model.lock_time` hold an edge train that locks after three windows and one that loses or gains an edge in its second window.
