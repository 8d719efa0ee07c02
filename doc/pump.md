# Charge pump, loop filter and bias

The pump is a cascoded current-steering design. Each of its two current sources runs all the time, and a pair of transmission gates steers the current either into vctrl or into a dump node that a unity-gain buffer holds at vctrl. The cascode drains therefore see the same voltage whichever way the current goes, which removes the charge sharing of a switched-source pump. The bias block supplies the DTC and the monitor with 10 uA each from a beta multiplier, and the pump with a current set by a fixed share of the supply across resistors of the loop filter's kind, 10.2 uA at tt. The loop filter is a passive second-order network with a preset to mid-window.

## Bias

A beta multiplier sets the current of the DTC and monitor outputs. M1 (4/2 um) is the diode, M2 is four copies of M1 with R1 in its source, and the pMOS mirror M3/M4 (four fingers of 8/2 um) closes the loop. R1 is a res_high_po of 1.41 um by 36.3 um (about 8.6 kohm). Two more copies of M3 source idtc and imon, so each output is a plain pMOS drain without a cascode. Its current moves by 1.5% as the output goes from 0.3 V to 1.3 V, which was judged good enough without the headroom a cascode would take.

The zero-current state is left through node kick. A weak pull-up (1/8 um) holds kick high while the core is off, so M10 pulls the pMOS gate down. Once the core runs, M9 pulls kick to about 30 mV and M10 is off. With en low the pMOS gate is tied to vdd, the nMOS gate to vss and kick to vss, and no current flows.

The pump's current comes from a separate reference. A divider of two res_high_po of 0.35 um width (R2, 115.7 um, and R3, 104.3 um) puts vref at 0.475 vdd, and an amplifier holds vr, the top of six res_high_po of the filter resistor's own geometry (R4 to R9, each 1.41 by 59.6 um, about 84 kohm in series at tt), at vref. M22 (two fingers of 8/2 um) feeds the resistors, and M5, a copy of M22, sources ipump. The amplifier is an lvt nMOS pair (8/1 um) on a pMOS mirror load at M22's current density, and its tail is a copy of M1, so the beta multiplier starts it. A 1 pF MIM capacitor with 20 kohm in series from M22's gate to vr sets the amplifier's pole. With en low M16 opens the divider and M23 ties M22's gate to vdd.

The pump's current is therefore 0.475 vdd over six units of the filter's resistor, and Icp times the filter's R is 0.475 vdd times a ratio of resistors of one kind and width. It moves with the supply alone, and the model's parameters give 0.718 V at ss (1.71 V) and 0.780 V at ff (1.89 V) against 0.758 V at tt (section Loop gain), while Icp itself moves against the sheet resistance: 8.09 uA at ss and 12.81 uA at ff. Over the eight mismatch samples at tt ipump spreads with a standard deviation of 1.5%. The beta multiplier, which now serves only the DTC and the monitor, still gives 10.0 to 10.35 uA at the sign-off corners and 6.6 to 17.1 uA at the crossings of corner and passives (Crossings).

An ac run of a copy of the cell's netlist with the loop opened at M18's gate, without signoff's spice init file, gave 52 to 57 dB of loop gain, 11 to 26 MHz of unity-gain frequency, 75° or more of phase margin and 13 dB or more of gain margin at the three corners and the four crossings. That copy is not one of the benches.

| Port | Direction | Function |
|---|---|---|
| en | in | high turns the bias on |
| ipump | out | 0.475 vdd over six units of the filter's resistor, 10.2 uA at tt, sourced into the pump's input diode |
| idtc, imon | out | 10 uA sourced into the consumer's diode nMOS, 0.3 V to 1.3 V |
| vdd, vss | supply | |

The figures come from the start-up deck of the pfd_pump bench without mismatch (`signoff sim signoff/venfracsynth.toml pfd_pump --corner C --samples 0 -j 1`, one run at each corner), except the spread, which comes from the runs with eight samples below.

| Figure | tt | ss | ff |
|---|---|---|---|
| Output current into the pump (uA) | 10.20 | 8.09 | 12.81 |
| Same, over eight mismatch samples (uA) | 9.94 to 10.37 | 7.89 to 8.22 | 12.48 to 13.03 |
| idtc into a diode load (uA) | 9.995 | 10.33 | 10.27 |
| Time to reach 90% of the settled pump current after a 1 us supply ramp from zero (us) | 0.75 | 0.72 | 0.75 |
| Pump current with en low (nA) | 0.16 | 0.35 | 0.11 |
| Bias supply power, three outputs loaded (uW) | 145.4 | 130.3 | 170.3 |

