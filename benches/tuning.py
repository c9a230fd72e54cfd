import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lacetank import decks, measure, spice  # noqa: E402

CELLS = ["coil", "vco", "share", "polarity", "cmldiv4", "cmlbuf", "bias"]
FINE_UNITS = 63
CODES = 128
BITS = 7

# Each relative run measures fine code 0, then all 63 fine units. The first
# window opens once the start-up drift has fallen to about 20 ppm over a
# window. The fine step overshoots by about 350 ppm and settles with a time
# constant of 0.4 ns, so the second window opens 1.5 ns after it.
FINE_0 = (1.6e-9, 2.3e-9)
STEP = 2.3e-9
SETTLE = 1.5e-9
LENGTH = 0.7e-9
EDGE = 30e-12

# Relative runs at 50 steps a cycle, each from its own operating point.
# A coarse step inside a run takes 5 to 30 ns to settle, because the plates
# recharge through their 20 to 40 kohm holds, so the codes are not stepped
# within one transient. The bank is a sum of independent branches, so the
# tank's inverse squared frequency is fitted as a sum of bit weights over
# these codes, and the fit gives every code. The codes hold every bit alone
# and five adjacent pairs, among them the carries into bits 1, 4 and 6 and
# the pair at the bottom of the range, where the coarse margin is smallest,
# and the fit's residual is judged on all of them.
RELATIVE = (0, 1, 2, 4, 8, 16, 32, 64, 15, 63, 126, 127)
RESIDUAL_LIMIT_PPM = 50.0

# Absolute frequencies from 200 steps a cycle at a fixed code and fine state:
# the top of the range, the bottom with the dither unit on, and the middle,
# which the loop's presets start from. The top and the middle also give the
# swing a side at codes 0 and 64.
ABSOLUTE = {"highest": (0, 0, False), "lowest": (127, FINE_UNITS, True), "middle": (64, 32, False)}

# The absolute window opens 1.3 ns in. The start-up transient has fallen to
# about 30 ppm there, and to 100 ppm at the bottom of the range at ff, which
# is near the 82 ppm that trap leaves at 200 steps a cycle.
ABSOLUTE_WINDOW = (1.3e-9, 2.0e-9)

# The taps swing most at coarse code 0, so their extremes are taken over
# every window at that code.
TAP_CODE = 0

# Drift taken 10 C toward the nearer end of the temperature range, at code
# 64 and fine code 0, against the first window of that code's relative run.
# A frequency difference needs only 50 steps a cycle, and the run repeats
# that deck up to its first window.
DRIFT_SPAN = 10.0
HOT_LIMIT = 105.0
DRIFT_CODE = 64

# Parts held at the corner's temperature in the drift split, by their
# instance temperature offsets.
SPLIT_PARTS = {
    "coil": ("@r.xcoil.rp[dtemp]", "@r.xcoil.rn[dtemp]"),
    "pair": ("@q.xvco.xq1.qnpn13g2[dtemp]", "@q.xvco.xq2.qnpn13g2[dtemp]"),
}

# The fine range must hold 3/4 of a coarse step less a 10 C drift.
DRIFT_PPM = 250.0
USABLE_RANGE = 0.75

# The tail carries 20 times the ib that it receives, 2 mA from the bias
# cell's 100 uA.
MIRROR = 20
TAIL_INTENT = 2e-3

# Half the differential .ic (V). It puts a DC current in the coil, from which
# the tank rings up to within 3% of its final amplitude at every code in one
# cycle. The values were found at each corner, and others take the typical one.
START_OFFSET = {"tt": 0.0137, "ss": 0.0156, "ff": 0.0112}

# Self-heating (K) of the pair and of the tail while the tank oscillates, at
# the top and the bottom of the range. Starting the thermal nodes there saves
# a settling of 7 ns that moves the frequency by about 100 ppm/K.
PAIR_HEATING = (1.75, 2.2)
TAIL_HEATING = (0.87, 0.79)

