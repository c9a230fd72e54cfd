Design review
=============

The plan was reviewed before design work from the requirements and the
plan alone, and again after each step that changed the architecture. Each
finding below gives the failing case, its severity, the fix, and the rows,
benches or tests that cover it. Figures are kept in the README's table of
named runs, not here. Where the covering part is not built yet, the entry
says so, and the part stands in signoff/pending.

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
     - Cell bench rows window, beta_low, beta_high and ref_spur. The
       plan's T/8 window is not reached, because a shorter pulse does not
       survive this process's gates, and the window sweep is not run.
   * - R2
     - A 40 ppm fine unit moves the locked timing by 2.1 ps at beta 0.12, so a
       bang-bang loop cannot settle within 2 ps.
     - serious
     - Four fractional bits in the tracking integrator and a first-order
       delta-sigma on the dither unit.
     - Tracking logic with its Icarus bench and its d_cosim test, loop
       bench rows lock_typical and lock_corners, settle bench row
       settling, and the model bench's dither and limit-cycle figure,
       printed apart from the jitter.
   * - R3
     - A polarity read at the window's trailing edge takes a late error for
       the other crossing, and residue XOR polarity then steps the wrong way.
     - serious
     - Polarity strobe a quarter output period after the window centre.
     - Cell bench row polarity_read, loop bench row loop_polarity, and
       the logic bench's case polarity_glitch.
   * - R4
     - The lock range is beta/(4 pi N), 300 ppm at beta 0.12, so a 10 C drift
       at 40 ppm/C leaves it.
     - serious
     - Oscillator drift at most 25 ppm/C, fine search to 150 ppm.
     - Tuning bench row oscillator_drift and the model bench's row
       relock.
   * - R5
     - One unit per decision limit-cycles around the charge-sharing lag.
     - serious
     - Capture, then a successive approximation over 16 units, then tracking.
     - Logic bench cases acquisition_from_six_units_off and
       relock_after_small_drift, and the model bench's row relock.
   * - R6
     - The recentring hop ping-pongs between bands.
     - serious
     - Hop only beyond S/2 + 2 units from mid-range, S measured.
     - Logic bench cases standby_hop and end_code_hop.
   * - R7
     - A CML to CMOS converter on vcc puts 1.5 V on sg13_lv devices.
     - serious
     - The converter sits on vdd at the input of the TSPC divider, AC-coupled.
     - Rows vco_device_voltage, cell_device_voltage and
       divider_device_voltage. The bias and the CML buffer hold no
       sg13_lv device.
   * - R8
     - A clk_half sampler sees only the beat of the halved divider output.
     - serious
     - Counter in the divider's own domain.
     - Logic bench case cold_start_reference_ends. The flow's slack on
       both clocks waits for the flow (signoff/pending).
   * - R9
     - With the reference gone, lock stays high.
     - serious
     - Watchdog on the divider clock.
     - Logic bench case reference_stopped.
   * - R10
     - The CPU budget was low by half.
     - serious
     - Budget from device count times steps, one ngspice a bench at a time.
     - Each bench prints its CPU seconds, which the README lists against
       the plan at every landing.
   * - R11
     - The offset bench misses the extremes of beta and the held-code term.
     - serious
     - Lowest and highest beta codes, held-code term, row at every corner.
     - Offset bench rows static_offset_corners and static_offset.
   * - R12
     - Trap at 50 steps a cycle runs the tank 1300 ppm slow, so presets from
       such runs start outside the lock range.
     - minor
     - Absolute frequencies from 200 steps a cycle.
     - Tuning bench, whose range ends come from 200 steps a cycle, and
       the loop bench, which measures the oscillator at its own step.
   * - R13
     - Standby with the squarer, bias and clock running is 3 mW.
     - minor
     - The pin stops the squarer and clk_half, bias in low power.
     - Bias bench row bias_standby and the power bench's standby figure
       (stretch row standby_power).
   * - R14
     - A fixed varactor step scales with f squared.
     - minor
     - Unit specified as 30 to 55 ppm over the band.
     - Tuning bench, unit_ppm_min and unit_ppm_max.
   * - R15
     - A gap between bands ends the fine search on an end code, and cal_fail
       was never set.
     - minor
     - cal_fail on an end code with the count off.
     - Logic bench cases unreachable_in_a_gap, unreachable_above_range,
       unreachable_below_range and lock_never_declared, row
       logic_cal_fail.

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
     - Loop bench probes with sharing on, and the logic bench's cold
       starts at lags of 1000, 1800 and 2440 ppm.
   * - C3
     - A slipping oscillator gives a balanced residue and is declared locked.
     - serious
     - Lock only with polarity constant over the lock window, and every
       polarity change counts toward loss of lock.
     - Logic bench cases wake_from_cold_to_hot and polarity_glitch.
   * - C4
     - Acquisition decides before the phase has settled, and the relock budget
       has no room to wait.
     - serious
     - Overlapping steps or discarded decisions after each step, budget
       recomputed at beta 0.12.
     - Logic bench case acquisition_from_six_units_off, and the model
       bench's row relock.
   * - C5
     - The relock row assumes the analog wake-up time, which no bench
       measures.
     - serious
     - Standby exit on transistors at every corner, fed into the model.
     - The model bench's wake run of the squarer, bias and oscillator,
       which its relock figure includes, and the power bench's row
       standby_restart.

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
     - Bias bench rows bias_preset_recovery and bias_tap_tracking, the
       loop bench's largest vb change between windows, and the cell
       bench's row tap_level_sensitivity.
   * - L2
     - The loop bench released the preset load before the first clk_half
       edge, so every run tracked from 32 units.
     - serious
     - Load held to 5.8 ns, applied code read back at every window.
     - Loop bench, which stops when the first window's applied code is
       not the preset.
   * - L3
     - The polarity read lands past the next crossing for early errors, and
       its clock spreads from 29 to 71 ps over corners.
     - serious
     - pclk through an rppd delay from win, small polarity comparator.
     - Cell bench row polarity_read, measured on the oscillator's own
       taps in the same run, and loop bench row loop_polarity.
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
     - Tuning bench rows tail_headroom and tail_current.
   * - L6
     - The loop decks hide floating nodes behind a 1 Tohm shunt, and the
       whole IP's operating point fails at ff.
     - serious
     - No shunt option in any deck. The deserialiser and the divide-by-8 are
       static, and the loop bench sets a dynamic divider's held nodes only.
     - The loop bench's whole-IP operating point at every corner, and
       deser bench row deser_static.
   * - L7
     - Four blocks exceed 1.32 V across an sg13_lv device.
     - serious
     - Pulse generator stages reworked, comparator tails reset by
       followers, static deserialiser behind rppd input filters, divide-by-8
       latches with phase-aligned clocks.
     - Rows pulsegen_device_voltage, comparator_device_voltage,
       squarer_device_voltage, deser_device_voltage and
       divider_device_voltage.
   * - L8
     - The preset closes while the residue comparator regenerates.
     - serious
     - Preset closed 1.2 ns after rclk at tt and 1.5 ns at ss, residue
       comparator behind a preamplifier (318 ps at tt, 455 ps at ss).
     - Cell bench row preset_margin, and the comparator bench on the real
       preset capacitors with the preset erasing the input.
   * - L9
     - The loop bench printed defaults where its measurements failed, took
       errors to either crossing and counted slips over the start-up.
     - serious
     - A failed fit or a preset outside the range stops the bench, errors
       against the locked crossing, slips over the held cycles.
     - tests/test_locking.py (rest point, beta, window corrections, raw
       reader), tests/test_loop_bench.py and tests/test_measure.py.
   * - L10
     - The window spreads 1.85 times over corners.
     - minor
     - Window no wider than before (51.4, 68.2 and 36.9 ps), lag taken into
       the band search.
     - Cell bench row window, and the loop bench's probes.
   * - L11
     - The cell bench loads the blocks with stand-ins.
     - minor
     - Both comparators and the bias cell in the cell bench.
     - Cell bench deck, with both comparators and the bias cell.
   * - L12
     - CI takes 44 minutes on 8 cores.
     - minor
     - Loop bench at 50 steps a cycle with its presets at the same step.
     - Each bench's CPU seconds, and CI's wall time and CPU minutes, in
       the README at every landing.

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
     - Sharing switches sized against beta at ss and the static offset,
       window at ss under 100 ps, beta measured at the rest point.
     - Cell bench rows beta_low, beta_plan_low and beta_plan_high.
   * - P2
     - Stepping the fine code until the polarity holds stops while the tank
       slips.
     - serious
     - Band search and fine search count with sharing on.
     - Loop bench probes with sharing on, and the logic bench's cold
       starts at lags of 1000, 1800 and 2440 ppm.
   * - P3
     - Acquisition decides before the phase has followed a step.
     - serious
     - Follow of 3/beta at cold start. At relock, an overlapping successive
       approximation of 8, 4, 2 and 1 units with a follow of 1/beta to
       2/beta scaled to the step, then half-unit steps.
     - Logic bench cases acquisition_from_six_units_off and
       relock_after_small_drift, the standby exit bench, and the model
       bench's row relock.
   * - P4
     - The CPU budget is exceeded before the faults and the layout.
     - serious
     - Loop bench within 25 CPU minutes a corner.
     - Each bench's CPU seconds against the plan, in the README at every
       landing.
   * - P5
     - The fine range cannot hold a coarse step, the lag and a drift.
     - serious
     - Lag inside the band search's count, coarse step within 3/4 of the
       fine range less 250 ppm. Coarse unit 3.9 fF, fine coupling 74 fF.
     - Tuning bench row coarse_margin, over every adjacent pair.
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
     - Bias bench row bias_tap_tracking, the loop bench's table of vt at
       every window, and cell bench row tap_level_sensitivity.