The bias takes about 50 uW more than the beta multiplier alone did (95 uW at tt in the table this section gave before), for the divider (about 9 uA), the amplifier's tail and the resistor string. Before the change the pump's current followed the beta multiplier, 10.0 to 10.35 uA at the corners, so Icp times R followed R alone (1.2 times nominal at ss, 0.84 at ff), and at the crossings it reached 1.54 times nominal at ss with low R and C, which took the loop's bandwidth over 3 MHz (failure note "Bias: current spread at the crossings takes the loop bandwidth over 3 MHz").

## Loop filter

| Element | Value | Construction |
|---|---|---|
| C2, vctrl to vss | 1.75 pF | one cap_mim_m3_1 of 29.43 by 29.43 um |
| R, vctrl to C1 | 14.1 kohm at tt | res_high_po, 1.41 by 59.6 um |
| C1 | 35.0 pF | twenty units equal to C2 |

All MIM units are the same size, so C1/C2 is exactly 20, and each unit stays inside the 30 um side limit of the device. The resistor reads 16.9 kohm at ss and 11.8 kohm at ff.

While preset is high, a transmission gate ties vctrl to the middle of a res_high_po divider (two 0.35 by 30 um halves) that is switched on only during preset. The divider draws 28 uA at tt, 23 uA at ss and 34 uA at ff, and vctrl and the C1 node settle to 0.885 V (tt), 0.843 V (ss) and 0.927 V (ff), about 10 mV below vdd/2 because the divider's pMOS and nMOS switches differ. vctrl reaches 0.85 V 3.4 us after preset rises from an empty filter at tt. With preset low the divider and the gate are off and the filter sees only junction leakage (35 pA of supply current at tt).

| Port | Direction | Function |
|---|---|---|
| vctrl | inout | control voltage, filter node |
| preset | in | high ties vctrl to mid-window |
| vdd, vss | supply | |

## Loop gain

The loop's bandwidth follows Icp times R and the oscillator's gain over N. With the pump's current referred to the filter's own resistor, Icp times R moves only with the supply, so the bandwidth over the corners and crossings now spreads mostly with the ring's Kvco/f. The figures below come from runs of `signoff sim signoff/venfracsynth.toml model --corner C -j 1` at each corner, with the DTC's extraction as in the clock generator's configuration and every other block from its schematic. The crossings are in Crossings, section Pump, bias and filter path.

| Figure | tt | ss | ff |
|---|---|---|---|
| Icp at code 2 within 40 ps (uA) | 54.13 | 42.83 | 66.67 |
| R (kohm) | 14.00 | 16.77 | 11.70 |
| Icp times R (V) | 0.758 | 0.718 | 0.780 |
| Bandwidth over the 401 channels, lowest and highest (MHz) | 2.098 (791 MHz), 2.213 (422 MHz) | 1.807 (800 MHz), 2.006 (406 MHz) | 2.285 (400 MHz), 2.334 (712 MHz) |
| Lowest phase margin (deg) | 60.7 (422 MHz) | 61.0 (406 MHz) | 59.4 (400 MHz) |
| Worst spur within 25 MHz at 799 MHz after the LMS (dBc) | -48.9 (DAC sample 7) | -47.8 (DAC sample 7) | -55.5 (nominal DAC) |
| Jitter estimate, 10 kHz to 25 MHz at 799 MHz (ps rms) | 11.67 | not run | not run |
| CPU and wall time of signoff sim (min) | 10.7, 8.1 | 4.9, 3.2 | 6.1, 4.1 |

With the pump's current from the beta multiplier the same bench gave 2.064 to 2.177 MHz at tt, 2.379 to 2.638 MHz at ss and 1.839 to 1.875 MHz at ff (Loop model, section Results), and the crossings reached 3.53 MHz. Over the three corners and the four crossings the bandwidth now runs from 1.695 to 2.532 MHz and the phase margin from 58.6 to 61.0°.

