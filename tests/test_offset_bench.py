import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import offset  # noqa: E402
from lacetank import decks  # noqa: E402
from lacetank.measure import MeasureError  # noqa: E402

PERIOD = 200e-12


def pull(error, beta, lag):
    return beta * PERIOD / (4 * np.pi) * np.sin(4 * np.pi * error / PERIOD) + lag


def follow(rises, first, delay, beta, lag):
    """Errors that a tank following the phase map meets at windows from these clock edges."""
    shift, errors = 0.0, []
    for rise in rises:
        centre = rise + delay
        k = np.round((centre - first + shift) / PERIOD)
        error = first + k * PERIOD - shift - centre
        errors.append(error)
        shift += pull(error, beta, lag)
    return np.array(errors)


# window plan

def test_plan_meets_its_errors():
    wanted = [-2.5e-12, -0.3e-12, 1.9e-12, 4.1e-12]
    rises = decks.window_edges(1.013e-9, PERIOD, 0.33e-9, 2.9e-9, -1.3e-12, 0.2, 0.95e-9, wanted)
    assert follow(rises, 1.013e-9, 0.33e-9, 0.2, -1.3e-12) == pytest.approx(wanted, abs=1e-16)
    assert rises[0] + 0.33e-9 > 0.95e-9
    assert np.all(np.diff(rises) >= 2.9e-9)


def test_plan_with_another_lag_misses_by_it():
    wanted = [-2.5e-12, -0.3e-12, 1.9e-12]
    rises = decks.window_edges(1.013e-9, PERIOD, 0.33e-9, 2.9e-9, -1.3e-12, 0.2, 0.95e-9, wanted)
    met = follow(rises, 1.013e-9, 0.33e-9, 0.2, -2.3e-12)
    # a lag 1 ps later moves the second window 1 ps later
    assert met[1] - wanted[1] == pytest.approx(1e-12, abs=1e-15)


def test_plan_needs_a_window():
    with pytest.raises(ValueError):
        decks.window_edges(1e-9, PERIOD, 0.33e-9, 2.9e-9, 0.0, 0.2, 0.95e-9, [])
    with pytest.raises(ValueError):
        decks.window_edges(1e-9, -PERIOD, 0.33e-9, 2.9e-9, 0.0, 0.2, 0.95e-9, [0.0])


def test_effective_lag_recovers_the_tank_lag():
    wanted = [-1e-12, 1.5e-12, 4e-12]
    rises = decks.window_edges(1.013e-9, PERIOD, 0.33e-9, 2.9e-9, -1.3e-12, 0.2, 0.95e-9, wanted)
    met = follow(rises, 1.013e-9, 0.33e-9, 0.2, -3.1e-12)
    corrections = pull(met, 0.2, -3.1e-12)
    assert offset.effective_lag(met, corrections, wanted, -1.3e-12, PERIOD) == pytest.approx(-3.1e-12, abs=1e-16)
    with pytest.raises(offset.BenchError):
        offset.effective_lag(met[:1], corrections[:1], wanted[:1], -1.3e-12, PERIOD)


def test_windows_near_the_residue_zero():
    errors = np.array([-0.8e-12, 5.3e-12, 7.8e-12])
    zero, near = offset.near_the_zero(errors, -2.5e-3 / 1e-12 * (errors - 3.1e-12))
    assert zero == pytest.approx(3.1e-12)
    assert near == 2
    errors = np.array([5.3e-12, -0.5e-12, 2e-12])
    zero, near = offset.near_the_zero(errors, -2.5e-3 / 1e-12 * (errors - 2e-12))
    assert near == 3


def test_event_shift_removes_the_pull():
    error = 7e-12
    assert offset.event_shift(pull(error, 0.2, -1.1e-12), error, PERIOD) == pytest.approx(-1.1e-12)


def test_free_crossings_of_each_direction():
    t = np.arange(0, 2e-9, 0.5e-12)
    tank = np.sin(2 * np.pi * (t - 0.103e-9) / PERIOD)
    first, period = offset.free_crossings(t, tank, 0.5e-9, 1.5e-9, "rising")
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert first == pytest.approx(0.503e-9, abs=0.01e-12)
    first, _ = offset.free_crossings(t, tank, 0.5e-9, 1.5e-9, "falling")
    assert first == pytest.approx(0.603e-9, abs=0.01e-12)
    with pytest.raises(MeasureError):
        offset.free_crossings(t, tank, 0.5e-9, 0.8e-9, "rising")


# fine unit and worst rest point

