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
COARSE_START = loop.COARSE_START
STEP = loop.STEP
LOADED_CYCLES = 2.5

# Standby run: the IP powers up into standby from every node at 0 V with
# both supplies ramped, since the operating point of the whole IP fails in
# the npn devices of the bias core, which cannot leave their zero-current
# state. Nothing switches in standby, so the steps may grow to 10 ns, and
# vb creeps toward its low-power level until about 2 us.
RAMP = 10e-9
STANDBY_STEP = 10e-9
STANDBY_STOP = 2e-6
STANDBY_CYCLES = 2

# Restart run: every node starts where the standby run ended, held while the
# operating point solves the devices' inner nodes, so the bias needs no
# second settling. The whole run is at the loop's step, the same as the band
# measurement, so the tank runs at the frequency that set the codes.
# The co-simulated logic drives its outputs low for its first 100 ps, which
# kicks the fine bank and the tank by about 20 mV, so the run stays in
# standby until that has died out, checks that every node is back within
# HELD of where the standby run left it, and judges the devices from there.
RESET_RELEASE = 0.1e-9
EXIT = 3e-9
SETTLED_STANDBY = 2e-9
HELD = 2e-3
REFERENCE_DELAY = 0.3e-9

# Windows after the exit, enough for the restart to settle (window 6 at tt
# and ss, 5 at ff) and one window more to confirm it. The entry falls while
# clk is low, as the logic changes its outputs after a falling clk edge, and
# the squarer stops once the logic has acknowledged, two cycles later.
WINDOWS = 8
AVERAGED_CYCLES = 2
ACKNOWLEDGE = 2 * TREF
ASLEEP = 0.25 * TREF

# A window counts as settled when vb, the tank's amplitude and the window's
# place against the reference are as close to the last window's as these.
SETTLED = {"vb": 1e-3, "amplitude": 0.02, "placement": 1e-12}

ENABLES = decks.ENABLES
WINDOW = "v(xlt.xshare.gate)"
STANDBY = dict(en_bias=1, lp=1, en_ref=0, en_osc=0, en_share=0, en_div=0, en_buf=0, en_comp=0)
ACTIVE = dict(en_bias=1, lp=0, en_ref=1, en_osc=1, en_share=1, en_div=1, en_buf=1, en_comp=1)


def entry(windows):
    return EXIT + REFERENCE_DELAY + (windows - 0.4) * TREF


def stop(windows):
    return entry(windows) + ACKNOWLEDGE + ASLEEP


def states(windows):
    """Spans of the restart run by state."""
    return (("standby", SETTLED_STANDBY, EXIT), ("exit and tracking", EXIT, entry(windows)),
            ("standby entry", entry(windows), entry(windows) + ACKNOWLEDGE),
            ("asleep", entry(windows) + ACKNOWLEDGE, None))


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


def standby_deck(title, coarse, preset):
    """The whole IP powered up from 0 V into standby, with the tracking logic held in its load."""
    vdd = spice.param("vdd")
    deck = spice.Deck(title, cells=CELLS, parents=["lacetank"])
    deck.add(decks.supplies(RAMP))
    deck.add(decks.lacetank_instance(ENABLES))
    deck.add("vref ref_src 0 0\nrref ref_src ref_in 50")
    deck.add("".join(drive(name, [(0.0, 0), (RAMP - 30e-12, STANDBY[name])], vdd) for name in ENABLES))
    deck.add("".join(drive(f"c{k}", [(0.0, 0), (RAMP - 30e-12, (coarse >> k) & 1)], vdd)
                     for k in range(7)))
    deck.add(decks.tracking_lines(preset, vdd, RAMP, STANDBY_STOP + 1e-9))
    # Gear, because trap at these long steps once rang the self-heating of the
    # buffer's npn into a NaN at ss, 64 ns after the ramp.
    deck.add(".options method=gear")
    deck.add(".save all")
    kept = STANDBY_STOP - STANDBY_CYCLES * TREF - 3 * STANDBY_STEP
    deck.add(f".tran {STANDBY_STEP:.1e} {STANDBY_STOP:.6e} {kept:.6e} {STANDBY_STEP:.1e} uic")
    return deck


