import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lacetank import measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["pulsegen", "share", "strongarm", "polarity", "bias", "vco", "coil"]
FINE_UNITS = 63
FINE = 32

# Beta is measured at the lowest, middle and highest coarse codes, each from
# one run with sharing disabled and one run per timing error.
CODES = (0, 64, 127)
ERRORS = (10e-12, -10e-12, 20e-12, -20e-12)

STEP = 1e-12
TREF = 1 / 156.25e6
EVENT = 1.1e-9
STOP = 1.9e-9
CLK_HIGH = 1e-9
CLK_RAMP = 37.5e-12
LEVEL_STEP = 10e-3
BEFORE = (0.5e-9, 0.05e-9)
AFTER = 0.25e-9
RESIDUE = (0.1e-9, 0.3e-9)
TIMING_START = 0.25e-9
TIMING_AFTER = 0.6e-9

# Half the differential .ic (V), a DC current in the coil that rings the tank
# up within a cycle.
START_OFFSET = 0.0138

# At ff the operating point sometimes fails from a NaN in the bias cell's
# npn devices in the first Newton steps, with either solver, depending on
# nothing but the order of the netlist. A deck whose operating point fails is
# run once more with the other solver.
SOLVERS = ("", "klu")
OP_FAILED = "operating point could not be simulated"

# Differential step on the held tank ahead of the timing run's windows. It
# leaves 0.2 to 1 mV on the preset capacitors, so the residue comparator's
# decision is never timed on more than 1 mV.
RESIDUE_STEP = 2.2e-3
RESIDUE_INPUT = (0.2e-3, 1.05e-3)

# The preset switches must be fully off before the sharing switches start
# to conduct, both judged at 10% of vdd.
OFF_LEVEL = 0.1

# Effective sampling instant of the polarity comparator after the 50% rising
# edge of pclk: the tap zero crossing at which its decision flips, with a
# 5 GHz sine on the taps, from the comparator bench's bisection transients
# on the schematic at each corner (polarity_instant_ps of the comparator
# bench, with pclk through a copy of the pulse generator's own path, on the
# cells of commit "Polarity comparator: smaller latch resets and a slower
# pclk fall against overstress at ff"). It must be measured again whenever
# the comparator or the pclk path changes.
POLARITY_INSTANT = {"tt": 34.7e-12, "ss": 47.5e-12, "ff": 24.5e-12}

# Fine-unit gain, one run a code with sharing off, the fine code at 0 and
# then at 63 units. Trap slows both codes alike at 50 steps a cycle, so their
# ratio holds.
GAIN_STEP = 4e-12
GAIN_SWITCH = 2.3e-9
GAIN_WINDOWS = ((0.8e-9, 2.3e-9), (3.7e-9, 5.1e-9))

# Tracked loop behind the spur: the logic's run length, its latency from a
# decision to the applied code, and the record, a whole number of periods of
# every dither pattern.
RUN_LENGTH = 4
LATENCY = 4
SPUR_SETTLE = 512
SPUR_CYCLES = 2048
SPUR_POSITIONS = 32
SUBHARMONICS = 32

DUT = """xbias en_bias lp vb vt ib_vco ib_div ib_buf vcc vdd 0 bias
xpulse clk en win pre rclk pclk vdd 0 pulsegen
xshare tank_p tank_n win pre vb vt res_p res_n tap_p tap_n vdd 0 share
xresidue res_p res_n rclk en_comp res resb vdd 0 strongarm
xpolarity tap_p tap_n pclk en_comp pol polb vdd 0 polarity
"""
VCO = ("xvco tank_p tank_n " + " ".join(f"c{k}" for k in range(7)) + " "
       + " ".join(f"f{k}" for k in range(FINE_UNITS)) + " fd en_osc ib_vco vcc vdd 0 vco\n")


class BenchError(RuntimeError):
    pass


def netlist_text():
    """Subcircuits of the listed cells, as the deck includes them."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS)


def clock_source(rises, vdd, high=CLK_HIGH, stop=STOP):
    """PWL clock, 30 ps 10-90% edges, high for a given time after each rise.

    Times are rounded to whole picoseconds, since a breakpoint a fraction of
    a step off the time grid once stopped trap with too small a timestep.
    """
    points = [(0.0, 0.0)]
    for rise in rises:
        start = round((rise - CLK_RAMP / 2) * 1e12) * 1e-12
        fall = round((rise + high - CLK_RAMP / 2) * 1e12) * 1e-12
        points += [(start, 0.0), (start + CLK_RAMP, vdd)]
        if fall < stop:
            points += [(fall, vdd), (fall + CLK_RAMP, 0.0)]
    points.append((stop + 1e-9, points[-1][1]))
    return "pwl(" + " ".join(f"{t * 1e12:.1f}p {v:g}" for t, v in points) + ")"


def bias_and_loads():
    return """
