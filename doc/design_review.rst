Design review
=============

The plan was reviewed before design work by readers who had only the
requirements and the plan, and again later from the plan and the
specification alone. Each finding below gives the failing case, its severity,
the fix, and the test or run that covers it. Runs named here are described in
the README's table of results. Where the covering test belongs to a part that
is not built yet, the entry says so, and the part stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A sharing window of 40 to 100 ps keeps the preset capacitor on the
       moving tank, so beta falls and reverses near a quarter period, and the
       tank is slowed by up to 2.6 ps an event.
     - serious
     - Window near T/8 from gate delays, switch RC within 5 ps, beta always
       measured.
     - Cell bench at tt, ss and ff: window 51.4, 68.1 and 36.9 ps, beta inside
       the specification's rows, and the tracked spur (row ref_spur, -50.6,
       -49.7 and -55.5 dBc). The plan's T/8 window is missed, because a
       shorter pulse does not survive this process's gates. The window sweep
       is not run.
   * - R2
     - A 40 ppm fine unit moves the locked timing by 2.1 ps at beta 0.12, so a
       bang-bang loop cannot settle within 2 ps.
     - serious
     - Four fractional bits in the tracking integrator and a first-order
       delta-sigma on the dither unit.
     - Tracking logic (rtl/tracking_loop.sv) with its Icarus bench and its
       d_cosim check, the loop bench's lock rows at tt, ss and ff, the settle
       bench (10, 15 and 11 cycles at tt, ss and ff) and the model's
       dither and limit-cycle figure, printed apart from the jitter.
   * - R3
     - A polarity read at the window's trailing edge takes a late error for
       the other crossing, and residue XOR polarity then steps the wrong way.
     - serious
     - Polarity strobe a quarter output period after the window centre.
     - The pulse generator puts pclk 51 ps after the window centre at tt (cell
       bench). The loop bench starts 30 ps late and counts windows whose
       polarity disagrees with the crossing (row loop_polarity). The logic
       latches the polarity at lock, and the logic bench's case
       polarity_glitch shows that one inverted read holds lock and eight
       changes lose it.
   * - R4
     - The lock range is beta/(4 pi N), 300 ppm at beta 0.12, so a 10 C drift
       at 40 ppm/C leaves it.
     - serious
     - Oscillator drift at most 25 ppm/C, fine search to 150 ppm.
     - Tuning bench row oscillator_drift (-21, -461 and +306 ppm over 10 C at
       tt, ss and ff, listed) and the model bench's relock row (874, 1625
       and 822 ns at tt, ss and ff over the sweep of V6 below, missed at ss
       and listed).
   * - R5
     - One unit per decision limit-cycles around the charge-sharing lag.
     - serious
     - Capture, then a successive approximation over 16 units, then tracking.
     - Logic bench cases acquisition_from_six_units_off and
       relock_after_small_drift, and the model's relock row.
   * - R6
     - The recentring hop ping-pongs between bands.
     - serious
     - Hop only beyond S/2 + 2 units from mid-range, S measured.
     - Logic bench cases standby_hop (both ends, four standby cycles each,
       one hop and no hop back) and end_code_hop.
   * - R7
     - A CML to CMOS converter on vcc puts 1.5 V on sg13_lv devices.
     - serious
     - The converter sits on vdd at the input of the TSPC divider, AC-coupled.
     - Rows vco_device_voltage, cell_device_voltage and
       divider_device_voltage (1.272, 1.214 and 1.320 V at tt, ss and ff).
       The bias and the CML buffer hold no sg13_lv device.
   * - R8
     - A clk_half sampler sees only the beat of the halved divider output.
     - serious
     - Counter in the divider's own domain.
     - Logic bench case cold_start_reference_ends at 153.125 and
       159.375 MHz. The flow's slack on both clocks is not run yet.
   * - R9
     - With the reference gone, lock stays high.
     - serious
     - Watchdog on the divider clock.
     - Logic bench case reference_stopped.
   * - R10
     - The CPU budget was low by half.
     - serious
     - Budget from device count times steps, one ngspice a bench at a time.
     - Every bench prints cpu_s. At tt: tuning 310 s, cell 220 s, comparator
       159 s, deserialiser 145 s, dividers 236 s, squarer 64 s, bias 3 s,
       buffer 4 s (signoff sim runs), and the loop bench as given in the
       README. The whole IP costs about 20 ms a time step, so the loop bench
       runs at 100 steps a cycle (design failure log).
   * - R11
     - The offset bench misses the extremes of beta and the held-code term.
     - serious
     - Lowest and highest beta codes, held-code term, row at every corner.
     - Offset bench rows static_offset_corners (2.51, 1.79 and 2.54 ps at
       tt, ss and ff) and static_offset (3.86 ps worst of 20 samples at tt,
       listed).
   * - R12
     - Trap at 50 steps a cycle runs the tank 1300 ppm slow, so presets from
       such runs start outside the lock range.
     - minor
     - Absolute frequencies from 200 steps a cycle.
     - Tuning bench (codes 0, 64 and 127 at 200 steps a cycle) and the loop
       bench, which measures the oscillator at the loop's own step.
   * - R13
     - Standby with the squarer, bias and clock running is 3 mW.
     - minor
     - The pin stops the squarer and clk_half, bias in low power.
     - Bias bench (power_lp_uw) and power bench (standby 1349, 897 and
       2108 uW at tt, ss and ff). The comparators have no enable yet
       (listed).
   * - R14
     - A fixed varactor step scales with f squared.
     - minor
     - Unit specified as 30 to 55 ppm over the band.
     - Tuning bench (unit_ppm_min, unit_ppm_max).
   * - R15
     - A gap between bands ends the fine search on an end code, and cal_fail
       was never set.
     - minor
     - cal_fail on an end code with the count off.
     - Logic bench cases unreachable_in_a_gap, unreachable_above_range,
       unreachable_below_range and lock_never_declared (row
       logic_cal_fail).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Successive approximation always ends on one side of the target, so
       with a coarse step of 3/4 of the fine range the fine search can end on
       its end code while the adjacent band needs a few units.
     - serious
     - After the last bit, also count the adjacent coarse code and keep the
       smaller error. The logic bench sweeps the target across a coarse step.
     - Logic bench cold starts at targets across a coarse step.
   * - C2
     - The sharing window loads the tank and slows it by about b W / 2 each
       reference period, which can exceed the lock range, so a code found with
       sharing off slips.
     - serious
     - The loop bench measures this drift over a few shared cycles and
       corrects the preset. The sequencer must step the fine code with
       sharing on before acquisition, and the model must carry the shift.
     - Seen in the behavioural loop and measured by the loop bench's drift
       probe on transistors. Band search counts with sharing on, and the
       logic bench's cold starts run at lags of 1000, 1800 and 2440 ppm.
   * - C3
     - A slipping oscillator gives a balanced residue and is declared locked.
     - serious
     - Lock only with polarity constant over the lock window, and every
       polarity change counts toward loss of lock.
     - Logic bench cases wake_from_cold_to_hot (no lock declared while the
       tank slips, band search for 145 C) and polarity_glitch.
   * - C4
     - Acquisition decides before the phase has settled, and the relock budget
       has no room to wait.
     - serious
     - Overlapping steps or discarded decisions after each step, budget
       recomputed at beta 0.12.
     - Logic bench case acquisition_from_six_units_off at beta 0.12. Relock
       by unit steps took 16 cycles a step against the budget's 8, so relock
       now takes an overlapping successive approximation with a follow
       scaled to the step. The model's relock row is met at tt and ff and
       missed at ss (listed).
   * - C5
     - The relock row assumes the analog wake-up time, which no bench
       measures.
     - serious
     - Standby exit on transistors at every corner, fed into the model.
     - The model bench's wake run of the squarer, bias and oscillator at
       every corner (31 to 49 ns), which its relock figure includes, and the
       power bench's restart row standby_restart (listed).

