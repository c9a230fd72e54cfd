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

# The two runs of a code sit 16 fine units apart, which gives the fine unit.
FINE = {"rising": 32, "falling": 48}
FINE_STEP = 16

# The aiming run has its window late, so its tank is undisturbed up to the
# event time of the measured runs. It runs at their step, because the tank's
# phase at a coarser one, even corrected for trap's (omega h)^2 / 12, put
# the first window 2 to 3 ps off.
EVENT = 1.1e-9
AIM_EDGE = EVENT - 0.15e-9
AIM_AFTER = 1.1e-9
STEP = 2e-12

# Crossings after each window for its correction. The extractor's own span
# of 0.32 ns holds only two crossings of the slowest band at ss.
AFTER = (0.1e-9, 0.5e-9)

# Held detune. The clock period is a whole number of tank periods plus the
# expected lag of an event and RAMP, so that the error climbs by about RAMP
# a window from FIRST_ERROR through the flip, which lies 2 to 3 ps late.
WINDOWS = 3
FIRST_ERROR = -1.0e-12
RAMP = 2.5e-12

# A run whose windows leave fewer than three within REPLAN_SPAN of the
# residue's zero is run once more, planned from the errors it met.
REPLAN_SPAN = 4e-12

# Beta only plans the windows here, the figure is measured.
PLANNING_BETA = 0.2

# Each window must be read and its preset capacitors erased before the next.
# The clock stays high until the residue has been read, and low until the
# preset has closed and held long enough to leave under LEFT_OVER. The
# preset closes 1.2 ns after the falling edge at tt and 1.76 ns at ss, where
# the switch's time constant is 0.35 ns, both about as the window's delay
# from the clock edge grows, so the low time is a multiple of that delay.
# Each run checks what is left on the preset capacitors ahead of its windows.
RESIDUE = (0.25e-9, 0.4e-9)
HIGH_AFTER_WINDOW = 0.45e-9
LOW_PER_DELAY = 7
LEFT_OVER = 0.3e-3
STOP_AFTER = 0.55e-9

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
SAR_HIGH = 1 / 156.25e6 / 2
SAR_PERIOD = SAR_HIGH + 2.2e-9
SAR_INJECT = 0.6e-9
SAR_STROBE = 0.7e-9
SAR_WAIT = 0.6e-9
SAR_STEP = 5e-12
INJECTION_SIDE = 5e-6
INJECTION_SHARE = 0.015


class BenchError(RuntimeError):
    pass


# aiming

def free_crossings(t, tank, start, stop, direction):
    """First crossing time and period of a line through the crossings of one direction."""
    times = measure.crossings(t, tank, 0.0, direction)
    times = times[(times >= start) & (times <= stop)]
    if len(times) < 3:
        raise measure.MeasureError(f"{len(times)} {direction} tank crossings from {start * 1e9:.3f} to "
                                   f"{stop * 1e9:.3f} ns are too few for a phase fit")
    index = np.arange(len(times))
    period, first = np.polyfit(index, times, 1)
    return first, period


def event_shift(correction, error, period, beta=PLANNING_BETA):
    """The lag of an event, its correction less the phase map's pull at its error."""
    return correction - beta * period / (4 * np.pi) * np.sin(4 * np.pi * error / period)


# decks

def tank_deck(title, code, fine, rises, high, step, stop, saves=""):
    return decks.oscillator_deck(title, CELLS, code, fine, rises, high, step, stop, f"""
.save v(tank_p) v(tank_n) v(res_p) v(res_n) v(xshare.gate) v(xshare.preset) v(clk) v(vb)
{saves}""")


