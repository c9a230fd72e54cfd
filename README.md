# lace-tank

lace-tank is the sampling clock of a 5 GS/s RF-sampling ADC in IHP SG13G2. A
cross-coupled npn13G2 LC oscillator runs at 32 times a 153.125 to 159.375 MHz
reference, so the output lies between 4.9 and 5.1 GHz. The reference at
ref_in is a sine of -6 to +6 dBm available from a 50 ohm source. On every rising
reference edge a preset capacitor is connected to the tank for a window of
about 50 ps around the expected zero crossing. The charge that moves pulls
the crossing toward the window centre, so every event removes a fraction beta
of the timing error. The charge left on the preset capacitor has the sign of
the frequency error. A StrongARM comparator reads it, a second one reads the
direction of the crossing, and a bang-bang tracking loop in the logic moves
the oscillator's fine bank until the residue averages to zero. A CML buffer
drives the ADC sampler from the tank.

The technique is described in A Charge-Sharing Locking Technique With a
General Phase Noise Theory of Injection Locking (Y. Hu et al., IEEE Journal
of Solid-State Circuits, 2022), Sections II to IV.

## Block diagram

```
 ref (50 ohm) --> refsq --+--> pulsegen --win, pre--> share <==taps==> tank --> cmlbuf --> ADC sampler
                          |        |                   |                |
                          |        +--rclk, pclk--> strongarm, polarity +--> cmldiv4 --> tspcdiv8 --> div
                          |                          | res, pol              (fout/4)     (fout/32)
                          +--> deser (clk_half, two decisions a cycle) <-+
                                     |
                                   logic <-------------------------------- div ------------------------+
                                     +--> coarse[6:0], fine[62:0], dither, enables --> vco and blocks
               bias (delta-VBE, start-up) --> currents, preset level vb, tap bias vt
```

Every analog block is one hand-written ngspice subcircuit under `spice/`, with
the reason for each size beside the device. `spice/lacetank.sp` is the top
level with estimated wire loads on every net between blocks. Ports and the
timing within a reference period are in `doc/blocks.rst`. The logic is
SystemVerilog under `rtl/` (`doc/logic.rst`): start-up sequencer, band search
by counting with sharing on, acquisition, relock, the tracking gear, lock
detection, the band hop, standby, the reference watchdog and the register
block. The whole logic runs inside the transistor loop through ngspice's
d_cosim with Icarus Verilog (`benches/cosim/`), and every output reaches the
analog blocks through rppd.

| block | file | supply | function |
|---|---|---|---|
| reference squarer | `refsq.sp` | vdd | 50 ohm termination, AC coupling, self-biased inverter with its trip point held by a replica in standby, buffers |
| pulse generator | `pulsegen.sp` | vdd | window request, preset enable, residue and polarity clocks |
| charge-sharing cell | `share.sp` | vdd | window former and switch drivers, cap_cmim coupling and preset capacitors, sg13_lv switches |
| coil | `coil.sp` | | differential pi model, Q 10 at 5 GHz |
| oscillator | `vco.sp` | vcc | npn13G2 pair, 7-bit cap_cmim coarse bank, 63 MOS varactor fine units and the dither unit |
| residue comparator | `strongarm.sp` | vdd | static PMOS preamplifier, double-tail latch with reset tails, output latch, enable |
| polarity comparator | `polarity.sp` | vdd | small static preamplifier on the taps, so their load does not follow the clock, a latch, enable |
| deserialiser | `deser.sp` | vdd | static flip-flops behind rppd input filters, divide-by-2 for clk_half, two lanes for residue and polarity |
| CML divider | `cmldiv4.sp` | vcc | two CML divide-by-2 stages |
| CMOS divider | `tspcdiv8.sp` | vdd | AC-coupled CML to CMOS converter, three static divide-by-2 stages with phase-aligned clocks |
| bias | `bias.sp` | vcc | delta-VBE reference with start-up, 100 uA outputs, vb and vt from followers of their own, low-power mode |
| output buffer | `cmlbuf.sp` | vcc | npn CML stage into 150 fF a side |

The top level's en_bias enables the bias cell and is held high whenever the
IP is powered, standby included. No logic output drives it. Standby lowers
the bias through lp, which bias_low_power drives, and keeps the delta-VBE
core running, so no wake-up has to wait for the core's start-up.

## Results

