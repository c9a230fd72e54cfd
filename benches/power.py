import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
from lacetank import decks, measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TREF = loop.TREF
CELLS = loop.CELLS
# starting guesses of the band search, the coarse code nearest 32 fref at mid-range
COARSE_START = {"tt": 61, "ss": 25, "ff": 103}
LOADED_CYCLES = 2.5

# Each run powers the IP up into standby from every node at 0 V, with both
# supplies ramped, since the operating point of the whole IP fails in the
# npn devices of the bias core, which cannot leave their zero-current state.
# It leaves standby once the bias has settled, tracks, and enters standby
# again. The steps are as long as 1 ns until the exit, and the reference's
# samples hold them short after it. The simulator cuts its step to about a
# tenth of the spacing after each sample, so 8 ps samples took 3500 steps a
# reference cycle. Samples 10 ps apart take the oscillator's start, which
# comes 8 to 20 ns after the exit and stopped a run with 20 ps samples at tt
# (and one with 8 ps samples at ff). Once it runs they are 16 ps apart, for
# steps of 1.6 to 6.4 ps, and 40 ps once it has stopped again. A run that
# stops is run again with every spacing halved.
RAMP = 10e-9
POWER_UP_STEP = 1e-9
EXIT = 2e-6
REFERENCE_DELAY = 0.3e-9
STANDBY_CYCLES = 2
START_SPACING = {"tt": 10e-12, "ss": 10e-12, "ff": 5e-12}
START_CYCLES = 4
TRACKING_SPACING = 16e-12
ASLEEP_SPACING = 40e-12

# Ten cycles cover the restart, the oscillator's start and the averaged
# cycles. The entry falls while clk is low, as the logic changes its outputs
# after a falling clk edge, and the squarer stops once the logic has
# acknowledged, two cycles later.
TRACKING_CYCLES = 10
AVERAGED_CYCLES = 2
ENTRY = EXIT + REFERENCE_DELAY + (TRACKING_CYCLES + 0.6) * TREF
ACKNOWLEDGE = 2 * TREF
ASLEEP_CYCLES = 1
STOP = ENTRY + ACKNOWLEDGE + ASLEEP_CYCLES * TREF

# A window counts as settled when vb, the tank's amplitude and the window's
# place against the reference are as close to the last window's as these.
SETTLED = {"vb": 1e-3, "amplitude": 0.02, "placement": 1e-12}

ENABLES = decks.ENABLES
WINDOW = "v(xlt.xshare.gate)"
STANDBY = dict(en_bias=1, lp=1, en_ref=0, en_osc=0, en_share=0, en_div=0, en_buf=0, en_comp=0)
ACTIVE = dict(en_bias=1, lp=0, en_ref=1, en_osc=1, en_share=1, en_div=1, en_buf=1, en_comp=1)
STATES = (("standby", None, EXIT), ("exit and tracking", EXIT, ENTRY),
          ("standby entry", ENTRY, ENTRY + ACKNOWLEDGE), ("asleep", ENTRY + ACKNOWLEDGE, None))


# measurements

