Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from
schematic simulations at tt unless a corner is named.

Oscillator and coil
-------------------

Coarse step as wide as the fine range
   The first coarse unit was sized for a 1 nH coil and its step came out
   about equal to the fine range, so adjacent bands barely met. The coil was
   raised to 0.87 nH a half and the coarse unit resized to about 3.2 fF a side.

Coarse bias resistors loaded the bank bias
   Pull-down resistors on every coarse plate pulled the shared 0.3 V bank
   bias to 0.06 V at code 127. Off plates are now held by pull-ups that act
   on off bits only.

MOS pull-ups rectified the swing
   MOS pull-ups on off plates rectified the tank swing, and the plates
   drifted about 90 mV with a 31 ns time constant (about 400 ppm at code 0).
   They were replaced by linear rhigh resistors from one inverter per bit, and
   the plates now settle within 8 ns with no drift.

Unscaled pull-ups broke the binary weighting
   With unscaled pull-up loads the 63 to 64 step was 1.35 times the least
   significant step (overlap 0.31). The capacitors of bits 0 to 4 are trimmed
   by 0.3 fF so that the major carries stay binary.

Collector-base forward bias with direct cross-coupling
   DC-coupled bases put about 0.8 V on the collector-base junction and moved
   the frequency by 2.4 % between 2 and 3 mA of tail current. The bases are
   now AC-coupled and biased at about 0.72 vcc.

A large tank .ic killed the oscillation
   An initial condition of a few hundred millivolts across the tank sets
   about 140 mA in the coil, whose DC path shorts it, and the AC-coupled core
   did not recover. Every bench now starts the tank with a 14 mV offset, which
   rings it up to full amplitude within one cycle through the coil current,
   and presets the pair's self-heating nodes, which otherwise move the
   frequency by about 100 ppm/K for 7 ns.

MOS tail mirror kicked at start-up
   The emitter step at start-up kicked the gate of a MOS tail mirror, and
   twice-frequency ripple on the emitters pushed it into triode. The tail is
   an npn mirror with a 0.5 pF emitter capacitor.

Coarse control lines rippled
   Ripple of 25 mV at twice the tank frequency on the coarse control lines
   stressed the switch gates to 1.25 V. Each line carries 10 fF of decoupling
   a unit.

Off plates overshot on wake-up
   With the bank-bias switch at the bottom of the divider, off plates swung
   to 1.33 V on wake-up. The switch moved to the top of the divider, with a
   100 fF capacitor on its node.

Dividers
--------

CML clock pairs drew too much current
   Clock pairs without emitter resistors rectified the coupled tank signal,
   drew 9.4 mA and swung 0.73 V. Each latch now has its own emitter resistor,
   and the divider takes 3.2 to 5.5 mW.

Low-voltage PMOS shunt left the divider half on
   An sg13_lv PMOS used to shunt ib left the node at 0.75 V with 1.5 mA still
   flowing. The shunt is an sg13_hv NMOS driven by an hv inverter on vcc.

Weak CML to CMOS conversion at slow and cold
   The converter gave only 0.38 to 0.71 V of clock swing at 1.5 GHz, ss and
   -40 C. The self-biased inverters were enlarged and a buffer added on the
   same enabled header.

TSPC stages overstressed their devices
   Charge injection swings the stacked inner nodes of TSPC stages about
   0.25 V beyond the rails, which put 1.44 V (tt) and 1.52 V (ff) across
   sg13_lv devices. The divide-by-8 now uses dynamic transmission-gate
   stages, 1.284 V at tt. At ff it still reaches 1.348 V, which is listed as
   open.

Comparator and deserialiser
---------------------------

Single-stage PMOS StrongARM too slow
   Latch regeneration near mid-rail with about 0.1 V of drive took 400 ps or
   more at tt. The comparator has a static PMOS input stage and a separate
   NMOS latch stage.

Output latch gave the comparator memory
   NAND and NOR gates directly on the latch nodes loaded them by the stored
   state, which gave several mV of hysteresis. Identical inverters on both
   latch nodes feed the set-reset latch.

