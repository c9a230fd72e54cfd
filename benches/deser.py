import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lacetank import decks, measure, spice  # noqa: E402

CELLS = ["deser"]
TREF = 1 / 156.25e6
CYCLES = 14
FIRST_EDGE = 1e-9
EDGE = 40e-12
STEP = 5e-12
SEED = 5

# res changes at the earliest time the comparators allow, pol just before the
# next capture, so one run covers the hold and the setup side of the lanes
RES_CHANGE = 100e-12
POL_CHANGE = TREF - 300e-12

DUT = "x1 clk res pol half res0 res1 pol0 pol1 vdd 0 deser\n"
OUTPUTS = ["res0", "res1", "pol0", "pol1"]


def netlist_text():
    return decks.netlist_text(CELLS)


def pattern():
    rng = np.random.default_rng(SEED)
    return rng.integers(0, 2, CYCLES), rng.integers(0, 2, CYCLES)


def clock_source(vdd):
    # the driver inverts, so the source carries the complement of clk
    changes = []
    for k in range(CYCLES):
        rise = FIRST_EDGE + k * TREF
        changes += [(rise, 0), (rise + TREF / 2, vdd)]
    return decks.pwl(decks.steps(vdd, changes, EDGE))


def data_source(bits, change, vdd):
    """bits[k] is the value captured at clk edge k and changes `change` after edge k - 1."""
    levels = [vdd * (1 - bit) for bit in bits]
    changes = [(FIRST_EDGE + (k - 1) * TREF + change, levels[k])
               for k in range(1, CYCLES) if levels[k] != levels[k - 1]]
    return decks.pwl(decks.steps(levels[0], changes, EDGE))


def deser_deck(vdd, res, pol, saves):
    deck = spice.Deck("lace-tank deserialiser", cells=CELLS)
    deck.add(f"""
.include {decks.standard_cells()}
{decks.supply("vdd")}
{decks.supply("vlogic", "vdd")}

* squared reference and comparator outputs through kit inverters
vclk clk_src 0 {clock_source(vdd)}
vres res_src 0 {data_source(res, RES_CHANGE, vdd)}
vpol pol_src 0 {data_source(pol, POL_CHANGE, vdd)}
xdclk clk clk_src vlogic 0 sg13g2_inv_4
xdres res res_src vlogic 0 sg13g2_inv_1
xdpol pol pol_src vlogic 0 sg13g2_inv_1
{DUT}
* logic flops on half, with wire loads
xq0 q_res0 qn_res0 half res0 vlogic vlogic 0 sg13g2_dfrbp_1
xq1 q_res1 qn_res1 half res1 vlogic vlogic 0 sg13g2_dfrbp_1
xq2 q_pol0 qn_pol0 half pol0 vlogic vlogic 0 sg13g2_dfrbp_1
xq3 q_pol1 qn_pol1 half pol1 vlogic vlogic 0 sg13g2_dfrbp_1
xwhalf half 0 cparasitic c=20f
xwres0 res0 0 cparasitic c=5f
xwres1 res1 0 cparasitic c=5f
xwpol0 pol0 0 cparasitic c=5f
xwpol1 pol1 0 cparasitic c=5f

.options method=trap
.save v(clk) v(res) v(pol) v(half) v(res0) v(res1) v(pol0) v(pol1)
.save v(q_res0) v(q_res1) v(q_pol0) v(q_pol1) i(vvdd)
{saves}
.tran {STEP:.0e} {FIRST_EDGE + CYCLES * TREF:.5e} 0 {STEP:.0e}
""")
    return deck


def stopped_deck(vdd, clock_level):
    """Operating point with the clock stopped at one level and the data held, without a shunt."""
    deck = spice.Deck(f"lace-tank deserialiser with clk stopped {'high' if clock_level else 'low'}",
                      cells=CELLS)
    deck.add(f"""
.include {decks.standard_cells()}
{decks.supply("vdd")}
{decks.supply("vlogic", "vdd")}
vclk clk_src 0 {vdd - clock_level}
vres res_src 0 0
vpol pol_src 0 {vdd}
xdclk clk clk_src vlogic 0 sg13g2_inv_4
xdres res res_src vlogic 0 sg13g2_inv_1
xdpol pol pol_src vlogic 0 sg13g2_inv_1
{DUT}
xq0 q_res0 qn_res0 half res0 vlogic vlogic 0 sg13g2_dfrbp_1
xq1 q_res1 qn_res1 half res1 vlogic vlogic 0 sg13g2_dfrbp_1
xq2 q_pol0 qn_pol0 half pol0 vlogic vlogic 0 sg13g2_dfrbp_1
xq3 q_pol1 qn_pol1 half pol1 vlogic vlogic 0 sg13g2_dfrbp_1
.op
""")
    return deck


