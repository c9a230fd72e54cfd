import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lacetank import measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["pulsegen", "share", "vco", "coil"]
FINE_UNITS = 63
FINE = 32

# Beta is measured at the lowest, middle and highest coarse codes, each from
# one run with sharing disabled and one run per timing error.
CODES = (0, 64, 127)
ERRORS = (10e-12, -10e-12, 20e-12, -20e-12)

STEP = 1e-12
EVENT = 1.1e-9
STOP = 1.9e-9
CLK_HIGH = 1e-9
CLK_RAMP = 37.5e-12
BEFORE = (0.5e-9, 0.05e-9)
AFTER = 0.25e-9
RESIDUE = (0.1e-9, 0.3e-9)

# Half the differential .ic (V), a DC current in the coil that rings the tank
# up within a cycle.
START_OFFSET = 0.0138

# Preset level and the output resistance of the bias block that sets it.
VB = 0.35
VB_SOURCE = "70k"

DUT = """xpulse clk en win pre rclk pclk vdd 0 pulsegen
xshare tank_p tank_n win pre vb vt res_p res_n tap_p tap_n vdd 0 share
"""
VCO = ("xvco tank_p tank_n " + " ".join(f"c{k}" for k in range(7)) + " "
       + " ".join(f"f{k}" for k in range(FINE_UNITS)) + " fd en_osc ib vcc vdd 0 vco\n")


class BenchError(RuntimeError):
    pass


def netlist_text():
    """Subcircuits of the listed cells, as the deck includes them."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS)


def clock_source(rises, vdd):
    """PWL clock, 30 ps 10-90% edges, high for CLK_HIGH after each rise.

    Times are rounded to whole picoseconds, since a breakpoint a fraction of
    a step off the time grid once stopped trap with too small a timestep.
    """
    points = [(0.0, 0.0)]
    for rise in rises:
        start = round((rise - CLK_RAMP / 2) * 1e12) * 1e-12
        fall = round((rise + CLK_HIGH - CLK_RAMP / 2) * 1e12) * 1e-12
        points += [(start, 0.0), (start + CLK_RAMP, vdd), (fall, vdd), (fall + CLK_RAMP, 0.0)]
    points.append((STOP + 1e-9, 0.0))
    return "pwl(" + " ".join(f"{t * 1e12:.1f}p {v:g}" for t, v in points) + ")"


def loads():
    return """
* comparator inputs and clocks, CML divider and buffer inputs
xlres_p res_p 0 cap_cmim w=2.6u l=2.6u
xlres_n res_n 0 cap_cmim w=2.6u l=2.6u
xltap_p tap_p 0 cap_cmim w=2.6u l=2.6u
xltap_n tap_n 0 cap_cmim w=2.6u l=2.6u
xlrclk rclk 0 cap_cmim w=3.6u l=3.6u
xlpclk pclk 0 cap_cmim w=3.6u l=3.6u
xlbuf_p tank_p 0 cap_cmim w=5.1u l=5.1u
xlbuf_n tank_n 0 cap_cmim w=5.1u l=5.1u
xldiv_p tank_p 0 cap_cmim w=5.1u l=5.1u
xldiv_n tank_n 0 cap_cmim w=5.1u l=5.1u

* estimated wire loads
xwtank_p tank_p 0 cparasitic c=20f
xwtank_n tank_n 0 cparasitic c=20f
xwclk clk 0 cparasitic c=15f
xwwin win 0 cparasitic c=8f
xwpre pre 0 cparasitic c=8f
xwrclk rclk 0 cparasitic c=8f
xwpclk pclk 0 cparasitic c=8f
xwres_p res_p 0 cparasitic c=5f
xwres_n res_n 0 cparasitic c=5f
xwtap_p tap_p 0 cparasitic c=5f
xwtap_n tap_n 0 cparasitic c=5f
xwvb vb 0 cparasitic c=20f
"""


def tank_deck(title, code, enable, rises, saves):
    vcc, vdd = spice.param("vcc"), spice.param("vdd")
    deck = spice.Deck(title, cells=CELLS)
    coarse = "\n".join(f"vc{k} c{k}_drive 0 {{{'vdd' if code >> k & 1 else 0}}}\n"
                       f"rc{k} c{k}_drive c{k} 250" for k in range(7))
    fine = "\n".join(f"vf{k} f{k}_drive 0 {{{'vdd' if k < FINE else 0}}}\n"
                     f"rf{k} f{k}_drive f{k} 1k" for k in range(FINE_UNITS))
    deck.add(f"""
