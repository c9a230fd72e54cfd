import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from lacetank import decks, locking, measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["coil", "vco", "pulsegen", "share", "strongarm", "polarity", "bias", "cmldiv4", "cmlbuf"]
TREF = 1 / 156.25e6
EDGE = 30e-12
START = 1e-9

# residue decision run
# The tank is held at vcc and steps before each window, down and then up, so
# the window leaves a residue of about 1 mV of alternating sign on the
# preset capacitors, and the preset erases it after the decision. A
# comparator that remembers its last decision is caught. rclk comes half a
# reference period after the window, as in the loop, because the
# preamplifier takes most of a nanosecond to follow its input.
RESIDUE_CYCLES = 3
RESIDUE_STEP = 2.2e-3
RESIDUE_INPUT = (0.15e-3, 1.5e-3)
RESIDUE_FIRST = 0.8e-9
RESIDUE_HIGH = TREF / 2
RESIDUE_PERIOD = RESIDUE_HIGH + 2.0e-9
RESIDUE_LEAD = 0.6e-9
RESIDUE_AFTER = 2.3e-9
RESIDUE_STEP_TIME = 2e-12
# The tank is held by sources, so the step may grow between the windows and
# decisions, where nothing moves. 5 ps moved the decision by 0.4 ps and the
# inputs by 1.3% against 2 ps at tt, and 10 ps moved the inputs by 6%.
RESIDUE_MAX_STEP = 5e-12
CLOSE_LEVEL = 0.1

# polarity comparator on the oscillator's taps
# An aiming run gives the tank's crossings and the window's delay. Each read
# is then a run of its own with one window on the same free tank, so no
# window pulls the tank ahead of another, and the reads close in on the flip
# of the decision. The aiming run at code 0, where the taps swing most,
# gives the largest swing and device voltage.
POLARITY_CODES = (127, 0)
POLARITY_FINE = 32
AIM_EDGE = 0.95e-9
AIM_AFTER = 1.1e-9
# A window lands about 10 ps earlier against pclk than planned, because it
# pulls the tank harder at these errors than the phase map's sine.
FIRST_READ = 45e-12
READ_MOVE = 16e-12
READ_SEARCHES = 4
READ_CONFIRM = 2e-12
READ_RESOLUTION = 4e-12
READ_LIMIT = 10
POLARITY_STEP = 2e-12
READ_HIGH_AFTER_WINDOW = 0.45e-9
DECIDED_AFTER = 0.4e-9
# The first read's window lies near the taps' extreme and leaves about the
# largest residue, so its run goes on through the residue decision and the
# preset, where the residue comparator is stressed most.
FIRST_READ_AFTER_FALL = 1.7e-9
PLANNING_BETA = 0.2
TAP_FREQUENCY = 5e9
LATE_READ = 5e-12           # a 30 ps late tank read 35 ps after the window centre
SWING_POINTS = 6

# mismatch runs, one instance per sample, each set by successive approximation
SAMPLES = 20
SEED = 1
SAR_CYCLES = 6
RESIDUE_RANGE = 16e-3
POLARITY_RANGE = 64e-3
RESIDUE_SAR_PERIOD = 2.4e-9
POLARITY_SAR_PERIOD = 2.4e-9
# 10 ps steps gave the offsets of 5 ps steps within 0.01 mV at tt. 20 ps
# moved the residue offset by 0.013 mV and the polarity offset by 0.45 mV,
# which is close to its last step, so the polarity runs stay at 10 ps.
RESIDUE_SAR_STEP = 20e-12
POLARITY_SAR_STEP = 10e-12
TAP_SOURCE = 20             # ohm, the tank seen through the 2 pF coupling capacitor



def netlist_text():
    return decks.netlist_text(CELLS)


pwl = decks.pwl
deserialiser_load = decks.deserialiser_load


def mismatch_header():
    """The corner's header with the sg13_lv and resistor models that carry mismatch."""
    path = os.environ.get("SIGNOFF_HEADER")
    text = Path(path).read_text() if path else spice.header_text()

    def mismatch(section):
        if section.lower().endswith("_mismatch"):
            raise spice.SimulationError(f"the corner header already loads {section}")
        return f"{section}_mismatch"

    text = spice.move_sections(text, {"cornerMOSlv.lib": mismatch, "cornerRES.lib": mismatch})
    if not re.search(r"\bseed\s*=", text, re.I):
        text += f".option seed={SEED}\n"
    return text


def cells_include():
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return f".include {path}\n"
    return "".join(f".include {ROOT / 'spice' / (cell + '.sp')}\n" for cell in CELLS)


# residue comparator

def residue_tank(vcc):
    """Tank levels, stepped before each window, down first."""
    sources = {}
    for side, sign in (("p", 1), ("n", -1)):
        points = [(0.0, vcc)]
        for k in range(RESIDUE_CYCLES):
            at = RESIDUE_FIRST + k * RESIDUE_PERIOD - RESIDUE_LEAD
            level = -1 if k % 2 == 0 else 1
            points += [(at, points[-1][1]), (at + EDGE, vcc + sign * level * RESIDUE_STEP / 2)]
        sources[side] = pwl(points)
    return sources