The first version of the reference gave 10.0 uA at tt. There the bench gave 2.055 to 2.167 MHz, 60.7° and -49.7 dBc, and a jitter estimate of 11.80 ps against the 11.78 ps of the beta multiplier's pump current. The ring's noise sets most of the estimate (ring_bias 10.62 ps), the loop suppresses it up to its bandwidth, and Icp at code 2 had come out 0.4% lower than before. Scaling Icp in the model's transfer on the noise table of that run gave 0.067 ps less jitter for each percent of Icp, so the divider was moved to give 2% more current (10.2 uA). The estimate is now 11.67 ps: ring_bias 10.50, ring_white 3.70, ring_flicker 3.19, pump 1.01, bias_dtc 0.76, filter 0.61, dtc 0.38, bias_pump 0.21 and refbuf 0.04 ps. The bias's share through the pump fell from 0.52 ps to 0.21 ps with the new reference.

## Charge pump

### Current sources

The bias current (10.2 uA at tt) enters the diode M1 through its cascode M2, so M1 sits at the same drain voltage as the output mirrors. The current is built from units of a quarter of the bias current (2.55 uA at tt): a base of ten units and segments of 5, 10 and 20 units switched by icp0, icp1 and icp2. A segment is switched at its gate, through an nMOS pass device to the bias line or a pull-down to the rail, so no switch sits in the current path. The source side copies the same structure from a pMOS reference fed by a cascoded nMOS leg.

Every segment has its own cascode, so the current density in the cascodes does not change with the code. The cascode gates come from replicas of one cascode unit stacked on a res_high_po of 80 um length, which puts the mirror drains about 0.2 V from their rail at every corner. The bias current goes as the inverse of that resistor's sheet resistance, so the drop across it holds. The replicas are fed from a separate, uncascoded pMOS diode so that the bias has no state in which the cascode gate and the pMOS reference wait for each other.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Icp at tt (uA) | 25.5 | 38.25 | 51 | 63.75 | 76.5 | 89.25 | 102 | 114.75 |

At the other corners every code scales with the bias current, so code 0 gives 20.3 uA at ss and 32.1 uA at ff.

### Steering and the dump buffer

Each side steers its current with two transmission gates of the same size (an nMOS of 4/0.15 um and an lvt pMOS of 4/0.35 um), one to vctrl and one to the dump node, and the sink and the source use identical gates. One inverter on each of up, up_b, dn and dn_b drives the gates. The inverter on up_b gives up_on, which drives the nMOS half of the source's vctrl gate and the pMOS half of its dump gate, and the inverter on up gives up_off for the other two halves, so every inverter carries the same load and both gates of a side change together. Near mid-rail neither half of a gate conducts for part of each edge. The cascode node then floats briefly and recovers through the gate that opens, so each edge of the delivered pulse is set by the gate that closes. Both sides use the same circuit at the same node voltage, so a skew between a PFD output and its complement, or a channel charge released by a closing gate, moves both charges alike and cancels.

Between pulses sn and sp sit at the dump voltage, and during a pulse at vctrl. Every pulse therefore moves the charge of their capacitance (about 100 to 130 fF together, mostly the source cascodes) times the difference between dump and vctrl into vctrl, and the dump buffer must hold dump within a millivolt or two of vctrl across the window. The buffer is a folded cascode with complementary inputs. An lvt nMOS pair (40/1 um, 20 uA tail) covers the upper part of the window and an lvt pMOS pair in its own well covers the lower part. Both pairs fold into cascoded nMOS sinks of 30 uA, and a wide-swing pMOS mirror (30/0.5 um) on the pump's own cascode bias turns the two branches into the single output at dump, which carries a 0.5 pF MIM capacitor. The cascodes hold the drains of each input pair at equal voltages, so the buffer has no systematic offset from the drain voltages, and a pair whose tail runs out of headroom simply stops contributing. The mirror is kept short so that its pole lies well above the buffer's unity-gain frequency, and dump settles within a reference cycle after a disturbance.

At lock both pulses start together, so the source and sink leave the dump node at the same time and it barely moves. While one side pulses alone the capacitor holds dump and the buffer restores it before the next cycle. During acquisition, with one side on for a large part of the cycle, the dump node can leave vctrl, which costs accuracy only while the loop is far from lock.

| Port | Direction | Function |
|---|---|---|
| up, up_b | in | source steering from the PFD, complementary |
| dn, dn_b | in | sink steering from the PFD, complementary |
| icp0, icp1, icp2 | in | current code, Icp = (2.5 + 1.25 times code) times the bias current |
| ibias | in | bias current (10.2 uA at tt) sourced into a diode inside the pump |
| vctrl | inout | pump output |
| vdd, vss | supply | |

### Results

