"""Deck text that several benches share."""

import os
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FINE_UNITS = 63
ENABLES = ("en_bias", "lp", "en_ref", "en_osc", "en_share", "en_div", "en_buf", "en_comp")
EDGE = 30e-12


def netlist_text(cells):
    """Subcircuits of the listed cells, as a deck includes them."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells)


def logical_lines(text):
    """Netlist lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def supplies(vdd, vcc, ramp=None):
    """Both supplies, static or ramped from 0 V."""
    if ramp is None:
        return f"vvcc vcc 0 {vcc}\nvvdd vdd 0 {vdd}\n"
    return (f"vvcc vcc 0 pwl(0 0 {ramp:.1e} {vcc})\n"
            f"vvdd vdd 0 pwl(0 0 {ramp:.1e} {vdd})\n")


def drive(name, value, vdd):
    """A logic output through a kit resistor of about 2 kohm, static or a
    list of (time, level) steps with 30 ps edges."""
    if np.isscalar(value):
        source = f"{value * vdd:.3f}"
    else:
        points = [f"0 {value[0][1] * vdd:.3f}"]
        for (_, before), (at, after) in zip(value, value[1:]):
            points.append(f"{at:.4e} {before * vdd:.3f} {at + EDGE:.4e} {after * vdd:.3f}")
        source = f"pwl({' '.join(points)})"
    return (f"v{name}_src {name}_src 0 {source}\n"
            f"xr{name}_out {name}_src {name} 0 rppd w=0.5u l=3.9u\n")


def coarse_drive(coarse, vdd):
    """Static coarse code lines."""
    return "".join(drive(f"c{k}", (coarse >> k) & 1, vdd) for k in range(7))


def lacetank_instance(enables=ENABLES):
    """The top level with the ADC sampler on its output and a gate on the divider."""
    coarse_ports = " ".join(f"c{k}" for k in range(7))
    fine_ports = " ".join(f"f{k}" for k in range(FINE_UNITS))
    return (f"xlt ref_in clk_p clk_n half res0 res1 pol0 pol1 div {coarse_ports}\n"
            f"+ {fine_ports} fd\n"
            f"+ {' '.join(enables)} vcc vdd 0 lacetank\n"
            "cload_p clk_p 0 150f\n"
            "cload_n clk_n 0 150f\n"
            "cdiv div 0 10f\n")


def tracking_lines(preset, vdd, reset_release, load_release, enable_at=None, run_length=4):
    """The logic's tracking loop alone in d_cosim, out of reset at reset_release,
    loading the preset on the clk_half edges until load_release, and
    tracking from enable_at (never when None)."""
    fine_ports = " ".join(f"f{k}" for k in range(FINE_UNITS))
    enable = 0 if enable_at is None else [(0.0, 0), (enable_at, 1)]
    return "".join([
        f".include {ROOT / 'benches' / 'cosim' / 'tracking.cir'}\n",
        drive("rst_n", [(0.0, 0), (reset_release, 1)], vdd),
        drive("load", [(0.0, 1), (load_release, 0)], vdd),
        drive("enable", enable, vdd),
        f"xlogic half rst_n res0 res1 pol0 pol1 enable load\n+ {fine_ports} fd vdd 0 "
        f"tracking preset={preset:.4f} run_length={run_length}\n",
    ])
