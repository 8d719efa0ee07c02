# DTC cells with one output inverter were not additive

Seen: with a single inverter after each ramp, code 128 landed 1.33 LSB above the endpoint line at the 1.25 ns preset.

Cause: the output edge of a cell slowed with its own load, and that slow edge turned the next cell's fire switch on gradually. A loaded cell therefore also lengthened the next cell's delay, by an amount that depended on both loads, so the bit 7 cells did not weigh the same as the fine stage.

Fix: three inverters after each ramp (a small low-threshold one, then two that sharpen the edge), so each cell hands on an edge whose shape does not depend on its load. Code 128 then sits within 0.4 LSB of the line.
