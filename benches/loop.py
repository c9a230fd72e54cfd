"""Closed loop on transistors from a 30 ps timing error.

The oscillator is measured first at this corner, with its real loads and
charge sharing off, and the preset codes come from that measurement. A short
run of the whole IP then shows how far the sharing window itself slows the
tank, and the preset is corrected for it. The main run starts 30 ps late
against the first window and goes on until the error has settled.
"""

import importlib.util
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lacetank import measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREF = 156.25e6
N = 32
TREF = 1 / FREF
# 100 steps a cycle: trap runs the tank about 330 ppm slow at this step, the
# same in every run of the bench, so the measured preset absorbs it. At 200
# steps a cycle the whole loop would take about two hours at tt.
STEP = 2e-12
CELLS = ["coil", "vco", "share", "pulsegen", "strongarm", "polarity", "deser",
         "cmldiv4", "tspcdiv8", "bias", "cmlbuf", "refsq"]
TANK_CELLS = ["bias", "coil", "vco", "share", "polarity", "cmlbuf", "cmldiv4"]
WINDOW_CELLS = ["bias", "refsq", "pulsegen", "share"]

INITIAL_ERROR = 30e-12
RESET_RELEASE = 0.1e-9
SHARE_ON = 3.5e-9
RUN_LENGTH = 4
PROBE_WINDOWS = 5
BETA_NOMINAL = 0.19
WINDOWS = int(os.environ.get("LACETANK_LOOP_WINDOWS", "26"))
LAST = 16
AMPLITUDE_DBM = 0.0
WINDOW_NODE = "gate"

# coarse code nearest 32 fref at the middle of the fine range, a starting
# guess for the band search only
COARSE_START = {"tt": 52, "ss": 23, "ff": 85}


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

    def __init__(self, title, cells, behavioural_blocks, parents=()):
        transistors = [c for c in cells if c not in behavioural_blocks]
        super().__init__(title, cells=transistors, parents=parents)
        for name in cells:
            if name in behavioural_blocks:
                self.add(f".include {ROOT / 'benches' / 'behavioural' / (name + '.sp')}")


def level(name, value, vdd):
    """A static logic level through 2 kohm, as a logic output drives it."""
    return f"v{name}_src {name}_src 0 {value * vdd:.3f}\nr{name}_out {name}_src {name} 2k\n"


def step(name, t_on, vdd, falling=False):
    low, high = (vdd, 0) if falling else (0, vdd)
    return (f"v{name}_src {name}_src 0 pwl(0 {low} {t_on:.4e} {low} {t_on + 30e-12:.4e} {high})\n"
            f"r{name}_out {name}_src {name} 2k\n")


def code_lines(coarse, fine_segments, vdd):
    """Coarse code fixed, fine code as (start time, units) segments."""
    lines = [level(f"c{k}", (coarse >> k) & 1, vdd) for k in range(7)]
    for k in range(64):
        name = f"f{k}" if k < 63 else "fd"
        states = [1 if k < units else 0 for _, units in fine_segments]
        if all(state == states[0] for state in states):
            lines.append(level(name, states[0], vdd))
            continue
        points = [f"0 {states[0] * vdd:.3f}"]
        for (t, _), before, after in zip(fine_segments[1:], states, states[1:]):
            points.append(f"{t:.4e} {before * vdd:.3f} {t + 30e-12:.4e} {after * vdd:.3f}")
        lines.append(f"v{name}_src {name}_src 0 pwl({' '.join(points)})\n"
                     f"r{name}_out {name}_src {name} 2k\n")
    return "".join(lines)


def supplies(vdd, vcc):
    return f"vvcc vcc 0 {vcc}\nvvdd vdd 0 {vdd}\n"


def reference(delay):
    """Sine from 50 ohm, held at zero until the delay so every run starts alike."""
    peak = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (AMPLITUDE_DBM / 10))
    return (f"vref ref_src 0 sin(0 {peak:.4f} {FREF:.6e} {delay:.5e} 0 0)\n"
            "rref ref_src ref_in 50\n")