def restart_deck(title, coarse, preset, windows, held, saves):
    """The whole IP from the standby state through the exit, tracking and the entry."""
    vdd = spice.param("vdd")
    deck = spice.Deck(title, cells=CELLS, parents=["lacetank"])
    deck.add(decks.supplies())
    deck.add(decks.lacetank_instance(ENABLES))
    deck.add(reference(EXIT + REFERENCE_DELAY))
    deck.add(levels(ACTIVE, vdd, entry(windows)))
    deck.add(decks.coarse_drive(coarse, vdd))
    # the preset is loaded on the clk_half edges after the exit, and held until then
    deck.add(decks.tracking_lines(preset, vdd, RESET_RELEASE,
                                  EXIT + REFERENCE_DELAY + LOADED_CYCLES * TREF, EXIT))
    deck.add(held)
    deck.add(".options method=trap")
    deck.add(f".save i(vvdd) i(vvcc) {' '.join(saves)}")
    deck.add(f".tran {STEP:.1e} {stop(windows):.6e} 0 {STEP:.1e}")
    return deck


def held_state(raw, free=("rst_n",)):
    """.ic lines that start every node of the restart run where the standby run ended.

    Inner nodes of devices (named with #) are left to the operating point,
    and so are the nodes that a source drives and the named free nodes,
    whose sources start elsewhere.
    """
    values = {}
    for key in raw:
        if not (key.startswith("v(") and key.endswith(")")):
            continue
        node = key[2:-1]
        if "#" in node or node.endswith("_src") or node in free:
            continue
        series = np.asarray(raw[key], dtype=float)
        if series.ndim != 1 or len(series) == 0 or not np.isfinite(series[-1]):
            raise measure.MeasureError(f"vector {key} of the standby run is empty or ends in NaN")
        values[node] = series[-1]
    if not any(node.startswith("xlt.") for node in values):
        raise measure.MeasureError("the standby run holds no node of the IP")
    items = [f"v({node})={value:.6g}" for node, value in sorted(values.items())]
    return "".join(".ic " + " ".join(items[k:k + 8]) + "\n" for k in range(0, len(items), 8))


def state_drift(standby_raw, raw, at):
    """Largest distance of a node at a time of the restart run from its last
    value in the standby run, with the node."""
    common = [key for key in raw if key.startswith("v(") and key in standby_raw]
    if not common:
        raise measure.MeasureError("the two runs share no node")
    t = raw["time"]
    if not t[0] <= at <= t[-1]:
        raise measure.MeasureError(f"{at * 1e9:.3f} ns lies outside the restart run")
    drift = {key: abs(float(np.interp(at, t, raw[key])) - float(standby_raw[key][-1])) for key in common}
    if not all(np.isfinite(value) for value in drift.values()):
        raise measure.MeasureError("a node of either run holds NaN")
    worst = max(drift, key=drift.get)
    return drift[worst], worst[2:-1]


def reference_rises(start, stop):
    """Rising zero crossings of the reference between start and stop."""
    origin = EXIT + REFERENCE_DELAY
    first = int(np.ceil((start - origin) / TREF))
    last = int(np.floor((stop - origin) / TREF))
    return origin + TREF * np.arange(max(first, 0), last + 1)


def reference(start):
    """Sine from 50 ohm, at zero until start and rising from there."""
    peak = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (loop.AMPLITUDE_DBM / 10))
    return (f"vref ref_src 0 sin(0 {peak:.4f} {1 / TREF:.6e} {start:.6e} 0 0)\n"
            "rref ref_src ref_in 50\n")


def levels(enables, vdd, entered):
    """Enable drives: standby until the exit, the given state after it, and
    standby again from the entry, where the squarer stops last."""
    lines = []
    for name in enables:
        asleep = dict(STANDBY, en_ref=ACTIVE["en_ref"]) if name == "en_ref" else STANDBY
        steps = [(0.0, STANDBY[name]), (EXIT, enables[name]), (entered, asleep[name]),
                 (entered + ACKNOWLEDGE, STANDBY[name])]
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


def tank_offsets(t, tank, centres, amplitude, running=0.1):
    """Rising tank crossing nearest each window centre, less the centre, where the tank runs."""
    offsets = np.full(len(centres), np.nan)
    alive = np.asarray(amplitude) > running
    if np.count_nonzero(alive) and len(measure.crossings(t, tank, 0.0, "rising")) > 1:
        offsets[alive] = measure.timing_errors(t, tank, np.asarray(centres)[alive], locked=1)[0]
    return offsets


