import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import comparator  # noqa: E402
from lacetank import decks, locking, measure, spice  # noqa: E402

CELLS = ["coil", "vco", "pulsegen", "share", "strongarm", "polarity", "bias", "cmldiv4", "cmlbuf"]

# Beta falls from the top of the band (code 0) to its bottom (code 127).
CODES = (127, 0)
CROSSINGS = ("rising", "falling")
STEP = 2e-12

# One transient a code, every window at FINE. The fine unit comes from the
# free tank in UNIT_SPAN after the last two windows, the code stepped up by
# FINE_STEP units at the last pause, so that both spans follow a window and
# its erase alike. Spans with another history did not agree: a step at the
# start read 12 ppm, and one right after a window 11 ppm, where gaps between
# windows read 35 ppm and the tuning bench 37 to 50. Windows at both codes
# in one set moved the residue by about 0.8 mV between them.
FINE = 32
FINE_STEP = 16
UNIT_SPAN = (2.1e-9, 3.5e-9)
TRAN_STOP = 100e-9

# The tank runs free up to FIRST_PAUSE, and the run pauses there and after
# each window so that every next clock edge is placed from the tank's
# crossings since the last window. The window's delay from the clock edge
# comes from the comparator run, which goes first, and then from the last
# window on the tank, since the first one after the operating point comes
# 3.4 ps late at ss.
FREE_FROM = 0.5e-9
FIRST_PAUSE = 1.05e-9
PAUSE_AFTER = 0.55e-9
EDGE_MARGIN = 0.05e-9

# Crossings after each window for its correction. The extractor's own span
# of 0.32 ns holds only two crossings of the slowest band at ss.
AFTER = (0.1e-9, 0.5e-9)

# Windows alternate between the crossings. The first of a crossing aims at
# FIRST_TARGET, and the others at SPREAD either side of the residue's zero
# as the windows so far place it, until three or more lie within
# NEAR_SPAN of it, at most MOST_WINDOWS a crossing.
FIRST_TARGET = 2e-12
SPREAD = 1.75e-12
WINDOWS = 3
MOST_WINDOWS = 5
NEAR_SPAN = 4e-12

# The residue's slope only plans the windows here, the figure is measured.
PLANNING_GAIN = 2.5e-3 / 1e-12

# The first window on the tank conditions the cell and is not measured.
# Alone after the operating point it met vb 2 mV under its level ahead of
# later windows, and its residue lay about 2 mV under the line through them
# on both codes, which would move a rising flip earlier and a falling one
# later. Every measured window follows another by one clock period.
#
# The clock stays low for half a reference period, as in the loop, so that
# the preset closes, erases the residue and lets vb recover for as long as
# in the loop ahead of each window. Only the high time is cut, since the
# residue has settled 0.05 ns after the window centre and droops by about
# 0.5% in the next 0.4 ns. It is read before rclk kicks it. The run checks
# what is left on the preset capacitors ahead of every window.
HALF_REFERENCE = 1 / 156.25e6 / 2
RESIDUE = (0.08e-9, 0.16e-9)
HIGH_AFTER_WINDOW = 0.2e-9
LEFT_OVER = 0.3e-3

# Residue comparator flip, by successive approximation on the cell's own
# preset capacitors. The input is written through two small capacitors
# after the window and taken off while the preset is closed again. rclk
# comes half a reference period after the clock edge, as in the loop,
# because the comparator's preamplifier takes most of a nanosecond to
# follow its input: read 0.2 ns after the step, the offsets of mismatch
# samples came out about seven times too large.
SAR_CYCLES = 6
SAR_RANGE = 16e-3
SAR_START = 1e-9
SAR_RISE = 0.2e-9
SAR_HIGH = HALF_REFERENCE
SAR_PERIOD = SAR_HIGH + 2.2e-9
SAR_INJECT = 0.6e-9
SAR_STROBE = 0.7e-9
SAR_WAIT = 0.6e-9
SAR_STEP = 5e-12
INJECTION_SIDE = 5e-6
INJECTION_SHARE = 0.015

SIGNS = {"rising": 1.0, "falling": -1.0}


class BenchError(RuntimeError):
    pass


# decks

def tank_deck(title, code, saves=""):
    return decks.oscillator_deck(title, CELLS, code, FINE, [], 0.0, STEP, TRAN_STOP, f"""
.save v(tank_p) v(tank_n) v(res_p) v(res_n) v(xshare.gate) v(xshare.preset) v(clk) v(vb)
{saves}""", switch=TRAN_STOP, after=FINE + FINE_STEP)


