import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("model_bench_sweep", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_drifts_reach_the_measured_drift_in_whole_units():
    drifts = bench.relock_drifts(42.0, -366.0)
    assert drifts[0] == 0.0
    assert drifts[1] == pytest.approx(42.0)
    assert drifts[-2] == pytest.approx(336.0)
    assert drifts[-1] == pytest.approx(366.0)
    assert len(drifts) == 10
    assert drifts == bench.relock_drifts(42.0, 366.0)


def test_drifts_reach_the_design_drift_when_the_measured_one_is_small():
    drifts = bench.relock_drifts(40.0, 77.0)
    assert drifts[-1] == pytest.approx(250.0)
    assert drifts[-2] == pytest.approx(240.0)
    assert bench.relock_drifts(50.0, 0.0) == pytest.approx([50.0 * k for k in range(6)])


def test_drifts_refuse_a_missing_or_reversed_unit():
    for unit, drift in ((0.0, 100.0), (-42.0, 100.0), (float("nan"), 100.0), (42.0, float("inf"))):
        with pytest.raises(bench.BenchError):
            bench.relock_drifts(unit, drift)


def test_starts_lie_at_mid_range_and_both_hop_thresholds():
    assert bench.relock_starts(40) == [0, 22, -22]
    assert bench.relock_starts(41) == [0, 22, -22]
    for step in (0, 7, 40.0, None):
        with pytest.raises(bench.BenchError):
            bench.relock_starts(step)