def figures(standby_raw, raw, windows, vdd, vcc, devices, blocks, log):
    """Printed figures of the standby and restart runs, by name."""
    entered = entry(windows)
    t = raw["time"]
    if t[-1] < stop(windows) - 0.1e-9:
        raise measure.MeasureError(f"the restart run ends at {t[-1] * 1e9:.3f} ns, short of its stop")

    # power in standby and in the last tracked cycles
    supplies = (("vdd", vdd), ("vcc", vcc))
    standby = {name: supply_power(standby_raw["time"], standby_raw[f"i(v{name})"], volts,
                                  STANDBY_STOP - STANDBY_CYCLES * TREF, STANDBY_STOP)
               for name, volts in supplies}
    active = {name: supply_power(t, raw[f"i(v{name})"], volts, entered - AVERAGED_CYCLES * TREF, entered)
              for name, volts in supplies}
    centres, _ = measure.pulses(t, raw[WINDOW], vdd / 2)
    centres = centres[(centres > EXIT) & (centres < entered)]
    if len(centres) != windows:
        raise measure.MeasureError(f"{len(centres)} windows between the exit and the entry, not {windows}")
    tank = raw["v(xlt.tank_p)"] - raw["v(xlt.tank_n)"]
    amplitude = amplitude_before(t, tank, centres)
    rises = reference_rises(EXIT, entered)
    after = np.searchsorted(rises, centres) - 1
    if np.any(after < 0):
        raise measure.MeasureError("a window comes before the reference's first rising crossing")
    values = dict(vb=measure.sample(t, raw["v(xlt.vb)"], centres - 0.3e-9),
                  placement=centres - rises[after])
    offsets = tank_offsets(t, tank, centres, amplitude)
    for k, c in enumerate(centres):
        log(f"window {k} at {(c - EXIT) * 1e9:.3f} ns after the exit: amplitude {amplitude[k]:.4f} V, "
            f"vb {values['vb'][k] * 1e3:.2f} mV, {values['placement'][k] * 1e12:.2f} ps after the "
            f"reference, tank crossing {offsets[k] * 1e12:+.2f} ps from the centre")
    # the averaged cycles must see the oscillator settled
    oscillator = first_settled({"amplitude": amplitude},
                               {"amplitude": SETTLED["amplitude"] * amplitude[-1]})
    if centres[oscillator] > entered - AVERAGED_CYCLES * TREF:
        raise measure.MeasureError("the oscillator settles inside the averaged cycles")

    # restart: vb and the window's place against the reference
    cycles = window_cycles(centres)
    settled = first_settled(values, {name: SETTLED[name] for name in values})
    wake = centres[settled] - EXIT

    # the restart must start from standby
    drift, node = state_drift(standby_raw, raw, EXIT)
    log(f"at the exit {node} lies {drift * 1e3:.2f} mV from the end of the standby run")
    if drift > HELD:
        raise measure.MeasureError(f"{node} lies {drift * 1e3:.2f} mV from its standby level at the exit")

    # largest sg13_lv voltage over every state of both runs
    worst = measure.lv_max(standby_raw, devices)
    log(f"standby run: {worst[0]:.4f} V on {worst[1]} ({'-'.join(worst[2])})")
    for state, start, end in states(windows):
        worst = measure.lv_max(within(raw, start, end), devices)
        log(f"{state}: {worst[0]:.4f} V on {worst[1]} ({'-'.join(worst[2])})")
    judged = within(raw, SETTLED_STANDBY, None)
    worst = {cell: max(measure.lv_max(standby_raw, group)[0], measure.lv_max(judged, group)[0])
             for cell, group in blocks.items()}

    printed = {f"active_{name}_mw": f"{power * 1e3:.3f}" for name, power in active.items()}
    printed["active_mw"] = f"{sum(active.values()) * 1e3:.3f}"
    printed.update({f"standby_{name}_uw": f"{power * 1e6:.2f}" for name, power in standby.items()})
    printed["standby_uw"] = f"{sum(standby.values()) * 1e6:.2f}"
    printed["wake_ns"] = f"{wake * 1e9:.3f}"
    printed["wake_cycles"] = f"{cycles[settled]}"
    printed["oscillator_settled_window"] = f"{oscillator}"
    printed["lv_max_v"] = f"{max(worst.values()):.4f}"
    printed.update({f"{cell}_lv_max_v": f"{worst[cell]:.4f}" for cell in sorted(worst)})
    return printed


def main():
    started = time.process_time()
    corner = spice.corner()
    vdd, vcc = spice.param("vdd"), spice.param("vcc")
    windows = WINDOWS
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

    # Standby, then the exit into tracking and the entry into standby again
    # from the standby run's last state. The oscillator starts from the
    # simulator's own imbalance, which is far smaller than device noise, so
    # its start is late and is left out of the wake-up time.
    standby = spice.run(standby_deck("lace-tank power-up into standby", coarse, preset),
                        "standby", folder=folder)
    cpu["standby"] = standby.cpu_seconds
    held = held_state(standby)
    raw = spice.run(restart_deck("lace-tank restart, tracking and standby entry", coarse, preset,
                                 windows, held, sorted(set(saves))), "restart", folder=folder)
    cpu["restart"] = raw.cpu_seconds
    for name, value in figures(standby, raw, windows, vdd, vcc, devices, blocks, log).items():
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