The DC figures come from benches/pump_dc.py, which holds vctrl with a source and sets up or dn statically at each code, at 0.5 V, vdd/2 and vdd - 0.5 V, without mismatch. It ran once at each corner by `signoff sim CONFIG pump_dc --corner C --samples 0 -j 1`, where CONFIG includes signoff/venfracsynth.toml and adds the bench on bias and pump. The headroom figures are the worst code's change of current from mid-window to its own end of the window. The former bias was run through the same bench with a netlist of its schematic in place of the present one.

| Figure | tt | ss | ff |
|---|---|---|---|
| Icp at code 0 and code 7, mid-window (uA) | 25.51, 114.75 | 20.26, 91.03 | 32.05, 144.21 |
| Up/down mismatch at code 0, at 0.5 V, mid and vdd - 0.5 V (%) | -0.27, -0.40, -0.53 | -0.32, -0.50, -0.68 | -0.23, -0.35, -0.47 |
| Source at vdd - 0.5 V against mid-window, worst code (%) | -0.15 | -0.31 | -0.11 |
| Sink at 0.5 V against mid-window, worst code (%) | -0.08 | -0.11 | -0.08 |
| Dump minus vctrl, both sides idle, at 0.5 V, mid and vdd - 0.5 V (mV) | -0.13, -0.35, -0.81 | -0.11, -0.44, -0.85 | -0.12, -0.30, -0.77 |
| Former bias: source headroom, worst code (%) | -0.15 | -1.05 | -0.12 |
| Former bias: dump minus vctrl (mV) | -0.14, -0.36, -0.83 | -0.01, -0.30, -0.64 | -0.18, -0.39, -1.00 |

At tt every code lies within 0.1% of 25.5 uA + 12.75 uA times code at mid-window and within 0.2% of it over the window, and the ratios of the codes hold within 0.2% at every corner. The headroom over the window is as good as or better than with the former bias at every corner, and at the crossings much better (Crossings, section Pump, bias and filter path), because the pump's current no longer rises at the hot crossings. At ss the lower current leaves the dump buffer 0.1 to 0.2 mV further from vctrl than before, within the range that ff and tt already had. The table that this section gave before (-0.5 to -0.8% and -0.33 to -1.01 mV at tt) came from runs without signoff's spice init file. The same circuit run without it gives those figures again (-0.49 to -0.77% and -0.33, -0.51 and -1.02 mV).

The charge figures come from the pfd_pump bench on the schematics of bias, pfd and pump, with the pump at code 0 and the pfd at trim code 128, in runs of `signoff sim signoff/venfracsynth.toml pfd_pump --corner C --samples 8 -j 1` at each corner (eight mismatch samples). The range given is over the eight samples. The draws of the samples are not those of the table this section gave before, because the bias has more devices.

| Figure | Point | tt | ss | ff |
|---|---|---|---|---|
| Net charge at zero offset (fC a cycle) | 0.5 V | -0.52 to 0.34 | -0.45 to 0.32 | -0.68 to 0.29 |
| | mid | -0.46 to 0.08 | -0.52 to 0.12 | -0.44 to 0.03 |
| | vdd - 0.5 V | -0.49 to 0.20 | -0.59 to 0.16 | -0.48 to 0.21 |
| Charge slope against offset (uA) | 0.5 V | 24.9 to 26.5 | 19.3 to 21.6 | 30.7 to 32.2 |
| | mid | 25.9 to 27.6 | 20.7 to 22.1 | 31.7 to 33.5 |
| | vdd - 0.5 V | 24.8 to 26.5 | 20.1 to 21.5 | 30.5 to 32.8 |
| Worst static phase error, magnitude (ps) | any | 24.1 | 27.8 | 24.6 |
| Change of charge over an offset's cycles (fC) | any | 0.022 | 0.023 | 0.039 |
| Net charge with hold high (fC over 40 ns) | mid | 0.0000 to 0.0001 | -0.0032 to -0.0031 | 0.0001 |
| Reset pulse on dn at zero offset (ps) | any | 210 to 220 | 289 to 306 | 159 to 165 |
| Pump supply power at code 0 (uW) | mid | 243 to 253 | 186 to 192 | 318 to 332 |

Static phase error of each sample (ps) is given below. A negative value means the loop settles with fb early.

