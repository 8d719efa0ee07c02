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

Each side steers its current with two transmission gates of the same size (an nMOS of 2/0.15 um and an lvt pMOS of 2/0.35 um), one to vctrl and one to the dump node, and the sink and the source use identical gates. Near mid-rail neither half of a gate conducts, so gates driven straight from complementary signals would leave the cascode node open around every crossing. A small timing circuit on each side prevents this: an inverter chain from up_b (or dn_b) drives the vctrl gate, and a NAND of up (or dn) with the delayed signal drives the dump gate, so the dump gate opens before the vctrl gate closes and closes only after it has opened. Both sides use the same circuit, so a skew between a PFD output and its complement moves both charges alike and cancels.

The dump buffer is a single-stage follower with two input pairs in parallel: an lvt nMOS pair with an lvt pMOS mirror for the upper part of the window and an lvt pMOS pair (in its own well) with an nMOS mirror for the lower part. The two outputs are tied to the dump node, which carries a 0.5 pF MIM capacitor. Each pair has a 20 uA tail, and a pair whose tail runs out of headroom simply stops contributing, so the follower stays balanced across the whole window. The buffer only has to carry the difference of the two currents in steady state, and the capacitor holds the dump node during a pulse. During acquisition, with one side on for a large part of the cycle, the dump node can leave vctrl, which costs accuracy only while the loop is far from lock.

| Port | Direction | Function |
|---|---|---|
| up, up_b | in | source steering from the PFD, complementary |
| dn, dn_b | in | sink steering from the PFD, complementary |
| icp0, icp1, icp2 | in | current code, Icp = 25 uA + 12.5 uA times code |
| ibias | in | 10 uA sourced by the bias into a diode inside the pump |
| vctrl | inout | pump output |
| vdd, vss | supply | |

### Results

The DC figures hold vctrl with a source and set up or dn statically. The net charge and static phase error come from the pfd_pump bench (a stand-in PFD of kit standard cells with the same ports, reset pulse 277 ps at tt, 382 ps at ss and 212 ps at ff, at code 0, no mismatch).

| Figure | Point | tt | ss | ff |
|---|---|---|---|---|
| Icp at code 0 (uA) | mid-window | 25.0 | 25.9 | 25.7 |
| Up/down mismatch at code 0 | whole window | -0.5 to -0.8% | -0.3 to -0.6% | -0.6 to -1.0% |
| Dump minus vctrl, both sides idle (mV) | 0.5 V, mid, vdd - 0.5 V | +6.2, -1.7, -9.0 | +7.0, -1.6, -10.2 | +6.5, -1.6, -8.3 |
| Net charge at zero offset (fC a cycle) | 0.5 V, mid, vdd - 0.5 V | 0.48, 0.66, 0.03 | 0.89, 0.63, 0.44 | 0.33, 1.00, -0.14 |
| Static phase error (ps) | 0.5 V, mid, vdd - 0.5 V | -17.6, -26.7, -2.7 | -34.2, -24.9, -20.9 | -9.5, -38.6, +4.0 |
| Net charge with hold high (fC over 100 ns) | mid | 0.18 | -0.004 | 0.76 |
| Pump supply power at code 0 (uW) | mid | 176 | 171 | 191 |

A negative static phase error means the loop settles with fb early. The bench takes 180 s (tt), 179 s (ss) and 200 s (ff) of CPU time on one thread.

### Known limits

The net charge at the lowest code reaches 1.0 fC at ff in mid-window, at the edge of its 1 fC budget, and stays positive at almost every point. It comes from the overlap of the two gates of a side, during which the share of current that each gate takes depends on how far its halves are turned on. The nMOS half of the sink's vctrl gate, whose source sits below vctrl, turns on only near the top of its gate swing, so the sink gives less charge to vctrl during the overlap than the source does. Wider gates make this worse and narrower gates move it around the window without removing it.

At ss the source side loses current at the top of the window for codes 4 and above (-4.8% at code 4, -19% at code 7 at 1.21 V), because the lvt half of the gate and the cascode share the last 0.5 V. The codes in use at ss are expected to be lower, since Icp times R is high there.
