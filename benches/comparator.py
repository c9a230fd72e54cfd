import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lacetank import measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["strongarm"]
TREF = 1 / 156.25e6
VCM = 0.35
EDGE = 30e-12
FIRST_EDGE = 1e-9

# preset capacitors, cap_cmim of 18 um x 18 um, about 0.49 pF at typical
CAP_SIDE = 18e-6
CAP_AREA = 1.5e-3       # F/m2 of cap_cmim at typical
CAP_PERIMETER = 40e-12  # F/m
CAP_SCALE = {"cap_typ": 1.0, "cap_wcs": 1.1, "cap_bcs": 0.9}

# decision run: the input changes sign every cycle, so a comparator that
# remembers its last decision is caught
DECIDE_CYCLES = 5
DECIDE_INPUT = 1e-3
PRESET_OFF = 0.5e-9  # before the clk edge
PRESET_ON = 1.5e-9   # after the clk edge
DECIDE_STEP = 1e-12

# offset run: a slow ramp up and down at the reference rate
RAMP_PERIOD = TREF
RAMP_CYCLES = 20
RAMP_SPAN = 2e-3
RAMP_STEP = 2e-12

DUT = "x1 inp inn clk outp outn vdd 0 strongarm\n"


def netlist_text():
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS)


def clock_points(vdd, period, cycles):
    # the driver inverts, so the source carries the complement of clk
    points = [f"0 {vdd}"]
    for k in range(cycles):
        rise = FIRST_EDGE + k * period
        fall = rise + period / 2
        points += [f"{rise:.5e} {vdd}", f"{rise + EDGE:.5e} 0",
                   f"{fall:.5e} 0", f"{fall + EDGE:.5e} {vdd}"]
    return " ".join(points)


def preset_points(vdd, period, cycles):
    # high on the driver input turns the preset switches off
    points = ["0 0"]
    for k in range(cycles):
        rise = FIRST_EDGE + k * period
        points += [f"{rise - PRESET_OFF:.5e} 0", f"{rise - PRESET_OFF + EDGE:.5e} {vdd}",
                   f"{rise + PRESET_ON:.5e} {vdd}", f"{rise + PRESET_ON + EDGE:.5e} 0"]
    return " ".join(points)


def input_cap():
    scale = CAP_SCALE[spice.CORNERS[spice.corner()]["cap"]]
    return CAP_AREA * scale * CAP_SIDE ** 2 + CAP_PERIMETER * 4 * CAP_SIDE


def comparator_deck(title, vdd, period, cycles, difference, step, saves):
    deck = spice.Deck(title, cells=CELLS)
    deck.add(f"""
vvdd vdd 0 {{vdd}}
vvdrive vdrive 0 {{vdd}}

* clk and preset through kit inverters
vclk clk_src 0 pwl({clock_points(vdd, period, cycles)})
xdclkn clk clk_src 0 0 sg13_lv_nmos w=3u l=0.13u
xdclkp clk clk_src vdrive vdrive sg13_lv_pmos w=6u l=0.13u
vpre pre_src 0 pwl({preset_points(vdd, period, cycles)})
xdpren pre pre_src 0 0 sg13_lv_nmos w=1u l=0.13u
xdprep pre pre_src vdrive vdrive sg13_lv_pmos w=2u l=0.13u

* preset capacitors, charged to the input through the preset switches
vdif dif 0 pwl({difference})
bsp level_p 0 v={VCM}+v(dif)/2
bsn level_n 0 v={VCM}-v(dif)/2
xsp level_p pre inp 0 sg13_lv_nmos w=2u l=0.13u
xsn level_n pre inn 0 sg13_lv_nmos w=2u l=0.13u
xcp inp 0 cap_cmim w={CAP_SIDE:.3e} l={CAP_SIDE:.3e}
xcn inn 0 cap_cmim w={CAP_SIDE:.3e} l={CAP_SIDE:.3e}
{DUT}
* two deserialiser flop inputs and wire on each output
xlpn lp outp 0 0 sg13_lv_nmos w=1u l=0.13u
xlpp lp outp vdrive vdrive sg13_lv_pmos w=2u l=0.13u
xlnn ln outn 0 0 sg13_lv_nmos w=1u l=0.13u
xlnp ln outn vdrive vdrive sg13_lv_pmos w=2u l=0.13u
xwp outp 0 cparasitic c=10f
xwn outn 0 cparasitic c=10f

.options method=trap
.save v(clk) v(inp) v(inn) v(outp) v(outn) v(dif) i(vvdd)
{saves}
.tran {step:.0e} {FIRST_EDGE + cycles * period:.5e} 0 {step:.0e}
""")
    return deck