PORTS = ("tank_p tank_n " + " ".join(f"c{k}" for k in range(BITS)) + " "
         + " ".join(f"f{k}" for k in range(FINE_UNITS)) + " fd en ib vcc vdd 0")
DUT = f"xvco {PORTS} vco\n"
TAIL_SAVES = ("v(xvco.emitter) @q.xvco.xq4.qnpn13g2[ic] @q.xvco.xq4.qnpn13g2[ib] "
              "@q.xvco.xq3.qnpn13g2[ic] @q.xvco.xq3.qnpn13g2[ib]")
TAIL = "i(@q.xvco.xq4.qnpn13g2[ic])"
REFERENCE = ("i(@q.xvco.xq4.qnpn13g2[ib])", "i(@q.xvco.xq3.qnpn13g2[ic])", "i(@q.xvco.xq3.qnpn13g2[ib])")


def netlist_text():
    return decks.netlist_text(CELLS)


def step_source(times):
    """A logic level that toggles at the given times, starting low."""
    if not times:
        return "dc 0"
    levels = ["{vdd}" if k % 2 == 0 else 0 for k in range(len(times))]
    return decks.pwl(decks.steps(0, list(zip(times, levels)), EDGE))


def tuning_deck(code, units, dither, fine_steps, stop, step, saves, extra=""):
    """Oscillator at one coarse code with its real loads, the fine code stepped as given."""
    deck = spice.Deck(f"lace-tank oscillator at coarse code {code}", cells=CELLS)
    coarse = "\n".join(f"vc{k} c{k}_drive 0 {{{'vdd' if code >> k & 1 else 0}}}\n"
                       f"rc{k} c{k}_drive c{k} 250" for k in range(BITS))
    held = "\n".join(f"rf{k} {'fine_high' if k < units else 'fine_low'} f{k} 1k"
                     for k in range(FINE_UNITS))
    stepped = "\n".join(f"rf{k} fine_drive f{k} 1k" for k in range(FINE_UNITS))
    fine = stepped if fine_steps else held
    vcc = spice.param("vcc")
    offset = START_OFFSET.get(spice.corner(), START_OFFSET["tt"])
    share = code / (CODES - 1)
    pair = PAIR_HEATING[0] + share * (PAIR_HEATING[1] - PAIR_HEATING[0])
    tail = TAIL_HEATING[0] + share * (TAIL_HEATING[1] - TAIL_HEATING[0])
    deck.add(f"""
* oscillator supply, which carries the oscillator alone
{decks.supply("vcc")}
{decks.supply("vdd")}

* control bits from logic outputs, 250 ohm for the wide coarse switch gates
* and 1 kohm elsewhere
ven en_drive 0 {{vdd}}
ren en_drive en 1k
{coarse}
vfine fine_drive 0 {step_source(fine_steps)}
vfine_high fine_high 0 {{vdd}}
vfine_low fine_low 0 0
{fine}
vdither fd_drive 0 {{{'vdd' if dither else 0}}}
rfd fd_drive fd 1k

xcoil tank_p tank_n vcc coil
{DUT}
* bias cell, which feeds ib, and the real loads: charge-sharing cell with its
* switches off and the polarity comparator on its taps, CML divider and
* buffer, on a supply of their own
{decks.supply("loads", "vcc")}
{decks.bias_cell("loads", ib_vco="ib")}
vwin win 0 0
vpre pre 0 {{vdd}}
xshare tank_p tank_n win pre vb vt res_p res_n tap_p tap_n vdd 0 share
vpclk pclk 0 0
xpolarity tap_p tap_n pclk vdd pol polb vdd 0 polarity
xwtp tap_p 0 cparasitic c=5f
xwtn tap_n 0 cparasitic c=5f
xdiv4 tank_p tank_n en ib_div d4_p d4_n loads 0 cmldiv4
xd4p d4_p 0 cap_cmim w=5u l=5u
xd4n d4_n 0 cap_cmim w=5u l=5u
xbuf tank_p tank_n en ib_buf clk_p clk_n loads 0 cmlbuf
cbufp clk_p 0 150f
cbufn clk_n 0 150f

* estimated wire loads
xwp tank_p 0 cparasitic c=20f
xwn tank_n 0 cparasitic c=20f

{extra}
.ic v(tank_p)={vcc + offset:.4f} v(tank_n)={vcc - offset:.4f}
.ic v(xvco.xq1.t)={pair:.3f} v(xvco.xq2.t)={pair:.3f} v(xvco.xq4.t)={tail:.3f}
.options method=trap
.save v(tank_p) v(tank_n) v(tap_p) v(tap_n) i(vvcc) i(vvdd) {TAIL_SAVES}
{saves}
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
""")
    return deck


