Logic
=====

The logic (``lacetank_logic`` in ``rtl/``) runs on clk_half, with a second
clock domain on the divider output (``div``) for the band counter and the
reference watchdog. One asynchronous reset, ``rst_n``, is released through a
two-flop synchroniser in each domain. Signals between the domains pass
two-flop synchronisers, and the count of the band counter is read in the
clk_half domain only once it has been still for two cycles.

Ports
-----

=================================================== ========= =====================================================
port                                                direction description
=================================================== ========= =====================================================
``clk_half``, ``div``                               input     half reference clock, divider output at fout/32
``rst_n``, ``standby``                              input     reset (low active), standby pin
``res[1:0]``, ``pol[1:0]``                          input     residue and polarity decisions, lane 0 the older
``reg_addr[3:0]``, ``reg_wdata[7:0]``, ``reg_we``             register port, clk_half domain
``reg_rdata[7:0]``                                  output    register read data
``lock``                                            output    lock, cleared by the watchdog without clk_half
``ref_lost``, ``standby_ack``                       output    reference lost, standby acknowledge
``coarse[6:0]``, ``fine[62:0]``, ``dither``         output    coarse code, thermometer fine code, dither unit
``en_squarer``, ``bias_low_power``                  output    follow the standby pin at once
``en_osc``                                          output    oscillator enable, registered, and raised at once by
                                                              the fall of the standby pin when a calibrated loop
                                                              resumes
``en_div``, ``en_buf``, ``en_pulse``, ``en_comp``,  output    registered enables of the analog blocks
``en_share``
=================================================== ========= =====================================================

A residue XOR polarity of 1 means a slow oscillator, which needs a lower fine
code, because a fine bit adds capacitance. A higher coarse code is a lower
frequency.

Registers
---------

======= ============ ============================================================================ =======
address name         bits                                                                         reset
======= ============ ============================================================================ =======
0       control      0 start (reads 0), 1 standby request, 2 force codes, 3 tracking gear while   0x00
                     forced, 4 keep band step
1       status       0 lock, 1 cal_fail, 2 reference lost (write 1 to clear), 3 latched           0x00
                     polarity, 7:4 state
2       coarse       6:0, written only while forced                                               64
3       fine         5:0 whole units, written only while forced                                   32
4       gain         3:0 follow F of 1/beta in clk_half cycles (3F+1 for the capture and at       0x44
                     cold start), 7:4 tracking run length
5       lock         1:0 window of 16 x 2^n clk_half cycles, 3:2 polarity changes tolerated in    0x19
                     lock, 7:4 largest difference of up and down unit steps for lock
6       band step    5:0 fine units of one coarse step                                            40
7       count window 3:0 band search 2^n, 7:4 fine search 2^n clk_half cycles                     0xdb
8       loss count   loss-of-lock events, saturating, cleared by any write                        0
9       refused      0 a gain write with a follow of zero, 1 a start during standby entry or in   0x00
                     standby, each write 1 to clear
======= ============ ============================================================================ =======

A write that the logic cannot use is refused and flagged in register 9. A
follow of zero would decide every step on bits of the old code, so such a
gain write leaves register 4 as it was. A start while the loop enters or
stays in standby is dropped, and the loop resumes as the standby exit would
have it.

The states read in the status register are 0 off, 1 wake, 2 band search,
3 fine search, 4 band step, 5 acquisition, 6 tracking, 7 standby entry,
8 standby, 9 cal_fail and 10 forced.

Operation
---------

Start enables the oscillator and the dividers and, after a wait, sharing and
both comparators, so every count includes the window lag. Each count waits 8
cycles before its window opens. The coarse code is found by successive
approximation with the fine code at 32, and the neighbouring code is counted
too, the closer one being kept. The fine code follows by successive
approximation and stops early on an exact count. The band step is measured
with sharing off: the frequency at fine code 63 of one band is matched in the
next band by successive approximation, and the step is 63 less the code
found. It counts every divider cycle over four times the fine window, because
one count of the fine window alone is several units.

Acquisition holds the fine code for a capture of 3F+1 cycles and then steps
it by overlapping successive approximation. Every follow is counted from the
cycle on which the new code is applied. After a cold start the steps are 8,
4, 2, 2, 1 and 1 units, each decided by 8 residue bits after a follow of
3F+1 cycles, and a tie moves nothing. Relock after standby steps 8, 4, 2 and
1 units with a follow scaled to the step (F cycles after steps of 1 and 2
units, 2F after 4 units and 3F after 8 units), so that a step that passes
the target by about a unit shows in the next vote. Bits taken while the phase
still follows a step vote for that step's direction, and from about 18 ps
the pull of sharing is a third of its small-signal value, so a relock step
that continues the last step's direction, the first step included, moves
only when seven of eight bits agree, and the first step needs two such
votes in a row, because a capture that started near an unstable point still
votes for the side that it leaves. A step of 4 or 2 units that reverses the
last one is taken as soon as four bits agree, and otherwise on eight. A vote
that moves nothing still halves the step. Relock ends its successive
approximation after the unit step, because a second unit step overshoots
from a remainder of a few tenths of a unit. After the successive
approximation the code moves in half units with a follow of F cycles. Every
half-unit step also moves only when at least seven of eight bits agree,
because a tank held close to its target gives a mixed residue and is left
in place.