def residue_deck(vdd, saves):
    """Pulse generator, cell, both comparators and bias, tank held by the bench."""
    vcc = spice.param("vcc")
    rises = [RESIDUE_FIRST + k * RESIDUE_PERIOD for k in range(RESIDUE_CYCLES)]
    stop = rises[-1] + RESIDUE_HIGH + RESIDUE_AFTER
    tank = residue_tank(vcc)
    deck = spice.Deck("lace-tank residue comparator decision", cells=CELLS)
    deck.add(f"""
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
vtank_p tank_p 0 {tank["p"]}
vtank_n tank_n 0 {tank["n"]}
{decks.enable("en")}{decks.enable("en_comp")}{decks.enable("en_bias")}{decks.enable("lp", on=False)}{decks.clock_lines(rises, vdd, RESIDUE_HIGH, stop)}
{decks.CELL_INSTANCES}{decks.bias_receivers(("ib_vco", "ib_div", "ib_buf"))}{deserialiser_load("res")}{deserialiser_load("pol")}{decks.wire_loads([n for n in decks.WIRES if not n.startswith("tank")])}
.options method=trap
.save v(clk) v(rclk) v(res_p) v(res_n) v(res) v(resb) v(xshare.preset) v(vb)
{saves}
.tran {RESIDUE_STEP_TIME:.0e} {stop:.6e} 0 {RESIDUE_MAX_STEP:.0e}
""")
    return deck


def analyse_residue(t, rclk, inp, inn, outp, outn, preset, vdd, cycles, period=TREF, close_level=0.5,
                    hold=0.3e-9):
    """Decision delay, decisions and preset margin of every rclk edge.

    The preset closes when it crosses close_level of vdd, and the decision
    must hold for hold after that.
    """
    edges = measure.crossings(t, rclk, vdd / 2, "rising")
    if len(edges) != cycles:
        raise measure.MeasureError(f"{len(edges)} rclk edges, {cycles} expected")
    closes = measure.crossings(t, preset, close_level * vdd, "rising")
    inputs, delays, margins, decided = [], [], [], []
    for k, edge in enumerate(edges):
        inputs.append(np.interp(edge - 20e-12, t, inp) - np.interp(edge - 20e-12, t, inn))
        close = closes[closes > edge]
        if not len(close) or close[0] > edge + period:
            raise measure.MeasureError(f"the preset does not close after rclk edge {k}")
        end = close[0] + hold
        if end > t[-1]:
            raise measure.MeasureError(f"the record ends before the decision after rclk edge {k} was held")
        high = np.interp(end, t, outp) > vdd / 2
        if high == (np.interp(end, t, outn) > vdd / 2):
            raise measure.MeasureError(f"outp and outn agree after rclk edge {k}")
        decided.append(high)

        # both outputs must have switched, the later one counts
        if k > 0:
            if decided[-1] == decided[-2]:
                raise measure.MeasureError(f"the decision after rclk edge {k} repeats the last one "
                                           f"on an input of the other sign")
            times = []
            for out, rising in ((outp, high), (outn, not high)):
                found = measure.crossings(t, out, vdd / 2, "rising" if rising else "falling")
                found = found[(found > edge) & (found < end)]
                if not len(found):
                    raise measure.MeasureError(f"an output did not switch after rclk edge {k}")
                times.append(found[0])
            delays.append(max(times) - edge)
            margins.append(close[0] - max(times))
            # the decision must hold once the preset has erased the input
            after = (t > close[0]) & (t < end)
            if np.any((outp[after] > vdd / 2) != high):
                raise measure.MeasureError(f"the decision after rclk edge {k} changed when the preset closed")
    wrong = sum(int(d != (x > 0)) for d, x in zip(decided, inputs))
    return dict(inputs=np.array(inputs), delay=max(delays), margin=min(margins), wrong=wrong, edges=edges)


# polarity comparator

def tap_phase(t, tank, tap, start, stop):
    """Time by which the taps' rising crossings follow the tank's, over the free-running span."""
    tank_rises = measure.crossings(t, tank, 0.0, "rising")
    tap_rises = measure.crossings(t, tap, 0.0, "rising")
    tap_rises = tap_rises[(tap_rises >= start) & (tap_rises <= stop)]
    if len(tap_rises) < 2:
        raise measure.MeasureError("too few tap crossings in the free-running span")
    nearest = tank_rises[np.clip(np.searchsorted(tank_rises, tap_rises), 0, len(tank_rises) - 1)]
    earlier = tank_rises[np.clip(np.searchsorted(tank_rises, tap_rises) - 1, 0, len(tank_rises) - 1)]
    delays = np.where(np.abs(tap_rises - nearest) < np.abs(tap_rises - earlier),
                      tap_rises - nearest, tap_rises - earlier)
    return float(np.mean(delays))


def tap_amplitude(t, tap, start, stop):
    """Half the peak-to-peak of a signal over whole cycles between start and stop."""
    rises = measure.crossings(t, tap, 0.0, "rising")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 2:
        raise measure.MeasureError("less than one whole tap cycle in the free-running span")
    span = (t >= rises[0]) & (t <= rises[-1])
    return 0.5 * float(np.ptp(np.asarray(tap)[span]))