Review of the changed relock
----------------------------

Relock by unit steps took 16 reference cycles a step, so it was changed to
an overlapping successive approximation with a follow scaled to the step,
and the changed sequence was reviewed from the specification, the plan and
the logic's document alone. About 6700 relocks of the logic around the
locking map were run for that review, at 153.125 and 156.25 MHz, beta 0.12
to 0.18, drifts of 105 to 390 ppm, three seeds and noise of 0.06 to 0.2 ps
an event.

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
     - The model bench's relock sweep, row relock.
   * - V2
     - A tank that crosses the unstable point during the capture is stepped
       8 units the wrong way by a 4-bit vote (beta 0.12, -210 ppm, 1645 ns).
     - serious
     - First relock step on 8 bits with the tie rule. Only the first
       decision after the comparators are enabled is ignored.
     - Logic bench case relock_after_small_drift, with start phases near
       both unstable points.
   * - V3
     - Near the lock range's edge (beta 0.126, -294 ppm) the 4-unit step
       goes the wrong way in 16 of 32 relocks, because the phase has not
       followed the 8-unit step from about 18 ps.
     - moderate
     - None found. A follow of 3F, 8-bit votes for the first two steps and
       an 8-bit vote on a continued step were tried.
     - The model bench's relock sweep, row relock.
   * - V4
     - Every follow is F-1 cycles, because the timer starts at the decision.
     - minor
     - The follow counts from the applied code.
     - The logic bench's follow monitor in every relock case.
   * - V5
     - A slip wait and an end-code hop cut the follow of the step before.
     - minor
     - The slip wait has its own timer, and a hop reloads F.
     - Logic bench case acquisition_from_six_units_off, with a polarity
       read inverted after every step. No case separates the hop's part.
   * - V6
     - The model bench ran relock at 156.25 MHz only, with one drift and one
       seed, so its 665 ns at ss did not show the row.
     - moderate
     - Relock at 153.125 MHz, drifts in half units up to the corner's 10 C
       drift and at least 250 ppm either way, seeds 7 to 9, 16 start phases.
     - The model bench's relock sweep, row relock.
   * - V7
     - At 0.2 ps of noise an event, tracking left 2 ps after lock once
       (beta 0.126).
     - minor
     - None, since the corners' noise is near 0.09 ps.
     - Not covered.


