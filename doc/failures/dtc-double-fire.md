# DTC fired twice in one period

Seen: in the tt code sweep, 93 of 260 periods (codes 164 and above) had a second fb pulse starting about 0.4 ns after the first one fell. The delay table did not show it, because only the first edge after each div edge was measured.

Cause: the clear signal was fb delayed by two inverters, so it let go soon after fb fell. A loaded cell whose fire switch was still on had not finished discharging against that fight, and the chain started again from it.

Fix: the start latch drives the clear. It is asserted when the latch is reset after fb rises and held until the next div edge sets the latch. A first version released the clear two gates after the first cell had started, which hid 34 ps of that cell's load (code 127 then sat above code 128). The clear now comes from the latch output through one inverter and the first cell through three, so the clear lets go first. The bench rejects a period with more than one fb edge.