def window(raw, bounds):
    """Frequency, amplitude, supply currents and tail figures over one window."""
    t = raw["time"]
    difference = raw["v(tank_p)"] - raw["v(tank_n)"]
    rises = measure.crossings(t, difference, 0.0, "rising")
    rises = rises[(rises >= bounds[0]) & (rises <= bounds[1])]
    if len(rises) < 3:
        raise measure.MeasureError(
            f"only {len(rises)} rising crossings from {bounds[0] * 1e9:.2f} to {bounds[1] * 1e9:.2f} ns")
    keep = (t >= rises[0]) & (t <= rises[-1])
    span = t[keep][-1] - t[keep][0]
    tank = raw["v(tank_p)"][keep]

    def mean(name):
        return np.trapezoid(raw[name][keep], t[keep]) / span

    taps = np.concatenate([raw["v(tap_p)"][keep], raw["v(tap_n)"][keep]])

    return dict(
        frequency=(len(rises) - 1) / (rises[-1] - rises[0]),
        amplitude=(tank.max() - tank.min()) / 2,
        tap_low=float(taps.min()),
        tap_high=float(taps.max()),
        icc=-mean("i(vvcc)"),
        idd=-mean("i(vvdd)"),
        tail_vce=float(raw["v(xvco.emitter)"][keep].min()),
        tail_current=mean(TAIL),
        ib=sum(mean(name) for name in REFERENCE),
    )


def drift_temperature(temperature):
    """The temperature 10 C away, upward unless that leaves the range."""
    return temperature + DRIFT_SPAN if temperature + DRIFT_SPAN <= HOT_LIMIT else temperature - DRIFT_SPAN


# bit-weight fit of the coarse bank

def code_bits(codes):
    codes = np.asarray(codes)
    return (codes[:, None] >> np.arange(BITS)) & 1


def bank_fit(codes, frequencies):
    """Inverse squared frequency as a sum of bit weights, fitted over the measured codes.

    A term in the square of the bank's sum takes up the amplitude, which falls
    as capacitance is added and moves the tank's nonlinear capacitance with it.
    Returns the frequency at every code and the largest misfit (ppm) at the
    measured ones. Every bit must be both set and clear somewhere in the set,
    with more codes than unknowns, so that the misfit says something.
    """
    codes = np.asarray(codes)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.ndim != 1 or codes.shape != frequencies.shape:
        raise measure.MeasureError("codes and frequencies must be two lists of equal length")
    if len(set(codes.tolist())) != len(codes):
        raise measure.MeasureError("a code is measured twice")
    if np.any((codes < 0) | (codes >= CODES)):
        raise measure.MeasureError(f"codes must lie from 0 to {CODES - 1}")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise measure.MeasureError("frequencies must be positive and finite")
    bits = code_bits(codes)
    if np.any(bits.min(axis=0) == bits.max(axis=0)):
        raise measure.MeasureError("every bit must be both set and clear among the codes")
    if len(codes) <= BITS + 2:
        raise measure.MeasureError(f"{len(codes)} codes leave no check on {BITS + 2} unknowns")

    # linear weights first, then again with the square of their sum
    scale = frequencies[0]
    inverse = (scale / frequencies) ** 2
    every_bits = code_bits(np.arange(CODES))
    linear = np.linalg.lstsq(np.hstack([np.ones((len(codes), 1)), bits]), inverse, rcond=None)[0]
    bank = every_bits @ linear[1:]
    design = np.hstack([np.ones((CODES, 1)), every_bits, bank[:, None] ** 2])
    weights = np.linalg.lstsq(design[codes], inverse, rcond=None)[0]
    every = design @ weights
    if np.any(every <= 0):
        raise measure.MeasureError("the fit gives a negative capacitance at some code")
    fitted = scale / np.sqrt(every)
    misfit = np.max(np.abs(fitted[codes] / frequencies - 1)) * 1e6
    return fitted, misfit


