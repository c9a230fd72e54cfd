import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import noise, oscillator  # noqa: E402
from model.noise import ModelError  # noqa: E402

T = 200e-12


def record(shifts, kick_phases, cycles=8, start=3, jitter=0.0, seed=1):
    """Crossings one period apart, with a kick every `cycles` cycles that delays all later ones."""
    rng = np.random.default_rng(seed)
    count = start + cycles * (len(shifts) + 1)
    crossings = 1e-9 + T * np.arange(count) + rng.normal(0.0, jitter, count)
    kicks = 1e-9 + T * (start + cycles * np.arange(len(shifts)) + np.asarray(kick_phases))
    for kick, shift in zip(kicks, shifts):
        crossings[crossings > kick] += shift
    return crossings, kicks


# kick shifts

def test_kick_shifts_of_known_kicks():
    shifts = np.array([300e-15, -120e-15, 50e-15, -410e-15])
    crossings, kicks = record(shifts, [0.1, 0.35, 0.6, 0.85])
    found, period, phases = oscillator.kick_shifts(crossings, kicks, 0.3e-9)
    assert np.allclose(found, shifts, atol=1e-18)
    assert period == pytest.approx(T, rel=1e-9)
    assert np.allclose(phases, [0.1, 0.35, 0.6, 0.85], atol=0.005)


def test_kick_shifts_see_the_sign_of_each_kick():
    crossings, kicks = record([200e-15, -200e-15], [0.2, 0.7])
    found, _, _ = oscillator.kick_shifts(crossings, kicks, 0.3e-9)
    assert found[0] > 0 > found[1]


def test_kick_shifts_need_settled_crossings():
    crossings, kicks = record([100e-15, 100e-15], [0.2, 0.7], cycles=2)
    with pytest.raises(ModelError):
        oscillator.kick_shifts(crossings, kicks, 0.45e-9)


def test_kick_shifts_reject_a_truncated_record():
    crossings, kicks = record([100e-15, 100e-15], [0.2, 0.7])
    with pytest.raises(ModelError):
        oscillator.kick_shifts(crossings[:6], kicks, 0.3e-9)
    garbled = crossings.copy()
    garbled[4] = np.nan
    with pytest.raises(ModelError):
        oscillator.kick_shifts(garbled, kicks, 0.3e-9)
    with pytest.raises(ModelError):
        oscillator.kick_shifts(crossings[::-1], kicks, 0.3e-9)


# impulse sensitivity

def test_fit_of_a_sine_sensitivity():
    phases = (np.arange(24) * 0.618) % 1
    charge = 10e-15
    shifts = charge * (-40 * np.cos(2 * np.pi * phases) + 3 * np.sin(2 * np.pi * phases) - 0.5)
    fit = oscillator.fit_sensitivity(phases, shifts, charge)
    assert fit.mean == pytest.approx(-0.5, abs=1e-9)
    assert fit.cosines[0] == pytest.approx(-40, rel=1e-9)
    assert fit.sines[0] == pytest.approx(3, rel=1e-9)
    assert fit(np.array([0.0]))[0] == pytest.approx(-40.5, rel=1e-9)


def test_fit_leaves_out_a_stray_kick():
    phases = (np.arange(24) * 0.618) % 1
    charge = 10e-15
    rng = np.random.default_rng(5)
    shifts = charge * (-40 * np.cos(2 * np.pi * phases) + rng.normal(0, 0.5, 24))
    shifts[7] += charge * 30
    fit = oscillator.fit_sensitivity(phases, shifts, charge)
    assert fit.dropped == 1
    assert fit.cosines[0] == pytest.approx(-40, abs=0.5)
    # more strays than may be left out must fail
    for k in (3, 11, 15, 19):
        shifts[k] += charge * 30 * (-1) ** k
    with pytest.raises(ModelError):
        oscillator.fit_sensitivity(phases, shifts, charge)


def test_fit_rejects_scattered_shifts_and_too_few_kicks():
    rng = np.random.default_rng(3)
    phases = rng.uniform(0, 1, 24)
    with pytest.raises(ModelError):
        oscillator.fit_sensitivity(phases, rng.normal(0, 1e-13, 24), 1e-15)
    with pytest.raises(ModelError):
        oscillator.fit_sensitivity(phases[:11], np.cos(phases[:11]), 1e-15)
    with pytest.raises(ModelError):
        oscillator.fit_sensitivity(phases, np.cos(phases), 0.0)


# noise of a linear tank

def tank_case():
    """A sine ISF h = cos(2 pi phase) / (C A w) on a tank of 1 pF at 0.5 V and 5 GHz."""
    capacitance, amplitude, omega = 1e-12, 0.5, 2 * np.pi * 5e9
    scale = 1 / (capacitance * amplitude * omega)
    return oscillator.Sensitivity(0.0, np.array([scale]), np.array([0.0])), scale


def test_period_jitter_of_a_linear_tank():
    fit, scale = tank_case()
    density = 1e-22
    sources = oscillator.Sources(np.full(32, density), np.zeros(32))
    jitter = oscillator.period_jitter(fit, sources, 200e-12)
    # both sides, each with the mean square of h equal to scale^2 / 2
    assert jitter == pytest.approx(np.sqrt(200e-12 * scale ** 2 / 2 * density), rel=1e-6)
    doubled = oscillator.period_jitter(fit, sources._replace(white=4 * sources.white), 200e-12)
    assert doubled == pytest.approx(2 * jitter)


def test_flicker_needs_an_uneven_sensitivity():
    fit, scale = tank_case()
    flat = oscillator.Sources(np.zeros(16), np.full(16, 1e-15))
    assert oscillator.flicker_coefficient(fit, flat) == pytest.approx(0.0, abs=1e-20)
    # a source on only in the half cycle where h is positive
    phases = np.arange(16) / 16
    half = oscillator.Sources(np.zeros(16), np.where(np.cos(2 * np.pi * phases) > 0, 1e-15, 0.0))
    coefficient = oscillator.flicker_coefficient(fit, half)
    c0 = np.mean(scale * np.cos(2 * np.pi * phases) * np.sqrt(half.flicker))
    assert coefficient == pytest.approx(2 * c0 ** 2, rel=1e-9)


def test_sources_reject_garbled_values():
    fit, _ = tank_case()
    with pytest.raises(ModelError):
        oscillator.period_jitter(fit, oscillator.Sources(np.array([1e-22, np.nan, 1e-22, 1e-22]), None), 2e-10)
    with pytest.raises(ModelError):
        oscillator.period_jitter(fit, oscillator.Sources(np.array([1e-22, 1e-22]), None), 2e-10)
    with pytest.raises(ModelError):
        oscillator.flicker_coefficient(fit, oscillator.Sources(None, np.array([1e-15, -1e-15, 0, 0])))


def test_free_running_adds_flicker_below_the_corner():
    white = oscillator.free_running(np.array([1e4, 1e7]), 5e9, 1e-15, 0.0)
    assert np.allclose(white, noise.oscillator_noise(np.array([1e4, 1e7]), 5e9, 1e-15))
    both = oscillator.free_running(np.array([1e4, 1e7]), 5e9, 1e-15, 1e-12)
    flicker = (5e9 / 1e4) ** 2 * 1e-12 / 2e4
    assert both[0] == pytest.approx(white[0] + flicker, rel=1e-9)
    assert both[1] == pytest.approx(white[1], rel=1e-3)
