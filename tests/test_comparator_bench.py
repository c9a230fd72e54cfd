import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import comparator  # noqa: E402
from lacetank.measure import MeasureError  # noqa: E402

VDD = 1.2
STEP = 1e-12


def ramp(t, start, level_from, level_to, width=20e-12):
    """A level that ramps linearly from level_from to level_to over width from start."""
    return level_from + (level_to - level_from) * np.clip((t - start) / width, 0, 1)


# flip point of a successive approximation

def test_flip_point_known():
    inputs = [0.0, 8e-3, 4e-3, 2e-3, 3e-3, 2.5e-3]
    outputs = [-VDD, VDD, VDD, -VDD, VDD, VDD]
    assert comparator.flip_point(inputs, outputs, VDD) == pytest.approx(2.25e-3)


def test_flip_point_order_does_not_matter():
    inputs = np.array([-3e-3, 1e-3, -1e-3, 0.5e-3, 5e-3])
    outputs = np.array([-VDD, VDD, -VDD, VDD, VDD])
    first = comparator.flip_point(inputs, outputs, VDD)
    second = comparator.flip_point(inputs[::-1], outputs[::-1], VDD)
    assert first == second == pytest.approx(-0.25e-3)


def test_flip_point_sign():
    # a comparator that needs a negative input to decide high has a negative offset
    inputs = [-2e-3, -4e-3, -3e-3]
    outputs = [VDD, -VDD, -VDD]
    assert comparator.flip_point(inputs, outputs, VDD) == pytest.approx(-2.5e-3)


def test_flip_point_leaves_out_undecided_reads():
    inputs = [1e-3, -1e-3, 0.2e-3, -0.5e-3]
    outputs = [VDD, -VDD, 0.1, -VDD]
    assert comparator.flip_point(inputs, outputs, VDD) == pytest.approx(0.25e-3)


def test_flip_point_on_a_metastable_read():
    # every decided read went high, and the one still regenerating lies below them
    inputs = [0.02e-3, 8e-3, 4e-3, 2e-3, 1e-3]
    outputs = [0.05, VDD, VDD, VDD, VDD]
    assert comparator.flip_point(inputs, outputs, VDD) == pytest.approx(0.02e-3)
    with pytest.raises(MeasureError):
        comparator.flip_point([9e-3, 8e-3, 4e-3], [0.05, VDD, VDD], VDD)


def test_flip_point_without_a_change_fails():
    with pytest.raises(MeasureError):
        comparator.flip_point([1e-3, 2e-3, 3e-3], [VDD, VDD, VDD], VDD)


def test_flip_point_not_monotonic_fails():
    with pytest.raises(MeasureError):
        comparator.flip_point([1e-3, 2e-3], [VDD, -VDD], VDD)


def test_flip_point_garbled_input_fails():
    with pytest.raises(MeasureError):
        comparator.flip_point([1e-3, 2e-3], [VDD], VDD)
    with pytest.raises(MeasureError):
        comparator.flip_point([np.nan, 2e-3], [-VDD, VDD], VDD)


# offset spread

def test_offset_spread_known():
    offsets = np.array([1e-3, -1e-3, 1e-3, -1e-3])
    assert comparator.offset_spread(offsets) == pytest.approx(3 * np.std(offsets, ddof=1))
    shifted = offsets + 0.5e-3
    assert comparator.offset_spread(shifted) == pytest.approx(0.5e-3 + 3 * np.std(offsets, ddof=1))
    assert comparator.offset_spread(-shifted) == pytest.approx(comparator.offset_spread(shifted))


def test_offset_spread_needs_samples():
    with pytest.raises(MeasureError):
        comparator.offset_spread([1e-3, 2e-3])
    with pytest.raises(MeasureError):
        comparator.offset_spread([1e-3, np.nan, 2e-3])


# successive approximation steps

