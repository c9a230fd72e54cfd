# lace-tank

lace-tank is the sampling clock of a 5 GS/s RF-sampling ADC in IHP SG13G2. A
cross-coupled npn13G2 LC oscillator runs at 32 times a 153.125 to 159.375 MHz
reference, so the output lies between 4.9 and 5.1 GHz. On every rising
reference edge a preset capacitor is connected to the tank for a window of
about 25 ps around the expected zero crossing. The charge that moves pulls
the crossing toward the window centre, so every event removes a fraction beta
of the timing error. The charge left on the preset capacitor has the sign of
the frequency error. A StrongARM comparator reads it, and a bang-bang tracking
loop in the logic moves the oscillator's fine bank until the residue averages
to zero. A CML buffer drives the ADC sampler from the tank.

The technique is described in A Charge-Sharing Locking Technique With a
General Phase Noise Theory of Injection Locking (Y. Hu et al., IEEE Journal
of Solid-State Circuits, 2022), Sections II to IV.

## Block diagram

```
 ref (50 ohm) --> refsq --+--> pulsegen --win, pre--> share <==taps==> tank --> cmlbuf --> ADC sampler
                          |        |                   |                |
                          |        +--rclk, pclk--> strongarm x2        +--> cmldiv4 --> tspcdiv8 --> div
                          |                          | res, pol              (fout/4)     (fout/32)
                          +--> deser (clk_half, two decisions a cycle) <-+
                                     |
                                   logic (tracking loop) --> fine[62:0], dither --> vco
               bias (delta-VBE, start-up) --> currents and the preset level vb
```

Every analog block is one hand-written ngspice subcircuit under `spice/`, with
the reason for each size beside the device. `spice/lacetank.sp` is the top
level with estimated wire loads on every net between blocks. Ports and the
timing within a reference period are in `doc/blocks.rst`. The tracking loop is
SystemVerilog under `rtl/`, and it runs inside the transistor loop through
ngspice's d_cosim with Icarus Verilog (`benches/cosim/`).

| block | file | supply | function |
|---|---|---|---|
| reference squarer | `refsq.sp` | vdd | 50 ohm termination, AC coupling, self-biased inverter, buffers |
| pulse generator | `pulsegen.sp` | vdd | window request, preset enable, residue and polarity clocks |
| charge-sharing cell | `share.sp` | vdd | window former and switch drivers, cap_cmim coupling and preset capacitors, sg13_lv switches |
| coil | `coil.sp` | | differential pi model, Q 10 at 5 GHz |
| oscillator | `vco.sp` | vcc | npn13G2 pair, 7-bit cap_cmim coarse bank, 63 MOS varactor fine units and the dither unit |
| comparator | `strongarm.sp` | vdd | PMOS-input StrongARM with set-reset latch, used for residue and polarity |
| deserialiser | `deser.sp` | vdd | divide-by-2 for clk_half, two lanes for residue and polarity |
| CML divider | `cmldiv4.sp` | vcc | two CML divide-by-2 stages |
| CMOS divider | `tspcdiv8.sp` | vdd | AC-coupled CML to CMOS converter, three dynamic divide-by-2 stages |
| bias | `bias.sp` | vcc | delta-VBE reference with start-up, 100 uA outputs, vb, low-power mode |
| output buffer | `cmlbuf.sp` | vcc | npn CML stage into 150 fF a side |

## Results