def sar_deck(vdd):
    """Residue comparator on the cell's preset capacitors, pulse generator and bias,
    its input set by successive approximation."""
    rises = sar_rises()
    stop = rises[-1] + SAR_PERIOD - SAR_RISE
    gate = [(0, 0)]
    for rise in rises:
        on, off = rise + SAR_INJECT, rise + SAR_PERIOD - SAR_RISE - 0.1e-9
        gate += [(on, 0), (on + 30e-12, 1), (off, 1), (off + 30e-12, 0)]
    gain = comparator.sar_gain(SAR_PERIOD, SAR_CYCLES, SAR_RISE + SAR_HIGH + SAR_STROBE, 0.1e-9,
                               SAR_RANGE / INJECTION_SHARE)
    start = comparator.sar_start(SAR_RANGE / INJECTION_SHARE)
    vcc = spice.param("vcc")
    deck = spice.Deck("lace-tank residue comparator flip", cells=CELLS)
    deck.add(f"""
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
vtank_p tank_p 0 {vcc}
vtank_n tank_n 0 {vcc}
{decks.enable("en")}{decks.enable("en_comp")}{decks.enable("en_bias")}{decks.enable("lp", on=False)}{decks.clock_lines(rises, vdd, SAR_HIGH, stop)}
xbias en_bias lp vb vt ib_vco ib_div ib_buf vcc vdd 0 bias
xpulse clk en win pre rclk pclk vdd 0 pulsegen
xshare tank_p tank_n win pre vb vt res_p res_n tap_p tap_n vdd 0 share
xresidue res_p res_n rclk en_comp res resb vdd 0 strongarm
{decks.bias_receivers(("ib_vco", "ib_div", "ib_buf"))}{decks.deserialiser_load("res")}{decks.wire_loads(("clk", "win", "pre", "rclk", "pclk", "res_p", "res_n", "tap_p", "tap_n", "res", "vb", "vt"))}
* successive approximation, written through small capacitors
vgain gain 0 {decks.pwl(gain)}
vgate gate 0 {decks.pwl(gate)}
bsar 0 level i={{v(gain)*(v(res)>v(resb) ? -1 : 1)}}
csar level 0 1
rsar level 0 1e12
binjp injp 0 v={{0.5*(v(level)+{start})*v(gate)}}
binjn injn 0 v={{-0.5*(v(level)+{start})*v(gate)}}
rinjp injp injp_r 100
rinjn injn injn_r 100
xcip injp_r res_p cap_cmim w={INJECTION_SIDE:.3e} l={INJECTION_SIDE:.3e}
xcin injn_r res_n cap_cmim w={INJECTION_SIDE:.3e} l={INJECTION_SIDE:.3e}
.options method=trap
.save v(rclk) v(res_p) v(res_n) v(res) v(resb) v(vb) v(xshare.gate)
.tran {SAR_STEP:.0e} {stop:.6e} 0 {SAR_STEP:.0e}
""")
    return deck


def sar_rises():
    return np.array([SAR_START + j * SAR_PERIOD + SAR_RISE for j in range(SAR_CYCLES)])


def window_delay(raw, rises, vdd):
    """Mean time from each clock edge of the source to its window's centre.

    The first window follows the operating point and is left out, since it
    came 3.4 ps later than the others at ss.
    """
    centres, _ = measure.pulses(np.asarray(raw["time"]), raw["v(xshare.gate)"], vdd / 2)
    if len(centres) != len(rises):
        raise measure.MeasureError(f"{len(centres)} windows in the comparator run, {len(rises)} expected")
    delays = (centres - np.asarray(rises))[1:]
    if np.any(delays <= 0) or np.ptp(delays) > 2e-12:
        raise measure.MeasureError("the windows of the comparator run do not follow their clock edges "
                                   "by one delay")
    return float(np.mean(delays))


def comparator_offset(raw, vdd, cycles=SAR_CYCLES):
    """The residue comparator's flip from its successive approximation."""
    t = np.asarray(raw["time"])
    reads = measure.crossings(t, raw["v(rclk)"], vdd / 2, "rising")
    if len(reads) != cycles:
        raise measure.MeasureError(f"{len(reads)} rclk edges in the approximation run, {cycles} expected")
    difference = np.asarray(raw["v(res_p)"]) - np.asarray(raw["v(res_n)"])
    out = np.asarray(raw["v(res)"]) - np.asarray(raw["v(resb)"])
    inputs = measure.sample(t, difference, reads - 20e-12)
    settled = measure.sample(t, out, reads + SAR_WAIT)
    return comparator.flip_point(inputs, settled, vdd)


