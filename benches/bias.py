import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lacetank import decks, measure, spice  # noqa: E402

CELLS = ["bias", "share"]
OUTPUTS = ("vco", "div", "buf")
SETTLED = 0.02
RAMP = 10e-9
STARTUP_BY = 2e-6
LP_ON = 3e-6
LP_OFF = 4e-6
STOP = 5e-6
WAKE_WITHIN = 1e-3

# Preset events: each opens the preset switches, moves the preset capacitors'
# common mode by OFFSET, and closes them again. OFFSET is twice the largest
# residue common mode seen by the cell bench, or 50 mV if that is larger.
PERIOD = 6.4e-9
OFFSET = 0.05
FIRST_EVENT = 20e-9
EVENT_SPACING = 32e-9
EVENT_SIGNS = (-1, 1)
PRESET_OPEN = 1.8e-9
KICK_AFTER = 0.5e-9
EDGE = 50e-12
CM_STEP = 0.1
CM_STEP_AT = FIRST_EVENT + len(EVENT_SIGNS) * EVENT_SPACING
PRESET_STOP = CM_STEP_AT + EVENT_SPACING
PRESET_STEP = 6e-12

# kick capacitor of 0.25 pF, and its share of a step against the preset
# capacitor, kept a little low so that the residue moves at least OFFSET
KICK_CAP = "w=12.9u l=12.9u"
KICK_RATIO = 1.0 / 13.5

# stand-in tank: differential swing a side, and its common mode at twice the frequency
TANK_HZ = 5e9
TANK_PEAK = 0.4
TANK_CM_PEAK = 0.05

DUT = "x1 en lp vb vt ib_vco ib_div ib_buf vcc vdd 0 bias\n"
SHARE = "xshare tank_p tank_n win pre vb vt res_p res_n tap_p tap_n vdd 0 share\n"


class BenchError(RuntimeError):
    pass


def netlist_text():
    return decks.netlist_text(CELLS)


def loads():
    """Each output into its own diode-connected npn, vb and vt into the charge-sharing cell."""
    lines = []
    for name in OUTPUTS:
        lines.append(f"vsense_{name} ib_{name} load_{name} 0")
        lines.append(f"xload_{name} load_{name} load_{name} 0 0 npn13G2 Nx=1")
        lines.append(f"xwire_{name} ib_{name} 0 cparasitic c=20f")
    lines.append(SHARE.strip())
    lines.append("xwire_vb vb 0 cparasitic c=20f")
    lines.append("xwire_vt vt 0 cparasitic c=20f")
    # residue comparator inputs
    lines.append("xlres_p res_p 0 cap_cmim w=2.6u l=2.6u")
    lines.append("xlres_n res_n 0 cap_cmim w=2.6u l=2.6u")
    return "\n".join(lines)


def still_tank():
    """The tank at rest on its coil's centre tap."""
    return ("vtank tank_mid 0 {vcc}\n"
            "rtank_p tank_mid tank_p 5\n"
            "rtank_n tank_mid tank_n 5\n")


SAVES = (".save i(vvcc) i(vvdd) v(vb) v(vt) v(vcc) "
         + " ".join(f"i(vsense_{name})" for name in OUTPUTS))


def operating_deck(lp, guess=""):
    deck = spice.Deck(f"lace-tank bias operating point, lp {int(lp)}", cells=CELLS)
    deck.add(f"""
{decks.supply("vcc")}
{decks.supply("vdd")}
ven en 0 {{vdd}}
vlp lp 0 {'{vdd}' if lp else 0}
vwin win 0 0
vpre pre 0 {{vdd}}
{still_tank()}
{DUT}
{loads()}
{SAVES}
.save all
{guess}
.op
""")
    return deck


def nodesets(raw, at=None):
    """The state of a run at time at, or of an operating point, as a starting guess.

    The core's zero-current state makes the operating point hard to find with
    the charge-sharing cell beside it. Without a guess ss at -40 C fails, and
    with a guess on the bias cell alone it settles in a state that no
    transient reaches, so every node is handed on.
    """
    names = sorted(name for name in raw if name.startswith("v(") and "#" not in name)
    if not any(name.startswith("v(x1.") for name in names):
        raise BenchError("the run holds no node of the bias cell")
    index = -1
    if at is not None:
        t = np.asarray(raw["time"])
        if not t[0] <= at <= t[-1]:
            raise BenchError(f"no state at {at * 1e9:.1f} ns")
        index = int(np.searchsorted(t, at))
    return "\n".join(f".nodeset {name}={float(np.real(raw[name])[index]):.6g}" for name in names)


