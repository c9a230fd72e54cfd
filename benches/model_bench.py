import importlib.util
import json
import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacetank import decks, locking, measure, spice  # noqa: E402
from model import noise, oscillator, tracking  # noqa: E402


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cell = bench_module("cell")
refsq = bench_module("refsq")
tuning = bench_module("tuning")

FREF = 156.25e6
N = 32
TREF = 1 / FREF
FINE_UNITS = 63
FINE = 32

# Beta, the window lag and the rest point at the band ends. A short run with
# sharing off places the windows, and each run with sharing on holds one
# window, aimed about the residue's zero. Runs are added at the residue's zero
# while fewer than three windows lie within 4 ps of it.
CODES = (0, 127)
AIMS = (1.5e-12, -2e-12, 5e-12)
PROBE_RUNS = 5
PROBE_STEP = 2e-12
OFF_STOP = cell.EVENT + 0.1e-9
# the crossings that give the correction end 0.42 ns after the window centre
PROBE_AFTER = 0.5e-9
NEAR_REST = 4e-12

# The polarity read's delay after the window centre is found by bisection on
# the timing error at which the read lands on the tank's next crossing and
# the polarity flips, at the lowest code, where the taps swing most. The range
# reaches before the centre, since the residue that a window leaves on the
# taps can decide a read near the crossing. The first trial starts near the
# delay of this bench's earlier runs, and each trial is aimed with the pull
# that the trials before it met, so the bracket closes in fewer runs.
READ_CODE = CODES[0]
READ_RANGE = (-30e-12, 98e-12)
READ_GUESS = 58e-12
READ_STEP = 6e-12
READ_TRIALS = 8
READ_RESOLUTION = 6e-12
READ_AFTER = 0.65e-9
READ_SETTLE = 0.35e-9
LATCH_SAVES = ".save v(xpolarity.latp) v(xpolarity.latn)"

# delay from the clock source's edge to the window centre, from this bench's
# runs, a first guess that the first window's run corrects
WINDOW_DELAY = {"tt": 338e-12, "ss": 465e-12, "ff": 254e-12}

# oscillator at mid-band
OSCILLATOR_CODE = 64
FINE_STEP = 8
SHORT_STEP = 4e-12
SHORT_STOP = 3.3e-9
SHORT_WINDOW = (1.3e-9, 3.3e-9)

# The drift is taken 10 C downward where upward would leave the specified
# temperature range.
DRIFT = 10.0
HOT_LIMIT = 95.0

# Kicks of 10 fC into tank_p, each 8 ps long, five cycles apart. The phase
# advances by a golden share of a cycle from kick to kick, so any number of
# kicks spreads over the cycle. Crossings within 0.35 ns of a kick are left
# out while the amplitude recovers.
KICK_STEP = 4e-12
KICK_CHARGE = 10e-15
KICK_WIDTH = 8e-12
KICK_EDGE = 2e-12
KICKS = 20
KICK_START = 1.6e-9
KICK_CYCLES = 5
KICK_SETTLE = 0.35e-9
PERIOD_GUESS = 200e-12
GOLDEN = (np.sqrt(5) - 1) / 2

# bias points of the noise runs over one cycle
PHASES = 8
SENSE = 1e-3
CHOKE = 1e3
NOISE_SWEEP = "dec 2 1k 10g"
FLICKER_AT = (1e3, 1e6)

# reference path
REFERENCE_DBC = -145.0
REFERENCE_DBM = -6.0
# every stage trips between 0.4 and 0.6 of vdd at every corner
TRIP_TOP = 0.75
PULSE_STAGES = (("clk", "xpulse.clk_b", "falling"), ("xpulse.clk_b", "xpulse.request", "rising"),
                ("xpulse.request", "xpulse.win_b", "falling"), ("xpulse.win_b", "win", "rising"))
FORMER_STAGES = (("win", "xshare.lead", "falling"), ("xshare.lead", "xshare.window_open", "rising"),
                 ("xshare.window_open", "xshare.window_b", "falling"), ("xshare.window_b", "xshare.gate", "rising"))

# jitter
BAND = (10e3, 100e6)
OFFSETS = np.geomspace(1e3, 1.2e8, 2000)
RUN_LENGTH = 4


# Standby exit. The bias sleeps in its low-power mode for SLEEP_STOP, as in
# the bias bench, and the wake run starts from that state. The squarer, the
# bias and the oscillator are all released at WAKE_AT.
SLEEP_AT = 5e-9
SLEEP_STEP = 1e-9
SLEEP_STOP = 1e-6
WAKE_AT = 1e-9
WAKE_STEP = 10e-12
# a stop on the step grid once ended the run with too small a timestep
WAKE_STOP = 46.995e-9
LEVEL_SPAN = 2e-9
LEVEL_BEFORE = 8e-9
WAKE_SEED = 5
NOISE_STEP = 25e-12
NOISE_FOR = 20e-9
VB_WITHIN = 1e-3
AMPLITUDE_WITHIN = 0.02
EDGE_WITHIN = 2e-12
PEAKS_KEPT = 8

# relock from standby, the logic closed around the locking map
RTL = ROOT / "rtl"
LOGIC_SOURCES = [RTL / name for name in ("synchroniser.sv", "band_counter.sv", "reference_watchdog.sv",
                                         "tracking_loop.sv", "lacetank_logic.sv")]
RELOCK_HARNESS = RTL / "bench" / "lacetank_logic_harness.sv"
RELOCK_PHASES = 6
RELOCK_SEED = 7
RELOCK_SEEDS = [7]
# relock is slowest at the lowest reference, and the plan's design drift is 250 ppm
RELOCK_REFERENCE = 153.125e6
RELOCK_DESIGN_DRIFT_PPM = 250.0
# band step of the relock plant in fine units, whose hop thresholds lie S/2 + 2
# units either side of mid-range
RELOCK_BAND_STEP = 40


class BenchError(RuntimeError):
    pass