* supplies, bias current and preset level
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
vbias bias_supply 0 {{vcc}}
iib bias_supply ib 100u
vvb vb_source 0 {VB}
rvb vb_source vb {VB_SOURCE}
rvt vb_source vt {VB_SOURCE}

* control bits from logic outputs
ven en_drive 0 {{{'vdd' if enable else 0}}}
ren en_drive en 1k
vosc osc_drive 0 {{vdd}}
rosc osc_drive en_osc 1k
vfd fd 0 0
{coarse}
{fine}

* squared reference from a driver of about 150 ohm
vclk clk_drive 0 {clock_source(rises, vdd)}
rclk clk_drive clk 150

xcoil tank_p tank_n vcc coil
{VCO}{DUT}{loads()}
.ic v(tank_p)={vcc + START_OFFSET:.4f} v(tank_n)={vcc - START_OFFSET:.4f}
.options method=trap
.save v(tank_p) v(tank_n) v(res_p) v(res_n) v(xshare.gate) v(clk) v(pclk) v(pre)
{saves}
.tran {STEP:.3e} {STOP:.4e} 0 {STEP:.3e}
""")
    return deck


def timing_deck(saves):
    """Pulse generator and cell alone, tank held at vcc, one clock period."""
    vdd = spice.param("vdd")
    deck = spice.Deck("lace-tank pulse generator and cell timing", cells=CELLS)
    deck.add(f"""
vvdd vdd 0 {{vdd}}
vtank_p tank_p 0 {{vcc}}
vtank_n tank_n 0 {{vcc}}
vvb vb_source 0 {VB}
rvb vb_source vb {VB_SOURCE}
rvt vb_source vt {VB_SOURCE}
ven en_drive 0 {{vdd}}
ren en_drive en 1k
vclk clk_drive 0 pulse(0 {vdd} 100p {CLK_RAMP:.4e} {CLK_RAMP:.4e} {1e-9 - CLK_RAMP:.4e} 2n)
rclk clk_drive clk 150
{DUT}{loads()}
.options method=trap
.save v(clk) v(win) v(pre) v(rclk) v(pclk) v(xshare.gate) v(xshare.preset)
{saves}
.tran 0.5p 2.3n 0 0.5p
""")
    return deck


def capacitance_deck():
    """Cell load on the tank with its switches off and on, and the coil inductance.

    The switch gate is forced from outside. The on capacitance is read at
    500 MHz, where the switch resistance drops out, and the off capacitance
    at 5 GHz, where the tap resistor does.
    """
    vdd = spice.param("vdd")
    deck = spice.Deck("lace-tank cell and coil capacitance", cells=CELLS)
    deck.add(f"""
