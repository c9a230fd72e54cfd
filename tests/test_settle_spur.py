import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cell  # noqa: E402

OUTPUT = 200e-12
UNIT = 6.4e-9 * 40e-6


def sampled_lines(after, drifts, frequencies, points=64):
    """Line amplitudes from a dense sampling of the piecewise linear error."""
    fraction = np.arange(points) / points
    error = (np.asarray(after)[:, None] + np.asarray(drifts)[:, None] * fraction).ravel()
    time = (np.arange(len(after))[:, None] + fraction).ravel()
    return np.array([2 * abs(np.mean(error * np.exp(-2j * np.pi * nu * time))) for nu in frequencies])


# line amplitudes

def test_sawtooth_line_at_the_reference():
    after = np.full(256, -0.1e-12)
    drifts = np.full(256, 0.2e-12)
    lines = cell.line_amplitudes(after, drifts, [1.0, 0.5, 2.0])
    assert lines[0] == pytest.approx(0.2e-12 / np.pi, rel=1e-9)
    assert lines[1] == pytest.approx(0.0, abs=1e-20)
    assert lines[2] == pytest.approx(0.2e-12 / (2 * np.pi), rel=1e-9)


def test_lines_match_a_dense_sampling():
    generator = np.random.default_rng(7)
    after = generator.normal(0, 1e-12, 128)
    drifts = generator.normal(0.2e-12, 0.1e-12, 128)
    frequencies = [1.0, 0.5, 0.25, 3 / 32, 1 / 128]
    exact = cell.line_amplitudes(after, drifts, frequencies)
    assert exact == pytest.approx(sampled_lines(after, drifts, frequencies, 512), rel=0.02)


def test_lines_reject_garbled_records():
    with pytest.raises(cell.BenchError):
        cell.line_amplitudes([0.0, 1.0], [0.0], [1.0])
    with pytest.raises(cell.BenchError):
        cell.line_amplitudes([], [], [1.0])
    with pytest.raises(cell.BenchError):
        cell.line_amplitudes([0.0, np.nan], [0.0, 0.0], [1.0])


# tracked loop

def test_tracked_loop_balances_the_kick():
    beta, offset, flip = 0.18, 0.3e-12, -0.5e-12
    after, drifts = cell.tracked_loop(beta, offset, flip, UNIT, 0.3)
    kick = beta * flip + offset
    assert np.mean(drifts) == pytest.approx(kick, abs=0.02e-12)
    assert abs(np.mean(after + drifts) - flip) < 1e-12


def test_tracked_loop_rejects_bad_parameters():
    with pytest.raises(cell.BenchError):
        cell.tracked_loop(0.0, 0.0, 0.0, UNIT, 0.0)
    with pytest.raises(cell.BenchError):
        cell.tracked_loop(0.2, 0.0, 0.0, -UNIT, 0.0)


# spur

def test_spur_of_a_fine_code_is_the_sawtooth():
    # with a very small unit the code holds the frequency exactly
    spur, _ = cell.tracked_spur(0.2, 0.4e-12, 0.0, UNIT / 1000, OUTPUT)
    assert spur == pytest.approx(20 * np.log10(0.4e-12 / OUTPUT), abs=0.1)


def test_spur_follows_the_kick_and_not_its_sign():
    small, _ = cell.tracked_spur(0.2, 0.4e-12, 0.0, UNIT / 1000, OUTPUT)
    large, _ = cell.tracked_spur(0.2, 0.8e-12, 0.0, UNIT / 1000, OUTPUT)
    negative, _ = cell.tracked_spur(0.2, -0.8e-12, 0.0, UNIT / 1000, OUTPUT)
    assert large - small == pytest.approx(6.02, abs=0.2)
    assert negative == pytest.approx(large, abs=0.2)


def test_subharmonic_lines_grow_with_the_unit():
    _, fine = cell.tracked_spur(0.2, 0.4e-12, 0.0, UNIT / 4, OUTPUT)
    _, coarse = cell.tracked_spur(0.2, 0.4e-12, 0.0, UNIT, OUTPUT)
    assert coarse - fine == pytest.approx(12.0, abs=1.5)


def test_spur_rejects_a_bad_period():
    with pytest.raises(cell.BenchError):
        cell.tracked_spur(0.2, 0.4e-12, 0.0, UNIT, 0.0)


# fine unit

def two_tones(first, second):
    t = np.arange(0, cell.GAIN_WINDOWS[1][1], 1e-12)
    phase = np.where(t < cell.GAIN_SWITCH, 2 * np.pi * first * t,
                     2 * np.pi * (first * cell.GAIN_SWITCH + second * (t - cell.GAIN_SWITCH)))
    return {"time": t, "v(tank_p)": 1.5 + 0.35 * np.sin(phase), "v(tank_n)": 1.5 - 0.35 * np.sin(phase)}


def test_unit_gain_from_two_frequencies():
    raw = two_tones(5.0e9, 5.0e9 / (1 + 63 * 40e-6))
    assert cell.unit_gain(raw) == pytest.approx(40e-6, rel=1e-3)


def test_unit_gain_rejects_a_rising_bank_and_a_short_record():
    with pytest.raises(cell.BenchError):
        cell.unit_gain(two_tones(5.0e9, 5.01e9))
    raw = two_tones(5.0e9, 4.99e9)
    keep = raw["time"] < 4e-9
    with pytest.raises(cell.BenchError):
        cell.unit_gain({name: value[keep] for name, value in raw.items()})
