import resource
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lacetank import decks, locking, measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["pulsegen", "share", "strongarm", "polarity", "bias", "vco", "coil"]
LOADED_CELLS = CELLS + ["cmldiv4", "cmlbuf"]
FINE_UNITS = decks.FINE_UNITS
FINE = 32

# Beta falls from the top of the band (code 0) to its bottom (code 127).
CODES = (0, 127)

STEP = 1e-12
TREF = 1 / 156.25e6
EVENT = 1.1e-9
STOP = 1.9e-9
CLK_HIGH = 1e-9
CLK_RAMP = decks.CLOCK_RAMP
LEVEL_STEP = 10e-3
TIMING_START = 0.25e-9
TIMING_AFTER = 0.6e-9
# The timing run holds the tank, so its step resolves gate edges only. At
# 1.25 ps it gives the window, decision and preset times of a 0.5 ps run
# within 0.03 ps at tt. At 1 ps trap stalls on the second falling clock edge
# in the bias cell's npn, so a run that stalls is repeated at 0.5 ps.
TIMING_STEPS = (1.25e-12, 0.5e-12)

# crossings either side of a window for shift()
BEFORE = (0.5e-9, 0.05e-9)
AFTER = 0.25e-9

# Beta windows, one event a run, placed about the rest point that the runs
# themselves give. The first is aimed from the gain run and lands within a
# few picoseconds of its aim, every later one from the tank of the run before.
# The residue is read soon after the window rather than at rclk 3 ns later.
AIM_ERROR = 1.5e-12
SLOTS = (0.0, 4e-12, -4e-12)
WINDOWS = 3
EXTRA_WINDOWS = 1
WINDOW_AFTER = 0.45e-9
RESIDUE = (0.25e-9, 0.4e-9)

# Polarity read at code 0, on the taps through the pulse generator and the
# cell, by moving the window against the tank until the decision flips. The
# first window sits at the taps' low point, the search steps outward from it
# and a bisection closes on the flip. A last window meets the taps' high
# point. These runs only time edges on the taps, so they take 2 ps steps.
EXTREME_CODE = 0
POLARITY_STEP = 2e-12
POLARITY_AFTER = 0.45e-9
POLARITY_WAIT = (0.1e-9, 0.4e-9)
SEARCH_STEP = 16e-12
SEARCHES = 4
BISECTIONS = 4
RESOLUTION = 1.01 * SEARCH_STEP / 2 ** BISECTIONS
CONFIRM_STEP = 2e-12
RESOLVED = 0.3
DECISIONS = {True: "high", False: "low", None: "undecided"}

START_OFFSET = decks.START_OFFSET

# At ff the operating point sometimes fails from a NaN in the bias cell's
# npn devices in the first Newton steps, with either solver, depending on
# nothing but the order of the netlist. A deck whose operating point fails is
# run once more with the other solver.
SOLVERS = ("", "klu")
OP_FAILED = "operating point could not be simulated"

# Differential step on the held tank ahead of the timing run's windows. It
# leaves 0.2 to 1 mV on the preset capacitors, so the residue comparator's
# decision is never timed on more than 1 mV.
RESIDUE_STEP = 2.2e-3
RESIDUE_INPUT = (0.2e-3, 1.05e-3)

# The preset switches must be fully off before the sharing switches start
# to conduct, both judged at 10% of vdd.
OFF_LEVEL = 0.1

# Fine-unit gain, one run a code with sharing off, the fine code at FINE and
# then at 63 units. Trap slows both codes alike at 4 ps steps, so their ratio
# holds, and the first part aims the beta windows.
GAIN_STEP = 4e-12
GAIN_SWITCH = 2.3e-9
GAIN_WINDOWS = ((0.8e-9, 2.3e-9), (3.7e-9, 5.1e-9))

# Tracked loop behind the spur: the logic's run length, its latency from a
# decision to the applied code, and the record, a whole number of periods of
# every dither pattern.
RUN_LENGTH = 4
LATENCY = 4
SPUR_SETTLE = 512
SPUR_CYCLES = 2048
SPUR_POSITIONS = 32
SUBHARMONICS = 32

DUT = decks.CELL_INSTANCES
VCO = decks.VCO_INSTANCE
LV_GROUPS = {"cell": "xshare", "pulse generator": "xpulse", "polarity comparator": "xpolarity"}


class BenchError(RuntimeError):
    pass


class Read(NamedTuple):
    rise: float
    crossing: float
    pclk: float
    high: bool


def netlist_text():
    """Subcircuits of the listed cells, as the deck includes them."""
    return decks.netlist_text(LOADED_CELLS)


def clock_source(rises, vdd, high=CLK_HIGH, stop=STOP):
    """PWL clock, 30 ps 10-90% edges, high for a given time after each rise."""
    return decks.clock_source(rises, vdd, high, stop)


def bias_and_loads(real_loads=False):
    """Bias cell, deserialiser inputs, the tank's CML loads and the wire loads.

    Without real_loads the CML divider and buffer stand as their input
    capacitors and their bias inputs as resistors.
    """
    tank = decks.cml_loads() if real_loads else decks.bias_receivers() + decks.tank_loads()
    return f"""
* bias cell and comparator enables
{decks.enable("en_bias")}{decks.enable("en_comp")}{decks.enable("lp", on=False)}
* deserialiser inputs on the comparator outputs
{decks.deserialiser_load("res")}{decks.deserialiser_load("pol")}
* CML divider and buffer
{tank}
* estimated wire loads
{decks.wire_loads()}"""


