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
share       ``tank_p tank_n win pre vb res_p res_n tap_p tap_n vdd vss`` switch drivers inside
pulsegen    ``clk en win pre rclk pclk vdd vss``                         ``clk`` is the squared reference
strongarm   ``inp inn clk outp outn vdd vss``                            evaluates on ``clk`` rising, output
                                                                         latched until the next evaluation
deser       ``clk res pol half res0 res1 pol0 pol1 vdd vss``             ``half`` is clk_half
cmldiv4     ``inp inn en ib outp outn vcc vss``                          tank in, CML out at fout/4
tspcdiv8    ``inp inn en div vdd vss``                                   CML in, CMOS out at fout/32
bias        ``en lp vb ib_vco ib_div ib_buf vcc vdd vss``                ``ib_*`` source 100 uA each into a
                                                                         diode-connected device of the receiver
cmlbuf      ``inp inn en ib outp outn vcc vss``                          drives 150 fF a side
refsq       ``ref_in en clk vdd vss``                                    ``ref_in`` is the pad, 50 ohm source
=========== ============================================================ =====================================

Timing within one reference period
----------------------------------

=============== ==================================================================
signal          timing
=============== ==================================================================
``clk``         squared reference, rising edge starts the period
``win``         window request, a pulse of about 0.45 ns from the rising edge
                of ``clk``. The cell forms the sharing window from its rising
                edge in its last two stages, because a pulse under about 60 ps
                does not survive a buffer chain in this process. The window is
                51.6 ps wide at tt, 68.3 ps at ss and 37.1 ps at ff (cell bench).
``pclk``        rises about 50 ps after the window centre at tt (77 ps at ss,
                31 ps at ff), from a chain that tracks the window path
``rclk``        rises with the falling edge of ``clk``
``pre``         high from after the residue decision until before the next window,
                never high together with ``win``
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
