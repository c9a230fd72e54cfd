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
block. Its tracking gear runs inside the transistor loop through ngspice's
d_cosim with Icarus Verilog (`benches/cosim/`), and the whole logic has a
d_cosim wrapper of its own.

| block | file | supply | function |
|---|---|---|---|
| reference squarer | `refsq.sp` | vdd | 50 ohm termination, AC coupling, self-biased inverter, buffers |
| pulse generator | `pulsegen.sp` | vdd | window request, preset enable, residue and polarity clocks |
| charge-sharing cell | `share.sp` | vdd | window former and switch drivers, cap_cmim coupling and preset capacitors, sg13_lv switches |
| coil | `coil.sp` | | differential pi model, Q 10 at 5 GHz |
| oscillator | `vco.sp` | vcc | npn13G2 pair, 7-bit cap_cmim coarse bank, 63 MOS varactor fine units and the dither unit |
| residue comparator | `strongarm.sp` | vdd | static PMOS preamplifier, double-tail latch with reset tails, output latch |
| polarity comparator | `polarity.sp` | vdd | small static preamplifier on the taps, so their load does not follow the clock, and a latch |
| deserialiser | `deser.sp` | vdd | static flip-flops behind rppd input filters, divide-by-2 for clk_half, two lanes for residue and polarity |
| CML divider | `cmldiv4.sp` | vcc | two CML divide-by-2 stages |
| CMOS divider | `tspcdiv8.sp` | vdd | AC-coupled CML to CMOS converter, three static divide-by-2 stages with phase-aligned clocks |
| bias | `bias.sp` | vcc | delta-VBE reference with start-up, 100 uA outputs, vb and vt from followers of their own, low-power mode |
| output buffer | `cmlbuf.sp` | vcc | npn CML stage into 150 fF a side |

## Results

All figures are from schematic simulations of the blocks on the kit's
transistors, with estimated wire loads and the kit's junction areas. None is
from the model (not built yet) or from an extracted layout (nothing is drawn
yet). The block figures come from a `signoff run signoff/lacetank.toml` of
commit d7ee281, and a `.ci/run` of commit 947de15 on a clean clone gave the
same block figures. The loop figures come from the loop bench in that
`.ci/run`, which took 26.8 minutes of wall time on 8 cores and about 87 CPU
minutes in all. Every row of the specification that is not met or not built
yet stands in `signoff/pending`.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lowest frequency, GHz | 4.552 | 4.338 | 4.780 | at most 4.9 | tuning bench |
| highest frequency, GHz | 5.424 | 5.198 | 5.667 | at least 5.1 | tuning bench |
| smallest overlap of adjacent bands, band | 0.408 | 0.268 | 0.499 | at least 0.25 | tuning bench |
| fine unit, ppm (top to bottom of range) | 32.2 to 46.0 | 28.8 to 41.2 | 36.9 to 50.6 | plan: 30 to 55 | tuning bench |
| largest sg13_lv voltage in the oscillator, V | 1.243 | 1.174 | 1.311 | at most 1.32 | tuning bench |
| oscillator power (vcc), mW | 3.10 | 2.81 | 3.34 | plan: 15 | tuning bench |
| sharing window, ps | 51.4 | 68.3 | 36.9 | under 100 at ss | cell bench |
| beta, lowest to highest code | 0.166 to 0.204 | 0.131 to 0.157 | 0.182 to 0.224 | 0.12 to 0.40, plan 0.14 at ss | cell bench |
| Cshare/(Cshare+Cosc) less beta, smallest | 0.260 | 0.292 | 0.244 | at least 0 | cell bench |
| per-event kick as a sawtooth, dBc (not the tracked spur) | -51.5 | -50.1 | -56.3 | row at most -40, open | cell bench |
| largest sg13_lv voltage in the cell / pulse generator, V | 1.257 / 1.257 | 1.193 / 1.202 | 1.317 / 1.309 | at most 1.32 | cell bench |
| polarity read after the window centre, ps | 61.8 | 60.5 | 59.9 | 35 to 65 | cell bench |
| preset closed after the residue decision, ps | 868 | 1044 | 701 | at least 300 | cell bench |
| tank capacitance change between pclk phases, fF | 0.087 | 0.066 | 0.114 | at most 0.2 | cell bench |
| residue decision for 1 mV, ps | 318 | 455 | 232 | | comparator bench |
| residue / polarity offset at 3 sigma, mV | 2.26 / 19.2 | 2.97 / 24.2 | 2.06 / 16.1 | plan: 5 / margin 3 | comparator bench |
| polarity signal of a 30 ps late read over its offset | 5.55 | 3.37 | 7.00 | at least 3 | comparator bench |
| largest sg13_lv voltage in the comparators, V | 1.314 | 1.241 | 1.382 | at most 1.32 (missed at ff) | comparator bench |
| vb, V / recovery one period after a preset, mV | 0.350 / 0.31 | 0.349 / 0.39 | 0.350 / 0.30 | 1 mV | bias bench |
| vt against vb, mV | 0.26 | 0.43 | 0.19 | at most 2 | bias bench |
| bias current / power / low-power mode | 106 uA / 0.98 mW / 197 uW | 95 uA / 0.84 mW / 167 uW | 121 uA / 1.16 mW / 234 uW | plan: 1 mW, 0.3 mW in standby | bias bench |
| divider, exact fout/32 | yes | yes | yes | | divider bench |
| largest sg13_lv voltage in the dividers, V | 1.284 | 1.226 | 1.348 | at most 1.32 (missed at ff) | divider bench |
| CML divider power, mW | 5.53 | 4.23 | 6.90 | plan: 10 | divider bench |
| largest sg13_lv voltage in the deserialiser, V | 1.629 | 1.539 | 1.708 | at most 1.32 (missed) | deser bench |
| buffer swing, Vppd / 20-80% edge, ps | 1.022 / 32.4 | 0.988 / 34.3 | 1.014 / 34.5 | 0.8 / 40 | buffer bench |
| squarer duty at -6 / +6 dBm, % | 52.0 / 51.1 | 51.4 / 50.7 | 52.0 / 51.2 | 45 to 55 | refsq bench |
| largest sg13_lv voltage in the squarer, V | 1.281 | 1.268 | 1.309 | at most 1.32 | refsq bench |
| timing error at the start, before the first window, ps | 30.7 | 30.4 | no figure | 30 | loop bench |
| lock error over the last 16 of 36 cycles, ps | 0.88 | 1.65 | no figure | at most 2 | loop bench |
| cycles to stay within 2 ps | 13 | 15 | | | loop bench |
| held cycles with a count other than 32 | 0 | 0 | no figure | 0 | loop bench |
| windows whose polarity disagrees with the crossing | 0 | 0 | no figure | 0 | loop bench |
| largest vb change between windows, mV | 0.77 | 1.28 | | | loop bench |
| error at which the residue balances, ps | 1.91 | 1.90 | | static offset at most 3 | loop bench |
| window lag against the free-running tank, ppm | -257 | -117 | | | loop bench |
| loop bench CPU, s (main run) | 1571 (775) | 1234 (686) | | plan: 1500 | loop bench |