def tank_deck(title, code, enable, rises, saves, solver="", fine_switch=None, step=STEP, stop=STOP,
              high=CLK_HIGH, loads=False):
    """Oscillator, coil, cell, pulse generator, comparators and bias, one clock edge a window.

    With fine_switch the fine code moves from FINE to 63 units at that time.
    With loads the CML divider and buffer are instanced on the tank.
    """
    vcc, vdd = spice.param("vcc"), spice.param("vdd")
    deck = spice.Deck(title, cells=LOADED_CELLS if loads else CELLS)
    deck.add(f"""
* supplies
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}

* control bits from logic outputs
{decks.enable("en", enable)}{decks.enable("en_osc")}{decks.code_lines(code, FINE, fine_switch)}
* squared reference from a driver of about 150 ohm
{decks.clock_lines(rises, vdd, high, stop)}
xcoil tank_p tank_n vcc coil
{VCO}{DUT}{bias_and_loads(loads)}
.ic v(tank_p)={vcc + START_OFFSET:.4f} v(tank_n)={vcc - START_OFFSET:.4f}
.options method=trap {solver}
.save v(tank_p) v(tank_n) v(res_p) v(res_n) v(xshare.gate) v(clk) v(pclk) v(pre)
.save v(tap_p) v(tap_n) v(pol) v(polb) v(xpolarity.latp) v(xpolarity.latn)
{saves}
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
""")
    return deck


def timing_deck(saves, solver="", step=TIMING_STEPS[0]):
    """Pulse generator, cell and comparators over two reference periods, tank held at vcc.

    The tank steps by RESIDUE_STEP before each window, down before the first
    and up before the second, so the residue comparator decides on about
    1 mV and its second decision is a flip of res.
    """
    vdd, vcc = spice.param("vdd"), spice.param("vcc")
    rises = [TIMING_START + k * TREF for k in range(3)]
    stop = rises[-1] + TIMING_AFTER
    steps = (TIMING_START / 2, rises[1] - TIMING_START / 2)
    tank = {}
    for side, sign in (("p", 1), ("n", -1)):
        points = [(0.0, vcc)]
        for at, level in zip(steps, (-1, 1)):
            points += [(at, points[-1][1]), (at + CLK_RAMP, vcc + sign * level * RESIDUE_STEP / 2)]
        tank[side] = "pwl(" + " ".join(f"{t * 1e12:.0f}p {v:.5f}" for t, v in points) + ")"
    deck = spice.Deck("lace-tank pulse generator and cell timing", cells=CELLS)
    deck.add(f"""
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
vtank_p tank_p 0 {tank["p"]}
vtank_n tank_n 0 {tank["n"]}
ven en_drive 0 {{vdd}}
ren en_drive en 1k
vclk clk_drive 0 {clock_source(rises, vdd, TREF / 2, stop)}
rclk clk_drive clk 150
rib_vco ib_vco 0 8k
{DUT}{bias_and_loads()}
.options method=trap {solver}
.save v(clk) v(win) v(pre) v(rclk) v(pclk) v(res) v(res_p) v(res_n) v(xshare.gate) v(xshare.preset)
{saves}
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
""")
    return deck


def capacitance_deck(solver=""):
    """Cell load on the tank with its switches off and on, the coil inductance,
    and the cell with its polarity comparator in both clock phases.

    The switch gate is forced from outside. The on capacitance is read at
    500 MHz, where the switch resistance drops out, and the off capacitance
    at 5 GHz, where the tap resistor does.
    """
    vdd = spice.param("vdd")
    deck = spice.Deck("lace-tank cell and coil capacitance", cells=CELLS)
    phases = []
    for name, level in (("low", 0), ("high", vdd)):
        phases.append(f"""vclock_{name} clock_{name} 0 {level}
v{name}_p {name}_p 0 dc {{vcc}} ac 0.5
v{name}_n {name}_n 0 dc {{vcc}} ac -0.5
x{name} {name}_p {name}_n zero high_pre vb vt {name}_res_p {name}_res_n {name}_tap_p {name}_tap_n vdd 0 share
x{name}_polarity {name}_tap_p {name}_tap_n clock_{name} en_comp {name}_pol {name}_polb vdd 0 polarity
xw{name}_p {name}_tap_p 0 cparasitic c=5f
xw{name}_n {name}_tap_n 0 cparasitic c=5f""")
    # the low phase again with vb and vt 10 mV up, for the taps' level dependence
    phases.append(f"""vshift_vb vb_up vb {LEVEL_STEP}
vshift_vt vt_up vt {LEVEL_STEP}
vclock_level clock_level 0 0
vlevel_p level_p 0 dc {{vcc}} ac 0.5
vlevel_n level_n 0 dc {{vcc}} ac -0.5
xlevel level_p level_n zero high_pre vb_up vt_up level_res_p level_res_n level_tap_p level_tap_n vdd 0 share
xlevel_polarity level_tap_p level_tap_n clock_level en_comp level_pol level_polb vdd 0 polarity
xwlevel_p level_tap_p 0 cparasitic c=5f
xwlevel_n level_tap_n 0 cparasitic c=5f""")
    phase_lines = "\n".join(phases)
    deck.add(f"""
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
xbias en_bias lp vb vt ib_vco ib_div ib_buf vcc vdd 0 bias
ven_bias en_bias 0 {vdd}
vlp lp 0 0
ven_comp en_comp_drive 0 {vdd}
ren_comp en_comp_drive en_comp 1k
rib_vco ib_vco 0 8k
rib_div ib_div 0 8k
rib_buf ib_buf 0 8k
vzero zero 0 0
vpreset high_pre 0 {vdd}
voff_p off_p 0 dc {{vcc}} ac 0.5
voff_n off_n 0 dc {{vcc}} ac -0.5
xoff off_p off_n zero zero vb vt off_res_p off_res_n off_tap_p off_tap_n vdd 0 share
vgate_off xoff.gate 0 0
von_p on_p 0 dc {{vcc}} ac 0.5
von_n on_n 0 dc {{vcc}} ac -0.5
xon on_p on_n zero zero vb vt on_res_p on_res_n on_tap_p on_tap_n vdd 0 share
vgate_on xon.gate 0 {vdd}
{phase_lines}
vcoil_p coil_p 0 dc {{vcc}} ac 0.5
vcoil_n coil_n 0 dc {{vcc}} ac -0.5
vct ct 0 {{vcc}}
xcoil coil_p coil_n ct coil
.options method=trap {solver}
.ac dec 10 100meg 10g
.save i(voff_p) i(von_p) i(vcoil_p) i(vlow_p) i(vlow_n) i(vhigh_p) i(vhigh_n) i(vlevel_p) i(vlevel_n)
""")
    return deck