def read_errors(offsets, pclk_delay, tap_delay, lag, period, beta=PLANNING_BETA):
    """Window errors that put the taps' rising crossing the given offsets after pclk."""
    errors = []
    for offset in offsets:
        error = offset + pclk_delay - tap_delay
        for _ in range(4):
            pull = beta * period / (4 * np.pi) * np.sin(4 * np.pi * error / period) + lag
            error = offset + pclk_delay - tap_delay + pull
        errors.append(error)
    return np.array(errors)


def read_decisions(t, pclk, tap, high_node, low_node, vdd, period):
    """Offset of the taps' rising crossing after each pclk edge, the decision and its delay.

    The latch's set and reset outputs both return low in each reset, so
    every read is timed, whether or not the output latch changes. Near its
    flip the latch can lift one output past vdd/2 before the other wins, so
    the decision is the output that stands high DECIDED_AFTER the edge, timed
    at its last rise. A read with neither or both standing high has not
    decided, and its decision is None.
    """
    t = np.asarray(t)
    high_node, low_node = np.asarray(high_node), np.asarray(low_node)
    edges = measure.crossings(t, pclk, vdd / 2, "rising")
    rises = measure.crossings(t, tap, 0.0, "rising")
    reads = []
    for edge in edges:
        after = rises[rises > edge - period / 4]
        if not len(after):
            raise measure.MeasureError(f"no rising tap crossing near the pclk edge at {edge * 1e9:.4f} ns")
        end = edge + DECIDED_AFTER
        if end > t[-1]:
            raise measure.MeasureError(f"the record ends before the read at {edge * 1e9:.4f} ns has decided")
        levels = [np.interp(end, t, node) > vdd / 2 for node in (high_node, low_node)]
        if levels[0] == levels[1]:
            reads.append((after[0] - edge, None, np.nan))
            continue
        high = bool(levels[0])
        winner = high_node if high else low_node
        span = (t >= edge) & (t <= end)
        times = measure.crossings(t[span], winner[span], vdd / 2, "rising")
        reads.append((after[0] - edge, high, times[-1] - edge))
    return reads


def sampling_flip(reads):
    """Crossing offset at which the decision flips, between the closest decided reads either side.

    A tap that crosses before the comparator samples reads positive, so
    every read decided high must lie before every read decided low, and a
    read that has not decided must lie between them. Such a read sat on the
    flip, and is taken as it.
    """
    highs = [offset for offset, high, _ in reads if high is True]
    lows = [offset for offset, high, _ in reads if high is False]
    if not highs or not lows:
        raise measure.MeasureError("the polarity decisions do not change over the reads")
    if max(highs) >= min(lows):
        raise measure.MeasureError(f"a read {max(highs) * 1e12:.1f} ps after pclk decided high while one "
                                   f"{min(lows) * 1e12:.1f} ps after it decided low")
    open_reads = [offset for offset, high, _ in reads if high is None]
    for offset in open_reads:
        if not max(highs) < offset < min(lows):
            raise measure.MeasureError(f"the read {offset * 1e12:.1f} ps after pclk did not decide, away "
                                       f"from the flip")
    flip = float(np.mean(open_reads)) if open_reads else 0.5 * (max(highs) + min(lows))
    return flip, min(lows) - max(highs)


def oscillator_deck(title, code, rises, high, step, stop, saves):
    return decks.oscillator_deck(title, CELLS, code, POLARITY_FINE, rises, high, step, stop, f"""
.save v(tank_p) v(tank_n) v(tap_p) v(tap_n) v(pclk) v(clk) v(vt) v(xshare.gate)
.save v(xpolarity.set) v(xpolarity.rst)
{saves}""")


def aim_taps(code, vdd, saves, folder):
    """Free tank, its taps and one window at code: everything the reads are planned from."""
    stop = AIM_EDGE + AIM_AFTER
    raw = decks.run(lambda: oscillator_deck(f"lace-tank polarity aim at code {code}", code, [AIM_EDGE],
                                            2 * AIM_AFTER, POLARITY_STEP, stop, saves), f"polarity_c{code}_aim", folder)
    t = np.asarray(raw["time"])
    tank = np.asarray(raw["v(tank_p)"]) - np.asarray(raw["v(tank_n)"])
    tap = np.asarray(raw["v(tap_p)"]) - np.asarray(raw["v(tap_n)"])
    centres, _ = measure.pulses(t, raw["v(xshare.gate)"], vdd / 2)
    centre = centres[0]
    pclk = measure.crossings(t, raw["v(pclk)"], vdd / 2, "rising")
    pclk = pclk[pclk > centre - 0.1e-9]
    if not len(pclk):
        raise measure.MeasureError("no pclk edge after the aiming window")
    errors, corrections, halves = locking.window_corrections(t, tank, [centre], after=(0.1e-9, 0.5e-9))
    period = 2 * halves[0]
    free = (0.5e-9, centre - 0.06e-9)
    rises = measure.crossings(t, tank, 0.0, "rising")
    rises = rises[(rises >= free[0]) & (rises <= free[1])]
    first_rise, fitted = np.polyfit(np.arange(len(rises)), rises, 1)[::-1]
    lag = corrections[0] - PLANNING_BETA * period / (4 * np.pi) * np.sin(4 * np.pi * errors[0] / period)
    taps = [np.asarray(raw[f"v(tap_{side})"]) for side in ("p", "n")]
    span = (t >= free[0]) & (t <= free[1])
    return dict(raw=raw, first=first_rise, period=fitted, tank_period=period,
                delay=centre - AIM_EDGE, pclk_delay=pclk[0] - centre, lag=lag,
                tap_delay=tap_phase(t, tank, tap, *free), amplitude=tap_amplitude(t, tap, *free),
                low=min(float(np.min(v[span])) for v in taps), high=max(float(np.max(v[span])) for v in taps),
                vt=float(np.mean(np.asarray(raw["v(vt)"])[span])), cpu=raw.cpu_seconds)