def test_sar_gain_halves_each_cycle():
    period, width, full = 2e-9, 0.1e-9, 16e-3
    points = comparator.sar_gain(period, 4, 1e-9, width, full)
    t = np.array([p[0] for p in points])
    rate = np.array([p[1] for p in points])
    steps = []
    for j in range(4):
        start = comparator.START + j * period + 1e-9
        keep = (t >= start - 1e-15) & (t <= start + width + 2e-12)
        steps.append(np.trapezoid(rate[keep], t[keep]))
    assert steps == pytest.approx([8e-3, 4e-3, 2e-3, 1e-3], rel=0.02)


# residue decisions

def residue_record(inputs, delays, second_delay, close_after, flip_back=None):
    """rclk edges one reference period apart, outputs following each input's sign.

    The output that leads moves delay after its edge and the other one
    second_delay later. Each level change takes 20 ps, centred on its time.
    """
    period = comparator.TREF
    t = np.arange(0, len(inputs) * period + 1e-9, STEP)
    rclk_points, preset_points = [(0, 0)], [(0, 0)]
    outp_points, outn_points = [(0, 0)], [(0, VDD)]
    inp = np.full_like(t, 0.35)
    inn = np.full_like(t, 0.35)
    state = False
    for k, (x, delay) in enumerate(zip(inputs, delays)):
        edge = 0.5e-9 + k * period
        rclk_points += [(edge - 10e-12, 0), (edge + 10e-12, VDD),
                        (edge + period / 2, VDD), (edge + period / 2 + 20e-12, 0)]
        close = edge + close_after
        preset_points += [(close - 10e-12, 0), (close + 10e-12, VDD),
                          (edge + period / 2, VDD), (edge + period / 2 + 20e-12, 0)]
        window = (t > edge - 0.4e-9) & (t < close)
        inp = np.where(window, 0.35 + x / 2, inp)
        inn = np.where(window, 0.35 - x / 2, inn)
        new = x > 0
        if new != state:
            lead, lag = (outp_points, outn_points) if new else (outn_points, outp_points)
            lead += [(edge + delay - 10e-12, 0), (edge + delay + 10e-12, VDD)]
            lag += [(edge + delay + second_delay - 10e-12, VDD), (edge + delay + second_delay + 10e-12, 0)]
            state = new

    def level(points):
        times = np.array([p[0] for p in points])
        return np.interp(t, times, np.array([p[1] for p in points]))

    outp, outn = level(outp_points), level(outn_points)
    if flip_back is not None:
        outp = np.where(t > flip_back, VDD - outp, outp)
    return t, level(rclk_points), inp, inn, outp, outn, level(preset_points)


def test_residue_delay_and_margin():
    record = residue_record([1e-3, -1e-3, 1e-3, -1e-3], [0, 300e-12, 200e-12, 250e-12], 30e-12, 0.7e-9)
    result = comparator.analyse_residue(*record, VDD, 4)
    # the later output counts, and the first edge only sets the state
    assert result["delay"] == pytest.approx(330e-12, abs=2e-12)
    assert result["margin"] == pytest.approx(0.7e-9 - 330e-12, abs=3e-12)
    assert result["wrong"] == 0
    assert result["inputs"] == pytest.approx([1e-3, -1e-3, 1e-3, -1e-3], abs=1e-9)


def test_residue_delay_either_output_first():
    forward = residue_record([1e-3, -1e-3, 1e-3], [0, 100e-12, 150e-12], 40e-12, 0.7e-9)
    backward = residue_record([1e-3, -1e-3, 1e-3], [0, 150e-12, 100e-12], 40e-12, 0.7e-9)
    assert comparator.analyse_residue(*forward, VDD, 3)["delay"] == pytest.approx(190e-12, abs=2e-12)
    assert comparator.analyse_residue(*backward, VDD, 3)["delay"] == pytest.approx(190e-12, abs=2e-12)


def test_residue_wrong_sign_is_counted():
    record = list(residue_record([1e-3, -1e-3, 1e-3], [0, 100e-12, 100e-12], 20e-12, 0.7e-9))
    record[2], record[3] = record[3].copy(), record[2].copy()
    result = comparator.analyse_residue(*record, VDD, 3)
    assert result["wrong"] == 3