def simulate(build, name):
    """Run the deck that build(solver) writes, with the second solver if its operating point fails."""
    for solver in SOLVERS:
        try:
            return spice.run(build(solver), name, bench="cell")
        except spice.SimulationError:
            log = spice.run_dir("cell") / f"{name}.log"
            if solver == SOLVERS[-1] or OP_FAILED not in log.read_text(errors="replace"):
                raise
            print(f"{name}: operating point failed, run again with {SOLVERS[-1]}", file=sys.stderr)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timing_run(saves):
    """The timing run, at the finer step where trap stalls on an edge, with the CPU of a stalled run."""
    stalled = 0.0
    for step in TIMING_STEPS:
        started = children_cpu()
        try:
            raw = simulate(lambda solver: timing_deck(saves, solver, step), "cell_timing")
            raw.cpu_seconds += stalled
            return raw
        except spice.SimulationError as failure:
            stalled += children_cpu() - started
            if "Timestep too small" not in str(failure) or step == TIMING_STEPS[-1]:
                raise
            print(f"cell_timing: trap stalled at {step * 1e12:.2f} ps steps, run again", file=sys.stderr)


def event_run(title, code, rise, saves, name, step=STEP, stop=STOP):
    """One window on the loaded tank, nudged by a fraction of a picosecond where trap stalls on its edge."""
    for nudge in (0.0, 0.3e-12, 0.7e-12):
        try:
            raw = simulate(lambda solver: tank_deck(title, code, True, [rise + nudge], saves, solver,
                                                    step=step, stop=stop, loads=True), name)
            raw.rise = decks.edge_start(rise + nudge) + CLK_RAMP / 2
            return raw
        except spice.SimulationError as failure:
            if "Timestep too small" not in str(failure) or nudge == 0.7e-12:
                raise


def differential(raw, positive, negative):
    return np.asarray(raw[f"v({positive})"], dtype=float) - np.asarray(raw[f"v({negative})"], dtype=float)


def aim(t, tank, at, step):
    """Rising tank crossing nearest at in a run of the given step, scaled to a run at STEP.

    Trap slows the tank by (omega h)^2 / 12, so a crossing of the coarse run
    comes late by that share of its time.
    """
    rises = measure.crossings(t, tank, 0.0, "rising")
    rises = rises[rises < at + 0.5e-9]
    if len(rises) < 3:
        raise BenchError(f"only {len(rises)} rising tank crossings before {at * 1e9:.2f} ns to aim from")
    omega = 2 * np.pi / np.mean(np.diff(rises[-3:]))
    stretch = 1 + ((omega * step) ** 2 - (omega * STEP) ** 2) / 12
    return crossing_near(rises, at * stretch) / stretch