def test_fine_unit_from_two_half_periods():
    assert offset.fine_unit(100e-12, 100e-12 * (1 + 16 * 40e-6), 16) == pytest.approx(40e-6)


def test_fine_unit_of_a_faster_tank_fails():
    with pytest.raises(MeasureError):
        offset.fine_unit(100e-12 * (1 + 16 * 40e-6), 100e-12, 16)
    with pytest.raises(MeasureError):
        offset.fine_unit(100e-12, np.nan, 16)


def test_worst_rest_point_in_both_orders():
    assert offset.static_offset([2.3e-12, -2.6e-12, 1.0e-12]) == (pytest.approx(-2.6e-12), 1)
    assert offset.static_offset([-2.6e-12, 2.3e-12, 1.0e-12]) == (pytest.approx(-2.6e-12), 0)


def test_garbled_rest_points_fail():
    with pytest.raises(MeasureError):
        offset.static_offset([])
    with pytest.raises(MeasureError):
        offset.static_offset([1e-12, np.nan])


# rest point and beta of one run

def run_record(beta, zero, gain, lag, direction="rising"):
    errors = np.array([-4.7e-12, -1.2e-12, 1.5e-12, 3.9e-12])
    sign = 1 if direction == "rising" else -1
    return errors, pull(errors, beta, lag), -sign * gain * (errors - zero)


def test_rest_and_beta_known():
    errors, corrections, residues = run_record(0.21, 1.4e-12, 2.6e-3 / 1e-12, -1.3e-12)
    result = offset.rest_and_beta(errors, corrections, residues, 0.26e-3, "rising", 40e-6, PERIOD)
    # a positive comparator offset is met 0.1 ps before the residue's zero
    assert result["flip"] == pytest.approx(1.3e-12, abs=1e-16)
    assert result["beta"] == pytest.approx(0.21, rel=0.02)
    held = 40e-6 / 16 * 32 * PERIOD / result["beta"]
    assert result["held"] == pytest.approx(held)
    assert result["rest"] == pytest.approx(1.3e-12 + held)


def test_rest_on_the_falling_crossing_moves_the_other_way_for_the_offset():
    errors, corrections, residues = run_record(0.21, 1.4e-12, 2.6e-3 / 1e-12, -1.3e-12, "falling")
    result = offset.rest_and_beta(errors, corrections, residues, 0.26e-3, "falling", 40e-6, PERIOD)
    assert result["flip"] == pytest.approx(1.5e-12, abs=1e-16)


def test_rest_with_swapped_edges_fails():
    errors, corrections, residues = run_record(0.21, 1.4e-12, 2.6e-3 / 1e-12, -1.3e-12)
    with pytest.raises(MeasureError):
        offset.rest_and_beta(errors, corrections, residues, 0.0, "falling", 40e-6, PERIOD)


# comparator flip from the approximation run

def approximation_record(flip, vdd=1.2, stuck=False):
    reads = [1.2e-9 + k * 3.4e-9 for k in range(6)]
    inputs = [flip + x for x in (4e-3, -4e-3, 2e-3, -1e-3, 0.5e-3, -0.25e-3)]
    t = np.arange(0, 22e-9, 5e-12)
    difference = np.zeros_like(t)
    out = np.zeros_like(t)
    rclk = np.zeros_like(t)
    for read, value in zip(reads, inputs):
        span = (t > read - 0.5e-9) & (t < read + 1.2e-9)
        difference[span] = value
        out[span & (t > read + 0.1e-9)] = vdd if value > flip or stuck else -vdd
        rclk[(t >= read) & (t < read + 1e-9)] = vdd
    raw = {"time": t, "v(rclk)": rclk, "v(res_p)": 0.35 + difference / 2, "v(res_n)": 0.35 - difference / 2,
           "v(res)": vdd / 2 + out / 2, "v(resb)": vdd / 2 - out / 2}
    return raw


def test_comparator_flip_from_its_decisions():
    raw = approximation_record(-0.6e-3)
    found = offset.comparator_offset(raw, 1.2, cycles=6)
    # midway between the closest reads either side, -0.25 and +0.5 mV from the flip
    assert found == pytest.approx(-0.6e-3 + 0.125e-3, abs=1e-9)


def test_comparator_that_never_flips_fails():
    with pytest.raises(MeasureError):
        offset.comparator_offset(approximation_record(-0.6e-3, stuck=True), 1.2, cycles=6)


def test_comparator_run_missing_a_read_fails():
    with pytest.raises(MeasureError):
        offset.comparator_offset(approximation_record(-0.6e-3), 1.2, cycles=7)
