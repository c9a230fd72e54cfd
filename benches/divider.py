import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lacetank import decks, measure, spice  # noqa: E402

CELLS = ["cmldiv4", "tspcdiv8", "bias"]
RATIO = 32
SETTLE = 1e-9
PERIODS = 2
STEPS_PER_CYCLE = 100

# Division at the band ends and the middle, each at its tank amplitude (V,
# single-ended peak), then the speed search's lowest input, in one transient
# whose input steps up in frequency with a continuous phase. The first three
# give div_ok and the device voltage, and the middle gives the power and the
# input capacitance. The step is a hundredth of the fastest division input's
# cycle, where the device voltage at ff reads within 0.1 mV of 200 steps.
SWEEP = [(4.6e9, 0.6), (5.0e9, 0.45), (5.45e9, 0.3), (6e9, 0.3)]
DIVISION = 3
MIDDLE = 1

# The first segment holds the start and PERIODS div periods after its first
# edge, and every later one PERIODS div periods that end within it, the
# first of which began at the input before.
FIRST_PERIODS = PERIODS + 1.3
LATER_PERIODS = PERIODS + 0.1

# input cycles after the last segment, so that the CML output has an edge
# after the last div edge and that edge can be counted
TAIL_CYCLES = 8

# Inputs of the speed search at the smallest tank swing, in the order they
# are tried: the row's own 6 GHz, from the sweep, then from the top down, each
# from its own start at 50 steps a cycle, so that the search ends at the
# first that divides.
FMAX_STEPS = [6e9, 10e9, 8e9]
FMAX_AMPLITUDE = 0.3
FMAX_STEPS_PER_CYCLE = 50

DUT = """
x1 inp inn en ib d4_p d4_n vcc 0 cmldiv4
x2 d4_p d4_n en div vdd 0 tspcdiv8
"""


def netlist_text():
    return decks.netlist_text(CELLS)


def schedule(inputs):
    """(start, frequency, amplitude) segments for the given inputs, and the stop time."""
    segments = []
    end = 0.0
    for index, (frequency, amplitude) in enumerate(inputs):
        segments.append((end, frequency, amplitude))
        end = (SETTLE + FIRST_PERIODS * RATIO / frequency if index == 0
               else end + LATER_PERIODS * RATIO / frequency)
    return segments, end + TAIL_CYCLES / inputs[-1][0]


def divider_deck(title, inputs, step, saves):
    segments, stop = schedule(inputs)
    deck = spice.Deck(f"lace-tank divider, {title}", cells=CELLS)
    deck.add(f"""
* supplies, with the bias cell and the load gates apart
{decks.supply("vcc")}
{decks.supply("vdd")}
{decks.supply("vload", "vdd")}
{decks.supply("bias_supply", "vcc")}
{decks.supply("bias_logic", "vdd")}

* ib from the bias cell
{decks.bias_cell("bias_supply", ib_div="ib", spare=("ib_vco", "ib_buf"), logic_node="bias_logic")}

* tank stand-in
{decks.tank_sweep(segments, stop)}
* enable from a logic output
{decks.logic_output("en", "{vdd}")}
{DUT}
* wires between the blocks and two gates on div
xwd4p d4_p 0 cparasitic c=15f
xwd4n d4_n 0 cparasitic c=15f
xwdiv div 0 cparasitic c=10f
xlp1 load1 div vload vload sg13_lv_pmos w=0.84u l=0.13u
xln1 load1 div 0 0 sg13_lv_nmos w=0.42u l=0.13u
xlp2 load2 div vload vload sg13_lv_pmos w=0.84u l=0.13u
xln2 load2 div 0 0 sg13_lv_nmos w=0.42u l=0.13u
xwload1 load1 0 cparasitic c=3f
xwload2 load2 0 cparasitic c=3f

.options method=trap
.save v(inp) v(inn) v(d4_p) v(d4_n) v(div) i(vvcc) i(vvdd) i(vsense_p) i(vsense_n)
{saves}
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
""")
    return deck, segments


