"""Closed loop on transistors: the whole IP with its logic in d_cosim, a
30 ps step about the loop's rest point, and the timestamp model on the same
step."""

import importlib.util
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lacetank import decks, locking, measure, spice  # noqa: E402
from lacetank.decks import code_drives as code_lines  # noqa: E402,F401
from lacetank.decks import driven_level as level, driven_step as step  # noqa: E402,F401
from lacetank.decks import netlist_text, sine_reference, supplies  # noqa: E402,F401
from model.step import StepError, decay_cycles, phase_step  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREF = 156.25e6
N = 32
TREF = 1 / FREF
# 50 steps a cycle: trap runs the tank about 1300 ppm slow at this step, the
# same in every run of the bench, so the measured preset absorbs it. At 200
# steps a cycle the whole loop would take about three hours at tt.
STEP = 4e-12
CELLS = ["coil", "vco", "share", "pulsegen", "strongarm", "polarity", "deser",
         "cmldiv4", "tspcdiv8", "bias", "cmlbuf", "refsq"]
TANK_CELLS = ["bias", "coil", "vco", "share", "polarity", "cmlbuf", "cmldiv4"]

# the main run's step, taken from the rest point away from the window centre
STEP_SIZE = 30e-12
# The probe starts late with the code held, so its windows pass through
# the 5 ps about the rest point where beta is read, and the residue's flip
# lies just past them. The first probe's crossing lands up to 6 ps off its
# aim, and one that leaves fewer than PROBE_NEAR windows within 5 ps of the
# flip runs again, aimed PROBE_RETRY past the flip with the offset it measured.
PROBE_ERROR = 5e-12
PROBE_RETRY = 7e-12
PROBE_NEAR = 4
# Held at the tracked code, the probe rests about a picosecond past the flip
# and approaches it too slowly for the flip to be read within its windows.
# It is held PROBE_BELOW units under it, where it rests near the window
# centre, so its windows pass the flip. The flip moved by under 0.01 ps
# between probes held 0.3 and 2.4 units under the tracked code at tt.
PROBE_BELOW = 2
RESET_RELEASE = 0.1e-9
# The tracking loop alone, in other benches: sharing is enabled while clk is
# low, as the logic does it, because win follows clk and an enable in the
# high phase would open a stray window. The logic samples load on a clk_half
# edge, and the first one comes near 2.2 ns, so load is held to just before
# the first window near 5.1 ns.
SHARE_ON = 3.2e-9
LOAD_RELEASE = 4.2e-9
RUN_LENGTH = 4
# the first window comes near 5.1 ns
FIRST_STOP = 6.0e-9
PROBE_WINDOWS = 6
PROBE_SKIP = 1
# The first crossing lands up to 6 ps off its aim, and a probe that lands
# near the rest point leaves beta to a fit over a ps or two, so its errors
# must span this much or it is run again from the corrected aim.
PROBE_SPAN = 3e-12
PROBE_ATTEMPTS = 4
PRESET_MARGIN = 2
# a probe held within a unit of PROBE_BELOW under the tracked code ends the probes
PROBE_SETTLED = 1.0
LAST = 16
AMPLITUDE_DBM = 0.0
SQUARER_CYCLES = 30
WINDOW_NODE = "gate"

# Starting guesses of the band search only: the coarse code nearest 32 fref
# at mid-range, and the lag of the sharing window with the tracked code's
# offset for a rest point near 3 ps
COARSE_START = {"tt": 61, "ss": 25, "ff": 103}
LAG_START_PPM = {"tt": -420, "ss": -210, "ff": -240}

# Windows of the main run: the step's approach to within 2 ps of the rest
# point (13, 19 and 10 windows on transistors), then the held 16
WINDOWS = {"tt": 32, "ss": 36, "ff": 30}


def oscillator_start():
    """Tank and self-heating start conditions of the oscillator's own bench."""
    spec = importlib.util.spec_from_file_location("tuning", ROOT / "benches" / "tuning.py")
    tuning = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tuning)
    return tuning


def start_lines(prefix, coarse, vcc, blocks):
    tuning = oscillator_start()
    offset = tuning.START_OFFSET[spice.corner()]
    share = coarse / 127
    pair = tuning.PAIR_HEATING[0] + share * (tuning.PAIR_HEATING[1] - tuning.PAIR_HEATING[0])
    tail = tuning.TAIL_HEATING[0] + share * (tuning.TAIL_HEATING[1] - tuning.TAIL_HEATING[0])
    tank = f".ic v({prefix}tank_p)={vcc + offset:.4f} v({prefix}tank_n)={vcc - offset:.4f}\n"
    if "vco" in blocks:
        return tank
    return (tank + f".ic v({prefix}xvco.xq1.t)={pair:.3f} v({prefix}xvco.xq2.t)={pair:.3f} "
            f"v({prefix}xvco.xq4.t)={tail:.3f}\n")


def behavioural():
    names = os.environ.get("LACETANK_BEHAVIOURAL", "")
    if os.environ.get("SIGNOFF_DIR") and names:
        raise SystemExit("behavioural blocks are for design runs only")
    # the coil is a model in every deck
    names = [c for c in CELLS if c != "coil"] if names == "all" else [n for n in names.split(",") if n]
    unknown = set(names) - set(CELLS) | ({"coil"} & set(names))
    if unknown:
        raise SystemExit(f"unknown blocks {sorted(unknown)}")
    return names


class LoopDeck(spice.Deck):
    """A deck of the listed blocks, some of them replaced by behavioural ones."""

    def __init__(self, title, cells, behavioural_blocks, parents=(), passives=None):
        transistors = [c for c in cells if c not in behavioural_blocks]
        super().__init__(title, cells=transistors, parents=parents, passives=passives)
        for name in cells:
            if name in behavioural_blocks:
                self.add(f".include {ROOT / 'benches' / 'behavioural' / (name + '.sp')}")


