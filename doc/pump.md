# Charge pump, loop filter and bias

The pump is a cascoded current-steering design. Each of its two current sources runs all the time, and a pair of transmission gates steers the current either into vctrl or into a dump node that a unity-gain buffer holds at vctrl. The cascode drains therefore see the same voltage whichever way the current goes, which removes the charge sharing of a switched-source pump. The bias block supplies the pump, the DTC and the monitor with 10 uA each from a beta multiplier, and the loop filter is a passive second-order network with a preset to mid-window.

## Bias

A beta multiplier sets the current. M1 (4/2 um) is the diode, M2 is four copies of M1 with R1 in its source, and the pMOS mirror M3/M4 (four fingers of 8/2 um) closes the loop. R1 is a res_high_po of 1.41 um by 36.3 um (about 8.6 kohm). Three more copies of M3 source the outputs, so each output is a plain pMOS drain without a cascode. Its current moves by 1.5% as the output goes from 0.3 V to 1.3 V, which was judged good enough without the headroom a cascode would take.

The zero-current state is left through node kick. A weak pull-up (1/8 um) holds kick high while the core is off, so M10 pulls the pMOS gate down. Once the core runs, M9 pulls kick to about 30 mV and M10 is off. With en low the pMOS gate is tied to vdd, the nMOS gate to vss and kick to vss, and no current flows.

| Port | Direction | Function |
|---|---|---|
| en | in | high turns the bias on |
| ipump, idtc, imon | out | 10 uA sourced into the consumer's diode nMOS, 0.3 V to 1.3 V |
| vdd, vss | supply | |

| Figure | tt | ss | ff |
|---|---|---|---|
| Output current into the pump (uA) | 10.01 | 10.35 | 10.29 |
| Output current into a diode load (uA) | 9.995 | 10.32 | 10.28 |
| Time to reach 9 uA after a 1 us supply ramp from zero (us) | 0.68 | 0.75 | 0.69 |
| Output current with en low (nA) | 0.3 | 0.7 | 0.2 |
| Bias supply power, three outputs loaded (uW) | 95 | 92 | 104 |

The current barely moves across the corners. A beta multiplier gives 1/(mu R^2), but the corners pair low mobility with high resistance and high temperature (ss) and high mobility with low resistance and low temperature (ff), and the two terms largely cancel here. The filter's resistor, of the same material, reads +20% at ss and -16% at ff, so Icp times R follows R alone: about 1.2 times nominal at ss and 0.84 at ff, not the 1.37 and 0.77 that a 1/(mu R) dependence would give. The Icp table of the sequencer should be set from these figures.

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

## Charge pump

### Current sources

The 10 uA from the bias enters the diode M1 through its cascode M2, so M1 sits at the same drain voltage as the output mirrors. The current is built from units of 2.5 uA: a base of ten units (25 uA) and segments of 5, 10 and 20 units switched by icp0, icp1 and icp2. A segment is switched at its gate, through an nMOS pass device to the bias line or a pull-down to the rail, so no switch sits in the current path. The source side copies the same structure from a pMOS reference fed by a cascoded nMOS leg.

Every segment has its own cascode, so the current density in the cascodes does not change with the code. The cascode gates come from replicas of one cascode unit stacked on a res_high_po of 80 um length, which puts the mirror drains about 0.2 V from their rail at every corner. The replicas are fed from a separate, uncascoded pMOS diode so that the bias has no state in which the cascode gate and the pMOS reference wait for each other.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Icp (uA) | 25 | 37.5 | 50 | 62.5 | 75 | 87.5 | 100 | 112.5 |

### Steering and the dump buffer

Each side steers its current with two transmission gates of the same size (an nMOS of 4/0.15 um and an lvt pMOS of 4/0.35 um), one to vctrl and one to the dump node, and the sink and the source use identical gates. One inverter on each of up, up_b, dn and dn_b drives the gates. The inverter on up_b gives up_on, which drives the nMOS half of the source's vctrl gate and the pMOS half of its dump gate, and the inverter on up gives up_off for the other two halves, so every inverter carries the same load and both gates of a side change together. Near mid-rail neither half of a gate conducts for part of each edge. The cascode node then floats briefly and recovers through the gate that opens, so each edge of the delivered pulse is set by the gate that closes. Both sides use the same circuit at the same node voltage, so a skew between a PFD output and its complement, or a channel charge released by a closing gate, moves both charges alike and cancels.

