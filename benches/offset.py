import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import cell  # noqa: E402
import comparator  # noqa: E402
from lacetank import measure, spice  # noqa: E402

N = 32
FINE_UNITS = 63
FRACTION_BITS = 4

# Beta falls from the top of the band (code 0) to its bottom (code 127).
CODES = (127, 0)
FINE = 32
FINE_STEP = 16

# The aiming run has its window late, so its tank is undisturbed up to the
# event time of the measured runs. It only places their windows, so it runs
# at a coarse step and its phase is corrected for the step.
EVENT = 1.1e-9
AIM_EDGE = EVENT - 0.15e-9
AIM_STEP = 4e-12
AIM_AFTER = 0.6e-9

# Both windows are aimed either side of the flip, which lies 1 to 2 ps late. The
# second is placed from the error that the first one met, since the aim
# from the coarse run lands a few picoseconds off.
FIRST_ERROR = -2e-12
SECOND_ERROR = 7e-12

# The residue is read soon after the window rather than at rclk 3 ns later.
# Reading it at rclk moved the zero by 0.01 ps at tt and doubles the run.
STEP = 2e-12
BEFORE = (0.6e-9, 0.06e-9)
AFTER = (0.1e-9, 0.42e-9)
RESIDUE = (0.25e-9, 0.4e-9)
STOP_AFTER = 0.45e-9

# The flip may lie outside the two errors by at most this share of their
# distance before the line through them is no longer trusted.
EXTRAPOLATION = 0.5

# Residue comparator offset run. Under a mismatch sample this deck and the
# tank runs each draw their own devices, and the comparator's devices are
# not in the cell, so the sum keeps the sample's spread.
SAR_CYCLES = 8
SAR_RANGE = 16e-3
SAR_PERIOD = 2.4e-9
SAR_OPEN, SAR_CLOCK, SAR_STROBE = 1.2e-9, 1.3e-9, 2.15e-9
SAR_STEP = 5e-12
START = 1e-9
EDGE = 30e-12
COMPARATOR_DUT = "xresidue inp inn rclk vdrive res resb vdd 0 strongarm\n"


class BenchError(RuntimeError):
    pass


# measurements

def _crossings_in(t, v, start, stop):
    """Zero crossings between start and stop as (times, +1 rising or -1 falling)."""
    rising = measure.crossings(t, v, 0.0, "rising")
    falling = measure.crossings(t, v, 0.0, "falling")
    times = np.concatenate([rising, falling])
    directions = np.concatenate([np.ones(len(rising)), -np.ones(len(falling))])
    order = np.argsort(times)
    times, directions = times[order], directions[order]
    keep = (times >= start) & (times <= stop)
    return times[keep], directions[keep]


def _half_cycle_fit(times, directions, slope=None):
    """Line through alternating crossings, t = a + b k + c d, with d the direction.

    The term in d takes up a differential offset, which moves rising and
    falling crossings apart. With slope given, only a and c are fitted.
    """
    if len(times) < (3 if slope is not None else 4):
        raise measure.MeasureError(f"{len(times)} zero crossings are too few for a phase fit")
    if np.any(directions[1:] == directions[:-1]):
        raise measure.MeasureError("the zero crossings do not alternate in direction")
    index = np.arange(len(times), dtype=float)
    if slope is None:
        basis = np.column_stack([np.ones(len(times)), index, directions])
        (a, b, c), *_ = np.linalg.lstsq(basis, times, rcond=None)
    else:
        basis = np.column_stack([np.ones(len(times)), directions])
        (a, c), *_ = np.linalg.lstsq(basis, times - slope * index, rcond=None)
        b = slope
    return a, b, c


def _rising_near(fit, directions, centre):
    a, b, c = fit
    # index parity of the rising crossings in this fit
    parity = 0 if directions[0] > 0 else 1
    k = np.round((centre - a - c) / b)
    candidates = [k - 1, k, k + 1]
    candidates = [j + ((j - parity) % 2) for j in candidates]
    times = [a + b * j + c for j in candidates]
    return min(times, key=lambda x: abs(x - centre))


