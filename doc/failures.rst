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

Oscillator tail in saturation
   With the pair's bases at 0.72 vcc the emitters, which are the tail's
   collector, sat at 0.29 to 0.42 V in oscillation with the tail's
   base-collector junction forward biased. The bases now sit at 0.85 vcc,
   and the tail keeps at least 0.49 V at ss and 0.41 V at the slow and cold
   crossing.

Larger emitter capacitor overstressed the coarse switches
   A 1 pF emitter capacitor moved the tank by about 2800 ppm, raised the
   amplitude and put 1.323 V on the coarse switches at ff. It stays at
   0.5 pF.

Ideal tail reference hid the bias cell's spread
   The tuning bench fed ib from an ideal 100 uA. The bias cell gives 94.5 uA
   at ss and 121 uA at ff, so the tail runs from 1.76 to 2.41 mA. The bench
   now takes ib from the bias cell, and the spread is listed.

Coarse step beyond the fine range at ss
   The coarse margin was -248 ppm at ss, where the fine range is about 13%
   smaller against the coarse step, and bit 0 was 0.11 unit light. The
   coarse unit is now 3.9 fF with bits 0 and 1 trimmed, the fixed
   capacitance 25 fF larger and the fine coupling 74 fF (margin 108 ppm at
   ss).

Wider fine varactors gave no more range
   Varactors 5% and 9% wider gave 2.4% and then no further range, because
   the bank's own capacitance shrinks the share that its coupling capacitors
   pass to the tank. The coupling capacitors were raised instead.

Coarse bank settles slowly (open)
   An off coarse plate charges through a minimum hold inverter on a 0.74 V
   level, about 1 uA, so after the oscillator's enable or a coarse step the
   tank stays 2000 to 3400 ppm off for over 50 ns. Wider hold devices, a
   pulsed boost divider and a transmission gate from the hold node were
   tried, and none passes enough current at that level. A linear hold
   network fast enough would cost three times the bank's loss, which its Q
   rules out.

Oscillator drift (open)
   The tuning bench gives -21, -461 and +306 ppm over 10 C at tt, ss and ff.
   Each part heated alone by 10 C at code 64 gives, at tt, ss and ff, -299,
   -415 and -227 ppm for the npn pair, +140, -95 and +294 for the coil
   (lower Q pulls the frequency up, since the loop runs about 7000 ppm above
   resonance, while the falling amplitude pulls it down, most at ss), +77 to
   +93 for the base resistors, +25 to +111 for the tail and 60 or less for
   each other block. The frequency peaks near room temperature and splits
   over process as well: at 27 C the ss and ff models give -178 and +113, so
   ss and ff differ by about 770 ppm against a window of 500. Base resistors
   in rppd gave -104, -535 and +214. A 70 fF coupling capacitor gave -84,
   -504 and +288. A pair of Nx=3 gave +13, -419 and +329. Base bias at
   0.80 vcc gave -450 at ss and +311 at ff. Tail sizes from m=4 to 7 moved
   every corner positive together (ss -461 to -311, ff +238 to +405). A tail
   current proportional to (T/300)^n gave -87, -548 and +248 for n=0 and
   +173, -163 and +443 for n=1. A pair of Nx=2 with a VBE bleed on the tail
   diode gave +136, -243 and +453, so ff got worse. No change tried brought
   the ss to ff spread under 500 ppm, and the oscillator is unchanged.

Drift split by holding parts at one temperature
   The drift was split by moving the tuning deck 10 C toward the nearer end
   of the range while parts of it stayed at the corner's temperature through
   their instance temperature offsets, at code 64, fine code 0 and 50 steps
   a cycle. The runs are made by
   ``LACETANK_CORNER=ss python3 benches/tuning.py --drift-split`` (and ff),
   here at commit 4a7d903. Each figure is the change over 10 C upward.

   ========================  ===========  ===========
   held at the corner        ss, ppm      ff, ppm
   ========================  ===========  ===========
   nothing                   -463         +296
   coil resistors            -377         +9
   npn pair                  -57          +534
   coil and pair             +37          +241
   ========================  ===========  ===========

   At ff the coil's resistance tempco gives +287 of the +296 ppm. It lowers
   the coil's Q as the temperature rises, and the open-loop swing of 0.469 V
   a side falls by 7.6 mV, against 0.7 mV with the coil held. At ss the
   pair's own temperature gives -406 of the -463 ppm, about -41 ppm/C, while
   the swing of 0.239 V moves by 5.5 mV. An amplitude loop that holds the
   swing removes the first part, and the pair's part is left for a
   compensation on the fine bank's bias.

Emitter capacitor rang after a start
   A 2.5 pF tail emitter capacitor gave the amplitude a ring of 3000 ppm
   over about 4 ns after a start or a fine step. Drift probes that read
   1.6 ns after the start recorded the ring as drift, and the tuning bench's
   bit-weight fit missed by 57 to 180 ppm. The capacitor stays at 0.5 pF,
   with which early and late windows agree within 17 ppm.

Tail current spread (open)
   ib_vco is the delta-VBE over an rsil resistor, whose temperature
   coefficient cancels the PTAT slope, so what remains is rsil's sheet
   spread of 14%. The tail mirror loses about 4% more at ss. rppd, the
   kit's tightest resistor, still spreads 10%, so no resistor-defined
   current without a trim stays within 10% once the mirror's error is added.
   A VBE bleed on the tail diode met the row at the three corners (4.2% low
   at ss, 2.1% high at ff), but only because ss pairs the low resistor with
   105 C and ff the high one with -40 C. At 27 C it gave 17.5% low and 23%
   high, and a bleed ratio chosen to cancel process against temperature
   gave -438 ppm at -30 C. It was not taken. The kit's rsil, rppd and rhigh
   all move the same way between their corners, so no series mix narrows
   the spread. A delta-VBE and VBE reference of its own on rppd held
   temperature within 6% from -40 to 105 C, but gave 15.3% low at ss and
   16.2% low with the ss models at 27 C, since rppd's 10% and the mirror's 3%
   already exceed the row. A hv NMOS gate-source voltage over rppd met 0.6,
   8.5 and 9.0% at tt, ss and ff and 8.8 and 9.5% at 27 C, but only because
   the kit pairs slow MOS with high resistors, and with the two opposed it
   gave 17.9% low and 23.6% high. Neither was taken.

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

Divide-by-8 latch nodes over the rating at ff
   Clocked keepers alone left latch nodes at 1.333 V at ff, because clkb
   lagged clk by 32 to 36 ps and d lagged q by 22 ps. Each latch's clocks
   and each stage's outputs now come from one slow and two fast inverters
   behind rppd filters, so they cross together.

Ideal ib in the divider and buffer benches
   Both benches fed ib from an ideal 100 uA, while the bias cell delivers
   94.5 uA at ss and 121 uA at ff. They now instance the bias cell, with
   its two other outputs each into a diode-connected npn. The buffer's swing
   from a 0.3 V tank went from 0.988 to 0.943 Vppd at ss and from 1.022 to
   1.068 Vppd at tt, and the dividers still divide at 6 GHz at ss but not at
   8 GHz.

Second CML stage passed its clock through at fast passives
   With ss transistors and rppd and cap_cmim at bcs (105 C, low supplies),
   the divide-by-4 gave fout/2 and div no edge at every code from 4.840 to
   5.236 GHz on the oscillator's own tank (divider_crossing bench). The
   divider bench had not seen it, because it runs only at the three
   corners, whose passives follow the transistors, and drives its lowest
   input at twice the oscillator's swing at ss. At ss itself the lowest
   code (4.41 GHz) failed the same way. The second stage's master latch stayed in
   one state while its output followed the clock. The 38 fF interstage
   capacitors against the clock bases passed only 0.55 to 0.63 of the
   first stage's swing at fout/2, 0.115 V differential peak at 4.84 GHz at
   the crossing and 0.105 V at 4.41 GHz at ss, where 0.11 to 0.12 V is
   needed. In runs by hand at the lowest code, 300 ohm loads in the first
   stage, 520 ohm loads or more current in the second stage, and 50 fF
   interstage capacitors still failed, and 55 fF divided with little
   margin. Doubling the second stage's base resistors also divided (0.111 V
   at ss) but would break their match with the reference's base resistor.
   The interstage capacitors are now 97 fF, which pass 0.78 to 0.83 of the
   first stage's swing: 0.158 V at 4.84 GHz at the crossing and 0.134 V at
   4.41 GHz at ss, and every code divides there.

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

Polarity comparator switched the tank's load
   The polarity comparator's pair sat on the taps with a tail that went
   into triode with its clock, so each tank side saw 195.0 fF and 0.52 mS
   with the clock low and 191.5 fF and 1.37 mS with it high. A resistively
   loaded preamplifier that runs the same way in both phases now faces the
   taps, and the second stage's pair behind it is 3 um, because a 6 um pair
   still moved the tap load by 0.21 fF at tt.

NOR output latch too slow
   The NOR output latch took about a third of the decision time at ss, and
   its floating stack node was kicked to 1.47 V at ff. Drivers fed from
   equal buffers now set the output latch in both directions with weak
   keepers.

Latch tails reset to vdd
   Tails reset to vdd by PMOS devices were kicked to 1.36 V at ss when fn
   rose. NMOS followers now reset them to a threshold below vdd.

Double-tail latch offset reached the input
   fn and fp saturate before the latch regenerates, so the latch devices'
   offset reached the input with a gain of about 1.3, and the residue
   comparator's offset was 9.1 mV at 3 sigma. A static preamplifier with a
   gain of 3.8 (ss) to 6.3 (ff), its pair's bulk tied to its tail, now
   leads the latch, and the offset is 2.3 to 3.0 mV.

Offset of minimum-length devices
   The kit's absolute length mismatch adds offset beyond the area term, and
   estimates from area alone came out about half the simulated offset. The
   offset-critical devices are longer than minimum.

Decisions left a trace in the latch
   The follower-reset tails and the latch nodes kept a trace of the last
   decision, which split the offsets into clusters of +-2.7 mV and
   +-10.7 mV at ss. Equalisers on the tails and on the latch nodes clear
   it.

Comparator overstress at ff (open)
   At -40 C and 1.26 V fast edges push internal nodes 0.05 to 0.12 V past
   the rails through overlap capacitance, and clkb dips below ground when
   clk falls. A 0.5 um precharge device, a latch equaliser and rppd in the
   internal clock gave 1.38, 1.40 and 1.36 to 1.38 V, against 1.32 V.
   A 1 um pclk pull-down slowed pclk's fall and removed clkb's dip below
   ground, and the latch then kicked at pclk's rise (1.334 V). Smaller latch
   resets and equaliser bring it to 1.321 V. A slower pclk rise gave
   1.326 V, a smaller clkb pmos 1.331 V (fp went below ground), a smaller
   clkb nmos 1.3245 V, and rppd ahead of clkb 1.321 V with the instant 12 ps
   later. Kicks of about 60 mV above vdd on fn and the latch nodes remain.

Comparator bench on copies and a typed tap swing
   The comparator bench drove the residue comparator through copies of the
   pulse generator's clock paths and of the cell's preset driver,
   capacitors and switches, and the polarity comparator from a 5 GHz sine
   of a typed amplitude. It now instances the pulse generator, the cell and
   the bias cell for the residue decision, and the oscillator with its coil,
   CML divider and buffer for the polarity reads.

Polarity margin at ss on the oscillator's own taps (open)
   At code 127 the taps swing 0.410 V differential peak at ss and 0.609 V
   at tt, against the 0.52 and 0.68 V that the comparator bench had typed,
   so a 30 ps late read gives 56.7 mV at ss over a polarity offset of
   24.7 mV, a margin of 2.29 against 3 (4.60 at tt). The swing is to be
   held by the amplitude loop, and the miss is listed.