def reference(delay):
    """Sine from 50 ohm, held at its crest until the delay so every run starts alike."""
    return sine_reference(FREF, AMPLITUDE_DBM, delay)


def squarer_deck(blocks, vdd, vcc, delay, stop, start=""):
    deck = LoopDeck("lace-tank squarer start", ["refsq"], blocks)
    deck.add(supplies())
    deck.add(reference(delay))
    deck.add(level("en", 1, vdd))
    deck.add("xrefsq ref_in en clk vdd 0 refsq\ncclk clk 0 45f\n")
    deck.add(start)
    deck.add(".save v(xrefsq.in) v(xrefsq.s1)")
    deck.add(f".tran {STEP:.1e} {stop:.4e} 0 {STEP:.1e}")
    return deck


# squarer runs of this bench run, by their arguments, with their CPU seconds
squarer_runs = {}


def squarer_settled(blocks, vdd, vcc, folder):
    """Input and first-stage nodes of the squarer after 30 reference cycles,
    at the reference's crest."""
    key = ("settled", blocks, vdd, vcc, folder)
    if key not in squarer_runs:
        stop = SQUARER_CYCLES * TREF
        raw = spice.run(squarer_deck(blocks, vdd, vcc, 0.0, stop), "squarer", folder=folder)
        values = tuple(float(np.interp(stop, raw["time"], raw[f"v(xrefsq.{node})"]))
                       for node in ("in", "s1"))
        squarer_runs[key] = (values, raw.cpu_seconds)
    return squarer_runs[key][0]


def squarer_state(blocks, vdd, vcc, folder, delay):
    """Initial conditions that start the squarer settled once the delayed
    reference leaves its crest.

    The squarer's AC coupling settles with a time constant of 14 to 40 ns,
    so an input node a millivolt off moves the first windows by a few
    picoseconds a cycle. The settled nodes alone are not enough: while the
    reference is held, the feedback resistor pulls the input node toward the
    first stage's output by about 2 mV every 30 ps. A short run measures
    that move, and the input node starts as far on the other side of its
    settled value.
    """
    if "refsq" in blocks:
        return ""
    key = ("start", blocks, vdd, vcc, folder, delay)
    if key not in squarer_runs:
        settled_in, settled_s1 = squarer_settled(blocks, vdd, vcc, folder)

        def start(prefix, value):
            return (f".ic v({prefix}xrefsq.in)={value:.6f} "
                    f"v({prefix}xrefsq.s1)={settled_s1:.6f}")

        raw = spice.run(squarer_deck(blocks, vdd, vcc, delay, delay + 20e-12,
                                     start("", settled_in)),
                        "squarer_hold", folder=folder)
        jump = float(np.interp(delay, raw["time"], raw["v(xrefsq.in)"])) - settled_in
        squarer_runs[key] = (start("xlt.", settled_in - jump), raw.cpu_seconds)
    return squarer_runs[key][0]


def tank_crossings(raw, prefix, start, stop):
    t = raw["time"]
    v = raw[f"v({prefix}tank_p)"] - raw[f"v({prefix}tank_n)"]
    keep = (t >= start) & (t <= stop)
    rising = measure.crossings(t[keep], v[keep], 0.0, "rising")
    if len(rising) < 5:
        raise measure.MeasureError("too few tank cycles to measure the frequency")
    return rising


def frequency(rising):
    slope, _ = np.polyfit(np.arange(len(rising)), rising, 1)
    return 1 / slope


# oscillator with every load it has in the loop, sharing off

DIVIDER_INPUT = """xd4_p d4_p 0 cap_cmim w=5u l=5u
xd4_n d4_n 0 cap_cmim w=5u l=5u"""
DIVIDE_BY_8 = """xdiv8 d4_p d4_n en_div div vdd 0 tspcdiv8
xw_div div 0 cparasitic c=10f
cdiv div 0 10f"""


def tank_deck(title, blocks, vdd, vcc, coarse, fine_segments, stop, divider=False, passives=None):
    """The tank with its loads, the divide-by-8 as two capacitors or, with
    divider, itself with its own load."""
    deck = LoopDeck(title, TANK_CELLS + ["tspcdiv8"] * divider, blocks, passives=passives)
    deck.add(supplies())
    deck.add(code_lines(coarse, fine_segments, vdd))
    for name in ("en", "en_osc", "en_div", "en_buf"):
        deck.add(level(name, 1, vdd))
    for name in ("lp", "win", "pclk"):
        deck.add(level(name, 0, vdd))
    deck.add(level("pre", 1, vdd))
    coarse_ports = " ".join(f"c{k}" for k in range(7))
    fine_ports = " ".join(f"f{k}" for k in range(63))
    deck.add(f"""
xbias en lp vb vt ib_vco ib_div ib_buf vcc vdd 0 bias
xcoil tank_p tank_n vcc coil
xvco tank_p tank_n {coarse_ports}
+ {fine_ports} fd en_osc ib_vco vcc vdd 0 vco
xshare tank_p tank_n win pre vb vt res_p res_n tap_p tap_n vdd 0 share
xpolarity tap_p tap_n pclk en pol polb vdd 0 polarity
xdiv4 tank_p tank_n en_div ib_div d4_p d4_n vcc 0 cmldiv4
xbuf tank_p tank_n en_buf ib_buf clk_p clk_n vcc 0 cmlbuf
cload_p clk_p 0 150f
cload_n clk_n 0 150f
{DIVIDE_BY_8 if divider else DIVIDER_INPUT}
xw_tank_p tank_p 0 cparasitic c=20f
xw_tank_n tank_n 0 cparasitic c=20f
xw_d4_p d4_p 0 cparasitic c=15f
xw_d4_n d4_n 0 cparasitic c=15f
xw_tap_p tap_p 0 cparasitic c=5f
xw_tap_n tap_n 0 cparasitic c=5f
""")
    deck.add(start_lines("", coarse, vcc, blocks))
    deck.add(".save v(tank_p) v(tank_n)" + " v(d4_p) v(d4_n) v(div)" * divider)
    deck.add(f".tran {STEP:.1e} {stop:.3e} 0 {STEP:.1e}")
    return deck


