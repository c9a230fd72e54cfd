Block interfaces
================

Every analog block is one subcircuit in its own file under ``spice/``, with
the ports below in this order. Supplies are ``vcc`` (1.5 V), ``vdd`` (1.2 V)
and ``vss``. Logic-level inputs and outputs swing between ``vss`` and ``vdd``.

Tank and oscillator
-------------------

The tank is differential between ``tank_p`` and ``tank_n``, centred on
``vcc`` through the coil's centre tap. The coil is a leaf of its own, placed
beside the oscillator in the top level and in every bench.

=========== ============================================================ =====================================
block       ports                                                        notes
=========== ============================================================ =====================================
coil        ``p n ct``                                                   differential pi model, Q 10 at 5 GHz
vco         ``tank_p tank_n c0 .. c6 f0 .. f62 fd en ib vcc vdd vss``    ``ck`` high adds coarse capacitance,
                                                                         ``fk`` and ``fd`` high add one fine
                                                                         unit each (lower frequency)
share       ``tank_p tank_n win pre vb vt res_p res_n tap_p tap_n vdd    switch drivers inside, taps biased
            vss``                                                        from ``vt``
pulsegen    ``clk en win pre rclk pclk vdd vss``                         ``clk`` is the squared reference
strongarm   ``inp inn clk en outp outn vdd vss``                         residue comparator, evaluates on
                                                                         ``clk`` rising, output latched until
                                                                         the next evaluation, ``en`` low turns
                                                                         off its currents with ``outp`` low
polarity    ``inp inn clk en outp outn vdd vss``                         polarity comparator behind a static
                                                                         preamplifier, so its input does not
                                                                         follow ``clk``, ``en`` as above
deser       ``clk res pol half res0 res1 pol0 pol1 vdd vss``             ``half`` is clk_half
cmldiv4     ``inp inn en ib outp outn vcc vss``                          tank in, CML out at fout/4
tspcdiv8    ``inp inn en div vdd vss``                                   CML in, CMOS out at fout/32
bias        ``en lp vb vt ib_vco ib_div ib_buf vcc vdd vss``             ``ib_*`` source 100 uA each into a
                                                                         diode-connected device of the
                                                                         receiver, ``vb`` and ``vt`` (0.35 V)
                                                                         from followers of their own
cmlbuf      ``inp inn en ib outp outn vcc vss``                          drives 150 fF a side
refsq       ``ref_in en clk vdd vss``                                    ``ref_in`` is the pad, 50 ohm source,
                                                                         trip point held by a replica while
                                                                         ``en`` is low
=========== ============================================================ =====================================

Timing within one reference period
----------------------------------

=============== ==================================================================
signal          timing
=============== ==================================================================
``clk``         squared reference, rising edge starts the period
``en``          sharing enable, changed only while ``clk`` is low, because
                ``win`` follows ``clk`` and an enable in the high phase opens
                a stray window
``win``         follows ``clk`` while sharing is enabled. The cell forms the
                sharing window from its rising edge in its last two stages,
                because a pulse under about 60 ps does not survive a buffer
                chain in this process. The window is 50.6 ps wide at tt,
                67.0 ps at ss and 37.6 ps at ff (cell bench).
``pclk``        rises 16 ps after the window centre at tt (2 ps before it at ss,
                24 ps after it at ff), through an rppd delay from ``win``. With
                the polarity comparator's own sampling instant the read takes
                effect 45 to 51 ps after the centre at the three corners (cell
                bench).
``rclk``        rises with the falling edge of ``clk``
``pre``         high from 1.2 ns after ``rclk`` at tt (1.5 ns at ss) until
                before the next window, which leaves at least 480 ps after the
                residue decision, never high together with the sharing gate,
                and high whenever sharing is disabled
``half``        rises on the falling edge of ``clk``. At its rising edge,
                ``res0``/``pol0`` hold the older and ``res1``/``pol1`` the newer of
                the samples taken at the two rising ``clk`` edges before it
``res``         residue comparator output, 1 when ``res_p`` > ``res_n``
``pol``         polarity comparator output, 1 when ``tap_p`` > ``tap_n`` at ``pclk``
=============== ==================================================================

A rising zero crossing of ``tank_p - tank_n`` that comes early gives
``res = 1`` and ``pol = 1``, and a falling one that comes early gives
``res = 0`` and ``pol = 0``. The oscillator is therefore slow when
``res XOR pol`` is 1, and the tracking loop then lowers the fine code.
