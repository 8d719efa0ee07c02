Design review
=============

The plan was reviewed before design work against the specification alone. Concrete cases were worked
through it by reading and calculation, and only faults with a failing case were kept. Every finding was
accepted and the architecture carries its fix. A second reading of the plan and the specification later
added DR-13. No requirement was eased.

The last column names the test or run that covers each case, or the later work that will cover it.
"pending" means the case stands on signoff/pending until that work lands.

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
       development bench. The offset loop, the LMS and the model run are pending (logic and model).
   * - DR-2
     - 799 MHz. The 1 MHz residue pattern lies inside the loop bandwidth, so the loop follows it and the
       phase detector sees mostly the wrap steps. Correlating sign(e) with the raw residue settles at an
       11 % gain error with 2 ps of offset.
     - blocker
     - sign(e) is correlated with the sign of the residue after a first-order high-pass near the loop
       bandwidth, with μ = 2⁻¹⁴.
     - Pending: model run at F = 0.98 and 0.30, and the spur row.
   * - DR-3
     - Any integer channel. The residue is always zero, the LMS integrates the static offset into a
       rail, and cal_fail rises about 120 µs after lock on a healthy part.
     - blocker
     - The LMS is held on integer channels and while the high-passed residue is zero.
     - Pending: logic bench case of 2¹⁶ cycles at 8.0 and 16.0 with an offset.
   * - DR-4
     - tt, N = 16. 100 µA, 14 kΩ, 25 pF and C1/16 cross over at 1.96 MHz with 48.6° of margin and a
       closed-loop bandwidth of 3.0 to 3.9 MHz. Icp·R from a beta multiplier varies as 1/(µR).
     - blocker
     - Icp of 50 µA in 12.5 µA steps, C1 = 35 pF, C2 = C1/20, R = 14 kΩ, bandwidth defined as the
       closed-loop -3 dB point, an Icp table indexed by band and Nint, and an impulse-invariant sampled
       model with 55° of design margin.
     - The pump and filter are built to these values. Pending: model rows bandwidth and phase_margin.
   * - DR-5
     - ss at 450 MHz. Four binary band trials end on one side of the target and leave vctrl at 1.33 V,
       where the pump lacks headroom and the static phase error reaches 75 ps.
     - serious
     - After the fourth trial the neighbouring band is counted and the nearer one kept.
     - Pending: logic bench case at the band edges of each corner's measured band table.
   * - DR-6
     - ff at 400 MHz and ss at 800 MHz. With a 2.33 spread between ss and ff the 16 bands must span 4.7
       to 1, but 14 % bands with 5 % overlap give 4.0 to 1.
     - serious
     - Kvco/f of 0.20 to 0.25 per volt, so each band spans at least 15 % of the window, and a degenerated
       V-to-I if the spread exceeds 2.2 to 1. The bank stays 4-bit.
     - osc rows range_low, range_high and band_overlap at every corner. The band code switches both
       the MIM bank and matching starving-current legs, so the bands step evenly (doc/ring.md); the
       schematic meets the rows at tt, ss and ff, the closest margin being a 6.0 % overlap at ss.
   * - DR-7
     - ss at 800 MHz and ff at 400 MHz. The DTC gain DAC must span 4.7 to 1, where an 8-bit DAC steps
       0.59 %, and an INL of 2 LSB gives -31 to -29 dBc.
     - serious
     - A 9-bit gain DAC over at least 5.2 to 1, monotonic, with INL within 1 LSB after extraction.
     - dtc bench: at tt the gain range is 6.56 to 1, the DAC is monotonic at the codes checked, and
       the INL is +0.49 LSB on the schematic. Pending: mismatch on the gain DAC, model runs at 400 and
       800 MHz at ss and ff, and the spur row on the extracted DTC.
   * - DR-8
     - A lock near a band's top while cold, followed by a 30 to 50 °C rise. Windows read 62 or 63, which
       is neither lock nor lost, and the output runs off frequency with locked still set.
     - serious
     - Running totals since lock with lost at a difference of more than two, an acquisition time-out of
       4096 cycles and acq_fail after three attempts.
     - Pending: logic bench cases of a 2 % drift after lock and of a loop that can't lock.
   * - DR-9
     - make bist DUTY=47. The swapped search returns the mirror code and the average of the two readings
       is 50.0 %, so a 50 % input hides the fault.
     - serious
     - mon_code = c1 - c2 + 64 and duty = 34 % + 0.25 % × mon_code.
     - Pending: monitor known-answer tests at 47 and 53 % and the monitor row.
   * - DR-10
     - 800 MHz, where the power and duty rows are set. With F below 1 the highest channel is
       799.9992 MHz, a fractional channel whose pattern sweeps the whole DTC at 763 Hz.
     - serious
     - A 17-bit frac, so that frac = 2¹⁶ gives a carry on every cycle and N = 16.
     - Accumulator testbench cases at frac = 65536 with Nint 15 and 8 (tests/test_accumulator.py).
       The duty bench tunes to 800 MHz. Pending: the power bench at N = 16.
   * - DR-11
     - Band search at tt. The phase detector beats during the 128-cycle trials and drives about Icp/2
       into vctrl against the preset divider, moving vctrl by up to two band steps.
     - serious
     - A hold input on the phase detector keeps up and dn low until the preset is released.
     - pfd_pump bench, hold_charge_fc with ref and fb at different frequencies: under 0.01 fC over
       100 ns at every corner and sample. Pending: logic bench check of hold through the search.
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
     - Pending (LMS not built): LMS case at F = 0.5 with real delays at the slow and fast corners.