* bias cell, with the receivers of ib_div and ib_buf as resistors
ven_bias en_bias_drive 0 {vdd}
ren_bias en_bias_drive en_bias 1k
ven_comp en_comp_drive 0 {vdd}
ren_comp en_comp_drive en_comp 1k
vlp lp_drive 0 0
rlp lp_drive lp 1k
rib_div ib_div 0 8k
rib_buf ib_buf 0 8k

* deserialiser inputs on the comparator outputs
xlres_r res res_f 0 rppd w=0.5u l=24u
xlres_n res_in res_f 0 0 sg13_lv_nmos w=1u l=0.13u
xlres_p res_in res_f vdd vdd sg13_lv_pmos w=2u l=0.13u
xlpol_r pol pol_f 0 rppd w=0.5u l=24u
xlpol_n pol_in pol_f 0 0 sg13_lv_nmos w=1u l=0.13u
xlpol_p pol_in pol_f vdd vdd sg13_lv_pmos w=2u l=0.13u

* CML divider and buffer inputs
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
xwres res 0 cparasitic c=10f
xwpol pol 0 cparasitic c=10f
xwvb vb 0 cparasitic c=20f
xwvt vt 0 cparasitic c=20f
xwib_vco ib_vco 0 cparasitic c=20f
xwib_div ib_div 0 cparasitic c=20f
xwib_buf ib_buf 0 cparasitic c=20f
"""


def tank_deck(title, code, enable, rises, saves, solver="", fine_switch=None, step=STEP, stop=STOP):
    vcc, vdd = spice.param("vcc"), spice.param("vdd")
    deck = spice.Deck(title, cells=CELLS)
    coarse = "\n".join(f"vc{k} c{k}_drive 0 {{{'vdd' if code >> k & 1 else 0}}}\n"
                       f"rc{k} c{k}_drive c{k} 250" for k in range(7))
    if fine_switch is None:
        levels = [f"{{{'vdd' if k < FINE else 0}}}" for k in range(FINE_UNITS)]
    else:
        levels = [f"pwl(0 0 {fine_switch:.4e} 0 {fine_switch + 30e-12:.4e} {vdd})"] * FINE_UNITS
    fine = "\n".join(f"vf{k} f{k}_drive 0 {level}\n"
                     f"rf{k} f{k}_drive f{k} 1k" for k, level in enumerate(levels))
    deck.add(f"""
* supplies
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}

* control bits from logic outputs
ven en_drive 0 {{{'vdd' if enable else 0}}}
ren en_drive en 1k
vosc osc_drive 0 {{vdd}}
rosc osc_drive en_osc 1k
vfd fd 0 0
{coarse}
{fine}

* squared reference from a driver of about 150 ohm
vclk clk_drive 0 {clock_source(rises, vdd, stop=stop)}
rclk clk_drive clk 150

