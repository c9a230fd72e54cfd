import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
from lacetank import measure, spice  # noqa: E402

TREF = loop.TREF
CELLS = loop.CELLS
PRESET = 32.0

# Each run powers the IP up into standby from every node at 0 V, with both
# supplies ramped, since the operating point of the whole IP fails in the
# npn devices of the bias core, which cannot leave their zero-current state.
# It leaves standby once the bias has settled. The steps are as long as 1 ns
# until the exit, and the reference's samples hold them short after it.
RAMP = 10e-9
POWER_UP_STEP = 1e-9
EXIT = 2e-6
REFERENCE_DELAY = 0.3e-9
STANDBY_CYCLES = 2

STEP = 8e-12
WAKE_CYCLES = 6
AVERAGED_CYCLES = 2
RESTART_CYCLES = 16
RESTART_STEP = 20e-12
RESTART_CELLS = ["bias", "refsq", "pulsegen", "share", "strongarm", "polarity", "deser"]

# the top level's estimated wire loads on the nets of the restart deck
WIRES = """xw_clk clk 0 cparasitic c=15f
xw_win win 0 cparasitic c=8f
xw_pre pre 0 cparasitic c=8f
xw_rclk rclk 0 cparasitic c=8f
xw_pclk pclk 0 cparasitic c=8f
xw_res_p res_p 0 cparasitic c=5f
xw_res_n res_n 0 cparasitic c=5f
xw_tap_p tap_p 0 cparasitic c=5f
xw_tap_n tap_n 0 cparasitic c=5f
xw_res res 0 cparasitic c=10f
xw_pol pol 0 cparasitic c=10f
xw_half half 0 cparasitic c=10f
xw_res0 res0 0 cparasitic c=5f
xw_res1 res1 0 cparasitic c=5f
xw_pol0 pol0 0 cparasitic c=5f
xw_pol1 pol1 0 cparasitic c=5f
xw_vb vb 0 cparasitic c=20f
xw_ib_vco ib_vco 0 cparasitic c=20f
xw_ib_div ib_div 0 cparasitic c=20f
xw_ib_buf ib_buf 0 cparasitic c=20f
"""

# A window counts as settled when vb, the tank's amplitude and the window's
# place against the reference are as close to the last window's as these.
SETTLED = {"vb": 1e-3, "amplitude": 0.02, "placement": 1e-12}

ENABLES = ("en_bias", "lp", "en_ref", "en_osc", "en_share", "en_div", "en_buf", "en_comp")
STANDBY = dict(en_bias=1, lp=1, en_ref=0, en_osc=0, en_share=0, en_div=0, en_buf=0, en_comp=0)
ACTIVE = dict(en_bias=1, lp=0, en_ref=1, en_osc=1, en_share=1, en_div=1, en_buf=1, en_comp=1)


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

def drive(name, value, vdd):
    """A logic output through a kit resistor of about 2 kohm, static or a
    list of (time, level) steps with 30 ps edges."""
    if np.isscalar(value):
        source = f"{value * vdd:.3f}"
    else:
        points = [f"0 {value[0][1] * vdd:.3f}"]
        for (_, before), (at, after) in zip(value, value[1:]):
            points.append(f"{at:.4e} {before * vdd:.3f} {at + 30e-12:.4e} {after * vdd:.3f}")
        source = f"pwl({' '.join(points)})"
    return (f"v{name}_src {name}_src 0 {source}\n"
            f"xr{name}_out {name}_src {name} 0 rppd w=0.5u l=3.9u\n")


def ip_deck(title, enables, coarse, stop, saves, step=STEP):
    """The whole IP with the tracking logic, from power-up through standby
    into the given state."""
    vdd = spice.param("vdd")
    deck = spice.Deck(title, cells=CELLS, parents=["lacetank"])
    coarse_ports = " ".join(f"c{k}" for k in range(7))
    fine_ports = " ".join(f"f{k}" for k in range(63))
    deck.add(f"""
vvcc vcc 0 pwl(0 0 {RAMP:.1e} {{vcc}})
vvdd vdd 0 pwl(0 0 {RAMP:.1e} {{vdd}})
xlt ref_in clk_p clk_n half res0 res1 pol0 pol1 div {coarse_ports}
+ {fine_ports} fd
+ en_bias lp en_ref en_osc en_share en_div en_buf en_comp vcc vdd 0 lacetank
cload_p clk_p 0 150f
cload_n clk_n 0 150f
cdiv div 0 10f
""")
    deck.add(reference(step, stop))
    deck.add(levels(enables, vdd))
    deck.add("".join(drive(f"c{k}", [(0.0, 0), (RAMP - 30e-12, (coarse >> k) & 1)], vdd)
                     for k in range(7)))
    deck.add(loop.tracking_lines(PRESET, vdd, True))
    deck.add(".options method=trap")
    deck.add(f".save i(vvdd) i(vvcc) {' '.join(saves)}")
    kept = EXIT - (STANDBY_CYCLES + 0.5) * TREF
    deck.add(f".tran {step:.1e} {stop:.4e} {kept:.4e} {POWER_UP_STEP:.1e} uic")
    return deck