def startup_deck(vdd):
    # every node starts at 0 V and both supplies ramp together
    lp_points = (f"0 0 {LP_ON:.4e} 0 {LP_ON + 20e-12:.4e} {vdd} "
                 f"{LP_OFF:.4e} {vdd} {LP_OFF + 20e-12:.4e} 0")
    deck = spice.Deck("lace-tank bias start-up", cells=CELLS)
    deck.add(f"""
vvcc vcc 0 pwl(0 0 {RAMP:.1e} {{vcc}})
vvdd vdd 0 pwl(0 0 {RAMP:.1e} {{vdd}})
{decks.logic_output("en", f"pwl(0 0 {RAMP:.1e} {vdd})")}
{decks.logic_output("lp", f"pwl({lp_points})")}
{decks.logic_output("pre", f"pwl(0 0 {RAMP:.1e} {vdd})")}
vwin win 0 0
vtank tank_mid 0 pwl(0 0 {RAMP:.1e} {{vcc}})
rtank_p tank_mid tank_p 5
rtank_n tank_mid tank_n 5
{DUT}
{loads()}
.save all
.options method=trap
* a 2 ns step lost the start-up at ss to a timestep failure in the npn loads
.tran 1n {STOP:.1e} 0 1n uic
""")
    return deck


def event_times():
    return [FIRST_EVENT + k * EVENT_SPACING for k in range(len(EVENT_SIGNS))]


def preset_points(vdd):
    """pre low for PRESET_OPEN at each event, high otherwise."""
    points = [(0.0, vdd)]
    for start in event_times():
        points += [(start, vdd), (start + EDGE, 0.0),
                   (start + PRESET_OPEN, 0.0), (start + PRESET_OPEN + EDGE, vdd)]
    return " ".join(f"{t:.4e} {v:g}" for t, v in points)


def kick_points():
    """Steps that move the preset capacitors' common mode by OFFSET while they float."""
    step = OFFSET / KICK_RATIO
    level = step
    points = [(0.0, level)]
    for start, sign in zip(event_times(), EVENT_SIGNS):
        edge = start + KICK_AFTER
        points += [(edge, level), (edge + EDGE, level + sign * step)]
        level += sign * step
    return " ".join(f"{t:.4e} {v:g}" for t, v in points)


def tank_source():
    """Differential swing at TANK_HZ on a common mode that ripples at twice it and steps at CM_STEP_AT."""
    cm = f"pwl(0 {{vcc}} {CM_STEP_AT:.4e} {{vcc}} {CM_STEP_AT + EDGE:.4e} {{vcc + {CM_STEP}}})"
    return f"""
vtank_cm tank_cm 0 {cm}
vripple tank_ripple tank_cm sin(0 {TANK_CM_PEAK} {2 * TANK_HZ:.4e} 0 0 -90)
vswing_p tank_p_src tank_ripple sin(0 {TANK_PEAK} {TANK_HZ:.4e})
vswing_n tank_n_src tank_ripple sin(0 {-TANK_PEAK} {TANK_HZ:.4e})
rtank_p tank_p_src tank_p 5
rtank_n tank_n_src tank_n 5
"""


def preset_deck(vdd, guess):
    deck = spice.Deck("lace-tank bias under preset events", cells=CELLS)
    deck.add(f"""
{decks.supply("vcc")}
{decks.supply("vdd")}
ven en 0 {{vdd}}
vlp lp 0 0
vwin win 0 0
{decks.logic_output("pre", f"pwl({preset_points(vdd)})")}
{tank_source()}
* stand-in for the residue common mode left by a sharing event
vkick kick_src 0 pwl({kick_points()})
rkick kick_src kick 50
xkick_p res_p kick cap_cmim {KICK_CAP}
xkick_n res_n kick cap_cmim {KICK_CAP}
{DUT}
{loads()}
{guess}
.save v(vb) v(vt) v(pre) v(res_p) v(res_n)
.options method=trap
.tran {PRESET_STEP:.1e} {PRESET_STOP:.4e} 0 {PRESET_STEP:.1e}
""")
    return deck


def output_currents(raw):
    return {name: float(np.asarray(raw[f"i(vsense_{name})"])[-1]) for name in OUTPUTS}


def supply_power(raw, vdd, vcc):
    return float(-vcc * np.asarray(raw["i(vvcc)"])[-1] - vdd * np.asarray(raw["i(vvdd)"])[-1])


