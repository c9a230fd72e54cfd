import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
from lacetank import decks, locking, measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREF = loop.FREF
N = loop.N
TREF = loop.TREF
STEP = loop.STEP
BOLTZMANN_OVER_Q = 8.617333e-5
KNEE_SHARE = 0.25

CELLS = ["coil", "share", "pulsegen", "strongarm", "polarity", "deser", "bias", "cmlbuf", "refsq"]
FIT_CELLS = ["bias", "coil", "vco", "share", "polarity", "cmlbuf", "cmldiv4"]
BEHAVIOURAL = ["vco", "cmldiv4", "tspcdiv8"]

# fit run: fine code 0, then all 63 units
FIT_SWITCH = 4.0e-9
FIT_STOP = 7.5e-9
FIT_WINDOWS = ((1.0e-9, 4.0e-9), (5.8e-9, 7.5e-9))
FINE_UNITS = 63

# The fitted tank must run within CALIBRATED_PPM of the transistor one in the
# oscillator's own bench, and within FIT_TOLERANCE_PPM in the loop at the
# preset's code, or the fit is taken as failed. The loop's many breakpoints
# shorten some steps, which takes up to about a tenth off trap's 1300 ppm.
CALIBRATIONS = 3
CALIBRATED_PPM = 30
FIT_TOLERANCE_PPM = 300
AMPLITUDE_TOLERANCE = 0.05

COARSE_START = loop.COARSE_START
# starting guess of the window's lag against the free-running tank
LAG_START_PPM = {"tt": 100, "ss": 0, "ff": 0}

# ss runs on the falling crossing, where beta, the polarity margin and the
# taps' swing are smallest, so the reversed residue and the polarity read are
# tried where they are thinnest. ff keeps its late step on the rising crossing.
FALLING_CORNER = "ss"

# the first window comes 0.4 to 0.7 ns after the reference's first rising crossing
FIRST_STOP = 0.75 * TREF + 1.2e-9
INITIAL_ERROR = 30e-12
# aimed a little further out, so the placement's scatter never starts the run short of 30 ps
AIM_MARGIN = 1.5e-12
AIM_SPREAD = 3e-12
SETTLED = 2e-12

# The probe holds a whole unit with tracking off and starts 6 ps late, so its
# windows relax through the flip toward the held code's own rest. Its first
# window still carries the taps' start-up and is left out.
PROBE_ERROR = 6e-12
PROBE_WINDOWS = 5
PROBE_SKIP = 1
PRESET_MARGIN = 2
# The residue is read soon after the window rather than at the residue
# comparator's clock 3 ns later, which holds the probe's last window short.
RESIDUE = (0.25e-9, 0.4e-9)

# The main run stops once the settling figure and its held windows are
# decided: the settling seen at each corner (14, 18 and 12 windows at tt, ss
# and ff), four held windows and one to spare. A run left undecided is run
# again over the row's 30 reference cycles and the held windows.
HELD = 4
LIMIT = 30
WINDOWS = {"tt": 19, "ss": 23, "ff": 17}
MAIN_RUNS = 3


# describing functions

def rising_between(t, v, start, stop):
    rises = measure.crossings(t, v, 0.0, "rising")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 3:
        raise measure.MeasureError(f"only {len(rises)} rising crossings from {start * 1e9:.3f} "
                                   f"to {stop * 1e9:.3f} ns")
    return rises


def phasor(t, v, rises):
    """Complex amplitude of v at the mean frequency of rises, over the cycles
    from the first rise to the last."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) != len(v):
        raise measure.MeasureError("time and signal differ in length")
    if len(rises) < 2:
        raise measure.MeasureError("a phasor needs at least one whole cycle")
    span = rises[-1] - rises[0]
    omega = 2 * np.pi * (len(rises) - 1) / span
    grid = np.linspace(rises[0], rises[-1], 64 * (len(rises) - 1) + 1)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise measure.MeasureError("the cycles lie outside the record")
    values = np.interp(grid, t, v) * np.exp(-1j * omega * grid)
    return 2 * np.trapezoid(values, grid) / span, omega


def admittance(t, voltage, current, start, stop):
    """Admittance I1/V1 at the fundamental of voltage, its angular frequency
    and the voltage's amplitude."""
    rises = rising_between(t, voltage, start, stop)
    v1, omega = phasor(t, voltage, rises)
    i1, _ = phasor(t, current, rises)
    if abs(v1) == 0:
        raise measure.MeasureError("the voltage has no fundamental")
    return i1 / v1, omega, abs(v1)


def trap_capacitance(susceptance, omega, step):
    """Capacitance whose trapezoidal integration at this step shows the given
    susceptance at omega."""
    half = omega * step / 2
    if not 0 < half < 1:
        raise measure.MeasureError(f"{step * 1e12:.2f} ps is too long a step for "
                                   f"{omega / 2 / np.pi / 1e9:.3f} GHz")
    return susceptance / omega * half / np.tan(half)


def pair_current(tank, current, knee):
    """Current of the behavioural pair into the tank, for the given tank voltage."""
    return -current * np.tanh(np.asarray(tank, dtype=float) / knee)