def band_figures(top, bottom):
    """Overlap, fine range, coarse margin and unit of every band.

    top and bottom are each code's frequency at fine code 0 and 63, with
    frequency falling as the code rises. The overlap of a pair is taken over
    the wider of its two bands. The coarse margin of a pair is 3/4 of the
    narrower fine range, less the drift, less the coarse step (ppm).
    """
    top = np.asarray(top, dtype=float)
    bottom = np.asarray(bottom, dtype=float)
    if top.ndim != 1 or top.shape != bottom.shape or len(top) < 2:
        raise measure.MeasureError("two equal lists of at least two band edges are needed")
    if not (np.all(np.isfinite(top)) and np.all(np.isfinite(bottom))):
        raise measure.MeasureError("band edges hold NaN or infinite values")
    if np.any(bottom >= top):
        raise measure.MeasureError("a band's fine units do not lower its frequency")
    if np.any(np.diff(top) >= 0):
        raise measure.MeasureError("the coarse code does not lower the frequency at every step")
    width = top - bottom
    overlap = (top[1:] - bottom[:-1]) / np.maximum(width[:-1], width[1:])
    fine_range = (top / bottom - 1) * 1e6
    step = (top[:-1] / top[1:] - 1) * 1e6
    margin = USABLE_RANGE * np.minimum(fine_range[:-1], fine_range[1:]) - DRIFT_PPM - step
    return dict(overlap=overlap, fine_range=fine_range, step=step, margin=margin,
                unit=fine_range / FINE_UNITS)


def farthest(values, intent):
    """The value farthest from its intent, in either direction."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite values to judge")
    return float(values[np.argmax(np.abs(values / intent - 1))])


class Runs:
    """Runs of the tuning deck with their CPU, device voltages and windows."""

    def __init__(self):
        self.started = time.process_time()
        self.folder = spice.run_dir("tuning")
        self.devices = measure.lv_devices(netlist_text() + DUT, ["xvco"])
        self.saves = measure.save_lines(self.devices)
        self.cpu = 0.0
        self.lv_worst = (0.0, None, None)
        self.windows = []
        self.codes = []

    def simulate(self, name, code, units, dither, fine_steps, spans, steps_per_cycle, extra="",
                 corner_figures=True):
        stop = max(bounds[1] for bounds in spans.values())
        deck = tuning_deck(code, units, dither, fine_steps, stop, 1 / (steps_per_cycle * 5e9), self.saves,
                           extra=extra)
        raw = spice.run(deck, name, folder=self.folder)
        self.cpu += raw.cpu_seconds
        worst = measure.lv_max(raw, self.devices)
        self.lv_worst = max(self.lv_worst, worst, key=lambda item: item[0])
        result = {key: window(raw, bounds) for key, bounds in spans.items()}
        if corner_figures:
            self.windows.extend(result.values())
            self.codes.extend([code] * len(result))
        log(f"{name}: " + ", ".join(f"{key} {item['frequency'] / 1e9:.5f} GHz"
                                    for key, item in result.items())
            + f", tail {min(item['tail_vce'] for item in result.values()):.3f} V, "
            f"swing {max(item['amplitude'] for item in result.values()):.4f} V, "
            f"lv {worst[0]:.4f} V at {worst[1]}, {raw.cpu_seconds:.1f} s")
        return result

    def cpu_seconds(self):
        return self.cpu + time.process_time() - self.started


def log(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def held_lines(parts, offset):
    """Instance temperature offsets that hold the named parts at the corner's temperature."""
    lines = [f"alter {name} = {offset:g}" for part in parts for name in SPLIT_PARTS[part]]
    return ".control\n" + "\n".join(lines) + "\n.endc" if lines else ""


