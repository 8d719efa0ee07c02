# Channel change: gain moved by a constant of the earlier DTC

Seen: in a whole sign-off run of signoff/venfracsynth.toml, the model bench's channel change from 799 to 402.5 MHz and back left the gain 16 % (tt), 7 % (ss) and 22 % (ff) high after the way down and 12 to 18 % low after the way up, and the spur 200 us after the way back up read -42.8, -50.3 and -25.6 dBc at tt, ss and ff, against -40 dBc.

Cause: the fb domain moved the gain by 256 ln(N_before / N), the slope of the extracted DTC's full scale when its starving sources were 2/0.3 um (246 to 260 codes a neper). The DTC redrawn with 40 x 2/0.3 um sources follows the gain DAC's current more closely, and its extraction's full scale moves by 211, 228 and 198 codes a neper at tt, ss and ff. The channel-change runs of the model were made before the DTC's redraw joined them.

Fix: the log table in rtl/fb_domain.sv and the model's replica hold 212 codes a neper (round(3392 ln n) in 1/16 of a code). The model's runs on the same sign-off run's parameters leave the gain within 4.9 % and the spur at -47.0 dBc or lower 200 us after every write (doc/logic.md, Gain at a channel change). The logic bench's parameter files were measured again on the present design, since with the earlier schematic DTC's 277 codes a neper the bench's channel-change case missed its phase-error spread.
