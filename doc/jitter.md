# Random-jitter estimate

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the random jitter of venfracsynth is an estimate. It is assembled from sensitivities that transients measure and from the kit's device noise models in .noise runs, at bias points that the transients give. Each source is expressed as a spectrum against offset frequency, shaped by the loop and integrated from 10 kHz to 25 MHz at 799 MHz. All figures here come from the schematics, and every one is an estimate. A transient without noise shows no random jitter, and none is quoted from one.

venfracsynth/jitter.py holds the runs and the arithmetic. `sources()` runs every deck at the corner of the header it is given and returns the spectra, and `integrate()` shapes and integrates them with a loop transfer that the caller supplies.

## Ring

### Impulse sensitivity

benches/isf.sp runs the ring with its combiner and real loads (prescaler with mc low, one sky130_fd_sc_hd__clkbuf_16 input and 100 fF), at the band and vctrl that `osc.preset` finds for 799 MHz at the corner. Ideal current sources, which are bench stimuli and not part of the circuit, inject 48 triangular kicks of 10 ps into two node types: an inner ring node (n1, loaded by the next stage) and an output node (ph, also loaded by the combiner). The other four nodes repeat these two types half a cycle or a stage later.

Each node type gets 20 kicks of 1 fC whose phases step through the cycle by the golden ratio, and four of them are repeated with 2 fC at the same phase two slots later. The slots are six cycles apart. The kicks are placed by the period of the kick deck itself, which a first run of the same deck without kicks gives over an even number of clk_out periods. The preset's period may lie up to 0.1 % away, and a 0.05 % error once turned the golden-ratio steps into about 3/8 of a cycle and bunched the kicks at eight phases (doc/failures/jitter-kick-phase-bunching.md). One least-squares fit over all clk_out edges holds the start, the period, an alternating term for the prescaler's load on every other edge, and one step for each kick. Edges within 3.5 cycles after a kick are left out, because the ring's amplitude takes three to four cycles to recover. The sensitivity h(θ) = Δφ/Δq (rad/C) is read at the kick's phase after the last rising crossing of the kicked node, and a periodic cubic spline joins the 20 single-charge points. The run fails when the 2 fC kicks give a sensitivity more than 10 % away from their 1 fC partners. The normalised ISF is Γ = h·qmax, with qmax = C·VDD and the node capacitance C taken as the current that the held stage drives into the node at its rising crossing over the node's slope there.

The run uses trap with 100 steps a cycle. A trial of an earlier schedule with 200 steps a cycle gave the same rms sensitivity within 1 %, while the small mean of h moved by 4 % of its rms.

### Stage noise through the cycle

benches/noise_ring.sp holds one ring_stage with ideal sources on its inputs, on vn and vp, and on both outputs through noiseless 1 Ω resistors, so the noise across the resistor is the short-circuit noise current into the node. The held voltages are those of the kick run's last unkicked cycle at 32 points, for each node type, with phase 0 at the rising crossing of the node as for the kicks. At each point an operating point, two more with vn and vp raised by 1 mV, and a .noise run from 1 kHz to 1 GHz are taken. The default solver is used, because KLU breaks .noise.

ngspice reports each device's noise and its flicker part. For node type k with n_k nodes, the white part of each device W(θ) is the median of its non-flicker noise from 1 MHz up, and its flicker part is F(θ, f). White noise folds down from every harmonic, and each device's flicker reaches the phase through its own mean product with h:

    (2πf)² S_φ(f) = Σ_k n_k [ mean(h² W) + Σ_devices mean(h √F)² ]

with n = 4 for the inner nodes and 2 for ph and ph_b. The white and flicker parts are kept as the sources ring_white and ring_flicker.

### Ring bias

benches/noise_ring_bias.sp runs ring_bias at the preset vctrl and band, with three ring stages whose inputs sit at the rails as the gate load of vn and vp. A noiseless behavioural source forms the frequency deviation k_n·v(vn) + k_p·v(vp), where k_n = Σ n_k mean(h·∂I/∂vn) / 2π and k_p likewise, from the held-stage currents. Its .noise output is the frequency noise S_f, and S_φ = S_f / f².