# results

def fine_unit(half_period, half_period_stepped, units):
    """Relative frequency step of one fine unit, from the tank's half periods
    at two fine codes units apart (more units, a slower tank)."""
    if units <= 0:
        raise measure.MeasureError("the fine code must step up")
    if not (np.isfinite(half_period) and np.isfinite(half_period_stepped)) \
            or half_period <= 0 or half_period_stepped <= 0:
        raise measure.MeasureError("the half periods must be finite and positive")
    unit = (half_period_stepped / half_period - 1) / units
    if unit <= 0:
        raise measure.MeasureError("the tank did not slow when the fine code stepped up")
    return unit


def static_offset(rests):
    """The rest point furthest from the window centre, with its index."""
    rests = np.asarray(rests, dtype=float)
    if rests.ndim != 1 or len(rests) == 0:
        raise measure.MeasureError("one rest point a code and crossing is needed")
    if not np.all(np.isfinite(rests)):
        raise measure.MeasureError("the rest points hold NaN or infinite values")
    worst = int(np.argmax(np.abs(rests)))
    return float(rests[worst]), worst


def rest_and_beta(errors, corrections, residues, offset, direction, unit, tank_period):
    """Flip, held-code term, rest point and beta of one run.

    Beta is taken near the flip first, since the held-code term needs it,
    and again near the rest point.
    """
    flip, slope = locking.residue_flip(errors, residues, offset, direction)
    beta = locking.phase_slope(errors, corrections, flip)
    held = locking.held_code_term(unit, beta, tank_period)
    rest = locking.rest_point(flip, held)
    beta = locking.phase_slope(errors, corrections, rest)
    held = locking.held_code_term(unit, beta, tank_period)
    return dict(flip=flip, slope=slope, beta=beta, held=held, rest=locking.rest_point(flip, held))


# window plan

def near_the_zero(errors, residues, span=NEAR_SPAN):
    """The residue's zero from a line through the windows, and how many lie within span of it."""
    slope, intercept = np.polyfit(errors, residues, 1)
    zero = -intercept / slope
    near = np.abs(np.asarray(errors) - zero) <= span
    spread = np.ptp(np.asarray(errors)[near]) if near.any() else 0.0
    return zero, int(np.count_nonzero(near)) if spread >= 1e-12 else 0


def residue_zero(errors, residues, direction, gain=PLANNING_GAIN):
    """Where the residue crosses zero, from a line through the windows, or from the
    window with the smallest residue and the planning slope while the line is
    missing or has the wrong sign."""
    sign = SIGNS[direction]
    errors = np.asarray(errors, dtype=float)
    residues = np.asarray(residues, dtype=float)
    if len(errors) == 0:
        raise BenchError("the residue's zero needs one window or more")
    if len(errors) >= 2 and np.ptp(errors) >= 0.5e-12:
        slope, intercept = np.polyfit(errors, residues, 1)
        if -sign * slope > gain / 4:
            return float(-intercept / slope)
    nearest = int(np.argmin(np.abs(residues)))
    return float(errors[nearest] + sign * residues[nearest] / gain)


def next_target(errors, residues, direction):
    """Error for the next window of a crossing: the place about the residue's zero furthest from every window so far."""
    if len(errors) == 0:
        return FIRST_TARGET
    zero = residue_zero(errors, residues, direction)
    candidates = zero + SPREAD * np.array([-1.0, 0.0, 1.0])
    distances = np.min(np.abs(candidates[:, None] - np.asarray(errors, dtype=float)[None, :]), axis=1)
    return float(candidates[int(np.argmax(distances))])


def enough(errors, residues):
    """Three windows or more near the residue's zero, which lies within their reach."""
    if len(errors) < WINDOWS:
        return False
    zero, near = near_the_zero(errors, residues)
    low, high = np.min(errors), np.max(errors)
    return near >= 3 and low - (high - low) <= zero <= high + (high - low)


def next_crossing(windows, last):
    """The crossing of the next window, the other one than last while both need
    windows, None once both have enough."""
    wanted = [d for d in CROSSINGS
              if not enough([w["error"] for w in windows[d]], [w["residue"] for w in windows[d]])]
    for direction in wanted:
        if len(windows[direction]) >= MOST_WINDOWS:
            raise BenchError(f"{MOST_WINDOWS} windows on the {direction} crossing leave fewer than three "
                             f"within {NEAR_SPAN * 1e12:.0f} ps of the residue's zero")
    if not wanted:
        return None
    others = [d for d in wanted if d != last]
    return others[0] if others else wanted[0]