Between pulses sn and sp sit at the dump voltage, and during a pulse at vctrl. Every pulse therefore moves the charge of their capacitance (about 100 to 130 fF together, mostly the source cascodes) times the difference between dump and vctrl into vctrl, and the dump buffer must hold dump within a millivolt or two of vctrl across the window. The buffer is a folded cascode with complementary inputs. An lvt nMOS pair (40/1 um, 20 uA tail) covers the upper part of the window and an lvt pMOS pair in its own well covers the lower part. Both pairs fold into cascoded nMOS sinks of 30 uA, and a wide-swing pMOS mirror (30/0.5 um) on the pump's own cascode bias turns the two branches into the single output at dump, which carries a 0.5 pF MIM capacitor. The cascodes hold the drains of each input pair at equal voltages, so the buffer has no systematic offset from the drain voltages, and a pair whose tail runs out of headroom simply stops contributing. The mirror is kept short so that its pole lies well above the buffer's unity-gain frequency, and dump settles within a reference cycle after a disturbance.

At lock both pulses start together, so the source and sink leave the dump node at the same time and it barely moves. While one side pulses alone the capacitor holds dump and the buffer restores it before the next cycle. During acquisition, with one side on for a large part of the cycle, the dump node can leave vctrl, which costs accuracy only while the loop is far from lock.

| Port | Direction | Function |
|---|---|---|
| up, up_b | in | source steering from the PFD, complementary |
| dn, dn_b | in | sink steering from the PFD, complementary |
| icp0, icp1, icp2 | in | current code, Icp = 25 uA + 12.5 uA times code |
| ibias | in | 10 uA sourced by the bias into a diode inside the pump |
| vctrl | inout | pump output |
| vdd, vss | supply | |

### Results

The DC figures hold vctrl with a source and set up or dn statically, at code 0 with no mismatch (schematic, one ngspice run per corner).

| Figure | Point | tt | ss | ff |
|---|---|---|---|---|
| Icp at code 0 (uA) | mid-window | 25.0 | 25.9 | 25.7 |
| Up/down mismatch at code 0 | whole window | -0.5 to -0.8% | -0.3 to -0.6% | -0.6 to -1.0% |
| Dump minus vctrl, both sides idle (mV) | 0.5 V, mid, vdd - 0.5 V | -0.33, -0.51, -1.01 | -0.12, -0.39, -0.73 | -0.41, -0.57, -1.26 |

Every code stays within 0.7% of 25 uA + 12.5 uA times code at tt over the whole window, for both the source and the sink. At ss the source at vdd - 0.5 V is 3.2% above nominal at code 3 and 2.2% above at code 7, the sink 3.8% above at both, so all eight codes work at the top of the window. These figures follow the bias current, which is about 3.5% high at ss.

The charge figures come from the pfd_pump bench on the schematics of bias, pfd and pump, with the pump at code 0 and the pfd at trim code 128, in one run of `signoff sim signoff/venfracsynth.toml pfd_pump --corner tt,ss,ff --samples 8 -j 1` (eight mismatch samples at each corner). The range given is over the eight samples.

