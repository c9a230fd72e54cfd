import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deser  # noqa: E402
from lacetank import spice  # noqa: E402
from lacetank.measure import MeasureError  # noqa: E402

VDD = 1.2


def record(levels):
    return spice.Raw({f"v({node})": np.array([value]) for node, value in levels.items()})


def test_nodes_at_the_rails_pass():
    raw = record({"x1.a": 0.02, "x1.b": 1.19, "x1.c": -0.01, "x1.d": 1.23})
    assert deser.off_rail(raw, ["x1.a", "x1.b", "x1.c", "x1.d"], VDD) == []


def test_node_between_the_rails_is_found():
    raw = record({"x1.a": 0.0, "x1.b": 0.6, "x1.c": 1.2})
    assert deser.off_rail(raw, ["x1.a", "x1.b", "x1.c"], VDD) == [("x1.b", 0.6)]


def test_margin_is_a_fraction_of_vdd():
    # 0.15 V is off the rail at 10% of vdd and on it at 20%
    raw = record({"x1.a": 0.15, "x1.b": 1.05})
    assert deser.off_rail(raw, ["x1.a", "x1.b"], VDD) == [("x1.a", 0.15), ("x1.b", 1.05)]
    assert deser.off_rail(raw, ["x1.a", "x1.b"], VDD, margin=0.2) == []


def test_missing_node_fails():
    raw = record({"x1.a": 0.0})
    with pytest.raises(spice.SimulationError):
        deser.off_rail(raw, ["x1.a", "x1.b"], VDD)


def test_garbled_values_fail():
    raw = spice.Raw({"v(x1.a)": np.array([np.nan]), "v(x1.b)": np.array([0.0, 1.2]),
                     "v(x1.c)": np.array([])})
    for node in ("x1.a", "x1.b", "x1.c"):
        with pytest.raises(MeasureError):
            deser.off_rail(raw, [node], VDD)