def reference_start(blocks, vdd, vcc, delay, folder):
    """Settled input node of the squarer, for a reference delayed by delay.

    The squarer's AC coupling settles with a time constant of about 40 ns,
    which would move the first windows by tens of picoseconds a cycle. Its
    input node is therefore started where ten reference cycles of the
    squarer alone leave it, at a rising zero crossing of the reference.
    """
    if "refsq" in blocks:
        return ""
    cycles = 10
    stop = cycles * TREF
    deck = LoopDeck("lace-tank squarer settling", ["refsq"], blocks)
    deck.add(supplies(vdd, vcc))
    deck.add(reference(0.0))
    deck.add(level("en", 1, vdd))
    deck.add("xrefsq ref_in en clk vdd 0 refsq\ncclk clk 0 45f\n")
    deck.add(".save v(xrefsq.in)")
    deck.add(f".tran {STEP:.1e} {stop:.4e} 0 {STEP:.1e}")
    raw = spice.run(deck, "squarer", folder=folder)
    # the delayed reference holds at zero, as the settled one does at stop
    value = float(np.interp(stop, raw["time"], raw["v(xrefsq.in)"]))
    return f".ic v(xlt.xrefsq.in)={value:.5f}\n"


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

def tank_deck(title, blocks, vdd, vcc, coarse, fine_segments, stop):
    deck = LoopDeck(title, TANK_CELLS, blocks)
    deck.add(supplies(vdd, vcc))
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
xpolarity tap_p tap_n pclk pol polb vdd 0 polarity
xdiv4 tank_p tank_n en_div ib_div d4_p d4_n vcc 0 cmldiv4
xbuf tank_p tank_n en_buf ib_buf clk_p clk_n vcc 0 cmlbuf
cload_p clk_p 0 150f
cload_n clk_n 0 150f
xd4_p d4_p 0 cap_cmim w=5u l=5u
xd4_n d4_n 0 cap_cmim w=5u l=5u
xw_tank_p tank_p 0 cparasitic c=20f
xw_tank_n tank_n 0 cparasitic c=20f
xw_d4_p d4_p 0 cparasitic c=15f
xw_d4_n d4_n 0 cparasitic c=15f
xw_tap_p tap_p 0 cparasitic c=5f
xw_tap_n tap_n 0 cparasitic c=5f
""")
    deck.add(start_lines("", coarse, vcc, blocks))
    deck.add(".save v(tank_p) v(tank_n)")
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


def choose_codes(blocks, vdd, vcc, folder, log):
    """Coarse band that holds 32 fref inside its middle, then the fine code."""
    target = N * FREF
    cpu = 0.0
    coarse = COARSE_START[spice.corner()]
    per_code = None
    tried = set()
    for attempt in range(5):
        tried.add(coarse)
        f0, f63, seconds = measure_band(coarse, 0, 63, blocks, vdd, vcc, f"band{attempt}", folder)
        cpu += seconds
        log(f"coarse {coarse}: fine 0 {f0 / 1e9:.5f} GHz, fine 63 {f63 / 1e9:.5f} GHz")
        position = (f0 - target) / (f0 - f63) * 63
        if 8 <= position <= 55:
            break
        if per_code is None:
            # a second band eight codes away gives the step of one coarse code
            other = coarse + (8 if position > 31 else -8)
            g0, g63, seconds = measure_band(other, 0, 63, blocks, vdd, vcc, "step", folder)
            cpu += seconds
            log(f"coarse {other}: fine 0 {g0 / 1e9:.5f} GHz, fine 63 {g63 / 1e9:.5f} GHz")
            per_code = ((g0 + g63) - (f0 + f63)) / 2 / (other - coarse)
        move = int(round((target - (f0 + f63) / 2) / per_code)) or (1 if position > 55 else -1)
        coarse = min(max(coarse + move, 0), 127)
        if coarse in tried:
            raise measure.MeasureError("the band search returned to a coarse code it had tried")
    else:
        raise measure.MeasureError("no coarse band holds 32 fref inside its middle")
    # a single unit is too small to measure against the settling of one
    # transient, so the fine code comes from the band's mean unit
    unit_ppm = (f0 - f63) / 63 / target * 1e6
    preset = float(np.clip(position, 0, 63))
    log(f"{unit_ppm:.1f} ppm a unit, free-running preset {preset:.3f}")
    return coarse, preset, unit_ppm, cpu


# the whole IP with the logic

def tracking_lines(preset, vdd):
    """Fine code from the tracking logic in d_cosim, reset and then preset."""
    lines = [f".include {ROOT / 'benches' / 'cosim' / 'tracking.cir'}\n",
             step("rst_n", RESET_RELEASE, vdd),
             f"vload_src load_src 0 pwl(0 {vdd} {SHARE_ON:.4e} {vdd} {SHARE_ON + 30e-12:.4e} 0)\n"
             "rload_out load_src load 2k\n",
             step("enable", SHARE_ON, vdd)]
    fine_ports = " ".join(f"f{k}" for k in range(63))
    lines.append(f"xlogic half rst_n res0 res1 pol0 pol1 enable load\n+ {fine_ports} fd vdd 0 "
                 f"tracking preset={preset:.4f} run_length={RUN_LENGTH}\n")
    return "".join(lines)


def loop_deck(title, blocks, vdd, vcc, coarse, preset, delay, stop, saves, folder):
    deck = LoopDeck(title, CELLS, blocks, parents=["lacetank"])
    deck.add(supplies(vdd, vcc))
    coarse_ports = " ".join(f"c{k}" for k in range(7))
    fine_ports = " ".join(f"f{k}" for k in range(63))
    deck.add(f"""
