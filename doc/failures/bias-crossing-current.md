# Bias: current spread at the crossings takes the loop bandwidth over 3 MHz

Seen: the beta multiplier's output current, flat over the three corners, spreads by 2.6 to 1 over the crossings. The pfd_pump bench (bias_ipump_ua, and Icp at code 0 with vctrl mid-window) gave:

| Run | Bias current (uA) | Icp at code 0 (uA) |
|---|---|---|
| tt, 1.8 V, 27 °C | 10.01 | 25.0 |
| ss, 1.71 V, 125 °C, high R and C | 10.35 | 25.9 |
| ff, 1.89 V, -40 °C, low R and C | 10.29 | 25.7 |
| ss, 1.71 V, -40 °C, high R and C | 6.66 | 17.7 |
| ff, 1.71 V, 125 °C, low R and C | 16.04 | 42.2 |
| ss, 1.71 V, 125 °C, low R and C | 17.11 | 45.6 |
| ff, 1.89 V, -40 °C, high R and C | 6.59 | 17.1 |

The model's parameters measured at ss, 125 °C with low R and C (the loop's own code, params.measure, on the schematics) gave Icp = 91.4 uA at code 2 and R = 12.56 kohm. The model then puts the closed-loop bandwidth at 3.09 MHz at 800 MHz and 3.53 MHz at 400 MHz, over the specification's 3 MHz on every channel, with a phase margin of 58.5° or more. The same parameter run stopped at the other three crossings, at the DTC's full scale (both -40 °C crossings) and at the sense sweep of the parameter code, which did not bracket the decision point (ff, 125 °C), so the model gives no bandwidth there.

Cause: a beta multiplier's current goes as 1/(µCox·R²), so Icp·R goes as 1/(µCox·R). Slow devices and heat lower µCox and raise the current, and high R lowers it. The slow corner is hot with high R and the fast corner cold with low R, so the three cancel there. At each crossing one of them is turned round, and the current follows the other two.

Fix: the pump's current no longer comes from the beta multiplier. An amplifier holds 0.475 vdd across six res_high_po units of the filter resistor's geometry, and a copy of the driving pMOS sources ipump (Charge pump, loop filter and bias, section Bias). Icp times R is then 0.475 vdd times a ratio of resistors of one kind, so it moves with the supply alone. With the same benches at the crossings (tools/crossings.py run CROSSING pfd_pump and loop):

| Crossing | Bias current into the pump (uA) | Icp at code 2 times R, from the model's parameter code (V) | Model bandwidth over the channels (MHz) |
|---|---|---|---|
| slow_cold | 8.81 | 0.720 | 2.16 to 2.39 |
| fast_hot | 10.64 | 0.718 | 1.88 to 2.01 |
| slow_low_rc | 10.81 | 0.724 | 1.70 to 2.00 |
| fast_high_rc | 9.60 | 0.779 | 2.36 to 2.53 |

The phase margin is 58.5° or more at every crossing. The DTC and the monitor keep the beta multiplier's current, 10 uA at tt and 6.6 to 17.1 uA at the crossings, because the DTC's full scale is to be made to follow the oscillator period on its own side (failure note "DTC: full scale out of reach at three crossings").
