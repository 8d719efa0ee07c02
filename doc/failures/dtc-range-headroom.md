# DTC gain range compressed by starving-source headroom

Seen: with a 1:62 mirror the full scale spanned only 1.03 to 3.98 ns (3.9 to 1) against a DAC current ratio of 6.

Cause: at the top of the current range (about 1.6 mA from a 34 um source) the starving source and the 12 um fire switch ran out of headroom before x reached the trip point, so the ramp current stopped following the DAC.

Fix: a 40 um source and a 20 um fire switch on a 1:50 mirror, which keep the source saturated up to the trip point at the lowest gain code, and a wider DAC (230 fixed units on each side instead of 320, 10.4 to 1 by unit count). The full scale then spans 0.85 to 5.6 ns at tt.
