import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
from model.noise import ModelError  # noqa: E402

F_OSC = 10e9
LOOP = noise.Loop(200e6, 50, 0.3)


def db(x):
    return 10 * np.log10(x)


def free(jitter=1e-15):
    return lambda offsets: noise.oscillator_noise(offsets, F_OSC, jitter)


# free-running oscillator and reference

def test_oscillator_noise_of_one_femtosecond():
    # Section III-B: -140 dBc/Hz at 10 MHz from a 10 GHz oscillator is 1 fs a period
    assert db(noise.oscillator_noise(10e6, F_OSC, 1e-15)) == pytest.approx(-140, abs=0.01)
    assert noise.period_jitter(-140, 10e6, F_OSC) == pytest.approx(1e-15, rel=1e-4)
    assert db(noise.oscillator_noise(10e6, F_OSC, 2e-15)) == pytest.approx(-140 + 6.02, abs=0.01)
    assert db(noise.oscillator_noise(20e6, F_OSC, 1e-15)) == pytest.approx(-140 - 6.02, abs=0.01)


def test_reference_jitter_of_the_document():
    # Section III-C: -160 dBc/Hz at 200 MHz is 112.5 fs
    assert noise.reference_jitter(-160, 200e6) == pytest.approx(112.5e-15, rel=1e-3)
    level = noise.reference_noise(np.array([1e6, 5e7]), 200e6, 112.54e-15)
    assert db(level) == pytest.approx([-160, -160], abs=0.01)


# locked noise

def test_beta_zero_leaves_the_oscillator_alone():
    offsets = np.geomspace(1e4, 4.9e9, 50)
    terms = noise.locked_noise(offsets, LOOP._replace(beta=0.0), free(),
                               lambda f: noise.reference_noise(f, 200e6, 1e-12))
    assert np.allclose(terms.oscillator, free()(offsets), rtol=1e-12)
    assert np.all(terms.reference == 0) and np.all(terms.folded == 0)


def test_reference_passes_times_n_squared_in_band():
    reference = lambda f: noise.reference_noise(f, 200e6, 100e-15)  # noqa: E731
    terms = noise.locked_noise(np.array([1e4]), LOOP._replace(beta=1.0), free(), reference)
    assert terms.reference[0] == pytest.approx(50 ** 2 * reference(1e4), rel=1e-4)
    assert terms.oscillator[0] < 1e-6 * free()(1e4)


def test_oscillator_is_suppressed_in_band_and_passes_far_out():
    terms = noise.locked_noise(np.array([1e5, 0.5e9 + 1e6]), LOOP, free())
    ratio = terms.total / free()(np.array([1e5, 0.5e9 + 1e6]))
    assert ratio[0] < 1e-3
    assert 0.7 < ratio[1] < 1.5


def test_tracking_bandwidth():
    # 44% of fref at beta 1 (Section III-F), and (23) at small beta
    assert noise.tracking_bandwidth(LOOP._replace(beta=1.0)) == pytest.approx(0.443, abs=0.005)
    small = noise.tracking_bandwidth(LOOP._replace(beta=0.05))
    assert small == pytest.approx(0.05 / 0.95 / (2 * np.pi), rel=0.05)
    assert noise.tracking_bandwidth(LOOP._replace(beta=0.2)) > 2 * small


def test_locked_noise_rejects_bad_input():
    with pytest.raises(ModelError):
        noise.locked_noise(np.array([200e6]), LOOP, free())
    with pytest.raises(ModelError):
        noise.locked_noise(np.array([1e6]), LOOP._replace(beta=1.2), free())
    with pytest.raises(ModelError):
        noise.locked_noise(np.array([1e6]), LOOP._replace(n=50.5), free())
    with pytest.raises(ModelError):
        noise.locked_noise(np.array([1e6, np.nan]), LOOP, free())
    with pytest.raises(ModelError):
        noise.locked_noise(np.array([-1e6]), LOOP, free())
    with pytest.raises(ModelError):
        noise.locked_noise(np.array([6e9]), LOOP, free())
    with pytest.raises(ModelError):
        noise.locked_noise(np.array([]), LOOP, free())


