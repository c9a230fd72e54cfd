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

# input frequency and tank amplitude (V, single-ended peak) of each run
RUNS = [(5.0e9, 0.45), (4.6e9, 0.6), (5.45e9, 0.3)]
STEPS_PER_CYCLE = 100

# Inputs of the speed search at the smallest tank swing, in the order they
# are tried: the row's own 6 GHz always, then from the top down, so that the
# search ends at the first that divides.
FMAX_STEPS = [6e9, 10e9, 8e9]
FMAX_AMPLITUDE = 0.3
FMAX_STEPS_PER_CYCLE = 50

DUT = """
x1 inp inn en ib d4_p d4_n vcc 0 cmldiv4
x2 d4_p d4_n en div vdd 0 tspcdiv8
"""


def netlist_text():
    return decks.netlist_text(CELLS)


def divider_deck(frequency, amplitude, steps_per_cycle, saves):
    stop = SETTLE + (PERIODS + 2.2) * RATIO / frequency
    step = 1 / (steps_per_cycle * frequency)
    deck = spice.Deck(f"lace-tank divider at {frequency / 1e9:g} GHz", cells=CELLS)
    deck.add(f"""
* supplies, with the bias cell and the load gates apart
{decks.supply("vcc")}
{decks.supply("vdd")}
{decks.supply("vload", "vdd")}
{decks.supply("bias_supply", "vcc")}
{decks.supply("bias_logic", "vdd")}

* ib from the bias cell
{decks.bias_cell("bias_supply", ib_div="ib", spare=("ib_vco", "ib_buf"), logic_node="bias_logic")}

* tank stand-in, a differential sine at vcc through 100 ohm of rppd
vsp src_p 0 sin({{vcc}} {amplitude} {frequency:.6e} 0 0 0)
vsn src_n 0 sin({{vcc}} {amplitude} {frequency:.6e} 0 0 180)
xrsp src_p feed_p 0 rppd w=1u l=0.13u
xrsn src_n feed_n 0 rppd w=1u l=0.13u
vsense_p feed_p inp 0
vsense_n feed_n inn 0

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
.save v(inp) v(inn) v(div) i(vvcc) i(vvdd) i(vsense_p) i(vsense_n)
{saves}
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
""")
    return deck


def div_edges(raw, vdd):
    """Rising div edges after settling, less the first one.

    The simulation starts with the dividers balanced on their trip points, so
    the first edge of the last stage comes up to half an input cycle off.
    """
    t = raw["time"]
    try:
        edges = measure.crossings(t, raw["v(div)"], vdd / 2, "rising")
    except measure.MeasureError:
        return np.empty(0)
    return edges[edges > SETTLE][1:]


def divides(raw, vdd, frequency):
    """True when every div period holds exactly 32 input cycles."""
    edges = div_edges(raw, vdd)
    if len(edges) < PERIODS + 1:
        return False, edges
    cycles = np.diff(edges) * frequency
    return bool(np.all(np.abs(cycles - RATIO) < 0.5)), edges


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
    saves = measure.save_lines(devices)
    cpu = 0.0

    def log(text):
        print(f"# {text}", file=sys.stderr, flush=True)

    all_divide = True
    lv_worst = (0.0, None, None)
    figures = {}
    for index, (frequency, amplitude) in enumerate(RUNS):
        raw = spice.run(divider_deck(frequency, amplitude, STEPS_PER_CYCLE, saves), f"run{index}",
                        folder=folder)
        cpu += raw.cpu_seconds
        ok, edges = divides(raw, vdd, frequency)
        all_divide &= ok
        worst = measure.lv_max(raw, devices)
        lv_worst = max(lv_worst, worst, key=lambda item: item[0])
        log(f"{frequency / 1e9:g} GHz at {amplitude} V: divides {ok}, "
            f"{len(edges)} div edges, lv {worst[0]:.4f} V at {worst[1]}, "
            f"{raw.cpu_seconds:.1f} s")
        if index == 0:
            t = raw["time"]
            start, stop = (edges[0], edges[-1]) if len(edges) >= 2 else (SETTLE, t[-1])
            figures["power_cml_mw"] = -vcc * mean_over(t, raw["i(vvcc)"], start, stop) * 1e3
            figures["power_tspc_mw"] = -vdd * mean_over(t, raw["i(vvdd)"], start, stop) * 1e3
            figures["input_cap_ff"] = input_capacitance(raw, frequency, start, stop) * 1e15

    # highest of a few fixed inputs that divides, at the smallest tank swing
    def divides_at(frequency):
        nonlocal cpu
        raw = spice.run(divider_deck(frequency, FMAX_AMPLITUDE, FMAX_STEPS_PER_CYCLE, ""),
                        f"fmax_{frequency / 1e9:g}ghz", folder=folder)
        cpu += raw.cpu_seconds
        ok, _ = divides(raw, vdd, frequency)
        log(f"{frequency / 1e9:g} GHz at {FMAX_AMPLITUDE} V: divides {ok}, {raw.cpu_seconds:.1f} s")
        return ok

    lowest = max(frequency for frequency, _ in RUNS)
    f_max = speed_search(FMAX_STEPS, divides_at, lowest) if all_divide else 0.0

    print(f"div_ok = {int(all_divide)}")
    print(f"f_max_ghz = {f_max / 1e9:g}")
    print(f"power_cml_mw = {figures['power_cml_mw']:.3f}")
    print(f"power_tspc_mw = {figures['power_tspc_mw']:.3f}")
    print(f"lv_max_v = {lv_worst[0]:.4f}")
    print(f"input_cap_ff = {figures['input_cap_ff']:.2f}")
    print(f"cpu_s = {cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