def fit_oscillator(points, step):
    """Behavioural oscillator from two measured fine codes.

    Each point holds the fine units, the oscillator's differential admittance
    at its tank, its angular frequency and amplitude, the pair's DC current
    and knee, and the admittance that a tanh pair of that current shows on
    the same tank waveform. The pair's own share is taken off, because the
    tank's harmonics move its fundamental off the voltage's, and the rest
    gives the band capacitance, the unit and the loss.
    """
    if len(points) != 2 or points[0]["units"] == points[1]["units"]:
        raise measure.MeasureError("the fit needs two points at different fine codes")
    low, high = sorted(points, key=lambda point: point["units"])
    sides = [2 * trap_capacitance(point["admittance"].imag - point["pair"].imag, point["omega"], step)
             for point in (low, high)]
    unit = (sides[1] - sides[0]) / (high["units"] - low["units"])
    if unit <= 0:
        raise measure.MeasureError(f"the fine unit fits {unit * 1e15:.4f} fF, not a positive value")
    side = sides[0] - unit * low["units"]
    if side <= 0:
        raise measure.MeasureError(f"the band capacitance fits {side * 1e15:.1f} fF a side")
    current = float(np.mean([point["current"] for point in (low, high)]))
    loss = float(np.mean([point["admittance"].real - point["pair"].real for point in (low, high)]))
    if current <= 0 or loss <= 0:
        raise measure.MeasureError(
            f"a pair of {current * 1e3:.3f} mA leaves {loss * 1e3:.3f} mS of loss in the "
            "oscillator, and both must be positive")
    return dict(side_c=side, unit_c=unit, pair_i=current, knee=low["knee"], loss_g=loss)


def calibrate(oscillator, transistor, behavioural):
    """Band capacitance and unit moved so the behavioural tank runs at the
    transistor one's frequencies at fine codes 0 and 63.

    A tanh pair switches harder than the transistor pair, and the tank's
    harmonics then pull its frequency by a few thousand ppm, so the fit is
    run once in the transistor oscillator's place and corrected by what it
    missed. The tank's whole capacitance comes from the behavioural unit and
    the ratio of its two frequencies.
    """
    transistor = np.asarray(transistor, dtype=float)
    behavioural = np.asarray(behavioural, dtype=float)
    if transistor.shape != (2,) or behavioural.shape != (2,) or np.any(transistor <= 0) \
            or np.any(behavioural <= 0):
        raise measure.MeasureError("calibration needs two positive frequencies of each tank")
    ratio = (behavioural[0] / behavioural[1]) ** 2 - 1
    if ratio <= 0:
        raise measure.MeasureError("the behavioural tank does not slow down with the fine code")
    total = FINE_UNITS * oscillator["unit_c"] / ratio
    totals = np.array([total, total + FINE_UNITS * oscillator["unit_c"]])
    moves = totals * ((behavioural / transistor) ** 2 - 1)
    calibrated = dict(oscillator)
    calibrated["side_c"] = oscillator["side_c"] + moves[0]
    calibrated["unit_c"] = oscillator["unit_c"] + (moves[1] - moves[0]) / FINE_UNITS
    if calibrated["side_c"] <= 0 or calibrated["unit_c"] <= 0:
        raise measure.MeasureError("the calibration leaves no band capacitance or unit")
    return calibrated


def fit_load(admittances, omegas, step):
    """Series resistance and capacitance a side from differential admittances."""
    values = []
    for value, omega in zip(admittances, omegas):
        corrected = complex(value.real, omega * trap_capacitance(value.imag, omega, step))
        impedance = 1 / (2 * corrected)
        if impedance.real <= 0 or impedance.imag >= 0:
            raise measure.MeasureError(f"a divider input of {value * 1e3:.4f} mS is not a "
                                       "series resistance and capacitance")
        values.append((impedance.real, -1 / (omega * impedance.imag)))
    resistance, capacitance = np.mean(values, axis=0)
    return dict(load_r=float(resistance), load_c=float(capacitance))