| Sample | tt 0.5 V | tt mid | tt top | ss 0.5 V | ss mid | ss top | ff 0.5 V | ff mid | ff top |
|---|---|---|---|---|---|---|---|---|---|
| 1 | -9.3 | +1.3 | -8.2 | -12.7 | +1.6 | -7.9 | -6.0 | -0.9 | -7.4 |
| 2 | +14.1 | +16.0 | +18.3 | +23.1 | +24.4 | +27.8 | +11.1 | +11.4 | +14.1 |
| 3 | +9.0 | +7.3 | +7.7 | +15.3 | +10.5 | +10.9 | +9.2 | +6.7 | +7.1 |
| 4 | +5.8 | -3.3 | -6.5 | +4.3 | -6.2 | -3.2 | +10.2 | +1.0 | -5.1 |
| 5 | -2.7 | +11.9 | +7.5 | -3.9 | +14.7 | +8.4 | +0.2 | +8.4 | +7.1 |
| 6 | +2.8 | +6.3 | +12.1 | -0.9 | +4.1 | +12.1 | +8.6 | +8.5 | +13.0 |
| 7 | +24.1 | +13.7 | +11.5 | +25.4 | +16.3 | +10.5 | +24.6 | +10.5 | +13.0 |
| 8 | +15.3 | +16.7 | +14.6 | +22.4 | +22.6 | +22.5 | +14.7 | +13.4 | +11.3 |

The static phase error row (60 ps) is met at every corner, with 32 ps of margin at ss, the corner with the lowest Icp, and more elsewhere. Each sample keeps nearly the same error across the corners. At ss the errors over 5 ps are 0.5 to 1.7 times those at tt, 1.29 times at the median, close to the 1.26 by which Icp is lower there. Across the window a sample moves by up to 19 ps (ss sample 5), under the 41 ps spread between samples at ss, so most of the spread comes from mismatch that does not depend on vctrl. In eight mismatch samples of the pump_dc bench at tt (`signoff sim CONFIG pump_dc --corner tt --samples 8 -j 1`, draws of its own), the dump buffer's offset at mid-window spreads with a standard deviation of 1.4 mV, and the source current differs from the sink's by -0.4% on average with a standard deviation of 2.0%. Times the capacitance of sn and sp (about 0.12 pF) the offset gives about 0.16 fC, or 6 ps at 26 uA, and the current difference over a 215 ps reset pulse about 0.11 fC, or 4 ps. Together they come to about 7 ps, close to the 7 ps standard deviation of the tt samples at mid-window above.

### Testbench

benches/pfd_pump.py first runs benches/pfd_pump_bias.sp, which ramps the supply from zero, checks that the bias starts and times the pump's current to 90% of its settled value, which differs from corner to corner. It then runs benches/pfd_pump.sp, in which an ideal source holds vctrl and one transient is made for each point: 0.5 V, vdd - 0.5 V and vdd/2, in that order. alter sets the source before each transient, so every point starts from its own operating point. ref comes from a 50 ohm source through sky130_fd_sc_hd__inv_4, and fb and hold the same way (hold through sky130_fd_sc_hd__inv_2). sign drives a sky130_fd_sc_hd__dfxtp_1. The script writes the fb and hold sources, which the three transients share, into stimulus.spice:

1. Hold is high at the operating point, so the phase detector starts reset, and falls 2 ns after the first source edge, 8 ns before the first active edges.
2. fb is late by -40 ps for three reference cycles, then by 0 and by +40 ps for two cycles each. The net charge of each cycle is taken from the vctrl current, and the first cycle is not measured.
3. After the last point only, hold rises again while fb runs at 49 MHz. The charge over 40 ns is taken one cycle after hold rises, and up and dn must not pulse between the rise of hold and the end of that window.

The static phase error is the zero of a straight line fitted to the mean charge a cycle against the offset, and icp_ua is the slope of that line. drift_fc is the change between the first and last measured cycle of an offset. The solver uses KLU with reltol = 3e-5 and a 1 ns step limit.

Each point has a transient of its own because a step of vctrl leaves the mirror drains of the segments that are switched off charging through their cascodes for about 30 cycles at tt and longer at ff. The charging current is nearly constant, so it moves the charge a cycle without showing in drift_fc (failure note "Pump charge that depended on the bench's history"). Holding the phase detector reset at the operating point removes the random start state of its dynamic flip-flops, after which one cycle of pulses brings the cascode gate lines to their periodic state.

The comparisons below were made before the pump's current was referred to the filter's resistor.

