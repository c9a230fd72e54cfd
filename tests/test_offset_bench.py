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


# windows about the residue's zero

def residue_line(errors, zero, direction="rising", gain=2.5e-3 / 1e-12):
    sign = 1 if direction == "rising" else -1
    return -sign * gain * (np.asarray(errors) - zero)


def test_first_window_of_a_crossing_takes_the_first_target():
    assert offset.next_target([], [], "rising") == offset.FIRST_TARGET


def test_residue_zero_from_one_window_on_each_crossing():
    # a late rising crossing leaves a negative residue, a late falling one a positive residue
    assert offset.residue_zero([3e-12], residue_line([3e-12], 2e-12), "rising") == pytest.approx(2e-12)
    assert offset.residue_zero([3e-12], residue_line([3e-12], 2e-12, "falling"), "falling") == \
        pytest.approx(2e-12)


def test_residue_zero_from_a_line_with_another_slope():
    errors = [0.5e-12, 3.5e-12]
    residues = residue_line(errors, 2.2e-12, gain=4e-3 / 1e-12)
    assert offset.residue_zero(errors, residues, "rising") == pytest.approx(2.2e-12, abs=1e-16)


def test_residue_zero_of_a_line_with_the_wrong_sign_falls_back_to_the_nearest_window():
    # a falling crossing's residues, -4.25 and +3.25 mV, read as a rising one's
    errors = [0.5e-12, 3.5e-12]
    zero = offset.residue_zero(errors, residue_line(errors, 2.2e-12, "falling"), "rising")
    assert zero == pytest.approx(3.5e-12 + 3.25e-3 / offset.PLANNING_GAIN)


def test_next_targets_bracket_the_zero():
    errors = [3.0e-12]
    second = offset.next_target(errors, residue_line(errors, 2.2e-12), "rising")
    assert second == pytest.approx(2.2e-12 - offset.SPREAD)
    errors.append(second)
    third = offset.next_target(errors, residue_line(errors, 2.2e-12), "rising")
    assert third == pytest.approx(2.2e-12 + offset.SPREAD)


def test_next_target_in_either_order():
    early, late = 2.2e-12 - offset.SPREAD, 2.2e-12 + offset.SPREAD
    for errors, wanted in (([early, 2.4e-12], late), ([late, 2.4e-12], early)):
        assert offset.next_target(errors, residue_line(errors, 2.2e-12, "falling"), "falling") == \
            pytest.approx(wanted)


def test_enough_windows_need_three_near_the_zero():
    errors = np.array([0.5e-12, 2.4e-12, 4.0e-12])
    assert offset.enough(errors, residue_line(errors, 2.2e-12))
    assert not offset.enough(errors[:2], residue_line(errors[:2], 2.2e-12))
    far = np.array([0.5e-12, 2.4e-12, 9.0e-12])
    assert not offset.enough(far, residue_line(far, 2.2e-12))


def windows_of(errors, direction):
    return [dict(error=e, residue=r) for e, r in zip(errors, residue_line(errors, 2.2e-12, direction))]


def test_crossings_alternate_until_both_have_enough():
    done = [0.5e-12, 2.4e-12, 4.0e-12]
    windows = {"rising": windows_of(done[:1], "rising"), "falling": []}
    assert offset.next_crossing(windows, "rising") == "falling"
    assert offset.next_crossing(windows, "falling") == "rising"
    windows = {"rising": windows_of(done, "rising"), "falling": windows_of(done[:2], "falling")}
    assert offset.next_crossing(windows, "falling") == "falling"
    windows["falling"] = windows_of(done, "falling")
    assert offset.next_crossing(windows, "falling") is None


def test_a_crossing_that_never_gets_near_its_zero_stops_the_bench():
    wide = [-9e-12, 0.5e-12, 9e-12, 18e-12, 27e-12]
    windows = {"rising": windows_of([0.5e-12, 2.4e-12, 4.0e-12], "rising"), "falling": windows_of(wide, "falling")}
    with pytest.raises(offset.BenchError):
        offset.next_crossing(windows, "rising")


def test_windows_near_the_residue_zero():
    errors = np.array([-0.8e-12, 5.3e-12, 7.8e-12])
    zero, near = offset.near_the_zero(errors, -2.5e-3 / 1e-12 * (errors - 3.1e-12))
    assert zero == pytest.approx(3.1e-12)
    assert near == 2
    errors = np.array([5.3e-12, -0.5e-12, 2e-12])
    zero, near = offset.near_the_zero(errors, -2.5e-3 / 1e-12 * (errors - 2e-12))
    assert near == 3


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


# window delay from the comparator run

def gate_record(rises, delay, width=50e-12, vdd=1.2):
    t = np.arange(0, 40e-9, 2e-12)
    gate = np.zeros_like(t)
    for rise in rises:
        gate[np.abs(t - rise - delay) < width / 2] = vdd
    return {"time": t, "v(xshare.gate)": gate}


def test_window_delay_from_each_edge():
    rises = offset.sar_rises()
    assert offset.window_delay(gate_record(rises, 336e-12), rises, 1.2) == pytest.approx(336e-12, abs=1e-12)


def test_window_delay_with_a_missing_window_fails():
    rises = offset.sar_rises()
    with pytest.raises(MeasureError):
        offset.window_delay(gate_record(rises[:-1], 336e-12), rises, 1.2)


def test_windows_that_do_not_follow_their_edges_fail():
    rises = offset.sar_rises()
    shifted = rises + np.where(np.arange(len(rises)) == 2, 20e-12, 0.0)
    with pytest.raises(MeasureError):
        offset.window_delay(gate_record(shifted, 336e-12), rises, 1.2)


def test_window_delay_leaves_out_the_first_window():
    rises = offset.sar_rises()
    record = gate_record(rises[1:], 460e-12)
    first = gate_record(rises[:1], 463.5e-12)
    record["v(xshare.gate)"] = np.maximum(record["v(xshare.gate)"], first["v(xshare.gate)"])
    assert offset.window_delay(record, rises, 1.2) == pytest.approx(460e-12, abs=1e-12)