Review of the corners
---------------------

The landing that met lock at every corner was reviewed as a whole: the
netlists and benches with short oscillator transients at ss and ff, the
logic and the model against the technique's closed formula, and the sign-off
setup, documents and tests with a clean-clone run of CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - At ff and coarse code 0 the taps swing from about -0.18 to 0.83 V, so
       the polarity comparator's input pair and a sharing switch whose
       window meets the tap's low point see up to 1.44 V. The comparator
       bench drove the taps with a typed amplitude and the cell bench
       judged only windows near the crossing.
     - serious
     - The comparator bench is driven by the oscillator's own taps, the cell
       bench places windows at the taps' extremes, and the loop and power
       benches print the largest voltage of every block. The swing itself is
       bounded by the amplitude loop, which comes next.
     - Rows cell_device_voltage, comparator_device_voltage,
       loop_device_voltage and power_device_voltage, and the tuning bench's
       tap extremes at code 0.
   * - K2
     - A straight line through errors of 10 and 20 ps reads about 0.8 of
       beta, because the correction follows the sine of the phase map.
     - serious
     - One extractor in lacetank/locking.py takes beta as the slope within
       5 ps of the rest point, used by the cell, offset, model and loop
       benches. The sharing switch's trade is redone on it.
     - tests/test_locking.py (a map of known beta with a known harmonic,
       swapped edges, truncated records), rows beta_low, beta_high,
       beta_plan_low and beta_plan_high.
   * - K3
     - The lock rows were read before tracking reached its rest point.
     - serious
     - Errors of the lock, settling and relock rows are taken against the
       rest point, and the loop bench starts its main run from the tracked
       state.
     - Loop bench rows lock_typical, lock_corners and loop_rest_mean.
   * - K4
     - The relock plant dropped inputs that its corner measured and used
       silent defaults for them.
     - serious
     - Every measured input is passed, a missing one stops the plant, and
       the bench prints each input.
     - tests/test_logic_locking.py (a plant missing an input stops), the
       model bench's printed inputs, and its row relock.
   * - K5
     - The oscillator's drift at ss reaches the lock range, and its cause was
       misstated.
     - serious
     - The drift is split by holding parts of the deck at one temperature,
       and the amplitude loop and the fine bank's bias compensation take it
       up next.
     - Tuning bench rows oscillator_drift and tail_current_spread, the
       failure log, and the model bench's row relock.
   * - K6
     - Figures leaned on other benches' constants and on copies of blocks in
       the benches.
     - serious
     - Every bench instances the cells from spice/ and measures every input
       of its figures in its own run. Shared deck code is in
       lacetank/decks.py.
     - The benches' decks and their cell lists in signoff/lacetank.toml.
   * - K7
     - CI needed 180 to 237 CPU minutes before the faults, the flow and the
       layout.
     - serious
     - A CPU line for every bench, re-costed from a quiet run. Not met
       yet.
     - Each bench's CPU seconds and the whole run's CPU minutes in the
       README at every landing, and the pending item cpu_budget.
   * - K8
     - The relock sweep never starts near a coarse hop.
     - minor
     - Starts near both hop thresholds.
     - The model bench's relock sweep, row relock.
   * - K9
     - A loop sent back to band search stays calibrated, and a standby
       during that search spends a whole loss window.
     - minor
     - calibrated is cleared when the loss window restarts band search.
     - Logic bench case standby_during_repeated_band_search.
   * - K10
     - The loop never locks on a falling crossing on transistors, lock mixes
       two clock domains, and unusable register values were taken or
       dropped silently.
     - minor
     - The settle bench runs one corner on the falling crossing, lock comes
       from a flop with the watchdog's asynchronous clear, and unusable
       register values are refused with a status bit.
     - Settle bench row settling at ss, and the logic bench's cases
       zero_follow_refused and start_refused_in_standby_entry.
   * - K11
     - The review table claimed coverage that no longer held.
     - minor
     - The covered-by column names rows, benches and tests only, and
       figures stay in the README's table of named runs.
     - This table.