def off_rail(raw, nodes, vdd, margin=0.1):
    """Nodes that the operating point leaves more than margin times vdd from both rails."""
    found = []
    for node in nodes:
        values = np.real(np.asarray(raw[f"v({node})"], dtype=complex))
        if values.ndim != 1 or len(values) != 1 or not np.isfinite(values[0]):
            raise measure.MeasureError(f"v({node}) is not one finite operating-point value")
        value = float(values[0])
        if min(abs(value), abs(value - vdd)) > margin * vdd:
            found.append((node, value))
    return found


def analyse(raw, vdd, res, pol):
    t = np.asarray(raw["time"])
    wave = {name: np.asarray(raw[f"v({name})"]) for name in
            ["clk", "half"] + OUTPUTS + [f"q_{name}" for name in OUTPUTS]}
    edges = measure.crossings(t, wave["clk"], vdd / 2, "rising")
    halves = measure.crossings(t, wave["half"], vdd / 2, "rising")
    if len(edges) != CYCLES:
        raise measure.MeasureError(f"{len(edges)} clk edges, {CYCLES} expected")

    changes = {}
    for name in OUTPUTS:
        try:
            changes[name] = measure.crossings(t, wave[name], vdd / 2, "both")
        except measure.MeasureError:
            changes[name] = np.empty(0)

    words, errors, setup, hold = 0, 0, [], []
    for number, edge in enumerate(halves[:-1]):
        newer = int(np.searchsorted(edges, edge)) - 1
        # the first words hold samples from before the start
        if newer < 2:
            continue
        expected = {"res0": res[newer - 1], "res1": res[newer],
                    "pol0": pol[newer - 1], "pol1": pol[newer]}
        # what the logic captured, read just before its next edge
        read = halves[number + 1] - 50e-12
        captured = {name: int(np.interp(read, t, wave[f"q_{name}"]) > vdd / 2) for name in OUTPUTS}
        words += 1
        errors += int(any(captured[name] != expected[name] for name in OUTPUTS))
        for name in OUTPUTS:
            before = changes[name][changes[name] < edge]
            after = changes[name][changes[name] > edge]
            if len(before):
                setup.append(edge - before[-1])
            if len(after):
                hold.append(after[0] - edge)
    if words < 4 or not setup or not hold:
        raise measure.MeasureError(f"only {words} words could be checked")

    first, last = edges[2], edges[-1]
    window = (t >= first) & (t <= last)
    supply = -np.trapezoid(np.asarray(raw["i(vvdd)"])[window], t[window]) / (last - first)
    delay = np.array([h - edges[edges < h][-1] for h in halves if np.any(edges < h)])
    return dict(words=words, errors=errors, setup=min(setup), hold=min(hold),
                power=supply * vdd, half_delay=float(np.mean(delay)))


def main():
    started = time.process_time()
    vdd = spice.param("vdd")
    folder = spice.run_dir("deser")
    devices = measure.lv_devices(netlist_text() + DUT, ["x1"])
    res, pol = pattern()

    raw = spice.run(deser_deck(vdd, res, pol, measure.save_lines(devices)), "deser", folder=folder)
    result = analyse(raw, vdd, res, pol)
    worst = measure.lv_max(raw, devices)
    cpu = raw.cpu_seconds

    # every node must be held by a gate or a closed keeper with the clock stopped
    nodes = sorted({node for device in devices for node in device.nodes} - {"0"})
    stopped = []
    for level in (0.0, vdd):
        record = spice.run(stopped_deck(vdd, level), f"stopped_{'high' if level else 'low'}", folder=folder)
        cpu += record.cpu_seconds
        stopped += off_rail(record, nodes, vdd)
    for node, value in stopped:
        print(f"# {node} at {value:.3f} V with the clock stopped", file=sys.stderr)

    print(f"# {result['words']} words checked, half rises {result['half_delay'] * 1e12:.0f} ps "
          f"after clk rises, lv {worst[0]:.4f} V at {worst[1]} {worst[2]}, "
          f"{raw.cpu_seconds:.1f} s", file=sys.stderr)

    print(f"deser_errors = {result['errors']}")
    print(f"setup_margin_ps = {result['setup'] * 1e12:.0f}")
    print(f"hold_margin_ps = {result['hold'] * 1e12:.0f}")
    print(f"power_uw = {result['power'] * 1e6:.1f}")
    print(f"lv_max_v = {worst[0]:.4f}")
    print(f"stopped_off_rail = {len(stopped)}")
    print(f"cpu_s = {cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"deser bench failed: {error}", file=sys.stderr)
        sys.exit(1)
