# PFD: trim bank units floated when clear

Seen: the first trim bank switched each varactor unit to vss with an nMOS alone. The sense clock delay stepped by -9 to +12 ps between neighbouring codes at tt, so the trim was neither monotonic nor repeatable.

Cause: a cleared unit left the varactor's source and drain floating. The node was pumped by the swing of the bank node through the varactor and clamped by its junctions, so its level, and with it the varactor's capacitance, depended on how long the unit had been clear.

Fix: every unit is a small inverter driving the varactor's source and drain, so a set unit holds them at vss (channel formed, large capacitance) and a clear unit holds them at vdd (no channel). All units are the same device, so the bank is monotonic by construction. The steps are now 1.07 to 1.10 ps at tt.