vvdd vdd 0 {{vdd}}
vvb vb 0 {VB}
vvt vt 0 {VB}
vzero zero 0 0
voff_p off_p 0 dc {{vcc}} ac 0.5
voff_n off_n 0 dc {{vcc}} ac -0.5
xoff off_p off_n zero zero vb vt off_res_p off_res_n off_tap_p off_tap_n vdd 0 share
vgate_off xoff.gate 0 0
von_p on_p 0 dc {{vcc}} ac 0.5
von_n on_n 0 dc {{vcc}} ac -0.5
xon on_p on_n zero zero vb vt on_res_p on_res_n on_tap_p on_tap_n vdd 0 share
vgate_on xon.gate 0 {vdd}
vcoil_p coil_p 0 dc {{vcc}} ac 0.5
vcoil_n coil_n 0 dc {{vcc}} ac -0.5
vct ct 0 {{vcc}}
xcoil coil_p coil_n ct coil
.ac dec 10 100meg 10g
.save i(voff_p) i(von_p) i(vcoil_p)
""")
    return deck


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


def measure_code(code, delay, vdd, saves, devices, drivers, log):
    """Beta, residue gain, kick and the free-running period at one coarse code."""
    cpu = 0.0
    reference = spice.run(tank_deck(f"lace-tank cell at code {code}, sharing off", code, False,
                                    [EVENT - delay], saves), f"cell_c{code}_off", bench="cell")
    cpu += reference.cpu_seconds
    t = reference["time"]
    difference = reference["v(tank_p)"] - reference["v(tank_n)"]
    crossings = measure.crossings(t, difference, 0.0, "both")
    rises = measure.crossings(t, difference, 0.0, "rising")
    rises = rises[rises > BEFORE[0]]
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    target = crossing_near(rises, EVENT)

    rows, widths, delays = [], [], []
    worst = [(0.0, None, None), (0.0, None, None)]
    for k, error in enumerate(ERRORS):
        # a positive error is a late tank, so the window comes early
        rise = target - error - delay
        raw = None
        for nudge in (0.0, 0.3e-12, 0.7e-12):
            try:
                raw = spice.run(tank_deck(f"lace-tank cell at code {code}, error {error * 1e12:+.0f} ps",
                                          code, True, [rise + nudge], saves), f"cell_c{code}_e{k}", bench="cell")
                break
            except spice.SimulationError as failure:
                if "Timestep too small" not in str(failure) or nudge == 0.7e-12:
                    raise
        cpu += raw.cpu_seconds
        centre, width, edge_delay = window_timing(raw, vdd)
        widths.append(width)
        delays.append(edge_delay)
        late, _ = measure.timing_errors(t, difference, [centre])
        tb = raw["time"]
        event_crossings = measure.crossings(tb, raw["v(tank_p)"] - raw["v(tank_n)"], 0.0, "both")
        before, after = shift(crossings, event_crossings, centre)
        keep = (tb > centre + RESIDUE[0]) & (tb < centre + RESIDUE[1])
        residue = np.mean(raw["v(res_p)"][keep] - raw["v(res_n)"][keep])
        # the correction moves the crossing toward the window centre
        rows.append((late[0] + before, before - after, residue))
        for group, voltage in enumerate((measure.lv_max(raw, devices), measure.lv_max(raw, drivers))):
            if voltage[0] > worst[group][0]:
                worst[group] = voltage

    rows = np.array(rows)
    fit = np.vstack([rows[:, 0], np.ones(len(rows))]).T
    (beta, offset), *_ = np.linalg.lstsq(fit, rows[:, 1], rcond=None)
    gain, residue_offset = np.polyfit(rows[:, 0], rows[:, 2], 1)
    flip = -residue_offset / gain
    kick = beta * flip + offset
    for error, correction, residue in rows:
        log(f"code {code}: error {error * 1e12:+7.2f} ps, correction {correction * 1e12:+6.3f} ps, "
            f"residue {residue * 1e3:+7.1f} mV")
    return dict(beta=beta, offset=-offset, gain=gain, flip=flip, kick=-kick, period=period,
                width=np.mean(widths), delay=np.mean(delays), lv=worst, cpu=cpu)


def complex_vector(raw, name):
    value = raw[name]
    if not np.iscomplexobj(value):
        raise BenchError(f"{name} is not a complex AC vector")
    return value


def main():
    vdd = spice.param("vdd")
    log = lambda text: print(text, file=sys.stderr)  # noqa: E731

    devices = measure.lv_devices(netlist_text() + DUT, ["xshare"])
    drivers = measure.lv_devices(netlist_text() + DUT, ["xpulse"])
    saves = measure.save_lines(devices + drivers)
    cpu = 0.0

    # window placement and clock timing, from a short run without the tank
    timing = spice.run(timing_deck(saves), "cell_timing", bench="cell")
    cpu += timing.cpu_seconds
    t = timing["time"]
    half = vdd / 2
    centre, width, delay = window_timing(timing, vdd)
    clk_rise = measure.crossings(t, timing["v(clk)"], half, "rising")[0]
    clk_fall = measure.crossings(t, timing["v(clk)"], half, "falling")[0]
    pclk = measure.crossings(t, timing["v(pclk)"], half, "rising")
    rclk = measure.crossings(t, timing["v(rclk)"], half, "rising")
    pre = measure.crossings(t, timing["v(pre)"], half, "rising")
    preset_off = measure.crossings(t, timing["v(xshare.preset)"], half, "falling")[0]
    win = measure.crossings(t, timing["v(win)"], half, "rising")[0]
    pre_low = measure.crossings(t, timing["v(pre)"], half, "falling")[0]
    worst = measure.lv_max(timing, devices)
    worst_driver = measure.lv_max(timing, drivers)

    # capacitances
    ac = spice.run(capacitance_deck(), "cell_capacitance", bench="cell")
    cpu += ac.cpu_seconds
    frequency = np.real(ac["frequency"])
    omega = 2 * np.pi * frequency
    at = lambda f: int(np.argmin(np.abs(frequency - f)))  # noqa: E731
    c_off = np.imag(-complex_vector(ac, "i(voff_p)"))[at(5e9)] / omega[at(5e9)] / 0.5
    c_on = np.imag(-complex_vector(ac, "i(von_p)"))[at(5e8)] / omega[at(5e8)] / 0.5
    impedance = 1 / -complex_vector(ac, "i(vcoil_p)")[at(1e8)]
    inductance = np.imag(impedance) / omega[at(1e8)]
    share_c = c_on - c_off
    log(f"cell load {c_off * 1e15:.1f} fF off, {c_on * 1e15:.1f} fF on, "
        f"coil {inductance * 1e9:.3f} nH differential")

    results = {}
    for code in CODES:
        result = measure_code(code, delay, vdd, saves, devices, drivers, log)
        cpu += result["cpu"]
        # single-ended tank capacitance from the oscillation and the coil
        result["cosc"] = 2 / ((2 * np.pi / result["period"]) ** 2 * inductance)
        result["ideal"] = share_c / (share_c + result["cosc"])
        if result["lv"][0][0] > worst[0]:
            worst = result["lv"][0]
        if result["lv"][1][0] > worst_driver[0]:
            worst_driver = result["lv"][1]
        results[code] = result
        log(f"code {code}: {1e-9 / result['period']:.4f} GHz, Cosc {result['cosc'] * 1e12:.3f} pF, "
            f"beta {result['beta']:.4f} against {result['ideal']:.4f}, kick {result['kick'] * 1e12:.3f} ps, "
            f"residue zero at {result['flip'] * 1e12:+.2f} ps")

    betas = [r["beta"] for r in results.values()]
    kicks = [abs(r["kick"]) for r in results.values()]
    worst_kick = max(results.values(), key=lambda r: abs(r["kick"]))
    log(f"worst sg13_lv voltage on {worst[1]} between {worst[2]}, "
        f"in the pulse generator on {worst_driver[1]} between {worst_driver[2]}")
    figures = {
        "window_ps": results[CODES[1]]["width"] * 1e12,
        "window_delay_ps": results[CODES[1]]["delay"] * 1e12,
        "beta_min": min(betas),
        "beta_max": max(betas),
        "beta_margin": min(r["ideal"] - r["beta"] for r in results.values()),
        "residue_mv_per_10ps": min(abs(r["gain"]) for r in results.values()) * 10e-12 * 1e3,
        "kick_ps": max(kicks) * 1e12,
        "residue_zero_ps": max((r["flip"] for r in results.values()), key=abs) * 1e12,
        # the per-event kick taken as a sawtooth, not the spur of a tracked loop
        "kick_spur_dbc": 20 * np.log10(abs(worst_kick["kick"]) / worst_kick["period"]),
        "load_pf": c_off * 1e12,
        "cshare_pf": share_c * 1e12,
        "pclk_after_window_ps": (first_after(pclk, centre, "pclk") - centre) * 1e12,
        "rclk_after_clk_fall_ps": (first_after(rclk, clk_fall, "rclk") - clk_fall) * 1e12,
        "pre_after_clk_fall_ps": (first_after(pre, clk_fall, "pre") - clk_fall) * 1e12,
        "preset_guard_ps": (centre - width / 2 - preset_off) * 1e12,
        "pre_win_gap_ps": (win - pre_low) * 1e12,
        "lv_max_v": worst[0],
        "pulsegen_lv_max_v": worst_driver[0],
        "cpu_s": cpu,
    }
    log(f"timing run: window {width * 1e12:.1f} ps, {(centre - clk_rise) * 1e12:.1f} ps after clk")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, BenchError) as failure:
        print(f"cell bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