xcoil tank_p tank_n vcc coil
{VCO}{DUT}{bias_and_loads()}
.ic v(tank_p)={vcc + START_OFFSET:.4f} v(tank_n)={vcc - START_OFFSET:.4f}
.options method=trap {solver}
.save v(tank_p) v(tank_n) v(res_p) v(res_n) v(xshare.gate) v(clk) v(pclk) v(pre)
{saves}
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
""")
    return deck


def timing_deck(saves, solver=""):
    """Pulse generator, cell and comparators over two reference periods, tank held at vcc.

    The tank steps by RESIDUE_STEP before each window, down before the first
    and up before the second, so the residue comparator decides on about
    1 mV and its second decision is a flip of res.
    """
    vdd, vcc = spice.param("vdd"), spice.param("vcc")
    rises = [TIMING_START + k * TREF for k in range(3)]
    stop = rises[-1] + TIMING_AFTER
    steps = (TIMING_START / 2, rises[1] - TIMING_START / 2)
    tank = {}
    for side, sign in (("p", 1), ("n", -1)):
        points = [(0.0, vcc)]
        for at, level in zip(steps, (-1, 1)):
            points += [(at, points[-1][1]), (at + CLK_RAMP, vcc + sign * level * RESIDUE_STEP / 2)]
        tank[side] = "pwl(" + " ".join(f"{t * 1e12:.0f}p {v:.5f}" for t, v in points) + ")"
    deck = spice.Deck("lace-tank pulse generator and cell timing", cells=CELLS)
    deck.add(f"""
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
vtank_p tank_p 0 {tank["p"]}
vtank_n tank_n 0 {tank["n"]}
ven en_drive 0 {{vdd}}
ren en_drive en 1k
vclk clk_drive 0 {clock_source(rises, vdd, TREF / 2, stop)}
rclk clk_drive clk 150
rib_vco ib_vco 0 8k
{DUT}{bias_and_loads()}
.options method=trap {solver}
.save v(clk) v(win) v(pre) v(rclk) v(pclk) v(res) v(res_p) v(res_n) v(xshare.gate) v(xshare.preset)
{saves}
.tran 0.5p {stop:.4e} 0 0.5p
""")
    return deck


def capacitance_deck(solver=""):
    """Cell load on the tank with its switches off and on, the coil inductance,
    and the cell with its polarity comparator in both clock phases.

    The switch gate is forced from outside. The on capacitance is read at
    500 MHz, where the switch resistance drops out, and the off capacitance
    at 5 GHz, where the tap resistor does.
    """
    vdd = spice.param("vdd")
    deck = spice.Deck("lace-tank cell and coil capacitance", cells=CELLS)
    phases = []
    for name, level in (("low", 0), ("high", vdd)):
        phases.append(f"""vclock_{name} clock_{name} 0 {level}
v{name}_p {name}_p 0 dc {{vcc}} ac 0.5
v{name}_n {name}_n 0 dc {{vcc}} ac -0.5
x{name} {name}_p {name}_n zero high_pre vb vt {name}_res_p {name}_res_n {name}_tap_p {name}_tap_n vdd 0 share
x{name}_polarity {name}_tap_p {name}_tap_n clock_{name} en_comp {name}_pol {name}_polb vdd 0 polarity
xw{name}_p {name}_tap_p 0 cparasitic c=5f
xw{name}_n {name}_tap_n 0 cparasitic c=5f""")
    # the low phase again with vb and vt 10 mV up, for the taps' level dependence
    phases.append(f"""vshift_vb vb_up vb {LEVEL_STEP}
