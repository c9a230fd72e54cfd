import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lacetank import measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias"]
OUTPUTS = ("vco", "div", "buf")
SETTLED = 0.02
RAMP = 10e-9
STARTUP_BY = 2e-6
LP_ON = 3e-6
LP_OFF = 4e-6
STOP = 5e-6

DUT = "x1 en lp vb vt ib_vco ib_div ib_buf vcc vdd 0 bias\n"


def netlist_text():
    """Subcircuits of the cell, as the deck includes them."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS)


def loads():
    """Each output into its own diode-connected npn, vb into the cell's decoupling."""
    lines = []
    for name in OUTPUTS:
        lines.append(f"vsense_{name} ib_{name} load_{name} 0")
        lines.append(f"xload_{name} load_{name} load_{name} 0 0 npn13G2 Nx=1")
        lines.append(f"xwire_{name} ib_{name} 0 cparasitic c=20f")
    lines.append("xdecap vb 0 cap_cmim w=18u l=18u")
    lines.append("xwire_vb vb 0 cparasitic c=20f")
    return "\n".join(lines)


def logic_source(name, points):
    """A logic level through 2.2 kohm of rppd, as a logic output drives it."""
    return (f"v{name}_src {name}_src 0 pwl({points})\n"
            f"xr{name} {name}_src {name} 0 rppd w=0.5u l=4u\n")


SAVES = (".save i(vvcc) i(vvdd) v(vb) v(vcc) "
         + " ".join(f"i(vsense_{name})" for name in OUTPUTS))


def operating_deck(lp):
    deck = spice.Deck(f"lace-tank bias operating point, lp {int(lp)}", cells=CELLS)
    deck.add(f"""
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vlp lp 0 {'{vdd}' if lp else 0}
{DUT}
{loads()}
{SAVES}
.op
""")
    return deck


def startup_deck(vdd, saves):
    # every node starts at 0 V and both supplies ramp together
    lp_points = (f"0 0 {LP_ON:.4e} 0 {LP_ON + 20e-12:.4e} {vdd} "
                 f"{LP_OFF:.4e} {vdd} {LP_OFF + 20e-12:.4e} 0")
    deck = spice.Deck("lace-tank bias start-up", cells=CELLS)
    deck.add(f"""
vvcc vcc 0 pwl(0 0 {RAMP:.1e} {{vcc}})
vvdd vdd 0 pwl(0 0 {RAMP:.1e} {{vdd}})
{logic_source("en", f"0 0 {RAMP:.1e} {vdd}")}
{logic_source("lp", lp_points)}
{DUT}
{loads()}
{SAVES}
{saves}
.options method=trap
.tran 1n {STOP:.1e} 0 2n uic
""")
    return deck


def output_currents(raw):
    return {name: float(np.asarray(raw[f"i(vsense_{name})"])[-1]) for name in OUTPUTS}


def supply_power(raw, vdd, vcc):
    return float(-vcc * np.asarray(raw["i(vvcc)"])[-1] - vdd * np.asarray(raw["i(vvdd)"])[-1])


def settled_after(t, values, target, start):
    """First time after start from which values stay within SETTLED of target."""
    keep = t >= start
    t, values = t[keep], values[keep]
    outside = np.flatnonzero(np.abs(values - target) > SETTLED * abs(target))
    if len(outside) == 0:
        return t[0]
    if outside[-1] == len(t) - 1:
        return np.inf
    return t[outside[-1] + 1]


def main():
    started = time.process_time()
    vdd, vcc = spice.param("vdd"), spice.param("vcc")
    folder = spice.run_dir("bias")
    cpu = 0.0

    devices = measure.lv_devices(netlist_text() + DUT, ["x1"])

    active = spice.run(operating_deck(False), "active", folder=folder)
    low_power = spice.run(operating_deck(True), "lp", folder=folder)
    ramp = spice.run(startup_deck(vdd, measure.save_lines(devices)), "startup", folder=folder)
    cpu += active.cpu_seconds + low_power.cpu_seconds + ramp.cpu_seconds

    currents = output_currents(active)
    vb = float(np.asarray(active["v(vb)"])[-1])
    spread = (max(currents.values()) - min(currents.values())) / np.mean(list(currents.values()))

    # start-up, lp and wake-up, each against the operating point
    t = np.asarray(ramp["time"])
    tracks = [(np.asarray(ramp[f"i(vsense_{name})"]), currents[name]) for name in OUTPUTS]
    tracks.append((np.asarray(ramp["v(vb)"]), vb))
    first = t < LP_ON
    startup = max(settled_after(t[first], values[first], target, 0.0) for values, target in tracks)
    wake = max(settled_after(t, values, target, LP_OFF) for values, target in tracks)
    in_lp = (t > LP_ON + 0.5e-6) & (t < LP_OFF)
    leak = max(float(np.max(np.abs(values[in_lp]))) for values, _ in tracks[:3])
    vb_lp = float(np.min(tracks[3][0][in_lp]))
    startup_ok = (startup <= STARTUP_BY and np.isfinite(wake)
                  and leak < 0.01 * min(currents.values()) and vb_lp > (1 - SETTLED) * vb)

    # the cell has no sg13_lv device today, and any added later is checked here
    lv = measure.lv_max(ramp, devices)[0] if devices else 0.0
    print(f"# {len(devices)} sg13_lv devices, lp leaves {leak * 1e9:.2f} nA an output "
          f"and vb at {vb_lp:.4f} V", file=sys.stderr)

    for name in OUTPUTS:
        print(f"ib_{name}_ua = {currents[name] * 1e6:.2f}")
    print(f"ib_spread_pct = {spread * 100:.3f}")
    print(f"vb_v = {vb:.4f}")
    print(f"power_active_mw = {supply_power(active, vdd, vcc) * 1e3:.4f}")
    print(f"power_lp_uw = {supply_power(low_power, vdd, vcc) * 1e6:.2f}")
    print(f"startup_ok = {int(startup_ok)}")
    print(f"startup_ns = {startup * 1e9:.1f}")
    print(f"wake_ns = {(wake - LP_OFF) * 1e9:.1f}")
    print(f"lv_max_v = {lv:.3f}")
    print(f"cpu_s = {cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