def rising_edges(raw, node, level):
    """Rising crossings of node after settling.

    The dividers start balanced on their trip points, and their first edges
    come up to half an input cycle off. The count in two stages allows that,
    because a div period is counted in CML output periods, and those are
    counted only from the first div edge on.
    """
    t = raw["time"]
    value = raw[f"v({node}_p)"] - raw[f"v({node}_n)"] if node == "d4" else raw[f"v({node})"]
    try:
        edges = measure.crossings(t, value, level, "rising")
    except measure.MeasureError:
        return np.empty(0)
    return edges[edges > SETTLE]


def div_edges(raw, vdd):
    return rising_edges(raw, "div", vdd / 2)


def quarter_edges(raw):
    return rising_edges(raw, "d4", 0.0)


def increasing(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError(f"the {name} edges are not one increasing record")
    return edges


def segment_division(div, quarter, segments, stop):
    """Whether each segment divides by 32, and the div edges within it.

    Each CML output period must hold 4 input cycles, counted on the input's
    phase, and each div period 8 CML output periods, counted on their
    interpolated edges. Counted in two stages, a step of the input moves a
    period's count by a stage's latency times the step, under 0.3 at ss,
    where the 1.3 ns of both stages together would move a count of 32 input
    cycles by 0.5 to 0.7. A period belongs to the segment in which it ends,
    so a divider that fails above some input fails first in that input's
    segment, and a segment divides when PERIODS div periods or more end
    within it and every period that ends there counts right.
    """
    div, quarter = increasing(div, "div"), increasing(quarter, "CML output")
    bounds = [start for start, _, _ in segments[1:]] + [stop]
    if len(quarter):
        div = div[div < quarter[-1]]
    if len(quarter) < 2 or len(div) < 2:
        return [(False, div[(div >= start) & (div <= end)]) for (start, _, _), end in zip(segments, bounds)]
    quarter_cycles = np.diff(decks.sweep_cycles(segments, quarter))
    div_cycles = np.diff(np.interp(div, quarter, np.arange(len(quarter)), left=np.nan, right=np.nan))
    results = []
    for (start, _, _), end in zip(segments, bounds):
        mine = (div[1:] > start) & (div[1:] <= end)
        quarters = (quarter[1:] > max(start, div[0])) & (quarter[1:] <= end)
        ok = bool(mine.sum() >= PERIODS
                  and np.all(np.abs(div_cycles[mine] - RATIO / 4) < 0.5)
                  and np.all(np.abs(quarter_cycles[quarters] - 4) < 0.5))
        results.append((ok, div[(div >= start) & (div <= end)]))
    return results


def until(raw, stop):
    """The record's vectors up to stop."""
    keep = np.asarray(raw["time"]) <= stop
    return {name: np.asarray(values)[keep] for name, values in raw.items()}


def mean_over(t, values, start, stop):
    keep = (t >= start) & (t <= stop)
    return np.trapezoid(values[keep], t[keep]) / (t[keep][-1] - t[keep][0])


def input_capacitance(raw, frequency, start, stop):
    """Capacitance of each input at the fundamental, from the port current."""
    t = raw["time"]
    grid = np.linspace(start, stop, 20001)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    values = []
    for side in ("p", "n"):
        current = np.interp(grid, t, raw[f"i(vsense_{side})"])
        voltage = np.interp(grid, t, raw[f"v(in{side})"])
        admittance = np.mean(current * phasor) / np.mean((voltage - voltage.mean()) * phasor)
        values.append(admittance.imag / (2 * np.pi * frequency))
    return float(np.mean(values))


def speed_search(frequencies, divides_at, lowest):
    """The highest of frequencies that divides, lowest when the first of them fails.

    The first is always tried, and the rest from the top down, so the search
    stops at the first of them that divides.
    """
    if list(frequencies[1:]) != sorted(frequencies[1:], reverse=True) or min(frequencies) != frequencies[0]:
        raise measure.MeasureError("the speed search needs its lowest input first, then the rest from the top")
    if not divides_at(frequencies[0]):
        return lowest
    for frequency in frequencies[1:]:
        if divides_at(frequency):
            return frequency
    return frequencies[0]


def main():
    started = time.process_time()
    vdd, vcc = spice.param("vdd"), spice.param("vcc")
    folder = spice.run_dir("divider")
    devices = measure.lv_devices(netlist_text() + DUT, ["x1", "x2"])
    cpu = 0.0

    def log(text):
        print(f"# {text}", file=sys.stderr, flush=True)

    step = 1 / (STEPS_PER_CYCLE * max(frequency for frequency, _ in SWEEP[:DIVISION]))
    deck, segments = divider_deck("division sweep", SWEEP, step, measure.save_lines(devices))
    raw = spice.run(deck, "sweep", folder=folder)
    cpu += raw.cpu_seconds
    results = segment_division(div_edges(raw, vdd), quarter_edges(raw), segments, float(raw["time"][-1]))
    lv_worst = measure.lv_max(until(raw, segments[DIVISION][0]), devices)
    for (frequency, amplitude), (ok, edges) in zip(SWEEP, results):
        log(f"{frequency / 1e9:g} GHz at {amplitude} V: divides {ok}, {len(edges)} div edges")
    log(f"division: lv {lv_worst[0]:.4f} V at {lv_worst[1]}; sweep {raw.cpu_seconds:.1f} s")
    all_divide = all(ok for ok, _ in results[:DIVISION])

    # power and input load once the amplitude has moved to the middle's
    frequency = SWEEP[MIDDLE][0]
    edges = results[MIDDLE][1]
    edges = edges[edges >= segments[MIDDLE][0] + 1 / frequency]
    if len(edges) < 2:
        raise measure.MeasureError("no whole div period at the middle of the band")
    t = raw["time"]
    start, stop = edges[0], edges[-1]
    power_cml = -vcc * mean_over(t, raw["i(vvcc)"], start, stop)
    power_tspc = -vdd * mean_over(t, raw["i(vvdd)"], start, stop)
    input_cap = input_capacitance(raw, frequency, start, stop)

    # highest of a few fixed inputs that divides, at the smallest tank swing
    def divides_at(frequency):
        nonlocal cpu
        swept = [index for index, (value, _) in enumerate(SWEEP) if value == frequency]
        if swept:
            return results[swept[0]][0]
        deck, segments = divider_deck(f"speed at {frequency / 1e9:g} GHz", [(frequency, FMAX_AMPLITUDE)],
                                      1 / (FMAX_STEPS_PER_CYCLE * frequency), "")
        raw = spice.run(deck, f"fmax_{frequency / 1e9:g}ghz", folder=folder)
        cpu += raw.cpu_seconds
        ok, _ = segment_division(div_edges(raw, vdd), quarter_edges(raw), segments, float(raw["time"][-1]))[0]
        log(f"{frequency / 1e9:g} GHz at {FMAX_AMPLITUDE} V: divides {ok}, {raw.cpu_seconds:.1f} s")
        return ok

    lowest = max(frequency for frequency, _ in SWEEP[:DIVISION])
    f_max = speed_search(FMAX_STEPS, divides_at, lowest) if all_divide else 0.0

    print(f"div_ok = {int(all_divide)}")
    print(f"f_max_ghz = {f_max / 1e9:g}")
    print(f"power_cml_mw = {power_cml * 1e3:.3f}")
    print(f"power_tspc_mw = {power_tspc * 1e3:.3f}")
    print(f"lv_max_v = {lv_worst[0]:.4f}")
    print(f"input_cap_ff = {input_cap * 1e15:.2f}")
    print(f"cpu_s = {cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