Every figure below is from a simulation of the schematic on the kit's
transistors, with estimated wire loads and the kit's junction areas, except
the rows marked model, which come from the model under `model/` with
parameters that its bench measures on the schematic at that corner. Nothing
is drawn yet, so no figure comes from an extracted layout. Every figure
comes from run E, `.ci/run` on a clean clone of commit 7cd71bb with an
empty HOME and CI=true, which ended SIGNOFF OPEN with every failed row on
the pending list. Every row of the specification that is not met or not
built yet stands in `signoff/pending`.

| figure | tt | ss | ff | limit | bench |
|---|---|---|---|---|---|
| lowest frequency, GHz | 4.639 | 4.415 | 4.875 | at most 4.9 | tuning |
| highest frequency, GHz | 5.433 | 5.197 | 5.685 | at least 5.1 | tuning |
| smallest overlap of adjacent bands, every pair, band | 0.518 | 0.431 | 0.576 | at least 0.25 | tuning |
| coarse step under 3/4 of the fine range less 250 ppm, margin, ppm | 373 | 115 | 684 | at least 0 | tuning |
| fine unit, ppm | 36.8 to 49.7 | 31.9 to 44.1 | 43.0 to 55.2 | plan: 30 to 55 | tuning |
| tail collector-emitter voltage, V | 0.5356 | 0.4895 | 0.6040 | at least 0.35 | tuning |
| tail current, mA (against 2 mA) | 2.078 (3.9%) | 1.760 (12.0%) | 2.405 (20.3%) | 10%, missed at ss and ff | tuning |
| oscillator drift over 10 C, ppm | -29 | -463 | +296 | at most 250, missed at ss and ff | tuning |
| taps' lowest / highest voltage at code 0, V | -0.0616 / 0.7304 | 0.0500 / 0.6270 | -0.1854 / 0.8422 | | tuning |
| swing a side at codes 0 / 64, V | 0.3994 / 0.3501 | 0.2862 / 0.2406 | 0.5197 / 0.4706 | | tuning |
| largest sg13_lv voltage in the oscillator, V | 1.2443 | 1.1737 | 1.3162 | at most 1.32 | tuning |
| sharing window, ps | 50.59 | 66.98 | 37.62 | under 100 at ss | cell |
| beta at codes 127 / 0 | 0.2017 / 0.2519 | 0.1574 / 0.1966 | 0.2346 / 0.2942 | 0.12 to 0.40, plan 0.14 to 0.35 | cell |
| rest point against the window centre, codes 0 / 127, ps | 1.877 / 1.750 | 1.231 / 0.950 | 2.298 / 2.138 | at most 3 | cell |
| Cshare/(Cshare+Cosc) less beta, smallest | 0.2418 | 0.2787 | 0.2095 | at least 0 | cell |
| phase spur at fref once tracked (amplitude modulation not included), dBc | -52.4 | -50.6 | -59.3 | at most -40 | cell |
| polarity read after the window centre, ps | 50.98 | 43.45 | 50.83 | 35 to 65 | cell |
| preset closed after the residue decision, ps | 825 | 983 | 675 | at least 300 | cell |
| tank capacitance change between pclk phases, fF | 0.088 | 0.067 | 0.115 | at most 0.2 | cell |
| tank frequency against the level of vb and vt, ppm/mV | 8.3 | 7.6 | 9.9 | at most 24 | cell |
| largest sg13_lv voltage in the cell / pulse generator, V | 1.2558 / 1.2568 | 1.1953 / 1.2017 | 1.3175 / 1.3094 | at most 1.32 | cell |
| residue decision for 1 mV, ps | 380.2 | 546.0 | 282.9 | | comparator |
| residue / polarity offset at 3 sigma, mV | 2.83 / 20.6 | 3.94 / 26.0 | 2.59 / 17.3 | plan: 5 / margin 3 | comparator |
| polarity signal of a 30 ps late read over its offset | 4.29 | 2.19 | 7.49 | at least 3, missed at ss | comparator |
| largest sg13_lv voltage in the comparators, V | 1.3119 | 1.2426 | 1.5043 | at most 1.32, missed at ff | comparator |
| rest point, rising / falling crossing, worst code, ps | 2.670 / 2.790 | 2.352 / 3.068 | 2.666 / 2.749 | at most 3, missed at ss | offset |
| beta at codes 127 / 0, lower of the two crossings, offset bench | 0.1899 / 0.2245 | 0.1721 / 0.1745 | 0.2085 / 0.2742 | | offset |
| static offset, worst of the 20 mismatch samples at tt, ps | 4.852 (13 over 3) | | | at most 3, missed | offset |
| codes of five from 4.840 to 5.236 GHz that divide by 32, ss transistors with fast rppd and cap_cmim | | 5 | | 5 | divider_crossing |
| largest sg13_lv voltage in the divider / deserialiser / squarer, V | 1.2660 / 1.2733 / 1.2957 | 1.2142 / 1.2086 / 1.2827 | 1.3198 / 1.3175 / 1.3115 | at most 1.32 | divider, deser, refsq |
| 30 ps late step (away from the window centre) to within 2 ps of the rest point, fitted oscillator and dividers, cycles | 14 | 18 (falling) | 12 | at most 30 | settle |
| settle bench's rest point, ps | 4.126 | 4.305 | 3.652 | at most 3, missed | settle |
| lock error over the last 16 cycles against the rest point / window centre, ps | 0.991 / 3.811 | 1.511 / 4.385 | 0.815 / 3.583 | at most 2 | loop |
| mean of the last 16 cycles less the rest point, ps | 0.529 | 0.753 | 0.438 | at most 0.5, missed at tt and ss | loop |
| loop bench's rest point, ps | 2.820 | 2.874 | 2.767 | at most 3 | loop |
| slips (held cycles with a count other than 32) / polarity errors | 0 / 0 | 0 / 0 | 0 / 0 | 0 | loop |
| decay of the step, transistors / model, cycles | 4.06 / 5.37 | 5.77 / 6.60 | 3.26 / 4.71 | | loop |
| model against transistors on that decay, % | 24.5 | 12.6 | 30.9 | at most 20, missed at tt and ff | loop |
| largest sg13_lv voltage over the whole loop, V | 1.2736 | 1.2132 | 1.4069 | at most 1.32, missed at ff | loop |
| power in tracking, mW | 19.47 | 14.49 | 26.41 | at most 90 at tt | power |
| power in standby, uW | 259 | 216 | 320 | plan 500, stretch 1000 | power |
| restart from standby to a settled window, ns | 39.2 | 39.6 | 32.5 | at most 64 | power |
| largest sg13_lv voltage over standby, restart and entry, V | 1.2953 | 1.2304 | 1.3975 | at most 1.32, missed at ff | power |
| random jitter, 10 kHz to 100 MHz, fs (model) | 306.1 | 297.0 | 324.6 | at most 1000, stretch 700 | model |
| relock from standby after 10 C, slowest of the sweep, ns (model) | 1168 | 1201 | 1162 | at most 1000, missed | model |
| model bench's rest point, ps | 1.835 | 1.204 | 2.268 | at most 3 | model |