Review of the first transistor loop
-----------------------------------

The first transistor loop ran at tt and ss without holding lock and did not
converge at ff. Its netlists, benches and first eight windows were read, and
the plan was changed where the findings touch it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - vb, the tap bias and the polarity comparator's common mode share one
       node of 35 kohm and 5 pF. The first preset lifts it by 0.14 to
       0.22 V, and the taps move the tank by 2000 to 3400 ppm.
     - serious
     - Preset switches on whenever sharing is off, vb and vt from followers
       of their own in the bias cell, taps on vt.
     - Bias bench rows bias_preset_recovery (0.31, 0.39 and 0.30 mV at tt,
       ss and ff) and bias_tap_tracking (0.26, 0.43 and 0.19 mV). Loop bench
       at tt: vb moves by at most 0.77 mV between windows and vt stays within
       1.2 mV of vb. Cell bench row tap_level_sensitivity, the tank's
       frequency against the level of vb and vt (9.0 ppm/mV at tt).
   * - L2
     - The loop bench released the preset load before the first clk_half
       edge, so every run tracked from 32 units.
     - serious
     - Load held to 5.8 ns, applied code read back at every window.
     - Loop bench, which stops when the first window's code is not the
       preset.
   * - L3
     - The polarity read lands past the next crossing for early errors, and
       its clock spreads from 29 to 71 ps over corners.
     - serious
     - pclk through an rppd delay from win, small polarity comparator.
     - Cell bench row polarity_read (pclk plus the comparator bench's
       instant, now measured with the pulse generator's own pclk path, which
       puts the read past 65 ps at tt and ss, listed), loop bench row
       loop_polarity (no window disagrees with its crossing at tt, ss or ff).
       The read at the crossings is not run yet.
   * - L4
     - The polarity comparator's tail follows its clock, so the tank steps
       by about 1500 ppm twice a reference period.
     - serious
     - Static preamplifier ahead of the latch, small second-stage pair.
     - Comparator bench rows polarity_cap_change and
       polarity_conductance_change, cell bench rows tank_cap_change and
       tank_conductance_change.
   * - L5
     - The oscillator's tail is saturated.
     - serious
     - Pair bases at 0.85 vcc, tail current from the bias cell in the
       tuning bench.
     - Tuning bench rows tail_headroom (0.535, 0.489 and 0.604 V at tt, ss
       and ff) and tail_current. The tail current's spread with the bias
       cell's current is listed.
   * - L6
     - The loop decks hide floating nodes behind a 1 Tohm shunt, and the
       whole IP's operating point fails at ff.
     - serious
     - No shunt option in any deck. The deserialiser and the divide-by-8 are
       static, and the loop bench sets a dynamic divider's held nodes only.
     - Loop bench at tt, ss and ff, deser bench row deser_static.
   * - L7
     - Four blocks exceed 1.32 V across an sg13_lv device.
     - serious
     - Pulse generator stages reworked, comparator tails reset by
       followers, static deserialiser behind rppd input filters, divide-by-8
       latches with phase-aligned clocks.
     - Rows pulsegen_device_voltage, comparator_device_voltage,
       squarer_device_voltage, deser_device_voltage and
       divider_device_voltage at every corner. The polarity comparator at ff
       is still over (1.350 V, listed).
   * - L8
     - The preset closes while the residue comparator regenerates.
     - serious
     - Preset closed 1.2 ns after rclk at tt and 1.5 ns at ss, residue
       comparator behind a preamplifier (318 ps at tt, 455 ps at ss).
     - Cell bench row preset_margin, comparator bench on the real preset
       capacitors with the preset erasing the input.
   * - L9
     - The loop bench printed defaults where its measurements failed, took
       errors to either crossing and counted slips over the start-up.
     - serious
     - A failed fit or a preset outside the range stops the bench, errors
       against the locked crossing, slips over the held cycles.
     - tests/test_loop_bench.py (phase map fit, residue zero) and
       tests/test_measure.py (locked errors, thermometer code).
   * - L10
     - The window spreads 1.85 times over corners.
     - minor
     - Window no wider than before (51.4, 68.2 and 36.9 ps), lag taken into
       the band search.
     - Cell bench row window, loop bench probes.
   * - L11
     - The cell bench loads the blocks with stand-ins.
     - minor
     - Both comparators and the bias cell in the cell bench.
     - Cell bench deck.
   * - L12
     - CI takes 44 minutes on 8 cores.
     - minor
     - Loop bench at 50 steps a cycle with its presets at the same step.
     - Each bench's CPU seconds, and CI's wall time and CPU minutes, are in
       the README. The loop bench took 921, 943 and 1156 CPU s at tt, ss
       and ff in its runs with the model comparison, within the plan's 25
       minutes a corner.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A 68 ps window at ss can leave beta under 0.12.
     - serious
     - Switches 60 um. Beta at ss is 0.135, inside the specification's 0.12
       but short of the plan's 0.14, because the gate pulse reaches only
       1.09 V at ss and a narrower window lowers beta there.
     - Cell bench row beta_low, plan row beta_plan_ss (listed).
   * - P2
     - Stepping the fine code until the polarity holds stops while the tank
       slips.
     - serious
     - Band search and fine search count with sharing on.
     - Loop bench probes, which measure the lag with sharing on, and the
       logic bench's cold starts at lags of 1000, 1800 and 2440 ppm.
   * - P3
     - Acquisition decides before the phase has followed a step.
     - serious
     - Follow of 3/beta at cold start. At relock, an overlapping successive
       approximation of 8, 4, 2 and 1 units with a follow of 1/beta to
       2/beta scaled to the step, then half-unit steps.
     - Logic bench cases acquisition_from_six_units_off and
       relock_after_small_drift, the standby exit bench, and the model's
       relock row (874, 1625 and 822 ns, missed at ss and
       listed).
   * - P4
     - The CPU budget is exceeded before the faults and the layout.
     - serious
     - Loop bench within 25 CPU minutes a corner.
     - CPU seconds of each bench in the README. The loop and settle benches
       are over their lines (listed), and the power and model benches run 5
       to 10 minutes a corner against 5 and 4.
   * - P5
     - The fine range cannot hold a coarse step, the lag and a drift.
     - serious
     - Lag inside the band search's count, coarse step within 3/4 of the
       fine range less 250 ppm. Coarse unit 3.9 fF, fine coupling 74 fF.
     - Tuning bench row coarse_margin over every adjacent pair (368, 108 and
       684 ppm at tt, ss and ff).
   * - P6
     - A 30 ps late error is read at a sixth of the taps' peak.
     - minor
     - That signal must be three times the polarity comparator's offset.
     - Comparator bench row polarity_margin.
   * - P7
     - A polarity change that must persist 8 cycles conflicts with counting
       every change.
     - minor
     - Only the count over each lock window stays.
     - Logic bench case polarity_glitch.
   * - P8
     - The taps must track vb within about 2 mV.
     - minor
     - vt from its own follower at vb's level.
     - Bias bench row bias_tap_tracking, loop bench per-window vt, cell
       bench row tap_level_sensitivity (9.0 ppm/mV at tt).