def settled_after(t, values, target, start):
    """First time after start from which values stay within SETTLED of target."""
    return within_after(t, values, target, start, SETTLED * abs(target))


def within_after(t, values, target, start, tolerance):
    """First time after start from which values stay within tolerance of target."""
    keep = t >= start
    t, values = t[keep], values[keep]
    outside = np.flatnonzero(np.abs(values - target) > tolerance)
    if len(outside) == 0:
        return t[0]
    if outside[-1] == len(t) - 1:
        return np.inf
    return t[outside[-1] + 1]


def sample(t, values, at):
    if at < t[0] or at > t[-1]:
        raise BenchError(f"no sample at {at * 1e9:.3f} ns")
    return float(np.interp(at, t, values))


def recovery(t, values, close, final, period, stop):
    """Distance from final one period after close, and the overshoot of the response in %.

    The first extreme after close is taken as the step, and the largest swing
    to the other side of final after it as the overshoot.
    """
    if not close < stop <= t[-1]:
        raise BenchError(f"recovery window {close * 1e9:.3f} to {stop * 1e9:.3f} ns is outside the run")
    keep = (t >= close) & (t <= stop)
    error = values[keep] - final
    if len(error) < 3:
        raise BenchError("too few samples in the recovery window")
    peak = int(np.argmax(np.abs(error)))
    step = error[peak]
    if step == 0:
        raise BenchError("the response never leaves its final value")
    later = -np.sign(step) * error[peak:]
    overshoot = max(0.0, float(np.max(later))) / abs(step) * 100
    return abs(sample(t, values, close + period) - final), abs(step), overshoot


