# crossing_dtc_range: the DTC's full scale at the crossings

The row asks that 255/256 of 1.25 ns and of 2.5 ns lie inside the DTC's gain range with at least 10 % to spare, at tt, ss, ff and the four crossings of doc/crossings.md, and that the change keep the INL without mismatch on the extraction at tt, ss and ff no worse than the drawing's 0.56, 0.73 and 0.37 LSB (doc/dtc.md, Results).

Every range run below measures the full scale at gain codes 0, 256, 384 and 511, each in its own run of benches/dtc_gain.sp through `dtc.fullscales`, with the corner headers that tools/crossings.py writes (tt, ss and ff with the settings of the sign-off corners). The first column of each table is the smaller spare at 1.25 ns, the second at 2.5 ns, over the seven conditions. The variants were made on copies of the merged extraction or of the schematic's netlist with the one device changed, or on scratch copies of the project with the schematic and layout script changed and rebuilt by `make build`; the scripts that made them are not in the project. The INL runs are `signoff sim signoff/dtc.toml dtc --corner C --samples 0` on the rebuilt extraction. A range run took 6 to 21 s of CPU a gain code, an INL run 70 to 120 s, two runs at a time.

## Starting point

| Netlist | Tightest spare at 1.25 ns | Tightest spare at 2.5 ns | INL tt, ss, ff (LSB) |
|---|---|---|---|
| extraction, diode 1.2/0.3 um, 230 fixed units | -14.5 % (fast_high_rc, 1456.0 ps at gain code 0) | 47.9 % (slow_low_rc) | 0.56, 0.73, 0.375 |
| schematic, the same circuit | 22.2 % (slow_cold, 1018.5 ps) | -7.0 % (fast_hot and slow_low_rc, 2316 ps at gain code 511) | |

The ff INL of 0.375 LSB is a rerun of the committed drawing on a scratch copy (gain code 109, 99 s of CPU), which agrees with the 0.37 LSB on record.

## Attempts

| Attempt | Change | Tightest spare at 1.25 ns | Tightest spare at 2.5 ns | INL tt, ss, ff (LSB), gain codes | Result |
|---|---|---|---|---|---|
| 1 | schematic netlist, 142 fixed units on each side of the DAC | 43.3 % (slow_cold, 869.1 ps) | 33.0 % (fast_hot, 3311.4 ps) | not run | wider range at both ends, one code step about a fifth larger, the DAC's law changed for the model and the search; not carried to the layout |
| 2 | extraction netlist, diode 0.90/0.3 um (1:89) | 11.5 % (fast_high_rc, 1117.0 ps) | 17.5 % (slow_low_rc, 2925.3 ps) | 0.631, 0.634, 0.454; 163, 173, 161 | spare met; INL worse at tt and ff |
| 3 | extraction netlist, diode 0.86/0.3 um (1:93) | 17.7 % (fast_high_rc, 1057.8 ps) | 13.4 % (slow_low_rc, 2824.2 ps) | not run | spare met |
| 4 | schematic and layout, diode 0.88/0.3 um (1:91) | 14.6 % (fast_high_rc, 1086.1 ps) | 15.4 % (slow_low_rc, 2874.9 ps) | 0.410, 0.752, 0.432; 169, 177, 167 | spare met with the tool itself on the new extraction; DRC, LVS and pex passed; INL worse at ss and ff |
| 5 | schematic and layout, 166 fixed diode units in the DAC, 230 on the output | 21.4 % (fast_high_rc, 1025.9 ps) | 34.0 % (slow_low_rc, 3338.2 ps) | 0.622, not run, 0.437; 148, 150 | spare met; INL worse at tt and ff |

Attempt 2's INL runs used the rebuilt extraction and its range the netlist copy, which differ only in the diode and its own wiring. Attempt 4's range came from `python3 tools/crossings.py run CROSSING dtc_range` on the rebuilt extraction, which gave 1054.2 ps at gain code 0 at slow_cold, 3315.6 ps at gain code 511 at fast_hot, and 657.8 and 3581.1 ps at gain codes 0 and 384 at tt.

Every change that moves the range down moves the code for 799 MHz up (from 106 to 148 to 169 at tt), and at ff each raised the worst INL, always at code 128, by 0.06 to 0.08 LSB, whether the diode or the DAC's fixed units made the move. None is drawn, and the row stays on signoff/pending.
