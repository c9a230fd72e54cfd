import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import technique  # noqa: E402
from model.noise import ModelError  # noqa: E402


def test_check_loop_of_the_document():
    loop, jitter, oscillator = technique.check_loop()
    assert loop.f_ref == pytest.approx(200e6)
    assert jitter == pytest.approx(1e-15, rel=1e-4)
    assert 10 * np.log10(oscillator(10e6)) == pytest.approx(-140, abs=0.01)


def test_noise_bandwidth_and_folding_at_beta_one():
    loop, _, oscillator = technique.check_loop()
    assert technique.noise_bandwidth(loop, oscillator) == pytest.approx(0.509, abs=0.005)
    assert technique.far_excess(loop, oscillator) == pytest.approx(2.97, abs=0.05)


def test_folding_fades_at_low_beta():
    # Fig. 7(b) and (c): folding is negligible below beta 0.5
    loop, _, oscillator = technique.check_loop()
    assert abs(technique.far_excess(loop._replace(beta=0.2), oscillator)) < 0.5


def test_far_excess_rejects_a_band_beyond_half_fosc():
    loop, _, oscillator = technique.check_loop()
    with pytest.raises(ModelError):
        technique.far_excess(loop, oscillator, bounds=(10, 30))
    with pytest.raises(ModelError):
        technique.far_excess(loop, oscillator, bounds=(5, 5))


def test_band_means_over_known_spectra():
    offsets = np.arange(1, 1001) * 1e6
    simulated = np.where(offsets < 500e6, 2.0, 1.0)
    bands = technique.band_means(offsets, simulated, np.ones(1000), [100e6, 800e6], width=1.05)
    assert bands[0].difference_db == pytest.approx(3.01, abs=0.01)
    assert bands[1].difference_db == pytest.approx(0.0, abs=1e-9)
    # the band is widened to 8 bins on each side where resolution is coarse
    narrow = technique.band_means(offsets, simulated, np.ones(1000), [20e6], width=1.01)
    assert narrow[0].centre == 20e6


def test_worst_band_in_both_orders():
    high = technique.Band(1e6, 2.0, 1.0)
    low = technique.Band(2e6, 1.0, 4.0)
    assert technique.worst_band([high, low]) is low
    assert technique.worst_band([low, high]) is low
    small = technique.Band(3e6, 1.0, 1.1)
    assert technique.worst_band([small, high]) is high
    assert technique.worst_band([high, small]) is high


def test_band_means_reject_garbled_input():
    offsets = np.arange(1, 101) * 1e6
    with pytest.raises(ModelError):
        technique.band_means(offsets, np.ones(100), np.ones(99), [50e6])
    with pytest.raises(ModelError):
        technique.band_means(offsets, np.ones(100), np.ones(100), [99e6])
    garbled = np.ones(100)
    garbled[40] = np.nan
    with pytest.raises(ModelError):
        technique.band_means(offsets, garbled, np.ones(100), [50e6])
    with pytest.raises(ModelError):
        technique.worst_band([])


def test_timestamp_simulation_agrees_with_the_formula():
    loop, jitter, oscillator = technique.check_loop()
    bands = technique.simulated_bands(loop, jitter, oscillator, events=8192, segment=2 ** 13,
                                         centres=np.geomspace(0.1, 20, 8))
    assert abs(technique.worst_band(bands).difference_db) < 1.0
