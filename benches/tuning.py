import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lacetank import measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["coil", "vco", "share", "polarity", "cmldiv4", "cmlbuf", "bias"]
FINE_UNITS = 63

# Every transient measures fine code 0, then all 63 fine units. The lowest band
# also turns the dither unit on before the fine step, for the lowest frequency,
# and off after it, for its band edge.
FINE_0 = (1.3e-9, 2.05e-9)
STEP = 2.05e-9
SETTLE = 1.8e-9
LENGTH = 0.75e-9
DITHER_SETTLE = 0.35e-9
EDGE = 30e-12

# Absolute frequencies come from 200 steps a cycle. The adjacent bands only
# give ratios, so 50 steps a cycle serve there.
ABSOLUTE = [0, 64, 127]
LOWEST = 127
PAIRS = [(0, 1), (31, 32), (63, 64), (95, 96), (126, 127)]

# Half the differential .ic (V). It puts a DC current in the coil, from which
# the tank rings up to within 3% of its final amplitude at every code in one
# cycle. The values were found at each corner, and others take the typical one.
START_OFFSET = {"tt": 0.0137, "ss": 0.0156, "ff": 0.0112}

# Self-heating (K) of the pair and of the tail while the tank oscillates, at
# the top and the bottom of the range. Starting the thermal nodes there saves
# a settling of 7 ns that moves the frequency by about 100 ppm/K.
PAIR_HEATING = (1.99, 2.52)
TAIL_HEATING = (0.63, 0.54)

PORTS = ("tank_p tank_n " + " ".join(f"c{k}" for k in range(7)) + " "
         + " ".join(f"f{k}" for k in range(FINE_UNITS)) + " fd en ib vcc vdd 0")
DUT = f"xvco {PORTS} vco\n"


def netlist_text():
    """Subcircuits of the listed cells, as the deck includes them."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS)


def schedule(dither):
    """Switching times of the dither unit and the fine units, and the windows."""
    windows = {"fine0": FINE_0}
    dither_steps = []
    start = STEP
    if dither:
        dither_steps.append(start)
        windows["dither"] = (start + DITHER_SETTLE, start + DITHER_SETTLE + LENGTH)
        start = windows["dither"][1]
    fine_step = start
    windows["fine63"] = (start + SETTLE, start + SETTLE + LENGTH)
    if dither:
        windows["lowest"] = windows.pop("fine63")
        start = windows["lowest"][1]
        dither_steps.append(start)
        windows["fine63"] = (start + DITHER_SETTLE, start + DITHER_SETTLE + LENGTH)
    return dither_steps, fine_step, windows


def step_source(times):
    """A logic level that toggles at the given times, starting low."""
    if not times:
        return "dc 0"
    points = ["0 0"]
    level = 0
    for time in times:
        points.append(f"{time:.4e} {{{'vdd' if level else 0}}}")
        level = 1 - level
        points.append(f"{time + EDGE:.4e} {{{'vdd' if level else 0}}}")
    return f"pwl({' '.join(points)})"


def tuning_deck(code, dither, step, saves):
    dither_steps, fine_step, windows = schedule(dither)
    stop = max(bounds[1] for bounds in windows.values())
    deck = spice.Deck(f"lace-tank oscillator at coarse code {code}", cells=CELLS)
    fine = step_source([fine_step])
    dither_drive = step_source(dither_steps)
    coarse = "\n".join(f"vc{k} c{k}_drive 0 {{{'vdd' if code >> k & 1 else 0}}}\n"
                       f"rc{k} c{k}_drive c{k} 250" for k in range(7))
    units = "\n".join(f"rf{k} fine_drive f{k} 1k" for k in range(FINE_UNITS))
    vcc = spice.param("vcc")
    offset = START_OFFSET.get(spice.corner(), START_OFFSET["tt"])
    share = code / 127
    pair = PAIR_HEATING[0] + share * (PAIR_HEATING[1] - PAIR_HEATING[0])
    tail = TAIL_HEATING[0] + share * (TAIL_HEATING[1] - TAIL_HEATING[0])
    deck.add(f"""
* supplies, with ib apart so that vcc carries the oscillator alone
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
vbias bias_supply 0 {{vcc}}
iib bias_supply ib 100u

* control bits from logic outputs, 250 ohm for the wide coarse switch gates
* and 1 kohm elsewhere
ven en_drive 0 {{vdd}}
ren en_drive en 1k
{coarse}
vfine fine_drive 0 {fine}
{units}
vdither fd_drive 0 {dither_drive}
rfd fd_drive fd 1k

xcoil tank_p tank_n vcc coil
{DUT}
* real loads: charge-sharing cell with its switches off and the polarity
* comparator on its taps, CML divider and buffer,
* on a supply of their own so that vcc carries the oscillator alone
vloads loads 0 {{vcc}}
xbias bias_on lp vb vt ib_share ib_div ib_buf loads vdd 0 bias
vbias_on bias_on 0 {{vdd}}
vlp lp 0 0
rib_share ib_share 0 8k
vwin win 0 0
vpre pre 0 {{vdd}}
xshare tank_p tank_n win pre vb vt res_p res_n tap_p tap_n vdd 0 share
vpclk pclk 0 0
xpolarity tap_p tap_n pclk pol polb vdd 0 polarity
xwtp tap_p 0 cparasitic c=5f
xwtn tap_n 0 cparasitic c=5f
xdiv4 tank_p tank_n en ib_div d4_p d4_n loads 0 cmldiv4
xd4p d4_p 0 cap_cmim w=5u l=5u
xd4n d4_n 0 cap_cmim w=5u l=5u
xbuf tank_p tank_n en ib_buf clk_p clk_n loads 0 cmlbuf
cbufp clk_p 0 150f
cbufn clk_n 0 150f

