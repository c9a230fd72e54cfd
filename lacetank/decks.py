"""Deck text that several benches share: logic drives, codes, supplies, the
reference and the cells' netlist."""

import os
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
EDGE = 30e-12


def level(name, value, vdd):
    """A static logic level through 2 kohm, as a logic output drives it."""
    return f"v{name}_src {name}_src 0 {value * vdd:.3f}\nr{name}_out {name}_src {name} 2k\n"


def step(name, t_on, vdd, falling=False):
    """A logic output through 2 kohm that switches once, with a 30 ps edge."""
    low, high = (vdd, 0) if falling else (0, vdd)
    return (f"v{name}_src {name}_src 0 pwl(0 {low} {t_on:.4e} {low} {t_on + EDGE:.4e} {high})\n"
            f"r{name}_out {name}_src {name} 2k\n")


def code_lines(coarse, fine_segments, vdd):
    """Coarse code fixed, fine code as (start time, units) segments."""
    lines = [level(f"c{k}", (coarse >> k) & 1, vdd) for k in range(7)]
    for k in range(64):
        name = f"f{k}" if k < 63 else "fd"
        states = [1 if k < units else 0 for _, units in fine_segments]
        if all(state == states[0] for state in states):
            lines.append(level(name, states[0], vdd))
            continue
        points = [f"0 {states[0] * vdd:.3f}"]
        for (t, _), before, after in zip(fine_segments[1:], states, states[1:]):
            points.append(f"{t:.4e} {before * vdd:.3f} {t + EDGE:.4e} {after * vdd:.3f}")
        lines.append(f"v{name}_src {name}_src 0 pwl({' '.join(points)})\n"
                     f"r{name}_out {name}_src {name} 2k\n")
    return "".join(lines)


def supplies(vdd, vcc):
    return f"vvcc vcc 0 {vcc}\nvvdd vdd 0 {vdd}\n"


def sine_reference(frequency, power_dbm, delay):
    """Reference sine from 50 ohm into ref_in, held at its crest until the delay."""
    peak = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))
    return (f"vref ref_src 0 sin(0 {peak:.4f} {frequency:.6e} {delay:.5e} 0 90)\n"
            "rref ref_src ref_in 50\n")


def netlist_text(cells, extra=()):
    """Subcircuits of the listed cells as the deck includes them, then the extra files."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        text = Path(path).read_text()
    else:
        text = "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells)
    return text + "".join(Path(name).read_text() for name in extra)