def supply_power(t, current, voltage, start, stop):
    """Mean power that a supply source delivers from start to stop.

    current is the source's branch current, negative while it delivers.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or len(t) < 2:
        raise measure.MeasureError("time and current must be two equal records")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise measure.MeasureError("the record holds NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise measure.MeasureError("time does not increase at every sample")
    if not stop > start or start < t[0] or stop > t[-1]:
        raise measure.MeasureError(f"the span {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside "
                                   f"the record ({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(times, t, current)
    power = -voltage * np.trapezoid(values, times) / (stop - start)
    if power < 0:
        raise measure.MeasureError(f"the supply absorbs {-power * 1e3:.3f} mW")
    return float(power)


def first_settled(values, tolerances):
    """Index of the first window from which every later window lies within
    tolerance of the last one, in every quantity.

    values maps each quantity to its value at every window. The last two
    windows must agree, otherwise the record ends before the IP settles.
    """
    if not values or set(values) != set(tolerances):
        raise measure.MeasureError("every quantity needs its tolerance")
    lengths = {len(np.atleast_1d(v)) for v in values.values()}
    if len(lengths) != 1 or lengths.pop() < 2:
        raise measure.MeasureError("every quantity needs the same two or more windows")
    latest = 0
    for name, series in values.items():
        series = np.asarray(series, dtype=float)
        if not np.all(np.isfinite(series)):
            raise measure.MeasureError(f"{name} holds NaN or infinite values")
        off = np.flatnonzero(np.abs(series - series[-1]) > tolerances[name])
        if len(off) and off[-1] == len(series) - 2:
            raise measure.MeasureError(f"{name} still moves at the last window")
        if len(off):
            latest = max(latest, int(off[-1]) + 1)
    return latest


def amplitude_before(t, tank, centres, span=(1.0e-9, 0.1e-9)):
    """Peak of the tank's differential swing ahead of each window."""
    t = np.asarray(t, dtype=float)
    tank = np.asarray(tank, dtype=float)
    peaks = []
    for centre in np.atleast_1d(centres):
        keep = (t > centre - span[0]) & (t < centre - span[1])
        if np.count_nonzero(keep) < 10:
            raise measure.MeasureError(f"too few samples ahead of the window at {centre * 1e9:.3f} ns")
        peaks.append(np.max(np.abs(tank[keep])))
    return np.array(peaks)


# decks

drive = decks.drive


def ip_deck(title, coarse, preset, stop, saves, step, scale=1.0):
    """The whole IP with the tracking logic, from power-up through standby,
    tracking and standby again."""
    vdd = spice.param("vdd")
    deck = spice.Deck(title, cells=CELLS, parents=["lacetank"])
    deck.add(decks.supplies(RAMP))
    deck.add(decks.lacetank_instance(ENABLES))
    deck.add(reference(step, stop, scale))
    deck.add(levels(ACTIVE, vdd))
    deck.add("".join(drive(f"c{k}", [(0.0, 0), (RAMP - 30e-12, (coarse >> k) & 1)], vdd)
                     for k in range(7)))
    # the preset is loaded on the clk_half edges after the exit, and held until then
    deck.add(decks.tracking_lines(preset, vdd, RAMP, EXIT + REFERENCE_DELAY + LOADED_CYCLES * TREF,
                                  EXIT))
    deck.add(".options method=trap")
    deck.add(f".save i(vvdd) i(vvcc) {' '.join(saves)}")
    kept = EXIT - (STANDBY_CYCLES + 0.5) * TREF
    deck.add(f".tran {step:.1e} {stop:.6e} {kept:.6e} {POWER_UP_STEP:.1e} uic")
    return deck


def reference_rises(start, stop):
    """Rising zero crossings of the reference between start and stop."""
    origin = EXIT + REFERENCE_DELAY
    first = int(np.ceil((start - origin) / TREF))
    last = int(np.floor((stop - origin) / TREF))
    return origin + TREF * np.arange(max(first, 0), last + 1)


def reference(step, stop, scale=1.0):
    """Sine from 50 ohm, held at zero until the exit's delay and then sampled
    at the step while the oscillator starts, further apart while it runs and
    once it has stopped again. Its corners hold
    the simulator's steps short after the exit, where error control alone
    lets the oscillator's start fail."""
    peak = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (loop.AMPLITUDE_DBM / 10))
    start = EXIT + REFERENCE_DELAY
    spans = ((start, start + START_CYCLES * TREF, step),
             (start + START_CYCLES * TREF, ENTRY + 0.5 * TREF, TRACKING_SPACING * scale),
             (ENTRY + 0.5 * TREF, stop + ASLEEP_SPACING * scale, ASLEEP_SPACING * scale))
    times = np.concatenate([np.arange(begin, min(end, stop + spacing) - step / 2, spacing)
                            for begin, end, spacing in spans if min(end, stop) > begin])
    values = peak * np.sin(2 * np.pi * (times - start) / TREF)
    points = " ".join(f"{t:.6e} {v:.4f}" for t, v in zip(times, values))
    return f"vref ref_src 0 pwl(0 0 {points})\nrref ref_src ref_in 50\n"