# timestamp simulation

def test_free_running_timestamps_match_the_formula():
    excess = noise.timestamps(LOOP._replace(beta=0.0), 1e-15, 0.0, 8192, seed=3)
    offsets, density = noise.phase_noise(excess, F_OSC, F_OSC, 2 ** 14)
    band = (offsets > 8e6) & (offsets < 12e6)
    assert db(np.mean(density[band])) == pytest.approx(db(np.mean(free()(offsets[band]))), abs=0.5)


def test_full_correction_lands_on_the_reference():
    loop = LOOP._replace(beta=1.0)
    excess = noise.timestamps(loop, 1e-15, 100e-15, 100, seed=4)
    rng = np.random.default_rng(4)
    rng.normal(0.0, 1e-15, (100, loop.n))
    reference = rng.normal(0.0, 100e-15, 100)
    assert np.allclose(excess[loop.n::loop.n], reference[:-1], atol=1e-21)


def test_timestamps_repeat_with_the_seed():
    first = noise.timestamps(LOOP, 1e-15, 1e-13, 64, seed=9)
    assert np.array_equal(first, noise.timestamps(LOOP, 1e-15, 1e-13, 64, seed=9))
    assert not np.array_equal(first, noise.timestamps(LOOP, 1e-15, 1e-13, 64, seed=10))
    assert len(first) == 64 * LOOP.n


def test_timestamps_reject_bad_input():
    with pytest.raises(ModelError):
        noise.timestamps(LOOP, 1e-15, 0.0, 1, seed=1)
    with pytest.raises(ModelError):
        noise.timestamps(LOOP, -1e-15, 0.0, 100, seed=1)
    with pytest.raises(ModelError):
        noise.timestamps(LOOP._replace(beta=-0.1), 1e-15, 0.0, 100, seed=1)


def test_phase_noise_of_white_timing():
    rng = np.random.default_rng(2)
    excess = rng.normal(0.0, 10e-15, 2 ** 16)
    offsets, density = noise.phase_noise(excess, F_OSC, F_OSC, 2 ** 10)
    expected = (2 * np.pi * F_OSC * 10e-15) ** 2 / F_OSC
    assert np.mean(density) == pytest.approx(expected, rel=0.05)


def test_phase_noise_rejects_short_or_garbled_records():
    with pytest.raises(ModelError):
        noise.phase_noise(np.zeros(100), F_OSC, F_OSC, 64)
    garbled = np.zeros(1024)
    garbled[7] = np.nan
    with pytest.raises(ModelError):
        noise.phase_noise(garbled, F_OSC, F_OSC, 64)


# integration

def test_integrated_jitter_of_flat_noise():
    offsets = np.linspace(1e3, 2e8, 1001)
    level = np.full(len(offsets), 1e-14)
    jitter = noise.integrated_jitter(offsets, level, 5e9, 1e4, 1e8)
    assert jitter == pytest.approx(np.sqrt(2 * 1e-14 * (1e8 - 1e4)) / (2 * np.pi * 5e9), rel=1e-3)
    assert noise.integrated_jitter(offsets, 4 * level, 5e9, 1e4, 1e8) == pytest.approx(2 * jitter)


def test_integrated_jitter_rejects_short_or_garbled_spectra():
    offsets = np.linspace(1e5, 2e8, 101)
    with pytest.raises(ModelError):
        noise.integrated_jitter(offsets, np.full(101, 1e-14), 5e9, 1e4, 1e8)
    with pytest.raises(ModelError):
        noise.integrated_jitter(offsets, np.full(100, 1e-14), 5e9, 2e5, 1e8)
    garbled = np.full(101, 1e-14)
    garbled[3] = -1
    with pytest.raises(ModelError):
        noise.integrated_jitter(offsets, garbled, 5e9, 2e5, 1e8)