Residue comparator's preamplifier kicked below ground (open)
   With the oscillator's own taps, windows far from the crossing leave
   residues of tens of millivolts, and the residue comparator's decision
   on them kicks its preamplifier output below ground, which puts 1.3361 V
   from gate to bulk on xm7 at tt. Such windows occur in band search with
   sharing on and in slips. At ff the oscillator's own taps reach -0.197 V
   at code 0 and put 1.5042 V from gate to bulk on the polarity
   comparator's input pair. Both are listed, and the taps' swing is to be
   bounded by the amplitude loop.

Residue input stepped just ahead of rclk
   Written through small capacitors 0.2 ns before rclk, the input gave
   mismatch offsets of 3 to 12 mV, where the same comparators read 0.03 to
   1.5 mV with their input held for a nanosecond. The static preamplifier
   takes most of a nanosecond to follow a step, so the latch still saw the
   old input. The benches now hold the residue for a nanosecond or more
   ahead of rclk, and the decision and flip runs for half a reference
   period, as the loop does.

Deserialiser hold violation at ss
   Lanes clocked through NAND-gated clocks captured 62 ps after clk while data
   changed at 106 ps, and 4 of 8 words were wrong. The lanes are clocked
   directly from clk with an enable in their stacks.

Deserialiser clock phases one inverter apart
   The first static transmission-gate deserialiser kicked latch nodes to
   1.394 V at ff, because ck lagged ckb by one inverter and each latch
   floated between them. ck and ckb now come from one slow and two fast
   inverters.

Fast input edges into the deserialiser
   The bench's input edges put 1.33 to 1.36 V on the first inverters. Every
   input now passes a 12 kohm rppd.

Idle lane captured new data
   Reloading a lane from the master's keeper while half changed with the
   master open gave 4 word errors. The lanes reload from the slave output.

Comparator bench clocks faster than the pulse generator
   The comparator bench's clock stand-ins gave 24 ps edges at ff against the
   pulse generator's 46 ps, which overstated the device voltage and
   understated the polarity instant. The bench now copies the pulse
   generator's own clock paths, and the polarity instant moved to 36.0,
   47.7 and 25.4 ps at tt, ss and ff. The read then lands past 65 ps at tt
   and ss (listed).

Residue comparator latch kicked past vdd
   The reset devices xm11, xm12 and xm38 kicked the latch nodes to 1.354 V at
   ff. They are now 0.3 um, and clkb's inverter sees rclk through 2 kohm.

Enable edges and large residues past the rating
   At the exit the polarity comparator's enb fell fast through its 4 um
   pull-down, xm42 released the tail first, and xm6's gate kicked the tail
   to -0.148 V. xm6 now sees enb through 4 kohm of rppd, and xm42 hangs on
   that slow gate, so the tail stays held until xm6 conducts. A 2 kohm
   gate with the 0.5 um hold still left -0.116 V (1.3162 V at tt). At the
   entry with rclk high, the residue comparator's 0.3 um pull-ups could
   not override the held decision, so sn floated low and fp's fall kicked
   it to -0.111 V (xm18, 1.3399 V). The pull-ups are now 1 um, as in the
   polarity comparator. PMOS holds of sp and sn to vdd instead kicked latn
   to 1.345 V. The preamplifier outputs fall below ground when fn and fp
   reset after a large residue, so xm7 and xm8 have their bulk on the tail.
   Short decks with the pulse generator, cell and bias cell, 60 mV
   residues and the enable driven through 2.2 kohm from 30 ps edges gave,
   before and after:

   ======  ==================  ==================
   corner  residue, V          polarity, V
   ======  ==================  ==================
   tt      1.3399 / 1.3016     1.3481 / 1.2844
   ss      1.2585 / 1.2231     1.2946 / 1.2261
   ff      1.4127 / 1.3767     1.3989 / 1.3407
   ======  ==================  ==================

   At ff the residue comparator's outn is still kicked to -0.117 V by the
   falling enable through xm48 at the entry, and the output devices xm30
   and xm48 of both comparators see 1.357 and 1.341 V while running, as
   before the change. The comparator bench at tt printed 1.3122 V (was
   1.3361 V) with the decision time, offsets, instant and input load within
   2 ps, 0.03 mV and 0.004 fF of the run before, except the polarity offset
   (19.249 to 20.623 mV). That move comes from the mismatch draws, which
   shift with the added resistor: with it placed last, the same samples
   gave 22.423 mV both at 4 kohm and at about 30 ohm.

Comparator bench over its CPU line
   The plan gives the comparator bench 200 CPU s a corner, and it printed
   311 to 581. At tt on a loaded machine it printed 388.5 s, of which the
   comb of eight polarity reads in one run of 15.4 ns took 168 s, the two
   mismatch runs 127 s, the residue run 47 s, the two aiming runs 40 s and
   the input load 15 s. Where the comb missed the flip a second comb of the
   same length followed. Each read is now a run of its own with one window
   on the free tank of the aiming run, so no window pulls the tank ahead of
   another, and the reads close in on the flip by steps and halving until
   decided reads lie within 4 ps of it: 3 runs at tt and 5 at ss and ff.
   Without the comb's later cycles the residue comparator no longer decided
   on a large residue, and the largest voltage fell from 1.3123 V on xm48
   to 1.2860 V at tt, so the first read runs on through the residue
   decision and the preset, which gives 1.3119 V on xm48. The residue run
   lets its step grow to 5 ps between events, and the residue offsets run
   at 20 ps steps (2.814 to 2.827 mV), while the polarity offsets stay at
   10 ps, because 20 ps moved them by 0.45 mV. The input load's AC run
   starts from the operating points of a run that holds one side's cases,
   whose levels are the same for both sides.

   The bench at tt kept its figures within 0.4 ps of the comb's run, except
   the sampling instant, 32.6 ps (bracket 30.3 to 35.2 ps) against 34.8 ps
   (32.3 to 37.3 ps), and the polarity decision, 242 against 230 ps, which is
   read on the reads nearest the flip. On the same loaded machine it printed
   299.9, 352.6 and 359.7 CPU s at tt, ss and ff, still over its line. Every
   row kept its verdict, with 1.3119 V (was 1.3123 V), 1.2426 V and 1.5042 V
   of device voltage and polarity margins of 4.294, 2.186 and 7.486 at tt,
   ss and ff. The old bench was not run again at ss and ff, and the new one
   gives the figures of its last runs there where they rest on the same
   blocks (2.186 at ss, 1.5042 V at ff).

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

Buffer judged on a stand-in swing (open)
   The buffer bench drives the buffer from a sine of 0.3 and 0.6 V a side
   behind rppd, while the tuning bench finds the oscillator's own swing at
   0.2394 V a side at code 64 at ss. The bench's deck at ss, run by hand
   with the stand-in at 0.24 V, gave 0.869 Vppd and 35.9 ps edges, and at
   0.20 V 0.795 Vppd. Driving the buffer from the oscillator instead would
   take an estimated 25 CPU s a code, about 2500 steps of 1 ps with the
   oscillator and its loads, which the block benches' CPU line does not
   hold, so the row still rests on the stand-in.

Follower bias shifted the output currents
   Taking the bias of the vb and vt followers from the core supply raised
   the 100 uA outputs to 162 uA, because the drop across the core supply
   device sets them. The followers now take their bias from vcc, and the
   load on the core supply stays at 60 uA.

Kicks crossed from vb to vt
   A shared drive line and a shared replica carried 1 to 1.5 mV of every
   preset kick from vb to vt. Each follower has its own reference and a bias
   cascode, and the drive line serves the outputs alone.

vb moved with temperature
   A reference mirrored through devices of 0.5 um length put vb between
   0.333 and 0.400 V over the corners. The level current now comes straight
   from the core's gate line into a replica at the followers' current
   density, and vb lies between 0.349 and 0.350 V.

Slow start-up and wake-up of the followers
   A 4 pF replica capacitor charged by 5 uA stretched start-up to 2.6 us,
   and the boost bias line took 57 to 72 ns to settle after low power. The
   level and replica capacitors are 2 pF at 7.5 uA (start-up 1.1 to 1.6 us),
   and the boost diode stays biased in low power (wake-up 23 to 38 ns).

Boost line kicked at the exit from low power
   Once the squarer restarted quickly, vb set the restart time (45.6, 58.8
   and 38.9 ns at tt, ss and ff), because closing the boost switch kicked the
   boost line up 41 mV and its 10 uA diode took about 30 ns to recover.
   Followers always on at 64 uA missed the preset recovery (1.37 mV at tt),
   vb always on at 108 uA missed vt's tracking (2.44 mV), and vb always on
   at 86 uA drew 330 uW in low power at ff. The boost diode now runs at
   40 uA at the same current density, and vb and vt wake in 9 to 19 ns.

Operating point of the bias bench with the cell
   At ss and -40 C the operating point of the bias cell beside the
   charge-sharing cell converged to a state that no transient reaches. The
   bias bench hands the start-up run's final node voltages to the operating
   point as a starting guess.

Squarer overstress in standby
   With a weak 200 kohm hold, a +6 dBm reference pushed the squarer's gates
   to 1.305 V while it was off. A stiff 80 kohm hold on the input node kept
   it inside the rating, but see the restart below.

Squarer input kicked at the exit
   With the input held by 80 kohm in standby, the windows came 73 to 95 ps
   late after the exit and took 13 cycles to come within 1 ps (84.2 ns at
   tt). Enabling the first stage pulled the input down about 17 mV through
   its gate charge, the self-bias level under signal sits 7 mV above the
   quiescent one, and with a loop gain of about 1.3 under a large signal the
   level recovered with a 19 ns time constant.

Input hold rectified a running reference
   With the reference running through standby, the nmos hold conducted
   unequally on the two half cycles and the first edge came 157 ps early.

Squarer restart attempts
   Each is given as the cycle from which edges stay within 1 ps at 0 dBm.
   Split drains with a replica bias through 5 kohm gave cycle 14 and a
   12.6 mV kick. Replicas of 37 and 78 uA gave cycles 8 and 6, but drew
   that current in standby. The old hold with a 7.5, 4 or 2.5 kohm feedback
   gave cycles 9, 5 and 3, but the 4 kohm case put 1.331 V on the input pair
   and raised the jitter estimate to 292 fs. A replica hold on the input
   through 40 or 12 kohm reached 1.36 V at ff, because s1's charge drove the
   input below ground when the enable fell. A replica on s1 through a small
   transmission gate reached 1.335 V at ff, and 1.328 V with 2 pF on the
   replica. The squarer now holds s1 at an always-on replica of the trip
   point through a wide transmission gate, with a 5 kohm feedback, and
   reaches 1.311 V at ff and cycle 5 to 7 in the power bench.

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

Preset stack node below ground
   The bottom device of the preset NAND switched off last and pulled its
   drain to -0.2 V, which put 1.40 V across a device at tt. The static
   enable now sits at the bottom of every stack, and clk empties the preset
   delay node.

Polarity clock spread over corners
   A gate-delay chain put pclk 29 ps (ff) to 71 ps (ss) after the window
   centre, because it scaled unlike the window path and the comparator's
   sampling time. pclk now comes from win through an rppd delay, which moves
   less than gate delays, and the read takes effect 49 to 51 ps after the
   centre at the three corners.

Overshoot of lightly loaded stages
   Stages with a fanout under one, driven by fast edges, overshot vdd and
   put up to 1.348 V across devices of the pulse generator at ff. They were
   removed, the edges that fed them slowed, and request carries a 10 um gate
   load. The worst is now 1.309 V.

