# Ring: oscillator bench rejected band 0 when slow and cold

Seen: with the band legs trimmed, the first reading of band 0 at ss, 1.71 V and -40 °C (bottom of the window) was rejected with its periods spread by 5.7 to 6.8 %. The later readings of the same run were steady.

Cause: the deck held only ph low for its operating point, so the two rings started nearly in phase and took about two cycles to fall into antiphase. At about 175 MHz the first rising edge after the bench's 4 ns came at 4.24 ns, and the period that followed was 5.41 ns against a steady 5.77 ns. On the ring before the change the same start happened to put the first edge read at 7.1 ns, after the short period.

Fix: the deck holds ph low and ph_b high (`.ic v(ph)=0 v(ph_b)={vdd}`), so both rings start in antiphase. The reading was then steady at 173.2 MHz, and the readings at tt, ss and ss at -40 °C in bands 0 and 15 moved by at most 0.1 %.