def levels(enables, vdd):
    """Enable drives: off during the supply ramp, standby after it, the given
    state after the exit, and standby again from the entry, where the
    squarer stops last."""
    lines = []
    for name in enables:
        asleep = dict(STANDBY, en_ref=ACTIVE["en_ref"]) if name == "en_ref" else STANDBY
        steps = [(0.0, 0), (RAMP - 30e-12, STANDBY[name]), (EXIT, enables[name]),
                 (ENTRY, asleep[name]), (ENTRY + ACKNOWLEDGE, STANDBY[name])]
        lines.append(drive(name, [step for k, step in enumerate(steps)
                                  if k == 0 or step[1] != steps[k - 1][1]], vdd))
    return "".join(lines)


def window_cycles(centres):
    """Reference cycle of each window, counted from the first rising crossing."""
    cycles = np.floor((np.asarray(centres) - EXIT - REFERENCE_DELAY) / TREF).astype(int)
    if np.any(np.diff(cycles) != 1):
        raise measure.MeasureError("the windows are not one a reference cycle")
    return cycles


def block_devices(devices):
    """The IP's sg13_lv devices grouped by the cell of their block."""
    cells = {}
    for line in decks.logical_lines((ROOT / "spice" / "lacetank.sp").read_text().lower()):
        fields = line.split()
        if len(fields) > 2 and fields[0].startswith("x") and "=" not in fields[-1]:
            cells[fields[0]] = fields[-1]
    groups = {}
    for device in devices:
        path = device.name.split(".")
        if len(path) < 3 or path[1] not in cells:
            raise measure.MeasureError(f"{device.name} lies in no block of the top level")
        groups.setdefault(cells[path[1]], []).append(device)
    return groups