def test_residue_repeated_decision_fails():
    # an input of the other sign that leaves the output where it was
    with pytest.raises(MeasureError):
        comparator.analyse_residue(*residue_record([1e-3, 1e-3, -1e-3], [0, 100e-12, 100e-12],
                                                   20e-12, 0.7e-9), VDD, 3)


def test_residue_decision_lost_at_preset_fails():
    period = comparator.TREF
    record = residue_record([1e-3, -1e-3], [0, 100e-12], 20e-12, 0.7e-9,
                            flip_back=0.5e-9 + period + 0.8e-9)
    with pytest.raises(MeasureError):
        comparator.analyse_residue(*record, VDD, 2)


def test_residue_wrong_edge_count_fails():
    record = residue_record([1e-3, -1e-3, 1e-3], [0, 100e-12, 100e-12], 20e-12, 0.7e-9)
    with pytest.raises(MeasureError):
        comparator.analyse_residue(*record, VDD, 4)


# polarity reads on the taps

PERIOD = 200e-12


def reads_record(offsets, instant, delay=40e-12, swap=False):
    """pclk edges 1 ns apart, taps crossing rising offsets after each, and the latch's
    set or reset rising delay after the edge, set when the taps crossed before instant."""
    t = np.arange(0, (len(offsets) + 1) * 1e-9, 0.5e-12)
    pclk = np.zeros_like(t)
    high = np.zeros_like(t)
    low = np.zeros_like(t)
    phase = np.zeros_like(t)
    for k, offset in enumerate(offsets):
        edge = 0.5e-9 + k * 1e-9
        pclk = np.maximum(pclk, ramp(t, edge - 10e-12, 0, VDD) - ramp(t, edge + 0.6e-9, 0, VDD))
        span = (t > edge - 0.4e-9) & (t <= edge + 0.6e-9)
        phase[span] = edge + offset
        decided = (offset < instant) != swap
        pulse = ramp(t, edge + delay - 10e-12, 0, VDD) - ramp(t, edge + 0.6e-9, 0, VDD)
        if decided:
            high = np.maximum(high, pulse)
        else:
            low = np.maximum(low, pulse)
    tap = 0.6 * np.sin(2 * np.pi * (t - phase) / PERIOD)
    return t, pclk, tap, high, low


def test_reads_give_offsets_and_decisions():
    offsets = [20e-12, 45e-12, 30e-12, 38e-12]
    reads = comparator.read_decisions(*reads_record(offsets, 34e-12), VDD, PERIOD)
    assert [r[0] for r in reads] == pytest.approx(offsets, abs=0.1e-12)
    assert [r[1] for r in reads] == [True, False, True, False]
    assert [r[2] for r in reads] == pytest.approx([40e-12] * 4, abs=0.2e-12)


def test_sampling_flip_between_the_closest_reads():
    reads = comparator.read_decisions(*reads_record([20e-12, 45e-12, 30e-12, 38e-12], 34e-12), VDD, PERIOD)
    instant, bracket = comparator.sampling_flip(reads)
    assert instant == pytest.approx(34e-12, abs=0.1e-12)
    assert bracket == pytest.approx(8e-12, abs=0.1e-12)
    assert comparator.sampling_flip(reads[::-1]) == pytest.approx((instant, bracket))


def test_sampling_flip_of_swapped_decisions_fails():
    reads = comparator.read_decisions(*reads_record([20e-12, 45e-12, 30e-12, 38e-12], 34e-12, swap=True),
                                      VDD, PERIOD)
    with pytest.raises(MeasureError):
        comparator.sampling_flip(reads)


def test_sampling_flip_without_a_change_fails():
    reads = comparator.read_decisions(*reads_record([20e-12, 25e-12, 30e-12], 50e-12), VDD, PERIOD)
    with pytest.raises(MeasureError):
        comparator.sampling_flip(reads)


def test_read_without_a_decision_is_none():
    t, pclk, tap, high, low = reads_record([20e-12, 45e-12], 34e-12)
    low[t > 1.2e-9] = 0.0
    reads = comparator.read_decisions(t, pclk, tap, high, low, VDD, PERIOD)
    assert reads[1][1] is None
    reads = comparator.read_decisions(t, pclk, tap, high, np.maximum(high, low), VDD, PERIOD)
    assert reads[0][1] is None and reads[1][1] is None