def sar_deck(vdd):
    """Residue comparator on the cell's preset capacitors, pulse generator and bias,
    its input set by successive approximation."""
    rises = [SAR_START + j * SAR_PERIOD + SAR_RISE for j in range(SAR_CYCLES)]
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
.save v(rclk) v(res_p) v(res_n) v(res) v(resb) v(vb)
.tran {SAR_STEP:.0e} {stop:.6e} 0 {SAR_STEP:.0e}
""")
    return deck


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


# runs

def aim(code, vdd, folder):
    """Free tank crossings of both directions, window delay and the lag of one event."""
    stop = AIM_EDGE + AIM_AFTER
    raw = decks.run(lambda: tank_deck(f"lace-tank offset aim at code {code}", code, FINE["rising"],
                                      [AIM_EDGE], 2 * AIM_AFTER, STEP, stop), f"offset_c{code}_aim", folder)
    t = np.asarray(raw["time"])
    tank = np.asarray(raw["v(tank_p)"]) - np.asarray(raw["v(tank_n)"])
    centres, widths = measure.pulses(t, raw["v(xshare.gate)"], vdd / 2)
    centre = centres[0]
    if centre < EVENT + 0.05e-9:
        raise BenchError(f"the aiming window at {centre * 1e9:.4f} ns comes before the event time")
    errors, corrections, halves = locking.window_corrections(t, tank, [centre], after=AFTER)
    period = 2 * halves[0]
    lines = {direction: free_crossings(t, tank, 0.5e-9, centre - 0.06e-9, direction) for direction in CROSSINGS}
    # from the source's edge, which the plan places, not from the clock node behind it
    delay = centre - AIM_EDGE
    high = delay + HIGH_AFTER_WINDOW
    return dict(lines=lines, delay=delay, high=high, lag=event_shift(corrections[0], errors[0], period),
                clock_period=high + LOW_PER_DELAY * delay, cpu=raw.cpu_seconds)


def effective_lag(errors, corrections, planned, lag, period, beta=PLANNING_BETA):
    """The lag of an event that explains the errors each window met, given the plan's detunes.

    It takes in whatever moves the tank between windows besides the pull
    that each window measures.
    """
    errors, corrections, planned = (np.asarray(x, dtype=float) for x in (errors, corrections, planned))
    if len(errors) < 2 or errors.shape != planned.shape or corrections.shape != errors.shape:
        raise BenchError("two windows or more of one plan are needed")

    def pull(error):
        return beta * period / (4 * np.pi) * np.sin(4 * np.pi * error / period)

    detunes = planned[1:] - planned[:-1] + pull(planned[:-1]) + lag
    return float(np.mean(errors[:-1] - pull(errors[:-1]) + detunes - errors[1:]))


def near_the_zero(errors, residues, span=REPLAN_SPAN):
    """The residue's zero from a line through the windows, and how many lie within span of it."""
    slope, intercept = np.polyfit(errors, residues, 1)
    zero = -intercept / slope
    near = np.abs(np.asarray(errors) - zero) <= span
    spread = np.ptp(np.asarray(errors)[near]) if near.any() else 0.0
    return zero, int(np.count_nonzero(near)) if spread >= 1e-12 else 0


