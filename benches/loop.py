"""Closed loop on transistors from a 30 ps timing error.

The oscillator is measured first at this corner, inside the whole IP with
charge sharing off, and the preset codes come from that measurement. The
reference phase is then chosen so that the first sharing window opens 30 ps
ahead of a rising tank crossing, and the loop runs with the tracking logic in
d_cosim until the error has settled.
"""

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
STEP = 1e-12
CELLS = ["coil", "vco", "share", "pulsegen", "strongarm", "deser",
         "cmldiv4", "tspcdiv8", "bias", "cmlbuf", "refsq"]
COARSE_START = int(os.environ.get("LACETANK_COARSE_START", "64"))
INITIAL_ERROR = 30e-12
SHARE_ON = 13.5e-9
RESET_RELEASE = 1e-9
RUN_LENGTH = 4
WINDOW_NODE = "gate_p"
CYCLES = int(os.environ.get("LACETANK_LOOP_CYCLES", "30"))
LAST = 16
AMPLITUDE_DBM = 0.0


def behavioural():
    names = os.environ.get("LACETANK_BEHAVIOURAL", "")
    if os.environ.get("SIGNOFF_DIR") and names:
        raise SystemExit("behavioural blocks are for design runs only")
    names = CELLS if names == "all" else [n for n in names.split(",") if n]
    unknown = set(names) - set(CELLS)
    if unknown:
        raise SystemExit(f"unknown blocks {sorted(unknown)}")
    return names


class LoopDeck(spice.Deck):
    """The IP's top level with chosen blocks replaced by behavioural ones."""

    def __init__(self, title, behavioural_blocks):
        transistors = [c for c in CELLS if c not in behavioural_blocks]
        super().__init__(title, cells=transistors, parents=["lacetank"])
        for name in behavioural_blocks:
            self.add(f".include {ROOT / 'benches' / 'behavioural' / (name + '.sp')}")


def supplies(vdd, vcc):
    return f"""
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
"""


def control_source(name, level_at, vdd):
    """A logic level through 2.2 kohm of rppd, as the logic's output would drive it."""
    points = [f"0 {level_at[0][1] * vdd:.3f}"]
    for (_, before), (t, after) in zip(level_at, level_at[1:]):
        points.append(f"{t:.4e} {before * vdd:.3f} {t + 20e-12:.4e} {after * vdd:.3f}")
    return (f"v{name}_src {name}_src 0 pwl({' '.join(points)})\n"
            f"xr{name}_out {name}_src {name} 0 rppd w=0.5u l=4u\n")


def step_source(name, t_on, vdd):
    if t_on is None:
        return f"v{name}_src {name}_src 0 {vdd}\nxr{name}_out {name}_src {name} 0 rppd w=0.5u l=4u\n"
    if t_on < 0:
        return f"v{name}_src {name}_src 0 0\nxr{name}_out {name}_src {name} 0 rppd w=0.5u l=4u\n"
    return (f"v{name}_src {name}_src 0 pwl(0 0 {t_on:.4e} 0 {t_on + 30e-12:.4e} {vdd})\n"
            f"xr{name}_out {name}_src {name} 0 rppd w=0.5u l=4u\n")


def top_instance():
    coarse = " ".join(f"c{k}" for k in range(7))
    fine = " ".join(f"f{k}" for k in range(63))
    return (f"xlt ref_in clk_p clk_n half res0 res1 pol0 pol1 div {coarse}\n"
            f"+ {fine} fd\n"
            "+ en_bias lp en_ref en_osc en_share en_div en_buf vcc vdd 0 lacetank\n"
            "cload_p clk_p 0 150f\ncload_n clk_n 0 150f\n"
            "cdiv div 0 10f\nchalf half 0 10f\n")


def reference(phase_deg):
    peak = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (AMPLITUDE_DBM / 10))
    return (f"vref ref_src 0 sin(0 {peak:.4f} {FREF:.6e} 0 0 {phase_deg:.4f})\n"
            "rref ref_src ref_in 50\n")


def tank_start(vcc):
    """A 100 ps current pulse across the tank, the same in every run."""
    return "ikick xlt.tank_n xlt.tank_p pulse(0 2m 20p 10p 10p 100p 1)\n"