Review of the changed relock
----------------------------

Relock by unit steps took 16 reference cycles a step, so it was changed to
an overlapping successive approximation with a follow scaled to the step,
and the changed sequence was reviewed from the specification, the plan and
the logic's document alone. The reviewer ran about 6700 relocks of the logic
around the locking map at 153.125 and 156.25 MHz, beta 0.12 to 0.18, drifts
of 105 to 390 ppm, three seeds and noise of 0.06 to 0.2 ps an event.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - At beta 0.12 to 0.126, 12 of 15 drifts from 105 to 390 ppm miss 1 us
       (worst 1645 ns), because the last of three unit steps overshoots from
       a remainder of 0.13 unit.
     - serious
     - Relock ends its search after 8, 4, 2 and 1 units, then half units.
     - Model bench's relock sweep. The row is still missed at ss (1625 ns,
       listed).
   * - V2
     - A tank that crosses the unstable point during the capture is stepped
       8 units the wrong way by a 4-bit vote (beta 0.12, -210 ppm, 1645 ns).
     - serious
     - First relock step on 8 bits with the tie rule. Only the first
       decision after the comparators are enabled is ignored.
     - Logic bench case relock_after_small_drift, six start phases near
       both unstable points.
   * - V3
     - Near the lock range's edge (beta 0.126, -294 ppm) the 4-unit step
       goes the wrong way in 16 of 32 relocks, because the phase has not
       followed the 8-unit step from about 18 ps.
     - moderate
     - None found. A follow of 3F, 8-bit votes for the first two steps and
       an 8-bit vote on a continued step were tried.
     - Model bench's relock sweep, listed with the relock row.
   * - V4
     - Every follow is F-1 cycles, because the timer starts at the decision.
     - minor
     - The follow counts from the applied code.
     - Logic bench's follow monitor in every relock case.
   * - V5
     - A slip wait and an end-code hop cut the follow of the step before.
     - minor
     - The slip wait has its own timer, and a hop reloads F.
     - Logic bench case acquisition_from_six_units_off with a polarity read
       inverted after every step. No case separates the hop's half.
   * - V6
     - The model bench ran relock at 156.25 MHz only, with one drift and one
       seed, so its 665 ns at ss did not show the row.
     - moderate
     - Relock at 153.125 MHz, drifts in half units up to the corner's 10 C
       drift and at least 250 ppm either way, seeds 7 to 9, 16 start phases.
     - Model bench, relock_ns.
   * - V7
     - At 0.2 ps of noise an event, tracking left 2 ps after lock once
       (beta 0.126).
     - minor
     - None, since the corners' noise is near 0.09 ps.
     - Not covered.

