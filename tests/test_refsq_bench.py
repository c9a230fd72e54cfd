import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import refsq  # noqa: E402
from lacetank.measure import MeasureError  # noqa: E402

PERIOD = refsq.TREF
SOURCE = 1e-9 + PERIOD * np.arange(8)


def test_delay_after_the_crossing():
    edges = SOURCE[:-1] + 0.1 * PERIOD
    assert refsq.edge_delays(SOURCE, edges, PERIOD) == pytest.approx(np.full(7, 0.1 * PERIOD))


def test_edge_ahead_of_its_crossing_is_a_negative_delay():
    edges = SOURCE[1:] - 40e-12
    assert refsq.edge_delays(SOURCE, edges, PERIOD) == pytest.approx(np.full(7, -40e-12))


def test_delays_keep_their_order_and_sign():
    edges = SOURCE[2:5] + np.array([30e-12, -60e-12, 120e-12])
    assert refsq.edge_delays(SOURCE, edges, PERIOD) == pytest.approx([30e-12, -60e-12, 120e-12])
    assert refsq.edge_delays(SOURCE, edges[::-1], PERIOD) == pytest.approx([120e-12, -60e-12, 30e-12])


def test_edge_outside_the_crossings_fails():
    with pytest.raises(MeasureError):
        refsq.edge_delays(SOURCE, [SOURCE[0] - 0.6 * PERIOD], PERIOD)
    with pytest.raises(MeasureError):
        refsq.edge_delays(SOURCE, [SOURCE[-1] + 0.6 * PERIOD], PERIOD)


def test_garbled_crossings_fail():
    with pytest.raises(MeasureError):
        refsq.edge_delays(SOURCE, [np.nan], PERIOD)
    with pytest.raises(MeasureError):
        refsq.edge_delays(SOURCE[:1], [SOURCE[0]], PERIOD)
    with pytest.raises(MeasureError):
        refsq.edge_delays(np.delete(SOURCE, 3), SOURCE[:2] + 1e-12, PERIOD)
    with pytest.raises(MeasureError):
        refsq.edge_delays(SOURCE, [], PERIOD)
    # a period off by a factor of 2
    with pytest.raises(MeasureError):
        refsq.edge_delays(SOURCE, SOURCE[:2] + 1e-12, PERIOD / 2)