def measure_band(coarse, fine_a, fine_b, blocks, vdd, vcc, name, folder):
    """Free-running tank at two fine codes in one transient."""
    switch, stop = 4.0e-9, 7.5e-9
    raw = spice.run(tank_deck(f"lace-tank oscillator at coarse {coarse}", blocks, vdd, vcc,
                              coarse, [(0, fine_a), (switch, fine_b)], stop), name,
                    folder=folder)
    fa = frequency(tank_crossings(raw, "", 1.0e-9, switch))
    fb = frequency(tank_crossings(raw, "", switch + 1.8e-9, stop))
    return fa, fb, raw.cpu_seconds


def choose_codes(blocks, vdd, vcc, folder, log, lag_ppm, coarse, attempts=5):
    """Coarse band whose middle holds 32 fref plus the window lag, then the fine code.

    The free-running tank must run fast by the lag, because the sharing
    window slows it while the loop runs.
    """
    target = N * FREF * (1 + lag_ppm * 1e-6)
    cpu = 0.0
    per_code = None
    tried = set()
    for attempt in range(attempts):
        tried.add(coarse)
        f0, f63, seconds = measure_band(coarse, 0, 63, blocks, vdd, vcc,
                                        f"band{coarse}", folder)
        cpu += seconds
        log(f"coarse {coarse}: fine 0 {f0 / 1e9:.5f} GHz, fine 63 {f63 / 1e9:.5f} GHz")
        position = (f0 - target) / (f0 - f63) * 63
        if 8 <= position <= 55:
            break
        if per_code is None:
            # a second band eight codes away gives the step of one coarse code
            other = coarse + (8 if position > 31 else -8)
            g0, g63, seconds = measure_band(other, 0, 63, blocks, vdd, vcc, f"band{other}",
                                            folder)
            cpu += seconds
            log(f"coarse {other}: fine 0 {g0 / 1e9:.5f} GHz, fine 63 {g63 / 1e9:.5f} GHz")
            per_code = ((g0 + g63) - (f0 + f63)) / 2 / (other - coarse)
        move = int(round((target - (f0 + f63) / 2) / per_code)) or (1 if position > 55 else -1)
        coarse = min(max(coarse + move, 0), 127)
        if coarse in tried:
            raise measure.MeasureError("the band search returned to a coarse code it had tried")
    else:
        raise measure.MeasureError(f"no coarse band holds {target / 1e9:.5f} GHz inside its middle")
    # a single unit is too small to measure against the settling of one
    # transient, so the fine code comes from the band's mean unit
    unit_ppm = (f0 - f63) / 63 / target * 1e6
    log(f"{unit_ppm:.1f} ppm a unit, preset {position:.3f} for a lag of {lag_ppm:.0f} ppm")
    return coarse, position, unit_ppm, cpu


# the whole IP with the logic

def tracking_lines(preset, vdd, tracking):
    """Fine code from the tracking logic alone in d_cosim, reset and then preset."""
    lines = [f".include {ROOT / 'benches' / 'cosim' / 'tracking.cir'}\n",
             step("rst_n", RESET_RELEASE, vdd),
             f"vload_src load_src 0 pwl(0 {vdd} {LOAD_RELEASE:.4e} {vdd} "
             f"{LOAD_RELEASE + 30e-12:.4e} 0)\n"
             "rload_out load_src load 2k\n",
             step("enable", SHARE_ON, vdd) if tracking else level("enable", 0, vdd)]
    fine_ports = " ".join(f"f{k}" for k in range(63))
    lines.append(f"xlogic half rst_n res0 res1 pol0 pol1 enable load\n+ {fine_ports} fd vdd 0 "
                 f"tracking preset={preset:.4f} run_length={RUN_LENGTH}\n")
    return "".join(lines)


def logic_lines(coarse, preset, vdd, tracking):
    """The whole logic in d_cosim, started in its forced state on the preset codes.

    The logic holds the register image of a controller that has written
    force, track and both codes (the image parameter) while rst_n is low, so
    the codes and every enable but sharing are in place at the operating
    point, and the fine load is taken on the first clk_half edge. The pins
    stay still, because a change of force or track would write the control
    register.
    """
    fine_ports = " ".join(f"f{k}" for k in range(63))
    coarse_ports = " ".join(f"c{k}" for k in range(7))
    return "".join([
        f".include {ROOT / 'benches' / 'cosim' / 'logic.cir'}\n",
        step("rst_n", RESET_RELEASE, vdd),
        level("standby", 0, vdd),
        level("start", 0, vdd),
        level("force", 1, vdd),
        level("track", int(tracking), vdd),
        f"xlogic half div rst_n standby res0 res1 pol0 pol1 start force track\n"
        f"+ {fine_ports} fd\n+ {coarse_ports}\n"
        "+ lock ref_lost standby_ack en_squarer bias_lp en_osc en_div en_buf en_pulse en_comp\n"
        f"+ en_share vdd 0 lacetank_logic coarse={coarse} fine={preset:.4f} image=1\n",
    ])


def ip_instance():
    """The IP's instance in the loop decks, on one line."""
    coarse_ports = " ".join(f"c{k}" for k in range(7))
    fine_ports = " ".join(f"f{k}" for k in range(63))
    # the logic has no bias enable, so the bias cell is tied on
    return (f"xlt ref_in clk_p clk_n half res0 res1 pol0 pol1 div {coarse_ports} {fine_ports} fd "
            "vdd bias_lp en_squarer en_osc en_share en_div en_buf en_comp vcc vdd 0 lacetank")


