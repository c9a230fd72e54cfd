import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacetank import locking  # noqa: E402
from lacetank.measure import MeasureError  # noqa: E402

PERIOD = 200e-12
T = np.arange(0, 2e-9, 0.5e-12)


def tank(delay=0.103e-9, period=PERIOD):
    return np.sin(2 * np.pi * (T - delay) / period)


def test_first_crossing_of_each_direction():
    first, half = locking.crossing_line(T, tank(), 0.5e-9, 1.5e-9, "rising")
    assert first == pytest.approx(0.503e-9, abs=0.01e-12)
    assert half == pytest.approx(PERIOD / 2, rel=1e-6)
    first, _ = locking.crossing_line(T, tank(), 0.5e-9, 1.5e-9, "falling")
    assert first == pytest.approx(0.603e-9, abs=0.01e-12)


def test_given_half_period_fits_the_place_only():
    first, half = locking.crossing_line(T, tank(period=PERIOD * 1.01), 0.5e-9, 0.85e-9, "rising",
                                        half=PERIOD * 1.01 / 2)
    assert half == PERIOD * 1.01 / 2
    assert first == pytest.approx(0.103e-9 + 2 * PERIOD * 1.01, abs=0.01e-12)


def test_a_slower_tank_reads_a_longer_half_period():
    _, short = locking.crossing_line(T, tank(), 0.3e-9, 1.7e-9)
    _, long = locking.crossing_line(T, tank(period=PERIOD * 1.002), 0.3e-9, 1.7e-9)
    assert long / short - 1 == pytest.approx(0.002, rel=1e-3)


def test_too_few_crossings_fail():
    with pytest.raises(MeasureError):
        locking.crossing_line(T, tank(), 0.5e-9, 0.75e-9)
    with pytest.raises(MeasureError):
        locking.crossing_line(T, tank(), 0.5e-9, 0.62e-9, half=PERIOD / 2)


def test_truncated_or_garbled_record_fails():
    with pytest.raises(MeasureError):
        locking.crossing_line(T[:2000], tank()[:2000], 0.5e-9, 1.5e-9)
    garbled = tank()
    garbled[1500] = np.nan
    with pytest.raises(MeasureError):
        locking.crossing_line(T, garbled, 0.5e-9, 1.5e-9)
    with pytest.raises(MeasureError):
        locking.crossing_line(T, tank()[:-1], 0.5e-9, 1.5e-9)
    with pytest.raises(MeasureError):
        locking.crossing_line(T, tank(), 0.5e-9, 1.5e-9, "sideways")
    with pytest.raises(MeasureError):
        locking.crossing_line(T, tank(), 0.5e-9, 1.5e-9, half=-1e-12)
