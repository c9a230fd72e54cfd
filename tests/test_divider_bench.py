import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402
from lacetank.measure import MeasureError  # noqa: E402

VDD = 1.2


# speed search

def search(limit, frequencies=divider.FMAX_STEPS):
    tried = []

    def divides_at(frequency):
        tried.append(frequency)
        return frequency <= limit

    return divider.speed_search(frequencies, divides_at, 5.45e9), tried


@pytest.mark.parametrize("limit, found, tried", [
    (11e9, 10e9, [6e9, 10e9]),
    (9e9, 8e9, [6e9, 10e9, 8e9]),
    (7e9, 6e9, [6e9, 10e9, 8e9]),
    (5.8e9, 5.45e9, [6e9]),
])
def test_speed_search_finds_the_highest_that_divides(limit, found, tried):
    assert search(limit) == (found, tried)


def test_speed_search_keeps_a_lower_pass_above_a_failing_middle():
    # divides at 6 and 10 GHz but not at 8: the top is found first
    assert divider.speed_search(divider.FMAX_STEPS, lambda f: f != 8e9, 5.45e9) == 10e9


@pytest.mark.parametrize("frequencies", [[6e9, 8e9, 10e9], [8e9, 10e9, 6e9]])
def test_speed_search_refuses_another_order(frequencies):
    with pytest.raises(MeasureError):
        search(11e9, frequencies)


# division

def divided(frequency, cycles, start=0.5e-9):
    """A div output with one rising edge after each count of input cycles."""
    rises = start + np.cumsum(np.asarray(cycles, dtype=float)) / frequency
    t = np.arange(0, rises[-1] + 2e-9, 2e-12)
    level = np.zeros_like(t)
    for rise in rises:
        level += np.clip((t - rise) / 30e-12, 0, 1) - np.clip((t - rise - 16 / frequency) / 30e-12, 0, 1)
    return {"time": t, "v(div)": VDD * level}


def test_divides_by_32():
    ok, edges = divider.divides(divided(5e9, [20] + [32] * 5), VDD, 5e9)
    assert ok and len(edges) >= divider.PERIODS + 1


@pytest.mark.parametrize("cycles", [[20, 32, 31, 32, 32, 32], [20, 32, 32, 33, 32, 32], [20, 16, 16, 16, 16, 16]])
def test_a_wrong_count_is_found(cycles):
    ok, _ = divider.divides(divided(5e9, cycles), VDD, 5e9)
    assert not ok


def test_too_few_edges_fail():
    ok, _ = divider.divides(divided(5e9, [20, 32]), VDD, 5e9)
    assert not ok


def test_a_flat_output_does_not_divide():
    t = np.arange(0, 30e-9, 2e-12)
    ok, edges = divider.divides({"time": t, "v(div)": np.zeros_like(t)}, VDD, 5e9)
    assert not ok and len(edges) == 0
