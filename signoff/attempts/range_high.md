# range_high and range_low: the ring's range at the crossings

The rows hold the highest band's top above 800 MHz and the lowest band's bottom below 400 MHz. The design review asks for 840 and 380 MHz, with every adjacent pair overlapping by 5 %, at tt, ss, ff and the four crossings of doc/crossings.md. The ring that first met the rows at tt, ss and ff ended at 723.1 MHz at slow_cold and started at 408.8 MHz at fast_hot.

Every attempt below was run on the schematics by `osc.simulate`, the oscillator bench's own transient (benches/osc.sp with venfracsynth/osc.py), on copies of the leaf netlists of build/xschem with the change made in the copy, at the corner headers that tools/crossings.py writes (tt, ss and ff with the settings of the sign-off corners). The scripts that made the copies and ran them were scratch and are not in the project. Each row gives band 0 at the bottom of the window and band 15 at the top. Overlaps come from runs of all 16 bands where given. CPU was 20 to 30 s a run, two runs at a time.

## Starting point

| Corner | Band 0 bottom (MHz) | Band 15 top (MHz) |
|---|---|---|
| tt | 270.1 | 1049.9 |
| ss | 208.4 | 873.9 |
| ff | 367.2 | 1347.7 |
| slow_cold | 161.3 | 723.1 |
| fast_hot | 408.7 | 1287.6 |

## Attempts on the stage

| Attempt | Change | slow_cold top | ss top | fast_hot bottom | Result |
|---|---|---|---|---|---|
| 1 | pMOS starving devices and vp diode twice as wide | 808.5 | 1027.1 | 455.2 | every corner 11 to 17 % faster, cold still 21 % under ss, bottom further from 380 |
| 2 | vn diode and vp copy at L = 0.3 um, as the starving devices | 740.3 | 872.1 | | cold 15 % under ss instead of 17 % |
| 3 | switches twice as wide (24/0.15 and 12/0.15 um) | 476.4 | 567.7 | | slower everywhere: the switches' gates are most of the node capacitance |
| 4 | nMOS switches nfet_01v8_lvt 6/0.15 um | 777.4 | 943.8 | | cold still 18 % under ss |
| 5 | pMOS switch at the rail, starving device at the output | | 334.7 | 212.9 | the starving device's drain loads the node, tt top 399.6 |
| 6 | pMOS switches pfet_01v8_lvt 6/0.35 um | 807.2 | 804.3 | 377.9 | cold as fast as ss, top under 840, Kvco/f 0.134 in band 15 at slow_low_rc |
| 7 | as 6 with 8/0.35 and 10/0.35 um | 775.8, 735.2 | 763.4, 711.0 | 350.2, 324.1 | slower, and band 0 at ss rejected as unsettled |
| 8 | both switches lvt, pMOS 6/0.35 and nMOS 6/0.15 um | 877.0 | 859.9 | 386.3 | top met; bottom 386.3; worst overlap 4.71 % at ss (bands 13 and 14) and 5.07 % at slow_low_rc |

Attempt 8 is the stage that was kept.

## Attempts on the bank

Banks of MOS capacitors, whose capacitance moves by about 2 % over the corners against the MIM unit's -24 to +29 %, on the stage of attempt 8:

| Attempt | Bank | ss top | slow_cold top | fast_hot bottom | Result |
|---|---|---|---|---|---|
| 9 | nfet_01v8 0.6/0.9 um units, gate on the node, keeper as today | 656.3 | 643.1 | 311.7 | a bit out leaves its depletion and partial inversion on the node, top far under 840 |
| 10 | pfet_01v8 0.7/0.7 um units in accumulation, each bit's well as its plate | 875.8 | 885.5 | 331.5 | met in simulation, but the well-to-substrate junction of each bit (about 0.12 fF/um² and its sidewall, not in the device model) would sit on the node with the bit out, which the schematic cannot show |
| 11 | nfet_01v8 units with the plate driven to vdd when out | 757.8 | 745.5 | 315.5 | the depletion capacitance stays, top under 840 |

## Attempts on the band plan

On the stage of attempt 8, with the MIM bank:

| Attempt | Change | ss top | fast_hot bottom | Worst overlap, ss; slow_low_rc (%) | Result |
|---|---|---|---|---|---|
| 12 | band legs 0.2 unit over binary, MIM units 1.16 um | 871.5 | 369.0 | 4.07 (bands 13, 14); 4.89 | steps at the top grew with the bank unit |
| 13 | band legs 0.2 over binary, 14 base units, current scaled to keep band 15, MIM 1.1 um | 873.0 | 362.3 | 4.71 (bands 13, 14); 5.40 | top steps still too large |
| 14 | band legs 0.2 over binary, 12 base units, current scaled to keep band 15, MIM 1.0 um | 874.3 | 360.3 | 5.75 (bands 13, 14); 6.16 | met; fast_hot 7.25 %, slow_cold 7.48 % |

Attempt 14, with the bias chain four times wider (signoff/attempts/jitter.md), is the committed ring. Its bench runs are in doc/ring.md and doc/crossings.md.