def edge_delay(inputs, outputs, period):
    """Delay from the input edges to the output edges, modulo the input
    period, as the circular mean over every output edge."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(inputs) < 2 or len(outputs) == 0 or period <= 0:
        raise measure.MeasureError("too few edges to time the divider")
    turns = np.exp(2j * np.pi * (outputs - inputs[0]) / period)
    mean = np.mean(turns)
    # a spread of about a tenth of the period leaves 0.8 of the mean's length
    if abs(mean) < 0.8:
        raise measure.MeasureError("the divider's edges scatter over its input period")
    return float(np.angle(mean) / (2 * np.pi) % 1 * period)


def digital_delay(delay, edge, period):
    """Delay of a behavioural divider, a period later when it would leave the
    digital stage less than a picosecond after half the output edge. A divider
    starts in any phase, so only the delay modulo its input period shows."""
    if not 0 <= delay < period or edge <= 0:
        raise measure.MeasureError("the delay must lie within one input period")
    return delay + period if delay < edge / 2 + 1e-12 else delay


# top level with the fitted blocks

def wrapped(line, width=100):
    words = line.split()
    out, current = [], words[0]
    for word in words[1:]:
        if len(current) + len(word) + 1 > width:
            out.append(current)
            current = "+"
        current += " " + word
    out.append(current)
    return "\n".join(out)


def fitted_top(text, models):
    """The top level with the named instances switched to other subcircuits.

    models maps an instance name to (the model it must have, the new model,
    its parameters). An instance that is missing or has another model stops
    the bench, so a change of the top level is never run half fitted.
    """
    lines = decks.logical_lines(text)
    found = set()
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() not in models:
            continue
        name = words[0].lower()
        original, model, parameters = models[name]
        if words[-1].lower() != original:
            raise measure.MeasureError(f"{name} is a {words[-1]}, not a {original}")
        words[-1] = model
        words += [f"{key}={value:.6g}" for key, value in parameters.items()]
        lines[index] = wrapped(" ".join(words))
        found.add(name)
    missing = sorted(set(models) - found)
    if missing:
        raise measure.MeasureError(f"the top level has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


# transistor oscillator and dividers

def fit_deck(coarse, vdd, vcc, oscillator=None):
    """Oscillator on transistors, or the fitted one in its place, with every load."""
    cells = FIT_CELLS if oscillator is None else [c for c in FIT_CELLS if c != "vco"]
    deck = spice.Deck(f"lace-tank oscillator and dividers at coarse {coarse}", cells=cells)
    model = "vco"
    if oscillator is not None:
        deck.add(f".include {ROOT / 'benches' / 'behavioural' / 'vco_fitted.sp'}")
        model = "vco_fitted " + " ".join(f"{key}={value:.6g}" for key, value in oscillator.items())
    deck.add(decks.supplies())
    deck.add(loop.code_lines(coarse, [(0, 0), (FIT_SWITCH, FINE_UNITS)], vdd))
    for name in ("en", "en_osc", "en_div", "en_buf"):
        deck.add(loop.level(name, 1, vdd))
    for name in ("lp", "win", "pclk"):
        deck.add(loop.level(name, 0, vdd))
    deck.add(loop.level("pre", 1, vdd))
    coarse_ports = " ".join(f"c{k}" for k in range(7))
    fine_ports = " ".join(f"f{k}" for k in range(FINE_UNITS))
    deck.add(f"""
xbias en lp vb vt ib_vco ib_div ib_buf vcc vdd 0 bias
xcoil tank_p tank_n vcc coil
xvco osc_p osc_n {coarse_ports}
+ {fine_ports} fd en_osc ib_vco vcc vdd 0 {model}
xshare tank_p tank_n win pre vb vt res_p res_n tap_p tap_n vdd 0 share
xpolarity tap_p tap_n pclk en pol polb vdd 0 polarity
xdiv4 div_p div_n en_div ib_div d4_p d4_n vcc 0 cmldiv4
xd4_p d4_p 0 cap_cmim w=5u l=5u
xd4_n d4_n 0 cap_cmim w=5u l=5u
xbuf tank_p tank_n en_buf ib_buf clk_p clk_n vcc 0 cmlbuf
cload_p clk_p 0 150f
cload_n clk_n 0 150f
xw_tank_p tank_p 0 cparasitic c=20f
xw_tank_n tank_n 0 cparasitic c=20f
xw_tap_p tap_p 0 cparasitic c=5f
xw_tap_n tap_n 0 cparasitic c=5f
xw_res_p res_p 0 cparasitic c=5f
xw_res_n res_n 0 cparasitic c=5f
xw_d4_p d4_p 0 cparasitic c=15f
xw_d4_n d4_n 0 cparasitic c=15f
xw_vb vb 0 cparasitic c=20f
xw_ib_vco ib_vco 0 cparasitic c=20f
xw_ib_div ib_div 0 cparasitic c=20f
xw_ib_buf ib_buf 0 cparasitic c=20f
""")
    deck.add("vosc_p tank_p osc_p 0\nvosc_n tank_n osc_n 0\n"
             "vdiv_p tank_p div_p 0\nvdiv_n tank_n div_n 0")
    deck.add(loop.start_lines("", coarse, vcc, [] if oscillator is None else ["vco"]))
    deck.add(".save v(tank_p) v(tank_n) i(vosc_p) i(vosc_n) i(vdiv_p) i(vdiv_n) "
             "v(d4_p) v(d4_n)")
    deck.add(f".tran {STEP:.1e} {FIT_STOP:.3e} 0 {STEP:.1e}")
    return deck


def measure_oscillator(raw, temperature):
    """Oscillator and divider input figures of the fit run at both fine codes."""
    t = raw["time"]
    tank = raw["v(tank_p)"] - raw["v(tank_n)"]
    oscillator = (raw["i(vosc_p)"] - raw["i(vosc_n)"]) / 2
    divider = (raw["i(vdiv_p)"] - raw["i(vdiv_n)"]) / 2
    pair = raw["i(vosc_p)"] + raw["i(vosc_n)"]
    points, loads = [], []
    for units, (start, stop) in zip((0, FINE_UNITS), FIT_WINDOWS):
        value, omega, amplitude = admittance(t, tank, oscillator, start, stop)
        load, _, _ = admittance(t, tank, divider, start, stop)
        keep = (t >= start) & (t <= stop)
        current = float(np.trapezoid(pair[keep], t[keep]) / (t[keep][-1] - t[keep][0]))
        points.append(dict(units=units, admittance=value, omega=omega, amplitude=amplitude,
                           current=current))
        loads.append(load)

    # The pair's bases and emitters follow the tank through capacitors, so it
    # turns over far more softly than a bare pair's 2 kT/q. A bare knee also
    # switches within one 4 ps step at ff and jitters the period.
    knee = max(KNEE_SHARE * points[0]["amplitude"], 2 * BOLTZMANN_OVER_Q * (temperature + 273.15))
    for point, (start, stop) in zip(points, FIT_WINDOWS):
        point["knee"] = knee
        point["pair"], _, _ = admittance(t, tank, pair_current(tank, point["current"], knee),
                                         start, stop)

    # the divide-by-4 delay from the tank's rising crossings
    start, stop = FIT_WINDOWS[0]
    tank_rises = rising_between(t, tank, 0, stop)
    quarter = rising_between(t, raw["v(d4_p)"] - raw["v(d4_n)"], start, stop)
    keep = (t >= start) & (t <= stop)
    levels = raw["v(d4_p)"][keep]
    divider = dict(quarter_delay=edge_delay(tank_rises, quarter, 2 * np.pi / points[0]["omega"]),
                   low=float(np.min(levels)), high=float(np.max(levels)))
    return points, loads, divider


def divider_deck(frequency, amplitude, low, high, stop):
    """The divide-by-8 driven at its input frequency between the CML levels
    of the divide-by-4, through the divide-by-4's 250 ohm loads."""
    vdd = spice.param("vdd")
    middle, swing = (low + high) / 2, (high - low) / 2
    quarter = frequency / 4
    deck = spice.Deck(f"lace-tank divide-by-8 at {quarter / 1e9:.4f} GHz", cells=["tspcdiv8"])
    deck.add(f"""
vvdd vdd 0 {vdd}
vsource_p source_p 0 sin({middle:.4f} {swing:.4f} {quarter:.6e} 0 0 0)
vsource_n source_n 0 sin({middle:.4f} {swing:.4f} {quarter:.6e} 0 0 180)
xrsource_p source_p d4_p 0 rppd w=1u l=0.71u
xrsource_n source_n d4_n 0 rppd w=1u l=0.71u
{loop.level("en", 1, vdd)}
xdiv8 d4_p d4_n en div vdd 0 tspcdiv8
xw_d4_p d4_p 0 cparasitic c=15f
xw_d4_n d4_n 0 cparasitic c=15f
xw_div div 0 cparasitic c=10f
cdiv div 0 10f
.save v(d4_p) v(d4_n) v(div)
.tran {STEP:.1e} {stop:.3e} 0 {STEP:.1e}
""")
    return deck