A polarity change during acquisition is taken as a slip to the other
crossing, whose residue votes the wrong way until the phase has come round.
The vote restarts once the residue has turned, or after 8F cycles if it does
not turn, and never before the follow of the last step has run out. The
first decisions after the comparators and sharing are enabled are compared
with the zeros given while off, and are ignored. A coarse hop at an end code
in acquisition restarts the vote after a follow of F cycles.

Lock windows and the loss window run from the start of acquisition. Lock is
declared at the end of a window after the capture that held no polarity
change and no step of more than a unit, and whose up and down steps are
within register 5's bound. The polarity is latched then. In tracking, a
window with more polarity changes than register 5 allows is a loss of lock,
which returns the loop to acquisition. If lock has not come within eight lock
windows of the start of acquisition, band search runs again with the loop no
longer calibrated, so that a standby during that search does not relock from
its trial codes, and a second band search without lock sets cal_fail. Band search also sets cal_fail when code 0
or 127 is still off by more than 1/512 of the window, and fine search when
code 0 or 63 is off by more than one count.

A fine code more than S/2 + 2 units from mid-range, with S the band step,
hops one coarse step at standby entry, and a code at 0 or 63 hops at once.
Standby entry freezes every code, turns off the enables, waits two cycles so
that they are off, and acknowledges. The standby pin then stops the squarer
and clk_half and puts the bias in its low-power mode. When the pin falls, a
loop that was started and calibrated before standby raises en_osc at once, so
that the oscillator restarts together with the squarer and the bias, and it
enters relock from the retained codes as soon as the pin has passed the
synchroniser. The registered enable rises on the exit edge and the pin's term
falls one edge later, so en_osc does not drop. Every other exit waits 5
clk_half cycles in wake.

The watchdog, clocked by ``div``, raises reference lost after 15 divider
cycles without a clk_half heartbeat. Lock is a clk_half flop whose
asynchronous clear is taken by the reset and by the watchdog, so lock falls
at once and never glitches. The watchdog keeps reference lost up for eight
heartbeats after clk_half returns, by which time the sequencer has left
tracking, so the clear is released with a 0 at the flop's input.

Verification
------------

The logic bench (``benches/logic.py``) closes the logic's loops around the
locking map of the model (``model/locking.py``) in cocotb with Icarus, and
runs a reset test in Icarus that counts unknown output bits. Most cases run
band search at 2^10 and fine search at 2^12 cycles, set through register 7,
and start with the band step written, to keep the bench short. The cases
``cold_start_plan_windows`` and ``band_step_measured`` run at the windows of
the reset values.

======================================= ==========================================================
case                                    what it checks
======================================= ==========================================================
cold starts                             targets across a coarse step, window lags of 1000, 1800
                                        and 2440 ppm, beta 0.15 and 0.12, both reference ends
unreachable cases                       a gap between bands, targets above and below the range,
                                        lock never declared: cal_fail set
wake-up 120 C and 145 C away            no lock declared while the tank slips, back through
                                        relock and the band hop or through band search at
                                        -12 ppm/C, through band search at -35 ppm/C
acquisition 6.25 units off, beta 0.12   lock from acquisition, also with a polarity read
                                        inverted after every step, follows of at least 3F+2
                                        cycles
relock miss recorded at ss              beta 0.165, 159.5 ppm (4 units) at 153.125 MHz either way,
                                        from start phases near both unstable points: no step
                                        moves a code already past its target further away, and
                                        the error stays within 2 ps of the rest point from 153
                                        reference cycles after the exit
standby in a repeated band search       calibrated cleared when the loss window restarts band
                                        search, and the exit searches again instead of relocking
relock after a drift                    10 C either way at -12 and -40 ppm/C (3 and 11 units,
                                        the larger beyond the lock range at beta 0.15), no band
                                        search, error within 2 ps within 156 reference cycles,
                                        and 5 units away at beta 0.12 from start phases near
                                        both unstable points, first step toward the target,
                                        every follow at least F+1 cycles from the applied code
standby hop, end-code hop               one hop and no hop back, at both ends of the fine code
polarity glitch                         one inverted read holds lock, eight changes lose it
reference stopped                       lock cleared, reference lost set
register access                         reset values, writes read back, codes written only while
                                        forced, status and unused addresses ignore writes
refused writes                          a follow of zero and a start during standby entry are
                                        refused and flagged in register 9, and the flags clear
                                        by a write of 1
======================================= ==========================================================

The standby exit bench (``rtl/bench/standby_exit_bench.sv``) runs the logic
in Icarus from ``tests/test_rtl.py``. It checks that the fall of the pin
raises en_osc before clk_half returns for a calibrated loop, that en_osc does
not drop across the exit into relock, and that it stays low for a loop that
was never started and during a standby requested by register.

``make logic`` runs the bench, and ``make logic_synth`` synthesises the logic
with Yosys and fails on any latch.
