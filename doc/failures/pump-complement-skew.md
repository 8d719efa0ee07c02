# Pump net charge follows the skew of up and up_b

Seen: the first pump used nMOS switches on the sink (dn to vctrl, dn_b to dump) and pMOS switches on the source (up_b to vctrl, up to dump). With a stand-in PFD whose complements come one inverter earlier than the true outputs, the net charge at zero offset was -1.44 fC a cycle at tt, a static phase error of 56 ps at 25 uA.

Cause: the charge of each side is set by the switch that stops the dump path at the leading edge and the switch that stops the vctrl path at the trailing edge. On the source side these are up and up_b, on the sink side dn_b and dn, so a skew between a signal and its complement lengthens one window and shortens the other.

Fix: both sides now use the same transmission gates, driven by the same local timing circuit, so a skew that the PFD gives both sides alike cancels.