def divider_delay(raw, frequency, vdd):
    """Delay of the divide-by-8 from its input's rising crossing, after its first edge."""
    t = raw["time"]
    inputs = measure.crossings(t, raw["v(d4_p)"] - raw["v(d4_n)"], 0.0, "rising")
    outputs = measure.crossings(t, raw["v(div)"], vdd / 2, "rising")
    if len(outputs) < 2:
        raise measure.MeasureError(f"{len(outputs)} divider edges, at least 2 are needed")
    cycles = (outputs[-1] - outputs[-2]) * frequency
    if abs(cycles - N) > 0.5 and len(outputs) > 2:
        raise measure.MeasureError(f"the divider gives {cycles:.2f} input cycles, not {N}")
    return edge_delay(inputs, outputs[1:], 4 / frequency)


# loop with the fitted blocks

def settle_deck(title, top, vdd, vcc, coarse, preset, delay, stop, saves, folder,
                tracking=True):
    deck = spice.Deck(title, cells=CELLS)
    for name in BEHAVIOURAL:
        deck.add(f".include {ROOT / 'benches' / 'behavioural' / (name + '_fitted.sp')}")
    deck.add(f".include {top}")
    deck.add(decks.supplies())
    deck.add(decks.lacetank_instance())
    deck.add(loop.reference(delay))
    deck.add("".join(decks.drive(name, 1, vdd) for name in decks.ENABLES
                     if name not in ("lp", "en_share")))
    deck.add(decks.drive("lp", 0, vdd))
    deck.add(decks.drive("en_share", [(0.0, 0), (loop.SHARE_ON, 1)], vdd))
    deck.add(decks.coarse_drive(coarse, vdd))
    deck.add(loop.tracking_lines(preset, vdd, tracking))
    deck.add(loop.start_lines("xlt.", coarse, vcc, BEHAVIOURAL))
    # The squarer starts settled for this run's own delay, because its input
    # node moves while the reference is held, and a start measured for
    # another delay shifts the windows by a few ps a cycle for 20 ns.
    deck.add(loop.squarer_state(tuple(BEHAVIOURAL), vdd, vcc, folder, delay))
    deck.add(loop.deserialiser_state(BEHAVIOURAL))
    deck.add(f".save v(xlt.tank_p) v(xlt.tank_n) {' '.join(saves)}")
    deck.add(f".tran {STEP:.1e} {stop:.3e} 0 {STEP:.1e}")
    return deck