def toggling_input():
    points = [f"0 {DECIDE_INPUT:.4e}"]
    for k in range(1, DECIDE_CYCLES):
        # change while the preset switches are on
        at = FIRST_EDGE + (k - 1) * TREF + PRESET_ON + 0.5e-9
        points += [f"{at:.5e} {(-1) ** (k - 1) * DECIDE_INPUT:.4e}",
                   f"{at + EDGE:.5e} {(-1) ** k * DECIDE_INPUT:.4e}"]
    return " ".join(points)


def ramp_input():
    top = FIRST_EDGE + RAMP_CYCLES * RAMP_PERIOD
    end = FIRST_EDGE + 2 * RAMP_CYCLES * RAMP_PERIOD
    return f"0 {-RAMP_SPAN:.4e} {top:.5e} {RAMP_SPAN:.4e} {end:.5e} {-RAMP_SPAN:.4e}"


def decisions(t, out, vdd, edges, period):
    """Output level just before the half period after each clk edge."""
    return np.array([np.interp(edge + 0.45 * period, t, out) > vdd / 2 for edge in edges])


def analyse_decide(raw, vdd):
    t = np.asarray(raw["time"])
    clk, outp = np.asarray(raw["v(clk)"]), np.asarray(raw["v(outp)"])
    inp, inn = np.asarray(raw["v(inp)"]), np.asarray(raw["v(inn)"])
    edges = measure.crossings(t, clk, vdd / 2, "rising")
    if len(edges) != DECIDE_CYCLES:
        raise measure.MeasureError(f"{len(edges)} clk edges, {DECIDE_CYCLES} expected")
    flips = measure.crossings(t, outp, vdd / 2, "both")

    delays, wrong, kicks, differential = [], 0, [], []
    for k, edge in enumerate(edges):
        before = np.interp(edge - 20e-12, t, inp) - np.interp(edge - 20e-12, t, inn)
        decided = np.interp(edge + 0.45 * TREF, t, outp) > vdd / 2
        wrong += int(decided != (before > 0))
        # the first decision may find outp already right, later ones must flip it
        later = flips[(flips > edge) & (flips < edge + 0.45 * TREF)]
        if k > 0:
            if not len(later):
                raise measure.MeasureError(f"outp did not change after clk edge {k}")
            delays.append(later[0] - edge)

        # charge moved onto the preset capacitors until the switches close again
        window = (t >= edge - 20e-12) & (t <= edge + PRESET_ON)
        start_p, start_n = np.interp(edge - 20e-12, t, inp), np.interp(edge - 20e-12, t, inn)
        step_p, step_n = inp[window] - start_p, inn[window] - start_n
        kicks.append(max(np.max(np.abs(step_p)), np.max(np.abs(step_n))))
        differential.append(np.max(np.abs(step_p - step_n)))

    # the set-reset latch must hold through the precharge
    for edge in edges:
        if np.any((flips > edge + TREF / 2) & (flips < edge + TREF)):
            raise measure.MeasureError("outp changed while clk was low")

    first, last = edges[1], edges[-1]
    span = (t >= first) & (t <= last)
    supply = -np.trapezoid(np.asarray(raw["i(vvdd)"])[span], t[span]) / (last - first)
    return dict(delay=max(delays), wrong=wrong, kick=max(kicks) * input_cap(),
                kick_differential=max(differential) * input_cap(), power=supply * vdd)