def test_undecided_read_between_the_decided_ones_is_taken():
    reads = [(20e-12, True, 1e-10), (33e-12, None, np.nan), (40e-12, False, 1e-10)]
    assert comparator.sampling_flip(reads) == pytest.approx((33e-12, 20e-12))
    assert comparator.sampling_flip(reads[::-1]) == pytest.approx((33e-12, 20e-12))


def test_undecided_read_away_from_the_flip_fails():
    reads = [(20e-12, True, 1e-10), (45e-12, None, np.nan), (40e-12, False, 1e-10)]
    with pytest.raises(MeasureError):
        comparator.sampling_flip(reads)


def test_read_that_lifts_the_loser_first_takes_the_winner():
    t, pclk, tap, high, low = reads_record([20e-12, 45e-12], 34e-12, delay=150e-12)
    # ahead of the second read's reset output, the set output rises and falls back
    edge = 1.5e-9
    high = np.maximum(high, ramp(t, edge + 60e-12, 0, VDD) - ramp(t, edge + 100e-12, 0, VDD))
    reads = comparator.read_decisions(t, pclk, tap, high, low, VDD, PERIOD)
    assert reads[1][1] is False
    assert reads[1][2] == pytest.approx(150e-12, abs=0.2e-12)


def test_read_errors_place_the_crossings():
    # without a pull the error is the offset plus pclk's delay, less the taps' delay
    errors = comparator.read_errors([20e-12, 40e-12], 16e-12, 1e-12, 0.0, PERIOD, beta=0.0)
    assert errors == pytest.approx([35e-12, 55e-12])
    # a lag that pulls the tank later needs an earlier window
    later = comparator.read_errors([20e-12], 16e-12, 1e-12, -2e-12, PERIOD, beta=0.0)
    assert later[0] == pytest.approx(33e-12)


def test_tap_amplitude_and_phase():
    t = np.arange(0, 1.2e-9, 0.5e-12)
    tank = 0.9 * np.sin(2 * np.pi * (t - 0.1e-9) / PERIOD)
    tap = 0.45 * np.sin(2 * np.pi * (t - 0.1e-9 - 1.5e-12) / PERIOD)
    assert comparator.tap_amplitude(t, tap, 0.2e-9, 1.0e-9) == pytest.approx(0.45, abs=1e-4)
    assert comparator.tap_phase(t, tank, tap, 0.2e-9, 1.0e-9) == pytest.approx(1.5e-12, abs=0.01e-12)
    early = 0.45 * np.sin(2 * np.pi * (t - 0.1e-9 + 2e-12) / PERIOD)
    assert comparator.tap_phase(t, tank, early, 0.2e-9, 1.0e-9) == pytest.approx(-2e-12, abs=0.01e-12)


def test_tap_amplitude_of_a_short_record_fails():
    t = np.arange(0, 0.3e-9, 0.5e-12)
    with pytest.raises(MeasureError):
        comparator.tap_amplitude(t, np.sin(2 * np.pi * t / PERIOD), 0.2e-9, 0.3e-9)


# input admittance in both clock phases

def admittance_case(low, high_p, high_n):
    cases, states, admittances = [], {}, {}
    omega = 2 * np.pi * comparator.TAP_FREQUENCY
    k = 0
    for side in ("p", "n"):
        for swing in (-0.3, 0.3):
            for state, (c, g) in (("low", low), ("high_p", high_p), ("high_n", high_n)):
                k += 1
                cases.append((k, side, swing, state))
                states[k] = (0.1, 0.1) if state == "low" else (VDD, VDD)
                admittances[k] = complex(g, omega * c)
    return cases, states, admittances


