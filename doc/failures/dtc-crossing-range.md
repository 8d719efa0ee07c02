# DTC: full scale out of reach at three crossings

Seen: the DTC's full scale (code 255 delay less code 0 delay) must come to 255/256 of the oscillator period at 800 MHz (1245 ps) and at 400 MHz (2490 ps). On the schematic, with the bias block feeding ibias, the full scales at gain codes 0 and 511 were:

| Crossing | Bias current (uA) | Gain code 0 (ps) | Gain code 511 (ps) | Reaches 1245 ps | Reaches 2490 ps |
|---|---|---|---|---|---|
| ss, 1.71 V, -40 °C, high R and C | 6.66 | 1590 | no edge (from gain code 384) | no | yes (4834 ps at 256) |
| ff, 1.71 V, 125 °C, low R and C | 16.04 | 478 | 2254 | yes | no |
| ss, 1.71 V, 125 °C, low R and C | 17.11 | 568 | 2738 | yes | yes |
| ff, 1.89 V, -40 °C, high R and C | 6.59 | 1524 | no edge | no | yes (3854 ps at 256) |

"No edge" means that at code 255 fb did not rise within the 20 ns reference period. At ff, -40 °C with high R and C the full scale was still 8017 ps at gain code 480. The tt figures are 849 and 5569 ps.

Cause: the coarse chain is starved by the gain DAC, whose current comes from the beta multiplier, and that current spreads by 2.6 to 1 over the crossings (doc/failures/bias-crossing-current.md). The DAC's range of 4.7 to 6.6 over the gain codes covers the factor of 2 between the two periods, but not that factor and the bias spread together. At the low-current crossings the top codes starve the chain until it misses a period.

Fix: none yet. A bias current that holds over the crossings would restore the range. The DTC's fast INL bench stops at the same three crossings: at the two low-current ones its gain search finds 1245 ps below the full scale at gain code 0, and at ff, 1.71 V, 125 °C it did not bracket the target within six trials (codes 269 to 331), although the full scale spans 478 to 2254 ps there.