The loop bench measures the oscillator with all its loads at 50 steps a
cycle and picks the band whose middle holds 32 fref plus a guess of the
window's lag. Short runs of the whole IP with sharing on then measure the
drift a cycle with the code held: the first from 15 ps early, on the phase
map of the technique, and the later ones from the window, on a line through
their two-cycle moves, until the preset moves by less than a unit. The main
run starts 30 ps late and lasts 36 reference cycles, with the logic tracking
in d_cosim. Its log holds a table of every window: the error before and
during the window, the tank's period between windows, the applied code and
dither bit, vb, vt and the taps' level, pclk's delay, the residue and the two
decisions.

At tt and ss the loop settles and holds lock with the fine code from the
probes, and no held cycle slips. The residue balances 1.9 ps late, so over a
run much longer than the bench's the tracking would move the rest point there.
That offset belongs to the static offset rows, whose bench is not built yet.
The errors alternate by about 0.5 ps from one cycle to the next, a
disturbance at half the reference rate from the logic's clock domain, which
the probes' two-cycle fit steps around. At ff the whole IP's operating point
fails in the bias cell's npn devices, so there is no loop figure there
(listed). The window's lag came out near -270 ppm at tt, far from the
plan's 1000 to 1800 ppm, because sharing also pulls the taps' level toward
vb and the taps' level moves the tank (design failure log).

## Using it

The project needs ngspice 45 with XSPICE and the ivlng library for d_cosim,
Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT` (with its compiled OSDI
models), Python 3.11 with numpy and pytest (installed by `make`), and the
sign-off command `signoff`. Only the verdict SIGNOFF PASS on the last line of
`signoff run` is a sign-off. Today the verdict is SIGNOFF OPEN, and every open
row and part stands in `signoff/pending`.

    make loop     # the closed loop on transistors at tt, about 28 minutes of CPU
    make test     # the tests that CI runs, then nothing else

`make loop CORNER=ss` runs another corner. CI runs `.ci/run`, which calls
`make test` and then `signoff run signoff/lacetank.toml` over every bench at
tt, ss and ff.

## Benches

Each bench is a Python script under `benches/` that writes its own ngspice
decks, prints `name = number` lines and exits non-zero when a simulation
fails. They run by hand from the repository root (`python3 benches/NAME.py`,
corner from `LACETANK_CORNER`) and as command benches of `signoff`, which
supplies the corner's models and the cells' netlists.

| bench | cells | what it prints |
|---|---|---|
| tuning | coil, vco, with the real share, divider and buffer loads | band ends at codes 0, 64 and 127 at 200 steps a cycle, overlap of adjacent bands at 50 steps a cycle, fine unit, sg13_lv voltage |
| cell | pulsegen, share, both comparators, bias, vco, coil | window width, beta over coarse codes, preset timing against the residue decision, polarity read, tank load in both pclk phases, sg13_lv voltage |
| comparator | strongarm, polarity | residue decision on the real preset capacitors, polarity sampling instant, input load in both clock phases, offsets over 20 mismatch samples, sg13_lv voltage |
| deser | deser | word errors against a pattern, setup and hold margins |
| divider | cmldiv4, tspcdiv8 | division at 4.6, 5.0 and 5.45 GHz, power, sg13_lv voltage |
| bias | bias, with the real share cell on vb and vt | currents, vb and vt, recovery after a preset, start-up, wake-up |
| refsq, buffer | one block each | duty cycle and edges; swing and edges |
| loop | every block, logic in d_cosim | lock error over the last 16 reference cycles, slips, the window's lag, polarity against the crossing, vb between windows, CPU seconds |

The measurement code (`lacetank/measure.py`) is product code with its own
tests in `tests/`.
