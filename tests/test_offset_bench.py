import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import offset  # noqa: E402
from lacetank.measure import MeasureError  # noqa: E402

PERIOD = 200e-12
CENTRE = 1.1e-9


def tank(crossing, pull=0.0, dc=0.0, stop=1.6e-9):
    """Sine with a rising zero crossing at crossing, moved earlier by pull
    from 50 ps after the window centre on."""
    t = np.arange(0, stop, 0.5e-12)
    shift = np.where(t > CENTRE + 50e-12, pull, 0.0)
    return t, 0.8 * np.sin(2 * np.pi * (t - crossing + shift) / PERIOD) + dc


# window error

def test_late_tank_gives_a_positive_error():
    t, v = tank(CENTRE + 3e-12)
    error, correction, half = offset.window_error(t, v, CENTRE)
    assert error == pytest.approx(3e-12, abs=5e-15)
    assert correction == pytest.approx(0.0, abs=5e-15)
    assert half == pytest.approx(PERIOD / 2, rel=1e-6)


def test_early_tank_and_its_pull():
    t, v = tank(CENTRE - 4e-12, pull=-1.5e-12)
    error, correction, _ = offset.window_error(t, v, CENTRE)
    assert error == pytest.approx(-4e-12, abs=5e-15)
    # a pull toward the centre moves an early crossing later
    assert correction == pytest.approx(-1.5e-12, abs=5e-15)


def test_offset_between_the_sides_is_taken_out():
    # the dc offset moves the rising crossing later by asin(dc / 0.8) / omega
    dc = 0.02
    t, v = tank(CENTRE + 2e-12, dc=dc)
    moved = -np.arcsin(-dc / 0.8) / (2 * np.pi / PERIOD)
    error, _, _ = offset.window_error(t, v, CENTRE)
    assert error == pytest.approx(2e-12 - moved, abs=5e-15)


def test_window_on_a_falling_crossing_is_half_a_period_off():
    t, v = tank(CENTRE + PERIOD / 2)
    error, _, _ = offset.window_error(t, v, CENTRE)
    assert abs(error) == pytest.approx(PERIOD / 2, abs=5e-15)


def test_truncated_tank_record_fails():
    t, v = tank(CENTRE, stop=CENTRE + 0.2e-9)
    with pytest.raises(MeasureError):
        offset.window_error(t, v, CENTRE)


def test_crossings_that_do_not_alternate_fail():
    with pytest.raises(MeasureError):
        offset._half_cycle_fit(np.array([0.0, 1.0, 2.0, 3.0]), np.array([1, -1, -1, 1]))


# residue flip

def test_flip_from_two_windows():
    gain, zero, comparator = -3e-3 / 1e-12, 2e-12, 0.3e-3
    errors = np.array([-5e-12, 6e-12])
    residues = gain * (errors - zero)
    flip, found_zero, slope = offset.residue_flip(errors, residues, comparator)
    assert found_zero == pytest.approx(zero, abs=1e-16)
    assert slope == pytest.approx(gain)
    # a positive comparator offset is reached before the residue's zero
    assert flip == pytest.approx(1.9e-12, abs=1e-16)
    swapped = offset.residue_flip(errors[::-1], residues[::-1], comparator)
    assert swapped[0] == pytest.approx(flip, abs=1e-16)


def test_residue_that_rises_with_error_fails():
    with pytest.raises(MeasureError):
        offset.residue_flip([-5e-12, 6e-12], [-10e-3, 20e-3], 0.0)


def test_flip_far_outside_the_windows_fails():
    with pytest.raises(MeasureError):
        offset.residue_flip([-5e-12, 6e-12], [-30e-3, -60e-3], 0.0)


def test_garbled_residues_fail():
    with pytest.raises(MeasureError):
        offset.residue_flip([-5e-12, np.nan], [10e-3, -20e-3], 0.0)
    with pytest.raises(MeasureError):
        offset.residue_flip([-5e-12], [10e-3], 0.0)
    with pytest.raises(MeasureError):
        offset.residue_flip([1e-12, 1.5e-12], [10e-3, -20e-3], 0.0)