* estimated wire loads
xwp tank_p 0 cparasitic c=20f
xwn tank_n 0 cparasitic c=20f

.ic v(tank_p)={vcc + offset:.4f} v(tank_n)={vcc - offset:.4f}
.ic v(xvco.xq1.t)={pair:.3f} v(xvco.xq2.t)={pair:.3f} v(xvco.xq4.t)={tail:.3f}
.options method=trap
.save v(tank_p) v(tank_n) i(vvcc) i(vvdd)
{saves}
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
""")
    return deck


def window(raw, bounds):
    """Frequency, single-ended amplitude and supply currents over one window."""
    t = raw["time"]
    difference = raw["v(tank_p)"] - raw["v(tank_n)"]
    rises = measure.crossings(t, difference, 0.0, "rising")
    rises = rises[(rises >= bounds[0]) & (rises <= bounds[1])]
    if len(rises) < 3:
        raise measure.MeasureError(
            f"only {len(rises)} rising crossings from {bounds[0] * 1e9:.2f} to {bounds[1] * 1e9:.2f} ns")
    keep = (t >= rises[0]) & (t <= rises[-1])
    span = t[keep][-1] - t[keep][0]
    tank = raw["v(tank_p)"][keep]
    return dict(
        frequency=(len(rises) - 1) / (rises[-1] - rises[0]),
        amplitude=(tank.max() - tank.min()) / 2,
        icc=-np.trapezoid(raw["i(vvcc)"][keep], t[keep]) / span,
        idd=-np.trapezoid(raw["i(vvdd)"][keep], t[keep]) / span,
    )


def main():
    started = time.process_time()
    vcc, vdd = spice.param("vcc"), spice.param("vdd")
    folder = spice.run_dir("tuning")
    devices = measure.lv_devices(netlist_text() + DUT, ["xvco"])
    saves = measure.save_lines(devices)
    cpu = 0.0
    lv_worst = (0.0, None, None)

    def log(text):
        print(f"# {text}", file=sys.stderr, flush=True)

    def simulate(code, dither, steps_per_cycle):
        nonlocal cpu, lv_worst
        step = 1 / (steps_per_cycle * 5e9)
        raw = spice.run(tuning_deck(code, dither, step, saves),
                        f"c{code}_{steps_per_cycle}", folder=folder)
        cpu += raw.cpu_seconds
        worst = measure.lv_max(raw, devices)
        lv_worst = max(lv_worst, worst, key=lambda item: item[0])
        windows = schedule(dither)[2]
        result = {name: window(raw, bounds) for name, bounds in windows.items()}
        log(f"coarse {code} at {steps_per_cycle} steps a cycle: " + ", ".join(
            f"{name} {item['frequency'] / 1e9:.5f} GHz" for name, item in result.items())
            + f", {result['fine0']['amplitude']:.3f} V, lv {worst[0]:.3f} V at {worst[1]}, "
            f"{raw.cpu_seconds:.1f} s")
        return result

    # band ends and the middle at 200 steps a cycle
    absolute = {code: simulate(code, code == LOWEST, 200) for code in ABSOLUTE}

    # adjacent bands at 50 steps a cycle
    relative = {}
    for pair in PAIRS:
        for code in pair:
            if code not in relative:
                relative[code] = simulate(code, False, 50)
    overlaps = []
    for lower, upper in PAIRS:
        top_band, next_band = relative[lower], relative[upper]
        widths = [top_band["fine0"]["frequency"] - top_band["fine63"]["frequency"],
                  next_band["fine0"]["frequency"] - next_band["fine63"]["frequency"]]
        shared = next_band["fine0"]["frequency"] - top_band["fine63"]["frequency"]
        overlaps.append(shared / max(widths))
        log(f"coarse {lower} to {upper}: overlap {overlaps[-1]:.3f} of a band")

    def unit_ppm(result):
        return (result["fine0"]["frequency"] / result["fine63"]["frequency"] - 1) / FINE_UNITS * 1e6

    units = [unit_ppm(absolute[code]) for code in (0, LOWEST)]
    bottom = {name: item["frequency"] for name, item in absolute[LOWEST].items()}
    windows = [item for result in absolute.values() for item in result.values()]
    print(f"f_highest_ghz = {absolute[0]['fine0']['frequency'] / 1e9:.5f}")
    print(f"f_lowest_ghz = {bottom['lowest'] / 1e9:.5f}")
    print(f"overlap_min = {min(overlaps):.3f}")
    print(f"lv_max_v = {lv_worst[0]:.3f}")
    print(f"unit_ppm_min = {min(units):.1f}")
    print(f"unit_ppm_max = {max(units):.1f}")
    print(f"unit_ppm_mid = {unit_ppm(absolute[64]):.1f}")
    print(f"power_mw = {max(item['icc'] for item in windows) * vcc * 1e3:.2f}")
    print(f"power_vdd_mw = {max(item['idd'] for item in windows) * vdd * 1e3:.2f}")
    print(f"amplitude_v = {min(item['amplitude'] for item in windows):.3f}")
    print(f"amplitude_max_v = {max(item['amplitude'] for item in windows):.3f}")
    for code in ABSOLUTE:
        print(f"f_c{code}_fine0_ghz = {absolute[code]['fine0']['frequency'] / 1e9:.5f}")
        print(f"f_c{code}_fine63_ghz = {absolute[code]['fine63']['frequency'] / 1e9:.5f}")
    print(f"cpu_s = {cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