The offset bench now reads beta at ss close to the cell bench at code 127
(0.172 against 0.157), where its earlier form read 0.109. The buffer's
swing row is judged on a sine stand-in that swings more than the
oscillator at ss. At the oscillator's own swing at code 64 at ss (0.24 V a
side) a run by hand gave 0.869 Vppd, and at 0.20 V a side 0.795 Vppd
(failure log).

The plot of phase noise by source at ff (`doc/plots/phase_noise_ff.png`)
was drawn by `model/plot_noise.py` (`make noise_plot CORNER=ff
MODEL_LOG=...`, with matplotlib from `requirements-plots.txt`) from the
model bench of the clean-clone run of commit 7232613, before the changes
above, and has not been drawn again. It is an estimate of the model, since
ngspice's devices are silent in transient.

![Phase noise by source at ff](doc/plots/phase_noise_ff.png)

Run E took 16 minutes of wall time on 8 cores and 113 CPU minutes in all,
`make test` included, within the plan's table of about 184 CPU minutes
for what is built. On 2 cores it would take about an hour, an estimate
that was not run. Run C, on the machine used before this one, took 510
CPU minutes for the same benches, so these figures hold for this
machine. The CPU seconds that each bench printed in run E, with eight
benches side by side, against the plan's line:

| bench | CPU s at tt / ss / ff | plan a corner |
|---|---|---|
| tuning | 72.9 / 77.1 / 104.2 | 220 |
| cell | 85.3 / 97.0 / 122.8 | 350 |
| comparator | 56.2 / 65.8 / 70.2 | 200 |
| deser, divider, bias, buffer, refsq together | 113.1 / 121.2 / 119.9 | 250 |
| divider_crossing, at ss only | 105.2 | no line |
| offset, a corner | 111.7 / 113.8 / 143.6 | 40 a run |
| offset, each of 20 mismatch samples at tt | 109.7 to 135.8, 40 CPU minutes in all | 40 a run |
| settle | 194.3 / 213.0 / 202.4 | 400 |
| model | 97.3 / 107.5 / 126.5 | 300 |
| loop | 426.7 / 490.6 / 498.2 | 1300 |
| power | 130.3 / 121.5 / 138.2 | 300 |
| logic, technique | 35.9, 0.7 | 120, 10 |

