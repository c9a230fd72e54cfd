import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lacetank import decks, measure, spice  # noqa: E402

CELLS = ["refsq"]
FREF = 156.25e6
TREF = 1 / FREF
STEP = 2e-12
EN_ON = 5e-9
EN_OFF = 60e-9
STOP = 75e-9
MEASURE_FROM = 30e-9
DUTY_LIMITS = (45.0, 55.0)
SETTLED_EDGE = 2e-12
EN_EDGE = 20e-12

# reference power at the pad, dBm, into the matched 50 ohm termination
LEVELS = {"low": -6.0, "high": 6.0}

DUT = "x1 ref_in en clk vdd 0 refsq\n"


def netlist_text():
    return decks.netlist_text(CELLS)


def source_amplitude(dbm):
    """Open-circuit peak voltage of a 50 ohm source that gives dbm into 50 ohm."""
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def squarer_deck(dbm, vdd, saves):
    enable = decks.pwl(decks.steps(0, [(EN_ON, vdd), (EN_OFF, 0)], EN_EDGE))
    deck = spice.Deck(f"lace-tank reference squarer at {dbm:+g} dBm", cells=CELLS)
    deck.add(f"""
{decks.supply("vdd")}
{decks.supply("vload", "vdd")}

* reference from a 50 ohm source
vref source 0 sin(0 {source_amplitude(dbm):.5f} {FREF:.6e} 0 0 0)
rsource source ref_in 50

* enable from a logic output through 2.2 kohm of rppd
{decks.logic_output("en", enable)}
{DUT}
* pulse generator and deserialiser inputs, about 30 fF, and 20 fF of wire
xwclk clk 0 cparasitic c=20f
xlp load_out clk vload vload sg13_lv_pmos w=10u l=0.13u ng=2
xln load_out clk 0 0 sg13_lv_nmos w=5u l=0.13u
xwload load_out 0 cparasitic c=5f

.options method=trap
.save v(source) v(clk) v(en) i(vvdd)
{saves}
.tran {STEP:.0e} {STOP:.4e} 0 {STEP:.0e}
""")
    return deck


def small_signal_deck(analysis):
    """The first stage at its self-biased point, driven from the 50 ohm source."""
    deck = spice.Deck("lace-tank reference squarer, small signal", cells=CELLS)
    deck.add(f"""
{decks.supply("vdd")}
{decks.supply("vload", "vdd")}
ven en 0 {{vdd}}
vref source 0 dc 0 ac 1
rsource source ref_in 50
{DUT}
xwclk clk 0 cparasitic c=20f
xlp load_out clk vload vload sg13_lv_pmos w=10u l=0.13u ng=2
xln load_out clk 0 0 sg13_lv_nmos w=5u l=0.13u
xwload load_out 0 cparasitic c=5f
{analysis}
""")
    return deck


def jitter_estimate(folder, dbm):
    """Added jitter an edge from the first stage's noise and its slope at the crossing.

    ngspice's transient is noiseless, so this is an estimate: the noise at the
    first stage output, integrated over its whole band from .noise at the
    self-biased point, over the small-signal slope that the reference gives
    there. Later stages see a slope many times steeper and add little.
    """
    gain = spice.run(small_signal_deck(f".ac lin 1 {FREF:.6e} {FREF:.6e}"), "gain", folder=folder)
    noise = spice.run(small_signal_deck(".noise v(x1.s1) vref dec 50 1meg 100g"), "noise",
                      folder=folder)
    slope = abs(np.asarray(gain["v(x1.s1)"])[0]) * 2 * np.pi * FREF * source_amplitude(dbm)
    sigma = float(np.asarray(noise["v(onoise_total)"])[0]) / slope
    return sigma, gain.cpu_seconds + noise.cpu_seconds


