# Monitor's first comparison read while its mirror settled

Seen: in the first reading on the current DAC (`make bist DUTY=45` at tt), the integrators had not moved at all when the latch fired in the first comparison, and the gate line ng of the mirror was at 0.30 V 19 ns after en rose and 0.38 V after 29 ns, against 0.59 V in steady state.

Cause: ng carries the gates of about 400 units of 0.5/2 um (the diode, both sources, the DAC and the fixed units). imon, 10 uA, charges them alone once en closes the switch, and the logic starts the first window one reference cycle (20 ns) after en rises.

Fix: a 0.6 pF MIM capacitor from en to ng lifts the line near its working point as en rises, and the diode settles the rest. At tt ng reached 0.568 V after 20 ns and 0.581 V after 30 ns. The remaining slow rise is common to both integrators and the DAC, which share ng, so it scales the signal and the step together.
