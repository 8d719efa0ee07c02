# Pump steering gap at the ends of the control window

Seen: with transmission gates driven straight from the PFD outputs, the net charge at zero offset was +2.5 fC a cycle at vctrl = 0.5 V (tt), and the sink cascode node dipped by 60 mV at every pulse.

Cause: near mid-rail neither half of a gate conducts (the nMOS half needs the gate above vctrl plus its threshold, the pMOS half below vctrl minus its threshold), so both gates of a side were off around the crossing. The source current charged its node, while the sink pulled its node down until its cascode left saturation at the bottom of the window, so the sink lost charge that the source kept.

Fix: a local timing circuit on each side (an inverter chain and a NAND) opens the dump gate before the vctrl gate closes and closes it only after the vctrl gate is open, so the cascode nodes always see a closed path.
