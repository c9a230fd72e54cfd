import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("model_bench_relock", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

from lacetank.measure import MeasureError  # noqa: E402
from model.locking import LockingError, settle_time  # noqa: E402


# error settling of the relock

def test_settle_time_of_a_known_trace():
    times = [1e-9 * k for k in range(10)]
    errors = [None, None, 5e-12, -3e-12, 1.5e-12, 2.5e-12, 1e-12, -1.9e-12, 0.5e-12, 0.0]
    assert settle_time(times, errors, 0.0) == pytest.approx(6e-9)
    assert settle_time(times, errors, 2e-9) == pytest.approx(4e-9)


def test_settle_time_counts_a_missing_tank_as_outside():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    assert settle_time(times, [0.0, None, 0.0, 0.0], 0.0) == pytest.approx(2e-9)
    assert settle_time(times, [0.0, 0.0, 0.0, 0.0], 0.0) == 0.0


def test_settle_time_sees_both_signs():
    times = [0.0, 1e-9, 2e-9]
    assert settle_time(times, [0.0, -2.1e-12, 0.0], 0.0) == pytest.approx(2e-9)
    assert settle_time(times, [0.0, 2.1e-12, 0.0], 0.0) == pytest.approx(2e-9)


def test_settle_time_refuses_an_unsettled_or_garbled_trace():
    with pytest.raises(LockingError):
        settle_time([0.0, 1e-9], [0.0, 3e-12], 0.0)
    with pytest.raises(LockingError):
        settle_time([0.0, 1e-9], [0.0, None], 0.0)
    with pytest.raises(LockingError):
        settle_time([0.0, 1e-9], [0.0], 0.0)
    with pytest.raises(LockingError):
        settle_time([0.0, 1e-9], [0.0, 0.0], 5e-9)
    with pytest.raises(LockingError):
        settle_time([0.0, float("nan")], [0.0, 0.0], 0.0)


# wake-up measurements

def test_settled_at_of_an_exponential():
    t = np.linspace(0, 100e-9, 100001)
    values = 0.35 + 0.06 * np.exp(-np.maximum(t - 1e-9, 0) / 8e-9)
    expected = 1e-9 + 8e-9 * np.log(0.06 / 1e-3)
    assert bench.settled_at(t, values, 0.35, 1e-3, 1e-9) == pytest.approx(expected, abs=2e-12)
    falling = 0.35 - 0.06 * np.exp(-np.maximum(t - 1e-9, 0) / 8e-9)
    assert bench.settled_at(t, falling, 0.35, 1e-3, 1e-9) == pytest.approx(expected, abs=2e-12)


def test_settled_at_refuses_a_trace_that_ends_outside_or_holds_nan():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(bench.BenchError):
        bench.settled_at(t, 0.35 + 0.01 * np.exp(-t / 50e-9), 0.35, 1e-3, 0.0)
    values = np.full_like(t, 0.35)
    values[500] = np.nan
    with pytest.raises(bench.BenchError):
        bench.settled_at(t, values, 0.35, 1e-3, 0.0)
    with pytest.raises(bench.BenchError):
        bench.settled_at(t, values, 0.35, 1e-3, 20e-9)


def growing_sine(amplitude=1.2, tau=2e-9, start=3e-9, step=10e-12, stop=60e-9):
    t = np.arange(0, stop, step)
    envelope = amplitude * (1 - np.exp(-np.maximum(t - start, 0) / tau))
    return t, envelope * np.sin(2 * np.pi * 4.9e9 * t + 0.3)


def test_amplitude_settled_of_a_known_envelope():
    t, difference = growing_sine()
    at, peak = bench.amplitude_settled(t, difference, 1e-9)
    assert peak == pytest.approx(1.2, rel=1e-3)
    # within 2% from start + tau ln 50, give or take one period
    assert at == pytest.approx(3e-9 + 2e-9 * np.log(50), abs=0.21e-9)
    at_slow, _ = bench.amplitude_settled(*growing_sine(tau=4e-9), 1e-9)
    assert at_slow == pytest.approx(3e-9 + 4e-9 * np.log(50), abs=0.21e-9)


def test_amplitude_settled_refuses_a_dead_or_unsettled_oscillator():
    t, difference = growing_sine(amplitude=0.01)
    with pytest.raises(bench.BenchError):
        bench.amplitude_settled(t, difference, 1e-9)
    t, difference = growing_sine(tau=30e-9)
    with pytest.raises(bench.BenchError):
        bench.amplitude_settled(t, difference, 1e-9)
    with pytest.raises(bench.BenchError):
        bench.amplitude_settled(t[:50], difference[:50], 0.0)


def clock_and_source(delays, period=6.4e-9, step=1e-12, first=0, source_period=None):
    """A square clk whose rising edges follow the source's rising crossings by the delays given."""
    t = np.arange(0, period * (len(delays) + first + 1), step)
    source = np.sin(2 * np.pi * t / (source_period or period))
    clk = np.zeros_like(t)
    for k, delay in enumerate(delays):
        rise = (k + first) * period + delay
        clk[(t >= rise) & (t < rise + period / 2)] = 1.2
    return t, clk, source


def test_edges_settled_of_known_delays():
    delays = [300e-12, 260e-12, 230e-12, 221e-12, 219e-12, 220e-12, 220e-12, 220e-12]
    t, clk, source = clock_and_source(delays)
    assert bench.edges_settled(t, clk, source, 0.0, 1.2) == pytest.approx(3 * 6.4e-9 + 221e-12, abs=2e-12)
    early = [140e-12, 180e-12, 210e-12, 219e-12, 221e-12, 220e-12, 220e-12, 220e-12]
    t, clk, source = clock_and_source(early)
    assert bench.edges_settled(t, clk, source, 0.0, 1.2) == pytest.approx(3 * 6.4e-9 + 219e-12, abs=2e-12)


def test_edges_settled_refuses_few_or_moving_edges():
    t, clk, source = clock_and_source([220e-12] * 3)
    with pytest.raises(bench.BenchError):
        bench.edges_settled(t, clk, source, 0.0, 1.2)
    t, clk, source = clock_and_source([300e-12, 280e-12, 260e-12, 240e-12, 220e-12])
    with pytest.raises(bench.BenchError):
        bench.edges_settled(t, clk, source, 0.0, 1.2)


def test_edges_settled_of_leading_edges():
    leading = [-40e-12, -20e-12, -8e-12, -4e-12, -3e-12, -3e-12, -3e-12, -3e-12]
    t, clk, source = clock_and_source(leading, first=1, step=0.25e-12)
    assert bench.edges_settled(t, clk, source, 0.0, 1.2) == pytest.approx(4 * 6.4e-9 - 4e-12, abs=1e-12)


def test_edges_settled_of_edges_straddling_the_crossing():
    # the old measure took +6.4 ns for an edge just ahead of its crossing
    from_late = [30e-12, 12e-12, 5e-12, -0.8e-12, 0.8e-12, -0.8e-12, 0.8e-12, -0.8e-12]
    t, clk, source = clock_and_source(from_late, first=1, step=0.25e-12)
    assert bench.edges_settled(t, clk, source, 0.0, 1.2) == pytest.approx(4 * 6.4e-9 - 0.8e-12, abs=1e-12)
    from_early = [-30e-12, -12e-12, -5e-12, 0.8e-12, -0.8e-12, 0.8e-12, -0.8e-12, 0.8e-12]
    t, clk, source = clock_and_source(from_early, first=1, step=0.25e-12)
    assert bench.edges_settled(t, clk, source, 0.0, 1.2) == pytest.approx(4 * 6.4e-9 + 0.8e-12, abs=1e-12)


def test_edges_settled_sees_a_late_step_of_either_sign():
    late = [0.5e-12] * 5 + [6e-12, 0.5e-12, 0.5e-12, 0.5e-12, 0.5e-12]
    t, clk, source = clock_and_source(late, first=1, step=0.25e-12)
    assert bench.edges_settled(t, clk, source, 0.0, 1.2) == pytest.approx(7 * 6.4e-9 + 0.5e-12, abs=1e-12)
    early = [0.5e-12] * 5 + [-6e-12, 0.5e-12, 0.5e-12, 0.5e-12, 0.5e-12]
    t, clk, source = clock_and_source(early, first=1, step=0.25e-12)
    assert bench.edges_settled(t, clk, source, 0.0, 1.2) == pytest.approx(7 * 6.4e-9 + 0.5e-12, abs=1e-12)


def test_edges_settled_refuses_a_garbled_source_or_clock():
    delays = [-2e-12] * 8
    t, clk, source = clock_and_source(delays, first=1, source_period=5e-9)
    with pytest.raises(MeasureError):
        bench.edges_settled(t, clk, source, 0.0, 1.2)
    t, clk, source = clock_and_source(delays, first=1)
    with pytest.raises(MeasureError):
        bench.edges_settled(t, clk, np.zeros_like(t), 0.0, 1.2)
    with pytest.raises((MeasureError, bench.BenchError)):
        bench.edges_settled(t, np.zeros_like(t), source, 0.0, 1.2)
    clk[(t > 2 * 6.4e-9) & (t < 3 * 6.4e-9)] = np.nan
    with pytest.raises((MeasureError, bench.BenchError)):
        bench.edges_settled(t, clk, source, 0.0, 1.2)


def test_noise_current_has_its_density_and_seed():
    text = bench.noise_current("noise", "tank_p", 2e-21, 3)
    assert text == bench.noise_current("noise", "tank_p", 2e-21, 3)
    assert text != bench.noise_current("noise", "tank_p", 2e-21, 4)
    values = np.array([float(point) for point in text.split("pwl(")[1].rstrip(")\n").split()[1::2]])
    assert np.std(values[:-1]) == pytest.approx(np.sqrt(2e-21 / (2 * bench.NOISE_STEP)), rel=0.1)
    assert values[-1] == 0.0


# relock records

def test_relock_records_and_the_worst():
    records = bench.relock_records(CASES / "relock_results.jsonl", 4)
    assert bench.worst_relock(records)["relock_ns"] == pytest.approx(376.6)
    assert bench.worst_relock(records[::-1])["relock_ns"] == pytest.approx(376.6)


def test_relock_records_refuse_missing_failed_or_garbled_runs(tmp_path):
    lines = (CASES / "relock_results.jsonl").read_text().splitlines()
    with pytest.raises(bench.BenchError):
        bench.relock_records(CASES / "relock_results.jsonl", 5)
    with pytest.raises(bench.BenchError):
        bench.relock_records(tmp_path / "absent.jsonl", 4)
    failed = dict(json.loads(lines[0]), relock_ns=None, reason="no lock")
    (tmp_path / "failed.jsonl").write_text("\n".join([json.dumps(failed)] + lines[1:]))
    with pytest.raises(bench.BenchError):
        bench.relock_records(tmp_path / "failed.jsonl", 4)
    (tmp_path / "garbled.jsonl").write_text("\n".join(lines[:2] + ["{beta: 0.2"] + lines[3:]))
    with pytest.raises(bench.BenchError):
        bench.relock_records(tmp_path / "garbled.jsonl", 4)
    with pytest.raises(bench.BenchError):
        bench.worst_relock([])


def test_final_level_of_a_settled_and_a_moving_trace():
    t = np.linspace(0, 70e-9, 7001)
    settled = 0.349 + 0.05 * np.exp(-t / 5e-9)
    assert bench.final_level(t, settled, 1e-3) == pytest.approx(0.349, abs=1e-6)
    assert bench.final_level(t, 0.7 - settled, 1e-3) == pytest.approx(0.351, abs=1e-6)
    # a tail 0.3 mV from its level at the end, as vb at ss
    tail = 0.348 + 0.05 * np.exp(-t / 12e-9)
    assert bench.final_level(t, tail, 1e-3) == pytest.approx(0.348, abs=2e-5)
    assert bench.final_level(t, 0.7 - tail, 1e-3) == pytest.approx(0.352, abs=2e-5)


def test_final_level_refuses_a_slow_short_or_broken_trace():
    t = np.linspace(0, 70e-9, 7001)
    with pytest.raises(bench.BenchError):
        bench.final_level(t, 0.349 + 0.05 * np.exp(-t / 40e-9), 1e-3)
    with pytest.raises(bench.BenchError):
        bench.final_level(t, 0.349 + 1e-3 * t / 70e-9, 1e-3)
    settled = 0.349 + 0.05 * np.exp(-t / 5e-9)
    with pytest.raises(bench.BenchError):
        bench.final_level(t[-1500:], settled[-1500:], 1e-3)
    broken = settled.copy()
    broken[-3] = np.nan
    with pytest.raises(bench.BenchError):
        bench.final_level(t, broken, 1e-3)