# run of one code

def tank_record(raw):
    t = np.asarray(raw["time"])
    return t, np.asarray(raw["v(tank_p)"]) - np.asarray(raw["v(tank_n)"])


def residue_means(t, residue, centres):
    return np.array([np.mean(residue[(t > c + RESIDUE[0]) & (t < c + RESIDUE[1])]) for c in centres])


def code_run(code, delay, vdd, folder, log):
    paused = decks.session(lambda: tank_deck(f"lace-tank offset at code {code}", code), f"offset_c{code}", folder)
    try:
        result = measure_windows(paused, code, delay, vdd, log)
    finally:
        cpu = paused.close()
    return dict(result, cpu=cpu)


def measure_windows(paused, code, delay, vdd, log):
    raw = paused.run_to(FIRST_PAUSE)
    t, tank = tank_record(raw)
    high = delay + HIGH_AFTER_WINDOW
    free_from = FREE_FROM
    _, half = locking.crossing_line(t, tank, free_from, t[-1])
    rises = []

    def window(direction, target):
        """Place the next window and run past it, giving its centre."""
        nonlocal t, tank, half, free_from, raw, delay
        crossing, _ = locking.crossing_line(t, tank, free_from, t[-1], direction, half=half)
        earliest = max(rises[-1] + high + HALF_REFERENCE if rises else 0.0, t[-1] + EDGE_MARGIN)
        rise = decks.window_edges(crossing, 2 * half, delay, high + HALF_REFERENCE, 0.0, 0.0, earliest,
                                  [target])[0]
        rises.append(float(rise))
        paused.command(decks.clock_alter(rises, vdd, high, TRAN_STOP))
        raw = paused.run_to(rise + delay + PAUSE_AFTER)
        t, tank = tank_record(raw)
        centres, _ = measure.pulses(t, raw["v(xshare.gate)"], vdd / 2)
        if len(centres) != len(rises):
            raise BenchError(f"{len(centres)} windows at code {code}, {len(rises)} expected")
        _, half = locking.crossing_line(t, tank, free_from, centres[-1] - locking.BEFORE[1])
        free_from = centres[-1] + AFTER[0]
        delay = centres[-1] - rises[-1]
        return centres[-1]

    window("rising", FIRST_TARGET)
    log(f"code {code}: conditioning window {delay * 1e12:.1f} ps after clk")

    # measured windows, each planned from the tank since the last one
    targets, directions, centres = [], [], []
    windows = {direction: [] for direction in CROSSINGS}
    direction = None
    while (direction := next_crossing(windows, direction)) is not None:
        target = next_target([w["error"] for w in windows[direction]],
                             [w["residue"] for w in windows[direction]], direction)
        centres.append(window(direction, target))
        targets.append(target)
        directions.append(direction)
        errors, _, _ = locking.window_corrections(t, tank, centres[-1:], direction, after=AFTER)
        residue = residue_means(t, np.asarray(raw["v(res_p)"]) - np.asarray(raw["v(res_n)"]), centres[-1:])[0]
        windows[direction].append(dict(error=errors[0], residue=residue))

    # fine unit
    paused.command(*decks.fine_alter(FINE, FINE + FINE_STEP, t[-1] + EDGE_MARGIN, vdd))
    raw = paused.run_to(centres[-1] + UNIT_SPAN[1])
    t, tank = tank_record(raw)
    _, half = locking.crossing_line(t, tank, centres[-2] + UNIT_SPAN[0], centres[-2] + UNIT_SPAN[1])
    _, stepped = locking.crossing_line(t, tank, centres[-1] + UNIT_SPAN[0], centres[-1] + UNIT_SPAN[1])
    unit = fine_unit(half, stepped, FINE_STEP)
    log(f"code {code}: half period {half * 1e12:.4f} ps at fine {FINE} and {stepped * 1e12:.4f} ps at "
        f"{FINE + FINE_STEP}, unit {unit * 1e6:.2f} ppm")
    return dict(measure_record(raw, code, vdd, np.array(rises), targets, directions, log), unit=unit)