def log(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def heating(code):
    """Temperature rise of the oscillator's pair and tail while it runs."""
    share = code / 127
    pair = tuning.PAIR_HEATING[0] + share * (tuning.PAIR_HEATING[1] - tuning.PAIR_HEATING[0])
    tail = tuning.TAIL_HEATING[0] + share * (tuning.TAIL_HEATING[1] - tuning.TAIL_HEATING[0])
    return f"v(xvco.xq1.t)={pair:.3f} v(xvco.xq2.t)={pair:.3f} v(xvco.xq4.t)={tail:.3f}"


def start_lines(code, vcc):
    offset = tuning.START_OFFSET.get(spice.corner(), tuning.START_OFFSET["tt"])
    return (f".ic v(tank_p)={vcc + offset:.4f} v(tank_n)={vcc - offset:.4f}\n"
            f".ic {heating(code)}\n")


def oscillator_lines(code, fine, bias_last=False, osc_drive="{vdd}", lp_drive="0"):
    coarse = "\n".join(f"vc{k} c{k}_drive 0 {{{'vdd' if code >> k & 1 else 0}}}\n"
                       f"rc{k} c{k}_drive c{k} 250" for k in range(7))
    units = "\n".join(f"vf{k} f{k}_drive 0 {{{'vdd' if k < fine else 0}}}\n"
                      f"rf{k} f{k}_drive f{k} 1k" for k in range(FINE_UNITS))
    return f"""
* supplies
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}

* control bits from logic outputs
vosc osc_drive 0 {osc_drive}
rosc osc_drive en_osc 1k
vfd fd 0 0
{coarse}
{units}

xcoil tank_p tank_n vcc coil
{cell.VCO}
{"" if bias_last else bias_lines(lp_drive)}* charge-sharing cell with sharing off and the preset on, polarity comparator on its taps
vwin win_drive 0 0
rwin win_drive win 1k
vpre pre_drive 0 {{vdd}}
rpre pre_drive pre 1k
xshare tank_p tank_n win pre vb vt res_p res_n tap_p tap_n vdd 0 share
vpclk pclk_drive 0 0
rpclk pclk_drive pclk 1k
xpolarity tap_p tap_n pclk vdd pol polb vdd 0 polarity

* CML divider and buffer inputs
xlbuf_p tank_p 0 cap_cmim w=5.1u l=5.1u
xlbuf_n tank_n 0 cap_cmim w=5.1u l=5.1u
xldiv_p tank_p 0 cap_cmim w=5.1u l=5.1u
xldiv_n tank_n 0 cap_cmim w=5.1u l=5.1u

* estimated wire loads
xwtank_p tank_p 0 cparasitic c=20f
xwtank_n tank_n 0 cparasitic c=20f
xwtap_p tap_p 0 cparasitic c=5f
xwtap_n tap_n 0 cparasitic c=5f
xwres_p res_p 0 cparasitic c=5f
xwres_n res_n 0 cparasitic c=5f
xwvb vb 0 cparasitic c=20f
xwvt vt 0 cparasitic c=20f
xwib_vco ib_vco 0 cparasitic c=20f
{bias_lines(lp_drive) if bias_last else ""}"""


OSCILLATOR_CELLS = ["coil", "vco", "bias", "share", "polarity"]

# A noise deck whose operating point fails is run once more with the bias
# cell last, because KLU, the cell bench's way out, breaks .noise.
def bias_lines(lp_drive="0"):
    """The bias cell, with the receivers of ib_div and ib_buf as resistors."""
    return f"""* bias cell, with the receivers of ib_div and ib_buf as resistors
xbias en_bias lp vb vt ib_vco ib_div ib_buf vcc vdd 0 bias
ven_bias en_bias_drive 0 {{vdd}}
ren_bias en_bias_drive en_bias 1k
vlp lp_drive 0 {lp_drive}
rlp lp_drive lp 1k
rib_div ib_div 0 8k
rib_buf ib_buf 0 8k

"""


def kick_times():
    step = (KICK_CYCLES + GOLDEN) * PERIOD_GUESS
    return KICK_START + step * np.arange(KICKS)


def kick_source(times):
    rate = KICK_CHARGE / (KICK_WIDTH - KICK_EDGE)
    points = ["0 0"]
    for centre in times:
        start = centre - KICK_WIDTH / 2
        points += [f"{start * 1e12:.1f}p 0", f"{(start + KICK_EDGE) * 1e12:.1f}p {rate:.5g}",
                   f"{(start + KICK_WIDTH - KICK_EDGE) * 1e12:.1f}p {rate:.5g}",
                   f"{(start + KICK_WIDTH) * 1e12:.1f}p 0"]
    return "pwl(" + " ".join(points) + ")"


def oscillator_deck(title, code, fine, step, stop, extra=""):
    vcc = spice.param("vcc")
    deck = spice.Deck(title, cells=OSCILLATOR_CELLS)
    deck.add(oscillator_lines(code, fine))
    deck.add(f"""{extra}
{start_lines(code, vcc)}
.options method=trap
.save v(tank_p) v(tank_n) v(xvco.base_p) v(xvco.base_n) v(xvco.emitter)
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
""")
    return deck


def rising(raw, start=0.0, stop=np.inf):
    t = raw["time"]
    times = measure.crossings(t, raw["v(tank_p)"] - raw["v(tank_n)"], 0.0, "rising")
    return times[(times >= start) & (times <= stop)]


def frequency(raw, window):
    times = rising(raw, *window)
    if len(times) < 4:
        raise BenchError(f"only {len(times)} rising crossings in {window}")
    return (len(times) - 1) / (times[-1] - times[0])


class Cpu:
    def __init__(self):
        self.seconds = 0.0

    def run(self, deck, name, folder):
        # a failed run's CPU is counted before its error goes on
        before = child_cpu_seconds()
        try:
            raw = spice.run(deck, name, folder=folder)
        except spice.SimulationError:
            seconds = child_cpu_seconds() - before
            self.seconds += seconds
            log(f"{name}: failed after {seconds:.1f} s")
            raise
        seconds = child_cpu_seconds() - before
        self.seconds += seconds
        log(f"{name}: {seconds:.1f} s")
        return raw


# oscillator gain, drift and impulse sensitivity

def gain_and_drift(cpu, folder):
    temperature = spice.temperature()
    other = temperature + DRIFT if temperature + DRIFT <= HOT_LIMIT else temperature - DRIFT
    base = cpu.run(oscillator_deck("lace-tank oscillator, fine at mid-range", OSCILLATOR_CODE, FINE,
                                   SHORT_STEP, SHORT_STOP), "osc_base", folder)
    stepped = cpu.run(oscillator_deck(f"lace-tank oscillator, fine {FINE_STEP} units up", OSCILLATOR_CODE,
                                      FINE + FINE_STEP, SHORT_STEP, SHORT_STOP), "osc_fine", folder)
    moved = cpu.run(oscillator_deck(f"lace-tank oscillator at {other:g} C", OSCILLATOR_CODE, FINE,
                                    SHORT_STEP, SHORT_STOP, f".temp {other:g}"), "osc_drift", folder)
    f_base, f_fine, f_moved = (frequency(raw, SHORT_WINDOW) for raw in (base, stepped, moved))
    unit = (f_base / f_fine - 1) / FINE_STEP
    drift = (f_moved / f_base - 1) * DRIFT / (other - temperature)
    if unit <= 0:
        raise BenchError(f"the fine bank raises the frequency ({unit * 1e6:.1f} ppm a unit)")
    return dict(f_base=f_base, unit=unit, drift=drift)


def sensitivity(cpu, folder):
    kicks = kick_times()
    stop = kicks[-1] + (KICK_CYCLES + 2) * PERIOD_GUESS
    raw = cpu.run(oscillator_deck("lace-tank oscillator with charge kicks", OSCILLATOR_CODE, FINE,
                                  KICK_STEP, stop, f"ikick 0 tank_p {kick_source(kicks)}"),
                  "osc_kicks", folder)
    crossings = rising(raw, 0.8e-9)
    shifts, period, phases = oscillator.kick_shifts(crossings, kicks, KICK_SETTLE)
    fit = oscillator.fit_sensitivity(phases, shifts, KICK_CHARGE)
    return raw, fit, period, crossings


def bias_points(raw, crossings, period):
    """Node voltages at evenly spaced phases of the last cycle before the first kick."""
    first = crossings[crossings < kick_times()[0] - period][-1]
    instants = first + period * np.arange(PHASES) / PHASES
    t = raw["time"]
    names = ("v(tank_p)", "v(tank_n)", "v(xvco.base_p)", "v(xvco.base_n)", "v(xvco.emitter)")
    return [dict(zip(("tank_p", "tank_n", "base_p", "base_n", "emitter"),
                     (float(measure.sample(t, raw[name], [instant])[0]) for name in names)))
            for instant in instants]


HOLDS = (("vhold_p", "tank_p"), ("vhold_n", "tank_n"), ("vbase_p", "base_p"), ("vbase_n", "base_n"),
         ("vemitter", "emitter"))


def noise_deck(points, bias_last=False):
    """The oscillator held at each bias point of its cycle in turn, one noise analysis a point.

    The tank nodes are held through a noiseless sense resistor, so the noise
    across it is each node's short-circuit noise current. The bases and the
    emitter are held through chokes, which set their DC level and leave them
    free at the noise frequencies. Every point is one alter of the holds in
    the same session, so the kit's models load once.
    """
    first = points[0]
    deck = spice.Deck("lace-tank oscillator noise at the bias points of its cycle", cells=OSCILLATOR_CELLS)
    deck.add(oscillator_lines(OSCILLATOR_CODE, FINE, bias_last))
    # the first point is the deck's own analysis, which the batch run writes out
    analyses = ["run\n"]
    for k, point in enumerate(points):
        if k:
            analyses.append("".join(f"alter {source} dc = {point[key]:.6f}\n" for source, key in HOLDS)
                            + f"noise v(tank_p) vhold_p {NOISE_SWEEP}\n")
        analyses.append(f"setplot noise{2 * k + 1}\nwrite {noise_name(k)}_spectrum.raw onoise_spectrum\n")
    deck.add(f"""
vhold_p hold_p 0 dc {first['tank_p']:.6f} ac 1
rsense_p tank_p hold_p {SENSE} noisy=0
vhold_n hold_n 0 dc {first['tank_n']:.6f}
rsense_n tank_n hold_n {SENSE} noisy=0
lbase_p xvco.base_p choke_base_p {CHOKE}
vbase_p choke_base_p 0 dc {first['base_p']:.6f}
lbase_n xvco.base_n choke_base_n {CHOKE}
vbase_n choke_base_n 0 dc {first['base_n']:.6f}
lemitter xvco.emitter choke_emitter {CHOKE}
vemitter choke_emitter 0 dc {first['emitter']:.6f}

* The pair and the tail start from their running temperature rise, since
* from no rise at -40 C their self-heating can reach a NaN and fail the
* operating point.
.nodeset {heating(OSCILLATOR_CODE)}
.noise v(tank_p) vhold_p {NOISE_SWEEP}
.control
{"".join(analyses)}.endc
""")
    return deck


NOISE_RUN = "noise_points"


def noise_name(k):
    return f"noise_{k:02d}"


def noise_sources(cpu, folder, points, f_osc):
    """Short-circuit noise of tank_p at each bias point, white near f_osc and flicker below 1 MHz."""
    for k in range(len(points)):
        spectrum = folder / f"{noise_name(k)}_spectrum.raw"
        if spectrum.exists():
            spectrum.unlink()
    noise_run(cpu, lambda bias_last: noise_deck(points, bias_last), NOISE_RUN, folder)
    white, flicker = [], []
    for k in range(len(points)):
        name = noise_name(k)
        spectrum = folder / f"{name}_spectrum.raw"
        if not spectrum.exists():
            raise BenchError(f"the noise run wrote no spectrum at bias point {k}")
        raw = spice.Raw(spice.read_raw(spectrum))
        frequencies = np.real(raw["frequency"])
        current = (np.abs(raw["onoise_spectrum"]) / SENSE) ** 2
        if len(frequencies) < 4 or frequencies[-1] < f_osc or not np.all(np.isfinite(current)):
            raise BenchError(f"{name} does not reach {f_osc / 1e9:.2f} GHz or holds NaN")
        white.append(float(np.exp(np.interp(np.log(f_osc), np.log(frequencies), np.log(current)))))
        flicker.append(flicker_fit(frequencies, current, name))
    return oscillator.Sources(np.array(white), np.array(flicker))


def flicker_fit(frequencies, current, name):
    """K of a density W + K/f fitted over FLICKER_AT, which must not come out negative."""
    keep = (frequencies >= FLICKER_AT[0] * 0.99) & (frequencies <= FLICKER_AT[1] * 1.01)
    if keep.sum() < 3:
        raise BenchError(f"{name} has fewer than three points from {FLICKER_AT[0]:g} to {FLICKER_AT[1]:g} Hz")
    design = np.vstack([np.ones(keep.sum()), 1 / frequencies[keep]]).T
    (floor, coefficient), *_ = np.linalg.lstsq(design, current[keep], rcond=None)

    # A density flat within 0.1% has no flicker that the fit can resolve.
    if coefficient < 0 and -coefficient / FLICKER_AT[0] > 1e-3 * floor:
        raise BenchError(f"{name} falls toward low frequencies, so its flicker fit is negative")
    return float(max(coefficient, 0.0))


def noise_run(cpu, build, name, folder):
    """Run the deck that build(bias_last) writes, with the bias cell last if its operating point fails."""
    for bias_last in (False, True):
        try:
            return cpu.run(build(bias_last), name, folder)
        except spice.SimulationError:
            text = (Path(folder) / f"{name}.log").read_text(errors="replace")
            if bias_last or cell.OP_FAILED not in text:
                raise
            log(f"{name}: operating point failed, run again with the bias cell last")


# beta and the window lag

def simulate(cpu, build, name, folder):
    """Run the deck that build(solver) writes, with KLU if its operating point fails."""
    for solver in cell.SOLVERS:
        try:
            return cpu.run(build(solver), name, folder)
        except spice.SimulationError:
            text = (Path(folder) / f"{name}.log").read_text(errors="replace")
            if solver == cell.SOLVERS[-1] or cell.OP_FAILED not in text:
                raise
            log(f"{name}: operating point failed, run again with {cell.SOLVERS[-1]}")


def window_residue(raw, centre):
    """Residue (V) between the preset capacitors after the window, before the comparator reads it."""
    t = raw["time"]
    keep = (t > centre + cell.RESIDUE[0]) & (t < centre + cell.RESIDUE[1])
    if np.count_nonzero(keep) < 3:
        raise BenchError(f"the run ends before the residue after the window at {centre * 1e9:.4f} ns")
    return float(np.mean(raw["v(res_p)"][keep] - raw["v(res_n)"][keep]))


def probe_code(code, cpu, folder, placement, unit):
    """Errors, corrections and residues of single windows at one coarse code."""
    vdd = spice.param("vdd")
    reference = simulate(cpu, lambda solver: cell.tank_deck(
        f"lace-tank cell at code {code}, sharing off", code, False, [cell.EVENT - placement["delay"]], "",
        solver, step=PROBE_STEP, stop=OFF_STOP), f"probe_c{code}_off", folder)
    rises = measure.crossings(reference["time"], reference["v(tank_p)"] - reference["v(tank_n)"], 0.0, "rising")
    target = cell.crossing_near(rises, cell.EVENT)
    half = 0.5 * float(np.mean(np.diff(rises[rises > cell.BEFORE[0]])))

    # The run with sharing off places the first window only. With sharing on
    # the pulse generator and the preset load the tank from the start, so
    # each later window is placed from the crossing that the last run found.
    errors, corrections, residues = [], [], []
    aims = list(AIMS)
    runs = {}
    for k in range(PROBE_RUNS):
        if k >= len(aims):
            flip, _ = locking.residue_flip(errors, residues)
            if np.count_nonzero(np.abs(np.array(errors) - flip) <= NEAR_REST) >= 3:
                break
            aims.append(flip)
        rise = target - aims[k] - placement["delay"]

        # An aim whose clock edge rounds to one already run gives that run's
        # window again, so its results are taken over.
        edge = round(decks.edge_start(rise) * 1e12)
        if edge not in runs:
            raw = simulate(cpu, lambda solver: cell.tank_deck(
                f"lace-tank cell at code {code}, error {aims[k] * 1e12:+.1f} ps", code, True, [rise],
                LATCH_SAVES, solver, step=PROBE_STEP, stop=cell.EVENT + PROBE_AFTER),
                f"probe_c{code}_w{k}", folder)
            runs[edge] = probe_window(raw, vdd, code, aims[k])
        else:
            log(f"code {code}: the window aimed {aims[k] * 1e12:+.2f} ps has the clock edge of an earlier run")
        centre, width, polarity, error, correction, residue = runs[edge]
        # the delay is taken from the source's edge, since the clock node lags it by its own RC
        placement["delay"] = centre - rise
        if placement.setdefault("polarity", polarity) != polarity:
            raise BenchError(f"a window {aims[k] * 1e12:+.1f} ps from the rising crossing at code {code} "
                             "reads the other polarity")
        errors.append(error)
        corrections.append(correction)
        residues.append(residue)
        target = centre + errors[-1]
        placement[code] = (target, half)
        log(f"code {code}: aim {aims[k] * 1e12:+.2f} ps, error {errors[-1] * 1e12:+.2f} ps, correction "
            f"{corrections[-1] * 1e12:+.3f} ps, residue {residues[-1] * 1e3:+.2f} mV, window {width * 1e12:.1f} ps")
    return np.array(errors), np.array(corrections), np.array(residues)


def probe_window(raw, vdd, code, aim):
    """Window centre, width, polarity decision, error, correction and residue of one probe run."""
    centre, width, _ = cell.window_timing(raw, vdd)
    polarity = polarity_decision(raw, centre, vdd)
    if polarity is None:
        raise BenchError(f"the polarity comparator has not decided {READ_SETTLE * 1e12:.0f} ps after pclk "
                         f"on the window aimed {aim * 1e12:+.1f} ps from the rising crossing at code {code}")
    error, correction, _ = locking.window_corrections(raw["time"], raw["v(tank_p)"] - raw["v(tank_n)"], [centre])
    return centre, width, polarity, float(error[0]), float(correction[0]), window_residue(raw, centre)


def probe_rest(errors, corrections, residues, unit):
    """Residue's flip, beta, held-code term and rest point of one code's windows.

    The held-code term needs beta and beta is read about the rest point, so
    both are taken twice.
    """
    errors, corrections = np.asarray(errors, dtype=float), np.asarray(corrections, dtype=float)
    flip, _ = locking.residue_flip(errors, np.asarray(residues, dtype=float))
    rest = flip
    for _ in range(2):
        beta = locking.phase_slope(errors, corrections, rest)
        held = locking.held_code_term(unit, beta, 1 / (N * FREF))
        rest = locking.rest_point(flip, held)
    return flip, beta, held, rest


def polarity_read(cpu, folder, placement):
    """Delay after the window centre at which the polarity comparator reads the taps.

    A window whose rising crossing comes at error e meets the next, falling
    crossing at about e + T/2, and a read later than that gives the other
    polarity. Each trial places the window for one delay and keeps the half
    of the range that holds the flip.
    """
    vdd = spice.param("vdd")
    if READ_CODE not in placement:
        raise BenchError(f"no run with sharing off places the polarity read at code {READ_CODE}")
    target, half = placement[READ_CODE]

    low, high = READ_RANGE
    decided, trials, sides = {}, [], set()
    for k in range(READ_TRIALS):
        planned = read_plan(read_target(low, high, sides, k), trials) if trials else READ_GUESS
        error = planned - half
        raw = simulate(cpu, lambda solver: cell.tank_deck(
            f"lace-tank polarity read {planned * 1e12:.1f} ps after the window", READ_CODE, True,
            [target - error - placement["delay"]], LATCH_SAVES, solver, step=PROBE_STEP,
            stop=cell.EVENT + READ_AFTER), f"read_{k}", folder)
        # The window pulls the tank toward the falling crossing, so the crossing
        # is taken from the record after the window, not from the one before.
        centre, _, _ = cell.window_timing(raw, vdd)
        delay = next_crossing(raw, centre, half)
        decision = polarity_decision(raw, centre, vdd)
        log(f"polarity read trial {k}: aimed at {planned * 1e12:.1f} ps, next crossing {delay * 1e12:.1f} ps "
            f"after the window centre, polarity {decision}")
        # a read that has not decided lies on the crossing itself
        if decision is None:
            return delay
        decided[delay] = decision
        trials.append((planned, delay))
        # a read ahead of the next crossing still gives the rising crossing's polarity
        if decided[delay] == placement["polarity"]:
            high = min(high, delay)
            sides.add("high")
        else:
            low = max(low, delay)
            sides.add("low")
        if high - low <= READ_RESOLUTION:
            break
    return read_delay_between(decided)


def read_target(low, high, sides, count):
    """Delay that the next trial should meet.

    Once trials lie on both sides of the flip, the target is the middle of
    the bracket. Until then it lies a step beyond the trials on the found
    side, the step doubling with every trial, and never past the middle of
    what is left of the range.
    """
    if not low < high or count < 1:
        raise BenchError("a read target needs a bracket that is not empty and one trial or more")
    middle = 0.5 * (low + high)
    step = READ_STEP * 2 ** (count - 1)
    if sides == {"high"}:
        return max(middle, high - step)
    if sides == {"low"}:
        return min(middle, low + step)
    return middle


def read_plan(wanted, trials):
    """Delay to aim a trial at, so that its crossing lands on the wanted delay.

    trials holds the aimed and the met delay of every trial so far. The
    pull, met less aimed, is taken at the wanted delay by interpolation
    over the met delays, and constant beyond them.
    """
    if not trials:
        raise BenchError("a read plan needs one trial or more")
    aimed, met = (np.array(values, dtype=float) for values in zip(*sorted(trials, key=lambda trial: trial[1])))
    if not (np.all(np.isfinite(aimed)) and np.all(np.isfinite(met))):
        raise BenchError("a read trial holds NaN")
    return float(wanted - np.interp(wanted, met, met - aimed))


def next_crossing(raw, centre, half):
    """Time from the window centre to the falling zero crossing that follows the window's rising one.

    That crossing may lie up to a quarter period before the centre.
    """
    falling = measure.crossings(raw["time"], raw["v(tank_p)"] - raw["v(tank_n)"], 0.0, "falling")
    later = falling[falling > centre - half / 2]
    if len(later) == 0:
        raise BenchError(f"no falling crossing after the window at {centre * 1e9:.4f} ns")
    return float(later[0] - centre)


def polarity_decision(raw, centre, vdd):
    """Polarity decision (1 or 0) of the comparator's latch at the end of the run, None while undecided.

    The latch nodes are reset in every cycle, so unlike the output latch,
    which holds its last state until a slow decision arrives, they show the
    decision of this read alone. A falling latp gives pol low.
    """
    t = raw["time"]
    rise = measure.crossings(t, raw["v(pclk)"], vdd / 2, "rising")
    rise = rise[rise > centre - 0.1e-9]
    if len(rise) == 0:
        raise BenchError("no pclk edge after the window")
    at = t[-1]
    if at < rise[0] + READ_SETTLE:
        raise BenchError(f"the run ends {(at - rise[0]) * 1e12:.0f} ps after pclk, before the polarity decision")
    if raw["v(pclk)"][-1] < vdd / 2:
        raise BenchError("pclk falls before the end of the run")
    positive, negative = (float(raw[name][-1]) for name in ("v(xpolarity.latp)", "v(xpolarity.latn)"))
    if abs(positive - negative) < 0.5 * vdd:
        return None
    return int(positive > negative)


def read_delay_between(decided):
    """Middle of the bracket where the decision flips, from crossing times and their decisions.

    The decisions must split once, the earlier crossings one way and the
    later ones the other.
    """
    if len(decided) < 2:
        raise BenchError("the polarity read needs at least two trials")
    ordered = sorted(decided)
    values = [decided[x] for x in ordered]
    flips = [k for k in range(1, len(values)) if values[k] != values[k - 1]]
    if len(flips) != 1:
        raise BenchError(f"the polarity decision flips {len(flips)} times over the trials {values}")
    k = flips[0]
    return 0.5 * (ordered[k - 1] + ordered[k])


def window_lag(errors, corrections, rest):
    """Lag of the window as a share of the reference period, from the correction at zero error.

    The line runs through the windows within 5 ps of the rest point, as beta does.
    """
    errors, corrections = np.asarray(errors, dtype=float), np.asarray(corrections, dtype=float)
    near = np.abs(errors - rest) <= locking.SLOPE_SPAN
    if np.count_nonzero(near) < 3:
        raise BenchError("fewer than three windows near the rest point for the window lag")
    _, intercept = np.polyfit(errors[near], corrections[near], 1)
    return -float(intercept) / TREF


# reference path

def pulse_deck(title, analysis, force="", clock="dc 0", bias_last=False):
    """Pulse generator with the cell, both comparators and the bias, tank held at vcc."""
    deck = spice.Deck(title, cells=cell.CELLS)
    lines = cell.DUT.splitlines(keepends=True)
    dut = "".join(lines[1:] + lines[:1]) if bias_last else cell.DUT
    drive = "" if force else " ac 1"
    deck.add(f"""
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
vtank_p tank_p 0 {{vcc}}
vtank_n tank_n 0 {{vcc}}
ven en_drive 0 {{vdd}}
ren en_drive en 1k
vclk clk_drive 0 {clock}{drive}
rclk clk_drive clk 150 noisy=0
rib_vco ib_vco 0 8k
{force}
{dut}{cell.bias_and_loads()}
.options method=trap
{analysis}
""")
    return deck


def pulse_slopes(cpu, folder, vdd, stages):
    """Slope of each window stage's output at half vdd, on the edge that starts a window."""
    clock = cell.clock_source([0.3e-9], vdd, high=1e-9, stop=0.8e-9)
    saves = " ".join(f"v({output})" for _, output, _ in stages)
    raw = cpu.run(pulse_deck("lace-tank pulse generator edge", f".save {saves}\n.tran 1p 0.8n 0 1p",
                             clock=clock), "pulse_edge", folder)
    t = raw["time"]
    slopes = []
    for _, output, direction in stages:
        v = raw[f"v({output})"]
        at = measure.crossings(t, v, vdd / 2, direction)
        at = at[at > 0.2e-9]
        if len(at) == 0:
            raise BenchError(f"no {direction} edge of {output}")
        slopes.append(abs(np.interp(at[0], t, np.gradient(v, t))))
    return slopes


def trip_level(raw, output, vdd):
    """Input level at which the output passes half vdd, from a DC sweep."""
    sweep = np.real(raw["v(v-sweep)"])
    v = np.real(raw[f"v({output})"])
    above = v >= vdd / 2
    crossing = np.flatnonzero(above[1:] != above[:-1])
    if len(crossing) != 1:
        raise BenchError(f"{output} passes half vdd {len(crossing)} times over the sweep")
    k = crossing[0]
    return float(np.interp(vdd / 2, sorted([v[k], v[k + 1]]),
                           [sweep[k], sweep[k + 1]] if v[k] < v[k + 1] else [sweep[k + 1], sweep[k]]))


def sweep_state(raw, level):
    """Every node voltage of a DC sweep at one level of its source, as nodesets."""
    sweep = np.real(raw["v(v-sweep)"])
    if len(sweep) < 2 or not np.all(np.diff(sweep) > 0):
        raise BenchError("the sweep does not rise from point to point")
    if not sweep[0] <= level <= sweep[-1]:
        raise BenchError(f"{level:.4f} V lies outside the sweep from {sweep[0]:.4f} to {sweep[-1]:.4f} V")
    names = sorted(name for name in raw if name.startswith("v(") and "#" not in name and name != "v(v-sweep)")
    if not names:
        raise BenchError("the sweep holds no node voltage")
    values = {name: float(np.interp(level, sweep, np.real(raw[name]))) for name in names}
    if not all(np.isfinite(value) for value in values.values()):
        raise BenchError("the sweep holds NaN")
    return "\n".join(f".nodeset {name}={value:.6g}" for name, value in values.items())


def pulse_jitter(cpu, folder, vdd, stages, slopes):
    """Edge jitter of the window path, each stage at its trip point, in quadrature.

    Each stage's input is held at the level that puts its output at half vdd,
    so its own noise alone reaches the output, and the rms noise there over
    the slope of its edge is its jitter. The window's end follows its start
    from the cell's first stage on, so the start edge stands for the centre.
    """
    total = 0.0
    for k, ((node, output, _), slope) in enumerate(zip(stages, slopes)):
        source = "vclk" if node == "clk" else "vforce"
        force = "" if node == "clk" else f"vforce {node} 0 dc 0 ac 1"
        name = output.replace("xpulse.", "").replace("xshare.", "")
        sweep = cpu.run(pulse_deck(f"lace-tank window stage {name} trip",
                                   f".save all\n.dc {source} 0 {TRIP_TOP * vdd:.4f} 20m", force), f"trip_{name}", folder)
        level = trip_level(sweep, output, vdd)
        force = "" if node == "clk" else f"vforce {node} 0 dc {level:.5f} ac 1"

        # The operating point starts from the sweep at the trip level. From
        # scratch the bias cell's npn devices can reach a NaN at ff.
        guess = sweep_state(sweep, level)
        result = noise_run(cpu, lambda bias_last: pulse_deck(
            f"lace-tank window stage {name} noise", f"{guess}\n.noise v({output}) {source} dec 10 1meg 100g",
            force, clock=f"dc {level:.5f}" if node == "clk" else "dc 0", bias_last=bias_last), f"noise_{name}", folder)
        sigma = float(np.real(result["v(onoise_total)"])[0]) / slope
        log(f"window stage {name}: trip {level:.4f} V, slope {slope * 1e-9:.2f} V/ns, "
            f"{sigma * 1e15:.1f} fs")
        total += sigma ** 2
    return float(np.sqrt(total))


# jitter

def jitter_terms(beta, f_osc, oscillator_noise, external, path):
    """Rms jitter over BAND of the locked output and of each of its sources (s)."""
    loop = noise.Loop(FREF, N, beta)
    total_reference = np.hypot(external, path)
    terms = noise.locked_noise(OFFSETS, loop, oscillator_noise,
                               lambda offsets: noise.reference_noise(offsets, FREF, total_reference))

    def rms(density):
        return noise.integrated_jitter(OFFSETS, density, f_osc, *BAND)

    share = (external / total_reference) ** 2
    return dict(total=rms(terms.total), reference=rms(terms.reference * share),
                path=rms(terms.reference * (1 - share)), oscillator=rms(terms.oscillator + terms.folded),
                oscillator_filtered=rms(terms.oscillator), folded=rms(terms.folded),
                free_running=rms(oscillator_noise(OFFSETS)))


def worst_beta(results):
    """The beta whose total jitter is largest."""
    if not results:
        raise BenchError("no beta to judge")
    return max(results, key=lambda beta: results[beta]["total"])


# standby exit

def logic_edge(vdd, at, rising=True):
    """A logic level stepping at a given time with a 20 ps edge."""
    before, after = (0, vdd) if rising else (vdd, 0)
    return f"pwl(0 {before} {at:.4e} {before} {at + 20e-12:.4e} {after})"


def noise_current(name, node, density, seed):
    """White noise current of a given density (A^2/Hz) into node, as a PWL from a fixed seed.

    The noise stops NOISE_FOR after the wake, once it has started the
    oscillator, because every PWL point is a breakpoint that shortens the step.
    """
    generator = np.random.default_rng(seed)
    times = np.arange(0.0, WAKE_AT + NOISE_FOR, NOISE_STEP)
    values = generator.normal(0.0, np.sqrt(density / (2 * NOISE_STEP)), len(times))
    values[-1] = 0.0
    points = " ".join(f"{t * 1e12:.0f}p {v:.4e}" for t, v in zip(times, values))
    return f"i{name} 0 {node} pwl({points})\n"


def wake_deck(title, stage, vdd, bias_last, guess="", density=0.0):
    """Squarer, bias and oscillator going into standby (sleep) or leaving it (wake)."""
    if stage == "sleep":
        osc, lp, squarer = "0", logic_edge(vdd, SLEEP_AT), "0"
        analysis = f".save all\n.tran {SLEEP_STEP:.1e} {SLEEP_STOP:.1e} 0 {SLEEP_STEP:.1e}"
    else:
        osc, lp = logic_edge(vdd, WAKE_AT), logic_edge(vdd, WAKE_AT, rising=False)
        squarer = logic_edge(vdd, WAKE_AT)
        analysis = (f".save v(tank_p) v(tank_n) v(vb) v(vt) v(clk) v(ref_source)\n"
                    f".tran {WAKE_STEP:.1e} {WAKE_STOP:.4e} 0 {WAKE_STEP:.1e}")
    deck = spice.Deck(title, cells=OSCILLATOR_CELLS + ["refsq"])
    deck.add(oscillator_lines(OSCILLATOR_CODE, FINE, bias_last, osc_drive=osc, lp_drive=lp))
    noise_lines = ""
    if density:
        # the tank's own noise starts the oscillator
        noise_lines = (noise_current("noise_p", "tank_p", density, WAKE_SEED)
                       + noise_current("noise_n", "tank_n", density, WAKE_SEED + 1))
    deck.add(f"""
* reference squarer from a 50 ohm source, its enable from a logic output
vref ref_source 0 sin(0 {refsq.source_amplitude(REFERENCE_DBM):.5f} {FREF:.6e} 0 0 0)
rref ref_source ref_in 50
vsquarer squarer_drive 0 {squarer}
xrsquarer squarer_drive en_squarer 0 rppd w=0.5u l=4u
xrefsq ref_in en_squarer clk vdd 0 refsq

* pulse generator and deserialiser inputs on clk
xwclk clk 0 cparasitic c=20f
xlclk_p clk_load clk vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xlclk_n clk_load clk 0 0 sg13_lv_nmos w=5u l=0.13u
xwclk_load clk_load 0 cparasitic c=5f
{noise_lines}{guess}
.options method=trap
{analysis}
""")
    return deck


def final_state(raw):
    """Every node voltage at the end of a run, as nodesets for the next."""
    names = sorted(name for name in raw if name.startswith("v(") and "#" not in name)
    if not any(name.startswith("v(xbias.") for name in names):
        raise BenchError("the sleep run holds no node of the bias cell")
    return "\n".join(f".nodeset {name}={float(np.real(raw[name])[-1]):.6g}" for name in names)


def settled_at(t, values, target, tolerance, start):
    """First time from start after which values stay within tolerance of target."""
    t, values = np.asarray(t, dtype=float), np.asarray(values, dtype=float)
    keep = t >= start
    if not np.any(keep):
        raise BenchError(f"no sample after {start * 1e9:.2f} ns")
    t, values = t[keep], values[keep]
    if not np.all(np.isfinite(values)):
        raise BenchError("a settling trace holds NaN")
    outside = np.flatnonzero(np.abs(values - target) > tolerance)
    if len(outside) == 0:
        return float(t[0])
    if outside[-1] == len(t) - 1:
        raise BenchError(f"still {values[-1] - target:+.4g} from {target:.4g} at the end of the run")
    return float(t[outside[-1] + 1])


def final_level(t, values, tolerance):
    """Level that a run's tail settles to, from the means over LEVEL_SPAN at three instants LEVEL_BEFORE apart.

    The level is taken from the run itself, because the running oscillator
    moves vb by about 1 mV from the operating point of a still tank. A tail
    still moving is taken as a geometric decay, which must be one and must
    leave less than half the tolerance to go.
    """
    t, values = np.asarray(t, dtype=float), np.asarray(values, dtype=float)
    end = t[-1]
    if t[0] > end - 2 * LEVEL_BEFORE - LEVEL_SPAN:
        raise BenchError(f"the run is shorter than {(2 * LEVEL_BEFORE + LEVEL_SPAN) * 1e9:.0f} ns")
    means = []
    for back in (2 * LEVEL_BEFORE, LEVEL_BEFORE, 0.0):
        span = values[(t >= end - back - LEVEL_SPAN) & (t <= end - back)]
        if len(span) == 0 or not np.all(np.isfinite(span)):
            raise BenchError("a level trace is empty or holds NaN")
        means.append(float(np.mean(span)))
    first, second = np.diff(means)
    if abs(second) < tolerance / 20:
        return means[-1]
    ratio = second / first if first else np.inf
    if not 0 < ratio < 0.9:
        raise BenchError(f"the level moves {first * 1e3:+.2f} mV and then {second * 1e3:+.2f} mV, "
                         f"not a settling tail")
    remaining = second * ratio / (1 - ratio)
    if abs(remaining) > tolerance / 2:
        raise BenchError(f"the level has {remaining * 1e3:+.2f} mV still to go at the end of the run")
    return means[-1] + remaining


def peaks(t, values, start):
    """Times and heights of the positive peaks after start, each from a parabola through three samples."""
    t, values = np.asarray(t, dtype=float), np.asarray(values, dtype=float)
    inner = np.arange(1, len(values) - 1)
    top = inner[(values[inner] > values[inner - 1]) & (values[inner] >= values[inner + 1])
                & (values[inner] > 0) & (t[inner] >= start)]
    times, heights = [], []
    for k in top:
        left, middle, right = values[k - 1], values[k], values[k + 1]
        curve = left - 2 * middle + right
        shift = 0.5 * (left - right) / curve if curve < 0 else 0.0
        step = 0.5 * (t[k + 1] - t[k - 1])
        times.append(t[k] + shift * step)
        heights.append(middle - 0.25 * (left - right) * shift)
    return np.array(times), np.array(heights)


def amplitude_settled(t, difference, start, within=AMPLITUDE_WITHIN, least=0.05):
    """Time from which the peaks of a started oscillation stay within a share of their final height."""
    times, heights = peaks(t, difference, start)
    if len(heights) < 2 * PEAKS_KEPT:
        raise BenchError(f"only {len(heights)} peaks after {start * 1e9:.2f} ns")
    final = float(np.mean(heights[-PEAKS_KEPT:]))
    if final < least:
        raise BenchError(f"the oscillator did not start ({final * 1e3:.1f} mV peaks)")
    moved = final - float(np.mean(heights[-2 * PEAKS_KEPT:-PEAKS_KEPT]))
    if abs(moved) > within * final / 4:
        raise BenchError(f"the amplitude still moves {moved * 1e3:+.1f} mV from one {PEAKS_KEPT} peaks to the next")
    outside = np.flatnonzero(np.abs(heights - final) > within * final)
    return float(times[0] if len(outside) == 0 else times[outside[-1] + 1]), final


def edges_settled(t, clk, source, start, vdd, within=EDGE_WITHIN):
    """Time from which every rising clk edge lies within a tolerance of its final delay from the source.

    Each delay is taken from the source's nearest rising crossing, because at
    ff the squarer's edge comes a few picoseconds ahead of its crossing. Edges
    more than half a period outside the run's crossings are not judged.
    """
    crossings = measure.crossings(t, source, 0.0, "rising")
    rises = measure.crossings(t, clk, vdd / 2, "rising")
    rises = rises[(rises >= start) & (rises >= crossings[0] - TREF / 2) & (rises <= crossings[-1] + TREF / 2)]
    if len(rises) < 4:
        raise BenchError(f"only {len(rises)} clk edges after {start * 1e9:.2f} ns")
    delays = refsq.edge_delays(crossings, rises, TREF)
    final = float(np.mean(delays[-3:]))
    if np.ptp(delays[-3:]) > within:
        raise BenchError(f"the last clk edges still move {np.ptp(delays[-3:]) * 1e12:.1f} ps")
    outside = np.flatnonzero(np.abs(delays - final) > within)
    return float(rises[0] if len(outside) == 0 else rises[outside[-1] + 1])


def standby_exit(cpu, folder, density):
    """Squarer, bias and oscillator released together after a sleep, each one's time to settle."""
    vdd = spice.param("vdd")
    asleep = noise_run(cpu, lambda bias_last: wake_deck(
        "lace-tank squarer, bias and oscillator into standby", "sleep", vdd, bias_last), "sleep", folder)
    guess = final_state(asleep)
    raw = noise_run(cpu, lambda bias_last: wake_deck(
        "lace-tank squarer, bias and oscillator out of standby", "wake", vdd, bias_last, guess, density),
        "wake", folder)
    t = np.asarray(raw["time"])
    amplitude, peak = amplitude_settled(t, raw["v(tank_p)"] - raw["v(tank_n)"], WAKE_AT)
    levels = {name: final_level(t, raw[f"v({name})"], VB_WITHIN) for name in ("vb", "vt")}
    times = dict(squarer=edges_settled(t, raw["v(clk)"], raw["v(ref_source)"], WAKE_AT, vdd),
                 vb=settled_at(t, raw["v(vb)"], levels["vb"], VB_WITHIN, WAKE_AT),
                 vt=settled_at(t, raw["v(vt)"], levels["vt"], VB_WITHIN, WAKE_AT),
                 oscillator=amplitude)
    log("standby exit: " + ", ".join(f"{name} {(at - WAKE_AT) * 1e9:.1f} ns" for name, at in times.items())
        + f", {peak:.3f} V peaks")
    return {name: at - WAKE_AT for name, at in times.items()}


# relock

def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def relock_run(folder, settings):
    """Relocks of the logic around the locking map, one record each, and the simulator's CPU seconds."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    results = folder / "relock_results.jsonl"
    if results.exists():
        results.unlink()
    before = child_cpu_seconds()
    runner = get_runner("icarus")
    build = folder / "relock_cocotb"
    runner.build(sources=LOGIC_SOURCES + [RELOCK_HARNESS], hdl_toplevel="lacetank_logic_harness",
                 build_dir=build, always=True, build_args=["-g2012"], log_file=folder / "relock_build.log")
    # the runner passes its own sys.path to the simulator's Python
    for path in (str(ROOT), str(RTL / "bench")):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner.test(test_module="relock_cases", hdl_toplevel="lacetank_logic_harness", build_dir=build,
                test_dir=folder, results_xml=str(folder / "relock_cases.xml"), seed=RELOCK_SEED,
                extra_env={"LACETANK_RELOCK": json.dumps(dict(settings, results=str(results)))},
                log_file=folder / "relock_cocotb.log")
    expected = (len(settings["cases"]) * len(settings["starts"]) * len(settings["seeds"])
                * len(settings["drifts_ppm"]) * 2 * settings["phases"])
    records = relock_records(results, expected)
    return records, child_cpu_seconds() - before


def relock_records(path, expected):
    """The relock records of a run, which must all be there and all have settled."""
    if not Path(path).exists():
        raise BenchError(f"{path} was not written")
    try:
        records = [json.loads(line) for line in Path(path).read_text().splitlines() if line.strip()]
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is garbled: {error}") from error
    if len(records) != expected:
        raise BenchError(f"{len(records)} relocks recorded, not {expected}")
    for entry in records:
        if entry.get("relock_ns") is None:
            raise BenchError(f"no relock at beta {entry.get('beta')}, drift {entry.get('direction')}, "
                             f"phase {entry.get('phase')}: {entry.get('reason', 'no reason given')}")
    return records


def relock_drifts(unit_ppm, drift_ppm, least_ppm=RELOCK_DESIGN_DRIFT_PPM):
    """Drift magnitudes in whole units from zero to the measured drift or least_ppm, whichever is larger."""
    if not (math.isfinite(unit_ppm) and math.isfinite(drift_ppm)) or unit_ppm <= 0:
        raise BenchError(f"no drift sweep for a unit of {unit_ppm} ppm and a drift of {drift_ppm} ppm")
    top = max(abs(drift_ppm), least_ppm)
    steps = int(np.floor(top / unit_ppm + 1e-9))
    drifts = [k * unit_ppm for k in range(steps + 1)]
    if top - drifts[-1] > 1e-6:
        drifts.append(top)
    return drifts


def relock_starts(band_step):
    """Fine code offsets from mid-range of the relock starts: mid-range and both hop thresholds."""
    if not isinstance(band_step, int) or band_step < 8:
        raise BenchError(f"no hop thresholds for a band step of {band_step!r} units")
    threshold = band_step // 2 + 2
    return [0, threshold, -threshold]


def worst_relock(records):
    """The record with the longest relock."""
    if not records:
        raise BenchError("no relock to judge")
    return max(records, key=lambda entry: entry["relock_ns"])


def main():
    started = time.process_time()
    vdd = spice.param("vdd")
    folder = spice.run_dir("model")
    cpu = Cpu()

    # oscillator gain and drift
    tuned = gain_and_drift(cpu, folder)

    # beta, the window lag and the rest point at the band ends
    betas, lags, flips, rests = {}, {}, {}, {}
    placement = dict(delay=WINDOW_DELAY.get(spice.corner(), WINDOW_DELAY["tt"]))
    for code in CODES:
        errors, corrections, residues = probe_code(code, cpu, folder, placement, tuned["unit"])
        flips[code], betas[code], held, rests[code] = probe_rest(errors, corrections, residues, tuned["unit"])
        lags[code] = window_lag(errors, corrections, rests[code])
        log(f"code {code}: beta {betas[code]:.4f}, residue zero {flips[code] * 1e12:+.2f} ps, held-code term "
            f"{held * 1e12:.2f} ps, rest point {rests[code] * 1e12:+.2f} ps, window lag "
            f"{lags[code] * 1e6:+.0f} ppm, window {placement['delay'] * 1e12:.0f} ps after the clock edge")
    furthest = max(CODES, key=lambda code: abs(rests[code]))
    read = polarity_read(cpu, folder, placement)
    log(f"polarity read {read * 1e12:.1f} ps after the window centre")

    # oscillator noise
    raw, fit, period, crossings = sensitivity(cpu, folder)
    sources = noise_sources(cpu, folder, bias_points(raw, crossings, period), 1 / period)
    jitter = oscillator.period_jitter(fit, sources, period)
    flicker = oscillator.flicker_coefficient(fit, sources)
    f_osc = N * FREF

    def oscillator_noise(offsets):
        return oscillator.free_running(offsets, f_osc, jitter, flicker)

    log(f"impulse sensitivity {fit.mean:+.2f} s/C mean, first harmonic "
        f"{np.hypot(fit.cosines[0], fit.sines[0]):.2f} s/C, {fit.dropped} of {KICKS} kicks left out, "
        f"period jitter {jitter * 1e15:.3f} fs")

    # reference path
    squarer, seconds = refsq.jitter_estimate(folder, REFERENCE_DBM)
    cpu.seconds += seconds
    slopes = pulse_slopes(cpu, folder, vdd, PULSE_STAGES + FORMER_STAGES)
    pulse = pulse_jitter(cpu, folder, vdd, PULSE_STAGES, slopes[:len(PULSE_STAGES)])
    former = pulse_jitter(cpu, folder, vdd, FORMER_STAGES, slopes[len(PULSE_STAGES):])
    path = float(np.sqrt(squarer ** 2 + pulse ** 2 + former ** 2))
    external = noise.reference_jitter(REFERENCE_DBC, FREF)

    # random jitter at both band ends, and the deterministic term apart
    results = {beta: jitter_terms(beta, f_osc, oscillator_noise, external, path) for beta in betas.values()}
    worst = worst_beta(results)
    balances = FINE + np.arange(32) / 32 + 0.013
    dither = max(tracking.deterministic_jitter(tracking.Tracking(beta, N, TREF, tuned["unit"], RUN_LENGTH),
                                               balances)[0] for beta in betas.values())

    # standby exit on transistors, then relock of the logic around the locking map
    wake = standby_exit(cpu, folder, float(np.mean(sources.white)))
    wake_ns = max(wake.values()) * 1e9
    # The plant takes the tank's own jitter over one reference period, and
    # the window's from the reference and its path.
    settings = dict(reference_hz=RELOCK_REFERENCE, unit_ppm=tuned["unit"] * 1e6,
                    drift_ppm_per_c=tuned["drift"] * 1e6 / DRIFT,
                    drifts_ppm=relock_drifts(tuned["unit"] * 1e6, tuned["drift"] * 1e6),
                    tank_jitter_s=float(np.sqrt(N)) * jitter, window_jitter_s=float(np.hypot(external, path)),
                    wake_ns=wake_ns, squarer_ns=wake["squarer"] * 1e9, read_delay_s=read,
                    phases=RELOCK_PHASES, seeds=RELOCK_SEEDS, band_step_units=RELOCK_BAND_STEP,
                    starts=relock_starts(RELOCK_BAND_STEP),
                    cases=[[betas[code], lags[code] * 1e6, flips[code], rests[code]] for code in CODES])
    for name, value in settings.items():
        log(f"relock plant input {name}: {value}")
    records, seconds = relock_run(folder, settings)
    cpu.seconds += seconds
    slowest = worst_relock(records)
    log(f"relock at {RELOCK_REFERENCE * 1e-6:.3f} MHz over drifts of 0 to "
        f"{settings['drifts_ppm'][-1]:.0f} ppm either way, starts {settings['starts']} units from mid-range, "
        f"seeds {RELOCK_SEEDS}, {RELOCK_PHASES} start phases, {len(records)} relocks in {seconds:.1f} CPU s")
    log(f"slowest relock at beta {slowest['beta']:.4f}, window lag {slowest['lag_ppm']:+.0f} ppm, "
        f"start {slowest['start']:+d} units (codes {slowest['start_code']}), drift {slowest['drift_ppm']:+.1f} ppm, "
        f"seed {slowest['seed']}, start phase {slowest['phase']:.5f}, lock declared after {slowest['lock_ns']:.0f} ns")
    late = sum(1 for entry in records if entry["relock_ns"] > 1000)
    log(f"{late} of {len(records)} relocks take over 1000 ns")
    log(f"its codes (ns from the exit, coarse, fine with dither): {slowest['codes'][:60]}")

    figures = {
        "relock_ns": slowest["relock_ns"],
        "relock_lock_ns": max(entry["lock_ns"] for entry in records),
        "relocks": len(records),
        "relocks_over_1us": late,
        "wake_ns": wake_ns,
        "wake_squarer_ns": wake["squarer"] * 1e9,
        "wake_vb_ns": wake["vb"] * 1e9,
        "wake_vt_ns": wake["vt"] * 1e9,
        "wake_oscillator_ns": wake["oscillator"] * 1e9,
        "jitter_fs": results[worst]["total"] * 1e15,
        "jitter_reference_fs": results[worst]["reference"] * 1e15,
        "jitter_path_fs": results[worst]["path"] * 1e15,
        "jitter_oscillator_fs": results[worst]["oscillator"] * 1e15,
        "jitter_oscillator_filtered_fs": results[worst]["oscillator_filtered"] * 1e15,
        "jitter_folded_fs": results[worst]["folded"] * 1e15,
        "jitter_free_running_fs": results[worst]["free_running"] * 1e15,
        "jitter_beta_low_fs": results[min(betas.values())]["total"] * 1e15,
        "jitter_beta_high_fs": results[max(betas.values())]["total"] * 1e15,
        "dither_jitter_fs": dither * 1e15,
        "rest_ps": rests[furthest] * 1e12,
        "rest_abs_ps": abs(rests[furthest]) * 1e12,
        "rest_low_ps": rests[CODES[0]] * 1e12,
        "rest_high_ps": rests[CODES[-1]] * 1e12,
        "residue_zero_low_ps": flips[CODES[0]] * 1e12,
        "residue_zero_high_ps": flips[CODES[-1]] * 1e12,
        "polarity_read_ps": read * 1e12,
        "window_jitter_fs": np.hypot(external, path) * 1e15,
        "beta_worst": worst,
        "beta_low": min(betas.values()),
        "beta_high": max(betas.values()),
        "window_lag_ppm_low": lags[CODES[0]] * 1e6,
        "window_lag_ppm_high": lags[CODES[-1]] * 1e6,
        "window_delay_ps": placement["delay"] * 1e12,
        "unit_ppm": tuned["unit"] * 1e6,
        "drift_ppm_per_10c": tuned["drift"] * 1e6,
        "f_osc_ghz": tuned["f_base"] * 1e-9,
        "period_jitter_fs": jitter * 1e15,
        "kicks_left_out": fit.dropped,
        "flicker_c0sq": flicker,
        "phase_noise_1mhz_dbc": 10 * np.log10(oscillator_noise(np.array([1e6]))[0]),
        "squarer_jitter_fs": squarer * 1e15,
        "pulsegen_jitter_fs": pulse * 1e15,
        "former_jitter_fs": former * 1e15,
        "path_jitter_fs": path * 1e15,
        "reference_jitter_fs": external * 1e15,
        "cpu_s": cpu.seconds + time.process_time() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, noise.ModelError, BenchError, cell.BenchError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