Every bench is within its line in run E except the offset bench, at 111.7
to 143.6 CPU s a run against 40. The failure log gives what was cut in
each bench and why the offset bench's transient a code does not fit its
line at the plan's steps.

The technique bench reproduces the numerical check of A Charge-Sharing
Locking Technique With a General Phase Noise Theory of Injection Locking,
Section III: a 10 GHz oscillator at -140 dBc/Hz at 10 MHz, locked with N = 50
and beta = 1, shows its noise 3 dB above free-running first at 0.509 fref,
2.97 dB above it far out, and formula and timestamp simulation within
0.30 dB (model, limits 0.45 to 0.75, 2.5 to 3.5 and 1 dB). The logic bench
runs its cases with no failure, flags 4 cases that calibration can't meet,
and the reset test finds no unknown output.

The rest point and beta come from one extractor each in
`lacetank/locking.py`, which every bench that prints them uses. The rest
point is the timing error at which the residue flips at the held tracked
code, moved away from the window centre by the held-code term, the drift of
one fractional step over beta. Beta is the slope of the phase map within
5 ps of the rest point, never a line through distant errors and never a
capacitor ratio. Each bench that finds a rest point prints it against the
window centre, and a row holds it to 3 ps.

The loop bench measures the oscillator with all its loads at 50 steps a
cycle and picks the band whose middle holds 32 fref plus a guess of the
window's lag. A probe of the whole IP with sharing on, its code held two
units under the tracked code, gives the residue's flip, beta and the drift
in its own windows, from which the tracked code is found. The main run
starts from that code, 30 ps from the rest point on the side away from the
window centre, with the whole logic in d_cosim started in its forced state
on the preset codes. It prints the error of the last 16 cycles against the
rest point and against the window centre, the mean of those cycles against
the rest point, and the largest sg13_lv voltage of every block over the
run. The timestamp model (`model/step.py`) then runs the same step with the
beta, drift, unit and rest point measured in the same bench, and the two
decays are compared as time constants fitted between 0.6 and 0.12 of the
step. The whole IP's operating point converges at every corner with no
shunt option.

The settle bench fits the oscillator and dividers at its corner, finds its
own rest point from a five-window probe, and steps 30 ps from it, away
from the window centre. An early step, toward the centre, is not run. It runs
ss on the falling crossing, where the residue's sign and the polarity read
are reversed, and the other corners on the rising one. The power bench runs
the whole IP on transistors in two runs. The first powers up into standby
and gives the standby power. The second starts from the first run's last
state at the loop's 4 ps step, holds standby for 3 ns, checks that every
node is still within 2 mV of the standby run, then runs the exit, eight
windows of tracking and the standby entry. It prints the power of each
state, the restart time and the largest sg13_lv voltage of every block.

The model (`model/`) is the multirate timestamp model of the technique.
Its closed formula gives the locked phase noise from the reference, the
oscillator and the oscillator's folded replicas, and a timestamp simulation
of the same loop runs the oscillator cycle by cycle with its own period
jitter. The model bench measures its parameters at its corner: beta, the
window lag and the rest point at the band ends from single windows about
the residue's zero, the polarity read's delay on the comparator's latch,
the fine unit, the drift, the oscillator's impulse sensitivity from 20
charge kicks in one transient and its noise sources from .noise at 8 bias
points of the cycle, and the noise of the squarer and the pulse generator.
ngspice's devices are silent in transient, so the jitter is an estimate
from these sensitivities and sources. The same bench simulates the wake-up
from standby on transistors, and then runs the logic in cocotb around a
plant that takes every one of these measurements, with no default for any.
The relock sweep runs at the lowest reference (153.125 MHz) from mid-range
fine codes and from codes near both hop thresholds, at six start phases
that include both unstable points, with drifts in whole units up to the
corner's 10 C drift either way at both band ends. Relock is the last time
the error enters 2 ps of the rest point and stays there to the end of a
run of at least 2 us, and the slowest relock of the sweep is the figure.

## Using it