def next_read(tried, resolution=READ_RESOLUTION):
    """Clock edge of the next read, or None once the flip is bracketed.

    tried holds the clock edge, crossing offset and decision of every read
    so far. A later window meets the taps' crossing sooner after pclk, so a
    high decision, which wants the crossing later, moves the window earlier.
    An undecided read is the flip once a decided read within resolution on
    either side confirms it.
    """
    if not tried:
        raise measure.MeasureError("no read to go on from")
    if len(tried) >= READ_LIMIT:
        raise measure.MeasureError(f"the polarity search did not close in {len(tried)} reads")
    highs = [read for read in tried if read[2] is True]
    lows = [read for read in tried if read[2] is False]
    opens = [read for read in tried if read[2] is None]
    if opens:
        latest = max(opens, key=lambda read: read[0])
        earliest = min(opens, key=lambda read: read[0])
        later = [read for read in highs if read[0] > latest[0]]
        if not later or latest[1] - min(later, key=lambda read: read[0])[1] > resolution:
            return latest[0] + READ_CONFIRM
        earlier = [read for read in lows if read[0] < earliest[0]]
        if not earlier or max(earlier, key=lambda read: read[0])[1] - earliest[1] > resolution:
            return earliest[0] - READ_CONFIRM
        return None
    if highs and lows:
        high = min(highs, key=lambda read: read[0])
        low = max(lows, key=lambda read: read[0])
        if high[0] <= low[0] or high[1] >= low[1]:
            raise measure.MeasureError("the polarity decision does not flip once with the window's place")
        if low[1] - high[1] <= resolution or high[0] - low[0] <= 1.5e-12:
            return None
        return 0.5 * (high[0] + low[0])
    if len(tried) > READ_SEARCHES:
        raise measure.MeasureError(f"the polarity decision stays {'high' if highs else 'low'} over "
                                   f"{len(tried)} windows {READ_MOVE * 1e12:.0f} ps apart")
    if highs:
        return min(read[0] for read in tried) - READ_MOVE
    return max(read[0] for read in tried) + READ_MOVE


def polarity_read(code, aim, rise, vdd, saves, folder, name, through=False):
    """One window at code from a clock edge at rise, and the read that it gives.

    With through the run goes on past the clock's fall, through the residue
    decision and the preset.
    """
    high = aim["delay"] + READ_HIGH_AFTER_WINDOW
    stop = rise + aim["delay"] + aim["pclk_delay"] + DECIDED_AFTER + 0.05e-9
    if through:
        stop = rise + high + FIRST_READ_AFTER_FALL
    raw = decks.run(lambda: oscillator_deck(f"lace-tank polarity read at code {code}", code, [rise], high,
                                            POLARITY_STEP, stop, saves), f"polarity_c{code}_{name}", folder)
    t = np.asarray(raw["time"])
    tap = np.asarray(raw["v(tap_p)"]) - np.asarray(raw["v(tap_n)"])
    reads = read_decisions(t, raw["v(pclk)"], tap, np.asarray(raw["v(xpolarity.set)"]),
                           np.asarray(raw["v(xpolarity.rst)"]), vdd, aim["period"])
    if len(reads) != 1:
        raise measure.MeasureError(f"{len(reads)} polarity reads in a run of one window")
    return raw, reads[0]


def first_read(aim):
    """Clock edge of the window that puts the taps' crossing FIRST_READ after pclk."""
    errors = read_errors([FIRST_READ], aim["pclk_delay"], aim["tap_delay"], aim["lag"], aim["period"])
    rises = decks.window_edges(aim["first"], aim["period"], aim["delay"], aim["period"], aim["lag"],
                               PLANNING_BETA, AIM_EDGE, errors)
    return float(rises[0])