def test_admittance_change_known():
    cases, states, admittances = admittance_case((20e-15, 0.1e-3), (20.1e-15, 0.12e-3), (19.7e-15, 0.11e-3))
    cap, conductance, smallest, largest = comparator.admittance_changes(cases, states, admittances, VDD)
    assert cap == pytest.approx(0.3e-15, rel=1e-6)
    assert conductance == pytest.approx(0.02e-3, rel=1e-6)
    assert (smallest, largest) == pytest.approx((19.7e-15, 20.1e-15))


def test_admittance_change_both_orders():
    first = admittance_case((20e-15, 0.1e-3), (20.5e-15, 0.1e-3), (20.2e-15, 0.1e-3))
    second = admittance_case((20e-15, 0.1e-3), (20.2e-15, 0.1e-3), (20.5e-15, 0.1e-3))
    assert comparator.admittance_changes(*first, VDD)[0] == pytest.approx(0.5e-15, rel=1e-6)
    assert comparator.admittance_changes(*second, VDD)[0] == pytest.approx(0.5e-15, rel=1e-6)


def test_admittance_wrong_phase_fails():
    cases, states, admittances = admittance_case((20e-15, 0.1e-3), (20e-15, 0.1e-3), (20e-15, 0.1e-3))
    k = next(k for k, _, _, state in cases if state == "high_p")
    states[k] = (VDD, 0.1)
    with pytest.raises(MeasureError):
        comparator.admittance_changes(cases, states, admittances, VDD)