def measure_run(code, direction, plan, vdd, folder, log, first_error=FIRST_ERROR, lag=None, name=""):
    first, period = plan["lines"][direction]
    lag = plan["lag"] if lag is None else lag
    planned = first_error + RAMP * np.arange(WINDOWS)
    rises = decks.window_edges(first, period, plan["delay"], plan["clock_period"], lag, PLANNING_BETA,
                               AIM_EDGE, planned)
    stop = rises[-1] + plan["delay"] + STOP_AFTER
    raw = decks.run(lambda: tank_deck(f"lace-tank offset at code {code}, {direction} crossing", code,
                                      FINE[direction], rises, plan["high"], STEP, stop),
                    f"offset_c{code}_{direction}{name}", folder)
    t = np.asarray(raw["time"])
    tank = np.asarray(raw["v(tank_p)"]) - np.asarray(raw["v(tank_n)"])
    centres, widths = measure.pulses(t, raw["v(xshare.gate)"], vdd / 2)
    if len(centres) != len(rises):
        raise BenchError(f"{len(centres)} windows in the {direction} run at code {code}, {len(rises)} expected")
    errors, corrections, halves = locking.window_corrections(t, tank, centres, direction, after=AFTER)
    residue = np.asarray(raw["v(res_p)"]) - np.asarray(raw["v(res_n)"])
    residues = np.array([np.mean(residue[(t > c + RESIDUE[0]) & (t < c + RESIDUE[1])]) for c in centres])
    # The preset must have erased the last residue before each window. It is
    # read just ahead of the clock edge, while the preset still holds the
    # capacitors, since the tank reaches them through the off sharing switch.
    before = measure.sample(t, residue, rises - 20e-12)
    if np.max(np.abs(before)) > LEFT_OVER:
        raise BenchError(f"{np.max(np.abs(before)) * 1e3:.3f} mV left on the preset capacitors "
                         f"ahead of a window")
    first_centre = centres[0]
    tank_half = free_crossings(t, tank, 0.5e-9, first_centre - 0.06e-9, direction)[1] / 2
    for k in range(len(centres)):
        log(f"code {code} {direction}: planned {planned[k] * 1e12:+6.2f} ps, error {errors[k] * 1e12:+7.3f} ps, "
            f"correction {corrections[k] * 1e12:+6.3f} ps, residue {residues[k] * 1e3:+8.3f} mV, "
            f"window {widths[k] * 1e12:.1f} ps")
    vb = float(np.mean(measure.sample(t, raw["v(vb)"], centres - 0.3e-9)))
    return dict(errors=errors, corrections=corrections, residues=residues, half=tank_half,
                period=2 * np.mean(halves), vb=vb, cpu=raw.cpu_seconds, planned=planned, lag=lag)


def main():
    started = time.process_time()
    vdd = spice.param("vdd")
    folder = spice.run_dir("offset")
    log = lambda text: print(f"# {text}", file=sys.stderr, flush=True)  # noqa: E731
    cpu = 0.0

    runs = {}
    for code in CODES:
        plan = aim(code, vdd, folder)
        cpu += plan["cpu"]
        log(f"code {code}: window {plan['delay'] * 1e12:.1f} ps after clk, event lag "
            f"{plan['lag'] * 1e12:+.2f} ps, clock period {plan['clock_period'] * 1e9:.3f} ns")
        for direction in CROSSINGS:
            run = measure_run(code, direction, plan, vdd, folder, log)
            cpu += run["cpu"]
            zero, near = near_the_zero(run["errors"], run["residues"])
            low, high = np.min(run["errors"]), np.max(run["errors"])
            # windows that bunch short of the flip leave it to an extrapolation that the extractor refuses
            if near < 3 or not low - (high - low) <= zero <= high + (high - low):
                # once more, planned from what this run met, and both runs' windows count
                lag = effective_lag(run["errors"], run["corrections"], run["planned"], run["lag"], run["period"])
                log(f"code {code} {direction}: {near} windows near the residue's zero at {zero * 1e12:+.2f} ps, "
                    f"planned again with a lag of {lag * 1e12:+.2f} ps")
                again = measure_run(code, direction, plan, vdd, folder, log, zero + FIRST_ERROR - RAMP, lag,
                                    "_again")
                cpu += again["cpu"]
                for key in ("errors", "corrections", "residues"):
                    run[key] = np.concatenate([run[key], again[key]])
            runs[code, direction] = run

    raw = decks.run(lambda: sar_deck(vdd), "offset_comparator", folder)
    cpu += raw.cpu_seconds
    offset = comparator_offset(raw, vdd)
    log(f"residue comparator flips at {offset * 1e3:+.4f} mV")

    results = {}
    for code in CODES:
        unit = fine_unit(runs[code, "rising"]["half"], runs[code, "falling"]["half"], FINE_STEP)
        for direction in CROSSINGS:
            run = runs[code, direction]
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