def edge_delays(source, edges, period):
    """Delay of each edge from the source's nearest rising zero crossing,
    between -period/2 and period/2.

    The first stage's coupling leads the reference by up to a few hundred
    picoseconds, so at ff an edge can come just before its crossing.
    """
    source = np.asarray(source, dtype=float)
    edges = np.atleast_1d(np.asarray(edges, dtype=float))
    if source.ndim != 1 or len(source) < 2 or edges.ndim != 1 or len(edges) == 0:
        raise measure.MeasureError("two or more source crossings and one or more edges are needed")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(edges))):
        raise measure.MeasureError("the crossings hold NaN or infinite values")
    spacing = np.diff(source)
    if np.any(np.abs(spacing - period) > 0.01 * period):
        raise measure.MeasureError("the source crossings are not one period apart")
    nearest = np.clip(np.searchsorted(source, edges), 1, len(source) - 1)
    nearest = np.where(edges - source[nearest - 1] < source[nearest] - edges, nearest - 1, nearest)
    delays = edges - source[nearest]
    if np.any(np.abs(delays) > period / 2):
        raise measure.MeasureError("an edge lies more than half a period outside the source's crossings")
    return delays


def edge_times(t, v, low, high, direction):
    """20 to 80% (or 80 to 20%) time of each complete edge."""
    start_level, end_level = (low, high) if direction == "rising" else (high, low)
    starts = measure.crossings(t, v, start_level, direction)
    ends = measure.crossings(t, v, end_level, direction)
    times = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            times.append(later[0] - start)
    if not times:
        raise measure.MeasureError(f"no complete {direction} edge on clk")
    return np.array(times)


def returning_edges(t, clk, source, settled_delay, start, vdd):
    """Error of the first rising edge from start on, and when the errors stay within 2 ps.

    Both are against the settled delay from the source's rising zero crossing,
    and the time is from en rising.
    """
    if not np.isfinite(start):
        return np.inf, np.inf
    back = measure.crossings(t, clk, vdd / 2, "rising")
    back = back[(back > start - 1e-12) & (back < EN_OFF)]
    if len(back) == 0:
        raise measure.MeasureError("no clk edge after en rises")
    error = edge_delays(source, back, TREF) - settled_delay
    late = np.flatnonzero(np.abs(error) > SETTLED_EDGE)
    if len(late) == 0:
        settle = back[0] - EN_ON
    elif late[-1] + 1 < len(back):
        settle = back[late[-1] + 1] - EN_ON
    else:
        settle = np.inf
    return float(error[0]), settle


def analyse(raw, vdd):
    t = np.asarray(raw["time"])
    clk = np.asarray(raw["v(clk)"])
    window = (t >= MEASURE_FROM) & (t <= EN_OFF)
    tw, vw = t[window], clk[window]

    rises = measure.crossings(tw, vw, vdd / 2, "rising")
    falls = measure.crossings(tw, vw, vdd / 2, "falling")
    if len(rises) < 3:
        raise measure.MeasureError("fewer than three clk cycles in the measurement window")
    widths = np.array([falls[falls > r][0] - r for r in rises[:-1] if np.any(falls > r)])
    periods = np.diff(rises)[:len(widths)]
    duty = 100 * widths / periods

    edges = np.concatenate([edge_times(tw, vw, 0.2 * vdd, 0.8 * vdd, "rising"),
                            edge_times(tw, vw, 0.2 * vdd, 0.8 * vdd, "falling")])

    # delay from the source's rising zero crossing to clk rising at half vdd
    source = measure.crossings(t, np.asarray(raw["v(source)"]), 0.0, "rising")
    delay = edge_delays(source, rises, TREF)

    cycles = (t >= rises[0]) & (t <= rises[-1])
    supply = -np.trapezoid(np.asarray(raw["i(vvdd)"])[cycles], t[cycles]) / (rises[-1] - rises[0])

    # clk must return with whole pulses after en rises
    centres, pulse_widths = measure.pulses(t, clk, vdd / 2)
    after = (centres > EN_ON) & (centres < EN_OFF - TREF)
    duty_after = 100 * pulse_widths[after] / TREF
    good = (duty_after >= DUTY_LIMITS[0]) & (duty_after <= DUTY_LIMITS[1])
    bad = np.flatnonzero(~good)
    first = bad[-1] + 1 if len(bad) else 0
    restart = (centres[after][first] - pulse_widths[after][first] / 2 - EN_ON
               if first < len(good) else np.inf)

    step, settle = returning_edges(t, clk, source, delay.mean(), EN_ON + restart, vdd)

    # low before en, and low once a pulse under way when en falls has ended
    held = float(np.max(clk[t < EN_ON])) < 0.1 * vdd
    stopped = float(np.max(clk[t > EN_OFF + TREF / 2 + 1e-9])) < 0.1 * vdd
    off = t > EN_OFF + TREF
    off_supply = -np.trapezoid(np.asarray(raw["i(vvdd)"])[off], t[off]) / (t[off][-1] - t[off][0])

    return dict(duty_min=float(duty.min()), duty_max=float(duty.max()),
                duty=measure.farthest(duty, 50.0), edge=float(edges.max()),
                delay=float(delay.mean()), power=supply * vdd, restart=restart, step=step, settle=settle,
                off_power=off_supply * vdd, stop_ok=stopped and held)


