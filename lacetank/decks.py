import os
from pathlib import Path

from lacetank import spice

ROOT = Path(__file__).resolve().parent.parent


def netlist_text(cells):
    """Subcircuits of the listed cells, as the bench's deck includes them."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells)


def standard_cells():
    """The kit's standard cells, for logic that loads or drives a block."""
    return spice.kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def supply(node, level=None):
    """A source on node at the corner's level of vcc or vdd (node's own name by default)."""
    return f"v{node} {node} 0 {{{level or node}}}"


def level(value):
    return value if isinstance(value, str) else f"{value:g}"


def pwl(points):
    """A PWL source from (time, level) pairs, a level being a number or a deck expression."""
    return "pwl(" + " ".join(f"{time:.5e} {level(value)}" for time, value in points) + ")"


def steps(start, changes, edge):
    """Points of a level that starts at start and moves to each (time, level) of changes within edge."""
    points = [(0.0, start)]
    present = start
    for time, value in changes:
        points += [(time, present), (time + edge, value)]
        present = value
    return points


def logic_output(node, source):
    """A logic level on node through 2.2 kohm of rppd, as a logic output drives it."""
    return (f"v{node}_src {node}_src 0 {source}\n"
            f"xr{node} {node}_src {node} 0 rppd w=0.5u l=4u")


def bias_cell(supply_node, ib_vco="ib_vco", ib_div="ib_div", ib_buf="ib_buf", vb="vb", vt="vt", spare=(),
              logic_node="vdd"):
    """The bias cell on and out of low power, its outputs on the named nodes with 20 fF of wire each.

    An output named in spare feeds a diode-connected npn, the input of the
    mirror that the absent block would have.
    """
    outputs = (ib_vco, ib_div, ib_buf)
    lines = [f"xbias bias_on bias_lp {vb} {vt} {' '.join(outputs)} {supply_node} {logic_node} 0 bias",
             "vbias_on bias_on 0 {vdd}",
             "vbias_lp bias_lp 0 0"]
    lines += [f"xw{node} {node} 0 cparasitic c=20f" for node in outputs]
    lines += [f"xmirror_{node} {node} {node} 0 0 npn13G2 Nx=1" for node in spare]
    return "\n".join(lines)
