Design review
=============

The plan was reviewed before design work against the specification alone. Concrete cases were worked
through it by reading and calculation, and only faults with a failing case were kept. Every finding was
accepted and the architecture carries its fix. A second reading of the plan and the specification later
added DR-13. The first closed loop and a reading of the revised plan added DR-14 to DR-20, and the
review of the calibrated loop, with the crossings of corner and passives, added DR-21 to DR-31. No
requirement was eased.

The last column names the test or run that covers each case now, or the later work that will cover
it. "Pending" means the case stands on signoff/pending until that work lands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - 799 MHz at tt. The loop settles where the pump's net charge is zero, 15 to 60 ps away from the
       sense flip-flop's decision point, and a sign-LMS then stalls at a gain error near 2·offset/Tvco
       (1.4 % at 15 ps, 8.9 % at 60 ps), which gives -31 to -19 dBc.
     - blocker
     - A trim delay of ±80 ps in steps of 2 ps or less ahead of the sense flip-flop, moved by an offset
       loop that nulls the mean of sign(e), leaving at most 3 ps.
     - The trim delay is built in the pfd cell and its range and step are measured by the pfd
       development bench. Logic bench cases lms_098_* and lms_030_* (±10 % gain, ±60 ps of sense offset,
       offset loop on, converging within 0.5 %), and the model bench's LMS runs at every corner.
   * - DR-2
     - 799 MHz. The 1 MHz residue pattern lies inside the loop bandwidth, so the loop follows it and the
       phase detector sees mostly the wrap steps. Correlating sign(e) with the raw residue settles at an
       11 % gain error with 2 ps of offset.
     - blocker
     - sign(e) is correlated with the sign of the residue after a first-order high-pass near the loop
       bandwidth, with μ = 2⁻¹⁴.
     - Logic bench cases lms_098_* and lms_030_*, the model bench's LMS runs at F = 0.98 and 0.30,
       and the spur row at every corner.
   * - DR-3
     - Any integer channel. The residue is always zero, the LMS integrates the static offset into a
       rail, and cal_fail rises about 120 µs after lock on a healthy part.
     - blocker
     - The LMS is held on integer channels and while the high-passed residue is zero.
     - Logic bench cases integer_8_0 and integer_16_0: 2¹⁶ cycles with a 60 ps offset, no cal_fail and
       the gain unchanged.
   * - DR-4
     - tt, N = 16. 100 µA, 14 kΩ, 25 pF and C1/16 cross over at 1.96 MHz with 48.6° of margin and a
       closed-loop bandwidth of 3.0 to 3.9 MHz. Icp·R from a beta multiplier varies as 1/(µR).
     - blocker
     - Icp of 50 µA in 12.5 µA steps, C1 = 35 pF, C2 = C1/20, R = 14 kΩ, bandwidth defined as the
       closed-loop -3 dB point, an Icp table indexed by band and Nint, and an impulse-invariant sampled
       model with 55° of design margin.
     - Model rows bandwidth and phase_margin at every corner and channel (doc/model.md).
   * - DR-5
     - ss at 450 MHz. Four binary band trials end on one side of the target and leave vctrl at 1.33 V,
       where the pump lacks headroom and the static phase error reaches 75 ps.
     - serious
     - After the fourth trial the neighbouring band is counted and the nearer one kept.
     - Logic bench cases band_edges_ss and band_edges_ff, with targets at the band edges of each
       corner's measured band table.
   * - DR-6
     - ff at 400 MHz and ss at 800 MHz. With a 2.33 spread between ss and ff the 16 bands must span 4.7
       to 1, but 14 % bands with 5 % overlap give 4.0 to 1.
     - serious
     - Kvco/f of 0.20 to 0.25 per volt, so each band spans at least 15 % of the window, and a degenerated
       V-to-I if the spread exceeds 2.2 to 1. The bank stays 4-bit.
     - osc rows range_low, range_high and band_overlap at every corner. The band code switches the
       MIM bank and matching fixed-current legs, so the bands step evenly (doc/ring.md). The osc bench at
       the four crossings holds the range too, with lvt switches in the stages (doc/crossings.md).
   * - DR-7
     - ss at 800 MHz and ff at 400 MHz. The DTC gain DAC must span 4.7 to 1, where an 8-bit DAC steps
       0.59 %, and an INL of 2 LSB gives -31 to -29 dBc.
     - serious
     - A 9-bit gain DAC over at least 5.2 to 1, monotonic, with INL within 1 LSB after extraction.
     - dtc bench at 3 corners with 8 samples on the extracted DTC (signoff/dtc.toml): INL, which is over
       1 LSB and stands on signoff/pending with three recorded attempts. The model bench at tt, ss and ff
       (LMS runs at 400 and 800 MHz with no cal_fail, and the spur row) runs on the DTC's schematic, and
       the extraction in the clock generator's benches stands on signoff/pending (dtc_in_loop). The DAC's
       steps at its carries under mismatch (dtc_gain bench, schematic's DAC) feed the model's LMS run.
       The extracted DTC uses the DAC only up to code 384, where its delay still fits a reference period,
       about 4 to 5 to 1 (signoff/pending, dtc_gain_range).
   * - DR-8
     - A lock near a band's top while cold, followed by a 30 to 50 °C rise. Windows read 62 or 63, which
       is neither lock nor lost, and the output runs off frequency with locked still set.
     - serious
     - Running totals since lock with lost at a difference of more than two, an acquisition time-out of
       4096 cycles and acq_fail after three attempts.
     - Logic bench cases drift_lost_relock (2 % drift after lock: lost, search, relock) and
       acquisition_fails (acq_fail after three attempts).
   * - DR-9
     - make bist DUTY=47. The swapped search returns the mirror code and the average of the two readings
       is 50.0 %, so a 50 % input hides the fault.
     - serious
     - mon_code = c1 - c2 + 64 and duty = 34 % + 0.25 % × mon_code.
     - Logic bench cases monitor_47, monitor_53 and monitor_outside_window against a monitor model
       with a latch offset. Pending: the monitor cell and the monitor row.
   * - DR-10
     - 800 MHz, where the power and duty rows are set. With F below 1 the highest channel is
       799.9992 MHz, a fractional channel whose pattern sweeps the whole DTC at 763 Hz.
     - serious
     - A 17-bit frac, so that frac = 2¹⁶ gives a carry on every cycle and N = 16.
     - Accumulator testbench cases at frac = 65536 with Nint 15 and 8 (tests/test_accumulator.py), the
       logic bench case integer_16_0, the duty bench at 800 MHz and the power bench at N = 16.
   * - DR-11
     - Band search at tt. The phase detector beats during the 128-cycle trials and drives about Icp/2
       into vctrl against the preset divider, moving vctrl by up to two band steps.
     - serious
     - A hold input on the phase detector keeps up and dn low until the preset is released.
     - pfd_pump bench, hold_charge_fc with ref and fb at different frequencies: under 0.01 fC over
       100 ns at every corner and sample. The logic bench checks hold through every band search.
   * - DR-12
     - ss at the lowest Icp code. A 10 fF pump node 0.3 to 1 V away from vctrl shares 3 to 10 fC a
       cycle, which is 107 to 357 ps of static phase error at 28 µA.
     - serious
     - A current-steering pump whose dump node is held at vctrl by a unity-gain buffer, with a net
       charge within 1 fC at the lowest code.
     - pfd_pump row static_phase_error at code 0 (25 µA), with vctrl at both ends and the middle of the
       window, at every corner with 8 mismatch samples: worst 33 ps at tt, 40 ps at ss, 27 ps at ff.
   * - DR-13
     - 775 MHz (N = 15.5) at a slow or fast corner. The sense flip-flop's output changes one
       clock-to-output delay after the reference edge, and a register clocked in the fb domain takes
       it one clock-tree delay after the fb edge. In lock the two edges lie within 60 ps, so the corner
       decides whether the product uses edge k or k-1. At F = 0.5 the residue alternates, a one-cycle
       slip inverts every product and the gain runs to its end. At 799 MHz the same slip spoils only
       about 2 products in 50, so the spur row alone does not show it, and nor does a logic bench with
       zero delays.
     - serious
     - sign(e) is captured mid-cycle, well clear of both edges, before the fb domain uses it, and that
       path is constrained.
     - Logic bench cases sign_delay_ss and sign_delay_ff at F = 0.5 with the sense flip-flop's
       measured clock-to-output delays. In the loop bench's step run the fb-domain logic captures sign on
       the reference's falling edge, and the sense sign must agree with the measured error at every
       comparison beyond 10 ps.
   * - DR-14
     - 799 MHz, tt, whole transistor deck and settling run. The settled phase error wanders 32 to
       35 ps peak to peak over the last 32 cycles. If it follows the 1 MHz residue pattern it is a
       spur near -32 dBc in the transistor loop itself, while the model predicts about -48 dBc.
     - serious
     - Find its source on the whole deck with the code applied to each edge: the settled error against
       the DTC code, its correlated part, and the same window at a finer time step. A correlated part
       is fixed in the circuit or carried into the model's spur.
     - loop_whole bench in its wander mode (``make loop-whole LOOP_MODE=wander``) and the runs recorded
       in doc/loop.md under the settled error against the DTC code, at tt only: the part that follows
       the code is 1.3 to 1.9 ps peak to peak, against 1.6 ps from the model at the same gain, so
       the model's INL and gain steps carry it into the spur row. The rest is slow and does not
       repeat with the residue; it shrank from 6.5 to 3.5 ps rms with device bypass off, which
       makes it the simulator's (doc/failures/loop-settled-wander-bypass.md). ss and ff were not
       run.
   * - DR-15
     - Every corner. The ten-cycle transistor run started from the settling run's vctrl, where the
       transistor ring runs 0.15 to 0.3 % faster than the fitted oscillator, so it drifted 30 to 60 ps
       a cycle, and a model comparison started there would compare a drifting start.
     - serious
     - The whole-deck run corrects vctrl from its held first pass by the measured Kvco until it is
       within 0.05 % of 799 MHz, then runs a 1 % step (15.98 to 15.82). It does not depend on the
       settling run, and the two run side by side.
     - Loop bench at every corner: start frequency, count, slips, correction sign, sense sign and
       model_error_pct (row model_agreement).
   * - DR-16
     - CI at 42 to 47 minutes of wall time and about 200 CPU-minutes with 7 of 20 rows met, before the
       model, the step run, power, the monitor, the flow, the drawn DTC and the faults. signoff starts
       runs in the order of the rows, so the long loop runs started last.
     - serious
     - Rows reordered, longest runs first. The DTC's INL is measured from bit weights in about two
       minutes a run, so that its row runs at 3 corners with 8 samples.
     - CI wall time and every bench's CPU a corner, recorded with each landing. The dtc bench's
       fast INL against the full sweep at tt (doc/dtc.md).
   * - DR-17
     - 799 MHz with the LMS dithering about one gain code. The 9-bit DAC's units (0.42/3 µm, weak
       inversion) were never run under mismatch, and one part in forty may step 1.9 % of the gain at
       its 255/256 carry, which costs about 8 dB of spur.
     - serious
     - Mismatch samples of the DAC at its carries into bits 6 to 8; the largest step within 1 % of the
       gain, units enlarged if not; the model's LMS run uses the measured steps.
     - dtc_gain bench, 8 samples at tt and ss: with units of 6.72/3 µm every step lies within
       +0.08 to +0.73 % of the gain (doc/dtc.md). The model's LMS and spur runs read those steps
       (venfracsynth/data/dtc_gain_steps.json).
   * - DR-18
     - The band-and-Nint Icp table rests on Icp·R varying as 1/(µR), but the bias current is flat over
       the corners, so Icp·R follows R alone and Kvco/N is nearly equal on every channel.
     - plan change
     - One Icp code (2) for every corner and channel; the table is dropped.
     - Model rows bandwidth and phase_margin at every corner and channel (doc/model.md).
   * - DR-19
     - The monitor row runs 72 readings. With 64 reference cycles a comparison the row alone would
       take 900 to 2800 CPU-minutes.
     - blocker
     - Integrate over two to four reference cycles a comparison, so that a reading is under 1 µs and
       40 s of CPU. CI budget of 450 CPU-minutes with the faults and 75 minutes of wall time.
     - Superseded by DR-25 and DR-30: one reference cycle a comparison, the monitor bench's CPU a
       reading, and CI wall time and CPU with each landing.
   * - DR-20
     - Locked at 15.98, nint = 8 is written and, 5 µs later during the band search, frac = 32768. The
       second write neither restarts nor transfers, and the loop locks at 449.0 MHz instead of
       425.0 MHz with the registers reading back the new channel.
     - serious
     - Shadow registers loaded at each restart, and any write to nint or frac restarts the sequence in
       any state after enable; gain and trim cross by a handshake.
     - Logic bench cases channel_written_twice (locks at 425.0 MHz) and presets_written_in_lock.
   * - DR-21
     - The beta multiplier's current goes as 1/(µR²), which the sign-off corners cancel and the
       crossings do not: 6.6 to 17.1 µA, the model's bandwidth 3.09 to 3.53 MHz at slow_low_rc, the
       DTC's full scale out of its gain range at three crossings, the PFD's shortest pulse 147 ps.
     - serious
     - The pump's current is 0.475 vdd over six units of the filter's resistor, so Icp·R moves with
       the supply alone; the PFD's reset delay lengthened. The DTC's current still follows the beta
       multiplier.
     - Crossings rerun (doc/crossings.md): the model's bandwidth and phase margin over the channels
       and the PFD's shortest pulse at the four crossings. Pending: crossing_dtc_range.
   * - DR-22
     - The highest band ends at 723 MHz at slow_cold and the lowest starts at 409 MHz at fast_hot, and
       at ss the top band clears 800 MHz by 9 % on the schematic, with no margin for layout.
     - serious
     - lvt band switches, a wider bias and 1.0 µm bank units: the top band at least 840 MHz and the
       bottom at most 380 MHz at every corner and crossing.
     - osc rows range_low, range_high and band_overlap at tt, ss and ff, and the osc runs at the four
       crossings (doc/ring.md, doc/crossings.md). Pending: ring_layout, the ring is not drawn yet.
   * - DR-23
     - The drawn DTC's INL of 0.50 to 3.56 LSB over 8 samples at 3 corners, 1.35 to 1.96 LSB without
       mismatch, from the first cell counting short and the fine bits non-additive.
     - serious
     - A dummy cell ahead of the first coded cell, the fine cell's fixed load as the schematic's, then
       larger sources and diodes.
     - dtc row, 8 samples at tt, ss and ff on the extraction, with three attempts recorded
       (signoff/attempts/dtc_inl.md). Pending: dtc:spec:dtc_inl.
   * - DR-24
     - The loop on the extracted DTC at ff misses the step run's settling with device bypass on, whose
       edge scatter is not the circuit's.
     - serious
     - Device bypass off in both loop decks, checked by the bench, and the DTC's extraction in the
       clock generator's configuration.
     - loop and loop_whole benches at tt, ss and ff on the extraction: rows lock_typical,
       lock_corners and model_agreement.
   * - DR-25
     - CI would pass 100 minutes with the monitor's row, its fault and the extracted DTC in the loop.
     - serious
     - Shorter pfd_pump and DTC INL runs, a monitor reading within 60 CPU-seconds, the last fault on a
       short bench, and a budget of 90 minutes and 600 CPU-minutes with the faults.
     - CI wall time and every bench's CPU a corner in each landing's closing note.
   * - DR-26
     - 11.78 ps rms at 799 MHz, tt, 10.59 ps of it from the ring's bias chain, so the stretch row held
       by 0.2 ps.
     - moderate
     - Larger gate area in the ring bias's V-to-I and mirrors, and the band table and Kvco/f measured
       again.
     - jitter and jitter_stretch rows at tt, with the phase noise by source (doc/ring.md).
   * - DR-27
     - The DTC's schematic was written by a program, and its layout script ran to 2,600 lines with
       four sets of drawing primitives.
     - moderate
     - cells/dtc.sch is the source and the program is gone; the layout script keeps one set of
       primitives and the floorplan.
     - make layout with DRC clean and LVS matching in signoff/dtc.toml.
   * - DR-28
     - From 799 MHz to 402.5 MHz (N = 8.05) with the gain left at the LMS's code, the LMS takes over
       1 ms to arrive and the spur stays at -28 to -35 dBc.
     - moderate
     - At each channel's arrival the gain moves by 256·ln(N_old/N_new) codes, from a table of logs.
     - Model runs `make channel-change` at tt, ss and ff (doc/logic.md, Channel change) and the logic
       bench case channel_change_799_402.
   * - DR-29
     - A latch fired on the closing reference edge sees a window cut mid-period: 45.78 % for a 45 %
       clock, 0.75 % off from timing alone.
     - serious
     - The latch fires one clk period after the window's closing clk edge, and the integrators reset
       only once the latch's output is held.
     - monitor bench: every reading has its reference edges 0.66 ns before a clk rise; monitor row.
   * - DR-30
     - Two reference cycles a comparison at the ring's time step cost about 220 CPU-seconds a reading.
     - blocker
     - One reference cycle a comparison, the first comparison timed before the rest was built.
     - monitor bench's CPU a reading (doc/monitor.md) and the CI wall time.
   * - DR-31
     - A DAC into one integrator moves the threshold only one way from 50 %, so a 45 % clock clips.
     - moderate
     - A fixed current from the same mirror into the other integrator, so code k trips at
       34 % + 0.5 % × k.
     - monitor row at 45 and 55 % (and make bist at 47 %) at tt, ss and ff. Pending:
       venfracsynth:spec:monitor_error.

The same reading found that the leaf schematics were grids of devices joined only by net labels.
New leaves are drawn with wires in signal flow, and a grid leaf is redrawn when it is next changed:
ring_bias and ring_stage so far, and the DTC with the change to its fb pulse.
