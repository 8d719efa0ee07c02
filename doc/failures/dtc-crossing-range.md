# DTC: full scale out of reach at three crossings

Seen: the DTC's full scale (code 255 delay less code 0 delay) must come to 255/256 of the oscillator period at 800 MHz (1245 ps) and at 400 MHz (2490 ps), each with at least 10 % to spare inside the gain DAC's range. On the schematic's first DAC, with the bias block feeding ibias, the full scales at gain codes 0 and 511 were:

| Crossing | Bias current (uA) | Gain code 0 (ps) | Gain code 511 (ps) | Reaches 1245 ps | Reaches 2490 ps |
|---|---|---|---|---|---|
| ss, 1.71 V, -40 °C, high R and C | 6.66 | 1590 | no edge (from gain code 384) | no | yes (4834 ps at 256) |
| ff, 1.71 V, 125 °C, low R and C | 16.04 | 478 | 2254 | yes | no |
| ss, 1.71 V, 125 °C, low R and C | 17.11 | 568 | 2738 | yes | yes |
| ff, 1.89 V, -40 °C, high R and C | 6.59 | 1524 | no edge | no | yes (3854 ps at 256) |

"No edge" means that at code 255 fb did not rise within the 20 ns reference period. The drawn DTC, run from its extraction at the crossings since, misses at the other end only: its full scale at gain code 0 is 1312 ps at slow_cold and 1456 ps at fast_high_rc, while the 400 MHz period lies inside its range with 48 % or more to spare. Its present schematic misses at the top instead (2316 ps at gain code 511 at fast_hot and slow_low_rc), because the extraction's wiring loads every cell more (doc/crossings.md, DTC).

Cause: the coarse chain is starved by the gain DAC, whose current comes from the beta multiplier, and that current spreads by 2.6 to 1 over the crossings (failure note "Bias: current spread at the crossings takes the loop bandwidth over 3 MHz"). In the present schematic's runs the full scale at gain code 0 times the bias current that the pfd_pump runs measured spreads by only 1.3 to 1 over the four crossings, so the bias spread takes most of the DAC's range. The DAC's range covers the factor of 2 between the two periods, but not that factor, the bias spread and 10 % at each end together. At the low-current crossings the top codes also starve the chain until it misses a period.

Tried: the extraction has 48 % or more to spare at the top of its range and misses by up to 14.5 % at the bottom, so a shift of the whole range to shorter full scales by about 1.3 meets the 10 % at every crossing and corner. A vbp diode of 0.88/0.3 um in place of 1.2/0.3 um, drawn and extracted, left 14.6 % at 1.25 ns (fast_high_rc) and 15.4 % at 2.5 ns (slow_low_rc), and 166 fixed diode units in the DAC in place of 230 left 21.4 % and 34.0 %. Both move the code for 799 MHz up (to 169 and 148 at tt), and they raised the INL without mismatch at ff from 0.375 to 0.432 and 0.437 LSB, at code 128, where the fix had to leave it no worse. A diode of 0.90 um gave 0.45 LSB there. A wider DAC, 142 fixed units on each side, meets the range on the schematic, but it changes the DAC's law and makes every code step about a fifth larger. Every run is in the attempts record of crossing_dtc_range.

Fix: none drawn. A current that follows the oscillator period, such as a copy of the ring's own bias, would remove the bias spread itself, but it would load the ring's bias nodes with the DTC's kicks, and it was not tried.