Beta at ss with the repaired bias cell
   With vb at 0.35 V instead of 0.325 V the sharing switches do not finish
   sharing within the 68 ps window at ss, where the gate pulse reaches only
   1.09 V. Switches of 96, 76, 60, 52 and 48 um gave beta 0.118, 0.131,
   0.135, 0.133 and 0.132 at the highest code, and a narrower window lowered
   beta. The switches were 60 um, with beta at ss 0.135. They are now 40 um
   (see Residue balances late), and beta at ss is 0.126.

Cell bench decks without a tail current
   After the ideal 100 uA source was removed from the cell bench, the
   oscillator's ib pin was left on the old net, the tank died, and beta read
   0.26 to 0.30. The oscillator now takes ib_vco from the bias cell.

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

Beta read from errors of 10 and 20 ps
   Beta was the slope of a line through windows that landed 6 to 24 ps
   either side of the window centre. The correction follows the phase map's
   sine, so that line read about 0.8 of beta: 0.163 to 0.188 at tt and 0.126
   at ss. Beta is now the slope within 5 ps of each code's rest point, from
   three windows placed about it in the same runs, and reads 0.203 to 0.255
   at tt and 0.157 to 0.196 at ss.

Sharing switch against the true beta
   The 40 um switch had been chosen on the low figure. At ss, code 127 gave
   beta 0.145, 0.157 and 0.170 with switches of 32, 40 and 52 um, and the
   rest point at code 0 lay 0.84, 1.24 and 1.67 ps late. A wider switch
   raises beta at the slow corner, which sets the lock range against the
   drift, but moves the rest point later at every corner, and the static
   offset with mismatch (2.86 ps at tt against 3) leaves no room for that. A
   narrower one leaves beta only 0.005 over the plan's 0.14 at ss. The
   switch stays at 40 um.

Windows placed from the clock node
   The cell bench's first windows landed 3.2 ps early, because the delay
   from the clock edge to the window centre was timed at clk, behind the
   150 ohm source, while the deck places the source's edge. The delay is now
   taken from the source's edge.

Stand-in loads held the tank slow
   The cell bench loaded each tank side with a 5.1 um cap_cmim for each of
   the CML divider and buffer. The real blocks present less, and with them
   instanced code 0 runs at 5.420 GHz at tt instead of 5.283 GHz. The bench
   now instances both blocks with their own next stages.

Polarity decision read too early
   The polarity comparator's output latch holds its last decision for about
   250 ps after the latch has decided, so pol read 200 ps after pclk still
   gave the old state. The cell bench reads the decision on the latch nodes,
   which are both reset high.

Polarity latch undecided near the flip at ss
   At ss the polarity latch had not decided 400 ps after pclk for tap
   crossings from 41.3 to 46.2 ps after the window centre, because the taps
   keep swinging through the static input stage while the latch
   regenerates. At tt the undecided span is under the bench's 1 ps
   resolution. The cell bench takes the middle of the span as the read
   (43.8 ps at ss) once decided windows bound it on both sides, and prints
   the width of that bracket.

Taps' swing at ff (open)
   At ff and code 0 the cell bench's windows at the taps' low and high
   points see the taps swing from -0.189 to 0.871 V. While a window is open
   the preset capacitor holds its tap near vb, so the sharing switch stays
   within 1.156 V from gate to tap, and the cell's worst is 1.3176 V on a
   window driver. Between windows the switch's drain junction is forward
   biased by 0.19 V, and on the same runs the polarity comparator's input
   pair sees 1.5043 V from gate to bulk. The swing is to be bounded per
   corner by the amplitude loop, since a fixed attenuation or a higher tap
   bias costs the polarity margin or the switches' overdrive at ss.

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
   The whole IP costs 10 to 20 ms of CPU a time step here, so 30 reference
   cycles at 1 ps steps take about an hour and a half. The loop bench first
   ran at 100 steps a cycle and took 2295 CPU s at tt. It now runs at 50
   steps a cycle, where trap slows the tank by about 1300 ppm in every run
   alike, so the preset that the bench measures at the same step absorbs it,
   and a reference cycle of the whole IP costs about 17 CPU s.

Operating point of the whole IP did not converge
   Without the 1 Tohm shunt the whole IP's operating point failed at tt and
   ff, and at ff it failed with the shunt too. The listing began with the
   bias cell only because it is the first instance. The cause was the
   dynamic divide-by-8: with its clock stopped each stage is a loop of three
   inverters closed through an off transmission gate, with no DC state of
   its own, and Newton's iterations diverged. Without that divider, or with
   its held nodes set, the operating point converged at every corner. The
   loop decks carry no shunt option now, the divide-by-8 is static, and the
   loop bench sets the held nodes only of a dynamic divider.

Squarer start moved the windows at ff
   With only the squarer's input set at a held zero crossing, its first
   stage settled during the first cycle and kicked the input by about 3 mV,
   so successive windows came 2.2, 1.5, 1.3 and 0.3 ps late and the first
   probe's fit gave beta -0.50. The reference is now held at its crest, the
   input and first stage start where 30 cycles of the squarer alone leave
   them, and a 20 ps run measures and removes the input's move during the
   hold. Holding at the trough instead left clk_half's first edge falling,
   so the preset load was never sampled.

Rest probe slope negative
   A probe started on the window moved less than the half-rate disturbance,
   and its fitted slope came out -0.11. The rest probes now take beta from
   the first probe's phase-map fit and fit the drift alone.

Loop bench over its CPU budget at ff
   A reference cycle costs about 30 CPU s at ff against 21 at tt, because a
   step takes 4.4 Newton iterations rather than 3, and the bench took
   1910 s. The first-window deck runs once a band, the main run has 32
   windows (36 at ss, where the error settles later), the probes 7, and the
   lag guesses start from measured values.

Held windows caught the step's tail
   With the main run cut to the settling and the 16 held windows, the lock
   error at tt rose from 0.29 to 1.05 ps, because the first held windows
   still carried the decay. The main run now lasts four windows past the
   settling seen at each corner (30, 35 and 28 windows at tt, ss and ff).

Loop bench over its CPU line on a shared machine (open)
   At tt, on a machine whose load stood at 7 to 9 on its 8 cores, the
   bench took 2022 CPU s against its line of 1300 (commit 1f90edc). The
   main run of 32 windows took 1588 s, the first-window deck and the one
   phase-map probe 381 s, the band 22 s and the squarer 18 s. The whole IP
   cost 30 ms a time step at 3.5 Newton iterations, and 85% of that was
   device evaluation. No window of the main run can go, because its last
   16 windows already hold the mean error 0.4999 ps from the rest point
   against the 0.5 ps of loop_rest_mean, and fewer windows would put more
   of the step's tail into them. The whole-IP decks now run on KLU, and on
   Sparse only where an operating point fails. Side by side on 3 ns of the
   first-window deck, KLU took the same 2703 iterations and 5 to 7% less
   CPU in the transient, 5 to 13% less in all, and moved the tank by under
   0.1 nV. The bench on KLU (commit 87ac2b9) printed every figure and every
   window of its tables unchanged at tt, and 2120 CPU s, because the
   machine was busier during that run (its band and squarer decks, which
   are unchanged, took 46% and 32% more CPU than in the run before). At ff
   the bench on KLU took 2401 CPU s, 1826 s of them in the main run of 30
   windows at 38 ms a time step, and every row stood where it stood in the
   runs before. The line is not met on this machine.

Every preset needed two probes
   The first probe started 15 ps early and its drift was never trusted, so a
   rest probe of about 200 CPU s always followed. It now starts 10 ps late,
   on the side where the main run's step decays, and a correction within a
   unit ends the probes. One probe was enough at every corner, and with a
   band search that starts on the band each corner ends in, the bench takes
   921, 943 and 1156 CPU s at tt, ss and ff.

A probe that landed near the rest point misled the model
   With the 40 um sharing switches the phase-map probe at tt landed 5 ps
   short of its 10 ps aim, so its fitted errors spanned only 2.2 ps and beta
   came out at 0.168, while the main run decayed as with 0.22. The model's
   decay was then 5.75 cycles against 4.04 on transistors (29.6%). A
   phase-map probe whose errors span under 3 ps now runs again from the
   corrected aim.

The sine map pulls less than the transistors at 30 ps
   At a 30 ps error the first move of the model is 3.7 ps against 5.1 ps on
   transistors at tt, and 4.3 against 6.7 ps at ff, so a decay fitted from
   the first window differs by up to 15%. The decay is compared as a time
   constant fitted between 0.6 and 0.12 of the step.

Transistor loop did not hold lock
   In the first loop bench at tt with every block on transistors, the tank
   ran about 3400 ppm fast over the first shared cycles and slipped. While
   sharing was off, pre was low and the preset capacitors floated at 0.673 V,
   so the first preset dumped their charge into vb, which rose from 0.351 V
   to 0.494 V and recovered through 35 kohm and 5 pF in about 175 ns. The
   taps followed vb, and the capacitance that they present to the tank
   follows their DC level. The preset switches are now on whenever sharing
   is disabled, and vb and the tap bias vt come from followers of their own
   in the bias cell. In the loop bench at tt vb now moves by at most
   0.77 mV between windows and vt stays within 1.2 mV of vb.

The preset code never reached the tank
   The loop bench released the logic's load at 3.5 ns and the first
   clk_half edge came at 3.9 ns, so every run tracked from the reset code of
   32 units. The load is now held to 5.8 ns, and the bench reads the applied
   thermometer code back at every window and fails when the first one is not
   the preset.

The drift probe could not tell drift from beta
   A linear fit of the error moves gave beta from a first window placed at
   no error, and fell back to a nominal beta when the errors barely moved.
   Placed at 30 ps, the errors stay near the crest of the phase map, where
   drift and the pull of sharing cannot be told apart (the fit gave beta
   -0.43). The first probe now starts 15 ps early and is fitted on the phase
   map e' = e + drift - beta (T / 4 pi) sin(4 pi e / T), and a failed fit
   stops the bench.

The pull of sharing is not the same on both sides
   Fits on probes that started 15 ps early gave beta 0.09 to 0.10, while the
   main run pulled late errors in at about 0.28 a cycle, and the preset that
   they gave left the loop resting near 3 ps. The later probes now start on
   the window, where the main run rests, and a line through their two-cycle
   moves gives the drift at no error. Successive probes also give the drift
   per unit, 45 to 56 ppm there against the band's mean of 40 ppm.

One correction left the preset 140 ppm off
   A single probe corrected the preset by 27 units and left the tank about
   140 ppm slow, so the loop rested near 5 ps. Probes now repeat at the
   corrected code until it moves by less than a unit, and they hold whole
   units with tracking off, because the dither and the logic's steps moved
   the code under the fit.

Errors alternate at half the reference rate
   Successive error moves alternate by about 0.5 ps, in the probes and in the
   locked run, a disturbance that follows the logic's half-rate clock. Fits
   on single moves followed it and misjudged the drift by up to 0.8 ps a
   cycle, so every fit now takes moves over two cycles.

The main run started 4.5 ps short of its aim
   The free-running crossing before the first window landed about 5 ps
   earlier than the first-window run predicted, and the main run started at
   25.5 ps. The last probe measures that offset on its own first window, and
   the main run is placed with it.

The window lag differs from the plan's estimate
   The plan expected the window to slow the tank by 1000 to 1800 ppm. With
   the first bias cell the probes measured about +2500 ppm, and with the
   repaired bias cell, the light polarity comparator and the new pulse
   generator about -270 ppm at tt, because the taps' DC level moves the tank
   and sharing pulls the taps toward vb. Band search therefore counts with
   sharing on, and the loop bench places the band for the lag that its
   probes measure.