def free_running(raw, first, direction="rising", start=1.2e-9, stop=0.15e-9):
    """Period and a crossing of the given direction of the free-running tank
    ahead of the first window, from crossings that the window does not reach
    yet, and the tank's amplitude."""
    t = raw["time"]
    tank = raw["v(xlt.tank_p)"] - raw["v(xlt.tank_n)"]
    rising = loop.tank_crossings(raw, "xlt.", first - start, first - stop)
    period, intercept = np.polyfit(np.arange(len(rising)), rising, 1)
    if direction == "falling":
        keep = (t >= first - start) & (t <= first - stop)
        falling = measure.crossings(t[keep], tank[keep], 0.0, "falling")
        if len(falling) < 3:
            raise measure.MeasureError("too few falling crossings ahead of the window")
        intercept = float(np.mean(falling - period * np.arange(len(falling))))
    elif direction != "rising":
        raise measure.MeasureError(f"direction must be rising or falling, not {direction!r}")
    amplitude = abs(phasor(t, tank, rising)[0])
    return period, intercept, amplitude


def grid_error(centre, period, intercept):
    """Time from the centre to the nearest crossing of a free-running grid."""
    if period <= 0:
        raise measure.MeasureError("the grid's period must be positive")
    return intercept + np.round((centre - intercept) / period) * period - centre


def load_time(raw, vdd):
    """First clk_half edge that samples the preset load."""
    loaded = measure.crossings(raw["time"], raw["v(half)"], vdd / 2, "rising")
    loaded = loaded[loaded > loop.RESET_RELEASE]
    if len(loaded) == 0 or loaded[0] > loop.LOAD_RELEASE - 0.2e-9:
        raise measure.MeasureError("no clk_half edge samples the preset load")
    return float(loaded[0])


def placement(probe, target, preset, unit, frequency):
    """Reference delay that puts the main run's first window the target error
    ahead of a rising crossing.

    probe holds the probe's delay, preset, first window, load time and the
    free-running grid before its window. Until the load the tank runs at the
    reset code of 32 units, so a later load and another preset both move the
    crossings that the probe measured. unit is the fractional frequency step
    of one fine unit.
    """
    shift = 0.0
    moved = None
    for _ in range(5):
        extra = loop.delay_for(probe["first"], probe["period"], probe["intercept"], target, shift)
        if moved is not None and abs(extra - moved) < 1e-15:
            break
        moved = extra
        # phase of the main run's tank ahead of the probe's, in cycles
        ahead = (extra * (probe["preset"] - 32) * unit
                 + (probe["preset"] - preset) * unit * (probe["first"] - probe["load"])) * frequency
        shift = -ahead / frequency
    else:
        raise measure.MeasureError("the placement of the first window does not converge")
    return probe["delay"] + extra


def shared_windows(raw, gate, vdd):
    """Window centres of a run whose record covers the crossings after them."""
    t = raw["time"]
    centres, _ = measure.pulses(t, raw[gate], vdd / 2)
    centres = centres[centres + locking.AFTER[1] < t[-1]]
    if len(centres) == 0:
        raise measure.MeasureError("the run holds no whole window")
    return t, raw["v(xlt.tank_p)"] - raw["v(xlt.tank_n)"], centres


def residues_at(t, residue, centres, span=RESIDUE):
    """Residue held on the preset capacitors soon after each window, as a
    mean over the span after its centre."""
    values = []
    for centre in np.atleast_1d(centres):
        keep = (t >= centre + span[0]) & (t <= centre + span[1])
        if np.count_nonzero(keep) < 3:
            raise measure.MeasureError(f"the record does not hold the residue after the window at "
                                       f"{centre * 1e9:.3f} ns")
        values.append(float(np.mean(residue[keep])))
    return np.array(values)


def free_drift(errors, corrections):
    """Drift a cycle of the tank between windows, e[n+1] = e[n] - c[n] + drift,
    averaged over the last even number of cycles to step over the alternation
    at half the reference rate."""
    errors = np.asarray(errors, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    if errors.ndim != 1 or errors.shape != corrections.shape or len(errors) < 3:
        raise measure.MeasureError("a drift needs three or more windows with their corrections")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(corrections))):
        raise measure.MeasureError("the errors or corrections hold NaN or infinite values")
    drifts = errors[1:] - errors[:-1] + corrections[:-1]
    return float(np.mean(drifts[len(drifts) % 2:]))