| Figure | Point | tt | ss | ff |
|---|---|---|---|---|
| Net charge at zero offset (fC a cycle) | 0.5 V | -0.69 to 0.88 | -0.97 to 1.10 | -0.62 to 0.73 |
| | mid | -0.77 to 0.43 | -1.03 to 0.45 | -0.61 to 0.39 |
| | vdd - 0.5 V | -0.66 to 0.73 | -0.98 to 0.66 | -0.56 to 0.68 |
| Charge slope against offset (uA) | 0.5 V | 23.7 to 25.6 | 24.6 to 26.6 | 24.2 to 26.3 |
| | mid | 25.3 to 26.9 | 26.8 to 28.1 | 25.0 to 26.8 |
| | vdd - 0.5 V | 24.3 to 26.5 | 26.0 to 27.8 | 24.2 to 26.7 |
| Worst static phase error, magnitude (ps) | any | 32.1 | 40.3 | 28.2 |
| Change of charge over an offset's cycles (fC) | any | 0.019 | 0.027 | 0.082 |
| Net charge with hold high (fC over 40 ns) | mid | 0.0000 to 0.0001 | -0.0031 to -0.0030 | 0.0000 to 0.0001 |
| Reset pulse on dn at zero offset (ps) | any | 195 to 215 | 272 to 301 | 146 to 161 |
| Pump supply power at code 0 (uW) | mid | 233 to 247 | 231 to 242 | 250 to 268 |

Static phase error of each sample (ps) is given below. A negative value means the loop settles with fb early.

| Sample | tt 0.5 V | tt mid | tt top | ss 0.5 V | ss mid | ss top | ff 0.5 V | ff mid | ff top |
|---|---|---|---|---|---|---|---|---|---|
| 1 | +17.6 | +29.6 | +14.1 | +23.3 | +37.5 | +21.2 | +16.0 | +23.5 | +11.2 |
| 2 | +29.4 | +28.6 | +26.3 | +37.4 | +37.9 | +37.0 | +27.1 | +23.1 | +22.1 |
| 3 | -17.8 | -13.4 | -26.5 | -24.7 | -14.4 | -19.4 | -10.5 | -11.0 | -27.9 |
| 4 | +1.9 | +1.0 | +0.7 | +1.7 | -0.1 | +7.5 | +4.5 | +4.9 | -0.8 |
| 5 | -10.3 | -5.8 | -17.0 | -12.5 | -4.7 | -6.8 | -6.4 | -5.0 | -20.1 |
| 6 | -0.3 | -2.6 | -0.9 | -3.8 | -2.6 | +7.6 | +4.9 | +0.1 | -3.6 |
| 7 | -32.1 | -16.5 | -29.1 | -40.3 | -16.7 | -24.5 | -24.7 | -14.8 | -28.2 |
| 8 | -4.1 | +3.2 | -14.0 | -5.9 | +6.6 | -8.1 | +2.2 | +1.8 | -13.8 |

The static phase error row (60 ps) is met at every corner, with 20 ps of margin at ss and more elsewhere. Each sample keeps nearly the same error across the corners. Across the window it moves by up to 24 ps (ss sample 7), well under the 78 ps spread between samples, so most of the spread comes from mismatch that does not depend on vctrl. Over eight samples of a DC run at tt, the dump buffer's offset spreads with a standard deviation of 3.9 mV and the idle sink current exceeds the source current by 1.4% on average, with a standard deviation of 1.6%. The offset, times the capacitance of sn and sp, accounts for about 0.45 fC (18 ps) of spread, and the current ratio for about 4 ps, so the buffer offset sets most of the remaining error.

### Testbench

benches/pfd_pump.py first runs benches/pfd_pump_bias.sp, which ramps the supply from zero and checks that the bias starts. It then runs benches/pfd_pump.sp, in which an ideal source holds vctrl and one transient is made for each point: 0.5 V, vdd - 0.5 V and vdd/2, in that order. alter sets the source before each transient, so every point starts from its own operating point. ref comes from a 50 ohm source through sky130_fd_sc_hd__inv_4, and fb and hold the same way (hold through sky130_fd_sc_hd__inv_2). sign drives a sky130_fd_sc_hd__dfxtp_1. The script writes the fb and hold sources, which the three transients share, into stimulus.spice:

1. Hold is high at the operating point, so the phase detector starts reset, and falls 2 ns after the first source edge, 8 ns before the first active edges.
2. fb is late by -40 ps for three reference cycles, then by 0 and by +40 ps for two cycles each. The net charge of each cycle is taken from the vctrl current, and the first cycle is not measured.
3. After the last point only, hold rises again while fb runs at 49 MHz. The charge over 40 ns is taken one cycle after hold rises, and up and dn must not pulse between the rise of hold and the end of that window.

