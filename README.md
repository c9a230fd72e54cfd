# lace-tank

lace-tank is the sampling clock of a 5 GS/s RF-sampling ADC in IHP SG13G2. A
cross-coupled npn13G2 LC oscillator runs at 32 times a 153.125 to 159.375 MHz
reference, so the output lies between 4.9 and 5.1 GHz. On every rising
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

## Results

Every figure below is from a simulation of the schematic on the kit's
transistors, with estimated wire loads and the kit's junction areas, except
the rows marked model, which come from the model under `model/` with
parameters that its bench measures on the schematic at that corner. Nothing
is drawn yet, so no figure comes from an extracted layout. Every figure
comes from `.ci/run` on a clean clone of commit 7232613 (SIGNOFF OPEN, exit
0). Every row of the specification that is not met or not built yet stands
in `signoff/pending`.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lowest frequency, GHz | 4.639 | 4.415 | 4.875 | at most 4.9 | tuning bench |
| highest frequency, GHz | 5.433 | 5.197 | 5.685 | at least 5.1 | tuning bench |
| smallest overlap of adjacent bands, every pair, band | 0.519 | 0.426 | 0.576 | at least 0.25 | tuning bench |
| coarse step under 3/4 of the fine range less 250 ppm, margin, ppm | 375 | 112 | 688 | at least 0 | tuning bench |
| fine unit, ppm | 36.8 to 49.7 | 31.9 to 44.1 | 43.0 to 55.2 | plan: 30 to 55 | tuning bench |
| tail collector-emitter voltage, V | 0.536 | 0.489 | 0.604 | at least 0.35 | tuning bench |
| tail current, mA (against 2 mA) | 2.078 (3.9%) | 1.760 (12.0%) | 2.406 (20.3%) | 10%, missed at ss and ff | tuning bench |
| oscillator drift over 10 C, ppm | -22 | -458 | +302 | at most 250, missed at ss and ff | tuning bench |
| largest sg13_lv voltage in the oscillator, V | 1.244 | 1.174 | 1.316 | at most 1.32 | tuning bench |
| oscillator power (vcc), mW | 3.30 | 2.68 | 4.02 | plan: 15 | tuning bench |
| sharing window, ps | 50.6 | 67.0 | 37.6 | under 100 at ss | cell bench |
| beta, lowest to highest code | 0.163 to 0.188 | 0.126 to 0.147 | 0.182 to 0.216 | 0.12 to 0.40, plan 0.14 at ss (missed) | cell bench |
| Cshare/(Cshare+Cosc) less beta, smallest | 0.271 | 0.301 | 0.253 | at least 0 | cell bench |
| reference spur once tracked, dBc | -54.4 | -53.3 | -63.5 | at most -40 | cell bench |
| polarity read after the window centre, ps | 50.7 | 45.1 | 49.0 | 35 to 65 | cell bench |
| preset closed after the residue decision, ps | 830 | 1007 | 665 | at least 300 | cell bench |
| tank capacitance change between pclk phases, fF | 0.088 | 0.067 | 0.115 | at most 0.2 | cell bench |
| tank frequency against the level of vb and vt, ppm/mV | 7.9 | 7.2 | 9.4 | at most 24 | cell bench |
| largest sg13_lv voltage in the cell / pulse generator, V | 1.256 / 1.257 | 1.195 / 1.202 | 1.318 / 1.309 | at most 1.32 | cell bench |
| residue decision for 1 mV, ps | 364 | 505 | 276 | | comparator bench |
| residue / polarity offset at 3 sigma, mV | 3.06 / 19.0 | 4.03 / 24.2 | 2.60 / 15.3 | plan: 5 / margin 3 | comparator bench |
| polarity signal of a 30 ps late read over its offset | 5.59 | 3.36 | 7.35 | at least 3 | comparator bench |
| comparators disabled, nW | 6.9 | 32.9 | 3.7 | at most 1000 | comparator bench |
| largest sg13_lv voltage in the comparators, V | 1.264 | 1.204 | 1.321 | at most 1.32, missed at ff | comparator bench |
| static offset, nominal devices, ps | 1.81 | 1.24 | 2.16 | at most 3 | offset bench |
| static offset, worst of 20 mismatch samples at tt, ps | 2.86 | | | at most 3 | offset bench |
| vb, V / recovery one period after a preset, mV | 0.350 / 0.36 | 0.349 / 0.34 | 0.350 / 0.32 | 1 mV | bias bench |
| vt against vb, mV | 0.25 | 0.42 | 0.19 | at most 2 | bias bench |
| bias current / power / low-power mode | 106 uA / 1.02 mW / 237 uW | 95 uA / 0.87 mW / 203 uW | 121 uA / 1.20 mW / 279 uW | plan: 1 mW, 0.3 mW in standby | bias bench |
| vb / vt back within 1 mV after low power, ns | 11.9 / 13.9 | 15.2 / 19.2 | 9.2 / 11.2 | at most 32 | bias bench |
| divider, exact fout/32, and highest input, GHz | yes, 10 | yes, 6 | yes, 10 | 6 | divider bench |
| largest sg13_lv voltage in the dividers, V | 1.272 | 1.214 | 1.320 | at most 1.32 | divider bench |
| largest sg13_lv voltage in the deserialiser, V | 1.274 | 1.208 | 1.318 | at most 1.32 | deser bench |
| deserialiser nodes off the rails with the clock stopped | 0 | 0 | 0 | 0 | deser bench |
| buffer swing, Vppd / 20-80% edge, ps | 1.022 / 32.4 | 0.988 / 34.3 | 1.014 / 34.5 | 0.8 / 40 | buffer bench |
| squarer duty, worst cycle at -6 / +6 dBm, % | 52.0 / 51.1 | 51.5 / 50.8 | 52.0 / 51.2 | 45 to 55 | refsq bench |
| largest sg13_lv voltage in the squarer, V | 1.296 | 1.283 | 1.311 | at most 1.32 | refsq bench |
| power in tracking, mW | 18.98 | 13.94 | 25.71 | at most 90 at tt | power bench |
| power in standby, uW | 259 | 216 | 320 | plan 500, stretch 1000 | power bench |
| restart from standby to a settled window, ns | 39.2 | 46.0 | 32.5 | at most 64 (10 cycles) | power bench |
| random jitter, 10 kHz to 100 MHz, fs (model) | 287.9 | 287.4 | 302.1 | at most 1000, stretch 700 | model bench |
| dither and limit cycle, printed apart, fs (model) | 147.2 | 181.8 | 191.1 | | model bench |
| wake-up of squarer, bias and oscillator, ns | 19.4 | 24.1 | 15.2 | | model bench |
| relock from standby after 10 C, slowest of the sweep, ns (model) | 874 | 1625 | 822 | at most 1000, missed at ss | model bench |
| 30 ps step to within 2 ps, fitted oscillator and dividers, reference cycles | 11 | 15 | 11 | at most 30 | settle bench |
| timing error at the start, before the first window, ps | 29.9 | 30.0 | 29.8 | 30 | loop bench |
| lock error over the last 16 cycles, ps | 0.81 | 0.63 | 0.50 | at most 2 | loop bench |
| cycles to stay within 2 ps | 11 | 14 | 9 | | loop bench |
| held cycles with a count other than 32 | 0 | 0 | 0 | 0 | loop bench |
| windows whose polarity disagrees with the crossing | 0 | 0 | 0 | 0 | loop bench |
| largest vb change between windows, mV | 1.14 | 1.54 | 0.69 | | loop bench |
| error at which the residue balances, ps | 1.31 | 1.31 | 1.46 | | loop bench |
| window lag against the free-running tank, ppm | -331 | -123 | -156 | | loop bench |
| decay time constant of the step, transistors / model, reference cycles | 3.88 / 3.83 | 5.34 / 4.87 | 3.26 / 3.35 | | loop bench |
| model against transistors on that decay, % | 1.3 | 9.7 | 2.9 | at most 20 | loop bench |