def main():
    started = time.process_time()
    vdd = spice.param("vdd")
    folder = spice.run_dir("refsq")
    devices = measure.lv_devices(netlist_text() + DUT, ["x1"])
    saves = measure.save_lines(devices)
    cpu = 0.0

    results = {}
    lv_worst = (0.0, None, None)
    for name, dbm in LEVELS.items():
        raw = spice.run(squarer_deck(dbm, vdd, saves), name, folder=folder)
        cpu += raw.cpu_seconds
        results[name] = analyse(raw, vdd)
        worst = measure.lv_max(raw, devices)
        lv_worst = max(lv_worst, worst, key=lambda item: item[0])
        r = results[name]
        print(f"# {dbm:+g} dBm: duty {r['duty_min']:.2f} to {r['duty_max']:.2f} %, "
              f"edge {r['edge'] * 1e12:.1f} ps, lv {worst[0]:.4f} V at {worst[1]} {worst[2]}, "
              f"{raw.cpu_seconds:.1f} s", file=sys.stderr)

    jitter, seconds = jitter_estimate(folder, LEVELS["low"])
    cpu += seconds

    low, high = results["low"], results["high"]
    duty_in_limits = all(DUTY_LIMITS[0] <= r[key] <= DUTY_LIMITS[1]
                         for r in results.values() for key in ("duty_min", "duty_max"))
    print(f"duty_low_pct = {low['duty']:.2f}")
    print(f"duty_high_pct = {high['duty']:.2f}")
    print(f"duty_ok = {int(duty_in_limits)}")
    print(f"edge_ps = {max(low['edge'], high['edge']) * 1e12:.1f}")
    print(f"delay_ps = {low['delay'] * 1e12:.1f}")
    print(f"delay_high_ps = {high['delay'] * 1e12:.1f}")
    print(f"power_mw = {max(low['power'], high['power']) * 1e3:.3f}")
    print(f"restart_ns = {max(low['restart'], high['restart']) * 1e9:.2f}")
    print(f"restart_step_ps = {max(abs(low['step']), abs(high['step'])) * 1e12:.1f}")
    print(f"restart_settle_ns = {max(low['settle'], high['settle']) * 1e9:.1f}")
    print(f"stop_ok = {int(low['stop_ok'] and high['stop_ok'])}")
    print(f"power_off_uw = {max(low['off_power'], high['off_power']) * 1e6:.1f}")
    print(f"jitter_low_fs = {jitter * 1e15:.0f}")
    print(f"lv_max_v = {lv_worst[0]:.4f}")
    print(f"cpu_s = {cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"refsq bench failed: {error}", file=sys.stderr)
        sys.exit(1)
