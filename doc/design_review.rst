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
     - Cell bench at tt, ss and ff: window 51.6, 68.3 and 37.1 ps, beta 0.134
       to 0.236, all inside the specification's rows. The plan's T/8 window is
       missed (listed as open), because a shorter pulse does not survive this
       process's gates. The window sweep and the spur of a tracked loop are not
       run yet.
   * - R2
     - A 40 ppm fine unit moves the locked timing by 2.1 ps at beta 0.12, so a
       bang-bang loop cannot settle within 2 ps.
     - serious
     - Four fractional bits in the tracking integrator and a first-order
       delta-sigma on the dither unit.
     - Tracking logic (rtl/tracking_loop.sv) with its Icarus bench and its
       d_cosim check. The loop bench at tt runs but does not hold lock yet,
       and the settle bench and the model's limit-cycle figure are not built
       yet.
   * - R3
     - A polarity read at the window's trailing edge takes a late error for
       the other crossing, and residue XOR polarity then steps the wrong way.
     - serious
     - Polarity strobe a quarter output period after the window centre.
     - The pulse generator puts pclk 51 ps after the window centre at tt (cell
       bench). The loop bench is built to start 30 ps late and print the
       polarity of every window, but its run at tt does not hold lock yet, so
       the late case is not shown on transistors. Latching at lock and the
       8-cycle rule belong to the lock detector, not built yet.
   * - R4
     - The lock range is beta/(4 pi N), 300 ppm at beta 0.12, so a 10 C drift
       at 40 ppm/C leaves it.
     - serious
     - Oscillator drift at most 25 ppm/C, fine search to 150 ppm.
     - Drift measured by hand at tt (10.6 ppm/C at the top of the range). The
       drift row at every corner and the relock row are not built yet.
   * - R5
     - One unit per decision limit-cycles around the charge-sharing lag.
     - serious
     - Capture, then a successive approximation over 16 units, then tracking.
     - Acquisition belongs to the sequencer, not built yet.
   * - R6
     - The recentring hop ping-pongs between bands.
     - serious
     - Hop only beyond S/2 + 2 units from mid-range, S measured.
     - Not built yet.
   * - R7
     - A CML to CMOS converter on vcc puts 1.5 V on sg13_lv devices.
     - serious
     - The converter sits on vdd at the input of the TSPC divider, AC-coupled.
     - Rows vco_device_voltage (1.245 V at tt), cell_device_voltage (1.257 V)
       and divider_device_voltage (1.284 V at tt, 1.348 V at ff, listed as
       open). The bias and the CML buffer hold no sg13_lv device.
   * - R8
     - A clk_half sampler sees only the beat of the halved divider output.
     - serious
     - Counter in the divider's own domain.
     - Band search is not built yet.
   * - R9
     - With the reference gone, lock stays high.
     - serious
     - Watchdog on the divider clock.
     - Not built yet.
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
     - Offset bench is not built yet.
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
     - Bias bench (power_lp_uw). The power bench is not built yet.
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
     - Not built yet.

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
     - Band search is not built yet.
   * - C2
     - The sharing window loads the tank and slows it by about b W / 2 each
       reference period, which can exceed the lock range, so a code found with
       sharing off slips.
     - serious
     - The loop bench measures this drift over a few shared cycles and
       corrects the preset. The sequencer must step the fine code with
       sharing on before acquisition, and the model must carry the shift.
     - Seen in the behavioural loop and measured by the loop bench's drift
       probe on transistors. Sequencer and model are not built yet.
   * - C3
     - A slipping oscillator gives a balanced residue and is declared locked.
     - serious
     - Lock only with polarity constant over the lock window, and every
       polarity change counts toward loss of lock.
     - Lock detection is not built yet.
   * - C4
     - Acquisition decides before the phase has settled, and the relock budget
       has no room to wait.
     - serious
     - Overlapping steps or discarded decisions after each step, budget
       recomputed at beta 0.12.
     - Acquisition is not built yet.
   * - C5
     - The relock row assumes the analog wake-up time, which no bench
       measures.
     - serious
     - Standby exit on transistors at every corner, fed into the model.
     - Bias wake-up from low power measured at tt (wake_ns). Standby exit of
       the whole IP is not built yet.