Stray window when sharing was enabled
   The repaired pulse generator passes clk to win while sharing is enabled.
   The loop bench enabled sharing at 3.5 ns, in the high phase of clk, and
   the cell formed a window at 3.85 ns at a random tank phase. Sharing is
   now enabled while clk is low, as the logic must do it.

A lighter polarity comparator moved the band
   The polarity comparator's input fell from about 100 fF to about 20 fF a
   side, which the coupling capacitors pass to the tank, and the tank ran
   5% fast (code 85 held 5.0 GHz at tt instead of 52). The fixed tank
   capacitance went from 0.58 pF to 0.69 pF a side, which puts the range
   back at 4.557 to 5.431 GHz at tt.

Counting cycles against the window centre
   Counting tank crossings between window centres counted 33 cycles once the
   error changed sign, because the locked crossing sits on the centre. Counts
   now run between points half an output period past the locked crossing.

Lock read before tracking reached its rest point
   The main run started from the code with no drift at no error and stopped
   after 28 to 35 cycles, while tracking needed about 84 cycles to move the
   code to where the residue balances, so the lock error was still a
   transient's. The phase-map probe now gives the residue's flip, beta about
   the rest point and the drift between its windows, and the main run starts
   from the fractional code at which the loop rests at the rest point, with
   a 30 ps step from it away from the window centre.

Two measures of the timing error
   The loop bench took the error as the crossing nearest the window centre,
   which the window has already pulled, and the shared extractor takes the
   free crossing that a fit before the window predicts. At tt the first
   reads 2.0 to 3.0 ps less than the second over a 30 ps step, so the
   residue that balanced at 1.31 ps on the first balances at +2.73 ps on
   the second. The rest point and the lock rows now use the free crossing.

Beta from the sine fit read high
   The phase-map probe's corrections at tt lie on a line of slope 0.19 from
   4 to 15 ps, where the sine of the technique would bend by 14%. The sine
   fitted to the same windows gave 0.229 and 0.248 for two probes, and the
   slope within 5 ps of the rest point gives 0.191 and 0.194. Beta is now
   that slope.

Probe held at the tracked code missed the flip
   A probe held at the tracked code rests about a picosecond past the
   residue's flip, and from 10 ps its windows came no nearer than 6 ps to
   it, so the flip lay beyond the reach of a line through them. The probe
   is now held two units under the tracked code, where it rests near the
   window centre and its windows pass the flip. Held 2.4 and 0.3 units
   under, two probes at tt gave flips of +2.746 and +2.750 ps.

Model decays slower than the transistors (open)
   With beta read as the slope within 5 ps of the rest point, the model's
   sine map pulls less than the transistors from 6 to 30 ps, where their
   corrections stay on a line. At tt the step about the rest point decays
   with a time constant of 4.22 cycles on transistors and 5.72 in the model
   (26.1% against 20), and at ff 3.12 against 4.59 (31.9%). A sine fitted to the probe's windows gave 0.234 in
   the earlier runs at tt, where the decays agreed within 1.3%, and 0.229
   and 0.248 on this design's probes, but it is not the map's slope at the
   rest point.

Loop short of its rest point at the end of the main run (open)
   The main run's errors held about 0.4 ps past the rest point at tt (3.23
   ps from window 21 to 29) and 0.65 ps past it at ss (3.51 ps from window
   24 to 29), with every residue decision still slow, so the code that the
   probe gave lay 0.4 to 0.5 units above the one at which the loop rests.
   Tracking moves the code by one sixteenth of a unit every four windows,
   about 0.09 ps of rest at tt, so the mean of the last 16 cycles lay
   0.505 ps (tt) and 0.721 ps (ss) past the rest point when the runs ended
   after 32 and 36 windows. Over the main run vb and the taps fell by 1.6 mV
   at tt, which the probe over the first 40 ns does not see, and the band's
   mean unit of 43.1 ppm that moves the probe's code to the tracked one lies
   under the 47.8 ppm that two probes two units apart measured at tt.
   The probe takes one drift between windows for every error. In the main
   run at tt, with the code held at 25 units and no dither from window 10
   to 21, the drift from the shared extractor's corrections rose from
   -0.439 ps at 6.66 ps of error to -0.325 ps at 3.33 ps, about 0.4 of a
   unit, while the probe gave -0.445 ps for that code from windows at 4.2
   to 8.5 ps. Over the same windows the taps fell by 1.3 mV and vb by
   0.7 mV. Whether the tank speeds up as the taps settle or the window's
   pull goes on past the extractor's fit after it is not told apart yet.

Taps overstress the polarity comparator in the whole loop at ff (open)
   Over the main run at ff the polarity comparator's input pair sees
   1.4069 V from gate to bulk, because the taps carry the oscillator's
   open-loop swing. The same run puts the residue comparator at 1.3239 V
   and the deserialiser at 1.3204 V, and the pulse generator reaches
   1.3355 V at 2.1 ns, while the IP starts from the logic's forced state.
   The amplitude loop that bounds the swing is the planned fix.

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

Band step too coarse
   Counted on the fine search's window, the band step read 31, 47 and 43
   units against 38.9, because one count of 2^12 cycles is 6.8 units. It now
   counts every divider cycle over four times the fine window, 0.42 unit a
   count at the reset windows, and reads 39 to 40.

Band step by tracking in two adjacent bands
   The target lies in a neighbouring band only when the fine code is at least
   the band step, or at most 63 less it, so near mid-range it lies in
   neither. The frequency at fine code 63 of one band, with sharing off, is
   now matched in the next band by successive approximation.

Lock never declared after a relock
   A residue balance of 16 in 64 failed at 22 against 42, because a tank held
   near a code leaves a one-sided residue between unit steps. The residue now
   counts as balanced when the unit steps cancel over the lock window.

Forced codes lost
   A fine-code write in the cycle after a coarse-code write restored the old
   coarse code. Back-to-back writes now build on the pending codes.

Bias held in low-power mode after standby
   The bias followed the synchronised standby request, which waits for
   clk_half, which the pin itself restarts. The bias low-power mode now
   follows the pin directly.

Glitches into the watchdog's synchroniser
   The divider enable fed the watchdog's synchroniser straight from state
   decoding. The enables are registered, and standby entry waits two cycles
   so that they are off before the acknowledge stops clk_half.

Calibration kept through a repeated band search
   When the loss window sent acquisition back to band search, the loop
   stayed calibrated, so a standby during that search relocked from the
   half-searched coarse trial and spent a whole loss window, about 3.3 us,
   before searching again. Calibrated is now cleared on that transition, and
   a logic case enters standby during the repeated search.

Lock from two clock domains
   Lock was the AND of a clk_half flop and the watchdog's lost, which can
   glitch when one rises as the other falls. Lock is now a clk_half flop
   whose asynchronous clear takes the reset and lost.

Register writes taken or dropped silently
   A follow of zero was taken, which decides every step on bits of the old
   code, and a start during standby entry was dropped without a trace. Both
   are now refused and flagged in a register of their own.

Model
-----

Beta from a line through 12 ps
   The model bench read beta from a line through errors of +12 and -12 ps,
   about 0.92 of the slope of the phase map at the rest point. It now takes
   the slope within 5 ps of the rest point, which it finds from the
   residue's zero in the same windows.

Model bench's first window misplaced
   A guessed clock-to-window delay of 60 ps put the window 46 ps off at code
   127 (the delay is 338 ps at tt), and beta read -0.022. The bench now starts
   from each corner's measured delay, places the window once more with the
   delay that it showed, and stops if it is still more than 4 ps off or met a
   falling crossing.

Kicks below the solver's noise
   Kicks of 1.5 fC moved the crossings by at most 80 fs, under the 15 to
   50 fs of cycle-to-cycle crossing noise of the trap solver. The kicks are
   now 10 fC (about 2% of the tank charge), five cycles apart.

Stray kick at ff
   One kick lay 17 s/C off a fit whose median residue was 1.5 s/C. Up to 3
   kicks more than 8 times the median residue off the fit are left out, and
   their count is printed.

Noise deck operating point at ff
   At -40 C the self-heating of the npn devices, started from no temperature
   rise, reached a NaN, and the operating point of most of the oscillator's
   noise decks and of a window stage deck failed. Each failed attempt cost 30
   to 40 CPU s that the bench's CPU figure did not count. The oscillator's
   pair and tail now start from their running temperature rise, and each
   window stage deck starts from its trip sweep at the trip level, so every
   deck converges on its first attempt. A failed run's CPU is now counted.

Noise spectrum deleted
   ngspice with -b -r deletes a rawfile of the same name that the control
   block wrote. The spectrum is written under its own name.

Bench script shadowed the model package
   The model bench's script, first named benches/model.py, hid the model
   package wherever the benches folder came first on the path, and the
   whole test suite failed to collect the locking map's tests. The script is
   now benches/model_bench.py.

Flicker clipped at zero
   Flicker was taken from two points and clipped at zero. It is now a fit of
   W + K/f over 1 kHz to 1 MHz that stops on a falling density.

Oscillator drift over 25 ppm/C (open)
   The model bench measures -37 ppm/C at ss near 105 C and +39 ppm/C at ff
   near -40 C, with an ideal bias current as well, so the tank itself drifts.
   A 10 C drift at ss is then about the lock range.

Model bench over its CPU line
   The plan gives the model bench 300 CPU s a corner, and it printed 468 to
   688. The polarity read now starts near the delay of the earlier runs and
   aims each trial with the pull that the trials before it met, and it stops
   once the bracket is within 6 ps, after 2 or 3 trials where 6 had run. It
   read 59.96, 52.89 and 57.83 ps at tt, ss and ff, where the old search read
   58.04, 53.49 and 60.17 ps from brackets of 6 to 11 ps. The oscillator's
   noise at its eight bias points runs in one session, one alter of the holds
   a point, with the same spectra, so the kit's models load once and not
   eight times, at about 1.5 CPU s a load. A probe whose clock edge rounds to
   that of an earlier run takes over its window, as the fourth window at code
   0 at ff had repeated the first. The probe runs stop 0.5 ns after the
   event, where the corrections' crossings end at 0.42 ns. The wake run is 47
   ns long, and its final levels come from means 8 ns apart. That moved the
   settling of vb, vt and the oscillator by up to 0.3 ns (the slowest, vt,
   from 19.05 to 19.15 ns at tt, 24.14 to 23.82 ns at ss and 15.31 to 15.21
   ns at ff, and the oscillator from 14.62 to 14.82 ns at ff). The pulse
   generator's edge runs at 1 ps steps, which moved the path's jitter by at
   most 0.1 fs (321.3 to 321.4 fs at ff), and the trip sweeps end at 0.75
   vdd. A sleep run at 2 ns steps cost as much as at 1 ns and was not kept.
   On a loaded machine the bench went from 548.9 to 443.8 CPU s at tt, and
   printed 553.4 and 608.5 at ss and ff, still over its line. A later run at
   tt, with the probe runs 0.15 ns shorter, printed the same figures and 527
   CPU s on a busier machine. Jitter, relock, rest points and beta kept their
   figures at every corner against the old bench's runs. Most of what is left
   is the probes and their runs with sharing off (123 to 160 s), the charge
   kicks (66 to 97 s), the wake (60 to 104 s), the relock sweep in Icarus (49
   to 78 s) and the oscillator runs at code 64 (35 to 45 s).

Offset and power
----------------

Offset aiming run too short at ss
   The offset bench's aiming run ended inside the window, which comes
   0.47 ns after its clock edge at ss. It now lasts 0.6 ns after the edge.

