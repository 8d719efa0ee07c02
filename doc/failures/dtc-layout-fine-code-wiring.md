# DTC layout: fine code nets not proportional to their units

Seen: the first drawing of the delay chain put each cell's MIM units in one array above the transistor rows, with each code net dropping through a met1 channel to one code switch per bit. Magic's extraction gave every coarse code net about 28.9 fF of wiring on its 32 units (0.9 fF a unit), but the fine nets 5.5, 9.7, 7.0, 15.2 and 16.4 fF on 1, 2, 4, 8 and 16 units, with 1.4 and 0.8 fF of coupling between bits 0, 1 and 2. A unit is about 2.76 fF, so bit 0 weighed about 2.3 LSB and the five fine bits about 38 LSB together instead of 31, several LSB of INL.

Cause: the drop from the array to the switch row was the same length for one unit as for 32, and a bit's weight is its units plus the wiring of its code net.

Fix: every code unit is drawn as the same unit cell, one MIM unit over its own 0.84/0.15 um switch finger with a via stack straight down and one strap segment to its neighbour, so a code net's wiring grows with its unit count (1.53 to 1.64 fF a unit on every bit, every bit within 0.1 unit of its share), and a vss met4 shield between columns keeps code nets apart (under 0.04 fF). The schematic's switches already had 0.84 um a unit, so the netlist did not change.