def loop_deck(title, blocks, vdd, vcc, coarse, preset, delay, stop, saves, folder,
              tracking=True, save_lines=""):
    deck = LoopDeck(title, CELLS, blocks, parents=["lacetank"])
    deck.add(supplies())
    deck.add(ip_instance())
    deck.add("cload_p clk_p 0 150f\ncload_n clk_n 0 150f\ncdiv div 0 10f")
    deck.add(reference(delay))
    deck.add(logic_lines(coarse, preset, vdd, tracking))
    deck.add(start_lines("xlt.", coarse, vcc, blocks))
    deck.add(squarer_state(tuple(blocks), vdd, vcc, folder, delay))
    deck.add(divider_state(blocks))
    deck.add(deserialiser_state(blocks))
    deck.add(f".save v(xlt.tank_p) v(xlt.tank_n) {' '.join(saves)}")
    deck.add(save_lines)
    deck.add(f".tran {STEP:.1e} {stop:.3e} 0 {STEP:.1e}")
    return deck


def divider_state(blocks):
    """Held nodes of a stopped dynamic divide-by-8, as initial conditions.

    Each dynamic stage is a loop of three inverters closed through two
    transmission gates, one of which is off while its clock stands still, so
    the stopped divider has no DC state of its own and the operating point of
    the whole IP fails on it. A static divider holds its state and gets none.
    """
    if "tspcdiv8" in blocks:
        return ""
    path = os.environ.get("SIGNOFF_NETLIST")
    text = Path(path).read_text() if path else (ROOT / "spice" / "tspcdiv8.sp").read_text()
    if not re.search(r"^xt1n\s+d1\s+clkb\s+m1\s", text, re.I | re.M):
        return ""
    # clk low, so stage 1 holds s1, stage 2 m2 and stage 3 s3
    held = dict(clk=0.0, s1=0.0, m2=0.0, s3=0.0)
    return ".ic " + " ".join(f"v(xlt.xdiv8.{node})={value:g}" for node, value in held.items())


def deserialiser_state(blocks):
    """clk_half low at the start, so that the first falling clk edge raises it.

    The static divide-by-2 of the deserialiser settles either way at the
    operating point, and clk_half high at the start would make its first
    edge fall and leave the preset load unsampled. clk is high at the start,
    so the master follows hf and the slave holds hq low.
    """
    if "deser" in blocks:
        return ""
    path = os.environ.get("SIGNOFF_NETLIST")
    text = Path(path).read_text() if path else (ROOT / "spice" / "deser.sp").read_text()
    if not re.search(r"^xhman\s+hf\s+ck\s+hm\s", text, re.I | re.M):
        return ""
    vdd = spice.param("vdd")
    held = dict(hq=0.0, hs=vdd, hf=vdd, hm=vdd, hmo=0.0, halfb=vdd)
    return ".ic " + " ".join(f"v(xlt.xdeser.{node})={value:g}" for node, value in held.items())


LOCKED = 1  # the bench starts the tank late against a rising crossing
DEBUG_SAVES = ["v(xlt.vb)", "v(xlt.vt)", "v(xlt.tap_p)", "v(xlt.tap_n)", "v(xlt.res_p)",
               "v(xlt.res_n)", "v(xlt.res)", "v(xlt.pol)", "v(xlt.rclk)", "v(xlt.pclk)",
               "v(fd)"] + [f"v(f{k})" for k in range(63)] + [f"v(c{k})" for k in range(7)]


def windows(raw, probe, vdd, stop_margin=0.25e-9):
    t = raw["time"]
    centres, widths = measure.pulses(t, raw[probe], vdd / 2)
    keep = centres < t[-1] - stop_margin
    tank = raw["v(xlt.tank_p)"] - raw["v(xlt.tank_n)"]
    errors, _ = measure.timing_errors(t, tank, centres[keep], locked=LOCKED)
    return t, tank, centres[keep], widths[keep], errors


def phase_map_fit(runs):
    """Beta shared by every run, each run's drift a cycle, and the rms residual.

    Each run is a sequence of successive window errors at one fine code. The
    fit takes moves over two cycles, e[n+2] - e[n] = 2 drift - beta (p[n] + p[n+1])
    with p the pull of the phase map, because the logic's half-rate clock
    leaves a disturbance that alternates from one cycle to the next.
    """
    period = 1 / (N * FREF)
    moves, pulls, rows = [], [], []
    for index, errors in enumerate(runs):
        errors = np.unwrap(np.asarray(errors, dtype=float), period=period)
        if len(errors) < 5:
            raise measure.MeasureError(f"{len(errors)} windows are too few to fit the phase map")
        pull = period / (4 * np.pi) * np.sin(4 * np.pi * errors / period)
        moves.append(errors[2:] - errors[:-2])
        pulls.append(pull[:-2] + pull[1:-1])
        rows += [index] * (len(errors) - 2)
    moves, pulls, rows = np.concatenate(moves), np.concatenate(pulls), np.array(rows)
    basis = np.column_stack([2.0 * (rows == k) for k in range(len(runs))] + [-pulls])
    solution, *_ = np.linalg.lstsq(basis, moves, rcond=None)
    drifts, beta = solution[:-1], float(solution[-1])
    residual = float(np.sqrt(np.mean((moves - basis @ solution) ** 2)))
    if residual > 1e-12:
        raise measure.MeasureError(f"the phase map fit leaves {residual * 1e12:.2f} ps rms")
    if not 0.05 <= beta <= 0.6:
        raise measure.MeasureError(f"the phase map fits beta {beta:.3f}, outside 0.05 to 0.6")
    return drifts, beta, residual