Whole-IP operating point in the power bench
   The bias core's npn devices hit a NaN in the temperature limiter.
   Nodesets from the bias alone worked at tt and ff but not at ss, and
   nodesets on every node failed at ss and ff. Every power run now powers
   the IP up from 0 V with uic and the supplies ramped.

Tank ring died before the oscillator ran
   A tank rung by .ic at the exit from standby died before the bias left its
   low-power mode, and the oscillator started 8 to 20 ns later from the
   simulator's own imbalance. Power is averaged only once the amplitude has
   settled, and the oscillator is left out of the restart time.

Oscillator start stopped the run
   With steps of up to 1 ns after the exit, the oscillator's start stopped
   the run on a time step too small in an npn. The reference is sampled
   every 8 ps, with a retry at 4 ps (needed at ff).

Reference samples cut every step
   The simulator cuts its step to about a tenth of the spacing after each
   breakpoint, so the reference sampled every 8 ps held the whole IP at a
   mean step of 1.8 ps, about 3500 steps a reference cycle, and the power
   bench spent 546 to 617 CPU s. The samples are now 10 ps apart while the
   oscillator starts, 16 ps apart once it runs and 40 ps apart after the
   standby entry. Samples 20 ps apart from the exit stopped the run at the
   oscillator's start at tt.

Restart timed without the oscillator
   The restart time came from a deck of the reference path, the cell, the
   comparators and the bias, with the tank held at vcc. It now comes from
   the whole IP in the same run as the power, which goes on into a standby
   entry, and every sg13_lv device of the IP is judged over standby, the
   exit, tracking and the entry.

Power run never tracked (open)
   The power run held coarse 57 and the fine code at its reset value of 32,
   about 4600 ppm from 32 fref at tt, so the tank slipped through every
   window. Band search on the oscillator now sets the codes, and the preset
   is loaded on the clk_half edges after the exit. The tank still slips by
   about 8 ps a cycle at tt, because after the exit it runs from 5500 ppm
   fast at 12 ns to about 1000 ppm slow of 32 fref at 30 ns, against the
   band search's estimate near zero. vb follows the slipping phase by
   about 1.4 mV over the last windows, which set the restart time at tt to
   58.4 ns (window 9) in one run and 39.2 ns in the next, after a change of
   the cell, with the window's place settled at window 6 in both. At ss vb
   falls by 3 mV over the last five windows and sets 58.8 ns, where the
   window's place settles at window 7.

Power bench over its time-out at ss
   In the clean-clone run of a089f2b the power bench took 847 CPU s at tt,
   and at ss its first run stopped on a time step too small at the
   oscillator's start, so it ran again with the reference samples twice as
   dense and had not finished after 30 minutes. In a run of the same bench
   at ss on 1f90edc the first run stopped after about 7 minutes, and the
   second, with samples 5 ps apart, had reached 68 ns after the exit, about
   46000 steps, after 22 minutes, when the time-out stopped it. A copy of
   the tt deck stopped at the exit took 54 CPU s for the 2 us of power-up
   and standby, 2410 steps of up to 1 ns. The rest went to about 27000 steps from the
   exit to the end, 2850 a reference cycle while the samples were 10 ps
   apart and 1920 at 16 ps, because the step after every sample is cut to
   a tenth of the spacing and taken at first order. The bench now makes two
   runs. The standby run powers the IP up as before with steps of up to
   10 ns. The restart run starts every node at the standby run's last
   values, held while its operating point solves the devices' inner nodes,
   takes the reference from a sine with no breakpoints, and runs at the
   loop's 4 ps step, 1600 steps a reference cycle. It ends one window after
   the restart has settled, 8 windows after the exit, and a quarter cycle
   after the squarer stops. The co-simulated logic drives its outputs low
   for its first 100 ps, which kicked the fine bank and the tank by about
   20 mV and put 1.2509 V on the oscillator's xi5p, so the restart run
   stays in standby for 3 ns, checks that every node is back within 2 mV
   of the standby run (0.49, 0.61 and 0.34 mV at tt, ss and ff), and the
   devices are judged from 2 ns. The bench then took 542, 591 and 705 CPU s at tt, ss and ff
   (restart runs of 481, 525 and 631 s), finished at every corner, and is
   still over the plan's 300 s. The whole IP costs about 46 s a reference
   cycle at 4 ps on this shared machine, and the restart run must hold the
   exit, the restart's windows and the entry, about 10 cycles. The tt figures
   against the clean-clone run: power 19.304 mW (19.195), standby 259.37 uW
   (259.35), restart 39.214 ns (the same, window 6), largest sg13_lv voltage
   1.3063 V on the residue comparator at the entry (1.3095 V), the polarity
   comparator 1.2835 V (1.2744 V) and the oscillator 1.2392 V (1.2384 V).

Residue comparator's tails kicked below ground at the standby entry
   The entry drops en_comp while the residue comparator holds a decision.
   enb then pulled fn and fp down within 0.25 ns, and their gate-drain
   charge kicked the floating latch tail sn to -81 mV just as latp rose,
   1.3287 V from drain to source on xm18 at tt (power bench). With the
   first CML divider it had been 1.3063 V, because the tank's phase at the
   entry differed. The enable inverter's pull-up is now 0.3 um wide, so fn
   and fp fall over about 0.4 ns and sn stays within 16 mV of ground, and
   the largest voltage at the entry at tt is 1.2865 V, on the divide-by-8.
   The comparator bench printed the same figures in the clean-clone runs
   before and after.

Power-up run stopped at ss with the larger interstage capacitors
   The standby run, a power-up with steps of up to 10 ns under trap, stopped
   at ss 64 ns after the ramp with a time step too small and a NaN in the
   self-heating of the buffer's npn. The same deck with the earlier CML
   divider, or under gear, or with klu, ran through. The standby run now
   integrates with gear, which damps the ringing that trap leaves at steps
   far longer than the circuit's time constants. Standby power moved by
   under 0.7 uW (259.37, 216.04 and 320.04 uW at tt, ss and ff) and the
   restart not at all.
   The power and the polarity comparator moved with the step and with the
   phase at which the slipping tank meets the averaged windows. At ss the
   restart moved from 58.8 ns to 39.556 ns (window 6), since the tank now
   passes the window centre in the last windows, so vb no longer follows a
   slipping phase, and the window's place settles at window 6. The ss
   power is 14.409 mW and the standby 216.02 uW. At ff the figures are
   25.978 mW, 320.25 uW and 32.518 ns (window 5).

Slip after the standby exit comes from the oscillator (open)
   With the band measurement and the restart run at the same 4 ps step,
   trap slows the tank by the same amount in both, and the tank still
   slips at tt. Its rising crossing moves from 48 to 92 ps after the window
   centre between windows 2 and 7, 14 ps a cycle at first and 5 ps at the
   end, more than the 3 to 4 ps a cycle that beta at tt (0.20 to 0.25 in
   the cell bench) can pull. At ss it moves from -27 to +7 ps between
   windows 3 and 7, still 5 ps a cycle at the end, and at ff it is captured
   within 11 ps of the centre and returns toward it from window 4. An
   oscillator deck with the band measurement's loads at coarse 61 and fine
   26, its enable raised 1 ps after an operating point with the oscillator
   off, runs 2964 ppm under 32 fref at 3 ns and 2264 ppm under it at 38 ns,
   rising by about 23 ppm/ns, where the band measurement puts the settled
   tank about 430 ppm under 32 fref. The banks rest at vss in standby, and
   their bias takes far longer than the restart to settle after the
   enable (bank_settle), so the slip is the oscillator's and not the
   bench's stimulus. The tracking loop steps a sixteenth of a unit every
   four windows and cannot follow it within the run.

Device voltages at ff in the restart run (open)
   At ff the restart run puts 1.4013 V from gate to bulk on the polarity
   comparator's xm4 while tracking and 1.3850 V at the entry, where the
   taps carry the oscillator's open-loop swing. Over the same run the
   residue comparator reaches 1.3703 V, the squarer 1.3555 V from drain to
   source on xp2 within the quarter cycle after it stops, the deserialiser
   1.3217 V and the divide-by-8 1.3192 V.

Enable edges overstress sg13_lv devices (open)
   The power run at tt puts 1.478 V across xms1n of the pulse generator at
   the standby entry: when en_share falls, pre is pulled to vdd and its
   gate capacitance kicks settled_b, held only by a 1 um PMOS, 0.28 V above
   vdd. At the exit the rising enable kicks the polarity comparator's tail
   (xm6, 1.328 V), and after the entry the residue comparator reaches
   1.371 V. At ff the entry reaches 1.554 V in the pulse
   generator, and while tracking the taps put 1.391 V from gate to bulk on
   the polarity comparator's input pair, the open-loop swing that the
   amplitude loop is to bound. The pulse generator's part is mended (see
   Pulse generator kicked by its own enable), and so are the comparators'
   enable edges in short decks (see Enable edges and large residues past
   the rating). The taps' part at ff stays open.

Residue balances late
   The preset capacitor follows the tap through the sharing switch, so the
   residue weights the late part of the window, and with 60 um switches it
   balanced 2.3 to 2.5 ps after the window centre. Dummy switches on the
   preset capacitors loaded the window driver and shrank the window (beta
   0.107 at ss). A long-L width-setting PMOS cut the width's spread from
   3.25 to 1.05 ps rms but narrowed the window at ss to 57.7 ps (beta 0.099).
   A skewed gate pulse collapsed at ss (beta 0.022). Switches of 30, 36, 40
   and 44 um gave 1.26, 1.59, 1.81 and 1.99 ps at tt. The switches are 40 um
   and the reset-only devices of the window path are small. The balance is
   1.8, 1.2 and 2.2 ps late at tt, ss and ff, the worst of 20 samples is
   2.55 ps, and beta at ss is 0.126. The width still spreads 3.3 ps rms.

Comparators without an enable
   In standby the polarity comparator rested in its reset phase with its
   tail current flowing (0.78 mA), and the residue comparator's preamplifier
   stayed on, so standby was 1.35 mW at tt against the plan's 0.5 mW. Both
   comparators now take en_comp, which turns off both current sources and
   holds every node, and standby is 215 uW at tt and 257 uW at ff.

Polarity read late
   The 10.6 kohm read delay on top of a comparator instant of 36 to 48 ps
   put the read 67 to 68 ps after the window centre at tt and ss. A smaller
   pclk pull-down, fitted against overstress, moved pclk's rise about 20 ps
   earlier, because it no longer fought the slow edge of read_b, and the
   read delay was lengthened to 11.3 kohm. The read is now 47 to 51 ps after
   the centre at every corner.

Comparator offsets follow the order of the mismatch draws
   Any added device reorders the mismatch draws, so each change gets new
   samples. The polarity comparator's 20-sample offset at tt moves between
   19 and 27.5 mV for an identical circuit with its devices in another
   order, so the polarity margin of 3.36 at ss rests on one draw.

Residue balances later on the falling crossing (open)
   With both crossings measured, the rest point on the falling crossing at
   code 127 lies 3.77, 3.17 and 2.89 ps after the window centre at ss, tt
   and ff, against 1.64, 2.15 and 2.22 ps on the rising one, with the CML
   divider and buffer as their input capacitance (3.19 and 2.28 ps at tt
   with them instanced). The
   comparator's flip (under 0.2 mV) moves each by under 0.1 ps, so the
   residue itself balances 1 to 2 ps later on the falling crossing, and
   beta differs as well (0.20 against 0.11 at ss). The falling crossing
   misses the 3 ps of the static offset rows at ss and tt, and is listed.

