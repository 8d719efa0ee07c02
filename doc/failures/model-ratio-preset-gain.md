# Model: the spur run at 400.5 MHz measures the gain's pull-in

Seen: `MODEL_RATIO=8.01 signoff sim signoff/venfracsynth.toml model --corner C` on the extracted DTC gave a spur of -7.8 dBc at ss and -7.4 dBc at ff, at 0.50 MHz, and signoff sim judged the spur row missed. The spur run ended at gain codes 204 (ss) and 187 (ff), 31 and 28 % below the gain that the channel needs, with phase errors spanning 1.1 to 1.2 ns. In the same runs the LMS's own runs at 400.5 MHz reached gain codes 295 and 273 from the same preset, with no cal_fail.

Cause: MODEL_RATIO moves the spur run alone, which starts from the 799 MHz preset gain (117 at ss, 100 at ff) and reads the last 16 384 of its 40 000 cycles. At F = 0.01 only the edges after each wrap update the gain, and the pull-in from a preset that low takes about 80 000 cycles (doc/model.md, LMS runs), so the spur run reads the loop halfway through calibration. This is the channel change of DR-28. The spur row is set at 799 MHz, where the preset is the channel's own, and is not affected.

Fix: none here. A spur figure at 400 MHz needs the gain preset scaled with the ratio at the channel write, as DR-28 proposes for the logic, or a spur run that starts after the pull-in. The convergence and cal_fail at 400.5 MHz come from the LMS runs, which every model bench makes (doc/model.md, Results).