def code_sources(coarse, fine_segments, vdd):
    """Coarse code fixed, fine code as a list of (start time, units)."""
    lines = []
    for k in range(7):
        lines.append(step_source(f"c{k}", None if (coarse >> k) & 1 else -1, vdd))
    for k in range(64):
        name = f"f{k}" if k < 63 else "fd"
        levels = [(t, 1 if k < units else 0) for t, units in fine_segments]
        if all(level == levels[0][1] for _, level in levels):
            lines.append(step_source(name, None if levels[0][1] else -1, vdd))
        else:
            lines.append(control_source(name, levels, vdd))
    return "".join(lines)


def tank_frequency(raw, start, stop):
    t = raw["time"]
    v = raw["v(xlt.tank_p)"] - raw["v(xlt.tank_n)"]
    keep = (t >= start) & (t <= stop)
    rising = measure.crossings(t[keep], v[keep], 0.0, "rising")
    if len(rising) < 5:
        raise measure.MeasureError("too few tank cycles to measure the frequency")
    slope, intercept = np.polyfit(np.arange(len(rising)), rising, 1)
    return 1 / slope, rising


def measure_oscillator(coarse, fine_a, fine_b, blocks, vdd, vcc, name):
    """Free-running tank at two fine codes in one transient, sharing off."""
    switch = 4.5e-9
    stop = 9e-9
    deck = LoopDeck(f"lace-tank oscillator at coarse {coarse}", blocks)
    deck.add(supplies(vdd, vcc))
    deck.add(top_instance())
    deck.add(reference(0.0))
    for name_, t_on in (("en_bias", None), ("lp", -1), ("en_ref", -1), ("en_osc", None),
                        ("en_share", -1), ("en_div", None), ("en_buf", None)):
        deck.add(step_source(name_, t_on, vdd))
    deck.add(code_sources(coarse, [(0, fine_a), (switch, fine_b)], vdd))
    deck.add(tank_start(vcc))
    deck.add(".save v(xlt.tank_p) v(xlt.tank_n)")
    deck.add(f".tran {STEP:.1e} {stop:.3e} 0 {STEP:.1e}")
    raw = spice.run(deck, name, bench="loop")
    fa, rising = tank_frequency(raw, 1.5e-9, switch)
    fb, _ = tank_frequency(raw, switch + 0.8e-9, stop)
    return fa, fb, rising, raw.cpu_seconds


def choose_codes(blocks, vdd, vcc, log):
    """Coarse band holding 32 fref near mid-range, then the fine code to 1/16 unit."""
    target = N * FREF
    cpu = 0.0
    coarse = COARSE_START
    for attempt in range(4):
        f0, f63, _, seconds = measure_oscillator(coarse, 0, 63, blocks, vdd, vcc,
                                                 f"band{attempt}")
        cpu += seconds
        log(f"coarse {coarse}: fine 0 {f0 / 1e9:.5f} GHz, fine 63 {f63 / 1e9:.5f} GHz")
        if f63 <= target <= f0:
            position = (f0 - target) / (f0 - f63) * 63
            if 12 <= position <= 51 or attempt == 3:
                break
        if attempt == 0:
            # a second band gives the coarse step
            probe = coarse + 8 if target < (f0 + f63) / 2 else coarse - 8
            g0, g63, _, seconds = measure_oscillator(probe, 0, 63, blocks, vdd, vcc,
                                                     f"slope{attempt}")
            cpu += seconds
            per_code = ((g0 + g63) - (f0 + f63)) / 2 / (probe - coarse)
            log(f"coarse {probe}: fine 0 {g0 / 1e9:.5f} GHz, fine 63 {g63 / 1e9:.5f} GHz")
        coarse = int(round(coarse + (target - (f0 + f63) / 2) / per_code))
        coarse = min(max(coarse, 0), 127)
    else:
        raise measure.MeasureError("no coarse band reaches 32 fref")
    position = (f0 - target) / (f0 - f63) * 63
    low = int(np.clip(np.floor(position), 0, 62))
    fa, fb, rising, seconds = measure_oscillator(coarse, low, low + 1, blocks, vdd, vcc,
                                                 "fine")
    cpu += seconds
    fraction = np.clip((fa - target) / (fa - fb), 0, 15 / 16) if fa != fb else 0.0
    sixteenths = int(round(fraction * 16))
    if sixteenths == 16:
        low, sixteenths = low + 1, 0
    log(f"fine {low}: {fa / 1e9:.6f} GHz, fine {low + 1}: {fb / 1e9:.6f} GHz, "
        f"preset {low} + {sixteenths}/16")
    unit_ppm = (fa - fb) / target * 1e6
    return coarse, low, sixteenths, fa, unit_ppm, rising, cpu