Latch armed before the input stage had gain
   With a clocked latch tail the latch acted early, 10 mV of latch mismatch
   looked like 36 mV at the input, and the offset was 7 to 9 mV sigma. The
   latch now conducts only through the input-gated NMOS devices.

Resistive reset failed with large inputs
   A 300 mV input sent the whole tail current into one reset resistor and
   changed the output while clk was low. The input stage resets to ground,
   at a cost of about 70 ps.

Incomplete reset of the latch nodes
   About 0.6 mV of alternating-decision memory remained at ss. An equalising
   PMOS clears it.

Deserialiser hold violation at ss
   Lanes clocked through NAND-gated clocks captured 62 ps after clk while data
   changed at 106 ps, and 4 of 8 words were wrong. The lanes are clocked
   directly from clk with an enable in their stacks.

Bias, squarer and buffer
------------------------

Bias start-up did not converge
   With a sense inverter alone the operating point failed to converge at
   some corners, and a base-trickle start-up alone took over 2 us. Both are
   kept, and the bias starts at every corner.

Waking from low power kicked the core
   With the low-power switch in the source of the large output PMOS, vb fell
   to 0.25 V and took 150 ns to recover. The outputs have their own gate line,
   and wake-up takes 19 ns with vb undisturbed.

PTAT output currents
   An rppd core resistor made the currents move by +27 % and -22 % over
   temperature. An rsil core resistor, whose positive tempco cancels the PTAT
   rise, holds them within 4 %.

Narrow-width mirror error
   A 1 um NMOS feeding a 10 um one gave 69 uA instead of 100 uA. Mirrors use
   equal finger widths.

Buffer tail in triode at ss
   The hv tail ran in triode and the swing fell to 0.80 Vppd at ss. A
   replica base bias and a ratio of 52 to ib fixed it.

Squarer overstress in standby
   With a weak 200 kohm hold, a +6 dBm reference pushed the squarer's gates
   to 1.305 V while it was off. A stiff 80 kohm hold on the input node keeps
   it well inside the rating.

Squarer jitter
   A first stage at 157 uA gave an estimated 460 fs at -6 dBm. At 560 uA it
   gives 253 fs at tt. At ss it is still 351 fs, which is listed as open.

Charge-sharing cell and pulse generator
---------------------------------------

A 25 ps window could not be built
   Pulses under about 60 ps die in buffer chains here (FO4 about 62 ps), and
   the switch conducts only with its gate above about 1.0 V. The window is
   formed at the last two stages, a NAND2 and the gate driver, and is 51.6 ps
   wide at the 50% points with about 28 ps of conduction at tt.

A wide switch lowered beta
   A 240 um switch (RC 5 ps) loaded the tap with its channel while it
   conducted, gave lower beta and about 1.4 ps more kick an event. The switch
   is 76 um, which raised beta and halved the kick.

Window width followed the slew of win
   The window came out 51 ps with 1 fF on win and vanished with 30 fF. Both
   the opening and the closing path now start from one buffer, and win became
   a long request pulse.

MIM trim spread the window over corners
   A MIM capacitor trimming the closing path let the window spread 2.5 times
   between ff and ss, and beta at ff and code 127 fell to 0.068. A MOS-gate
   trim tracks the drivers and gives 0.19 there.

Overvoltage spikes in the pulse generator
   The inner node of the preset NAND3 was pulled to -0.2 V and put 1.415 V
   across a device, the en input overshot at ff, and small inverters in the
   trail chain overshot. The enable moved to the top of the stack, en got an
   input buffer, and the trail became an RC delay.

Events 2 ns apart biased beta
   Residue charge stays on the tap for about 4.5 ns, so a second event within
   that time saw a shifted tap. The cell bench uses one event a run.

A wide preset switch pulled vb
   An 80 um preset switch pulled vb down by 20 mV as it turned off. It is
   20 um.

Tank load planned for the cell
   The plan gave the cell about 0.7 pF a side of load with its switches off,
   and the oscillator was first sized with that stand-in. The cell presents
   45 fF, because its tap floats behind the coupling capacitor, and the tank
   ran at 7.7 GHz in the first loop deck. The oscillator now holds 0.58 pF a
   side of fixed capacitance, sized with the polarity comparator's load on
   the taps.