def unit_gain(raw, units=FINE_UNITS):
    """Fractional frequency step of one fine unit, from a gain run whose fine code steps up by units."""
    t = raw["time"]
    difference = differential(raw, "tank_p", "tank_n")
    rises = measure.crossings(t, difference, 0.0, "rising")
    frequencies = []
    for start, stop in GAIN_WINDOWS:
        chosen = rises[(rises >= start) & (rises <= stop)]
        if len(chosen) < 5:
            raise BenchError(f"only {len(chosen)} tank cycles from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
        frequencies.append((len(chosen) - 1) / (chosen[-1] - chosen[0]))
    unit = (frequencies[0] / frequencies[1] - 1) / units
    if unit <= 0:
        raise BenchError(f"the fine bank moves the tank by {unit * 1e6:+.2f} ppm a unit, up instead of down")
    return unit


def rest_and_beta(errors, corrections, residues, unit, period):
    """Residue flip, held-code term, rest point and beta of one code's windows.

    The held-code term needs beta and beta needs the rest point, so both are
    taken twice, starting from the flip. The term is a fraction of a
    picosecond, so the second pass moves nothing more.
    """
    flip, slope = locking.residue_flip(errors, residues)
    rest = flip
    for _ in range(2):
        beta = locking.phase_slope(errors, corrections, rest)
        held = locking.held_code_term(unit, beta, period)
        rest = locking.rest_point(flip, held)
    beta = locking.phase_slope(errors, corrections, rest)
    return dict(flip=flip, slope=slope, held=held, rest=rest, beta=beta)


def next_error(errors, rest):
    """The slot about the rest point that lies furthest from every window so far."""
    slots = [rest + offset for offset in SLOTS]
    return max(slots, key=lambda slot: min(abs(slot - error) for error in errors))


def voltages(raw, groups, worst, state):
    """Fold one run's largest sg13_lv voltage of each group into worst."""
    for name, devices in groups.items():
        found = measure.lv_max(raw, devices)
        if found[0] > worst[name][0]:
            worst[name] = (*found, state)


def beta_windows(code, target, delay, unit, vdd, saves, groups, worst, log):
    """Windows about the rest point of one code, and the rest point and beta that they give."""
    rows = []
    planned = AIM_ERROR
    for k in range(WINDOWS + EXTRA_WINDOWS):
        rise = target - planned - delay
        raw = event_run(f"lace-tank cell at code {code}, window {k}", code, rise, saves,
                        f"cell_c{code}_w{k}", stop=rise + delay + WINDOW_AFTER)
        t = raw["time"]
        # the clock reaches clk through its source resistance, so the delay is
        # taken from the source's own edge
        centre, width, _ = window_timing(raw, vdd)
        delay = centre - raw.rise
        errors, corrections, halves = locking.window_corrections(t, differential(raw, "tank_p", "tank_n"),
                                                                 [centre])
        keep = (t > centre + RESIDUE[0]) & (t < centre + RESIDUE[1])
        residue = float(np.mean(differential(raw, "res_p", "res_n")[keep]))
        rows.append((errors[0], corrections[0], residue, halves[0], width, delay, raw.cpu_seconds))
        voltages(raw, groups, worst, f"code {code} window {k}")
        log(f"code {code} window {k}: error {errors[0] * 1e12:+7.3f} ps, correction "
            f"{corrections[0] * 1e12:+6.3f} ps, residue {residue * 1e3:+8.3f} mV, window {width * 1e12:.1f} ps")

        # the free crossing that this window met aims the next one
        target = centre + errors[0]
        found = np.array(rows)
        period = 2 * np.mean(found[:, 3])
        if len(rows) >= WINDOWS:
            try:
                result = rest_and_beta(found[:, 0], found[:, 1], found[:, 2], unit, period)
                break
            except measure.MeasureError:
                if k == WINDOWS + EXTRA_WINDOWS - 1:
                    raise
        rest = locking.residue_flip(found[:, 0], found[:, 2])[0] if len(rows) > 1 else AIM_ERROR
        planned = next_error(found[:, 0], rest)

    # the line about the rest point, for the kick and the tracked loop
    near = np.abs(found[:, 0] - result["rest"]) <= locking.SLOPE_SPAN
    intercept = float(np.mean(found[near, 1] - result["beta"] * found[near, 0]))
    result.update(errors=found[:, 0], corrections=found[:, 1], residues=found[:, 2], period=period,
                  intercept=intercept, kick=result["beta"] * result["flip"] + intercept,
                  width=float(np.mean(found[:, 4])), delay=float(np.mean(found[:, 5])),
                  target=target, cpu=float(np.sum(found[:, 6])))
    return result


def read_polarity(raw, vdd, period):
    """Window centre, pclk after it, the taps' rising crossing after it and the decision.

    The crossing is the first rising one of tap_p - tap_n after a quarter
    period ahead of pclk. The decision is read on the comparator's latch,
    whose nodes are both reset high, because its output latch holds the
    last decision for about 250 ps more. A high decision (latn falling, so
    pol high) says the crossing came before the comparator read the taps.
    A crossing at the flip itself leaves the latch undecided (None), since
    the taps keep swinging while it regenerates.
    """
    t = np.asarray(raw["time"], dtype=float)
    centre, _, _ = window_timing(raw, vdd)
    pclk = first_after(measure.crossings(t, raw["v(pclk)"], vdd / 2, "rising"), centre - period / 4, "pclk")
    rising = measure.crossings(t, differential(raw, "tap_p", "tap_n"), 0.0, "rising")
    crossing = first_after(rising, pclk - period / 4, "rising tap")
    if t[-1] < pclk + POLARITY_WAIT[1]:
        raise BenchError(f"the record ends {(pclk + POLARITY_WAIT[1] - t[-1]) * 1e12:.0f} ps before the "
                         "polarity decision is due")
    latch = differential(raw, "xpolarity.latp", "xpolarity.latn")
    decided = np.flatnonzero((t > pclk + POLARITY_WAIT[0]) & (t <= pclk + POLARITY_WAIT[1])
                             & (np.abs(latch) > RESOLVED * vdd))
    decision = bool(latch[decided[0]] > 0) if len(decided) else None
    return centre, pclk - centre, crossing - centre, decision


def flip_bracket(reads):
    """The decided reads either side of the flip, and the undecided one between them if any.

    A later window puts the crossing earlier against pclk, so every low read
    must lie at an earlier rise than every undecided one, and those before
    every high one.
    """
    low = [read for read in reads if read.high is False]
    high = [read for read in reads if read.high is True]
    undecided = [read for read in reads if read.high is None]
    if not low or not high:
        raise BenchError(f"the polarity decision is {'high' if high else 'low'} at every decided window")
    last_low = max(low, key=lambda read: read.rise)
    first_high = min(high, key=lambda read: read.rise)
    middle = sorted(undecided, key=lambda read: read.rise)
    rises = [last_low.rise] + [read.rise for read in middle] + [first_high.rise]
    crossings = [last_low.crossing] + [read.crossing for read in middle] + [first_high.crossing]
    if np.any(np.diff(rises) <= 0) or np.any(np.diff(crossings) >= 0):
        raise BenchError("the polarity decision does not flip once with the window's place")
    return last_low, first_high, middle


def next_window(reads):
    """Rise of the next polarity window, or None once the flip is found.

    The search steps away from the first window until the decision changes
    and then halves the bracket. An undecided read is the flip, once a low
    and a high read confirm it from either side.
    """
    low = [read for read in reads if read.high is False]
    high = [read for read in reads if read.high is True]
    undecided = [read for read in reads if read.high is None]
    if undecided:
        middle = undecided[0]
        if not any(read.rise < middle.rise for read in low):
            return min(read.rise for read in reads) - CONFIRM_STEP
        if not any(read.rise > middle.rise for read in high):
            return max(read.rise for read in reads) + CONFIRM_STEP
        return None
    if low and high:
        last_low, first_high, _ = flip_bracket(reads)
        if first_high.rise - last_low.rise <= RESOLUTION:
            return None
        return 0.5 * (last_low.rise + first_high.rise)
    if len(reads) >= SEARCHES:
        raise BenchError(f"the polarity decision stays {'high' if high else 'low'} over "
                         f"{SEARCHES} windows {SEARCH_STEP * 1e12:.0f} ps apart")
    # a high decision wants the crossing later, so an earlier window
    return reads[-1].rise + (-SEARCH_STEP if reads[-1].high else SEARCH_STEP)


def polarity_flip(reads):
    """Read and pclk after the window centre at the flip, and the bracket's width."""
    last_low, first_high, middle = flip_bracket(reads)
    spread = last_low.crossing - first_high.crossing
    if middle:
        return np.mean([read.crossing for read in middle]), np.mean([read.pclk for read in middle]), spread
    return 0.5 * (last_low.crossing + first_high.crossing), 0.5 * (last_low.pclk + first_high.pclk), spread


def polarity_windows(target, delay, period, vdd, saves, groups, worst, log):
    """Polarity read at the extreme code, and the windows at the taps' low and high points."""
    code = EXTREME_CODE
    reads, cpu, taps = [], 0.0, [np.inf, -np.inf]

    def run(rise, name, state):
        nonlocal cpu
        raw = event_run(f"lace-tank cell at code {code}, {state}", code, rise, saves, name, POLARITY_STEP,
                        rise + delay + POLARITY_AFTER)
        cpu += raw.cpu_seconds
        voltages(raw, groups, worst, f"code {code} {state}")
        t = np.asarray(raw["time"])
        late = t > EVENT - 0.5e-9
        for side in ("tap_p", "tap_n"):
            taps[0] = min(taps[0], float(np.min(raw[f"v({side})"][late])))
            taps[1] = max(taps[1], float(np.max(raw[f"v({side})"][late])))
        return raw

    # the taps' low point (tap_p) opens the search
    rise = target - period / 4 - delay
    for k in range(SEARCHES + BISECTIONS + 2):
        raw = run(rise, f"cell_c{code}_p{k}", "window at the taps' low point" if k == 0 else f"polarity window {k}")
        centre, pclk, crossing, high = read_polarity(raw, vdd, period)
        reads.append(Read(rise, crossing, pclk, high))
        log(f"polarity window {k}: taps cross {crossing * 1e12:+6.2f} ps after the window centre, pclk "
            f"{pclk * 1e12:+6.2f} ps, decision {DECISIONS[high]}")
        rise = next_window(reads)
        if rise is None:
            break
    else:
        raise BenchError("the polarity search did not close")
    read, clock, spread = polarity_flip(reads)

    # the taps' high point (tap_p)
    run(target + period / 4 - delay, f"cell_c{code}_high", "window at the taps' high point")
    return dict(read=read, pclk=clock, instant=read - clock, spread=spread, taps=taps, cpu=cpu)


def crossing_near(times, t):
    return times[np.argmin(np.abs(times - t))]


def first_after(times, t, name):
    later = times[times > t]
    if len(later) == 0:
        raise BenchError(f"no {name} edge after {t * 1e9:.4f} ns")
    return later[0]


def shift(reference, event, centre):
    """Mean shift of the event run's tank crossings before and after the window."""
    near = np.clip(np.searchsorted(reference, event), 1, len(reference) - 1)
    near = np.where(np.abs(reference[near - 1] - event) < np.abs(reference[near] - event), near - 1, near)
    delta = event - reference[near]
    before = (event > centre - BEFORE[0]) & (event < centre - BEFORE[1])
    after = (event > centre + AFTER) & (event < STOP - 0.05e-9)
    if before.sum() < 3 or after.sum() < 3:
        raise BenchError(f"too few crossings around the window at {centre * 1e9:.4f} ns")
    return delta[before].mean(), delta[after].mean()


def window_timing(raw, vdd):
    """Centre and width of the gate pulse, and its delay from the clock edge."""
    t = raw["time"]
    centres, widths = measure.pulses(t, raw["v(xshare.gate)"], vdd / 2)
    rise = measure.crossings(t, raw["v(clk)"], vdd / 2, "rising")
    before = rise[rise < centres[0]]
    if len(before) == 0:
        raise BenchError("no clock edge ahead of the window")
    return centres[0], widths[0], centres[0] - before[-1]


def overlap(t, first, second, level):
    """Time during which both signals stand above level."""
    t = np.asarray(t, dtype=float)
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if len(t) < 2 or len(first) != len(t) or len(second) != len(t):
        raise BenchError("overlap needs two signals on the record's time axis")
    both = (first > level) & (second > level)
    steps = np.diff(t)
    return float(np.sum(steps * (both[1:] & both[:-1])))


def off_before_on(t, off, on, level):
    """Smallest time from off falling through level to on rising through it.

    Each rise of on is paired with the last fall of off before it. When off is
    still above level at that rise, the gap is negative, counted to off's next
    fall.
    """
    rises = measure.crossings(t, on, level, "rising")
    falls = measure.crossings(t, off, level, "falling")
    gaps = []
    for rise in rises:
        if np.interp(rise, t, off) > level:
            later = falls[falls > rise]
            if len(later) == 0:
                raise BenchError(f"the preset never opens after the window at {rise * 1e9:.4f} ns")
            gaps.append(rise - later[0])
        else:
            earlier = falls[falls < rise]
            if len(earlier) == 0:
                raise BenchError(f"no preset opening ahead of the window at {rise * 1e9:.4f} ns")
            gaps.append(rise - earlier[-1])
    return min(gaps)


def admittance(ac, name, frequency, drive=0.5):
    """Capacitance and conductance seen by a source of the AC run at one frequency."""
    points = np.real(ac["frequency"])
    index = int(np.argmin(np.abs(points - frequency)))
    if abs(points[index] - frequency) > 0.02 * frequency:
        raise BenchError(f"the AC run has no point near {frequency / 1e9:g} GHz")
    value = -complex_vector(ac, name)[index] / drive
    return np.imag(value) / (2 * np.pi * points[index]), np.real(value)


def clock_timing(raw, vdd):
    """Window, polarity clock, residue decision and preset timing of the timing run."""
    t = raw["time"]
    half, low = vdd / 2, OFF_LEVEL * vdd
    gate, preset = raw["v(xshare.gate)"], raw["v(xshare.preset)"]
    centres, widths = measure.pulses(t, gate, half)
    if len(centres) != 3:
        raise BenchError(f"{len(centres)} sharing windows in the timing run, 3 expected")

    # the second period, after a decision of the other sign
    centre, width = centres[1], widths[1]
    clk_rise = measure.crossings(t, raw["v(clk)"], half, "rising")[1]
    clk_fall = first_after(measure.crossings(t, raw["v(clk)"], half, "falling"), clk_rise, "falling clk")
    pclk = first_after(measure.crossings(t, raw["v(pclk)"], half, "rising"), clk_rise, "pclk")
    pclk_fall = first_after(measure.crossings(t, raw["v(pclk)"], half, "falling"), pclk, "falling pclk")
    rclk = first_after(measure.crossings(t, raw["v(rclk)"], half, "rising"), clk_fall, "rclk")
    decision = first_after(measure.crossings(t, raw["v(res)"], half, "rising"), rclk, "res")
    residue = np.interp(rclk, t, raw["v(res_p)"] - raw["v(res_n)"])
    if not RESIDUE_INPUT[0] <= residue <= RESIDUE_INPUT[1]:
        raise BenchError(f"the residue comparator got {residue * 1e3:.3f} mV, not 0.2 to 1 mV")
    if np.interp(rclk - 10e-12, t, raw["v(res)"]) > half:
        raise BenchError("res was already high before the decision")
    close = first_after(measure.crossings(t, preset, low, "rising"), rclk, "preset closing")
    if close > centres[2]:
        raise BenchError("the preset closes only after the next window")
    pre_rise = first_after(measure.crossings(t, raw["v(pre)"], half, "rising"), clk_fall, "pre")
    preset_off = first_after(measure.crossings(t, preset, half, "falling"), clk_rise, "preset opening")
    win = first_after(measure.crossings(t, raw["v(win)"], half, "rising"), clk_rise, "win")
    pre_low = first_after(measure.crossings(t, raw["v(pre)"], half, "falling"), clk_rise, "pre opening")
    return dict(
        centre=centre, width=width, delay=centre - clk_rise,
        polarity_clock=pclk - centre, pclk_high=pclk_fall - pclk,
        residue=residue, decision=decision - rclk, preset_close=close - rclk,
        preset_gap=off_before_on(t, preset, gate, low), preset_overlap=overlap(t, preset, gate, low),
        rclk_after_fall=rclk - clk_fall, pre_after_fall=pre_rise - clk_fall,
        preset_guard=centre - width / 2 - preset_off, pre_win_gap=win - pre_low)


def tracked_loop(beta, offset, flip, unit_drift, position, cycles=SPUR_CYCLES, settle=SPUR_SETTLE,
                 run_length=RUN_LENGTH, latency=LATENCY):
    """Errors after each event and drifts over each cycle of the tracked loop.

    Each event moves the error e by the correction beta e + offset, and the
    residue's sign flips at the error flip. The logic steps a code of 1/16
    units after run_length equal decisions, two decisions a clk_half cycle,
    and its dither unit carries the fraction. One unit drifts the tank by
    unit_drift a cycle, and position is the fraction of a unit above a whole
    code at which the tank runs exactly at 32 times the reference.
    """
    if not 0 < beta < 2 or unit_drift <= 0 or run_length < 1 or latency < 2 or latency % 2:
        raise BenchError("the tracked loop needs beta in 0 to 2, a positive unit drift, "
                         "a run length of 1 or more and an even latency of 2 or more")
    # the code whose drift balances the correction at the residue's zero
    balance = (beta * flip + offset) / unit_drift
    free = 32 + position - balance
    code = int(round((free + balance) * 16))
    accumulator, run, last_slow = 0, 0, False
    applied = [free] * latency
    error = flip
    after, drifts, decisions = [], [], []
    for n in range(settle + cycles):
        decisions = (decisions + [error > flip])[-2:]
        corrected = error - (beta * error + offset)
        drift = unit_drift * (applied[n % 2] - free)
        if n >= settle:
            after.append(corrected)
            drifts.append(drift)
        error = corrected + drift
        if n % 2 == 1:
            # the pair's decisions reach the code latency cycles after the first
            for slow in decisions:
                run = run + 1 if slow == last_slow else 1
                last_slow = slow
                if run >= run_length:
                    run = 0
                    code = code - 1 if slow else code + 1
            total = accumulator + code % 16
            accumulator, dither = total % 16, total // 16
            units = code // 16 + dither
            applied = applied[2:] + [units, units]
    return np.array(after), np.array(drifts)


def line_amplitudes(after, drifts, frequencies):
    """Fourier amplitude (s) of a timing error that jumps to after[n] at each
    event and ramps by drifts[n] over the cycle, at frequencies in units of
    the reference."""
    after, drifts = np.asarray(after, dtype=float), np.asarray(drifts, dtype=float)
    if len(after) == 0 or len(after) != len(drifts):
        raise BenchError("the tracked loop gave no cycles or unequal records")
    if not (np.all(np.isfinite(after)) and np.all(np.isfinite(drifts))):
        raise BenchError("the tracked loop's record holds NaN or infinite values")
    cycles = np.arange(len(after))
    amplitudes = []
    for nu in np.atleast_1d(frequencies):
        # means over one cycle of e^(-a u) and of u e^(-a u), u from 0 to 1
        a = 2j * np.pi * nu
        if nu == 0:
            flat, ramp = 1.0, 0.5
        elif abs(nu - round(nu)) < 1e-12:
            flat, ramp = 0.0, -1 / a
        else:
            flat = (1 - np.exp(-a)) / a
            ramp = -np.exp(-a) / a + (1 - np.exp(-a)) / a ** 2
        turns = np.exp(-a * cycles)
        amplitudes.append(2 * abs(np.mean(turns * (after * flat + drifts * ramp))))
    return np.array(amplitudes)


def tracked_spur(beta, offset, flip, unit_drift, output_period):
    """Phase spur at fref and the largest subharmonic line of the tracked
    loop, in dBc, the worst over the tank's position within a fine unit.
    They count the timing error's phase alone, not the window's modulation
    of the tank's amplitude."""
    if output_period <= 0:
        raise BenchError("the output period must be positive")
    subharmonics = np.arange(1, SUBHARMONICS) / SUBHARMONICS
    worst = [-np.inf, -np.inf]
    for position in np.arange(SPUR_POSITIONS) / SPUR_POSITIONS:
        after, drifts = tracked_loop(beta, offset, flip, unit_drift, position)
        lines = line_amplitudes(after, drifts, np.concatenate([[1.0], subharmonics]))
        # a phase line of amplitude a rad gives two sidebands of a/2
        spurs = 20 * np.log10(np.maximum(np.pi * lines / output_period, 1e-30))
        worst = [max(worst[0], spurs[0]), max(worst[1], spurs[1:].max())]
    return worst[0], worst[1]


def complex_vector(raw, name):
    value = raw[name]
    if not np.iscomplexobj(value):
        raise BenchError(f"{name} is not a complex AC vector")
    return value


def print_figures(figures):
    """name = value lines, voltages in V to 0.1 mV."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"the figure {name} is not a finite number")
        print(f"{name} = {value:.4f}" if name.endswith("_v") else f"{name} = {value:.5g}")


def main():
    started = time.process_time()
    vdd = spice.param("vdd")
    log = lambda text: print(text, file=sys.stderr)  # noqa: E731

    netlist = netlist_text()
    groups = {name: measure.lv_devices(netlist + DUT, [instance]) for name, instance in LV_GROUPS.items()}
    saves = measure.save_lines([device for devices in groups.values() for device in devices])
    worst = {name: (0.0, None, None, None) for name in groups}
    cpu = 0.0

    # clocks, window, residue decision and preset over two reference periods
    timing = timing_run(saves)
    cpu += timing.cpu_seconds
    clocks = clock_timing(timing, vdd)
    voltages(timing, groups, worst, "timing run")
    log(f"timing run: window {clocks['width'] * 1e12:.1f} ps, {clocks['delay'] * 1e12:.1f} ps after clk, "
        f"pclk {clocks['polarity_clock'] * 1e12:+.1f} ps after its centre and high for "
        f"{clocks['pclk_high'] * 1e12:.0f} ps, residue decision in {clocks['decision'] * 1e12:.0f} ps "
        f"on {clocks['residue'] * 1e3:.2f} mV, preset closed {clocks['preset_close'] * 1e12:.0f} ps after rclk")

    # capacitances
    ac = simulate(capacitance_deck, "cell_capacitance")
    cpu += ac.cpu_seconds
    c_off, _ = admittance(ac, "i(voff_p)", 5e9)
    c_on, _ = admittance(ac, "i(von_p)", 5e8)
    frequency = np.real(ac["frequency"])
    at = int(np.argmin(np.abs(frequency - 1e8)))
    impedance = 1 / -complex_vector(ac, "i(vcoil_p)")[at]
    inductance = np.imag(impedance) / (2 * np.pi * frequency[at])
    share_c = c_on - c_off
    log(f"cell load {c_off * 1e15:.1f} fF off, {c_on * 1e15:.1f} fF on, "
        f"coil {inductance * 1e9:.3f} nH differential")

    # tank load in both pclk phases, per side
    cap_change, conductance_change = 0.0, 0.0
    for side in ("p", "n"):
        c_low, g_low = admittance(ac, f"i(vlow_{side})", 5e9, 0.5 if side == "p" else -0.5)
        c_high, g_high = admittance(ac, f"i(vhigh_{side})", 5e9, 0.5 if side == "p" else -0.5)
        log(f"tank_{side} with pclk low {c_low * 1e15:.2f} fF {g_low * 1e3:.3f} mS, "
            f"high {c_high * 1e15:.2f} fF {g_high * 1e3:.3f} mS")
        cap_change = max(cap_change, abs(c_high - c_low))
        conductance_change = max(conductance_change, abs(g_high - g_low))

    level_change = 0.0
    for side in ("p", "n"):
        c_low, _ = admittance(ac, f"i(vlow_{side})", 5e9, 0.5 if side == "p" else -0.5)
        c_level, _ = admittance(ac, f"i(vlevel_{side})", 5e9, 0.5 if side == "p" else -0.5)
        level_change = max(level_change, abs(c_level - c_low) / (LEVEL_STEP * 1e3))
    log(f"tank load moves {level_change * 1e18:.2f} aF/mV with the level of vb and vt")

    # fine unit, rest point and beta at each code
    results = {}
    for code in CODES:
        gain = simulate(lambda solver: tank_deck(f"lace-tank fine unit at code {code}", code, False, [], "",
                                                 solver, GAIN_SWITCH, GAIN_STEP, GAIN_WINDOWS[1][1], loads=True),
                        f"cell_c{code}_gain")
        cpu += gain.cpu_seconds
        unit = unit_gain(gain, FINE_UNITS - FINE)
        target = aim(gain["time"], differential(gain, "tank_p", "tank_n"), EVENT, GAIN_STEP)
        result = beta_windows(code, target, clocks["delay"], unit, vdd, saves, groups, worst, log)
        cpu += result["cpu"]
        # single-ended tank capacitance from the oscillation and the coil
        result["unit"] = unit
        result["cosc"] = 2 / ((2 * np.pi / result["period"]) ** 2 * inductance)
        result["ideal"] = share_c / (share_c + result["cosc"])
        result["spur"], result["subharmonic"] = tracked_spur(
            result["beta"], result["intercept"], result["flip"], TREF * unit, result["period"])
        results[code] = result
        log(f"code {code}: {1e-9 / result['period']:.4f} GHz, Cosc {result['cosc'] * 1e12:.3f} pF, "
            f"{unit * 1e6:.2f} ppm a fine unit, residue flip {result['flip'] * 1e12:+.3f} ps, held code "
            f"{result['held'] * 1e12:.3f} ps, rest point {result['rest'] * 1e12:+.3f} ps, beta "
            f"{result['beta']:.4f} against {result['ideal']:.4f}, kick {result['kick'] * 1e12:.3f} ps, "
            f"phase spur at fref once tracked (amplitude modulation not included) {result['spur']:.1f} dBc, "
            f"largest subharmonic line {result['subharmonic']:.1f} dBc")

    # polarity read and the taps' extremes at the top of the band
    extreme = results[EXTREME_CODE]
    polarity = polarity_windows(extreme["target"], extreme["delay"], extreme["period"], vdd, saves, groups,
                                worst, log)
    cpu += polarity["cpu"]
    log(f"polarity read {polarity['read'] * 1e12:.2f} ps after the window centre, pclk "
        f"{polarity['pclk'] * 1e12:.2f} ps and the comparator {polarity['instant'] * 1e12:.2f} ps after it, "
        f"bracket {polarity['spread'] * 1e12:.2f} ps; taps from {polarity['taps'][0]:.4f} to "
        f"{polarity['taps'][1]:.4f} V")
    for name, (voltage, device, terminals, state) in worst.items():
        log(f"worst sg13_lv voltage in the {name}: {voltage:.4f} V on {device} between {terminals}, {state}")

    betas = [r["beta"] for r in results.values()]
    worst_kick = max(results.values(), key=lambda r: abs(r["kick"]))
    furthest = max(results.values(), key=lambda r: abs(r["rest"]))
    figures = {
        "window_ps": np.mean([r["width"] for r in results.values()]) * 1e12,
        "window_delay_ps": np.mean([r["delay"] for r in results.values()]) * 1e12,
        "beta_min": min(betas),
        "beta_max": max(betas),
        "beta_margin": min(r["ideal"] - r["beta"] for r in results.values()),
        **{f"beta_c{code}": r["beta"] for code, r in results.items()},
        "rest_ps": furthest["rest"] * 1e12,
        "rest_abs_ps": abs(furthest["rest"]) * 1e12,
        **{f"rest_c{code}_ps": r["rest"] * 1e12 for code, r in results.items()},
        **{f"held_c{code}_ps": r["held"] * 1e12 for code, r in results.items()},
        "residue_zero_ps": max((r["flip"] for r in results.values()), key=abs) * 1e12,
        "residue_mv_per_10ps": min(abs(r["slope"]) for r in results.values()) * 10e-12 * 1e3,
        "kick_ps": abs(worst_kick["kick"]) * 1e12,
        # the per-event kick taken as a sawtooth, not the spur of a tracked loop
        "kick_spur_dbc": 20 * np.log10(abs(worst_kick["kick"]) / worst_kick["period"]),
        "spur_dbc": max(r["spur"] for r in results.values()),
        "subharmonic_spur_dbc": max(r["subharmonic"] for r in results.values()),
        "unit_ppm_min": min(r["unit"] for r in results.values()) * 1e6,
        "unit_ppm_max": max(r["unit"] for r in results.values()) * 1e6,
        "load_pf": c_off * 1e12,
        "cshare_pf": share_c * 1e12,
        "polarity_read_ps": polarity["read"] * 1e12,
        "polarity_instant_ps": polarity["instant"] * 1e12,
        "pclk_after_window_ps": polarity["pclk"] * 1e12,
        "polarity_bracket_ps": polarity["spread"] * 1e12,
        "polarity_clock_ps": clocks["polarity_clock"] * 1e12,
        "pclk_high_ps": clocks["pclk_high"] * 1e12,
        "rclk_after_clk_fall_ps": clocks["rclk_after_fall"] * 1e12,
        "pre_after_clk_fall_ps": clocks["pre_after_fall"] * 1e12,
        "residue_decision_ps": clocks["decision"] * 1e12,
        "preset_close_ps": clocks["preset_close"] * 1e12,
        "preset_margin_ps": (clocks["preset_close"] - clocks["decision"]) * 1e12,
        "preset_guard_ps": clocks["preset_guard"] * 1e12,
        "pre_win_gap_ps": clocks["pre_win_gap"] * 1e12,
        "preset_window_gap_ps": clocks["preset_gap"] * 1e12,
        "preset_window_overlap_ps": clocks["preset_overlap"] * 1e12,
        "tank_cap_change_ff": cap_change * 1e15,
        "tank_conductance_change_ms": conductance_change * 1e3,
        "tap_level_ff_per_mv": level_change * 1e15,
        # half the relative capacitance change, on the smallest tank
        "tap_level_ppm_per_mv": level_change / (2 * min(r["cosc"] for r in results.values())) * 1e6,
        "tap_min_v": polarity["taps"][0],
        "tap_max_v": polarity["taps"][1],
        "lv_max_v": worst["cell"][0],
        "pulsegen_lv_max_v": worst["pulse generator"][0],
        "polarity_lv_max_v": worst["polarity comparator"][0],
        "cpu_s": cpu + time.process_time() - started,
    }
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, BenchError) as failure:
        print(f"cell bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