The same sensitivities, multiplied by ∂vn/∂vctrl and ∂vp/∂vctrl from the bias run, predict the oscillator gain. This check ties the ISF's low-frequency content to a measured figure. The run fails when the prediction lies outside 0.75 to 1.33 times the gain that `osc.preset` measures.

## Pump, bias and filter

benches/noise_pump.sp holds the bias cell, the pump at code 2 and the filter, with vctrl held at the preset voltage through a noiseless 1 Ω resistor. The pump is held in three steering states: up and dn both on, up alone and dn alone. In a locked cycle both sides steer into vctrl for the reset pulse (pfd_reset_s) and one side alone for the zero-charge offset (pump_offset_s), which gives duty shares d of about 1 % and 0.05 % at tt. White noise is weighted by d, because it folds from every harmonic of the reference, and flicker by d². The white weighting is an upper bound when the noise bandwidth is below the inverse of the pulse width. The bias cell's devices are listed apart as bias_pump. With both sides on, their noise reaches source and sink alike and mostly cancels.

The filter's noise into the held vctrl is its resistor's thermal noise through C1, taken from the kit models with the preset off, and it needs no duty weighting.

## Reference buffer and DTC

benches/noise_edges.sp runs one rising edge through refbuf (from 50 Ω, a sky130_fd_sc_hd__inv_2 and 20 fF of MIM, with the pfd as load) and one div edge through the DTC at the parameters' preset gain and code 128 (bias cell, fb loaded by 10 fF of MIM and two kit inverters). benches/noise_edges_frozen.sp then holds each refbuf stage with its input at the value it had when its output crossed mid-rail and its output at mid-rail, and the first DTC cell with clear released, its fire switch on and its ramp node at the threshold of its watch inverter, which a DC sweep in the same deck finds.

An edge set by a current I charging a node for a ramp time t moves by t/I times the mean noise current over the ramp. White current noise W therefore gives each edge W·t / 2I² of variance, a one-sided time noise of W·t / (I²·fref) at the reference rate, and flicker gives (t/I)²·F(f). For refbuf, t is half the supply over the output slope at mid-rail. For the DTC, t is the trip threshold over each cell's slope there, and the nine cells' own devices add in power. The gain DAC and the bias drive the starving gates of all cells at once, so their noise moves the whole chain by Σt / I times it, and the bias part is listed as bias_dtc.

## Loop and integration

`integrate(sources, transfer)` interpolates each spectrum on a grid of 400 points a decade, multiplies it by |transfer|² of its kind and integrates from 10 kHz to 25 MHz. The rms phase over 2π·799 MHz gives the jitter of each source and their root sum of squares.

| Kind | Spectrum | Transfer entry |
|---|---|---|
| vco | free-running phase of the ring, rad²/Hz | output phase over ring phase |
| reference | time of the reference or fb edge, s²/Hz, taken as phase by (2π·fref)² | output phase over reference phase |
| pump | current into vctrl, A²/Hz | output phase over that current, rad/A |

The model bench applies its own sampled loop to the same sources at tt. `loop_transfer()` gives a closed-form continuous loop with half a reference period of delay, which the module's own run and its tests use, with the tt figures of the charge pump and closed-loop bench notes: Icp = 50 µA, R = 14.1 kΩ, C1 = 35 pF, C2 = 1.75 pF, Kvco = 188 MHz/V and N = 15.98. Its closed-loop bandwidth is 2.06 MHz.

## Results

Run: the model bench at tt, `signoff sim signoff/venfracsynth.toml model --corner tt`, on the ring with lvt switches and a bias chain four times wider (doc/ring.md) and the extracted DTC. Its jitter stage runs `sources()` with the parameters that the same run measured, shapes them with the model's sampled loop at 15 + 64225/65536 (doc/model.md) and integrates them. Every figure is an estimate.