def pull_at(errors, corrections, rest, beta, span=locking.SLOPE_SPAN):
    """Correction at the rest point, from the windows within span of it along
    the phase map's slope."""
    errors = np.asarray(errors, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    near = np.abs(errors - rest) <= span
    if errors.shape != corrections.shape or not np.any(near):
        raise measure.MeasureError(f"no window lies within {span * 1e12:.0f} ps of the rest point")
    return float(np.mean(corrections[near] - beta * (errors[near] - rest)))


def tracked_code(code, drift, pull, unit):
    """Fine code, in sixteenths of a unit as the logic takes it, at which the
    drift between windows equals the pull at the rest point, so the tank
    rests there. One more unit slows the tank and makes the drift later."""
    if not (unit > 0 and np.isfinite(drift) and np.isfinite(pull) and np.isfinite(code)):
        raise measure.MeasureError("a tracked code needs a finite drift and pull and a positive unit")
    tracked = round((code + (pull - drift) / (unit * TREF)) * 16) / 16
    if not PRESET_MARGIN <= tracked <= FINE_UNITS - PRESET_MARGIN:
        raise measure.MeasureError(f"the tracked code {tracked:.4f} leaves the band")
    return tracked


def settle_cycles(errors, rest, within=SETTLED):
    """Windows before the error stays within the bound of the rest point to
    the end of the run, and the windows held there."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) == 0 or not np.all(np.isfinite(errors)) \
            or not np.isfinite(rest):
        raise measure.MeasureError("the run has no usable window errors")
    late = np.flatnonzero(np.abs(errors - rest) >= within)
    cycles = int(late[-1] + 1) if len(late) else 0
    return cycles, len(errors) - cycles


def main():
    started = time.process_time()
    corner = spice.corner()
    vdd, vcc = spice.param("vdd"), spice.param("vcc")
    folder = spice.run_dir("settle").resolve()
    loop.build_logic(folder)
    cpu = {"fit": 0.0, "probe": 0.0, "settle": 0.0}
    direction = "falling" if corner == FALLING_CORNER else "rising"

    def log(text):
        print(f"# {text}", file=sys.stderr, flush=True)

    # transistor oscillator in a band whose middle holds the lag's frequency
    lag_ppm = LAG_START_PPM[corner]
    coarse = COARSE_START[corner]
    tried = {}
    while True:
        raw = spice.run(fit_deck(coarse, vdd, vcc), f"oscillator{coarse}", folder=folder)
        cpu["fit"] += raw.cpu_seconds
        points, loads, quarter = measure_oscillator(raw, spice.temperature())
        frequencies = [point["omega"] / 2 / np.pi for point in points]
        tried[coarse] = frequencies
        target = N * FREF * (1 + lag_ppm * 1e-6)
        position = (frequencies[0] - target) / (frequencies[0] - frequencies[1]) * FINE_UNITS
        log(f"coarse {coarse}: fine 0 {frequencies[0] / 1e9:.5f} GHz, fine 63 "
            f"{frequencies[1] / 1e9:.5f} GHz, {target / 1e9:.5f} GHz at {position:.2f} units")
        if 8 <= position <= FINE_UNITS - 8:
            break
        if len(tried) >= 3:
            raise measure.MeasureError(f"no coarse band holds {target / 1e9:.5f} GHz in its middle")
        if len(tried) == 1:
            other = coarse + (8 if position > FINE_UNITS / 2 else -8)
        else:
            (a, fa), (b, fb) = list(tried.items())[-2:]
            per_code = (sum(fb) - sum(fa)) / 2 / (b - a)
            other = coarse + int(round((target - sum(frequencies) / 2) / per_code))
        coarse = min(max(other, 0), 127)
        if coarse in tried:
            raise measure.MeasureError("the band search returned to a coarse code it had tried")

    oscillator = fit_oscillator(points, STEP)
    for attempt in range(CALIBRATIONS + 1):
        raw = spice.run(fit_deck(coarse, vdd, vcc, oscillator), f"fitted{coarse}_{attempt}",
                        folder=folder)
        cpu["fit"] += raw.cpu_seconds
        check, _, _ = measure_oscillator(raw, spice.temperature())
        fitted_frequencies = [point["omega"] / 2 / np.pi for point in check]
        errors_ppm = [(b / a - 1) * 1e6 for a, b in zip(frequencies, fitted_frequencies)]
        amplitude_error = max(abs(b["amplitude"] / a["amplitude"] - 1) for a, b in zip(points, check))
        log("fitted tank " + ", ".join(f"{error:+.0f} ppm" for error in errors_ppm)
            + f" from the transistor one, amplitude within {amplitude_error * 100:.1f}%")
        if max(abs(error) for error in errors_ppm) <= CALIBRATED_PPM:
            break
        if attempt == CALIBRATIONS:
            raise measure.MeasureError(f"the fitted tank is still {max(errors_ppm, key=abs):+.0f} ppm "
                                       f"off after {CALIBRATIONS} calibrations")
        oscillator = calibrate(oscillator, frequencies, fitted_frequencies)
    if amplitude_error > AMPLITUDE_TOLERANCE:
        raise measure.MeasureError(f"the fitted tank's amplitude is {amplitude_error * 100:.1f}% off "
                                   "the transistor one")
    load = fit_load(loads, [point["omega"] for point in points], STEP)
    unit = (frequencies[0] / frequencies[1] - 1) / FINE_UNITS
    raw = spice.run(divider_deck(frequencies[0], points[0]["amplitude"] / 2, quarter["low"],
                                 quarter["high"], 1.0e-9 + 2.2 * N / frequencies[0]),
                    "divider", folder=folder)
    cpu["fit"] += raw.cpu_seconds
    eighth_delay = divider_delay(raw, frequencies[0], vdd)
    fitted = {
        "xvco": ("vco", "vco_fitted", oscillator),
        "xdiv4": ("cmldiv4", "cmldiv4_fitted",
                  dict(load, delay=digital_delay(quarter["quarter_delay"], 30e-12,
                                                 1 / frequencies[0]), low=quarter["low"],
                       high=quarter["high"], edge=30e-12)),
        "xdiv8": ("tspcdiv8", "tspcdiv8_fitted",
                  dict(load_c=40e-15, delay=digital_delay(eighth_delay, 40e-12, 4 / frequencies[0]),
                       edge=40e-12)),
    }
    top = folder / "top.sp"
    top.write_text(fitted_top((ROOT / "spice" / "lacetank.sp").read_text(), fitted))
    log("fitted oscillator: " + ", ".join(f"{k} {v:.4g}" for k, v in oscillator.items()))
    log(f"fitted dividers: input {load['load_r']:.0f} ohm and {load['load_c'] * 1e15:.2f} fF a "
        f"side, delays {quarter['quarter_delay'] * 1e12:.1f} and {eighth_delay * 1e12:.1f} ps")
    gate = "v(xlt.xshare.gate)"

    def deck(title, preset, delay, stop, saves, tracking=True):
        return settle_deck(title, top, vdd, vcc, coarse, preset, delay, stop, saves, folder,
                           tracking)

    # the free-running tank ahead of the first window places the probe
    preset = float(round(position))
    if not PRESET_MARGIN <= preset <= FINE_UNITS - PRESET_MARGIN:
        raise measure.MeasureError(f"the preset {preset:.0f} leaves the band at coarse {coarse}")
    stop = FIRST_STOP
    raw = spice.run(deck("lace-tank first window", preset, 0.0, stop, [gate, "v(half)"],
                         tracking=False), "first", folder=folder)
    cpu["probe"] += raw.cpu_seconds
    first = measure.pulses(raw["time"], raw[gate], vdd / 2)[0][0]
    if first > stop - 0.3e-9:
        raise measure.MeasureError(f"the first window at {first * 1e9:.3f} ns ends too near the "
                                   "end of its run")
    period, intercept, _ = free_running(raw, first, direction)
    probe = dict(delay=0.0, preset=preset, first=first, load=load_time(raw, vdd), period=period,
                 intercept=intercept)
    expected = frequencies[0] * (1 - unit * preset)
    fit_error_ppm = (1 / period / expected - 1) * 1e6
    log(f"fitted tank {fit_error_ppm:+.0f} ppm from the transistor one in the loop at fine {preset:.0f}")
    if abs(fit_error_ppm) > FIT_TOLERANCE_PPM:
        raise measure.MeasureError(f"the fitted tank runs {fit_error_ppm:+.0f} ppm off the transistor "
                                   "one at the same code")

    # The probe gives the rest point, beta and the drift at its held code,
    # and from them the tracked code, at which the tank rests at the rest point.
    delay = placement(probe, PROBE_ERROR, preset, unit, frequencies[0])
    stop = probe["first"] + delay + (PROBE_WINDOWS - 1) * TREF + locking.AFTER[1] + 0.05e-9
    raw = spice.run(deck("lace-tank settling probe", preset, delay, stop,
                         [gate, "v(half)", "v(xlt.res_p)", "v(xlt.res_n)"],
                         tracking=False), "probe", folder=folder)
    cpu["probe"] += raw.cpu_seconds
    t, tank, centres = shared_windows(raw, gate, vdd)
    errors, corrections, halves = locking.window_corrections(t, tank, centres, direction)
    residues = residues_at(t, raw["v(xlt.res_p)"] - raw["v(xlt.res_n)"], centres)
    period, intercept, _ = free_running(raw, centres[0], direction)
    probe = dict(delay=delay, preset=preset, first=centres[0], load=load_time(raw, vdd),
                 period=period, intercept=intercept)
    # the free-running error of the first window, against the grid's
    offset = errors[0] - grid_error(centres[0], period, intercept)
    for k in range(len(centres)):
        log(f"probe window {k}: error {errors[k] * 1e12:+.3f} ps, correction "
            f"{corrections[k] * 1e12:+.3f} ps, residue {residues[k] * 1e3:+.3f} mV")
    # The flip is taken where the residue itself crosses zero, since the
    # comparator's offset is not measured in this bench.
    used = slice(PROBE_SKIP, None)
    flip, residue_slope = locking.residue_flip(errors[used], residues[used], 0.0, direction)
    tank_period = 2 * float(np.mean(halves))
    rest = flip
    for _ in range(2):
        beta = locking.phase_slope(errors[used], corrections[used], rest)
        held = locking.held_code_term(unit, beta, tank_period)
        rest = locking.rest_point(flip, held)
    drift = free_drift(errors[used], corrections[used])
    pull = pull_at(errors[used], corrections[used], rest, beta)
    fine = tracked_code(preset, drift, pull, unit)
    log(f"flip {flip * 1e12:+.3f} ps ({residue_slope * 1e-9:+.3f} mV/ps), held code "
        f"{held * 1e12:.3f} ps, rest point {rest * 1e12:+.3f} ps, beta {beta:.3f}, drift "
        f"{drift * 1e12:+.3f} ps and pull {pull * 1e12:+.3f} ps a cycle, preset {preset:.0f} -> "
        f"{fine:.4f}")

    # The main run starts from the tracked code with the tank 30 ps from the
    # rest point, on the side away from the window centre. A run that starts
    # off its aim is placed again, and one left undecided is lengthened.
    away = 1.0 if rest >= 0 else -1.0
    delay = placement(probe, rest + away * (INITIAL_ERROR + AIM_MARGIN) - offset, fine, unit,
                      frequencies[0])
    windows = WINDOWS[corner]
    fine_lines = [f"v(f{k})" for k in range(FINE_UNITS)]
    saves = [gate, "v(half)", "v(div)", "v(xlt.vb)"] + fine_lines
    for main_run in range(MAIN_RUNS):
        stop = probe["first"] + delay - probe["delay"] + (windows - 1) * TREF + locking.AFTER[1] \
            + 0.05e-9
        raw = spice.run(deck("lace-tank settling", fine, delay, stop, saves), f"settle{main_run}",
                        folder=folder)
        cpu["settle"] += raw.cpu_seconds
        t, tank, centres = shared_windows(raw, gate, vdd)
        errors, corrections, _ = locking.window_corrections(t, tank, centres, direction)
        codes = measure.thermometer(t, [raw[line] for line in fine_lines], centres, vdd / 2)
        vb = measure.sample(t, raw["v(xlt.vb)"], centres - 0.3e-9)
        for k in range(len(centres)):
            log(f"window {k}: {(errors[k] - rest) * 1e12:+8.3f} ps from the rest point, correction "
                f"{corrections[k] * 1e12:+7.3f} ps, {codes[k]} units, vb {vb[k] * 1e3:.2f} mV")
        if codes[0] != int(np.floor(fine)):
            raise measure.MeasureError(f"the first window sees {codes[0]} fine units, not the "
                                       f"tracked code {fine:.4f}")
        initial = errors[0] - rest
        missed = away * initial - INITIAL_ERROR - AIM_MARGIN
        cycles, held_windows = settle_cycles(errors, rest)
        if abs(missed) > AIM_SPREAD / 2:
            log(f"main run {main_run} starts {away * initial * 1e12:.2f} ps from the rest point, "
                "placed again")
            delay += away * missed
        elif held_windows < HELD and windows < LIMIT + HELD:
            log(f"main run {main_run} holds {held_windows} windows within {SETTLED * 1e12:.0f} ps, "
                f"run again over {LIMIT + HELD} windows")
            windows = LIMIT + HELD
        else:
            break
    else:
        raise measure.MeasureError(f"no main run started within {AIM_SPREAD * 0.5e12:.1f} ps of "
                                   f"its aim in {MAIN_RUNS} runs")
    if held_windows < HELD:
        raise measure.MeasureError(f"the error stays within {SETTLED * 1e12:.0f} ps of the rest point "
                                   f"for only {held_windows} of {len(errors)} windows")
    counts = measure.cycle_counts(t, locking.SIGNS[direction] * tank, centres + 0.5 / (N * FREF))
    divided = measure.crossings(t, raw["v(div)"], vdd / 2, "rising")
    divided = divided[divided > centres[0]]
    div_cycles = np.diff(measure.crossings(t, tank, 0.0, "rising").searchsorted(divided))
    widths = measure.pulses(t, raw[gate], vdd / 2)[1]

    print(f"cycles = {cycles}")
    print(f"initial_error_ps = {initial * 1e12:.3f}")
    print(f"final_error_ps = {np.max(np.abs(errors[cycles:] - rest)) * 1e12:.4f}")
    print(f"rest_ps = {rest * 1e12:.4f}")
    print(f"rest_abs_ps = {abs(rest) * 1e12:.4f}")
    print(f"flip_ps = {flip * 1e12:.4f}")
    print(f"held_code_ps = {held * 1e12:.4f}")
    print(f"probe_beta = {beta:.4f}")
    print(f"falling_crossing = {int(direction == 'falling')}")
    print(f"slips = {int(np.sum(counts != N))}")
    print(f"div_errors = {int(np.sum(div_cycles != N))}")
    print(f"window_ps = {np.median(widths) * 1e12:.2f}")
    print(f"main_windows = {len(errors)}")
    print(f"preset_coarse = {coarse}")
    print(f"probe_fine = {preset:.0f}")
    print(f"preset_fine = {fine:.4f}")
    print(f"probe_drift_ps = {drift * 1e12:.4f}")
    # the free-running tank at the tracked code, from the transistor band
    lag = frequencies[0] * (1 - unit * fine) / (N * FREF) - 1
    print(f"lag_ppm = {lag * 1e6:.0f}")
    print(f"unit_ppm = {unit * 1e6:.2f}")
    print(f"fit_error_ppm = {max(errors_ppm, key=abs):.1f}")
    print(f"loop_fit_error_ppm = {fit_error_ppm:.1f}")
    print(f"fit_amplitude_pct = {amplitude_error * 100:.2f}")
    print(f"vco_band_pf = {oscillator['side_c'] * 1e12:.5f}")
    print(f"vco_unit_af = {oscillator['unit_c'] * 1e18:.3f}")
    print(f"vco_loss_ms = {oscillator['loss_g'] * 1e3:.4f}")
    print(f"vco_pair_ma = {oscillator['pair_i'] * 1e3:.4f}")
    print(f"vco_knee_mv = {oscillator['knee'] * 1e3:.2f}")
    print(f"vco_amplitude_v = {points[0]['amplitude']:.4f}")
    print(f"vco_f_fine0_ghz = {frequencies[0] / 1e9:.5f}")
    print(f"vco_f_fine63_ghz = {frequencies[1] / 1e9:.5f}")
    print(f"div4_load_ohm = {load['load_r']:.1f}")
    print(f"div4_load_ff = {load['load_c'] * 1e15:.3f}")
    print(f"div4_delay_ps = {quarter['quarter_delay'] * 1e12:.2f}")
    print(f"div8_delay_ps = {eighth_delay * 1e12:.2f}")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    # every child counts, the squarer's settling run and the logic build too
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
