import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lacetank import decks, measure, spice  # noqa: E402

CELLS = ["cmlbuf", "bias"]
FOUT = 5.0e9
SETTLE = 2e-9
MEASURE = 1.2e-9
STEP = 1e-12

# tank amplitude, V single-ended peak, of each run
AMPLITUDES = {"low": 0.3, "high": 0.6}

DUT = "x1 inp inn en ib outp outn vcc 0 cmlbuf\n"


def netlist_text():
    return decks.netlist_text(CELLS)


def buffer_deck(amplitude, enabled, saves):
    deck = spice.Deck(f"lace-tank output buffer, tank {amplitude} V, en {int(enabled)}",
                      cells=CELLS)
    deck.add(f"""
* supplies, with the bias cell apart
{decks.supply("vcc")}
{decks.supply("bias_supply", "vcc")}
{decks.supply("bias_logic", "vdd")}

* ib from the bias cell
{decks.bias_cell("bias_supply", ib_buf="ib", spare=("ib_vco", "ib_div"), logic_node="bias_logic")}

* tank stand-in, a differential sine at vcc through 100 ohm of rppd
vsp sp 0 sin({{vcc}} {amplitude} {FOUT:.6e} 0 0 0)
vsn sn 0 sin({{vcc}} {amplitude} {FOUT:.6e} 0 0 180)
xrsp sp sp_r 0 rppd w=1u l=0.13u
xrsn sn sn_r 0 rppd w=1u l=0.13u
vsensep sp_r inp 0
vsensen sn_r inn 0

* enable from a logic output
{decks.logic_output("en", "{vdd}" if enabled else "0")}
{DUT}
* ADC sampler, 150 fF a side, and 20 fF of wire
xsamplep outp 0 cparasitic c=150f
xsamplen outn 0 cparasitic c=150f
xwoutp outp 0 cparasitic c=20f
xwoutn outn 0 cparasitic c=20f

.options method=trap
.save v(sp) v(sn) v(inp) v(inn) v(outp) v(outn) i(vvcc) i(vsensep) i(vsensen)
{saves}
.tran {STEP:.0e} {SETTLE + MEASURE:.4e} 0 {STEP:.0e}
""")
    return deck


def mean_over(t, values, start, stop):
    keep = (t >= start) & (t <= stop)
    return np.trapezoid(values[keep], t[keep]) / (t[keep][-1] - t[keep][0])


def input_capacitance(raw, start, stop):
    """Capacitance of each input at the fundamental, from the port current."""
    t = raw["time"]
    grid = np.linspace(start, stop, 20001)
    phasor = np.exp(-2j * np.pi * FOUT * grid)
    values = []
    for side in ("p", "n"):
        current = np.interp(grid, t, raw[f"i(vsense{side})"])
        voltage = np.interp(grid, t, raw[f"v(in{side})"])
        admittance = np.mean(current * phasor) / np.mean((voltage - voltage.mean()) * phasor)
        values.append(admittance.imag / (2 * np.pi * FOUT))
    return max(values)


def output_figures(raw):
    """Differential swing and the slowest 20 to 80% edge over whole output cycles."""
    t = np.asarray(raw["time"])
    out = np.asarray(raw["v(outp)"]) - np.asarray(raw["v(outn)"])
    keep = t >= SETTLE
    t, out = t[keep], out[keep]
    rises = measure.crossings(t, out, 0.0, "rising")
    if len(rises) < 3:
        raise measure.MeasureError("fewer than three output cycles after settling")
    whole = (t >= rises[0]) & (t <= rises[-1])
    low, high = float(out[whole].min()), float(out[whole].max())
    swing = high - low
    edges = []
    for direction, start_level, end_level in (("rising", 0.2, 0.8), ("falling", 0.8, 0.2)):
        starts = measure.crossings(t, out, low + start_level * swing, direction)
        ends = measure.crossings(t, out, low + end_level * swing, direction)
        for start in starts[(starts >= rises[0]) & (starts <= rises[-1])]:
            later = ends[ends > start]
            if len(later):
                edges.append(later[0] - start)
    if not edges:
        raise measure.MeasureError("no complete output edge")
    return swing, max(edges), (rises[0], rises[-1])


def main():
    started = time.process_time()
    vcc = spice.param("vcc")
    folder = spice.run_dir("buffer")
    devices = measure.lv_devices(netlist_text() + DUT, ["x1"])
    saves = measure.save_lines(devices)
    cpu = 0.0

    results = {}
    lv_worst = 0.0
    for name, amplitude in AMPLITUDES.items():
        raw = spice.run(buffer_deck(amplitude, True, saves), name, folder=folder)
        cpu += raw.cpu_seconds
        swing, edge, (start, stop) = output_figures(raw)
        t = np.asarray(raw["time"])
        power = -vcc * mean_over(t, np.asarray(raw["i(vvcc)"]), start, stop)
        results[name] = dict(swing=swing, edge=edge, power=power,
                             cin=input_capacitance(raw, start, stop))
        if devices:
            lv_worst = max(lv_worst, measure.lv_max(raw, devices)[0])
        print(f"# tank {amplitude} V: {swing:.3f} Vppd, edge {edge * 1e12:.1f} ps, "
              f"{power * 1e3:.2f} mW, input {results[name]['cin'] * 1e15:.1f} fF, "
              f"{raw.cpu_seconds:.1f} s", file=sys.stderr)

    # en low, with the tank still swinging
    raw = spice.run(buffer_deck(AMPLITUDES["high"], False, saves), "off", folder=folder)
    cpu += raw.cpu_seconds
    t = np.asarray(raw["time"])
    off_power = -vcc * mean_over(t, np.asarray(raw["i(vvcc)"]), SETTLE, t[-1])
    out = np.asarray(raw["v(outp)"]) - np.asarray(raw["v(outn)"])
    off_swing = float(np.ptp(out[t >= SETTLE]))
    if devices:
        lv_worst = max(lv_worst, measure.lv_max(raw, devices)[0])

    print(f"swing_vppd = {min(r['swing'] for r in results.values()):.3f}")
    print(f"swing_high_vppd = {results['high']['swing']:.3f}")
    print(f"edge_ps = {max(r['edge'] for r in results.values()) * 1e12:.1f}")
    print(f"power_mw = {max(r['power'] for r in results.values()) * 1e3:.3f}")
    print(f"input_cap_ff = {max(r['cin'] for r in results.values()) * 1e15:.1f}")
    print(f"power_off_uw = {off_power * 1e6:.2f}")
    print(f"off_swing_mvppd = {off_swing * 1e3:.2f}")
    print(f"lv_max_v = {lv_worst:.4f}")
    print(f"cpu_s = {cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"buffer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