def loop_deck(title, blocks, vdd, vcc, coarse, preset, phase, stop, saves):
    deck = LoopDeck(title, blocks)
    deck.add(supplies(vdd, vcc))
    deck.add(top_instance())
    deck.add(reference(phase))
    for name_, t_on in (("en_bias", None), ("lp", -1), ("en_ref", None), ("en_osc", None),
                        ("en_share", SHARE_ON), ("en_div", None), ("en_buf", None)):
        deck.add(step_source(name_, t_on, vdd))
    deck.add(tracking(coarse, preset, vdd))
    deck.add(tank_start(vcc))
    deck.add(f".save v(xlt.tank_p) v(xlt.tank_n) {' '.join(saves)}")
    deck.add(f".tran {STEP:.1e} {stop:.3e} 0 {STEP:.1e}")
    return deck


def tracking(coarse, preset, vdd):
    """Coarse code from the bench, fine code from the tracking logic in d_cosim."""
    lines = [step_source(f"c{k}", None if (coarse >> k) & 1 else -1, vdd) for k in range(7)]
    if os.environ.get("LACETANK_STATIC_CODES"):
        if os.environ.get("SIGNOFF_DIR"):
            raise SystemExit("static codes are for design runs only")
        units = int(round(preset))
        return code_sources(coarse, [(0, units)], vdd)
    lines.append(f".include {ROOT / 'benches' / 'cosim' / 'tracking.cir'}\n")
    # reset, then the preset loads on every half edge until sharing starts
    lines.append(step_source("rst_n", RESET_RELEASE, vdd))
    lines.append(f"vload_src load_src 0 pwl(0 {vdd} {SHARE_ON:.4e} {vdd} "
                 f"{SHARE_ON + 30e-12:.4e} 0)\nxrload_out load_src load 0 rppd w=0.5u l=4u\n")
    lines.append(step_source("enable", SHARE_ON, vdd))
    fine_ports = " ".join(f"f{k}" for k in range(63))
    lines.append(f"xlogic half rst_n res0 res1 pol0 pol1 enable load\n+ {fine_ports} fd vdd 0 "
                 f"tracking preset={preset:.4f} run_length={RUN_LENGTH}\n")
    return "".join(lines)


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

    def log(text):
        print(f"# {text}", file=sys.stderr, flush=True)

    log(f"corner {corner}, behavioural blocks: {', '.join(blocks) or 'none'}")
    probe = "v(xlt.win)" if "share" in blocks else f"v(xlt.xshare.{WINDOW_NODE})"
    coarse, fine, sixteenths, f_preset, unit_ppm, _, cpu = choose_codes(blocks, vdd, vcc, log)

    preset = fine + sixteenths / 16

    # first window against the free-running tank, reference at phase 0
    probe_stop = SHARE_ON + TREF + 0.3e-9
    raw = spice.run(loop_deck("lace-tank first window", blocks, vdd, vcc, coarse, preset,
                              0.0, probe_stop, [probe, "v(half)"]), "first", folder=folder)
    cpu += raw.cpu_seconds
    t = raw["time"]
    centres, widths = measure.pulses(t, raw[probe], vdd / 2)
    first = centres[0]
    loaded = measure.crossings(t, raw["v(half)"], vdd / 2, "rising")
    loaded = loaded[loaded > RESET_RELEASE][0]
    tank = raw["v(xlt.tank_p)"] - raw["v(xlt.tank_n)"]
    keep = (t > first - 3e-9) & (t < first - 0.1e-9)
    rising = measure.crossings(t[keep], tank[keep], 0.0, "rising")
    period, intercept = np.polyfit(np.arange(len(rising)), rising, 1)

    def phase_for(error, crossing_shift=0.0):
        """Reference phase that puts the first window the error ahead of a rising crossing."""
        k = np.ceil((first - error - intercept - crossing_shift) / period)
        shift = first - (intercept + crossing_shift + k * period - error)
        return 360.0 * shift / TREF, shift

    phase, shift = phase_for(0.0)
    log(f"first window {first * 1e9:.4f} ns, {widths[0] * 1e12:.2f} ps wide; "
        f"preset loaded at {loaded * 1e9:.3f} ns")

    # the sharing window loads the tank and slows it, so the free-running
    # preset is corrected by the drift seen over a few shared cycles from no error
    probe_cycles = 6
    stop = first - shift + (probe_cycles - 0.5) * TREF
    raw = spice.run(loop_deck("lace-tank drift probe", blocks, vdd, vcc, coarse, preset,
                              phase, stop, [probe]), "drift", folder=folder)
    cpu += raw.cpu_seconds
    t = raw["time"]
    tank = raw["v(xlt.tank_p)"] - raw["v(xlt.tank_n)"]
    centres, _ = measure.pulses(t, raw[probe], vdd / 2)
    errors, _ = measure.timing_errors(t, tank, centres[centres < t[-1] - 0.25e-9])
    slope, drift = np.polyfit(errors[:-1], np.diff(errors), 1)
    corrected = float(np.clip(preset - drift / TREF / (unit_ppm * 1e-6), 0, 63 + 15 / 16))
    corrected = round(corrected * 16) / 16
    log("drift probe errors " + " ".join(f"{e * 1e12:+.2f}" for e in errors)
        + f" ps: beta {-slope:.3f}, drift {drift * 1e12:+.3f} ps a cycle, "
        f"preset {preset:.4f} -> {corrected:.4f}")

    # the new preset from its load to the first window moves the crossing
    crossing_shift = (corrected - preset) * unit_ppm * 1e-6 * (first - loaded)
    phase, shift = phase_for(INITIAL_ERROR, crossing_shift)

    stop = first - shift + CYCLES * TREF + 0.3e-9
    raw = spice.run(loop_deck("lace-tank closed loop", blocks, vdd, vcc, coarse, corrected,
                              phase, stop, [probe, "v(div)", "v(half)"]),
                    "loop", folder=folder)
    cpu += raw.cpu_seconds

    t = raw["time"]
    tank = raw["v(xlt.tank_p)"] - raw["v(xlt.tank_n)"]
    centres, widths = measure.pulses(t, raw[probe], vdd / 2)
    centres = centres[centres < t[-1] - 0.25e-9]
    errors, directions = measure.timing_errors(t, tank, centres)
    counts = measure.cycle_counts(t, tank, centres)
    for index, (error, direction) in enumerate(zip(errors, directions)):
        log(f"cycle {index:2d}: error {error * 1e12:+8.3f} ps "
            f"({'rising' if direction > 0 else 'falling'})"
            + (f", {counts[index]} output cycles" if index < len(counts) else ""))
    if len(errors) < LAST + 2:
        raise measure.MeasureError(f"only {len(errors)} windows in the loop run")
    late = np.flatnonzero(np.abs(errors) >= 2e-12)
    settle_cycles = int(late[-1] + 1) if len(late) else 0

    print(f"initial_error_ps = {errors[0] * 1e12:.3f}")
    print(f"lock_error_ps = {np.max(np.abs(errors[-LAST:])) * 1e12:.4f}")
    print(f"slips = {int(np.sum(counts != N))}")
    print(f"settle_cycles = {settle_cycles}")
    print(f"window_ps = {np.median(widths) * 1e12:.2f}")
    print(f"preset_coarse = {coarse}")
    print(f"preset_fine = {corrected:.4f}")
    print(f"drift_ps = {drift * 1e12:.3f}")
    print(f"unit_ppm = {unit_ppm:.2f}")
    print(f"f_preset_ghz = {f_preset / 1e9:.6f}")
    print(f"loop_cpu_s = {raw.cpu_seconds:.1f}")
    print(f"cpu_s = {cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