# fine unit and held code

def test_fine_unit_from_two_half_periods():
    assert offset.fine_unit(100e-12, 100e-12 * (1 + 16 * 40e-6), 16) == pytest.approx(40e-6)


def test_fine_unit_of_a_faster_tank_fails():
    with pytest.raises(MeasureError):
        offset.fine_unit(100e-12 * (1 + 16 * 40e-6), 100e-12, 16)
    with pytest.raises(MeasureError):
        offset.fine_unit(100e-12, np.nan, 16)


def test_held_code_term():
    # 40 ppm / 16 over 32 periods of 200 ps is 16 fs a cycle, over beta 0.2
    assert offset.held_code(40e-6, 0.2, 200e-12) == pytest.approx(80e-15)
    assert offset.held_code(40e-6, 0.4, 200e-12) == pytest.approx(40e-15)


def test_held_code_with_a_wrong_beta_fails():
    for beta in (0.0, -0.2, 1.2, np.nan):
        with pytest.raises(MeasureError):
            offset.held_code(40e-6, beta, 200e-12)


# worst code

def test_worst_code_in_both_orders():
    value, index = offset.static_offset([2.3e-12, -2.6e-12], [0.06e-12, 0.05e-12])
    assert value == pytest.approx(2.65e-12)
    assert index == 1
    value, index = offset.static_offset([-2.6e-12, 2.3e-12], [0.05e-12, 0.06e-12])
    assert value == pytest.approx(2.65e-12)
    assert index == 0


def test_held_term_can_decide_the_worst_code():
    value, index = offset.static_offset([2.0e-12, 1.9e-12], [0.05e-12, 0.2e-12])
    assert (value, index) == (pytest.approx(2.1e-12), 1)


def test_garbled_offsets_fail():
    with pytest.raises(MeasureError):
        offset.static_offset([], [])
    with pytest.raises(MeasureError):
        offset.static_offset([1e-12, np.nan], [0.1e-12, 0.1e-12])
    with pytest.raises(MeasureError):
        offset.static_offset([1e-12], [-0.1e-12])
    with pytest.raises(MeasureError):
        offset.static_offset([1e-12, 2e-12], [0.1e-12])


# comparator flip from the approximation run

def approximation_record(flip, vdd=1.2, stuck=False):
    reads = [1e-9 + k * 2e-9 for k in range(6)]
    inputs = [flip + x for x in (4e-3, -4e-3, 2e-3, -1e-3, 0.5e-3, -0.25e-3)]
    t = np.arange(0, 14e-9, 5e-12)
    difference = np.zeros_like(t)
    out = np.zeros_like(t)
    for read, value in zip(reads, inputs):
        span = (t > read - 0.5e-9) & (t < read + 1.2e-9)
        difference[span] = value
        out[span & (t > read + 0.1e-9)] = vdd if value > flip or stuck else -vdd
    raw = {"time": t, "v(inp)": 0.35 + difference / 2, "v(inn)": 0.35 - difference / 2,
           "v(res)": vdd / 2 + out / 2, "v(resb)": vdd / 2 - out / 2}
    return raw, reads


def test_comparator_flip_from_its_decisions():
    raw, reads = approximation_record(-0.6e-3)
    found = offset.comparator_offset(raw, reads, 0.8e-9, 1.2)
    # midway between the closest reads either side, -0.25 and +0.5 mV from the flip
    assert found == pytest.approx(-0.6e-3 + 0.125e-3, abs=1e-9)


def test_comparator_that_never_flips_fails():
    raw, reads = approximation_record(-0.6e-3, stuck=True)
    with pytest.raises(MeasureError):
        offset.comparator_offset(raw, reads, 0.8e-9, 1.2)