def measure_record(raw, code, vdd, rises, targets, directions, log):
    """Errors, corrections and residues of every measured window from the whole record."""
    t, tank = tank_record(raw)
    centres, widths = measure.pulses(t, raw["v(xshare.gate)"], vdd / 2)
    if len(centres) != len(rises):
        raise BenchError(f"{len(centres)} windows at code {code}, {len(rises)} expected")
    residue = np.asarray(raw["v(res_p)"]) - np.asarray(raw["v(res_n)"])
    # The preset must have erased the last residue before each window. It is
    # read just ahead of the clock edge, while the preset still holds the
    # capacitors, since the tank reaches them through the off sharing switch.
    before = measure.sample(t, residue, rises - 20e-12)
    if np.max(np.abs(before)) > LEFT_OVER:
        raise BenchError(f"{np.max(np.abs(before)) * 1e3:.3f} mV left on the preset capacitors "
                         f"ahead of a window at code {code}")
    vb = measure.sample(t, raw["v(vb)"], centres - 0.3e-9)

    directions = np.array(directions)
    result = {}
    for direction in CROSSINGS:
        chosen = np.flatnonzero(directions == direction) + 1
        errors, corrections, halves = locking.window_corrections(t, tank, centres[chosen], direction, after=AFTER)
        residues = residue_means(t, residue, centres[chosen])
        for k, index in enumerate(chosen):
            log(f"code {code} {direction}: window {index}, target {targets[index - 1] * 1e12:+6.2f} ps, "
                f"error {errors[k] * 1e12:+7.3f} ps, correction {corrections[k] * 1e12:+6.3f} ps, residue "
                f"{residues[k] * 1e3:+8.3f} mV, window {widths[index] * 1e12:.1f} ps, vb {vb[index]:.4f} V")
        result[direction] = dict(errors=errors, corrections=corrections, residues=residues,
                                 period=2 * np.mean(halves))
    return result


def main():
    started = time.process_time()
    vdd = spice.param("vdd")
    folder = spice.run_dir("offset")
    log = lambda text: print(f"# {text}", file=sys.stderr, flush=True)  # noqa: E731
    cpu = 0.0

    raw = decks.run(lambda: sar_deck(vdd), "offset_comparator", folder)
    cpu += raw.cpu_seconds
    offset = comparator_offset(raw, vdd)
    delay = window_delay(raw, sar_rises(), vdd)
    log(f"residue comparator flips at {offset * 1e3:+.4f} mV, window {delay * 1e12:.1f} ps after clk, "
        f"clock period {(delay + HIGH_AFTER_WINDOW + HALF_REFERENCE) * 1e9:.3f} ns")

    runs = {}
    for code in CODES:
        runs[code] = code_run(code, delay, vdd, folder, log)
        cpu += runs[code]["cpu"]

    results = {}
    for code in CODES:
        unit = runs[code]["unit"]
        for direction in CROSSINGS:
            run = runs[code][direction]
            result = rest_and_beta(run["errors"], run["corrections"], run["residues"], offset, direction,
                                   unit, run["period"])
            result["unit"] = unit
            results[code, direction] = result
            log(f"code {code} {direction}: flip {result['flip'] * 1e12:+.3f} ps, "
                f"{abs(result['slope']) * 1e-9:.2f} mV/ps, beta {result['beta']:.4f}, "
                f"unit {unit * 1e6:.1f} ppm, held code {result['held'] * 1e12:.3f} ps, "
                f"rest {result['rest'] * 1e12:+.3f} ps")

    keys = list(results)
    rest, worst = static_offset([results[key]["rest"] for key in keys])
    print(f"static_ps = {abs(rest) * 1e12:.4f}")
    print(f"rest_ps = {rest * 1e12:.4f}")
    print(f"rest_abs_ps = {abs(rest) * 1e12:.4f}")
    print(f"worst_code = {keys[worst][0]}")
    print(f"worst_falling = {int(keys[worst][1] == 'falling')}")
    for code in CODES:
        print(f"beta_c{code} = {min(results[code, d]['beta'] for d in CROSSINGS):.4f}")
        print(f"unit_c{code}_ppm = {results[code, 'rising']['unit'] * 1e6:.2f}")
        for direction in CROSSINGS:
            r = results[code, direction]
            name = f"c{code}_{direction}"
            print(f"rest_{name}_ps = {r['rest'] * 1e12:.4f}")
            print(f"flip_{name}_ps = {r['flip'] * 1e12:.4f}")
            print(f"held_{name}_ps = {r['held'] * 1e12:.4f}")
            print(f"beta_{name} = {r['beta']:.4f}")
            print(f"residue_gain_{name}_mv_per_ps = {abs(r['slope']) * 1e-9:.4f}")
    print(f"comparator_offset_mv = {offset * 1e3:.4f}")
    print(f"cpu_s = {cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, BenchError) as failure:
        print(f"offset bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