def settled_level(t, values, start, stop):
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 3:
        raise BenchError(f"too few samples from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return float(np.mean(values[keep]))


def preset_figures(raw, vdd):
    """Recovery of vb after each preset, and how far vt strays from vb's level."""
    t = np.asarray(raw["time"])
    vb, vt = np.asarray(raw["v(vb)"]), np.asarray(raw["v(vt)"])
    common = (np.asarray(raw["v(res_p)"]) + np.asarray(raw["v(res_n)"])) / 2
    closes = measure.crossings(t, np.asarray(raw["v(pre)"]), vdd / 2, "rising")
    starts = event_times()
    if len(closes) != len(starts):
        raise BenchError(f"{len(closes)} preset closings for {len(starts)} events")
    for start, close in zip(starts, closes):
        if not start + PRESET_OPEN / 2 < close < start + PRESET_OPEN + 1e-9:
            raise BenchError(f"the preset opened at {start * 1e9:.1f} ns closes at {close * 1e9:.3f} ns")

    figures = dict(recover=0.0, step=0.0, overshoot=0.0, offset=np.inf, track=0.0)
    ends = starts[1:] + [CM_STEP_AT]
    for start, close, end, sign in zip(starts, closes, ends, EVENT_SIGNS):
        # vb's level before the event and after it has settled
        before = settled_level(t, vb, start - 4e-9, start - 1e-9)
        final = settled_level(t, vb, end - 5e-9, end - 1e-9)
        offset = sample(t, common, close - 0.1e-9) - sample(t, vb, close - 0.1e-9)
        if np.sign(offset) != sign:
            raise BenchError(f"preset event at {start * 1e9:.1f} ns moved the residue the wrong way")
        recover, step, overshoot = recovery(t, vb, close, final, PERIOD, end - 1e-9)
        figures["recover"] = max(figures["recover"], recover)
        figures["step"] = max(figures["step"], step)
        figures["overshoot"] = max(figures["overshoot"], overshoot)
        figures["offset"] = min(figures["offset"], abs(offset))
        # vt against vb's level, which drifts slowly between events
        keep = (t >= start - 4e-9) & (t <= end - 1e-9)
        level = np.interp(t[keep], [start - 2.5e-9, end - 3e-9], [before, final])
        figures["track"] = max(figures["track"], float(np.max(np.abs(vt[keep] - level))))

    # vt against a step of the tank's common mode, through the taps
    vt_final = settled_level(t, vt, PRESET_STOP - 5e-9, PRESET_STOP - 1e-9)
    _, vt_step, vt_overshoot = recovery(t, vt, CM_STEP_AT, vt_final, PERIOD, PRESET_STOP - 1e-9)
    figures["vt_overshoot"] = vt_overshoot
    figures["vt_step"] = vt_step
    return figures


def main():
    started = time.process_time()
    vdd, vcc = spice.param("vdd"), spice.param("vcc")
    folder = spice.run_dir("bias")
    cpu = 0.0

    devices = measure.lv_devices(netlist_text() + DUT, ["x1"])

    # the start-up run gives each operating point its starting guess
    ramp = spice.run(startup_deck(vdd), "startup", folder=folder)
    active = spice.run(operating_deck(False, nodesets(ramp, LP_ON - 0.1e-6)), "active", folder=folder)
    low_power = spice.run(operating_deck(True, nodesets(ramp, LP_OFF - 0.1e-6)), "lp", folder=folder)
    events = spice.run(preset_deck(vdd, nodesets(active)), "preset", folder=folder)
    cpu += active.cpu_seconds + low_power.cpu_seconds + ramp.cpu_seconds + events.cpu_seconds

    currents = output_currents(active)
    vb = float(np.asarray(active["v(vb)"])[-1])
    vt = float(np.asarray(active["v(vt)"])[-1])
    spread = (max(currents.values()) - min(currents.values())) / np.mean(list(currents.values()))

    # start-up, lp and wake-up, each against the operating point
    t = np.asarray(ramp["time"])
    tracks = [(np.asarray(ramp[f"i(vsense_{name})"]), currents[name]) for name in OUTPUTS]
    tracks.append((np.asarray(ramp["v(vb)"]), vb))
    tracks.append((np.asarray(ramp["v(vt)"]), vt))
    first = t < LP_ON
    startup = max(settled_after(t[first], values[first], target, 0.0) for values, target in tracks)
    wake = max(settled_after(t, values, target, LP_OFF) for values, target in tracks)
    vb_wake = within_after(t, tracks[3][0], vb, LP_OFF, WAKE_WITHIN)
    vt_wake = within_after(t, tracks[4][0], vt, LP_OFF, WAKE_WITHIN)
    in_lp = (t > LP_ON + 0.5e-6) & (t < LP_OFF)
    leak = max(float(np.max(np.abs(values[in_lp]))) for values, _ in tracks[:3])
    vb_lp = float(np.min(tracks[3][0][in_lp]))
    startup_ok = (startup <= STARTUP_BY and np.isfinite(wake) and np.isfinite(vb_wake)
                  and np.isfinite(vt_wake) and leak < 0.01 * min(currents.values())
                  and vb_lp > (1 - SETTLED) * vb)

    preset = preset_figures(events, vdd)
    if preset["offset"] < OFFSET:
        raise BenchError(f"the preset events moved the residue by {preset['offset'] * 1e3:.1f} mV, "
                         f"short of {OFFSET * 1e3:.0f} mV")
    track = max(abs(vt - vb), preset["track"])

    lv = measure.lv_max(ramp, devices)[0] if devices else 0.0
    print(f"# {len(devices)} sg13_lv devices, lp leaves {leak * 1e9:.2f} nA an output "
          f"and vb at {vb_lp:.4f} V", file=sys.stderr)
    print(f"# residue moved {preset['offset'] * 1e3:.1f} mV, vb stepped {preset['step'] * 1e3:.2f} mV, "
          f"vt stepped {preset['vt_step'] * 1e3:.2f} mV on the tank step", file=sys.stderr)

    for name in OUTPUTS:
        print(f"ib_{name}_ua = {currents[name] * 1e6:.2f}")
    print(f"ib_spread_pct = {spread * 100:.3f}")
    print(f"vb_v = {vb:.4f}")
    print(f"vt_v = {vt:.4f}")
    print(f"vt_track_mv = {track * 1e3:.3f}")
    print(f"vb_recover_mv = {preset['recover'] * 1e3:.3f}")
    print(f"vb_step_mv = {preset['step'] * 1e3:.2f}")
    print(f"vb_overshoot_pct = {preset['overshoot']:.1f}")
    print(f"vt_overshoot_pct = {preset['vt_overshoot']:.1f}")
    print(f"vb_wake_ns = {(vb_wake - LP_OFF) * 1e9:.1f}")
    print(f"vt_wake_ns = {(vt_wake - LP_OFF) * 1e9:.1f}")
    print(f"power_active_mw = {supply_power(active, vdd, vcc) * 1e3:.4f}")
    print(f"power_lp_uw = {supply_power(low_power, vdd, vcc) * 1e6:.2f}")
    print(f"startup_ok = {int(startup_ok)}")
    print(f"startup_ns = {startup * 1e9:.1f}")
    print(f"wake_ns = {(wake - LP_OFF) * 1e9:.1f}")
    print(f"lv_max_v = {lv:.4f}")
    print(f"cpu_s = {cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, BenchError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