def restart_deck(stop):
    """The reference path, the cell, the comparators and the bias cell from
    power-up through standby to the exit, with the tank at rest on vcc."""
    vdd = spice.param("vdd")
    deck = spice.Deck("lace-tank restart of the reference path and vb", cells=RESTART_CELLS)
    deck.add(f"""
vvcc vcc 0 pwl(0 0 {RAMP:.1e} {{vcc}})
vvdd vdd 0 pwl(0 0 {RAMP:.1e} {{vdd}})
vtank_p tank_p 0 pwl(0 0 {RAMP:.1e} {{vcc}})
vtank_n tank_n 0 pwl(0 0 {RAMP:.1e} {{vcc}})
xbias en_bias lp vb vt ib_vco ib_div ib_buf vcc vdd 0 bias
xrefsq ref_in en_ref clk vdd 0 refsq
xpulse clk en_share win pre rclk pclk vdd 0 pulsegen
xshare tank_p tank_n win pre vb vt res_p res_n tap_p tap_n vdd 0 share
xresidue res_p res_n rclk en_comp res resb vdd 0 strongarm
xpolarity tap_p tap_n pclk en_comp pol polb vdd 0 polarity
xdeser clk res pol half res0 res1 pol0 pol1 vdd 0 deser
rib_vco ib_vco 0 8k
rib_div ib_div 0 8k
rib_buf ib_buf 0 8k
""")
    deck.add(reference(RESTART_STEP, stop))
    deck.add(levels({name: ACTIVE[name] for name in ("en_bias", "lp", "en_ref", "en_share", "en_comp")}, vdd))
    deck.add(WIRES)
    deck.add(".options method=trap")
    deck.add(".save v(vb) v(xshare.gate) v(clk)")
    deck.add(f".tran {RESTART_STEP:.1e} {stop:.4e} {EXIT - 1e-9:.4e} {POWER_UP_STEP:.1e} uic")
    return deck


def reference_rises(start, stop):
    """Rising zero crossings of the reference between start and stop."""
    origin = EXIT + REFERENCE_DELAY
    first = int(np.ceil((start - origin) / TREF))
    last = int(np.floor((stop - origin) / TREF))
    return origin + TREF * np.arange(max(first, 0), last + 1)


def reference(step, stop):
    """Sine from 50 ohm, held at zero until the exit's delay and then sampled
    at the step. Its corners hold the simulator's steps short after the exit,
    where error control alone lets the oscillator's start fail."""
    peak = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (loop.AMPLITUDE_DBM / 10))
    start = EXIT + REFERENCE_DELAY
    times = start + np.arange(0, stop - start + step, step)
    values = peak * np.sin(2 * np.pi * (times - start) / TREF)
    points = " ".join(f"{t:.6e} {v:.4f}" for t, v in zip(times, values))
    return f"vref ref_src 0 pwl(0 0 {points})\nrref ref_src ref_in 50\n"


def levels(enables, vdd):
    """Enable drives: off during the supply ramp, standby after it, and the
    given state after the exit."""
    lines = []
    for name in enables:
        steps = [(0.0, 0), (RAMP - 30e-12, STANDBY[name]), (EXIT, enables[name])]
        lines.append(drive(name, [step for k, step in enumerate(steps)
                                  if k == 0 or step[1] != steps[k - 1][1]], vdd))
    return "".join(lines)


def window_cycles(centres):
    """Reference cycle of each window, counted from the first rising crossing."""
    cycles = np.floor((np.asarray(centres) - EXIT - REFERENCE_DELAY) / TREF).astype(int)
    if np.any(np.diff(cycles) != 1):
        raise measure.MeasureError("the windows are not one a reference cycle")
    return cycles


