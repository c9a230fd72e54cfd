import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from lacetank.measure import MeasureError  # noqa: E402

T = 1 / (loop.N * loop.FREF)


def phase_map(start, drift, beta, cycles=7, alternating=0.0):
    errors = [start]
    for n in range(cycles - 1):
        e = errors[-1]
        errors.append(e + drift + alternating * (-1) ** n
                      - beta * T / (4 * np.pi) * np.sin(4 * np.pi * e / T))
    return np.array(errors)


# phase map fit

def test_fit_recovers_drift_and_beta():
    drifts, beta, residual = loop.phase_map_fit([phase_map(-15e-12, 1.1e-12, 0.21)])
    assert drifts[0] == pytest.approx(1.1e-12, abs=1e-16)
    assert beta == pytest.approx(0.21, abs=1e-6)
    assert residual < 1e-16


def test_fit_ignores_a_half_rate_disturbance():
    drifts, beta, _ = loop.phase_map_fit([phase_map(-15e-12, 0.4e-12, 0.2, cycles=9,
                                                    alternating=0.5e-12)])
    assert drifts[0] == pytest.approx(0.4e-12, abs=0.03e-12)
    assert beta == pytest.approx(0.2, abs=0.01)


def test_fit_shares_beta_over_probes():
    runs = [phase_map(-15e-12, 1.1e-12, 0.18), phase_map(-15e-12, -0.3e-12, 0.18)]
    drifts, beta, _ = loop.phase_map_fit(runs)
    assert np.array(drifts) == pytest.approx([1.1e-12, -0.3e-12], abs=1e-16)
    assert beta == pytest.approx(0.18, abs=1e-6)
    drifts, _, _ = loop.phase_map_fit(runs[::-1])
    assert np.array(drifts) == pytest.approx([-0.3e-12, 1.1e-12], abs=1e-16)


def test_fit_across_the_locked_crossing():
    # a run that walks past the half period wraps, and the fit unwraps it
    errors = phase_map(90e-12, 9e-12, 0.2)
    wrapped = (errors + T / 2) % T - T / 2
    drifts, beta, _ = loop.phase_map_fit([wrapped])
    assert drifts[0] == pytest.approx(9e-12, abs=1e-15)
    assert beta == pytest.approx(0.2, abs=1e-4)


def test_fit_rejects_short_and_unphysical_runs():
    with pytest.raises(MeasureError, match="too few"):
        loop.phase_map_fit([phase_map(-15e-12, 1e-12, 0.2, cycles=4)])
    with pytest.raises(MeasureError, match="beta"):
        loop.phase_map_fit([phase_map(-15e-12, 1e-12, -0.2)])
    noisy = phase_map(-15e-12, 1e-12, 0.2) + np.array([0, 3, 0, -3, 0, 3, 0]) * 1e-12
    with pytest.raises(MeasureError, match="rms"):
        loop.phase_map_fit([noisy])


# residue zero

def test_residue_zero():
    errors = np.array([20, 10, 5, 3, 2, 1, 0.5, -0.5]) * 1e-12
    residues = -3e9 * (errors - 2.5e-12)
    assert loop.residue_zero(errors, residues) == pytest.approx(2.5e-12, abs=1e-18)
    assert loop.residue_zero(errors[::-1], residues[::-1]) == pytest.approx(2.5e-12, abs=1e-18)


def test_residue_zero_needs_the_right_sign_and_data():
    errors = np.array([8, 5, 3, 2, 1, 0.5]) * 1e-12
    with pytest.raises(MeasureError, match="does not fall"):
        loop.residue_zero(errors, 3e9 * errors)
    with pytest.raises(MeasureError, match="too few"):
        loop.residue_zero(errors, np.full(len(errors), np.nan))


# rest point

def test_rest_fit():
    errors = [-5e-12]
    for n in range(7):
        errors.append(errors[-1] + 0.3e-12 - 0.25 * errors[-1] + 0.4e-12 * (-1) ** n)
    drift, beta, residual = loop.rest_fit(errors)
    assert drift == pytest.approx(0.3e-12, abs=0.02e-12)
    assert beta == pytest.approx(0.25, abs=0.02)
    drift, _, _ = loop.rest_fit([-e for e in errors])
    assert drift == pytest.approx(-0.3e-12, abs=0.02e-12)


def test_rest_fit_rejects_far_and_unstable_runs():
    with pytest.raises(MeasureError, match="too far"):
        loop.rest_fit(np.linspace(-30e-12, -10e-12, 7))
    with pytest.raises(MeasureError, match="restoring"):
        loop.rest_fit(np.array([0.1, 0.2, 0.4, 0.8, 1.6, 3.2, 6.4]) * 1e-12)
    with pytest.raises(MeasureError, match="too few"):
        loop.rest_fit([0.0, 1e-12, 0.0, 1e-12])


def test_rest_fit_at_the_rest_point():
    # a probe that starts where it rests only alternates, and its drift is kept
    errors = [-1.0e-12]
    for n in range(7):
        errors.append(errors[-1] + 0.05e-12 - 0.8 * errors[-1] + 0.4e-12 * (-1) ** n)
    drift, beta, _ = loop.rest_fit(errors)
    assert beta == pytest.approx(0.8, abs=0.05)
    assert drift == pytest.approx(0.05e-12, abs=0.02e-12)


# forced codes

def half_clock(first, edges, vdd=1.2, period=12.8e-9):
    t = np.arange(0.0, first + edges * period, 10e-12)
    phase = (t - first) % period
    v = np.where((t >= first) & (phase < period / 2), vdd, 0.0)
    raw = loop.spice.Raw()
    raw["time"], raw["v(half)"] = t, v
    return raw


def test_fine_load_counts_the_edges_after_force():
    # the sixth rising edge after force rises, not counting the one before it
    early, late = loop.FORCE_ON - 6e-9, loop.FORCE_ON + 1e-9
    assert loop.fine_load(half_clock(early, 9), 1.2) == pytest.approx(early + 6 * 12.8e-9,
                                                                      abs=20e-12)
    assert loop.fine_load(half_clock(late, 9), 1.2) == pytest.approx(late + 5 * 12.8e-9,
                                                                     abs=20e-12)


def test_fine_load_needs_its_edge():
    with pytest.raises(MeasureError, match="only 5"):
        loop.fine_load(half_clock(loop.FORCE_ON - 6e-9, 6), 1.2)
    raw = half_clock(loop.FORCE_ON - 6e-9, 9)
    raw["v(half)"] = np.zeros(len(raw["time"]))
    with pytest.raises(MeasureError, match="no rising crossing"):
        loop.fine_load(raw, 1.2)


def test_applied_coarse():
    t = np.linspace(0, 10e-9, 101)
    raw = loop.spice.Raw()
    raw["time"] = t
    for k in range(7):
        before, after = (52 >> k) & 1, (83 >> k) & 1
        raw[f"v(c{k})"] = np.where(t < 5e-9, before, after) * 1.2
    assert list(loop.applied_coarse(raw, [2e-9, 8e-9], 1.2)) == [52, 83]
    assert list(loop.applied_coarse(raw, [8e-9, 2e-9], 1.2)) == [83, 52]
    with pytest.raises(MeasureError, match="outside"):
        loop.applied_coarse(raw, [12e-9], 1.2)
    del raw["v(c6)"]
    with pytest.raises(loop.spice.SimulationError, match="c6"):
        loop.applied_coarse(raw, [2e-9], 1.2)