def analyse_offset(raw, vdd):
    t = np.asarray(raw["time"])
    clk, outp = np.asarray(raw["v(clk)"]), np.asarray(raw["v(outp)"])
    inp, inn = np.asarray(raw["v(inp)"]), np.asarray(raw["v(inn)"])
    edges = measure.crossings(t, clk, vdd / 2, "rising")
    if len(edges) != 2 * RAMP_CYCLES:
        raise measure.MeasureError(f"{len(edges)} clk edges, {2 * RAMP_CYCLES} expected")
    sampled = np.interp(edges - 20e-12, t, inp) - np.interp(edges - 20e-12, t, inn)
    high = decisions(t, outp, vdd, edges, RAMP_PERIOD)
    up, down = high[:RAMP_CYCLES], high[RAMP_CYCLES:]
    if up[0] or not up[-1] or not down[0] or down[-1]:
        raise measure.MeasureError("the offset lies outside the ramp")
    if np.count_nonzero(np.diff(up.astype(int))) != 1 or np.count_nonzero(np.diff(down.astype(int))) != 1:
        raise measure.MeasureError("the decision changes more than once on a ramp")
    rise = int(np.argmax(up))
    fall = RAMP_CYCLES + int(np.argmax(~down))
    # flip points midway between the last wrong and the first right decision
    rising = 0.5 * (sampled[rise - 1] + sampled[rise])
    falling = 0.5 * (sampled[fall - 1] + sampled[fall])
    step = abs(sampled[rise] - sampled[rise - 1])
    return dict(offset=0.5 * (rising + falling), hysteresis=rising - falling, step=step)


def main():
    started = time.process_time()
    vdd = spice.param("vdd")
    folder = spice.run_dir("comparator")
    devices = measure.lv_devices(netlist_text() + DUT, ["x1"])
    saves = measure.save_lines(devices)

    raw = spice.run(comparator_deck("lace-tank comparator decision", vdd, TREF, DECIDE_CYCLES,
                         toggling_input(), DECIDE_STEP, saves), "decide", folder=folder)
    cpu = raw.cpu_seconds
    decide = analyse_decide(raw, vdd)
    worst = measure.lv_max(raw, devices)
    if decide["wrong"]:
        raise measure.MeasureError(f"{decide['wrong']} wrong decisions on a {DECIDE_INPUT * 1e3:g} mV input")

    raw = spice.run(comparator_deck("lace-tank comparator offset", vdd, RAMP_PERIOD, 2 * RAMP_CYCLES,
                         ramp_input(), RAMP_STEP, ""), "offset", folder=folder)
    cpu += raw.cpu_seconds
    offset = analyse_offset(raw, vdd)

    print(f"# differential kickback {decide['kick_differential'] * 1e15:.2f} fC, "
          f"ramp step {offset['step'] * 1e3:.3f} mV, lv {worst[0]:.3f} V at {worst[1]} {worst[2]}",
          file=sys.stderr)
    print(f"t_decide_ps = {decide['delay'] * 1e12:.1f}")
    print(f"offset_mv = {offset['offset'] * 1e3:.3f}")
    print(f"hysteresis_mv = {offset['hysteresis'] * 1e3:.3f}")
    print(f"sensitivity_mv = {(abs(offset['hysteresis']) / 2 + offset['step']) * 1e3:.3f}")
    print(f"kickback_fc = {decide['kick'] * 1e15:.2f}")
    print(f"power_uw = {decide['power'] * 1e6:.1f}")
    print(f"lv_max_v = {worst[0]:.3f}")
    print(f"cpu_s = {cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"comparator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