vshift_vt vt_up vt {LEVEL_STEP}
vclock_level clock_level 0 0
vlevel_p level_p 0 dc {{vcc}} ac 0.5
vlevel_n level_n 0 dc {{vcc}} ac -0.5
xlevel level_p level_n zero high_pre vb_up vt_up level_res_p level_res_n level_tap_p level_tap_n vdd 0 share
xlevel_polarity level_tap_p level_tap_n clock_level en_comp level_pol level_polb vdd 0 polarity
xwlevel_p level_tap_p 0 cparasitic c=5f
xwlevel_n level_tap_n 0 cparasitic c=5f""")
    phase_lines = "\n".join(phases)
    deck.add(f"""
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
xbias en_bias lp vb vt ib_vco ib_div ib_buf vcc vdd 0 bias
ven_bias en_bias 0 {vdd}
vlp lp 0 0
ven_comp en_comp_drive 0 {vdd}
ren_comp en_comp_drive en_comp 1k
rib_vco ib_vco 0 8k
rib_div ib_div 0 8k
rib_buf ib_buf 0 8k
vzero zero 0 0
vpreset high_pre 0 {vdd}
voff_p off_p 0 dc {{vcc}} ac 0.5
voff_n off_n 0 dc {{vcc}} ac -0.5
xoff off_p off_n zero zero vb vt off_res_p off_res_n off_tap_p off_tap_n vdd 0 share
vgate_off xoff.gate 0 0
von_p on_p 0 dc {{vcc}} ac 0.5
von_n on_n 0 dc {{vcc}} ac -0.5
xon on_p on_n zero zero vb vt on_res_p on_res_n on_tap_p on_tap_n vdd 0 share
vgate_on xon.gate 0 {vdd}
{phase_lines}
vcoil_p coil_p 0 dc {{vcc}} ac 0.5
vcoil_n coil_n 0 dc {{vcc}} ac -0.5
vct ct 0 {{vcc}}
xcoil coil_p coil_n ct coil
.options method=trap {solver}
.ac dec 10 100meg 10g
.save i(voff_p) i(von_p) i(vcoil_p) i(vlow_p) i(vlow_n) i(vhigh_p) i(vhigh_n) i(vlevel_p) i(vlevel_n)
""")
    return deck


def simulate(build, name):
    """Run the deck that build(solver) writes, with the second solver if its operating point fails."""
    for solver in SOLVERS:
        try:
            return spice.run(build(solver), name, bench="cell")
        except spice.SimulationError:
            log = spice.run_dir("cell") / f"{name}.log"
            if solver == SOLVERS[-1] or OP_FAILED not in log.read_text(errors="replace"):
                raise
            print(f"{name}: operating point failed, run again with {SOLVERS[-1]}", file=sys.stderr)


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


def overlap(t, first, second, level):
    """Time during which both signals stand above level."""
    t = np.asarray(t, dtype=float)
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if len(t) < 2 or len(first) != len(t) or len(second) != len(t):
        raise BenchError("overlap needs two signals on the record's time axis")
    both = (first > level) & (second > level)
    steps = np.diff(t)
    return float(np.sum(steps * (both[1:] & both[:-1])))


def off_before_on(t, off, on, level):
    """Smallest time from off falling through level to on rising through it.

    Each rise of on is paired with the last fall of off before it. When off is
    still above level at that rise, the gap is negative, counted to off's next
    fall.
    """
    rises = measure.crossings(t, on, level, "rising")
    falls = measure.crossings(t, off, level, "falling")
    gaps = []
    for rise in rises:
        if np.interp(rise, t, off) > level:
            later = falls[falls > rise]
            if len(later) == 0:
                raise BenchError(f"the preset never opens after the window at {rise * 1e9:.4f} ns")
            gaps.append(rise - later[0])
        else:
            earlier = falls[falls < rise]
            if len(earlier) == 0:
                raise BenchError(f"no preset opening ahead of the window at {rise * 1e9:.4f} ns")
            gaps.append(rise - earlier[-1])
    return min(gaps)


def admittance(ac, name, frequency, drive=0.5):
    """Capacitance and conductance seen by a source of the AC run at one frequency."""
    points = np.real(ac["frequency"])
    index = int(np.argmin(np.abs(points - frequency)))
    if abs(points[index] - frequency) > 0.02 * frequency:
        raise BenchError(f"the AC run has no point near {frequency / 1e9:g} GHz")
    value = -complex_vector(ac, name)[index] / drive
    return np.imag(value) / (2 * np.pi * points[index]), np.real(value)


def polarity_instant():
    corner = spice.corner()
    if corner not in POLARITY_INSTANT:
        raise BenchError(f"no polarity comparator instant for corner {corner}")
    return POLARITY_INSTANT[corner]


def clock_timing(raw, vdd):
    """Window, polarity clock, residue decision and preset timing of the timing run."""
    t = raw["time"]
    half, low = vdd / 2, OFF_LEVEL * vdd
    gate, preset = raw["v(xshare.gate)"], raw["v(xshare.preset)"]
    centres, widths = measure.pulses(t, gate, half)
    if len(centres) != 3:
        raise BenchError(f"{len(centres)} sharing windows in the timing run, 3 expected")

    # the second period, after a decision of the other sign
    centre, width = centres[1], widths[1]
    clk_rise = measure.crossings(t, raw["v(clk)"], half, "rising")[1]
    clk_fall = first_after(measure.crossings(t, raw["v(clk)"], half, "falling"), clk_rise, "falling clk")
    pclk = first_after(measure.crossings(t, raw["v(pclk)"], half, "rising"), clk_rise, "pclk")
    pclk_fall = first_after(measure.crossings(t, raw["v(pclk)"], half, "falling"), pclk, "falling pclk")
    rclk = first_after(measure.crossings(t, raw["v(rclk)"], half, "rising"), clk_fall, "rclk")
    decision = first_after(measure.crossings(t, raw["v(res)"], half, "rising"), rclk, "res")
    residue = np.interp(rclk, t, raw["v(res_p)"] - raw["v(res_n)"])
    if not RESIDUE_INPUT[0] <= residue <= RESIDUE_INPUT[1]:
        raise BenchError(f"the residue comparator got {residue * 1e3:.3f} mV, not 0.2 to 1 mV")
    if np.interp(rclk - 10e-12, t, raw["v(res)"]) > half:
        raise BenchError("res was already high before the decision")
    close = first_after(measure.crossings(t, preset, low, "rising"), rclk, "preset closing")
    if close > centres[2]:
        raise BenchError("the preset closes only after the next window")
    pre_rise = first_after(measure.crossings(t, raw["v(pre)"], half, "rising"), clk_fall, "pre")
    preset_off = first_after(measure.crossings(t, preset, half, "falling"), clk_rise, "preset opening")
    win = first_after(measure.crossings(t, raw["v(win)"], half, "rising"), clk_rise, "win")
    pre_low = first_after(measure.crossings(t, raw["v(pre)"], half, "falling"), clk_rise, "pre opening")
    return dict(
        centre=centre, width=width, delay=centre - clk_rise,
        polarity_clock=pclk - centre, pclk_high=pclk_fall - pclk,
        residue=residue, decision=decision - rclk, preset_close=close - rclk,
        preset_gap=off_before_on(t, preset, gate, low), preset_overlap=overlap(t, preset, gate, low),
        rclk_after_fall=rclk - clk_fall, pre_after_fall=pre_rise - clk_fall,
        preset_guard=centre - width / 2 - preset_off, pre_win_gap=win - pre_low)


def measure_code(code, delay, vdd, saves, devices, drivers, log):
    """Beta, residue gain, kick and the free-running period at one coarse code."""
    cpu = 0.0
    reference = simulate(lambda solver: tank_deck(f"lace-tank cell at code {code}, sharing off", code, False,
                                                  [EVENT - delay], saves, solver), f"cell_c{code}_off")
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
                raw = simulate(lambda solver: tank_deck(
                    f"lace-tank cell at code {code}, error {error * 1e12:+.0f} ps", code, True,
                    [rise + nudge], saves, solver), f"cell_c{code}_e{k}")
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


def unit_gain(raw):
    """Fractional frequency step of one fine unit, from the gain run."""
    t = raw["time"]
    difference = raw["v(tank_p)"] - raw["v(tank_n)"]
    rises = measure.crossings(t, difference, 0.0, "rising")
    frequencies = []
    for start, stop in GAIN_WINDOWS:
        chosen = rises[(rises >= start) & (rises <= stop)]
        if len(chosen) < 5:
            raise BenchError(f"only {len(chosen)} tank cycles from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
        frequencies.append((len(chosen) - 1) / (chosen[-1] - chosen[0]))
    unit = (frequencies[0] / frequencies[1] - 1) / FINE_UNITS
    if unit <= 0:
        raise BenchError(f"the fine bank moves the tank by {unit * 1e6:+.2f} ppm a unit, up instead of down")
    return unit


def tracked_loop(beta, offset, flip, unit_drift, position, cycles=SPUR_CYCLES, settle=SPUR_SETTLE,
                 run_length=RUN_LENGTH, latency=LATENCY):
    """Errors after each event and drifts over each cycle of the tracked loop.

    Each event moves the error e by the correction beta e + offset, and the
    residue's sign flips at the error flip. The logic steps a code of 1/16
    units after run_length equal decisions, two decisions a clk_half cycle,
    and its dither unit carries the fraction. One unit drifts the tank by
    unit_drift a cycle, and position is the fraction of a unit above a whole
    code at which the tank runs exactly at 32 times the reference.
    """
    if not 0 < beta < 2 or unit_drift <= 0 or run_length < 1 or latency < 2 or latency % 2:
        raise BenchError("the tracked loop needs beta in 0 to 2, a positive unit drift, "
                         "a run length of 1 or more and an even latency of 2 or more")
    # the code whose drift balances the correction at the residue's zero
    balance = (beta * flip + offset) / unit_drift
    free = 32 + position - balance
    code = int(round((free + balance) * 16))
    accumulator, run, last_slow = 0, 0, False
    applied = [free] * latency
    error = flip
    after, drifts, decisions = [], [], []
    for n in range(settle + cycles):
        decisions = (decisions + [error > flip])[-2:]
        corrected = error - (beta * error + offset)
        drift = unit_drift * (applied[n % 2] - free)
        if n >= settle:
            after.append(corrected)
            drifts.append(drift)
        error = corrected + drift
        if n % 2 == 1:
            # the pair's decisions reach the code latency cycles after the first
            for slow in decisions:
                run = run + 1 if slow == last_slow else 1
                last_slow = slow
                if run >= run_length:
                    run = 0
                    code = code - 1 if slow else code + 1
            total = accumulator + code % 16
            accumulator, dither = total % 16, total // 16
            units = code // 16 + dither
            applied = applied[2:] + [units, units]
    return np.array(after), np.array(drifts)


def line_amplitudes(after, drifts, frequencies):
    """Fourier amplitude (s) of a timing error that jumps to after[n] at each
    event and ramps by drifts[n] over the cycle, at frequencies in units of
    the reference."""
    after, drifts = np.asarray(after, dtype=float), np.asarray(drifts, dtype=float)
    if len(after) == 0 or len(after) != len(drifts):
        raise BenchError("the tracked loop gave no cycles or unequal records")
    if not (np.all(np.isfinite(after)) and np.all(np.isfinite(drifts))):
        raise BenchError("the tracked loop's record holds NaN or infinite values")
    cycles = np.arange(len(after))
    amplitudes = []
    for nu in np.atleast_1d(frequencies):
        # means over one cycle of e^(-a u) and of u e^(-a u), u from 0 to 1
        a = 2j * np.pi * nu
        if nu == 0:
            flat, ramp = 1.0, 0.5
        elif abs(nu - round(nu)) < 1e-12:
            flat, ramp = 0.0, -1 / a
        else:
            flat = (1 - np.exp(-a)) / a
            ramp = -np.exp(-a) / a + (1 - np.exp(-a)) / a ** 2
        turns = np.exp(-a * cycles)
        amplitudes.append(2 * abs(np.mean(turns * (after * flat + drifts * ramp))))
    return np.array(amplitudes)


def tracked_spur(beta, offset, flip, unit_drift, output_period):
    """Reference spur and the largest subharmonic line of the tracked loop,
    in dBc, the worst over the tank's position within a fine unit."""
    if output_period <= 0:
        raise BenchError("the output period must be positive")
    subharmonics = np.arange(1, SUBHARMONICS) / SUBHARMONICS
    worst = [-np.inf, -np.inf]
    for position in np.arange(SPUR_POSITIONS) / SPUR_POSITIONS:
        after, drifts = tracked_loop(beta, offset, flip, unit_drift, position)
        lines = line_amplitudes(after, drifts, np.concatenate([[1.0], subharmonics]))
        # a phase line of amplitude a rad gives two sidebands of a/2
        spurs = 20 * np.log10(np.maximum(np.pi * lines / output_period, 1e-30))
        worst = [max(worst[0], spurs[0]), max(worst[1], spurs[1:].max())]
    return worst[0], worst[1]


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
    instant = polarity_instant()
    cpu = 0.0

    # clocks, window, residue decision and preset over two reference periods
    timing = simulate(lambda solver: timing_deck(saves, solver), "cell_timing")
    cpu += timing.cpu_seconds
    clocks = clock_timing(timing, vdd)
    worst = measure.lv_max(timing, devices)
    worst_driver = measure.lv_max(timing, drivers)
    log(f"timing run: window {clocks['width'] * 1e12:.1f} ps, {clocks['delay'] * 1e12:.1f} ps after clk, "
        f"pclk {clocks['polarity_clock'] * 1e12:+.1f} ps after its centre and high for "
        f"{clocks['pclk_high'] * 1e12:.0f} ps, residue decision in {clocks['decision'] * 1e12:.0f} ps "
        f"on {clocks['residue'] * 1e3:.2f} mV, preset closed {clocks['preset_close'] * 1e12:.0f} ps after rclk")

    # capacitances
    ac = simulate(capacitance_deck, "cell_capacitance")
    cpu += ac.cpu_seconds
    c_off, _ = admittance(ac, "i(voff_p)", 5e9)
    c_on, _ = admittance(ac, "i(von_p)", 5e8)
    frequency = np.real(ac["frequency"])
    at = int(np.argmin(np.abs(frequency - 1e8)))
    impedance = 1 / -complex_vector(ac, "i(vcoil_p)")[at]
    inductance = np.imag(impedance) / (2 * np.pi * frequency[at])
    share_c = c_on - c_off
    log(f"cell load {c_off * 1e15:.1f} fF off, {c_on * 1e15:.1f} fF on, "
        f"coil {inductance * 1e9:.3f} nH differential")

    # tank load in both pclk phases, per side
    cap_change, conductance_change = 0.0, 0.0
    for side in ("p", "n"):
        c_low, g_low = admittance(ac, f"i(vlow_{side})", 5e9, 0.5 if side == "p" else -0.5)
        c_high, g_high = admittance(ac, f"i(vhigh_{side})", 5e9, 0.5 if side == "p" else -0.5)
        log(f"tank_{side} with pclk low {c_low * 1e15:.2f} fF {g_low * 1e3:.3f} mS, "
            f"high {c_high * 1e15:.2f} fF {g_high * 1e3:.3f} mS")
        cap_change = max(cap_change, abs(c_high - c_low))
        conductance_change = max(conductance_change, abs(g_high - g_low))

    level_change = 0.0
    for side in ("p", "n"):
        c_low, _ = admittance(ac, f"i(vlow_{side})", 5e9, 0.5 if side == "p" else -0.5)
        c_level, _ = admittance(ac, f"i(vlevel_{side})", 5e9, 0.5 if side == "p" else -0.5)
        level_change = max(level_change, abs(c_level - c_low) / (LEVEL_STEP * 1e3))
    log(f"tank load moves {level_change * 1e18:.2f} aF/mV with the level of vb and vt")

    results = {}
    for code in CODES:
        result = measure_code(code, clocks["delay"], vdd, saves, devices, drivers, log)
        cpu += result["cpu"]
        # single-ended tank capacitance from the oscillation and the coil
        result["cosc"] = 2 / ((2 * np.pi / result["period"]) ** 2 * inductance)
        result["ideal"] = share_c / (share_c + result["cosc"])
        if result["lv"][0][0] > worst[0]:
            worst = result["lv"][0]
        if result["lv"][1][0] > worst_driver[0]:
            worst_driver = result["lv"][1]
        gain = simulate(lambda solver: tank_deck(f"lace-tank fine unit at code {code}", code, False, [],
                                                 "", solver, GAIN_SWITCH, GAIN_STEP, GAIN_WINDOWS[1][1]),
                        f"cell_c{code}_gain")
        cpu += gain.cpu_seconds
        result["unit"] = unit_gain(gain)
        result["spur"], result["subharmonic"] = tracked_spur(
            result["beta"], -result["offset"], result["flip"], TREF * result["unit"], result["period"])
        log(f"code {code}: {result['unit'] * 1e6:.2f} ppm a fine unit, tracked spur "
            f"{result['spur']:.1f} dBc, largest subharmonic line {result['subharmonic']:.1f} dBc")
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
        "spur_dbc": max(r["spur"] for r in results.values()),
        "subharmonic_spur_dbc": max(r["subharmonic"] for r in results.values()),
        "unit_ppm_min": min(r["unit"] for r in results.values()) * 1e6,
        "unit_ppm_max": max(r["unit"] for r in results.values()) * 1e6,
        "load_pf": c_off * 1e12,
        "cshare_pf": share_c * 1e12,
        "pclk_after_window_ps": clocks["polarity_clock"] * 1e12,
        "polarity_clock_ps": clocks["polarity_clock"] * 1e12,
        "polarity_read_ps": (clocks["polarity_clock"] + instant) * 1e12,
        "pclk_high_ps": clocks["pclk_high"] * 1e12,
        "rclk_after_clk_fall_ps": clocks["rclk_after_fall"] * 1e12,
        "pre_after_clk_fall_ps": clocks["pre_after_fall"] * 1e12,
        "residue_decision_ps": clocks["decision"] * 1e12,
        "preset_close_ps": clocks["preset_close"] * 1e12,
        "preset_margin_ps": (clocks["preset_close"] - clocks["decision"]) * 1e12,
        "preset_guard_ps": clocks["preset_guard"] * 1e12,
        "pre_win_gap_ps": clocks["pre_win_gap"] * 1e12,
        "preset_window_gap_ps": clocks["preset_gap"] * 1e12,
        "preset_window_overlap_ps": clocks["preset_overlap"] * 1e12,
        "tank_cap_change_ff": cap_change * 1e15,
        "tank_conductance_change_ms": conductance_change * 1e3,
        "tap_level_ff_per_mv": level_change * 1e15,
        # half the relative capacitance change, on the smallest tank
        "tap_level_ppm_per_mv": level_change / (2 * min(r["cosc"] for r in results.values())) * 1e6,
        "lv_max_v": worst[0],
        "pulsegen_lv_max_v": worst_driver[0],
        "cpu_s": cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, BenchError) as failure:
        print(f"cell bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