def drift_run(runs, other, parts=()):
    """Code 64 at fine code 0 at the temperature other, with parts held at the corner's own."""
    temperature = spice.temperature()
    name = f"c{DRIFT_CODE}_50_at_{other:g}c" + "".join(f"_{part}_held" for part in parts)
    extra = f".temp {other:g}\n" + held_lines(parts, temperature - other)
    return runs.simulate(name, DRIFT_CODE, 0, False, [STEP], {"fine0": FINE_0}, 50, extra=extra,
                         corner_figures=False)["fine0"]


def tap_extremes(windows, codes):
    """Lowest and highest tap voltage over the windows at TAP_CODE."""
    chosen = [item for item, code in zip(windows, codes) if code == TAP_CODE]
    if not chosen:
        raise measure.MeasureError(f"no window at coarse code {TAP_CODE}")
    return min(item["tap_low"] for item in chosen), max(item["tap_high"] for item in chosen)


def split():
    """The drift with the coil's resistors, the npn pair or both held at the corner's temperature."""
    runs = Runs()
    temperature = spice.temperature()
    other = drift_temperature(temperature)
    base = runs.simulate(f"c{DRIFT_CODE}_50", DRIFT_CODE, 0, False, [STEP], {"fine0": FINE_0}, 50)["fine0"]
    scale = DRIFT_SPAN / (other - temperature)
    cases = {"none": (), "coil": ("coil",), "pair": ("pair",), "both": ("coil", "pair")}
    for key, parts in cases.items():
        moved = drift_run(runs, other, parts)
        drift = (moved["frequency"] / base["frequency"] - 1) * scale
        swing = (moved["amplitude"] - base["amplitude"]) * scale
        print(f"split_drift_{key}_held_ppm = {drift * 1e6:.0f}")
        print(f"split_swing_{key}_held_mv = {swing * 1e3:.2f}")
    print(f"split_swing_v = {base['amplitude']:.4f}")
    print(f"cpu_s = {runs.cpu_seconds():.1f}")