def window_error(t, tank, centre, before=BEFORE, after=AFTER):
    """Timing error of the window, its correction and the tank's half period.

    The error is the rising tank crossing expected at the window centre from
    the crossings before the window, less the centre, so a late tank gives a
    positive error. The correction is how far the window pulled that
    crossing, from the crossings after the window with the same half period.
    """
    t = np.asarray(t, dtype=float)
    tank = np.asarray(tank, dtype=float)
    if len(t) < 4 or centre + after[1] > t[-1] or centre - before[0] < t[0]:
        raise measure.MeasureError(f"the tank record does not cover the window at {centre * 1e9:.4f} ns "
                                   "with the crossings around it")
    times, directions = _crossings_in(t, tank, centre - before[0], centre - before[1])
    fit = _half_cycle_fit(times, directions)
    free = _rising_near(fit, directions, centre)
    times_after, directions_after = _crossings_in(t, tank, centre + after[0], centre + after[1])
    fit_after = _half_cycle_fit(times_after, directions_after, slope=fit[1])
    pulled = _rising_near(fit_after, directions_after, free)
    return free - centre, free - pulled, fit[1]


def residue_flip(errors, residues, offset):
    """Timing error at which the residue equals the comparator's offset.

    errors and residues are two windows of the same code. Returns the flip,
    the residue's own zero and its slope in V/s.
    """
    errors = np.asarray(errors, dtype=float)
    residues = np.asarray(residues, dtype=float)
    if errors.shape != (2,) or residues.shape != (2,):
        raise measure.MeasureError("two errors and two residues are needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(residues)) and np.isfinite(offset)):
        raise measure.MeasureError("the errors, residues or offset hold NaN or infinite values")
    spread = abs(errors[1] - errors[0])
    if spread < 1e-12:
        raise measure.MeasureError("the two windows lie less than 1 ps apart")
    slope = (residues[1] - residues[0]) / (errors[1] - errors[0])
    if slope >= 0:
        raise measure.MeasureError("the residue does not fall with a late error")
    zero = errors[0] - residues[0] / slope
    flip = zero + offset / slope
    if flip < errors.min() - EXTRAPOLATION * spread or flip > errors.max() + EXTRAPOLATION * spread:
        raise measure.MeasureError(f"the flip at {flip * 1e12:+.2f} ps lies too far outside the windows "
                                   f"at {errors.min() * 1e12:+.2f} and {errors.max() * 1e12:+.2f} ps")
    return flip, zero, slope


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


def held_code(unit, beta, tank_period, bits=FRACTION_BITS):
    """Timing offset of a code held one fractional step off the tracked frequency.

    The frequency error drifts the tank by unit / 2^bits of N tank periods a
    reference cycle, and sharing pulls back beta of the error, so the error
    rests at the drift over beta.
    """
    if not (np.isfinite(unit) and np.isfinite(beta) and np.isfinite(tank_period)):
        raise measure.MeasureError("the unit, beta or period is not finite")
    if unit <= 0 or tank_period <= 0:
        raise measure.MeasureError("the unit and the period must be positive")
    if not 0 < beta < 1:
        raise measure.MeasureError(f"beta {beta:.3f} lies outside 0 to 1")
    return unit / 2 ** bits * N * tank_period / beta


def static_offset(flips, held):
    """Worst of the codes, each the flip moved away from the window by its held-code term.

    Returns the magnitude and the index of the code that sets it.
    """
    flips = np.asarray(flips, dtype=float)
    held = np.asarray(held, dtype=float)
    if flips.ndim != 1 or flips.shape != held.shape or len(flips) == 0:
        raise measure.MeasureError("one flip and one held-code term a code are needed")
    if not (np.all(np.isfinite(flips)) and np.all(np.isfinite(held))):
        raise measure.MeasureError("the flips or held-code terms hold NaN or infinite values")
    if np.any(held < 0):
        raise measure.MeasureError("a held-code term is negative")
    totals = np.abs(flips) + held
    worst = int(np.argmax(totals))
    return float(totals[worst]), worst


# decks

def code_drive(code, fine):
    coarse = "\n".join(f"vc{k} c{k}_drive 0 {{{'vdd' if code >> k & 1 else 0}}}\n"
                       f"rc{k} c{k}_drive c{k} 250" for k in range(7))
    units = "\n".join(f"vf{k} f{k}_drive 0 {{{'vdd' if k < fine else 0}}}\n"
                      f"rf{k} f{k}_drive f{k} 1k" for k in range(FINE_UNITS))
    return coarse + "\n" + units


def tank_deck(title, code, fine, rise, step, stop, saves="", high=cell.CLK_HIGH):
    """The cell bench's tank with sharing enabled and one clock edge."""
    vcc, vdd = spice.param("vcc"), spice.param("vdd")
    deck = spice.Deck(title, cells=cell.CELLS)
    deck.add(f"""
* supplies
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}

* control bits from logic outputs
ven en_drive 0 {{vdd}}
ren en_drive en 1k
vosc osc_drive 0 {{vdd}}
rosc osc_drive en_osc 1k
vfd fd 0 0
{code_drive(code, fine)}

* squared reference from a driver of about 150 ohm
vclk clk_drive 0 {cell.clock_source([rise], vdd, high, stop)}
rclk clk_drive clk 150

xcoil tank_p tank_n vcc coil
{cell.VCO}{cell.DUT}{cell.bias_and_loads()}
.ic v(tank_p)={vcc + cell.START_OFFSET:.4f} v(tank_n)={vcc - cell.START_OFFSET:.4f}
.options method=trap
.save v(tank_p) v(tank_n) v(res_p) v(res_n) v(xshare.gate) v(clk) v(vb)
{saves}
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
""")
    return deck


def sar_deck(vdd, vb):
    """Residue comparator on copies of the preset capacitors and switches,
    its input set by successive approximation about vb."""
    period = SAR_PERIOD
    clock, preset = [(0, 0)], [(0, vdd)]
    for j in range(SAR_CYCLES):
        begin = START + j * period
        preset += [(begin + SAR_OPEN, vdd), (begin + SAR_OPEN + EDGE, 0),
                   (begin + period - 0.1e-9, 0), (begin + period - 0.1e-9 + EDGE, vdd)]
        clock += [(begin + SAR_CLOCK, 0), (begin + SAR_CLOCK + EDGE, vdd),
                  (begin + period - 0.05e-9, vdd), (begin + period - 0.05e-9 + EDGE, 0)]
    gain = comparator.sar_gain(period, SAR_CYCLES, SAR_STROBE, 0.1e-9, SAR_RANGE)
    start = comparator.sar_start(SAR_RANGE)
    deck = spice.Deck("lace-tank residue comparator flip", cells=["strongarm"])
    deck.add(f"""
vvdd vdd 0 {{vdd}}
vvdrive vdrive 0 {{vdd}}

* rclk through the pulse generator's inverting path, and the preset switch drive as the cell gives it
vrclk rclk_src 0 {comparator.pwl([(time, vdd - level) for time, level in clock])}
{comparator.residue_clock_driver("rclk", "rclk_src", "vdrive")}
vpre pre 0 {comparator.pwl(preset)}
xpre1n pre_b pre 0 0 sg13_lv_nmos w=2u l=0.13u
xpre1p pre_b pre vdrive vdrive sg13_lv_pmos w=4u l=0.13u
xpre2n preset pre_b 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xpre2p preset pre_b vdrive vdrive sg13_lv_pmos w=16u l=0.13u ng=4

* successive approximation about vb from the tank runs
vgain gain 0 {comparator.pwl(gain)}
bsar 0 level i={{v(gain)*(v(res)>v(resb) ? -1 : 1)}}
csar level 0 1
rsar level 0 1e12
bsp sp 0 v={{{vb:.5f}+0.5*(v(level)+{start})}}
bsn sn 0 v={{{vb:.5f}-0.5*(v(level)+{start})}}

* preset capacitors and switches of the charge-sharing cell
xcp inp 0 cap_cmim w=40u l=40u
xcn inn 0 cap_cmim w=40u l=40u
xsp inp preset sp 0 sg13_lv_nmos w=20u l=0.13u ng=5
xsn inn preset sn 0 sg13_lv_nmos w=20u l=0.13u ng=5
xwp inp 0 cparasitic c=5f
xwn inn 0 cparasitic c=5f

{COMPARATOR_DUT}
* deserialiser input on res, as in the top level
{comparator.deserialiser_load("res", "vdrive")}.options method=trap
.save v(rclk) v(inp) v(inn) v(res) v(resb)
.tran {SAR_STEP:.0e} {START + SAR_CYCLES * period:.6e} 0 {SAR_STEP:.0e}
""")
    reads = [START + j * period + SAR_CLOCK for j in range(SAR_CYCLES)]
    return deck, reads, SAR_STROBE - SAR_CLOCK


def comparator_offset(raw, reads, wait, vdd):
    t = np.asarray(raw["time"])
    difference = np.asarray(raw["v(inp)"]) - np.asarray(raw["v(inn)"])
    out = np.asarray(raw["v(res)"]) - np.asarray(raw["v(resb)"])
    inputs = np.interp(np.array(reads) - 20e-12, t, difference)
    settled = np.interp(np.array(reads) + wait, t, out)
    return comparator.flip_point(inputs, settled, vdd)


# runs

def simulate(build, name, folder):
    for solver in cell.SOLVERS:
        try:
            return spice.run(build(solver), name, folder=folder)
        except spice.SimulationError:
            log = folder / f"{name}.log"
            if solver == cell.SOLVERS[-1] or cell.OP_FAILED not in log.read_text(errors="replace"):
                raise
            print(f"{name}: operating point failed, run again with {cell.SOLVERS[-1]}", file=sys.stderr)


def with_solver(deck, solver):
    if solver:
        deck.add(f".options {solver}")
    return deck


def measure_code(code, vdd, folder, log):
    cpu = 0.0

    # aiming run
    stop = AIM_EDGE + AIM_AFTER
    raw = simulate(lambda solver: with_solver(tank_deck(f"lace-tank offset aim at code {code}", code, FINE,
                                                        AIM_EDGE, AIM_STEP, stop), solver),
                   f"offset_c{code}_aim", folder)
    cpu += raw.cpu_seconds
    t = raw["time"]
    tank = raw["v(tank_p)"] - raw["v(tank_n)"]
    centre, _, delay = cell.window_timing(raw, vdd)
    if centre < EVENT + 0.05e-9:
        raise BenchError(f"the aiming window at {centre * 1e9:.4f} ns comes before the event time")
    times, directions = _crossings_in(t, tank, AIM_EDGE - 0.55e-9, AIM_EDGE)
    fit = _half_cycle_fit(times, directions)
    # trap runs the tank slow by (omega h)^2 / 12 at the coarse step
    omega = np.pi / fit[1]
    stretch = 1 + ((omega * AIM_STEP) ** 2 - (omega * STEP) ** 2) / 12
    target = _rising_near(fit, directions, EVENT) / stretch

    # the second window is placed from the error that the first one met
    rows = []
    rise = target - FIRST_ERROR - delay
    for k, fine in enumerate((FINE, FINE + FINE_STEP)):
        if k:
            rise -= SECOND_ERROR - rows[0][0]
        stop = rise + delay + STOP_AFTER
        raw = None
        for nudge in (0.0, 0.3e-12, 0.7e-12):
            try:
                raw = simulate(lambda solver: with_solver(tank_deck(
                    f"lace-tank offset at code {code}, fine {fine}", code, fine, rise + nudge, STEP, stop),
                    solver), f"offset_c{code}_e{k}", folder)
                break
            except spice.SimulationError as failure:
                if "Timestep too small" not in str(failure) or nudge == 0.7e-12:
                    raise
        cpu += raw.cpu_seconds
        t = raw["time"]
        tank = raw["v(tank_p)"] - raw["v(tank_n)"]
        centre, width, _ = cell.window_timing(raw, vdd)
        error, correction, half_period = window_error(t, tank, centre)
        keep = (t > centre + RESIDUE[0]) & (t < centre + RESIDUE[1])
        residue = float(np.mean(raw["v(res_p)"][keep] - raw["v(res_n)"][keep]))
        vb = float(np.interp(centre - 0.3e-9, t, raw["v(vb)"]))
        rows.append((error, correction, residue, half_period, vb, width))
        log(f"code {code}, fine {fine}: error {error * 1e12:+7.3f} ps, "
            f"correction {correction * 1e12:+6.3f} ps, residue {residue * 1e3:+8.3f} mV, "
            f"window {width * 1e12:.1f} ps, vb {vb * 1e3:.1f} mV")
    (e1, c1, r1, h1, vb, _), (e2, c2, r2, h2, _, _) = rows
    beta = (c2 - c1) / (e2 - e1)
    unit = fine_unit(h1, h2, FINE_STEP)
    return dict(errors=(e1, e2), residues=(r1, r2), beta=beta, unit=unit, period=2 * h1, vb=vb, cpu=cpu)


def main():
    started = time.process_time()
    vdd = spice.param("vdd")
    folder = spice.run_dir("offset")
    log = lambda text: print(f"# {text}", file=sys.stderr, flush=True)  # noqa: E731
    cpu = 0.0

    results = {}
    for code in CODES:
        results[code] = measure_code(code, vdd, folder, log)
        cpu += results[code]["cpu"]

    # residue comparator offset on the preset capacitors, about the measured vb
    vb = float(np.mean([r["vb"] for r in results.values()]))
    deck, reads, wait = sar_deck(vdd, vb)
    raw = spice.run(deck, "offset_comparator", folder=folder)
    cpu += raw.cpu_seconds
    offset = comparator_offset(raw, reads, wait, vdd)
    log(f"residue comparator flips at {offset * 1e3:+.4f} mV about vb {vb * 1e3:.1f} mV")

    flips, held = [], []
    for code in CODES:
        r = results[code]
        flip, zero, slope = residue_flip(r["errors"], r["residues"], offset)
        term = held_code(r["unit"], r["beta"], r["period"])
        flips.append(flip)
        held.append(term)
        r.update(flip=flip, zero=zero, slope=slope, held=term)
        log(f"code {code}: residue zero {zero * 1e12:+.3f} ps, {-slope * 1e-12 * 1e3:.2f} mV/ps, "
            f"flip {flip * 1e12:+.3f} ps, beta {r['beta']:.4f}, unit {r['unit'] * 1e6:.1f} ppm, "
            f"held code {term * 1e12:.3f} ps")
    worst, index = static_offset(flips, held)

    print(f"static_ps = {worst * 1e12:.4f}")
    print(f"worst_code = {CODES[index]}")
    for code in CODES:
        r = results[code]
        print(f"flip_c{code}_ps = {r['flip'] * 1e12:.4f}")
        print(f"residue_zero_c{code}_ps = {r['zero'] * 1e12:.4f}")
        print(f"held_c{code}_ps = {r['held'] * 1e12:.4f}")
        print(f"beta_c{code} = {r['beta']:.4f}")
        print(f"unit_c{code}_ppm = {r['unit'] * 1e6:.2f}")
        print(f"residue_gain_c{code}_mv_per_ps = {-r['slope'] * 1e-12 * 1e3:.4f}")
    print(f"comparator_offset_mv = {offset * 1e3:.4f}")
    print(f"cpu_s = {cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, BenchError, cell.BenchError) as failure:
        print(f"offset bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
