# Bias: the pump reference's first current raised the jitter estimate

Seen: with the pump's reference set for 10.0 uA at tt, the model bench at tt (`signoff sim signoff/venfracsynth.toml model --corner tt`) gave a jitter estimate of 11.80 ps, against 11.78 ps with the pump's current from the beta multiplier. The loop's bandwidth was 2.055 to 2.167 MHz against 2.064 to 2.177 MHz, and the model's Icp at code 2 53.09 uA against 53.32 uA. The ring's parts of the estimate had grown (ring_bias 10.62 against 10.59 ps), while the bias's part through the pump had fallen from 0.52 to 0.21 ps.

Cause: the estimate is mostly the ring's noise, which the loop suppresses up to its bandwidth, so 0.4% less Icp at tt cost more than the quieter reference saved. Scaling Icp in the model's transfer on that run's noise table gave 0.067 ps less jitter for each percent of Icp.

Fix: the divider was moved from 0.463 vdd to 0.475 vdd (R2 115.7 um, R3 104.3 um), for 10.2 uA at tt. The model bench then gave 11.67 ps, with the bandwidth at 2.098 to 2.213 MHz at tt and 1.695 to 2.532 MHz over the corners and crossings.
