# DTC: series gate switch cost the starving source its headroom

Seen: a pMOS gate switch (4 x 5 um, gate on clear) between each starving source and its fire switch, meant to open every cell at once when the clear rises, left the full scale at gain code 0 above 1.25 ns at ss, so the gain search found no code for 799 MHz (schematic, `signoff sim signoff/dtc.toml dtc --corner ss --samples 0 --schematic`).

Cause: the starving source is 40 x 1/0.15 um and leaves saturation as node x rises towards the trip point. Two switches in series raise its drain by one more drop, so it leaves saturation earlier and the ramp slows at 1.71 V.

Fix: not used. The clear devices were widened to 8 um instead, so they pull every x down against its source without waiting for the cell before it (doc/failures/dtc-clear-ripple.md).