def admittance_deck(vdd, analysis, centre, swing, sides=("p", "n"), guesses=None):
    """Each tap level and clock state as its own instance, the swept side with an AC source.

    The taps sit at centre and swing either way by up to swing, the levels
    of the oscillator's own taps. guesses, from operating_points, holds the
    node voltages of each level and state, which then start every instance
    of it.
    """
    deck = spice.Deck(f"lace-tank polarity comparator input {analysis}", cells=CELLS)
    cases = []
    lines = [f"vvdd vdd 0 {{vdd}}", f"ven en_drive 0 {{vdd}}", "ren en_drive en 1k"]
    VB = centre
    k = 0
    for side in sides:
        for swing in np.linspace(-swing, swing, SWING_POINTS):
            for state in ("low", "high_p", "high_n"):
                k += 1
                acp = " ac 1" if side == "p" else ""
                acn = " ac 1" if side == "n" else ""
                clock = 0 if state == "low" else vdd
                lines.append(f"vtp{k} tp{k} 0 dc {VB + swing:.4f}{acp}")
                lines.append(f"vtn{k} tn{k} 0 dc {VB - swing:.4f}{acn}")
                lines.append(f"vck{k} ck{k} 0 {clock}")
                lines.append(f"x{k} tp{k} tn{k} ck{k} en op{k} on{k} vdd 0 polarity")
                if guesses is not None:
                    lines.append(".nodeset " + " ".join(
                        f"v({'x' + str(k) + '.' + name if internal else name + str(k)})={value:.6g}"
                        for (internal, name), value in guesses[(swing, state)].items()))
                elif state != "low":
                    up, down = (vdd, 0) if state == "high_p" else (0, vdd)
                    lines.append(f".nodeset v(op{k})={up} v(on{k})={down} v(x{k}.latp)={up} "
                                 f"v(x{k}.latn)={down} v(x{k}.set)={up} v(x{k}.rst)={down} "
                                 f"v(x{k}.setb)={down} v(x{k}.rstb)={up} v(x{k}.fn)={vdd} "
                                 f"v(x{k}.fp)={vdd} v(x{k}.sp)=0 v(x{k}.sn)=0")
                cases.append((k, side, swing, state))
    deck.add("\n".join(lines))
    deck.add(".options method=trap")
    if analysis == "op":
        deck.add(".op")
    else:
        deck.add(f".ac lin 1 {TAP_FREQUENCY:.3e} {TAP_FREQUENCY:.3e}")
    return deck, cases


def operating_points(raw, cases):
    """Node voltages of each case's instance from an operating point, by tap level and state.

    Each entry is keyed by whether the node lies inside the instance and by
    its name without the case number.
    """
    points = {}
    for k, _, level, state in cases:
        nodes = {}
        for name in raw:
            if "#" in name:
                continue
            inside = re.fullmatch(rf"v\(x{k}\.(.+)\)", name)
            outside = re.fullmatch(rf"v\((op|on){k}\)", name)
            if inside or outside:
                value = float(np.real(raw[name])[0])
                if not np.isfinite(value):
                    raise measure.MeasureError(f"the operating point of case {k} holds NaN")
                nodes[(bool(inside), (inside or outside).group(1))] = value
        if not nodes:
            raise measure.MeasureError(f"the operating point holds no node of case {k}")
        points[(level, state)] = nodes
    return points


def admittance_changes(cases, states, admittances, vdd):
    """Largest change of capacitance and conductance between clock phases, per side.

    states holds fn and fp of each case from its operating point.
    """
    table = {}
    for k, side, swing, state in cases:
        # The taps see the input stage, so its phase is checked and not the
        # latch, which the operating point may leave on its metastable point.
        evaluated = state != "low"
        if (states[k][0] > vdd / 2) != evaluated or (states[k][1] > vdd / 2) != evaluated:
            raise measure.MeasureError(f"the polarity input stage is not in its {state} phase "
                                       f"at {swing:+.2f} V")
        table[(side, swing, state)] = admittances[k]
    worst_c = worst_g = 0.0
    for side, swing, state in table:
        if state == "low":
            continue
        low = table[(side, swing, "low")]
        y = table[(side, swing, state)]
        change = y - low
        worst_c = max(worst_c, abs(change.imag) / (2 * np.pi * TAP_FREQUENCY))
        worst_g = max(worst_g, abs(change.real))
    capacitance = [table[key].imag / (2 * np.pi * TAP_FREQUENCY) for key in table]
    return worst_c, worst_g, min(capacitance), max(capacitance)


# disabled state

def disabled_deck(vdd, VB):
    """Both comparators disabled, each with its own supply, its clock held low and high,
    their inputs 10 mV either side of VB."""
    deck = spice.Deck("lace-tank comparators disabled", cells=CELLS)
    lines = ["ven en_drive 0 0", "ren en_drive en 1k"]
    cases = []
    for kind in ("strongarm", "polarity"):
        for clock in (0, 1):
            name = f"{kind}_{'high' if clock else 'low'}"
            lines += [f"vvdd_{name} vdd_{name} 0 {vdd}",
                      f"vck_{name} ck_{name} 0 {clock * vdd}",
                      f"vip_{name} ip_{name} 0 {VB + 0.01}",
                      f"vin_{name} in_{name} 0 {VB - 0.01}",
                      f"x_{name} ip_{name} in_{name} ck_{name} en op_{name} on_{name} vdd_{name} 0 {kind}",
                      f"xwp_{name} op_{name} 0 cparasitic c=10f",
                      f"xwn_{name} on_{name} 0 cparasitic c=10f"]
            cases.append(name)
    deck.add("\n".join(lines))
    deck.add(".op")
    return deck, cases


def disabled_power(cases, outputs, currents, vdd):
    """Largest supply power of a disabled comparator over the cases.

    outputs holds outp and outn of each case, which must rest low and high,
    and currents the supply source's current, negative while it delivers.
    """
    if not cases:
        raise measure.MeasureError("no disabled cases")
    worst = 0.0
    for name in cases:
        if name not in outputs or name not in currents:
            raise measure.MeasureError(f"the disabled case {name} has no operating point")
        high, low = outputs[name]
        values = [high, low, currents[name]]
        if not all(np.isfinite(value) for value in values):
            raise measure.MeasureError(f"the disabled case {name} holds NaN or infinite values")
        if high > 0.1 * vdd or low < 0.9 * vdd:
            raise measure.MeasureError(f"disabled, {name} rests with outp at {high:.3f} V and outn at {low:.3f} V")
        worst = max(worst, -currents[name] * vdd)
    return worst