def crossing_step(t, tank, centre):
    """Shift of the rising crossings across one window, from fits on either side."""
    rises = measure.crossings(t, tank, 0.0, "rising")

    def predicted(start, stop):
        chosen = rises[(rises > centre + start) & (rises < centre + stop)]
        if len(chosen) < 3:
            raise measure.MeasureError(f"too few crossings near the window at {centre * 1e9:.3f} ns")
        index = np.round((chosen - chosen[0]) * N * FREF)
        slope, intercept = np.polyfit(index, chosen, 1)
        k = np.round((centre - intercept) / slope)
        return intercept + k * slope, slope

    before, period_before = predicted(-1.2e-9, -0.15e-9)
    after, _ = predicted(0.15e-9, 1.2e-9)
    return before - centre, after - before, period_before


def mean_over(t, v, start, stop):
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 10:
        raise measure.MeasureError(f"too few samples from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return float(np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def applied_coarse(raw, times, vdd):
    """Coarse code on the logic's outputs at each of the times."""
    code = 0
    for k in range(7):
        line = measure.sample(raw["time"], raw[f"v(c{k})"], times)
        if np.any((line > 0.1 * vdd) & (line < 0.9 * vdd)):
            raise measure.MeasureError(f"coarse line c{k} lies between the logic levels")
        code = code + ((line > vdd / 2).astype(int) << k)
    return code


def window_residues(raw, centres, vdd):
    """Residue (V) at the first rclk edge within a reference period after
    each window, NaN where the record ends first."""
    t = raw["time"]
    rclk = measure.crossings(t, raw["v(xlt.rclk)"], vdd / 2, "rising")
    residue = raw["v(xlt.res_p)"] - raw["v(xlt.res_n)"]
    values = []
    for centre in centres:
        after = rclk[(rclk > centre) & (rclk < centre + TREF)]
        values.append(float(measure.sample(t, residue, [after[0]])[0]) if len(after) else np.nan)
    return np.array(values)


def probe_rest(errors, corrections, residues, unit, tank_period):
    """Residue's flip, beta, held-code term and rest point from one probe's windows.

    Beta is read about the rest point, and the rest point holds the
    held-code term, which depends on beta, so the two are taken twice.
    """
    usable = np.isfinite(residues)
    flip, _ = locking.residue_flip(errors[usable], residues[usable])
    rest = flip
    for _ in range(2):
        beta = locking.phase_slope(errors, corrections, rest)
        held = locking.held_code_term(unit, beta, tank_period)
        rest = locking.rest_point(flip, held)
    return flip, beta, held, rest


def free_drift(errors, corrections, spread=1e-12):
    """Drift a cycle between windows at a held code, from e[n+1] = e[n] - c[n] + drift.

    The logic's half-rate clock leaves a disturbance that alternates from
    one cycle to the next, so the mean is taken over an even number of moves.
    """
    errors = np.asarray(errors, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    if errors.ndim != 1 or errors.shape != corrections.shape:
        raise measure.MeasureError("one correction an error is needed")
    moves = errors[1:] - errors[:-1] + corrections[:-1]
    moves = moves[len(moves) % 2:]
    if len(moves) < 2 or not np.all(np.isfinite(moves)):
        raise measure.MeasureError(f"{len(errors)} windows are too few for the drift between them")
    if np.ptp(moves) > spread:
        raise measure.MeasureError(f"the drift between windows spreads over {np.ptp(moves) * 1e12:.2f} ps")
    return float(np.mean(moves))


def tracked_code(code, errors, corrections, rest, beta, unit_drift):
    """Fine code (units) at which the probe's tank would rest at the rest
    point, the code with no drift at no error, and the held code's drift.

    unit_drift is the drift a reference period of one fine unit. The
    correction at the rest point comes from the line of slope beta through
    the windows within the phase slope's span of it.
    """
    near = np.abs(errors - rest) <= locking.SLOPE_SPAN
    if not np.any(near):
        raise measure.MeasureError(f"no window lies within {locking.SLOPE_SPAN * 1e12:.0f} ps "
                                   f"of the rest point at {rest * 1e12:+.2f} ps")
    at_rest = np.mean(corrections[near]) + beta * (rest - np.mean(errors[near]))
    drift = free_drift(errors, corrections)
    tracked = code + (at_rest - drift) / unit_drift
    return tracked, tracked - beta * rest / unit_drift, drift


def block_instances(text):
    """Subcircuit of each instance in the lacetank subcircuit."""
    text = re.sub(r"\n\+", " ", text.lower())
    body = re.search(r"^\.subckt\s+lacetank\s.*?^\.ends", text, re.M | re.S)
    if not body:
        raise measure.MeasureError("no lacetank subcircuit")
    blocks = {}
    for line in body.group(0).splitlines():
        fields = [f for f in line.split() if "=" not in f]
        if fields and fields[0].startswith("x"):
            blocks[fields[0]] = fields[-1]
    return blocks


def ip_devices(blocks):
    """Every sg13_lv device of the IP in the loop deck, grouped by its block's cell."""
    extra = [ROOT / "benches" / "behavioural" / f"{name}.sp" for name in blocks]
    top = (ROOT / "spice" / "lacetank.sp").read_text()
    text = netlist_text([c for c in CELLS if c not in blocks], extra) + top
    cells = block_instances(top)
    groups = {}
    for device in measure.lv_devices(text, [ip_instance()]):
        instance = device.name.split(".")[1]
        groups.setdefault(cells[instance], []).append(device)
    if not groups:
        raise measure.MeasureError("the IP has no sg13_lv device")
    return groups


def block_voltages(raw, groups):
    """Largest voltage across two terminals of an sg13_lv device in each
    block, with the device and its terminals."""
    return {cell: measure.lv_max(raw, devices) for cell, devices in sorted(groups.items())}


def window_table(raw, centres, errors, vdd, log):
    """Per-window figures of the loop: the first place to look when it misbehaves."""
    t = raw["time"]
    tank = raw["v(xlt.tank_p)"] - raw["v(xlt.tank_n)"]
    _, nearest = measure.timing_errors(t, tank, centres)
    half = vdd / 2
    pclk = measure.crossings(t, raw["v(xlt.pclk)"], half, "rising")
    settled = centres + 0.5 * TREF - 0.6e-9
    usable = settled < t[-1]
    fine = [raw[f"v(f{k})"] for k in range(63)]
    table = dict(
        code=measure.thermometer(t, fine, centres, half),
        coarse=applied_coarse(raw, centres, vdd),
        dither=measure.sample(t, raw["v(fd)"], centres) > half,
        vb=measure.sample(t, raw["v(xlt.vb)"], centres - 0.3e-9),
        vt=measure.sample(t, raw["v(xlt.vt)"], centres - 0.3e-9),
        taps=np.array([mean_over(t, 0.5 * (raw["v(xlt.tap_p)"] + raw["v(xlt.tap_n)"]),
                                 c - 1.0e-9, c - 0.2e-9) for c in centres]),
        pclk=np.array([pclk[np.searchsorted(pclk, c)] - c if np.searchsorted(pclk, c) < len(pclk)
                       else np.nan for c in centres]),
        polarity=measure.sample(t, raw["v(xlt.pol)"], centres + 2.0e-9) > half,
    )
    residue = window_residues(raw, centres, vdd)
    residue[~usable] = np.nan
    decision = np.array([bool(measure.sample(t, raw["v(xlt.res)"], [c + 0.5 * TREF - 0.6e-9])[0]
                              > half) if ok and np.isfinite(r) else False
                         for c, ok, r in zip(centres, usable, residue)])
    table["residue"] = residue
    table["slow"] = decision ^ table["polarity"]
    table["usable"] = usable
    free, steps, periods = np.array([crossing_step(t, tank, c) for c in centres]).T
    table["free"] = free
    table["step"] = steps
    table["ppm"] = (periods * N * FREF - 1) * 1e6
    log("window  free ps  error ps  dir  period ppm  step ps  coarse  code  fd  vb mV  vt-vb mV"
        "  taps mV  pclk ps  residue mV  pol  slow")
    for k, c in enumerate(centres):
        log(f"{k:6d}  {table['free'][k] * 1e12:+7.2f}  {errors[k] * 1e12:+8.2f}  {'r' if nearest[k] > 0 else 'f':>3}  "
            f"{table['ppm'][k]:+10.0f}  {table['step'][k] * 1e12:+7.2f}  {table['coarse'][k]:6d}  "
            f"{table['code'][k]:4d}  "
            f"{int(table['dither'][k]):2d}  {table['vb'][k] * 1e3:5.1f}  "
            f"{(table['vt'][k] - table['vb'][k]) * 1e3:+8.2f}  {table['taps'][k] * 1e3:7.1f}  "
            f"{table['pclk'][k] * 1e12:7.1f}  {table['residue'][k] * 1e3:+10.2f}  "
            f"{int(table['polarity'][k]):3d}  {int(table['slow'][k]):4d}")
    table["nearest"] = nearest
    return table


def decay_agreement(transistor, model, held=LAST):
    """Decay time constants of the step on transistors and in the model, in
    reference cycles, and their difference in percent of the model's."""
    decays = []
    for name, errors in (("transistor", transistor), ("model", model)):
        try:
            decays.append(decay_cycles(errors, held))
        except StepError as error:
            raise measure.MeasureError(f"{name} decay: {error}") from None
    measured, modelled = decays
    return measured, modelled, 100 * abs(measured - modelled) / modelled


def whole_ip_run(build, name, folder):
    """A deck of the whole IP on KLU, or on Sparse where its operating point fails.

    KLU factors this matrix in about two thirds of Sparse's time with the same
    iterations, which takes about 7% off each transient.
    """
    return decks.run(build, name, folder, solvers=(decks.KLU, ""))


def first_window(blocks, vdd, vcc, coarse, preset, probe, folder, cpu, name):
    """First window and the free-running tank's rising crossings before it."""
    stop = FIRST_STOP
    raw = whole_ip_run(lambda: loop_deck("lace-tank first window", blocks, vdd, vcc, coarse,
                                         preset, 0.0, stop, [probe], folder), name, folder)
    cpu["probe"] += raw.cpu_seconds
    first = measure.pulses(raw["time"], raw[probe], vdd / 2)[0][0]
    if first > stop - 0.3e-9:
        raise measure.MeasureError(f"the first window at {first * 1e9:.3f} ns ends too near "
                                   "the end of its run")
    rising = tank_crossings(raw, "xlt.", first - 2.5e-9, first - 0.05e-9)
    period, intercept = np.polyfit(np.arange(len(rising)), rising, 1)
    return first, period, intercept


def delay_for(first, period, intercept, error, crossing_shift=0.0):
    """Reference delay that puts the first window the error ahead of a rising crossing."""
    k = np.ceil((first + error - intercept - crossing_shift) / period)
    return intercept + crossing_shift + k * period - error - first


def build_logic(folder):
    """The whole logic and the tracking loop alone, for d_cosim."""
    for script in ("build_logic.sh", "build.sh"):
        result = subprocess.run(["sh", str(ROOT / "benches" / "cosim" / script), str(folder)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise spice.SimulationError(f"logic build failed\n{result.stdout}{result.stderr}")


def design_switch(name):
    """A LACETANK_ switch of design runs, refused under sign-off."""
    value = os.environ.get(name, "")
    if value and os.environ.get("SIGNOFF_DIR"):
        raise SystemExit(f"{name} is for design runs only")
    return value


def main_windows(corner):
    given = design_switch("LACETANK_LOOP_WINDOWS")
    return int(given) if given else WINDOWS[corner]


def main():
    started = time.process_time()
    blocks = behavioural()
    corner = spice.corner()
    windows_run = main_windows(corner)
    given = design_switch("LACETANK_LOOP_PRESET")
    vdd, vcc = spice.param("vdd"), spice.param("vcc")
    folder = spice.run_dir("loop")
    build_logic(folder)
    groups = ip_devices(blocks)
    cpu = {}

    def log(text):
        print(f"# {text}", file=sys.stderr, flush=True)

    log(f"corner {corner}, behavioural blocks: {', '.join(blocks) or 'none'}")
    probe = "v(xlt.win)" if "share" in blocks else f"v(xlt.xshare.{WINDOW_NODE})"
    lag_ppm = LAG_START_PPM[corner]
    if given:
        # codes from an earlier oscillator measurement
        coarse, preset, unit_ppm, lag_ppm = (float(x) for x in given.split(","))
        coarse, cpu["oscillator"] = int(coarse), 0.0
    else:
        coarse, preset, unit_ppm, cpu["oscillator"] = choose_codes(
            blocks, vdd, vcc, folder, log, lag_ppm, COARSE_START[corner])
    cpu["probe"] = 0.0

    # Each probe holds a whole fine unit with tracking off, so neither the
    # dither nor the logic moves the code under its windows. Its windows give
    # the residue's flip, beta about the rest point and the drift between
    # windows, and from them the fractional code at which the loop rests at
    # the rest point. A probe held more than PROBE_SETTLED from PROBE_BELOW
    # under that code is run again, and a code beyond the band moves the
    # band first.
    preset -= PROBE_BELOW
    free_coarse = None
    offset = 0.0
    aim = PROBE_ERROR
    for attempt in range(PROBE_ATTEMPTS):
        preset = float(round(preset))
        # the free-running tank before the first window is run again only in
        # a new band, and a new fine code in the same band shifts it from the
        # start, where the logic already drives the preset
        if coarse != free_coarse:
            free_run = first_window(blocks, vdd, vcc, coarse, preset, probe, folder, cpu,
                                    f"first{attempt}")
            free_coarse, free_preset, offset = coarse, preset, 0.0
        first = free_run[0]
        free_shift = (preset - free_preset) * unit_ppm * 1e-6 * first
        requested = aim - offset
        delay = delay_for(*free_run, requested, free_shift)
        # the run ends once the last window's residue is read
        stop = first + delay + (PROBE_WINDOWS - 0.4) * TREF
        saves = [probe, "v(half)", "v(xlt.res_p)", "v(xlt.res_n)", "v(xlt.rclk)"]
        raw = whole_ip_run(lambda: loop_deck("lace-tank phase-map probe", blocks, vdd, vcc, coarse,
                                             preset, delay, stop, saves, folder, tracking=False),
                           f"probe{attempt}", folder)
        cpu["probe"] += raw.cpu_seconds
        t, tank, centres, _, _ = windows(raw, probe, vdd, stop_margin=locking.AFTER[1])
        errors, corrections, halves = locking.window_corrections(t, tank, centres)
        residues = window_residues(raw, centres, vdd)
        # the free-running crossing before the first window lands a few ps
        # off the aim of the first-window run, and the next probe and the
        # main run are placed with the offset that this probe measures
        landed = crossing_step(t, tank, centres[0])[0]
        offset = landed - requested
        log(f"probe at coarse {coarse}, fine {preset:.0f}, first crossing {landed * 1e12:+.2f} ps "
            f"for an aim of {aim * 1e12:+.2f} ps")
        log("window  error ps  correction ps  residue mV")
        for k in range(len(errors)):
            log(f"{k:6d}  {errors[k] * 1e12:+8.3f}  {corrections[k] * 1e12:+13.3f}  "
                f"{residues[k] * 1e3:+10.3f}")
        # the first shared cycle still carries the taps' start-up
        errors, corrections = errors[PROBE_SKIP:], corrections[PROBE_SKIP:]
        residues = residues[PROBE_SKIP:]
        usable = np.isfinite(residues)
        flip = locking.residue_flip(errors[usable], residues[usable])[0]
        near = np.count_nonzero(np.abs(errors - flip) <= locking.SLOPE_SPAN)
        if np.ptp(errors) < PROBE_SPAN or near < PROBE_NEAR:
            aim = flip + np.copysign(PROBE_RETRY, flip)
            log(f"probe errors span {np.ptp(errors) * 1e12:.2f} ps with {near} windows near the "
                f"flip, too little for beta, so the probe runs again aimed at {aim * 1e12:+.2f} ps")
            continue
        tank_period = 2 * float(np.mean(halves))
        unit_drift = TREF * unit_ppm * 1e-6
        flip, beta, held, rest = probe_rest(errors, corrections, residues, unit_ppm * 1e-6,
                                            tank_period)
        tracked, balance, drift = tracked_code(preset, errors, corrections, rest, beta,
                                               unit_drift)
        lag_ppm += (preset - balance) * unit_ppm
        log(f"flip {flip * 1e12:+.3f} ps, beta {beta:.3f}, held-code term {held * 1e12:.3f} ps, "
            f"rest {rest * 1e12:+.3f} ps, drift {drift * 1e12:+.3f} ps a cycle, "
            f"tracked code {tracked:.4f}, balance {balance:.4f}")
        if abs(tracked - PROBE_BELOW - preset) <= PROBE_SETTLED:
            break
        if PRESET_MARGIN <= tracked - PROBE_BELOW and tracked <= 63 - PRESET_MARGIN:
            preset = tracked - PROBE_BELOW
            continue
        log(f"tracked code {tracked:.3f} leaves the band, lag now {lag_ppm:.0f} ppm")
        coarse, preset, unit_ppm, seconds = choose_codes(blocks, vdd, vcc, folder, log,
                                                         lag_ppm, coarse)
        preset -= PROBE_BELOW
        cpu["oscillator"] += seconds
    else:
        raise measure.MeasureError(f"the tracked code still lay more than {PROBE_SETTLED} units "
                                   f"from the probe's after {PROBE_ATTEMPTS} probes")
    code = round(tracked * 16) / 16

    # the main run, from the tracked code and a step about the rest point
    aim = rest + np.copysign(STEP_SIZE, rest)
    crossing_shift = (code - free_preset) * unit_ppm * 1e-6 * first
    delay = delay_for(*free_run, aim - offset, crossing_shift)
    stop = first + delay + (windows_run - 0.6) * TREF
    saves = [probe, "v(div)", "v(half)"] + DEBUG_SAVES
    device_saves = measure.save_lines(sum(groups.values(), []))
    raw = whole_ip_run(lambda: loop_deck("lace-tank closed loop", blocks, vdd, vcc, coarse, code,
                                         delay, stop, saves, folder, save_lines=device_saves),
                       "loop", folder)
    cpu["loop"] = raw.cpu_seconds

    t, tank, centres, widths, _ = windows(raw, probe, vdd)
    errors, _, _ = locking.window_corrections(t, tank, centres)
    table = window_table(raw, centres, errors, vdd, log)
    voltages = block_voltages(raw, groups)
    for cell, (voltage, device, terminals) in voltages.items():
        log(f"{cell}: {voltage:.4f} V at {device}, {'-'.join(terminals)}")

    # the applied codes must start at the tracked code
    if table["code"][0] != int(np.floor(code)):
        raise measure.MeasureError(
            f"the first window sees {table['code'][0]} fine units, not the code {code:.4f}")
    if table["coarse"][0] != coarse:
        raise measure.MeasureError(
            f"the first window sees coarse {table['coarse'][0]}, not the preset {coarse}")
    if len(errors) < LAST + 2:
        raise measure.MeasureError(f"only {len(errors)} windows in the loop run")

    # counts run between points half an output period past the locked
    # crossing, so a crossing that sits on the window centre is never counted twice
    half_period = 0.5 / (N * FREF)
    counts = measure.cycle_counts(t, LOCKED * tank, centres + half_period)
    held_counts = counts[-(LAST - 1):]
    last = errors[-LAST:]
    away = np.flatnonzero(np.abs(errors - rest) >= 2e-12)
    settle = int(away[-1] + 1) if len(away) else 0
    vb_steps = np.abs(np.diff(table["vb"]))
    expected_polarity = table["nearest"] > 0
    polarity_errors = int(np.sum(table["polarity"] != expected_polarity))
    usable = table["usable"] & (np.abs(errors - flip) > 1e-12)
    wrong_steps = int(np.sum(table["slow"][usable] != (errors[usable] > flip)))

    # the same step in the timestamp model, with what this bench measured
    events = len(errors) + len(errors) % 2
    try:
        modelled = phase_step(beta, 1 / (N * FREF), unit_drift, balance, int(round(code * 16)),
                              table["free"][0], events, RUN_LENGTH,
                              decision_offset=flip)[:len(errors)]
    except StepError as error:
        raise measure.MeasureError(f"model step: {error}") from None
    log("model errors " + " ".join(f"{e * 1e12:+.2f}" for e in modelled) + " ps")
    decay, decay_model, decay_error = decay_agreement(table["free"], modelled)

    figures = {
        "initial_error_ps": (table["free"][0] - rest) * 1e12,
        "flip_ps": flip * 1e12,
        "held_term_ps": held * 1e12,
        "rest_ps": rest * 1e12,
        "rest_abs_ps": abs(rest) * 1e12,
        "lock_error_ps": np.max(np.abs(last - rest)) * 1e12,
        "lock_error_centre_ps": np.max(np.abs(last)) * 1e12,
        "rest_mean_error_ps": abs(np.mean(last) - rest) * 1e12,
        "slips": int(np.sum(held_counts != N)),
        "settle_cycles": settle,
        "window_ps": np.median(widths) * 1e12,
        "vb_change_mv": np.max(vb_steps) * 1e3,
        "polarity_errors": polarity_errors,
        "wrong_steps": wrong_steps,
        "preset_coarse": coarse,
        "preset_fine": code,
        "drift_ps": drift * 1e12,
        "probe_beta": beta,
        "lag_ppm": lag_ppm,
        "unit_ppm": unit_ppm,
        "decay_transistor_cycles": decay,
        "decay_model_cycles": decay_model,
        "decay_error_pct": decay_error,
    }
    digits = dict(slips=0, settle_cycles=0, polarity_errors=0, wrong_steps=0, preset_coarse=0,
                  lag_ppm=0, probe_beta=3, preset_fine=4, unit_ppm=2, lock_error_ps=4,
                  lock_error_centre_ps=4, rest_mean_error_ps=4)
    for name, value in figures.items():
        print(f"{name} = {value:.{digits.get(name, 3)}f}")
    print(f"lv_max_v = {max(v[0] for v in voltages.values()):.4f}")
    for cell, (voltage, _, _) in voltages.items():
        print(f"{cell}_lv_max_v = {voltage:.4f}")
    cpu["squarer"] = sum(seconds for _, seconds in squarer_runs.values())
    for name, seconds in cpu.items():
        log(f"{name}: {seconds:.1f} CPU s")
    print(f"loop_cpu_s = {cpu['loop']:.1f}")
    print(f"cpu_s = {sum(cpu.values()) + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