| Comparison (static phase error) | Runs | Largest change (ps) |
|---|---|---|
| Six settling cycles and three measured cycles an offset, same transients | tt and ss without mismatch, tt samples 1 and 7, ss samples 1 and 2 | 0.16 |
| Forty settling cycles, same transients | ff without mismatch | 0.21 |
| Former bench at 0.5 V, one transient with three cycles an offset after five settling cycles | tt, ss and ff, without mismatch and samples 1 to 8 | 0.92 |
| Former bench at mid-window, six settling cycles after a step from vdd - 0.5 V | the same | 1.02 (ss) |
| Former bench at vdd - 0.5 V, six settling cycles after a step from 0.5 V | the same | -5.1 to -8.3 at tt, -0.3 to -1.6 at ss, -1.0 to -2.8 at ff |

With sixty cycles after each step in place of six, the former bench came within 0.12 ps of this one at vdd - 0.5 V and mid-window at tt without mismatch (2.30 and 8.70 ps, against 8.54 and 8.54 ps with six and 2.22 and 8.78 ps here) and at ss sample 7 (-24.42 and -16.83 ps, against -22.9 and -17.5 ps with six and -24.49 and -16.71 ps here). At ff without mismatch sixty cycles were not enough, and the charge at -40 ps was still moving towards the value of a transient started at that point. For the ss and ff samples the former bench's figures are the one-decimal values of the table that this section gave before, except ss samples 1 and 2, which were rerun.

One run takes 21 to 29 s of CPU time on one thread (mean 23 s at tt, 22 s at ss and 28 s at ff) in the 24 runs of the results above, and 23 to 28 s at the crossings. Before the bias changed, runs took 28 to 42 s (mean 34 s) while other simulations kept the load average of the eight cores at 5 to 7. The former bench took 57 to 84 s at the eight tt samples in a run of `signoff sim signoff/venfracsynth.toml pfd_pump --corner tt -j 1` under a similar load, and 160 to 255 s had been recorded for it under a heavier one. Run back to back at tt without mismatch, the former bench took 49.3 and 46.8 s and this one 27.5 and 23.8 s. ngspice took 9 550 time points (accepted and rejected) and 37 300 iterations for this bench at tt without mismatch, against 19 700 and 74 900 for the former one.

benches/pump_dc.py runs benches/pump_dc.sp, which holds vctrl at 0.5 V, vdd/2 and vdd - 0.5 V with a source and, at each of the eight codes, takes an operating point with both sides idle, with the source alone and with the sink alone. It writes every reading to a file, and the script fails when any of the 72 is missing, is not a number or has the wrong sign. tests/test_pump_dc.py holds its figures to known answers. A run takes a few seconds.

The solver settings of the pfd_pump bench were kept. On the former bench at tt without mismatch, reltol = 1e-4 took 37% fewer time points and moved the phase errors by up to 1.1 ps, and a 4 ns step limit took 2% fewer and moved them by up to 0.4 ps. On the former bench a step limit of 50 ps moved every phase error of tt sample 7 by less than 0.1 ps.

### Known limits

The spread of the static phase error is set mostly by the random offset of the dump buffer, whose folding sinks and top mirror carry more current than the input pairs and so add their own mismatch. The up/down current ratio spreads by 1.6% and 2.0% (one standard deviation) in two sets of eight samples at tt, which is not well under 2%. The reference devices of the two mirrors (four units each) dominate it and were not enlarged in this version.

The pump draws 243 to 253 uW at code 0 at tt, about 70 uW more than the version with the single-stage buffer, because the folded cascode carries 80 uA. Its current follows the bias, so it draws 186 to 192 uW at ss and 318 to 332 uW at ff.

The pump's current follows the supply and the sheet resistance of res_high_po, so at ss it is 21% under that at tt, and the static phase error rises by about the same ratio there (27.8 ps worst over the ss samples against 24.1 ps at tt). Noise on the supply reaches Icp through the divider, and no supply rejection has been measured.

The dump buffer's currents follow the pump's bias as well, so they are 21% lower at ss than at tt. The reset pulse into the pump runs from 289 to 306 ps over the ss samples, so mismatch takes it past the 300 ps end of the phase detector's design window.

### Planted fault

tests/faults/pump_source_units.patch draws the always-on 25 uA source segment (M21) with 5 units instead of 10, as if copied from the 12.5 uA segment. In a copy of the tree with the patch applied, one run of `signoff sim signoff/venfracsynth.toml pfd_pump --corner tt --samples 0` gave a static phase error of 317.6 to 410 ps over the three control voltages, against the row's 60 ps. The fault entry in signoff/venfracsynth.toml (fails = "spec:static_phase_error") reruns the row with the patch at every corner and sample in each sign-off run.