# mismatch runs

def sar_gain(period, cycles, strobe_at, strobe_width, full_range):
    """Integration rate of the successive approximation, cycle by cycle.

    The input starts at zero, and after each decision it steps against that
    decision by half the range, then a quarter and so on.
    """
    gain = [(0, 0)]
    for j in range(cycles):
        begin = START + j * period + strobe_at
        size = full_range / 2 ** (j + 1) / strobe_width
        gain += [(begin, 0), (begin + 1e-12, size), (begin + strobe_width, size),
                 (begin + strobe_width + 1e-12, 0)]
    return gain


def sar_start(full_range):
    """A quarter of the last step, so that no tried input is exactly zero.

    A comparator without mismatch would sit on its metastable point there.
    """
    return full_range / 2 ** (SAR_CYCLES + 2)


def sar_deck(title, vdd, sources, clock_node, span, samples, period, clock_at, strobe_at, step):
    """Mismatch deck in which every sample's input follows its own
    successive approximation. samples(k, level) gives sample k's lines, with
    level the expression of the differential input it is to be driven to."""
    gain = sar_gain(period, SAR_CYCLES, strobe_at, 0.1e-9, span)
    lines = [f"""{title}, {SAMPLES} mismatch samples
{mismatch_header()}{cells_include()}
vvdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
{sources}vgain gain 0 {pwl(gain)}
"""]
    for k in range(SAMPLES):
        lines.append(f"""rck{k} clk_src {clock_node}{k} 200
xwc{k} {clock_node}{k} 0 cparasitic c=15f
bsar{k} 0 level{k} i={{v(gain)*(v(outp{k})>v(outn{k}) ? -1 : 1)}}
csar{k} level{k} 0 1
rsar{k} level{k} 0 1e12
{samples(k, f"(v(level{k})+{sar_start(span)})")}xwp{k} outp{k} 0 cparasitic c=15f
xwn{k} outn{k} 0 cparasitic c=15f
""")
    saves = " ".join(f"v(inp{k}) v(inn{k}) v(outp{k}) v(outn{k})" for k in range(SAMPLES))
    lines.append(f""".options method=trap
.save v({clock_node}0) {saves}
.tran {step:.0e} {START + SAR_CYCLES * period:.6e} 0 {step:.0e}
.end
""")
    return "".join(lines), [START + j * period + clock_at for j in range(SAR_CYCLES)], strobe_at - clock_at


def residue_mismatch_deck(vdd, centre):
    """Each sample's inputs driven about centre through 100 ohm, set while rclk is low."""
    period = RESIDUE_SAR_PERIOD
    clock_at, strobe_at = 1.3e-9, 2.15e-9
    clock = [(0, 0)]
    for j in range(SAR_CYCLES):
        begin = START + j * period
        clock += [(begin + clock_at, 0), (begin + clock_at + EDGE, vdd),
                  (begin + period - 0.05e-9, vdd), (begin + period - 0.05e-9 + EDGE, 0)]

    def sample(k, level):
        return f"""bsp{k} sp{k} 0 v={{{centre:.5f}+0.5*{level}}}
bsn{k} sn{k} 0 v={{{centre:.5f}-0.5*{level}}}
rsp{k} sp{k} inp{k} 100
rsn{k} sn{k} inn{k} 100
xdut{k} inp{k} inn{k} rclk{k} en outp{k} outn{k} vdd 0 strongarm
"""
    return sar_deck("lace-tank residue comparator offset", vdd, f"vclk clk_src 0 {pwl(clock)}\n", "rclk",
                    RESIDUE_RANGE, sample, period, clock_at, strobe_at, RESIDUE_SAR_STEP)


def polarity_mismatch_deck(vdd, centre):
    """Each sample on taps at centre, driven through the tank's impedance as seen through the
    coupling capacitors."""
    period = POLARITY_SAR_PERIOD
    clock_at, strobe_at = 0.4e-9, 1.4e-9
    clock = [(0, 0)]
    for j in range(SAR_CYCLES):
        begin = START + j * period
        clock += [(begin + clock_at, 0), (begin + clock_at + EDGE, vdd),
                  (begin + period - 0.9e-9, vdd), (begin + period - 0.9e-9 + EDGE, 0)]

    def sample(k, level):
        return f"""bsp{k} sp{k} 0 v={{{centre:.5f}+0.5*{level}}}
bsn{k} sn{k} 0 v={{{centre:.5f}-0.5*{level}}}
rtp{k} sp{k} inp{k} {TAP_SOURCE}
rtn{k} sn{k} inn{k} {TAP_SOURCE}
xdut{k} inp{k} inn{k} pclk{k} en outp{k} outn{k} vdd 0 polarity
"""
    return sar_deck("lace-tank polarity comparator offset", vdd, f"vclk clk_src 0 {pwl(clock)}\n",
                    "pclk", POLARITY_RANGE, sample, period, clock_at, strobe_at, POLARITY_SAR_STEP)