def main():
    vcc, vdd = spice.param("vcc"), spice.param("vdd")
    runs = Runs()

    # band edges at 50 steps a cycle
    fine63 = (STEP + SETTLE, STEP + SETTLE + LENGTH)
    relative = {code: runs.simulate(f"c{code}_50", code, 0, False, [STEP],
                                    {"fine0": FINE_0, "fine63": fine63}, 50) for code in RELATIVE}
    top, top_misfit = bank_fit(RELATIVE, [relative[c]["fine0"]["frequency"] for c in RELATIVE])
    bottom, bottom_misfit = bank_fit(RELATIVE, [relative[c]["fine63"]["frequency"] for c in RELATIVE])
    misfit = max(top_misfit, bottom_misfit)
    log(f"bit-weight fit misfit {top_misfit:.1f} ppm at fine 0, {bottom_misfit:.1f} ppm at fine 63")
    if misfit > RESIDUAL_LIMIT_PPM:
        raise measure.MeasureError(
            f"the bit-weight fit misses a measured code by {misfit:.1f} ppm, over {RESIDUAL_LIMIT_PPM} ppm")
    bands = band_figures(top, bottom)
    worst_pair = int(np.argmin(bands["overlap"]))
    worst_margin = int(np.argmin(bands["margin"]))
    log(f"smallest overlap {bands['overlap'][worst_pair]:.3f} between codes {worst_pair} and "
        f"{worst_pair + 1}, smallest coarse margin {bands['margin'][worst_margin]:.0f} ppm "
        f"between codes {worst_margin} and {worst_margin + 1}")

    # pairs measured directly, which the fit must not hide
    codes = sorted(relative)
    direct = band_figures([relative[code]["fine0"]["frequency"] for code in codes],
                          [relative[code]["fine63"]["frequency"] for code in codes])
    pairs = [index for index in range(len(codes) - 1) if codes[index + 1] == codes[index] + 1]
    direct_overlap = direct["overlap"][pairs].min()
    direct_margin = direct["margin"][pairs].min()
    log(f"measured pairs from codes {[codes[index] for index in pairs]}: overlap down to "
        f"{direct_overlap:.3f}, coarse margin down to {direct_margin:.0f} ppm")

    # absolute frequencies at 200 steps a cycle
    absolute = {key: runs.simulate(f"{key}_200", code, units, dither, [], {"held": ABSOLUTE_WINDOW},
                                   200)["held"]
                for key, (code, units, dither) in ABSOLUTE.items()}

    # drift, whose run stays out of the corner's own figures
    temperature = spice.temperature()
    other = drift_temperature(temperature)
    moved = drift_run(runs, other)["frequency"]
    drift = (moved / relative[DRIFT_CODE]["fine0"]["frequency"] - 1) * DRIFT_SPAN / (other - temperature)

    windows = runs.windows
    tap_low, tap_high = tap_extremes(windows, runs.codes)
    tail_current = farthest([item["tail_current"] for item in windows], TAIL_INTENT)
    mirror = farthest([item["tail_current"] / item["ib"] for item in windows], MIRROR)
    ib = [item["ib"] for item in windows]
    print(f"f_highest_ghz = {absolute['highest']['frequency'] / 1e9:.5f}")
    print(f"f_lowest_ghz = {absolute['lowest']['frequency'] / 1e9:.5f}")
    print(f"f_c64_fine32_ghz = {absolute['middle']['frequency'] / 1e9:.5f}")
    print(f"overlap_min = {min(bands['overlap'].min(), direct_overlap):.3f}")
    print(f"coarse_margin_ppm = {min(bands['margin'].min(), direct_margin):.0f}")
    print(f"coarse_step_max_ppm = {bands['step'].max():.0f}")
    print(f"fit_misfit_ppm = {misfit:.1f}")
    print(f"unit_ppm_min = {bands['unit'].min():.1f}")
    print(f"unit_ppm_max = {bands['unit'].max():.1f}")
    print(f"tail_vce_v = {min(item['tail_vce'] for item in windows):.4f}")
    print(f"tail_current_ma = {tail_current * 1e3:.3f}")
    print(f"tail_current_error_pct = {abs(tail_current / TAIL_INTENT - 1) * 100:.1f}")
    print(f"tail_mirror_error_pct = {abs(mirror / MIRROR - 1) * 100:.1f}")
    print(f"ib_min_ua = {min(ib) * 1e6:.1f}")
    print(f"ib_max_ua = {max(ib) * 1e6:.1f}")
    print(f"drift_ppm_per_10c = {drift * 1e6:.0f}")
    print(f"lv_max_v = {runs.lv_worst[0]:.4f}")
    print(f"tap_low_v = {tap_low:.4f}")
    print(f"tap_high_v = {tap_high:.4f}")
    print(f"swing_code0_v = {absolute['highest']['amplitude']:.4f}")
    print(f"swing_code64_v = {absolute['middle']['amplitude']:.4f}")
    print(f"power_mw = {max(item['icc'] for item in windows) * vcc * 1e3:.2f}")
    print(f"power_vdd_mw = {max(item['idd'] for item in windows) * vdd * 1e3:.2f}")
    print(f"amplitude_v = {min(item['amplitude'] for item in windows):.4f}")
    print(f"amplitude_max_v = {max(item['amplitude'] for item in windows):.4f}")
    print(f"cpu_s = {runs.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        if "--drift-split" in sys.argv[1:]:
            split()
        else:
            main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