![Phase noise by source at ff](doc/plots/phase_noise_ff.png)

The plot of phase noise by source is drawn by `model/plot_noise.py` (`make
noise_plot CORNER=ff MODEL_LOG=...`, with matplotlib from
`requirements-plots.txt`) from the figures that the model bench printed at
ff, the corner with the most jitter, in the run above. It is an estimate of
the model, since ngspice's devices are silent in transient.

That run took 1995 s of wall time on 8 cores, against the 30 minute aim,
and its benches printed 237 CPU minutes, against the plan's 200.

| bench | CPU s at tt / ss / ff in that run | plan a corner |
|---|---|---|
| tuning | 241 / 258 / 304 | 240 |
| cell | 381 / 394 / 396 | 300 |
| comparator | 276 / 279 / 254 | 180 |
| deser, divider, bias, buffer, refsq | 349 / 359 / 397 | 360 |
| offset, nominal | 36 / 41 / 41 | 36 |
| offset, 20 mismatch samples at tt | 972 in all | 720 |
| settle (main run) | 789 (566) / 758 (540) / 879 (629) | 180 |
| model | 300 / 410 / 442 | 240 |
| power | 549 / 546 / 617 | 300 |
| loop (main run) | 1145 (904) / 1299 (1049) / 1437 (1126) | 1500 |
| logic, technique | 101, 2 | 120, 60 |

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
own rest point from a five-window probe, and steps 30 ps from it. It runs
ss on the falling crossing, where the residue's sign and the polarity read
are reversed, and the other corners on the rising one. The power bench runs
the whole IP on transistors from standby through the exit, tracking and the
standby entry, and prints the power of each state, the restart time and
the largest sg13_lv voltage of every block.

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
    make loop         # the closed loop on transistors at tt, about 25 minutes of CPU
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
| tuning | coil, vco and bias, with the real share, polarity, divider and buffer loads | band edges of 15 coarse codes and a bit-weight fit for every code, overlap and coarse margin over every adjacent pair, range ends at 200 steps a cycle, fine unit, tail voltage and current, drift over 10 C, the taps' extremes and the swing at codes 0 and 64, sg13_lv voltage |
| cell | pulsegen, share, both comparators, bias, vco, coil, with the real CML divider and buffer | window width, beta and the rest point at the lowest and highest codes, tracked spur, preset timing against the residue decision, polarity read measured on the oscillator's taps, windows at the taps' extremes at code 0, tank load in both pclk phases and at two levels of vb and vt, sg13_lv voltage |
| comparator | strongarm, polarity, on the pulse generator, the cell, the bias and the oscillator's own taps | residue decision on the real preset capacitors, polarity sampling instant, tap swing and margin, input load in both clock phases, offsets over 20 mismatch samples, sg13_lv voltage |
| deser | deser | word errors against a pattern, setup and hold margins, nodes off the rails with the clock stopped, sg13_lv voltage |
| divider | cmldiv4, tspcdiv8, bias | division from 4.6 to 10 GHz, power, sg13_lv voltage |
| bias | bias, with the real share cell on vb and vt | currents, vb and vt, recovery after a preset, start-up, wake-up |
| refsq, buffer | one block each, the buffer on the bias cell | worst duty cycle and edges; swing and edges |
| offset | as the cell bench | the rest point on both crossings at the lowest and highest beta codes, from one run a code and crossing whose windows ramp the error through the flip, with the comparator's flip and the held-code term |
| power | every block, tracking loop in d_cosim | power in tracking and in standby, restart from standby to a settled window, sg13_lv voltage of every block |
| settle | oscillator and dividers fitted at the corner, every other block on transistors, tracking loop in d_cosim | cycles for a 30 ps step to settle within 2 ps of its own rest point, the rest point, the fitted parameters |
| loop | every block, the whole logic in d_cosim, then the timestamp model | lock error over the last 16 reference cycles against the rest point and the window centre, the rest point, slips, the window's lag, polarity against the crossing, vb between windows, sg13_lv voltage of every block, decay of the step on transistors and in the model, CPU seconds |
| model | blocks of the cell and the oscillator, squarer, then the model and the logic in cocotb | beta, lag, rest point, polarity read, unit, drift, impulse sensitivity and noise, jitter by source, wake-up, each input of the relock plant, relock |
| technique | none | the technique's numerical check |
| logic | none | cocotb cases around the locking map, Icarus reset test |

Deck text that several benches share (netlists of the listed cells,
sources with real edges behind a source impedance, supplies, logic drives
through rppd, the IP's block instances and wire loads) is in
`lacetank/decks.py`.

The measurement code (`lacetank/measure.py`, `lacetank/locking.py`) and the model are product code
with their own tests in `tests/`.