Beta at ss lower in the offset bench (open)
   In the clean-clone run of a089f2b the offset bench read beta 0.109 at
   code 127 at ss on the rising crossing, where the cell bench read 0.157 at
   the same code and corner with the same extractor. At tt the two read
   0.176 and 0.202. The offset bench erases the preset between windows and
   places three windows about the flip, the cell bench one window a run
   about its own rest point, so the windows' errors and the preset's
   history differ. Which one holds the true slope at ss is not found yet.

Offset sample with windows short of the flip
   In the clean-clone run of a089f2b mismatch sample 9 at tt stopped the
   offset bench: at code 0 on the rising crossing its second and third
   windows met the same error (+0.15 ps), so all three lay short of the flip
   at +2.76 ps and the extractor refused the extrapolation. A run whose
   residue zero lies further outside its windows than their own spread is
   now planned again from that zero, as a run with too few windows near the
   zero already was. The change has not been run on that sample yet.

Offset windows placed from the clock node
   The offset bench timed the window from the 50% edge of the clock node,
   which lags the source behind its 150 ohm by about 4 ps, and placed its
   windows from the source, so every first window met the tank 3 to 4 ps
   early. An aiming run at 4 ps corrected for trap's stretch was a further
   2 to 3 ps off. The window delay is now taken from the source's edge and
   the aiming run uses the measured runs' step.

Tank drifts between windows on the falling crossing
   On the falling crossing the second window met the tank 3.5 ps later
   than the lag of the aiming window predicted, and the third 1 ps later,
   so only two of three windows fell within 5 ps of the rest point. A run
   that leaves fewer than three windows within 4 ps of the residue's zero
   is now run once more, planned with the lag that its own windows show,
   and the windows of both runs count.

Offset bench over its CPU line (open)
   The offset bench spent 361 CPU s at tt on 1f90edc, against the plan's 40
   a run, in an aiming run and one run a code and crossing. It now runs one
   transient a code in an interactive ngspice that pauses after every
   window, so that each next clock edge is placed from the tank's crossings
   since the last window and the windows bracket the residue's zero on both
   crossings alternately, so no run is planned again. The window's delay
   comes from the comparator run, which goes first. On 04c2c0f the run at tt
   took 27921 time steps on the tank against 19147 before and spent 551 CPU
   s, two mismatch samples 559 and 571, ss 607 and ff 692, on a machine with
   a load of about 8. The rest points at ff are 2.677 and 2.781 ps at code
   127 and 2.543 and 2.892 ps at code 0 (2.853 ps worst before). The added
   steps come from the three changes below, which the old runs did not have.
   A window on the whole oscillator, cell, comparators, bias, divider and
   buffer costs about 1900 steps at 2 ps, and the bench needs 7 windows a
   code, so 40 s a run can't be met with these blocks instanced at this
   step.

First window after the operating point
   The first window of a run met vb 2 mV under its level ahead of later
   windows, and its residue lay about 2 mV under the line through them at
   both codes, with the correction's slope halved. Every old run began with
   such a window. A first window that is not measured now conditions the
   cell, so every measured window follows another by one clock period.

Residue depends on the fine code
   With measured windows at fine codes 32 and 48 in one run, the residue at
   48 lay about 0.8 mV under that at 32 at the same error on both crossings.
   The old bench ran the rising crossing at 32 and the falling one at 48,
   which moved the falling flip about 0.3 ps later. Every window now runs at
   32, and the fine unit comes from the free tank after the last two windows
   with the code stepped to 48 at the last pause. Spans of another history
   read 11 and 12 ppm where matched ones read 35 ppm.

Window cycle shorter than the loop's
   The old bench held the clock low for 7 window delays (2.35 ns at tt), so
   vb met each window 1.3 mV further from its level than with the loop's low
   time. The clock now stays low for half a reference period as in the loop,
   and only its high time is cut to 0.2 ns after the window, since the
   residue has settled 0.05 ns after the centre. With the three changes the
   rest points at tt on 04c2c0f moved from 2.261 and 3.124 ps (code 127,
   rising and falling) and 2.374 and 2.966 ps (code 0) to 2.653, 2.944,
   2.491 and 2.617 ps, and the falling crossing now rests 0.13 to 0.29 ps
   later than the rising one instead of 0.59 to 0.86 ps. Beta at code 127
   reads 0.191 and 0.226 (0.176 and 0.237 before), and the fine unit 35.3
   and 48.2 ppm (40.5 and 48.8).

vb settles over the first windows (open)
   vb climbs by about 0.5 mV over the first three measured windows at ss and
   by 0.25 mV at tt before it holds, so the conditioning window does not
   settle it. At ss on 04c2c0f the first measured window of code 127 read
   its residue about 1.1 mV under the line through the other two rising
   windows, whose slopes differ by two (1.40 and 2.98 mV/ps). The rest
   points there are 2.358 and 3.068 ps at code 127 and 2.071 and 2.830 ps at
   code 0 (1.628 and 3.786 ps at code 127 before), so the falling crossing
   still rests 0.7 ps later at ss. More conditioning windows would cost
   about 1900 steps each, and whether the split follows vb's level has not
   been tried. Beta at code 127 at ss reads 0.217 and 0.172 on the two
   crossings, where the old bench read 0.109 and the cell bench 0.157.

Preset not erased between windows at ss
   The preset closes 1.76 ns after the clock's falling edge at ss, against
   1.2 ns at tt, and its switch erases with 0.35 ns, so a 2.1 ns low time
   left 0.9 mV ahead of the next window. The low time is now seven times
   the window's delay from the clock edge. The check reads the capacitors
   while the preset still holds them, because the tank reaches them through
   the off sharing switch by about 0.3 mV once it opens.

Relock and the whole logic
--------------------------