def within(raw, start, stop):
    """The record's vectors from start to stop."""
    t = raw["time"]
    keep = np.ones(len(t), dtype=bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError("the record holds no samples in that span")
    return {name: values[keep] for name, values in raw.items()}


def figures(raw, vdd, vcc, devices, blocks, log):
    """Printed figures of the run, by name."""
    window = WINDOW
    t = raw["time"]
    if t[-1] < STOP - 0.1e-9:
        raise measure.MeasureError(f"the run ends at {t[-1] * 1e9:.3f} ns, short of its stop")

    # power in standby and in the last tracked cycles
    supplies = (("vdd", vdd), ("vcc", vcc))
    standby = {name: supply_power(t, raw[f"i(v{name})"], volts, EXIT - STANDBY_CYCLES * TREF, EXIT)
               for name, volts in supplies}
    active = {name: supply_power(t, raw[f"i(v{name})"], volts, ENTRY - AVERAGED_CYCLES * TREF, ENTRY)
              for name, volts in supplies}
    centres, _ = measure.pulses(t, raw[window], vdd / 2)
    centres = centres[(centres > EXIT) & (centres < ENTRY)]
    tank = raw["v(xlt.tank_p)"] - raw["v(xlt.tank_n)"]
    amplitude = amplitude_before(t, tank, centres)
    rises = reference_rises(EXIT, ENTRY)
    after = np.searchsorted(rises, centres) - 1
    if np.any(after < 0):
        raise measure.MeasureError("a window comes before the reference's first rising crossing")
    values = dict(vb=measure.sample(t, raw["v(xlt.vb)"], centres - 0.3e-9),
                  placement=centres - rises[after])
    for k, c in enumerate(centres):
        log(f"window {k} at {(c - EXIT) * 1e9:.3f} ns after the exit: amplitude {amplitude[k]:.4f} V, "
            f"vb {values['vb'][k] * 1e3:.2f} mV, {values['placement'][k] * 1e12:.2f} ps after the "
            "reference")
    # the averaged cycles must see the oscillator settled
    oscillator = first_settled({"amplitude": amplitude},
                               {"amplitude": SETTLED["amplitude"] * amplitude[-1]})
    if centres[oscillator] > ENTRY - AVERAGED_CYCLES * TREF:
        raise measure.MeasureError("the oscillator settles inside the averaged cycles")

    # restart: vb and the window's place against the reference
    cycles = window_cycles(centres)
    settled = first_settled(values, {name: SETTLED[name] for name in values})
    wake = centres[settled] - EXIT

    # largest sg13_lv voltage over every state of the run
    for state, start, stop in STATES:
        worst = measure.lv_max(within(raw, start, stop), devices)
        log(f"{state}: {worst[0]:.4f} V on {worst[1]} ({'-'.join(worst[2])})")
    worst = {cell: measure.lv_max(raw, group) for cell, group in blocks.items()}

    printed = {f"active_{name}_mw": f"{power * 1e3:.3f}" for name, power in active.items()}
    printed["active_mw"] = f"{sum(active.values()) * 1e3:.3f}"
    printed.update({f"standby_{name}_uw": f"{power * 1e6:.2f}" for name, power in standby.items()})
    printed["standby_uw"] = f"{sum(standby.values()) * 1e6:.2f}"
    printed["wake_ns"] = f"{wake * 1e9:.3f}"
    printed["wake_cycles"] = f"{cycles[settled]}"
    printed["oscillator_settled_window"] = f"{oscillator}"
    printed["lv_max_v"] = f"{max(value[0] for value in worst.values()):.4f}"
    printed.update({f"{cell}_lv_max_v": f"{worst[cell][0]:.4f}" for cell in sorted(worst)})
    return printed


def main():
    started = time.process_time()
    corner = spice.corner()
    vdd, vcc = spice.param("vdd"), spice.param("vcc")
    folder = spice.run_dir("power")
    loop.build_logic(folder)
    log = lambda text: print(f"# {text}", file=sys.stderr, flush=True)  # noqa: E731
    cpu = {}

    # codes that hold the tank within the lock range, from the free-running
    # tank at two fine codes and the window lag's starting guess
    coarse, position, unit_ppm, cpu["band"] = loop.choose_codes(
        [], vdd, vcc, folder, log, loop.LAG_START_PPM[corner], COARSE_START[corner])
    preset = round(position * 16) / 16

    # every sg13_lv device of the IP, with its nodes saved
    netlist = (decks.netlist_text(CELLS) + (ROOT / "spice" / "lacetank.sp").read_text()
               + decks.lacetank_instance(ENABLES))
    devices = measure.lv_devices(netlist, ["xlt"])
    blocks = block_devices(devices)
    saves = ["v(xlt.tank_p)", "v(xlt.tank_n)", "v(xlt.vb)", WINDOW]
    saves += [f"v({node})" for node in sorted({n for d in devices for n in d.nodes} - {"0"})]

    # Standby, the exit into tracking and the entry into standby again. The
    # oscillator starts from the simulator's own imbalance, which is far
    # smaller than device noise, so its start is late and is left out of
    # the wake-up time.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for scale in (1.0, 0.5):
        try:
            raw = spice.run(ip_deck("lace-tank standby, tracking and standby entry", coarse, preset,
                                    STOP, sorted(set(saves)), START_SPACING[corner] * scale, scale),
                            "tracking", folder=folder)
            break
        except spice.SimulationError as failure:
            if "Timestep too small" not in str(failure) or scale < 1:
                raise
            log("tracking run stopped on its time step, run again with the samples twice as dense")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    # a stopped attempt counts too
    cpu["tracking"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    for name, value in figures(raw, vdd, vcc, devices, blocks, log).items():
        print(f"{name} = {value}")
    for name, seconds in cpu.items():
        log(f"{name}: {seconds:.1f} CPU s")
    print(f"cpu_s = {sum(cpu.values()) + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as failure:
        print(f"power bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
