# Model: LMS runs on the extracted DTC end outside the 0.5 % band

Seen: with the DTC's extraction in the clock generator's configuration, `signoff sim signoff/venfracsynth.toml model --corner C` counted all eight LMS runs from ±10 % with ±60 ps as not converged at tt and ff. Their final gain errors were 0.64 to 0.67 % at tt and 0.65 to 0.80 % at ff, and the runs from the 799 MHz preset at 400.5 and 799.5 MHz ended 0.60 and 0.65 % off at ff. At ss the runs ended at 0.33 and 0.55 %. No run raised cal_fail, and the spur row held at every corner. On the DTC's schematic the same bench ended every run within 0.21 %.

Cause: the gain error is measured against the endpoint gain, the LSB from code 0 to code 255 over Tvco/256, and the extraction's INL bows the delay 1.1 to 1.8 LSB below that line at code 192. The sign-LMS updates on the edges after each wrap of the residue, which carry codes from about 250 down to 225 at F = 0.98, where the INL lies 0.5 to 1.2 LSB below the line at tt, and settles where their errors are early as often as late, so it raises the gain above the endpoint line. With the gain held and the LMS's votes counted (`model.lms_balance`), the votes balance at +0.59, +0.30 and +0.73 % at tt, ss and ff for F = 0.98, within 0.04 % of the endpoint gain with the INL removed and about twice as far with the INL doubled. Every run ended within 0.14 % of its balance. At the balance the 1 MHz spur at 799 MHz lies 5 to 15 dB under its level at the endpoint gain.

Fix: none in the design or the bench. The LMS converges, and to the gain that the spur wants; the band's reference is the endpoint gain, which only a linear DTC shares with the LMS. The band stays at 0.5 % against the endpoint gain until the team decides on its reference, and the runs at tt and ff stay counted as not converged. A flatter INL, which the DTC's own row asks for, brings the balance towards the endpoint gain (doc/model.md, LMS against the DTC's INL).

The DTC was then redrawn with a head cell, a shielded `vbp` and larger starving sources, and its extraction's INL no longer bows (0.56, 0.73 and 0.37 LSB at tt, ss and ff without mismatch). On it the balance lies within 0.13 % of the endpoint gain and every LMS run of the model bench ends within the 0.5 % band, with the band and its reference unchanged (doc/model.md, Results).