Relock slower than its budget
   Each relock unit step took a follow of 1/beta and 8 residue bits, 16
   reference cycles, against the 8 of the plan's budget. With drifts of 77,
   -366 and +390 ppm over 10 C (2, 10 and 9 units) relock took 1081, 1522
   and 1394 ns at tt, ss and ff. Votes of 4 bits alone gave 1650 ns at ss.
   Relock now takes an overlapping successive approximation of 8, 4, 2, 1, 1
   and 1 units with a follow scaled to the step, then half-unit steps, and
   the standby pin starts the oscillator: 556, 665 and 665 ns at
   156.25 MHz with one drift a corner (see the review's sweep below).

Galloping steps overshot
   Steps that doubled from 1 to 4 units while votes agreed and halved after
   a reversal gave 997 ns at ss, because a 4-unit step that landed just short
   was followed by another, and the residue cannot tell a small remainder
   from a large one. Follows of 1.5 and 2 times 1/beta after the larger
   steps gave 1202 ns at ss, and a schedule of 1, 2, 4, 4, 2, 1 gave 985 ns.

Start phase near the unstable point
   A start that lingered near the unstable point, or slipped at the edge of
   the lock range, left the first votes on the old side. Voiding a vote for
   2F after a polarity change gave 914 ns at ss, waiting until the residue
   turns (at most 4F) 812 ns, and a first step of 6 units 818 ns. A slip at
   the end of the capture still went unseen and sent 3 of 64 relocks back to
   band search. Slips are now watched during the capture, and the wait is 8F.

Unit steps after the search overshot
   Unit steps with 8-bit votes stepped past the target on the tail of the
   previous step (1036 ns at ss). Half-unit steps gave 665 ns, and letting
   the step grow back to 2 units while votes agreed 933 ns.

Lock declared late
   With half and quarter units the tank wandered near its target on dither,
   so up and down steps rarely balanced, and lock came up to 3.4 us after
   the exit. A step on the last cycle of a lock window also left that
   window's counts uncleared. With a dead band of 7 of 8 bits and the
   counting fixed, lock comes 1.7 us after the exit at every corner.

Lock during the search
   In a locking-map model, up and down steps of the successive
   approximation balanced within a window and declared lock 4.5 units off
   target. A window with a step of more than a unit no longer declares lock.

Loss window never opened
   With votes restarting on every slip, a tank 5000 ppm off never finished
   the successive approximation, and the loss window, which opened at its
   end, never ran. It now runs from the start of acquisition.

Oscillator enabled for a loop never started
   Raising en_osc at the fall of the standby pin left the oscillator of a
   loop whose codes were forced without a start running after standby. The
   pin now starts it only for a started, calibrated loop, and the standby
   exit bench checks it.

Second unit step overshot
   An independent review ran the relock at 153.125 MHz, beta 0.12 to 0.126,
   drifts of 105 to 390 ppm and three seeds, and 12 of 15 drifts missed
   1 us at beta 0.12 (worst 1645 ns). The second of three unit steps
   overshot from a remainder of about 0.13 unit, because 7 of 8 bits still
   agreed, and three half-unit steps followed. Relock now ends its search
   after 8, 4, 2 and 1 units.

First relock step the wrong way
   A tank that crossed the unstable point during the capture, where polarity
   changes were ignored for F cycles as the comparators' start, was stepped
   8 units the wrong way by a 4-bit vote (1645 ns). The first step is now
   decided on 8 bits with the tie rule, and only the first decision after
   the comparators and sharing are enabled is ignored.

Follow one cycle short
   The step timer was loaded at the decision and the code changed one edge
   later, so every follow was F-1 cycles. It now counts from the applied
   code. This cost 13 reference cycles in the 11-unit logic case (164
   against 156), and a follow of 3F/2 after a 4-unit step instead of 2F
   brought it to 149.

Follow cut by slips and hops
   A slip wait that ended set the step timer to 0, and an end-code hop did
   not reload F. The slip wait now has its own timer and the step's follow
   keeps running under it, and a hop reloads F.

Relock attempts at low beta
   On the review's plant (3840 relocks each), the fixes above left 150 over
   1 us (worst 1481 ns), without the follow fix 128 (1854 ns), with a capture
   of 2F+1 135 of 1920 at beta 0.12, and with 3F/2 after the 4-unit step
   136 (1521 ns). Deciding the 4-unit step on 8 bits when it continues the
   8-unit step's direction gave 9 over 1 us against 10 (1586 ns).

Relock at ss (open)
   With the drift swept in half units to the corner's 10 C drift at
   153.125 MHz, three seeds and 16 start phases, relock takes 874, 1625 and
   822 ns at tt, ss and ff. At ss, beta 0.165 and +159.5 ppm, the codes went
   32, 40, 44, 42, 41 and then eight half-unit steps: after the 8-unit step
   the 4-unit step continued the wrong way before the phase had followed,
   because from about 18 ps the pull is a third of its small-signal value.
   15 of 4224 relocks at ss exceed 1 us.

Relock steps on the tail of the last step (open)
   A plant with beta 0.12 and 0.165, the residue's zero at 1.31 ps, the
   polarity read at 45 ps and 0.3 ps of window jitter was swept over drifts
   of 0 to 10 units of 39.875 ppm either way at 153.125 MHz, 8 start phases
   and two seeds (704 relocks). Before any change 14 relocks at beta 0.12
   took over 1 us (worst 1286 ns, a 6-unit drift whose codes went 33, 40,
   44, 42, 41, 40 and 39, the recorded miss's pattern). Deciding a reversing
   4- or 2-unit step on four bits and a continuing one on eight gave 7 over
   1 us (1305 ns). Moving a continuing step, the first included, only on
   seven of eight bits gave 4 (1305 ns), and with a follow of 3F after the
   8-unit step 2 (1044 ns, at a drift beyond the lock range). A second,
   confirming vote before every continuing step gave 16 and was dropped.
   With the model bench's sweep at tt, which now starts at both hop
   thresholds and from the unstable points, the last of these left 9 of 576
   relocks over 1 us (1331 ns): a capture from the unstable point voted the
   first 8-unit step the wrong way. The first step now needs two agreeing
   votes, and the follows after 4 and 2 units are 2F and F, which left 6 of
   576 on the tt plant (1168 ns). The model bench at ss then gave 1201 ns,
   with 13 of 864 relocks over 1 us, every one but two a start from an
   unstable point with a drift of one unit, whose capture still votes the
   first step the wrong way. A follow of F between the two first votes, and
   a capture of 4F+1 instead of 3F+1, each gave 1325 ns on the ss plant and
   were dropped.

Relock sweep grew quadratically
   The relock run never cleared its error history between relocks, so 3840
   relocks took 469 CPU s. It is cleared at every exit (107 s).

Relock sent back to band search
   At ss, 11 to 13 unit steps ran past a loss window of four lock windows,
   and 9 of 64 relocks went back to band search. The loss window is now
   eight lock windows.

Polarity read judged on a held output
   At ss the polarity comparator's output latch changes about 330 ps after
   pclk, and until then it holds its state from the operating point, so a
   decision read at 300 ps gave one polarity for reads from 55 ps after to
   28 ps before the window centre. The read is now taken from the latch
   nodes, which are reset in every cycle, at the end of a run that lasts
   350 ps past pclk.

Relock plant with silent defaults
   The relock plant was built without the residue's zero, the polarity
   read's delay and the jitter of the reference and its path, and its
   defaults (zero and a quarter period) stood in for them. The plant now
   takes every input that the model bench measures at its corner, has no
   default for any, and judges relock against the rest point.

Wake-up noise points cost the run
   A seeded noise current at the tank, with a point every 10 ps, forced a
   1.6 ps median step. Its points are now 25 ps apart and stop 20 ns after
   the exit.

Whole logic in the loop bench
   With the whole logic driving the loop's codes and enables, the force
   write was first lost in reset (the first clk_half edge comes near 10 ns
   once the logic enables the squarer), and then the tank ran about
   3000 ppm slow at the first window, because the coarse bank had not
   settled 16 ns after the logic loaded it. The loop bench now starts the
   logic in its forced state on the preset codes, as a controller leaves it
   after writing the registers, so the bank holds its code from the
   operating point.

Logic outputs at zero at the operating point
   d_cosim holds every output at 0 through the operating point and for its
   delay, so a forced start would have put the whole IP's operating point at
   coarse 0 with every block off. The outputs that the preset image sets
   pass an XOR with their image bit, and the wrapper sends them inverted.

Preset image glitched the oscillator's enable
   Once en_osc became the OR of its register and the standby pin's term,
   the preset image still forced the net, and on release en_osc fell until
   the first clk_half edge reloaded the register. The image now forces the
   register.

Preset image left flops unknown
   Forcing the clk_half reset synchroniser high from time 0 left that domain
   unreset, and en_share and the dither stayed unknown. The reset now clears
   first, and the synchroniser is set when rst_n rises.

Settling with fitted blocks
---------------------------

Fitted oscillator ran slow
   The first tanh fit of the oscillator ran 2700 to 4700 ppm slow at every
   corner, because the pair's square current doubled the tank's third
   harmonic. Calibration runs of the fitted oscillator in the transistor
   oscillator's place now correct it to within 30 ppm.

Calibration diverged at ff
   A bare 2kT/q knee switched within one 4 ps step and the period jittered
   about 0.2 ps from cycle to cycle. The knee is now a quarter of the tank's
   amplitude.

Divide-by-8 delay wrapped negative
   A real delay of 763 ps at ff came out as -36 ps. Divider delays are now
   circular means within the input period.

Single probes scattered
   A rest point scattered by 1 to 2 ps between runs that differed only in
   the reference delay. Two probes 3 units apart now give a line through
   their rest points, and short runs of the main deck correct the first
   window's place, which moves 2.7% more than the delay.

Rest point drifts at ss
   Over the settle bench's ss run the rest point kept moving by 3 to 4 ps,
   and the error left 2 ps after window 16. Falling vb and taps were first
   taken for the cause. The run held the reference 0.43 ns with a squarer
   start computed for no delay, and the input's coupling recovered over
   about 20 ns. With the start below, vb and the taps move 0.9 mV over the
   last 16 windows and the rest point stays within 0.42 to 0.79 ps.

Squarer start reused at another delay
   The squarer's start was computed for a reference delay of 0 and reused in
   probes that held the reference 0.2 to 0.4 ns. The held input moves about
   2 mV every 30 ps, so the first window moved by about 22 ps and the
   coupling's recovery moved later windows by 2 to 4 ps a cycle. The probes'
   rest line then read -0.49 ps a unit at tt, and the bench stopped on its
   bound. Each run now starts its squarer for its own delay.

Short probes short of their rest point
   The mean of the last 4 of 7 windows still carried the approach, whose
   time constant is about 1/beta. One probe now starts 15 ps late with
   tracking off, and the phase map fitted to it (residual 0.006 to 0.031 ps)
   gives beta and the drift at no error, from which the preset is corrected.

Settling judged against the window centre
   The main run started from a preset corrected to zero drift at no error,
   so the tank came to rest near the window centre while the tracking loop
   balances the residue elsewhere, and the settling was counted against the
   centre. The probe now gives the residue's flip, beta within 5 ps of the
   rest point, the drift between windows and the pull at the rest point.
   The main run starts from the code at which the tank rests at the rest
   point, 30 ps beyond it on the side away from the window centre, and the
   settling is counted against the rest point.

Rest point of the fitted loop beyond 3 ps (open)
   At tt the residue and the correction both cross zero about 4 ps late
   (flip +4.07 ps, rest point +4.14 ps), where the window's lag of about
   1 ps a cycle meets the pull at beta 0.246. At ss, on the falling
   crossing, the rest point is +4.37 ps at beta 0.182, and at ff +3.63 ps
   at beta 0.260. The offset bench, on the
   transistor oscillator and the same error definition, gave a static
   offset of 1.81 ps at tt in the last clean-clone run. The fitted
   oscillator's tanh pair shapes the tank differently near the crossing,
   which is the first suspect. It has not been compared with the transistor
   loop's own probe yet.

   The fit runs at tt show where the two tanks differ. At the fit code the
   transistor tank carries 23.1 mV of common mode at twice its frequency,
   driven by the pair's tail current (0.47 mA at 2f into the oscillator),
   and the fitted tank 0.5 mV. The transistor tank's third harmonic is 9.8
   mV within 7 degrees of the phase that keeps the waveform odd about its
   zero crossings, where the fitted tank's is 14.1 mV and 93 degrees from
   it, so the fitted waveform is skewed about the crossing. As a third
   attempt the fitted pair drew the measured tail current from both tank
   nodes, with its second harmonic split into parts even and odd about the
   crossings. With the band capacitance to ground, as fitted, the common
   mode reached 2.9 mV and the rest point moved from +4.14 to +4.19 ps. With
   the band across the tank it reached 13.8 mV and the rest point moved to
   +5.39 ps (beta 0.260, drift -2.03 ps a cycle). Both moves are later, away
   from the transistor figures, so the missing common mode does not explain
   the gap, and the attempt was not kept. An RC lag of 18 ps ahead of the
   fitted pair, with the pair's admittance fitted through the same lag, put
   the third harmonic at 15.1 mV and 3 degrees from odd, like the transistor
   tank's. The residue's zero then moved to about +3.5 ps, but the
   correction's zero moved out to about +6 ps and beta fell to about 0.19,
   so the probe held only two windows within 5 ps of the rest point and the
   bench stopped. Neither change was kept, and the row stays open.

Loop on the falling crossing
   The transistor loop had only ever locked on the rising crossing. The
   settle bench now runs ss on the falling crossing, where the residue
   rises with a late error (1.76 mV/ps) and the polarity read reverses each
   decision. The 30 ps step settled in 18 cycles with no slip and no wrong
   divider count.

Settle bench over its CPU line
   The bench spent 758 to 879 CPU s a corner against 400. Band search took
   three oscillator runs at tt from its starting code, the 15 ps probe ran 7
   windows, two aiming runs placed the main run, and the main run held 34
   windows. Band search now starts at a code whose band holds the target,
   the probe runs 5 windows from 6 ps, the main run is aimed 1.5 ps beyond
   30 ps and accepted within 1.5 ps of that with no aiming run, and it
   stops after the settling seen at the corner and 4 held windows. A main
   run of 16 windows at tt did not hold 4 windows within 2 ps, because the
   step from the rest point at +4.1 ps starts 34.6 ps from the window
   centre, where the phase map corrects less than beta times the error, and
   took 14 windows to settle. On a shared machine the bench then printed
   660, 828 and 846 CPU s at tt, ss and ff, where the old bench had spent
   519 s at tt before its main run on the same machine. ss and ff still
   searched three bands, and band search now starts at codes 25 and 103.

Settle bench held by its main run
   The clean-clone run of a089f2b printed 759, 899 and 923 CPU s at tt, ss
   and ff. At tt the fits took 95 s (the transistor oscillator 32, three
   calibration runs 51, the divide-by-8 10), the first-window run 36, the
   probe 148, the squarer's start 20 and the main run 457. The main run is
   device evaluation at the plan's coarsest step. Each of its windows holds
   about 1720 time steps of 4 ps, 50 a tank cycle with the breakpoints of
   the dividers and the logic, at 3.5 Newton iterations a step (2208
   equations) over the 339 MOS and npn13G2 devices of the cell, pulse
   generator, comparators, deserialiser, squarer, bias and buffer. That is
   about 24 CPU s a window at tt and 25 to 31 s at ss and ff, so the 14, 18
   and 12 settling windows and 4 held ones alone need about 430, 540 and 500
   CPU s, more than the line of 400 before any fit or probe.

   The main run now holds each corner's own settling, four held windows and
   one to spare (19, 23 and 17 windows), one window fewer at ss and two
   fewer at ff. Its time steps fell from 41222 to 39506 at ss and from 32761
   to 29297 at ff, about 25 and 63 CPU s at the clean-clone run's rate, and
   tt keeps its 19 windows. On 7d8e117 the ss and ff runs printed every
   figure of the clean-clone run unchanged but main_windows. They printed
   1057 and 1042 CPU s, because the machine was loaded by other runs (a load
   average of 7 to 9 on 8 cores) and a main window cost 33 to 38 CPU s
   against 25 to 31 in the clean-clone run.

   A probe of four windows was tried and not kept. Its first window had
   landed 5 to 6 ps later than aimed, because a run held for its reference
   delay places its first window that much early against a run with no hold
   (170.4 ps of window for 175.8 ps of delay at tt), while runs held for
   different delays agree within about 1 ps. With the first-window run held
   for 0.1 ns too and the probe aimed 8 ps late, the probe's first window
   landed within 1 ps of its aim at every corner (at ss in a run of the fits
   and the probe alone), its time steps fell by 20% at tt, and the three
   windows read lay within 3 ps of the rest point. Beta then read 0.256,
   0.179 and 0.280 at tt, ss and ff, against 0.244, 0.181 and 0.262 from
   windows up to 4.3 ps away, and the tracked code fell by 0.25, 0.31 and
   0.56 units. At tt the main run settled in 14 cycles as before, with the
   rest point at +4.076 ps and its last window 0.11 ps from it. At ff the
   main run started 29.98 ps from the rest point, 1.52 ps short of its aim,
   and was placed again, which costs a whole main run, so the probe went
   back to five windows.

   Other cuts were weighed and not kept. With the fitted divide-by-4's
   output held still, the first-window deck ran 7% fewer time steps and 8%
   fewer Newton iterations, but those edges carry the divided clock whose
   cycles the bench counts. A smooth sign in the fitted dividers' input
   sense and plain resistors for the logic's rppd outputs made no measurable
   difference. The calibration of the fitted tank needs its third run,
   because its first correction overshoots by 2 to 3% (the band capacitance
   moves the frequency as if the tank held 1.15 pF a side, where the fine
   units' ratio gives 1.17 to 1.19 pF) and leaves 53 to 69 ppm against the
   bench's 30. The line of 400 CPU s can't hold this bench while a 30 ps
   step settles at 50 steps a cycle on these transistors.

Integration
-----------

Static deserialiser started with clk_half high
   The static divide-by-2 of the deserialiser settles either way at the
   operating point. In the whole IP it settled with clk_half high, so its
   first edge fell, no clk_half edge sampled the preset load, and the loop
   bench stopped at every corner. The loop bench now starts the divide-by-2
   with clk_half low, so the first falling clk edge raises it, and the settle
   bench does the same.

Benches on renamed helpers
   The offset bench called the comparator bench's old clock driver, and the
   settle bench the loop bench's old squarer start, both renamed when those
   benches changed, so both stopped in the clean-clone run. The offset bench
   now drives rclk through the comparator bench's inverting copy of the pulse
   generator's path, with the deserialiser's filtered input as its load, and
   the settle bench takes the loop bench's squarer start.

Block benches over their CPU lines
   The plan gives the tuning bench 220 CPU s a corner and the deserialiser,
   divider, squarer, bias and buffer benches 250 together, against 241 to
   304 and 349 to 397 in the last clean-clone run. Nearly all of it is
   device evaluation at a fixed maximum step. Each of the tuning bench's 15
   relative runs spends 1.6 ns on its start, while the frequency at code 0
   still moves by about 20 ppm a window as the off coarse plates settle, and
   1.5 ns after the fine step, which settles with a time constant of about
   0.4 ns, so neither can be shortened without moving the band edges by tens
   of ppm. The drift, a frequency difference, is now taken at 50 steps a
   cycle at code 64 and fine code 0 against that code's own relative run,
   which saves one run at 200 steps a cycle, and reads -30, -463 and
   +296 ppm at tt, ss and ff. The squarer runs at 2 ps steps, which moved its
   delays by at most 0.2 ps and its device voltage by under 0.1 mV. The
   divider runs at 100 steps an input cycle, where its largest device
   voltage at ff reads 1.3198 V against 1.3199 V at 200, and its speed
   search stops at the highest input that divides. The deserialiser runs 14
   reference cycles, five words. A 20 ps maximum step there, with the edges
   left to the truncation error control, cut its CPU by three quarters but
   missed the peak of its device voltage (1.2609 against 1.2737 V at tt), so
   the step stays at 5 ps. An 8 ps step in the bias bench's preset run
   moved vb's recovery from 0.355 to 0.312 mV at tt, so that step stays at
   6 ps. The bias cell in the divider and buffer benches added about 45% to
   the divider and 10 s to the buffer.

   On the same loaded machine the tuning bench went from 417 to 374 CPU s
   at tt, and the five block benches from 549 to 480, where the clean-clone
   run had printed 241 and 349 s. Both stay over their lines on this
   machine. The tuning bench ran at 4a7d903 (ff), e83276d (tt) and ddf34e8
   (ss), which write the same tuning decks, and the block benches at
   ddf34e8. They printed, in CPU s:

   ===================  ======  ======  ======
   bench                tt      ss      ff
   ===================  ======  ======  ======
   tuning               374     309     435
   squarer              27      24      27
   buffer               17      15      12
   deserialiser         110     103     91
   bias                 40      43      35
   divider              286     295     274
   ===================  ======  ======  ======

Tuning and cell benches over their CPU lines
   The clean-clone run of a089f2b printed 381, 402 and 492 CPU s at tt, ss
   and ff for the tuning bench against its line of 220, and 455, 469 and
   542 for the cell bench against 350. The tuning bench now fits the coarse
   bank from 12 relative codes instead of 15. They hold every bit alone and
   the pairs across the carries into bits 1, 4 and 6 and at the bottom of
   the range, and no set of 11 codes passes the fit's test of a bank that
   bends with amplitude. Its three absolute runs at 200 steps a cycle stop
   at 2.0 ns instead of 2.3 ns, with their window from 1.3 ns. The start-up
   transient there leaves the highest frequency 24 to 33 ppm low at tt and
   ss and the lowest one 94 ppm high at ff, where the frequency still falls
   by 44 ppm a cycle at 2 ns, against the 82 ppm that trap leaves at 200
   steps a cycle. The tuning decks now take 20263 time steps a corner
   instead of 24577.

   The cell bench's timing run holds the tank, so its step resolves gate
   edges only. At 1.25 ps instead of 0.5 ps it gave the window, decision,
   preset and pclk times within 0.03 ps and the device voltages within
   0.1 mV of the 0.5 ps run at tt, in 69 instead of 156 CPU s. At 1 ps trap
   stalled on the second falling clock edge in the bias cell's xqsense at
   tt, also with the clock 1 ps later, so a stalled run is repeated at
   0.5 ps. A 5 ps maximum step with the edges left to the truncation error
   control took 22 CPU s but moved the decision by 0.5 ps and read the
   pulse generator's device voltage 2.8 mV low, so it was not kept. Moving
   the polarity search two tank periods earlier saved 13 to 26% of its
   steps but moved the read by 0.69, 0.49 and -1.09 ps at tt, ss and ff,
   about one bisection bracket, so the search stays where it was. The cell
   decks now take 28005, 26350 and 28673 time steps at tt, ss and ff
   instead of 44385, 42730 and 45053.

   What is left cannot be shortened without moving its figures. Read again
   from the records of the clean-clone run, a fine step settled for 1.2
   instead of 1.5 ns moved the coarse margin by 18 to 21 ppm, and with the
   first window 0.4 or 0.6 ns earlier as well by 20 to 98 ppm, because the
   pair's base bias and the fine bank's bias divider settle with time
   constants of about 0.4 to 1 ns. Initial conditions on the pair's bases
   did not shorten the start. The cell bench's beta windows need three runs
   a code at 1 ps and its polarity bisection six to seven runs. On a machine
   shared with about eight other runs the benches printed, in CPU s:

   ==================  ======  ======  ======
   bench               tt      ss      ff
   ==================  ======  ======  ======
   tuning, 1f90edc     386
   tuning, f662973     320     345     464
   cell, fb39931       461     443     541
   ==================  ======  ======  ======

   Both stay over their lines there. Its load made every time step dearer
   than in the clean-clone run: the cell decks' analysis took 426, 438 and
   513 s at tt, ss and ff, against 426, 442 and 510 s there for 57 to 62%
   more time steps.

Divider count across an input step
   The divider bench now runs its three division inputs and the speed
   search's 6 GHz as one transient, whose tank stand-in steps from 4.6 to
   5.0, 5.45 and 6 GHz with a continuous phase, at 100 steps a cycle of
   5.45 GHz so that the device voltage keeps its resolution. Counted on the
   input's phase, a div period that spanned a step read 32.53 to 32.66
   cycles at ss, and division failed at every input after the first. Both
   stages together lag the input by about 1.3 ns at ss, and a period that
   spans a step gains that lag times the step. Each CML output period is
   now counted in input cycles and each div period in CML output periods,
   where a step moves a count by 0.13 to 0.16 at ss, so no period needs to
   lie wholly within its input. A period belongs to the input in which it
   ends, and each input needs two. The first div edge came within 0.01 of a
   CML output period of its place at ss, so it is counted too. The 10 and
   8 GHz inputs of the speed search still run from their own starts, at 50
   steps a cycle.

   The bench now takes about 40 000 time steps at tt and ff and 46 000 at
   ss, against 56 000 and 63 000 in five and six runs before. The largest
   device voltage reads 1.3198 V at ff as before, and 1.2660 V at tt
   against 1.2675 V, whose peak (x2.xmdp) came in the 5.45 GHz run of its
   own and is not reached in the sweep. The CML power at tt moved from
   5.693 to 5.685 mW, and the divide-by-8 power and the input capacitance
   did not move. With eight runs on the machine the bench printed 278.6,
   327.6 and 327.7 CPU s at tt, ss and ff, where the old one had printed
   323.6 s at tt an hour earlier under a lighter load. The sweep at 50 steps a cycle of 6 GHz would take about 40%
   fewer steps, but read the device voltage 2.1 to 2.4 mV low at tt, where
   ff lies 0.2 mV under the rating, so it was not taken.

Deserialiser run one cycle shorter
   Ending the deserialiser's run once clk_half had risen on the thirteenth
   clk fall kept five words at tt and ss and saved 10% of its CPU, but at
   ff the divide-by-2 starts in the other phase, clk_half rises on the other
   falls, and the run read only four words. The run stays at 14 cycles.

Pulse generator kicked by its own enable
   At the standby entry the falling enable pulled pre to vdd while settled_b
   sat high behind the 1 um PMOS alone, and the gate of xmp1n lifted it to
   1.508 V across xms1n at tt in a short deck of the pulse generator with
   the cell and both comparators as loads (1.499 V at ff). The same edge
   drove the floating win_x below ground through the gate of xmw2n, 1.399 V
   across xmw1n at tt and 1.476 V at ff, and at ff the rising enable put
   1.325 V on the enable buffer. The settle inverter is now a NOR with
   enable_b (xms2n, and xms2p over xms1p), so settled_b is held low while
   disabled and pre rises through xmp1p with it. The enable footer under
   xmp1n is gone, as a footer whose gate falls under a floating node
   repeats the fault, and a single 1.5 um xmp1n keeps the preset's opening
   (145 ps after the clk edge at tt, 152 before). xmw3n ties win_x to
   request while disabled. A first try held win_x at vdd - vt, and at the
   exit its fall pulled request 47 mV below ground (1.3197 V at ff). In the
   short deck the largest voltage is now 1.2561 V at tt, 1.2014 V at ss and
   1.3093 V at ff, where the devices' own tracking level (pre 49 mV over
   vdd) sets it. The cell bench at tt kept the window (50.59 ps), the
   preset margin (830 to 823 ps) and the polarity read (50.99 to 50.34 ps),
   and the preset-window gap grew from 28.3 to 35.2 ps.
   The power bench at tt then printed 1.2584 V in the pulse generator
   (1.4777 V before). Its row still misses on the comparators, 1.3660 V
   from gate to bulk on the residue comparator's xm8 at the entry and
   1.3243 V on the polarity comparator's xm6 at the exit.
   The cell bench at ff printed a 37.62 ps window, 673.6 ps of preset
   margin, a 33.57 ps gap, a 50.90 ps polarity read and 1.3094 V in the
   pulse generator. It was not run at ss.

Whole run over the CPU table (open)
   The clean-clone run of 1815d8f spent 510 CPU minutes in 72 minutes of
   wall time on 8 cores, against the plan's table of about 184 CPU minutes
   for what is built. The 20 offset samples took 192 CPU minutes, the loop
   bench 95, settle 50 and the other benches 173. Every bench is over its
   line. Before it, the benches were cut one by one (the entries above:
   fewer fine codes in the tuning bench, a coarser timing step in the cell
   bench, single-window polarity reads, one sweep in the divider bench, the
   power run restarted from the standby run's state, windows sized per
   corner in the settle bench, KLU on the loop bench's whole-IP decks).
   Those cuts saved 5 to 36 % a bench where they kept every figure, and
   the offset bench grew by half when it was rebuilt on one transient a
   code. The main runs of the loop, settle, offset and power benches hold
   the windows that their rows need at the plan's steps, and the whole IP
   costs 30 to 38 ms a time step here under that load against the plan's
   20, so the table is not met by cuts alone.
