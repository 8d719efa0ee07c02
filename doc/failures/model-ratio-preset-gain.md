# Model: the spur run at 400.5 MHz measures the gain's pull-in

Seen: `MODEL_RATIO=8.01 signoff sim signoff/venfracsynth.toml model --corner C` on the extracted DTC gave a spur of -7.8 dBc at ss and -7.4 dBc at ff, at 0.50 MHz, and signoff sim judged the spur row missed. The spur run ended at gain codes 204 (ss) and 187 (ff), 31 and 28 % below the gain that the channel needs, with phase errors spanning 1.1 to 1.2 ns. In the same runs the LMS's own runs at 400.5 MHz reached gain codes 295 and 273 from the same preset, with no cal_fail.

Cause: MODEL_RATIO moves the spur run alone, which starts from the 799 MHz preset gain (117 at ss, 100 at ff) and reads the last 16 384 of its 40 000 cycles. At F = 0.01 only the edges after each wrap update the gain, and the pull-in from a preset that low takes about 80 000 cycles (doc/model.md, LMS runs), so the spur run reads the loop halfway through calibration. This is the channel change of DR-28. The spur row is set at 799 MHz, where the preset is the channel's own, and is not affected.

Fix: the logic now moves the gain with the period when a channel write reaches the fb domain (doc/logic.md, Gain at a channel change), and the model bench's channel change runs from 799 to 402.5 MHz and back through that move, with the spur before 200 us at -49.6, -46.1 and -55.3 dBc at tt, ss and ff on the extraction (doc/model.md, Channel change). The MODEL_RATIO spur run is left as it was. It starts from the 799 MHz preset at the new channel, as a part enabled there with that preset would, because a preset is not moved at enable. The convergence and cal_fail at 400.5 MHz come from the LMS runs, which every model bench makes (doc/model.md, Results).