xlt ref_in clk_p clk_n half res0 res1 pol0 pol1 div {coarse_ports}
+ {fine_ports} fd
+ en_bias lp en_ref en_osc en_share en_div en_buf vcc vdd 0 lacetank
cload_p clk_p 0 150f
cload_n clk_n 0 150f
cdiv div 0 10f
""")
    deck.add(reference(delay))
    for name in ("en_bias", "en_ref", "en_osc", "en_div", "en_buf"):
        deck.add(level(name, 1, vdd))
    deck.add(level("lp", 0, vdd))
    deck.add(step("en_share", SHARE_ON, vdd))
    deck.add("".join(level(f"c{k}", (coarse >> k) & 1, vdd) for k in range(7)))
    deck.add(tracking_lines(preset, vdd))
    deck.add(start_lines("xlt.", coarse, vcc, blocks))
    deck.add(reference_start(blocks, vdd, vcc, delay, folder))
    # dynamic nodes of the dividers leave the operating point singular
    deck.add(".options rshunt=1e12")
    deck.add(f".save v(xlt.tank_p) v(xlt.tank_n) {' '.join(saves)}")
    deck.add(f".tran {STEP:.1e} {stop:.3e} 0 {STEP:.1e}")
    return deck


def windows(raw, probe, vdd, stop_margin=0.25e-9):
    t = raw["time"]
    centres, widths = measure.pulses(t, raw[probe], vdd / 2)
    keep = centres < t[-1] - stop_margin
    tank = raw["v(xlt.tank_p)"] - raw["v(xlt.tank_n)"]
    errors, directions = measure.timing_errors(t, tank, centres[keep])
    return t, tank, centres[keep], widths[keep], errors, directions


def build_logic(folder):
    result = subprocess.run(["sh", str(ROOT / "benches" / "cosim" / "build.sh"), str(folder)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"logic build failed\n{result.stdout}{result.stderr}")


def main():
    started = time.process_time()
    blocks = behavioural()
    corner = spice.corner()
    vdd, vcc = spice.param("vdd"), spice.param("vcc")
    folder = spice.run_dir("loop")
    build_logic(folder)
    cpu = {}

    def log(text):
        print(f"# {text}", file=sys.stderr, flush=True)

    log(f"corner {corner}, behavioural blocks: {', '.join(blocks) or 'none'}")
    probe = "v(xlt.win)" if "share" in blocks else f"v(xlt.xshare.{WINDOW_NODE})"
    coarse, preset, unit_ppm, cpu["oscillator"] = choose_codes(blocks, vdd, vcc, folder, log)
    preset = round(preset * 16) / 16

    # first window against the free-running tank, reference undelayed
    stop = SHARE_ON + TREF + 0.3e-9
    raw = spice.run(loop_deck("lace-tank first window", blocks, vdd, vcc, coarse, preset, 0.0,
                              stop, [probe, "v(half)"], folder), "first", folder=folder)
    cpu["first window"] = raw.cpu_seconds
    t = raw["time"]
    first = measure.pulses(t, raw[probe], vdd / 2)[0][0]
    loaded = measure.crossings(t, raw["v(half)"], vdd / 2, "rising")
    loaded = loaded[loaded > RESET_RELEASE]
    if len(loaded) == 0 or loaded[0] > first - 0.2e-9:
        raise measure.MeasureError("the preset was not loaded before the first window")
    loaded = loaded[0]
    rising = tank_crossings(raw, "xlt.", first - 2.5e-9, first - 0.05e-9)
    period, intercept = np.polyfit(np.arange(len(rising)), rising, 1)

    def delay_for(error, crossing_shift=0.0):
        """Reference delay that puts the first window the error ahead of a rising crossing."""
        k = np.ceil((first + error - intercept - crossing_shift) / period)
        return intercept + crossing_shift + k * period - error - first

    log(f"first window at {first * 1e9:.4f} ns, preset loaded at {loaded * 1e9:.3f} ns")

    # the window loads the tank and slows it, so the preset is corrected by
    # the drift seen over a few shared cycles from no error
    delay = delay_for(0.0)
    stop = first + delay + (PROBE_WINDOWS - 0.6) * TREF
    raw = spice.run(loop_deck("lace-tank drift probe", blocks, vdd, vcc, coarse, preset, delay,
                              stop, [probe], folder), "drift", folder=folder)
    cpu["drift probe"] = raw.cpu_seconds
    errors = windows(raw, probe, vdd)[4]
    slope, drift = np.polyfit(errors[:-1], np.diff(errors), 1)
    if not 0.05 <= -slope <= 0.6:
        # errors that barely move give no slope, so beta is taken as the
        # cell bench's nominal and the drift from where the errors rest
        slope = -BETA_NOMINAL
        drift = float(np.mean(np.diff(errors) - slope * errors[:-1]))
    corrected = float(np.clip(preset - drift / TREF / (unit_ppm * 1e-6), 0, 63 + 15 / 16))
    corrected = round(corrected * 16) / 16
    log("drift probe errors " + " ".join(f"{e * 1e12:+.2f}" for e in errors)
        + f" ps: beta {-slope:.3f}, drift {drift * 1e12:+.3f} ps a cycle, "
        f"preset {preset:.4f} -> {corrected:.4f}")

    # the new preset, from its load to the first window, moves the crossing
    crossing_shift = (corrected - preset) * unit_ppm * 1e-6 * (first - loaded)
    delay = delay_for(INITIAL_ERROR, crossing_shift)
    stop = first + delay + (WINDOWS - 0.6) * TREF
    raw = spice.run(loop_deck("lace-tank closed loop", blocks, vdd, vcc, coarse, corrected,
                              delay, stop, [probe, "v(div)", "v(half)"], folder), "loop",
                    folder=folder)
    cpu["loop"] = raw.cpu_seconds

    t, tank, centres, widths, errors, directions = windows(raw, probe, vdd)
    # count between points half an output period past the locked crossing,
    # so a crossing that sits on the window centre is never counted twice
    locked = directions[-1]
    half_period = 0.5 / (N * FREF)
    counts = measure.cycle_counts(t, locked * tank, centres + half_period)
    for index, (error, direction) in enumerate(zip(errors, directions)):
        log(f"window {index:2d}: error {error * 1e12:+8.3f} ps "
            f"({'rising' if direction > 0 else 'falling'})"
            + (f", {counts[index]} output cycles" if index < len(counts) else ""))
    if len(errors) < LAST + 2:
        raise measure.MeasureError(f"only {len(errors)} windows in the loop run")
    late = np.flatnonzero(np.abs(errors) >= 2e-12)
    settle = int(late[-1] + 1) if len(late) else 0

    print(f"initial_error_ps = {errors[0] * 1e12:.3f}")
    print(f"lock_error_ps = {np.max(np.abs(errors[-LAST:])) * 1e12:.4f}")
    print(f"slips = {int(np.sum(counts != N))}")
    print(f"settle_cycles = {settle}")
    print(f"window_ps = {np.median(widths) * 1e12:.2f}")
    print(f"preset_coarse = {coarse}")
    print(f"preset_fine = {corrected:.4f}")
    print(f"drift_ps = {drift * 1e12:.3f}")
    print(f"probe_beta = {-slope:.3f}")
    print(f"unit_ppm = {unit_ppm:.2f}")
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
