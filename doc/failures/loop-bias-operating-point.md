# Loop: DTC delay grew without bound after the operating point

The first ten-cycle transistor run released hold with the DTC's delay growing from 2.1 ns to 11 ns over six cycles, while its full scale is 1.25 ns. vctrl ran from 0.86 V to 1.30 V and two edges slipped.

The operating point had found the beta multiplier's unstable low-current state: idtc sat at 13 mV instead of 0.55 V. The start-up circuit moves the bias out of that state, but the gain DAC's diode node carries several picofarads of gate, so the DTC's starving current took hundreds of nanoseconds to come up. The pump's bias was short too, and vctrl drifted by 11 mV while the phase detector was held.

The loop bench now gives the operating point a guess (`.nodeset`) on the beta multiplier's two gate nodes and the two consumer nodes, and both decks start with the bias on.