All figures are from schematic simulations of the blocks on the kit's
transistors, with estimated wire loads and the kit's junction areas. None is
from the model (not built yet) or from an extracted layout (nothing is drawn
yet). The block figures come from `signoff sim signoff/lacetank.toml BENCH
--corner C` runs of the benches below, and the loop figures from the loop
bench in a run of `.ci/run` on a clean clone of commit c05a5b5, which took 44
minutes of wall time on 8 cores. Every row of the specification that is
not met or not built yet stands in `signoff/pending`.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lowest frequency, GHz | 4.535 | 4.339 | 4.739 | at most 4.9 | tuning bench |
| highest frequency, GHz | 5.420 | 5.220 | 5.619 | at least 5.1 | tuning bench |
| smallest overlap of adjacent bands, band | 0.259 | 0.192 | 0.326 | at least 0.25 (missed at ss) | tuning bench |
| fine unit, ppm (top to bottom of range) | 30.7 to 42.7 | | | plan: 30 to 55 | tuning bench |
| largest sg13_lv voltage in the oscillator, V | 1.245 | 1.176 | 1.313 | at most 1.32 | tuning bench |
| oscillator power (vcc), mW | 3.1 | | | plan: 15 | tuning bench |
| sharing window, ps | 51.6 | 68.3 | 37.1 | under 100 at ss | cell bench |
| beta, lowest to highest code | 0.171 to 0.215 | 0.134 to 0.168 | 0.189 to 0.236 | 0.12 to 0.40 | cell bench |
| Cshare/(Cshare+Cosc) less beta, smallest | 0.274 | 0.309 | 0.256 | at least 0 | cell bench |
| per-event kick as a sawtooth, dBc (not the tracked spur) | -45.2 | -47.3 | -53.8 | row at most -40, open | cell bench |
| largest sg13_lv voltage in the cell, V | 1.257 | 1.193 | 1.317 | at most 1.32 | cell bench |
| lock error over the last 16 cycles, ps | 46.6 (not locked) | 46.5 (not locked) | no run | at most 2 | loop bench in CI |
| cycles with a count other than 32 | 2 | 2 | no run | 0 | loop bench in CI |
| loop bench CPU, s (main run) | 2295 (1682) | 2329 (1673) | | aim 1800 | loop bench in CI |
| divider, exact fout/32 | yes | yes | yes | | divider bench |
| largest sg13_lv voltage in the dividers, V | 1.284 | 1.226 | 1.348 | at most 1.32 (missed at ff) | divider bench |
| CML divider power, mW | 5.53 | | | plan: 10 | divider bench |
| buffer swing, Vppd / 20-80% edge, ps | 1.022 / 32.4 | 0.988 / 34.3 | 1.014 / 34.5 | 0.8 / 40 | buffer bench |
| squarer duty at -6 / +6 dBm, % | 52.0 / 51.1 | 51.4 / 50.7 | 52.0 / 51.2 | 45 to 55 | refsq bench |
| bias current / vb / low-power mode | 99.4 uA / 0.351 V / 75.6 uW | | | plan: 0.3 mW in standby | bias bench |
| comparator decision for 1 mV, ps | 571 | | | plan: 300 at ss | comparator bench |

The loop bench runs end to end on transistors with the logic in d_cosim,
but the loop does not hold lock yet. While sharing is off the preset
capacitors float at 0.673 V, and the first preset lifts vb from 0.351 V to
0.494 V, which moves the taps and speeds the tank by about 3400 ppm over the
first cycles. The drift probe then sets the fine preset to the end of the
range, and the tank slips. At ff the operating point of the whole IP does not
converge, so there is no run there. The design failure log gives the detail.

The largest sg13_lv voltage is also printed by the blocks on vdd: 1.281 V in
the squarer, 1.364 V in the comparator and 1.629 V in the deserialiser at tt.
The last two exceed the 1.32 V rating through charge injection and
bootstrapped dynamic nodes, and stand in `signoff/pending` as open items. The
bias and the buffer hold no sg13_lv device.

## Using it

The project needs ngspice 45 with XSPICE and the ivlng library for d_cosim,
Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT` (with its compiled OSDI
models), Python 3.11 with numpy and pytest (installed by `make`), and the
sign-off command `signoff`. Only the verdict SIGNOFF PASS on the last line of
`signoff run` is a sign-off. Today the verdict is SIGNOFF OPEN, and every open
row and part stands in `signoff/pending`.

    make loop     # the closed loop on transistors at tt, about 40 minutes of CPU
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
| cell | pulsegen, share, vco, coil | window width, beta over coarse codes, residue gain, sg13_lv voltage |
| comparator | strongarm | decision time, offset, kickback |
| deser | deser | word errors against a pattern, setup and hold margins |
| divider | cmldiv4, tspcdiv8 | division at 4.6, 5.0 and 5.45 GHz, power, sg13_lv voltage |
| bias, refsq, buffer | one block each | currents, vb, start-up; duty cycle and edges; swing and edges |
| loop | every block, logic in d_cosim | lock error over the last 16 reference cycles, slips, drift of the window, CPU seconds |

The measurement code (`lacetank/measure.py`) is product code with its own
tests in `tests/`.
