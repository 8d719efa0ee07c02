# Ring: tuning range lost at the temperature crossings

Seen: the oscillator bench, run once at each crossing on the schematics, misses the range at both temperature crossings.

| Crossing | Lowest band, bottom of the window (MHz) | Highest band, top of the window (MHz) | Limit |
|---|---|---|---|
| ss, 1.71 V, -40 °C, high R and C | 148.2 | 673.3 | 800 min at the top |
| ff, 1.71 V, 125 °C, low R and C | 410.7 | 1321.0 | 400 max at the bottom |

At -40 °C on ss the whole range sits 23 % below the ss corner (206.5 to 879.2 MHz at 125 °C), and 800 MHz is out of reach. At 125 °C on ff it sits 2 to 14 % above the ff corner (359.3 to 1291.9 MHz at -40 °C), and the bottom misses 400 MHz by 2.7 %. Kvco/f rises to 0.29 to 0.31 per volt at ss and -40 °C, beyond the 0.20 to 0.25 of the design.

Cause: cold makes the ring slower at the same process, which points to the threshold of its V-to-I (no run has isolated it). The slow corner is hot and the fast corner cold. At the three corners temperature therefore works against process, and the 16 bands that span 206.5 to 1291.9 MHz there were sized for that narrower spread. At the crossings the two add. The bands together span 148 to 1321 MHz, a ratio of 8.9, but no single part spans 400 to 800 MHz at both ends of the temperature range.

Fix: none yet. The ring's range must reach 800 MHz at ss and -40 °C and 400 MHz at ff and 125 °C, which needs either a V-to-I whose current tracks temperature less, or a wider bank. The duty bench, which tunes to 800 MHz, cannot run at ss and -40 °C until then.