def flip_point(inputs, outputs, vdd):
    """Input midway between the largest input decided low and the smallest decided high.

    outputs is the differential output at the strobe. A read that has not
    reached half of vdd either way is still regenerating, so its input lies on
    the offset, and it stands for the offset when the decided reads all fall
    on one side of it.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.ndim != 1 or len(inputs) < 2:
        raise measure.MeasureError("inputs and outputs must be two equal lists of two or more")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise measure.MeasureError("the inputs or outputs hold NaN or infinite values")
    decided = np.abs(outputs) >= vdd / 2
    open_reads = inputs[~decided]
    inputs, decisions = inputs[decided], outputs[decided] > 0
    if not decisions.any() or decisions.all():
        if len(open_reads) == 1 and len(inputs):
            side = inputs.min() > open_reads[0] if decisions.all() else inputs.max() < open_reads[0]
            if side:
                return float(open_reads[0])
        raise measure.MeasureError("the decisions never change, so the offset lies outside the search")
    below, above = inputs[~decisions].max(), inputs[decisions].min()
    if below >= above:
        raise measure.MeasureError(f"an input of {below * 1e3:.4f} mV decided low while "
                                   f"{above * 1e3:.4f} mV decided high")
    return 0.5 * (below + above)


def offset_spread(offsets):
    """Absolute mean plus three sample standard deviations."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or len(offsets) < 3 or not np.all(np.isfinite(offsets)):
        raise measure.MeasureError("at least three finite offsets are needed")
    return abs(offsets.mean()) + 3 * offsets.std(ddof=1)


def analyse_mismatch(raw, reads, wait, vdd):
    t = np.asarray(raw["time"])
    offsets = []
    for k in range(SAMPLES):
        difference = np.asarray(raw[f"v(inp{k})"]) - np.asarray(raw[f"v(inn{k})"])
        out = np.asarray(raw[f"v(outp{k})"]) - np.asarray(raw[f"v(outn{k})"])
        inputs = np.interp(np.array(reads) - 20e-12, t, difference)
        settled = np.interp(np.array(reads) + wait, t, out)
        try:
            offsets.append(flip_point(inputs, settled, vdd))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"sample {k}: {error}") from None
    return np.array(offsets)


