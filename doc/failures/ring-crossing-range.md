# Ring: tuning range lost at the temperature crossings

Seen: the oscillator bench, run once at each crossing on the schematics, missed the range at both temperature crossings.

| Crossing | Lowest band, bottom of the window (MHz) | Highest band, top of the window (MHz) | Limit |
|---|---|---|---|
| ss, 1.71 V, -40 °C, high R and C | 148.2 (161.3 after the bias was redrawn) | 673.3 (723.1) | 800 min at the top |
| ff, 1.71 V, 125 °C, low R and C | 410.7 (408.8) | 1321.0 (1287.6) | 400 max at the bottom |

At -40 °C on ss the whole range sat 17 to 23 % below the ss corner at 125 °C, so temperature worked against process at the corners and with it at the crossings.

Cause: the pMOS switches of the stages. A diode-connected pfet_01v8 of 100/0.15 um at 10 uA needs 0.83 V of gate drive at ss and -40 °C, 0.42 V at ss and 125 °C and 0.60 V at tt. The switch sits between the starving device and the output, so it conducts only once its gate has fallen about a threshold below the starving device's drain, and when cold each rising edge waited for most of the input's swing. Operating points of held stages (input at a rail, output at vdd/2) showed it: in band 15 at the top of the window the main pMOS leg delivered 230 uA at ss and -40 °C against 284 uA at ss and 125 °C, while the nMOS leg lost only 8 %, and the frequency followed the mean of the two legs within 5 % at every corner. The V-to-I, which the note first suspected, loses only 7 % of its current over the same 165 °C. The kit's res_xhigh_po gives the same resistance at -40, 27 and 125 °C in ngspice, so the fixed legs take no part.

The bottom at ff and 125 °C has a second cause. A 1.1 um MIM unit is 3.13 fF at typical, 4.03 fF with high C and 2.37 fF with low C, because the kit widens each side by 0.15 ± 0.095 um. In band 0 the bank is about half the node capacitance, so low C raised the bottom band by about 12 % on top of the low resistors.

Fix: both switches of each half are lvt (pfet_01v8_lvt 6/0.35 um, whose gate drive at ss and -40 °C is 0.49 V, and nfet_01v8_lvt 6/0.15 um). With them the top band at ss and -40 °C runs as fast as at ss and 125 °C. The range was then widened at the bottom by 12 base current units instead of 16 and bank units of 1.0 um, with the band legs 0.2 unit over binary (doc/failures/ring-bank-keeper-weight.md). The attempts on the way are in signoff/attempts/range_high.md. The runs of the committed ring:

| Corner | fmin (MHz) | fmax (MHz) | Worst overlap (%) |
|---|---|---|---|
| ss, 1.71 V, -40 °C, high R and C | 176.11 | 887.30 | 7.56 |
| ff, 1.71 V, 125 °C, low R and C | 360.10 | 1205.37 | 7.29 |
| ss, 1.71 V, 125 °C, low R and C | 347.59 | 1025.99 | 6.22 |
| ff, 1.89 V, -40 °C, high R and C | 185.71 | 1066.24 | 11.53 |

Runs: `python3 tools/crossings.py run CROSSING osc` on the schematics.