Loop
----

Window loading pulled the loop out of lock
   In the first loop on behavioural blocks, the tank started 30 ps late with
   the preset taken from the free-running oscillator, and the error grew to
   45 ps instead of settling. While the window is open the preset capacitor
   loads the tank, which slows it by about b W / 2 a reference period (b the
   capacitance ratio, W the window), here more than the correction that
   sharing gives at 30 ps. The loop bench now measures this drift over a few
   shared cycles from no error and corrects the preset before the main run.
   The band search of the logic must take the same shift into account.

Tap bias with a long time constant
   With the tap nodes held at vb through 20 kohm, each sharing event left a
   differential offset on the tap nodes that decayed over 34 ns, and a 30 ps
   error took 24 cycles to halve. The tap recovery time constant must stay
   near a nanosecond, at the cost of some tank loss.

Polarity comparator loads the tank through the taps
   The loop deck's tank ran at 4.76 GHz where the oscillator deck gave
   5.00 GHz at the same code, and the loop slipped on every cycle. The
   polarity comparator's input pair, sized for offset, loads each tap with
   about 100 fF, which the 2 pF coupling capacitor passes to the tank. The
   oscillator decks of the loop and tuning benches now carry that comparator.

Reference phase changed the squarer's start
   Moving the reference by a phase in its source changed the squarer's
   operating point at t = 0, and its AC coupling then shifted the first
   windows by tens of picoseconds. The loop bench delays the reference
   instead, so every run starts from the same operating point.

Whole loop too slow at 200 steps a cycle
   The whole IP costs about 20 ms of CPU a time step here, three Newton
   iterations of about 500 devices, so 30 reference cycles at 1 ps steps take
   about an hour and a half. The loop bench runs at 100 steps a cycle, where
   trap slows the tank by about 330 ppm in every run alike, so the preset that
   the bench measures at the same step absorbs it. It still takes 2295 CPU s
   at tt (1682 s for the main run), over the 30 minute aim.

Operating point of the whole IP did not converge
   gmin and source stepping both failed on the dynamic nodes of the dividers.
   The loop decks add a 1 Tohm shunt on every node.

Transistor loop does not hold lock (open)
   In the loop bench at tt with every block on transistors, the tank runs at
   5.000 GHz before sharing starts and at 5.009, 5.013, 5.016 and 5.017 GHz
   between the first four windows, about 3400 ppm fast, so the timing error
   walks by 11 to 17 ps a cycle and wraps to the other crossing. The window
   period is 6.400 ns and the squarer is settled, so the shift is in the
   tank. A run of the same deck that saves vb shows the cause: while sharing
   is off, pre is low and the preset capacitors float at 0.673 V from the
   operating point, and the first preset dumps that charge into vb, which
   jumps from 0.351 V to 0.494 V and recovers through 35 kohm and 5 pF in
   about 175 ns. The taps follow vb through their bias resistors, and the
   capacitance that the taps load the tank with changes with their DC level.
   The fix is to hold the preset switches on while sharing is off, so the
   preset capacitors rest at vb, and to start the loop bench's preset
   capacitors at vb. The drift probe's fit also breaks once an error wraps
   to the other crossing, and it then corrects the preset to the end of the
   range, so the probe must stop at the first wrap.

Counting cycles against the window centre
   Counting tank crossings between window centres counted 33 cycles once the
   error changed sign, because the locked crossing sits on the centre. Counts
   now run between points half an output period past the locked crossing.

Logic and co-simulation
-----------------------

Unknown delta-sigma state without reset
   The dither accumulator stayed unknown when the loop bench released reset
   before the first clk_half edge. A preset load now also clears the
   integrator's last decision and restarts the delta-sigma.

Co-simulation ports wider than 32 bits
   ivlng carries at most 32 bits on one port, and a 74-bit output came
   through with one correct bit. The outputs are split into ports of 32, 32
   and 10 bits.

Parameters do not reach the co-simulation
   .param values are not substituted in the sim_args of d_cosim. Each preset
   and run-length bit is an adc_bridge that reads vss with a threshold set by
   the parameter.