| Source | Jitter, 10 kHz to 25 MHz (ps rms) | Ring before |
|---|---|---|
| ring_bias (flicker of the bias chain) | 5.34 | 10.59 |
| ring_white | 3.88 | 3.72 |
| ring_flicker | 2.96 | 3.23 |
| pump | 1.01 | 0.99 |
| bias_dtc | 0.76 | 0.66 |
| filter | 0.63 | 0.62 |
| bias_pump | 0.53 | 0.52 |
| dtc | 0.38 | 0.34 |
| refbuf | 0.04 | 0.04 |
| Total | 7.39 | 11.78 |

The estimate meets the specification's 15 ps and the 12 ps stretch row at tt, the latter by 4.6 ps. The ring bias still gives the largest part, referred to vctrl 0.65 µV/√Hz at 10 kHz and 0.11 µV/√Hz at 1 MHz (1.39 and 0.23 before). Because it drives all six starved halves at once, its noise is not averaged over the stages. Within it the vn diode gives 3.30 ps, the vp diode 2.37 ps, the vp copy 2.26 ps, the reference diode 1.89 ps and the control copy 1.00 ps. doc/plots/noise.png shows L(f) of each shaped source and the total, drawn by doc/plots/noise.py from the noise.csv of this run.

The figures below come from `python3 -m venfracsynth.jitter` with the signoff variables set to the header, netlist and params.json of that run, outside signoff, one thread. It runs the same decks at the same points, so its spectra are the model bench's, and its closed-form loop gives 7.62 ps in total.

| ISF figure | Inner node (n1) | Output node (ph) |
|---|---|---|
| Kicks at 1 fC, at 2 fC | 20, 4 | 20, 4 |
| Node capacitance (fF) | 61.4 | 77.5 |
| qmax = C·VDD (fC) | 110.4 | 139.6 |
| Kick charge over qmax | 0.9 % | 0.7 % |
| Γ rms, Γ mean, largest Γ | 0.799, 0.007, 1.65 | 1.027, 0.008, 1.92 |
| 2 fC sensitivity over 1 fC at the same phase | 1.020 | 1.010 |
| Largest difference between the pairs, over the largest h | 3.3 % | 3.0 % |

| Run figure | tt |
|---|---|
| Band, vctrl (V) | 12, 0.845 |
| Ring frequency in the kick run (MHz) | 799.01 |
| Fit residual of the clk_out edges (fs rms) | 28 |
| Oscillator gain from the ISF and held stages (MHz/V) | 210.8 |
| Oscillator gain from osc.preset (MHz/V) | 191.9 |
| DTC trip threshold (V), cell current (µA) | 0.773, 947 |
| DTC ramps, loaded and unloaded cells, sum at code 128 (ps) | 189 to 194, 74 to 76, 1145 |

The ISF predicts an oscillator gain 10 % above the measured one.

| Step | CPU (s) |
|---|---|
| osc.preset | 24.9 |
| kick deck's period and kick run | 99.7 |
| held ring stage, 64 points | 0.7 |
| ring bias | 0.5 |
| pump, bias and filter | 0.9 |
| refbuf and DTC edges | 66.8 |

The model bench's jitter stage took 195 s of CPU in its run. The run on the ring before (the model bench at tt before these changes) is the right-hand column of the first table, with the kicks placed by the preset's period.

## Not included

- The divider's and the PFD's edge noise are left out, because they would need held points of their own. Their edges are fast, as those of refbuf are, whose part is 0.04 ps.
- The combiner and the bank switches are left out. Their noise acts as ring noise, and the switches' resistance in series with 3 fF units adds little.
- The DTC is taken at code 128. Its noise grows with the code, so codes near 255 give more.
- The bias reaches the pump and the DTC from the same devices, and the two parts are added in power, as if they were independent.
- The DTC's code truncation is deterministic and belongs to the spur estimate.
- Only tt has been run. No mismatch sample or extracted layout has been run.

## Tests

tests/test_jitter.py holds known-answer tests of the integration (white phase noise within 1 %, twice the spectrum giving √2, each kind through its entry, unequal parts in both orders), of the ISF extraction on synthetic edge trains with a known sensitivity, of the kick deck's period over an even number of edges with an alternating load, of the cyclostationary sum, of the edge noise, of the rawfile reader and its garbled cases, and one short ngspice run in which a kit resistor gives 4kT/R within 2 %.