The static phase error is the zero of a straight line fitted to the mean charge a cycle against the offset, and icp_ua is the slope of that line. drift_fc is the change between the first and last measured cycle of an offset. The solver uses KLU with reltol = 3e-5 and a 1 ns step limit.

Each point has a transient of its own because a step of vctrl leaves the mirror drains of the segments that are switched off charging through their cascodes for about 30 cycles at tt and longer at ff. The charging current is nearly constant, so it moves the charge a cycle without showing in drift_fc (failure note "Pump charge that depended on the bench's history"). Holding the phase detector reset at the operating point removes the random start state of its dynamic flip-flops, after which one cycle of pulses brings the cascode gate lines to their periodic state.

| Comparison (static phase error) | Runs | Largest change (ps) |
|---|---|---|
| Six settling cycles and three measured cycles an offset, same transients | tt and ss without mismatch, tt samples 1 and 7, ss samples 1 and 2 | 0.16 |
| Forty settling cycles, same transients | ff without mismatch | 0.21 |
| Former bench at 0.5 V, one transient with three cycles an offset after five settling cycles | tt, ss and ff, without mismatch and samples 1 to 8 | 0.92 |
| Former bench at mid-window, six settling cycles after a step from vdd - 0.5 V | the same | 1.02 (ss) |
| Former bench at vdd - 0.5 V, six settling cycles after a step from 0.5 V | the same | -5.1 to -8.3 at tt, -0.3 to -1.6 at ss, -1.0 to -2.8 at ff |

With sixty cycles after each step in place of six, the former bench came within 0.12 ps of this one at vdd - 0.5 V and mid-window at tt without mismatch (2.30 and 8.70 ps, against 8.54 and 8.54 ps with six and 2.22 and 8.78 ps here) and at ss sample 7 (-24.42 and -16.83 ps, against -22.9 and -17.5 ps with six and -24.49 and -16.71 ps here). At ff without mismatch sixty cycles were not enough, and the charge at -40 ps was still moving towards the value of a transient started at that point. For the ss and ff samples the former bench's figures are the one-decimal values of the table that this section gave before, except ss samples 1 and 2, which were rerun.

One run takes 28 to 42 s of CPU time on one thread (mean 34 s) in the 24 runs of the results above, made while other simulations kept the load average of the eight cores at 5 to 7. The former bench took 57 to 84 s at the eight tt samples in a run of `signoff sim signoff/venfracsynth.toml pfd_pump --corner tt -j 1` under a similar load, and 160 to 255 s had been recorded for it under a heavier one. Run back to back at tt without mismatch, the former bench took 49.3 and 46.8 s and this one 27.5 and 23.8 s. ngspice took 9 550 time points (accepted and rejected) and 37 300 iterations for this bench at tt without mismatch, against 19 700 and 74 900 for the former one.

The solver settings were kept. On the former bench at tt without mismatch, reltol = 1e-4 took 37% fewer time points and moved the phase errors by up to 1.1 ps, and a 4 ns step limit took 2% fewer and moved them by up to 0.4 ps. On the former bench a step limit of 50 ps moved every phase error of tt sample 7 by less than 0.1 ps.

### Known limits

The spread of the static phase error is set mostly by the random offset of the dump buffer, whose folding sinks and top mirror carry more current than the input pairs and so add their own mismatch. The up/down current ratio spreads by 1.6% (one standard deviation) over the tt samples, which is not yet well under 2%. The reference devices of the two mirrors (four units each) dominate it and were not enlarged in this version.

The pump draws 230 to 270 uW at code 0, about 70 uW more than the version with the single-stage buffer, because the folded cascode carries 80 uA.

The pump's inputs are now one inverter each (4/0.15 um pMOS and 2/0.15 um nMOS on every one of up, up_b, dn and dn_b), so the copy of the pump's input gates in the pfd bench no longer matches the pump.