def main():
    started = time.process_time()
    corner = spice.corner()
    vdd, vcc = spice.param("vdd"), spice.param("vcc")
    folder = spice.run_dir("power")
    loop.build_logic(folder)
    coarse = loop.COARSE_START[corner]
    log = lambda text: print(f"# {text}", file=sys.stderr, flush=True)  # noqa: E731
    cpu = {}

    # Standby, then the exit into tracking. The oscillator starts from the
    # simulator's own imbalance, which is far smaller than device noise, so
    # its start is late and is left out of the wake-up time.
    stop = EXIT + REFERENCE_DELAY + WAKE_CYCLES * TREF
    window = "v(xlt.xshare.gate)"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for step in (STEP, STEP / 2):
        try:
            raw = spice.run(ip_deck("lace-tank standby and tracking", ACTIVE, coarse, stop,
                                    ["v(xlt.tank_p)", "v(xlt.tank_n)", "v(xlt.vb)", window], step),
                            "tracking", folder=folder)
            break
        except spice.SimulationError as failure:
            # the oscillator's start at ff once stopped the 8 ps run
            if "Timestep too small" not in str(failure) or step < STEP:
                raise
            log(f"tracking run failed at a {step * 1e12:.0f} ps step, run again at half of it")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    # a stopped attempt counts too
    cpu["tracking"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    t = raw["time"]
    supplies = (("vdd", vdd), ("vcc", vcc))
    standby = {name: supply_power(t, raw[f"i(v{name})"], volts, EXIT - STANDBY_CYCLES * TREF, EXIT)
               for name, volts in supplies}
    active = {name: supply_power(t, raw[f"i(v{name})"], volts, t[-1] - AVERAGED_CYCLES * TREF, t[-1])
              for name, volts in supplies}
    centres, _ = measure.pulses(t, raw[window], vdd / 2)
    centres = centres[(centres > EXIT) & (centres < t[-1] - 0.05e-9)]
    tank = raw["v(xlt.tank_p)"] - raw["v(xlt.tank_n)"]
    amplitude = amplitude_before(t, tank, centres)
    for k, c in enumerate(centres):
        log(f"tracking window {k} at {(c - EXIT) * 1e9:.3f} ns after the exit: amplitude "
            f"{amplitude[k]:.4f} V, vb {float(measure.sample(t, raw['v(xlt.vb)'], [c - 0.3e-9])[0]) * 1e3:.2f} mV")
    # the averaged cycles must see the oscillator settled
    oscillator = first_settled({"amplitude": amplitude},
                               {"amplitude": SETTLED["amplitude"] * amplitude[-1]})
    if centres[oscillator] > t[-1] - AVERAGED_CYCLES * TREF:
        raise measure.MeasureError("the oscillator settles inside the averaged cycles")

    # vb and the window's place against the reference over more cycles
    stop = EXIT + REFERENCE_DELAY + RESTART_CYCLES * TREF
    raw = spice.run(restart_deck(stop), "restart", folder=folder)
    cpu["restart"] = raw.cpu_seconds
    t = raw["time"]
    centres, _ = measure.pulses(t, raw["v(xshare.gate)"], vdd / 2)
    centres = centres[(centres > EXIT) & (centres < t[-1] - 0.05e-9)]
    rises = reference_rises(EXIT, t[-1])
    after = np.searchsorted(rises, centres) - 1
    if np.any(after < 0):
        raise measure.MeasureError("a window comes before the reference's first rising crossing")
    values = dict(vb=measure.sample(t, raw["v(vb)"], centres - 0.3e-9), placement=centres - rises[after])
    for k, c in enumerate(centres):
        log(f"restart window {k} at {(c - EXIT) * 1e9:.3f} ns after the exit: vb {values['vb'][k] * 1e3:.2f} mV, "
            f"{values['placement'][k] * 1e12:.2f} ps after the reference")
    cycles = window_cycles(centres)
    settled = first_settled(values, {name: SETTLED[name] for name in values})
    wake = centres[settled] - EXIT

    for name, power in active.items():
        print(f"active_{name}_mw = {power * 1e3:.3f}")
    print(f"active_mw = {sum(active.values()) * 1e3:.3f}")
    for name, power in standby.items():
        print(f"standby_{name}_uw = {power * 1e6:.2f}")
    print(f"standby_uw = {sum(standby.values()) * 1e6:.2f}")
    print(f"wake_ns = {wake * 1e9:.3f}")
    print(f"wake_cycles = {cycles[settled]}")
    print(f"oscillator_settled_window = {oscillator}")
    for name, seconds in cpu.items():
        log(f"{name}: {seconds:.1f} CPU s")
    print(f"cpu_s = {sum(cpu.values()) + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as failure:
        print(f"power bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