Review of the plan changed after the corners
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - A fixed attenuation of the taps would take the polarity margin at ss
       under 3, and raising vb cuts the sharing switches' overdrive at ss.
     - serious
     - An amplitude loop holds the swing per corner, before the cell is
       drawn. Until then the overstress is listed with its figure.
     - Rows cell_device_voltage and polarity_margin, and the tuning bench's
       tap extremes.
   * - Q2
     - The rest point was measured three ways, and no row held the loop's
       own.
     - serious
     - One rest-point extractor, used by the offset, settle, loop and model
       benches from a probe in their own run, and a row on each bench's rest
       point against the window centre. The offset bench measures both
       crossings.
     - Rows offset_rest_point, cell_rest_point, settle_rest_point,
       loop_rest_point and model_rest_point.
   * - Q3
     - The relock budget was miscounted, and the recorded miss at ss
       (+159.5 ppm) is the relock rule's.
     - serious
     - Budget of 125 cycles with a halving search that never steps against
       a vote before the previous step has been followed.
     - Logic bench case relock_recorded_miss, and the model bench's row
       relock.
   * - Q4
     - The CPU table could not hold the benches as described.
     - serious
     - Lines re-costed, the offset bench as one transient a code. The
       bench places each window from the tank's own crossings instead of a
       held detune, and is still over its line.
     - Each bench's CPU seconds in the README, and the pending item
       cpu_budget.
   * - Q5
     - The overstress could pass unsimulated, since no bench ran windows
       away from the crossing at code 0.
     - serious
     - The cell bench at code 0 places windows at the taps' low and high
       points.
     - Row cell_device_voltage.
   * - Q7
     - With ss transistors and fast rppd and cap_cmim, the second CML stage
       passed its clock through at every band code.
     - serious
     - Interstage capacitors of 97 fF.
     - Row divider_count_crossing.
   * - Q6
     - The step, the relock end and beta were loosely defined.
     - minor
     - A 30 ps step from the rest point on the side away from the window
       centre, relock as the last entry within 2 ps of the rest point held to
       the end of a run of at least 2 us, beta within 5 ps of the rest point.
     - Loop and settle benches, the model bench's relock sweep, and
       tests/test_locking.py.