# mismatch models

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.temp 27
"""


def test_mismatch_header(monkeypatch, tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    text = comparator.mismatch_header()
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/cornerRES.lib res_typ_mismatch" in text
    assert ".lib /kit/cornerMOShv.lib mos_tt\n" in text
    assert f".option seed={comparator.SEED}" in text
    path.write_text(HEADER + ".option seed=7\n")
    assert f"seed={comparator.SEED}" not in comparator.mismatch_header()


def test_mismatch_header_without_models_fails(monkeypatch, tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER.replace(".lib /kit/cornerRES.lib res_typ\n", ""))
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    with pytest.raises(Exception):
        comparator.mismatch_header()


# disabled state

CASES = ["strongarm_low", "strongarm_high", "polarity_low", "polarity_high"]


def disabled_case(currents):
    outputs = {name: (0.0, VDD) for name in CASES}
    return outputs, dict(zip(CASES, currents))


def test_disabled_power_known():
    outputs, currents = disabled_case([-5e-9, -2e-9, -1e-9, -3e-9])
    assert comparator.disabled_power(CASES, outputs, currents, VDD) == pytest.approx(6e-9)


def test_disabled_power_worst_in_both_orders():
    outputs, currents = disabled_case([-1e-9, -8e-9, -2e-9, -2e-9])
    assert comparator.disabled_power(CASES, outputs, currents, VDD) == pytest.approx(9.6e-9)
    outputs, currents = disabled_case([-8e-9, -1e-9, -2e-9, -2e-9])
    assert comparator.disabled_power(CASES, outputs, currents, VDD) == pytest.approx(9.6e-9)


def test_disabled_outputs_must_rest():
    outputs, currents = disabled_case([-1e-9] * 4)
    outputs["polarity_high"] = (VDD, 0.0)
    with pytest.raises(MeasureError):
        comparator.disabled_power(CASES, outputs, currents, VDD)
    outputs["polarity_high"] = (0.0, 0.6)
    with pytest.raises(MeasureError):
        comparator.disabled_power(CASES, outputs, currents, VDD)


def test_disabled_missing_or_garbled_fails():
    outputs, currents = disabled_case([-1e-9] * 4)
    del currents["strongarm_high"]
    with pytest.raises(MeasureError):
        comparator.disabled_power(CASES, outputs, currents, VDD)
    outputs, currents = disabled_case([-1e-9, np.nan, -1e-9, -1e-9])
    with pytest.raises(MeasureError):
        comparator.disabled_power(CASES, outputs, currents, VDD)
    with pytest.raises(MeasureError):
        comparator.disabled_power([], {}, {}, VDD)


# residue run

def test_residue_tank_steps_down_first_and_alternates():
    sources = comparator.residue_tank(1.5)
    levels = {}
    for side in ("p", "n"):
        values = [float(x) for x in sources[side][4:-1].split()]
        times, volts = values[0::2], values[1::2]
        assert times == sorted(times) and times[0] >= 0
        levels[side] = volts
    difference = [p - n for p, n in zip(levels["p"], levels["n"])]
    steps = [d for d in difference if abs(d) > 1e-6]
    assert steps[0] == pytest.approx(-comparator.RESIDUE_STEP)
    assert steps[-1] == pytest.approx((-1) ** comparator.RESIDUE_CYCLES * comparator.RESIDUE_STEP)
    assert [a + b for a, b in zip(levels["p"], levels["n"])] == pytest.approx([3.0] * len(difference))


def flipping_reads(rises, flip=30e-12):
    """Reads of windows at the given edges on a tank whose crossing moves 0.7 ps a ps of edge."""
    reads = []
    for rise in rises:
        offset = 60e-12 - 0.7 * (rise - 1e-9)
        reads.append((rise, offset, offset < flip))
    return reads


def test_next_read_steps_toward_the_flip():
    # a high decision wants the crossing later, so an earlier window
    high = flipping_reads([1.06e-9])
    assert high[0][2] is True
    assert comparator.next_read(high) == pytest.approx(1.06e-9 - comparator.READ_MOVE)
    low = flipping_reads([1.0e-9])
    assert low[0][2] is False
    assert comparator.next_read(low) == pytest.approx(1.0e-9 + comparator.READ_MOVE)


def test_next_read_halves_the_bracket_and_stops():
    tried = flipping_reads([1.0e-9])
    for _ in range(8):
        rise = comparator.next_read(tried)
        if rise is None:
            break
        tried += flipping_reads([rise])
    else:
        pytest.fail("the search did not close")
    highs = [offset for _, offset, high in tried if high]
    lows = [offset for _, offset, high in tried if not high]
    assert max(highs) < 30e-12 < min(lows)
    assert min(lows) - max(highs) <= comparator.READ_RESOLUTION
    # the same reads in the other order give the same answer
    assert comparator.next_read(tried[::-1]) is None


def test_next_read_confirms_an_undecided_read():
    tried = [(1.04e-9, 32e-12, None)]
    assert comparator.next_read(tried) == pytest.approx(1.04e-9 + comparator.READ_CONFIRM)
    tried.append((1.042e-9, 31e-12, True))
    assert comparator.next_read(tried) == pytest.approx(1.04e-9 - comparator.READ_CONFIRM)
    tried.append((1.038e-9, 33e-12, False))
    assert comparator.next_read(tried) is None


def test_next_read_confirms_an_undecided_read_close_to_it():
    # decided reads either side, but further than the resolution from the undecided one
    tried = [(1.048e-9, 37e-12, True), (1.032e-9, 55e-12, False), (1.04e-9, 46e-12, None)]
    assert comparator.next_read(tried) == pytest.approx(1.04e-9 + comparator.READ_CONFIRM)
    tried.append((1.042e-9, 44.6e-12, True))
    assert comparator.next_read(tried) == pytest.approx(1.04e-9 - comparator.READ_CONFIRM)
    # a second undecided read widens what must be confirmed
    tried.append((1.038e-9, 47.4e-12, None))
    assert comparator.next_read(tried) == pytest.approx(1.038e-9 - comparator.READ_CONFIRM)
    tried.append((1.036e-9, 48.8e-12, False))
    assert comparator.next_read(tried) is None
    assert comparator.next_read(tried[::-1]) is None


def test_next_read_without_a_flip_or_with_swapped_decisions_fails():
    tried = flipping_reads([1.0e-9 + k * comparator.READ_MOVE for k in range(comparator.READ_SEARCHES + 1)],
                           flip=-1.0)
    with pytest.raises(MeasureError):
        comparator.next_read(tried)
    # a later window decided low while an earlier one decided high
    with pytest.raises(MeasureError):
        comparator.next_read([(1.0e-9, 40e-12, True), (1.02e-9, 25e-12, False)])
    with pytest.raises(MeasureError):
        comparator.next_read([])