The project needs ngspice 45 with XSPICE and the ivlng library for d_cosim,
Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT` (with its compiled OSDI
models), Python 3.11 with numpy, scipy, cocotb and pytest (installed by
`make` from `requirements.txt`), and the sign-off command `signoff`, which
the project needs as its sign-off tool. Only the verdict SIGNOFF PASS on the
last line of `signoff run` is a sign-off. Today the verdict is SIGNOFF OPEN,
and every open row and part stands in `signoff/pending`.

    make test         # the tests that CI runs, then nothing else
    make loop         # the closed loop on transistors at tt, about 30 minutes of CPU
    make logic        # the logic bench and the reset test
    make logic_synth  # the logic through Yosys, failing on any latch
    make signoff      # signoff run on signoff/lacetank.toml, every bench at every corner

`make loop CORNER=ss` runs another corner. CI runs `.ci/run`, which calls
`make test` and then `signoff run signoff/lacetank.toml` over every bench at
tt, ss and ff, and over 20 mismatch samples where a row asks for them.

## Benches

Each bench is a Python script under `benches/` that writes its own ngspice
decks, prints `name = number` lines and exits non-zero when a simulation or a
measurement fails. They run by hand from the repository root (`python3
benches/NAME.py`, corner from `LACETANK_CORNER`) and as command benches of
`signoff`, which supplies the corner's models and the cells' netlists.

| bench | cells | what it prints |
|---|---|---|
| tuning | coil, vco and bias, with the real share, polarity, divider and buffer loads | band edges of 12 coarse codes and a bit-weight fit for every code, overlap and coarse margin over every adjacent pair, range ends at 200 steps a cycle, fine unit, tail voltage and current, drift over 10 C, the taps' extremes and the swing at codes 0 and 64, sg13_lv voltage |
| cell | pulsegen, share, both comparators, bias, vco, coil, with the real CML divider and buffer | window width, beta and the rest point at the lowest and highest codes, phase spur at fref once tracked (amplitude modulation not included), preset timing against the residue decision, polarity read measured on the oscillator's taps, windows at the taps' extremes at code 0, tank load in both pclk phases and at two levels of vb and vt, sg13_lv voltage |
| comparator | strongarm, polarity, on the pulse generator, the cell, the bias and the oscillator's own taps | residue decision on the real preset capacitors, polarity sampling instant, tap swing and margin, input load in both clock phases, offsets over 20 mismatch samples, sg13_lv voltage |
| deser | deser | word errors against a pattern, setup and hold margins, nodes off the rails with the clock stopped, sg13_lv voltage |
| divider | cmldiv4, tspcdiv8, bias | division from 4.6 to 10 GHz, power, sg13_lv voltage |
| divider_crossing | coil, vco, bias, cmldiv4, tspcdiv8, with the share, polarity and buffer loads, at ss only | division by 32 on the oscillator's own tank at five codes from below to above the band, with ss transistors and rppd and cap_cmim at their fast corner |
| bias | bias, with the real share cell on vb and vt | currents, vb and vt, recovery after a preset, start-up, wake-up |
| refsq, buffer | one block each, the buffer on the bias cell | worst duty cycle and edges; swing and edges |
| offset | as the cell bench | the rest point on both crossings at the lowest and highest beta codes, from one transient a code that ngspice pauses after each window, so that the next window is placed from the tank's own crossings and the windows of both crossings close in on their flips, with the comparator's flip, the fine unit and the held-code term |
| power | every block, tracking loop in d_cosim | power in standby from a power-up run, then a restart run that starts from the standby run's last state: restart to a settled window, power in tracking, standby entry, sg13_lv voltage of every block |
| settle | oscillator and dividers fitted at the corner, every other block on transistors, tracking loop in d_cosim | cycles for a 30 ps late step (away from the window centre) to settle within 2 ps of its own rest point, the rest point, the fitted parameters |
| loop | every block, the whole logic in d_cosim, then the timestamp model | lock error over the last 16 reference cycles against the rest point and the window centre, the rest point, slips, the window's lag, polarity against the crossing, vb between windows, sg13_lv voltage of every block, decay of the step on transistors and in the model, CPU seconds |
| model | blocks of the cell and the oscillator, squarer, then the model and the logic in cocotb | beta, lag, rest point, polarity read, unit, drift, impulse sensitivity and noise, jitter by source, wake-up, each input of the relock plant, relock |
| technique | none | the technique's numerical check |
| logic | none | cocotb cases around the locking map, Icarus reset test |

Deck text that several benches share (netlists of the listed cells,
sources with real edges behind a source impedance, supplies, logic drives
through rppd, the IP's block instances and wire loads, and a paused
ngspice session that a bench steers window by window) is in
`lacetank/decks.py`.

The measurement code (`lacetank/measure.py`, `lacetank/locking.py`) and the model are product code
with their own tests in `tests/`.
