import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402
from lacetank import decks  # noqa: E402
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


# division over a sweep

# latencies of the CML stage and of the divide-by-8, about those at ss
QUARTER_DELAY = 0.1e-9
DIV_DELAY = 1.2e-9


def edges_for(counts, segments, first_cycle=10.0, quarter_counts=None):
    """CML output and div edges of dividers that count the given input cycles
    a div period, each stage a latency after the input crossing that starts it."""
    grid = np.linspace(0, 200e-9, 400001)
    phase = decks.sweep_cycles(segments, grid)
    if quarter_counts is None:
        quarter_counts = [4] * (8 * len(counts))
    quarter_cycles = first_cycle + np.concatenate([[0], np.cumsum(quarter_counts)])
    quarter = np.interp(quarter_cycles, phase, grid) + QUARTER_DELAY
    div_cycles = first_cycle + np.concatenate([[0], np.cumsum(counts)])
    div = np.interp(div_cycles, phase, grid) + QUARTER_DELAY + DIV_DELAY
    return div, quarter


def judged(counts, inputs=divider.SWEEP, **options):
    segments, stop = divider.schedule(inputs)
    div, quarter = edges_for(counts, segments, **options)
    return divider.segment_division(div[div < stop], quarter[quarter < stop], segments, stop)


def test_every_segment_of_a_sweep_divides():
    results = judged([32] * 40)
    assert [ok for ok, _ in results] == [True] * len(divider.SWEEP)
    assert all(len(inside) >= divider.PERIODS for _, inside in results)


def test_first_edges_half_an_input_cycle_off_pass():
    segments, stop = divider.schedule(divider.SWEEP)
    div, quarter = edges_for([32] * 40, segments)
    div[0] -= 0.5 / 4.6e9
    quarter[0] += 0.5 / 4.6e9
    results = divider.segment_division(div[div < stop], quarter[quarter < stop], segments, stop)
    assert [ok for ok, _ in results] == [True] * len(divider.SWEEP)


def test_one_stage_count_would_fail_at_each_step():
    # 1.3 ns of latency moves a count of 32 input cycles by 0.5 at the step to 5 GHz
    segments, stop = divider.schedule(divider.SWEEP)
    div, _ = edges_for([32] * 40, segments)
    div = div[div < stop]
    counts = np.diff(decks.sweep_cycles(segments, div))
    assert np.max(np.abs(counts - 32)) > 0.5


@pytest.mark.parametrize("failing", range(len(divider.SWEEP)))
def test_a_miscount_fails_the_segment_in_which_its_period_ends(failing):
    segments, stop = divider.schedule(divider.SWEEP)
    div, _ = edges_for([32] * 40, segments)
    start = segments[failing][0]
    end = segments[failing + 1][0] if failing + 1 < len(segments) else stop
    # the last period that ends within the failing segment counts 31
    wrong = int(np.flatnonzero((div[1:] > start) & (div[1:] <= end))[-1])
    counts = [32] * 40
    counts[wrong] = 31
    quarters = [4] * 320
    quarters[8 * wrong + 7] = 3
    results = judged(counts, quarter_counts=quarters)
    assert [ok for ok, _ in results] == [k != failing for k in range(len(segments))]


def test_a_wrong_cml_stage_fails_though_div_counts_eight():
    quarters = [4] * 320
    quarters[3], quarters[4] = 3, 5
    assert not judged([32] * 40, quarter_counts=quarters)[0][0]


def test_a_divide_by_16_fails_everywhere():
    assert not any(ok for ok, _ in judged([16] * 80))


def test_a_divider_that_stops_fails_the_later_segments():
    segments, stop = divider.schedule(divider.SWEEP)
    div, quarter = edges_for([32] * 40, segments)
    cut = segments[2][0] + 1e-9
    results = divider.segment_division(div[div < cut], quarter[quarter < cut], segments, stop)
    assert [ok for ok, _ in results] == [True, True, False, False]


def test_too_few_edges_fail():
    segments, stop = divider.schedule([(5e9, 0.45)])
    div, quarter = edges_for([32], segments)
    assert not divider.segment_division(div, quarter, segments, stop)[0][0]
    assert not divider.segment_division(div[:1], quarter, segments, stop)[0][0]
    assert not divider.segment_division(div, np.empty(0), segments, stop)[0][0]


def test_a_segment_with_one_period_ending_in_it_fails():
    segments = [(0.0, 5e9, 0.45), (20e-9, 5.45e9, 0.3)]
    div, quarter = edges_for([32] * 6, segments)
    stop = div[4] + 1e-9
    quarter = quarter[quarter < stop]
    # div edges at 3.3, 9.7 and 16.1 ns, then two in the second segment
    assert [len(inside) for _, inside in divider.segment_division(div[:5], quarter, segments, stop)] == [3, 2]
    assert [ok for ok, _ in divider.segment_division(div[:5], quarter, segments, stop)] == [True, True]
    assert [ok for ok, _ in divider.segment_division(div[:4], quarter, segments, stop)] == [True, False]


def test_garbled_edges_fail():
    segments, stop = divider.schedule(divider.SWEEP)
    div, quarter = edges_for([32] * 40, segments)
    for edges in ([3e-9, 2e-9, 9e-9], [2e-9, np.nan, 9e-9]):
        with pytest.raises(MeasureError):
            divider.segment_division(np.array(edges), quarter, segments, stop)
        with pytest.raises(MeasureError):
            divider.segment_division(div, np.array(edges), segments, stop)


def test_first_segment_holds_the_start_and_later_ones_their_periods():
    segments, stop = divider.schedule(divider.SWEEP)
    lengths = np.diff([start for start, _, _ in segments] + [stop])
    periods = [length * frequency / divider.RATIO for length, (_, frequency, _) in zip(lengths, segments)]
    assert periods[0] == pytest.approx(divider.SETTLE * 4.6e9 / 32 + divider.FIRST_PERIODS)
    assert periods[1:-1] == pytest.approx([divider.LATER_PERIODS] * (len(divider.SWEEP) - 2))
    assert periods[-1] == pytest.approx(divider.LATER_PERIODS + divider.TAIL_CYCLES / divider.RATIO)


def test_a_flat_output_gives_no_edges():
    t = np.arange(0, 30e-9, 2e-12)
    assert len(divider.div_edges({"time": t, "v(div)": np.zeros_like(t)}, VDD)) == 0