def main():
    started = time.process_time()
    vdd = spice.param("vdd")
    folder = spice.run_dir("comparator")
    netlist = netlist_text()
    cpu = 0.0
    log = lambda text: print(f"# {text}", file=sys.stderr, flush=True)  # noqa: E731
    residue_devices = measure.lv_devices(netlist + decks.CELL_INSTANCES, ["xresidue"])
    polarity_devices = measure.lv_devices(netlist + decks.CELL_INSTANCES, ["xpolarity"])
    saves = measure.save_lines(residue_devices + polarity_devices)
    worst = []

    # residue decision on the cell's preset capacitors
    raw = decks.run(lambda: residue_deck(vdd, saves), "residue", folder)
    cpu += raw.cpu_seconds
    t = np.asarray(raw["time"])
    residue = analyse_residue(t, raw["v(rclk)"], raw["v(res_p)"], raw["v(res_n)"], raw["v(res)"],
                              raw["v(resb)"], raw["v(xshare.preset)"], vdd, RESIDUE_CYCLES,
                              RESIDUE_PERIOD, CLOSE_LEVEL)
    if residue["wrong"]:
        raise measure.MeasureError(f"{residue['wrong']} wrong residue decisions")
    magnitudes = np.abs(residue["inputs"])
    if magnitudes.min() < RESIDUE_INPUT[0] or magnitudes.max() > RESIDUE_INPUT[1]:
        raise measure.MeasureError(f"the residue inputs of {magnitudes.min() * 1e3:.3f} to "
                                   f"{magnitudes.max() * 1e3:.3f} mV lie outside "
                                   f"{RESIDUE_INPUT[0] * 1e3:.2f} to {RESIDUE_INPUT[1] * 1e3:.2f} mV")
    vb = float(np.mean(np.asarray(raw["v(vb)"])))
    worst += [measure.lv_max(raw, residue_devices), measure.lv_max(raw, polarity_devices)]
    log(f"residue decisions on {magnitudes.min() * 1e3:.3f} to {magnitudes.max() * 1e3:.3f} mV, "
        f"vb {vb:.4f} V")

    # the oscillator's taps at both band ends
    aims = {}
    for code in POLARITY_CODES:
        aims[code] = aim_taps(code, vdd, saves, folder)
        cpu += aims[code]["cpu"]
        worst += [measure.lv_max(aims[code]["raw"], devices) for devices in (residue_devices, polarity_devices)]
        a = aims[code]
        log(f"code {code}: taps {a['amplitude']:.4f} V differential peak, {a['low']:.4f} to {a['high']:.4f} V, "
            f"vt {a['vt']:.4f} V, tank {1e-9 / a['tank_period']:.4f} GHz, window {a['delay'] * 1e12:.1f} ps "
            f"after clk, pclk {a['pclk_delay'] * 1e12:+.1f} ps after its centre, taps "
            f"{a['tap_delay'] * 1e12:+.2f} ps after the tank")

    # sampling instant from single windows at the narrower band end
    code = POLARITY_CODES[0]
    tried, reads = [], []
    rise = first_read(aims[code])
    while rise is not None:
        raw, read = polarity_read(code, aims[code], rise, vdd, saves, folder, f"read{len(tried)}",
                                  through=not tried)
        cpu += raw.cpu_seconds
        worst += [measure.lv_max(raw, residue_devices), measure.lv_max(raw, polarity_devices)]
        offset, high, delay = read
        decision = "did not decide" if high is None else f"decided {'high' if high else 'low'} in {delay * 1e12:.1f} ps"
        log(f"read {len(tried)}: tap crossing {offset * 1e12:+6.2f} ps after pclk, {decision}")
        # a read whose taps do not cross within half a period of pclk says nothing of the instant
        if not -aims[code]["period"] / 4 < offset < aims[code]["period"] / 2:
            raise measure.MeasureError(f"the read at {rise * 1e9:.4f} ns has the taps cross "
                                       f"{offset * 1e12:.1f} ps after pclk, outside the half period after it")
        tried.append((rise, offset, high))
        reads.append(read)
        rise = next_read(tried)
    instant, resolution = sampling_flip(reads)
    nearest = [read for read in reads if abs(read[0] - instant) <= resolution / 2 + 1e-15 and read[1] is not None]
    polarity_delay = max(delay for _, _, delay in nearest)

    # input load in both clock phases over the taps' own levels
    centre = np.mean([a["vt"] for a in aims.values()])
    swing = max(max(a["high"] - centre, centre - a["low"]) for a in aims.values())
    # a case's DC levels do not depend on the side that carries the AC source
    deck, cases = admittance_deck(vdd, "op", centre, swing, sides=("p",))
    raw = spice.run(deck, "admittance_op", folder=folder)
    cpu += raw.cpu_seconds
    levels = {(level, state): (float(raw[f"v(x{k}.fn)"][0]), float(raw[f"v(x{k}.fp)"][0]))
              for k, _, level, state in cases}
    deck, cases = admittance_deck(vdd, "ac", centre, swing, guesses=operating_points(raw, cases))
    states = {k: levels[(level, state)] for k, _, level, state in cases}
    raw = spice.run(deck, "admittance_ac", folder=folder)
    cpu += raw.cpu_seconds
    admittances = {}
    for k, side, *_ in cases:
        admittances[k] = -complex(np.asarray(raw[f"i(vt{side}{k})"])[0])
    cap_change, conductance_change, cap_low, cap_high = admittance_changes(cases, states, admittances, vdd)

    # both comparators disabled
    deck, cases = disabled_deck(vdd, centre)
    raw = spice.run(deck, "disabled", folder=folder)
    cpu += raw.cpu_seconds
    outputs = {name: (float(raw[f"v(op_{name})"][0]), float(raw[f"v(on_{name})"][0])) for name in cases}
    currents = {name: float(raw[f"i(vvdd_{name})"][0]) for name in cases}
    disabled = disabled_power(cases, outputs, currents, vdd)

    # offsets from the mismatch samples
    text, reads_at, wait = residue_mismatch_deck(vdd, vb)
    raw = spice.run(text, "residue_mismatch", folder=folder)
    cpu += raw.cpu_seconds
    residue_offsets = analyse_mismatch(raw, reads_at, wait, vdd)
    text, reads_at, wait = polarity_mismatch_deck(vdd, centre)
    raw = spice.run(text, "polarity_mismatch", folder=folder)
    cpu += raw.cpu_seconds
    polarity_offsets = analyse_mismatch(raw, reads_at, wait, vdd)
    residue_offset = offset_spread(residue_offsets)
    polarity_offset = offset_spread(polarity_offsets)
    late_signal = min(a["amplitude"] * np.sin(2 * np.pi * LATE_READ / a["tank_period"]) for a in aims.values())

    device = max(worst, key=lambda entry: entry[0])
    log(f"polarity input {cap_low * 1e15:.1f} to {cap_high * 1e15:.1f} fF a side, offset means "
        f"{residue_offsets.mean() * 1e3:.3f} and {polarity_offsets.mean() * 1e3:.3f} mV, "
        f"30 ps late read {late_signal * 1e3:.2f} mV, lv {device[0]:.4f} V at {device[1]} {device[2]}")
    print(f"decision_ps = {residue['delay'] * 1e12:.1f}")
    print(f"preset_margin_ps = {residue['margin'] * 1e12:.1f}")
    print(f"residue_offset_mv = {residue_offset * 1e3:.3f}")
    print(f"polarity_instant_ps = {instant * 1e12:.1f}")
    print(f"polarity_instant_bracket_ps = {resolution * 1e12:.1f}")
    print(f"polarity_decision_ps = {polarity_delay * 1e12:.1f}")
    print(f"polarity_cap_change_ff = {cap_change * 1e15:.3f}")
    print(f"polarity_conductance_change_ms = {conductance_change * 1e3:.4f}")
    print(f"polarity_offset_mv = {polarity_offset * 1e3:.3f}")
    print(f"tap_amplitude_v = {min(a['amplitude'] for a in aims.values()):.4f}")
    print(f"polarity_margin = {late_signal / polarity_offset:.3f}")
    print(f"disabled_nw = {disabled * 1e9:.1f}")
    print(f"lv_max_v = {device[0]:.4f}")
    print(f"cpu_s = {cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"comparator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
