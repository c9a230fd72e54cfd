import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cell  # noqa: E402
from lacetank import decks  # noqa: E402
from lacetank.measure import MeasureError  # noqa: E402

VDD = 1.2
RAMP = 20e-12


def pulse_train(t, edges, start_high=False):
    """Logic waveform that toggles at each edge with RAMP-long linear edges."""
    points_t, points_v = [t[0]], [VDD if start_high else 0.0]
    level = start_high
    for edge in edges:
        points_t += [edge - RAMP / 2, edge + RAMP / 2]
        points_v += [VDD if level else 0.0, 0.0 if level else VDD]
        level = not level
    points_t.append(t[-1])
    points_v.append(points_v[-1])
    return np.interp(t, points_t, points_v)


# overlap

def test_overlap_of_two_pulses():
    t = np.arange(0, 10e-9, 1e-12)
    first = np.where((t > 1e-9) & (t < 3e-9), 1.0, 0.0)
    second = np.where((t > 2.5e-9) & (t < 5e-9), 1.0, 0.0)
    assert cell.overlap(t, first, second, 0.5) == pytest.approx(0.5e-9, abs=3e-12)
    assert cell.overlap(t, second, first, 0.5) == pytest.approx(0.5e-9, abs=3e-12)


def test_overlap_none():
    t = np.arange(0, 10e-9, 1e-12)
    first = np.where(t < 3e-9, 1.0, 0.0)
    second = np.where(t > 3.2e-9, 1.0, 0.0)
    assert cell.overlap(t, first, second, 0.12) == 0.0


def test_overlap_garbled():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(cell.BenchError):
        cell.overlap(t, np.zeros(len(t)), np.zeros(len(t) - 3), 0.5)


# preset off before the window

def test_off_before_on_gap():
    t = np.arange(0, 4e-9, 0.5e-12)
    preset = pulse_train(t, [1.0e-9], start_high=True)
    gate = pulse_train(t, [1.2e-9, 1.25e-9])
    # both edges cross 10% at the same point of their ramps, in opposite directions
    expected = (1.2e-9 - RAMP / 2 + 0.1 * RAMP) - (1.0e-9 + RAMP / 2 - 0.1 * RAMP)
    assert cell.off_before_on(t, preset, gate, 0.1 * VDD) == pytest.approx(expected, abs=0.1e-12)


def test_off_before_on_overlap_is_negative():
    t = np.arange(0, 4e-9, 0.5e-12)
    preset = pulse_train(t, [1.3e-9], start_high=True)
    gate = pulse_train(t, [1.2e-9, 1.25e-9])
    assert cell.off_before_on(t, preset, gate, 0.1 * VDD) < -90e-12


@pytest.mark.parametrize("gaps", [(100e-12, 40e-12), (40e-12, 100e-12)])
def test_off_before_on_worst_window_in_both_orders(gaps):
    t = np.arange(0, 8e-9, 0.5e-12)
    windows = (1e-9, 5e-9)
    preset = pulse_train(t, [windows[0] - gaps[0], 3e-9, windows[1] - gaps[1]], start_high=True)
    gate = pulse_train(t, [windows[0], windows[0] + 50e-12, windows[1], windows[1] + 50e-12])
    found = cell.off_before_on(t, preset, gate, 0.5 * VDD)
    assert found == pytest.approx(min(gaps), abs=0.1e-12)


def test_off_before_on_without_preset_edge():
    t = np.arange(0, 4e-9, 0.5e-12)
    gate = pulse_train(t, [1.2e-9, 1.25e-9])
    with pytest.raises((cell.BenchError, MeasureError)):
        cell.off_before_on(t, np.full(len(t), VDD), gate, 0.1 * VDD)


def test_off_before_on_without_window():
    t = np.arange(0, 4e-9, 0.5e-12)
    preset = pulse_train(t, [1.0e-9], start_high=True)
    with pytest.raises(MeasureError):
        cell.off_before_on(t, preset, np.zeros(len(t)), 0.1 * VDD)


# admittance from the AC run

def ac_record(capacitance, conductance, drive):
    frequency = np.logspace(8, 10, 21)
    current = -(conductance + 2j * np.pi * frequency * capacitance) * drive
    return {"frequency": frequency.astype(complex), "i(vx)": current}


def test_admittance_known_values():
    found_c, found_g = cell.admittance(ac_record(70e-15, 0.48e-3, 0.5), "i(vx)", 5e9)
    assert found_c == pytest.approx(70e-15, rel=1e-9)
    assert found_g == pytest.approx(0.48e-3, rel=1e-9)


def test_admittance_negative_drive():
    found_c, found_g = cell.admittance(ac_record(70e-15, 0.48e-3, -0.5), "i(vx)", 5e9, -0.5)
    assert found_c == pytest.approx(70e-15, rel=1e-9)
    assert found_g == pytest.approx(0.48e-3, rel=1e-9)


def test_admittance_needs_the_frequency():
    with pytest.raises(cell.BenchError):
        cell.admittance(ac_record(70e-15, 0.48e-3, 0.5), "i(vx)", 30e9)


def test_admittance_needs_complex_data():
    record = ac_record(70e-15, 0.48e-3, 0.5)
    record["i(vx)"] = np.abs(record["i(vx)"])
    with pytest.raises(cell.BenchError):
        cell.admittance(record, "i(vx)", 5e9)


# timing run

FIRST = 0.25e-9
PERIOD = 6.4e-9
CENTRE_DELAY = 0.35e-9
WIDTH = 50e-12
PCLK_AFTER = 30e-12
RCLK_DELAY = 0.15e-9
DECISION = 0.6e-9
CLOSE = 1.25e-9


def timing_record(residue=0.9e-3, decision=DECISION, close=CLOSE, pclk_after=PCLK_AFTER):
    t = np.arange(0, FIRST + 2 * PERIOD + 0.6e-9, 0.5e-12)
    rises = [FIRST + k * PERIOD for k in range(3)]
    falls = [rise + PERIOD / 2 for rise in rises[:2]]
    centres = [rise + CENTRE_DELAY for rise in rises]
    rclk = [fall + RCLK_DELAY for fall in falls]
    clk_edges = sorted(rises + falls)
    preset_edges = [rises[0] + 0.1e-9, rclk[0] + close, rises[1] + 0.1e-9, rclk[1] + close,
                    rises[2] + 0.1e-9]
    record = {
        "time": t,
        "v(clk)": pulse_train(t, clk_edges),
        "v(win)": pulse_train(t, sorted([r + 0.05e-9 for r in rises] + [f + 0.05e-9 for f in falls])),
        "v(pre)": pulse_train(t, [e - 0.09e-9 for e in preset_edges], start_high=True),
        "v(xshare.preset)": pulse_train(t, preset_edges, start_high=True),
        "v(xshare.gate)": pulse_train(t, sorted([c - WIDTH / 2 for c in centres]
                                                + [c + WIDTH / 2 for c in centres])),
        "v(pclk)": pulse_train(t, sorted([c + pclk_after for c in centres[:2]]
                                         + [f + 0.1e-9 for f in falls])),
        # rclk is high before the first window and low from each rising clk to its own edge
        "v(rclk)": pulse_train(t, [rises[0], rclk[0], rises[1], rclk[1], rises[2]], start_high=True),
        "v(res)": pulse_train(t, [rclk[1] + decision]),
        "v(res_p)": np.full(len(t), 0.35 + residue / 2),
        "v(res_n)": np.full(len(t), 0.35 - residue / 2),
    }
    return record


def test_clock_timing_known_answers():
    found = cell.clock_timing(timing_record(), VDD)
    assert found["polarity_clock"] == pytest.approx(PCLK_AFTER, abs=0.2e-12)
    assert found["decision"] == pytest.approx(DECISION, abs=0.2e-12)
    # 10% of the preset's rising ramp
    assert found["preset_close"] == pytest.approx(CLOSE - 0.4 * RAMP, abs=0.2e-12)
    assert found["width"] == pytest.approx(WIDTH, abs=0.2e-12)
    assert found["delay"] == pytest.approx(CENTRE_DELAY, abs=0.2e-12)
    assert found["residue"] == pytest.approx(0.9e-3, rel=1e-6)
    assert found["preset_overlap"] == 0.0
    assert found["preset_gap"] > 0.2e-9


def test_clock_timing_pclk_ahead_of_the_centre():
    found = cell.clock_timing(timing_record(pclk_after=-20e-12), VDD)
    assert found["polarity_clock"] == pytest.approx(-20e-12, abs=0.2e-12)


def test_clock_timing_residue_out_of_range():
    with pytest.raises(cell.BenchError):
        cell.clock_timing(timing_record(residue=-0.9e-3), VDD)
    with pytest.raises(cell.BenchError):
        cell.clock_timing(timing_record(residue=3e-3), VDD)


def test_clock_timing_preset_after_next_window():
    with pytest.raises(cell.BenchError):
        cell.clock_timing(timing_record(close=3.5e-9), VDD)


def test_clock_timing_missing_decision():
    record = timing_record()
    record["v(res)"] = np.zeros(len(record["time"]))
    with pytest.raises((cell.BenchError, MeasureError)):
        cell.clock_timing(record, VDD)


def test_clock_timing_truncated():
    record = timing_record()
    keep = record["time"] < FIRST + PERIOD + 1e-9
    with pytest.raises(cell.BenchError):
        cell.clock_timing({name: values[keep] for name, values in record.items()}, VDD)


# aim from the coarse gain run

def test_aim_scales_out_the_coarse_step():
    period, step = 200e-12, 4e-12
    omega = 2 * np.pi / period
    stretch = 1 + ((omega * step) ** 2 - (omega * cell.STEP) ** 2) / 12
    t = np.arange(0, 1.6e-9, 0.5e-12)
    tank = np.sin(2 * np.pi * t / (period * stretch))
    assert cell.aim(t, tank, 1.05e-9, step) == pytest.approx(1.0e-9, abs=0.05e-12)


def test_aim_needs_crossings():
    t = np.arange(0, 0.3e-9, 1e-12)
    with pytest.raises((cell.BenchError, MeasureError)):
        cell.aim(t, np.sin(2 * np.pi * t / 200e-12), 0.25e-9, 4e-12)


# fine unit from the gain run

def gain_record(unit, stop=cell.GAIN_WINDOWS[1][1] + 0.05e-9):
    t = np.arange(0, stop, 2e-12)
    fast = 5e9
    slow = fast / (1 + unit * (cell.FINE_UNITS - cell.FINE))
    phase = np.where(t < cell.GAIN_SWITCH, fast * t, fast * cell.GAIN_SWITCH + slow * (t - cell.GAIN_SWITCH))
    tank = np.sin(2 * np.pi * phase)
    return {"time": t, "v(tank_p)": tank / 2, "v(tank_n)": -tank / 2}


def test_unit_gain_known_step():
    assert cell.unit_gain(gain_record(40e-6), cell.FINE_UNITS - cell.FINE) == pytest.approx(40e-6, rel=0.02)


def test_unit_gain_wrong_direction():
    with pytest.raises(cell.BenchError):
        cell.unit_gain(gain_record(-40e-6), cell.FINE_UNITS - cell.FINE)


def test_unit_gain_truncated():
    with pytest.raises(cell.BenchError):
        cell.unit_gain(gain_record(40e-6, stop=3.8e-9), cell.FINE_UNITS - cell.FINE)


# rest point and beta of the windows

MAP_PERIOD = 185e-12


def phase_map(errors, beta, centre=0.0):
    return beta * MAP_PERIOD / (4 * np.pi) * np.sin(4 * np.pi * (np.asarray(errors) - centre) / MAP_PERIOD)


@pytest.mark.parametrize("errors", [(-2.6e-12, 2.3e-12, 5.3e-12), (5.3e-12, -2.6e-12, 2.3e-12)])
def test_rest_and_beta_known_map(errors):
    beta, flip, unit = 0.25, 1.8e-12, 40e-6
    residues = -3.6e9 * (np.asarray(errors) - flip)
    found = cell.rest_and_beta(np.asarray(errors), phase_map(errors, beta, flip), residues, unit, MAP_PERIOD)
    held = unit / 16 * 32 * MAP_PERIOD / found["beta"]
    assert found["flip"] == pytest.approx(flip, abs=1e-15)
    assert found["held"] == pytest.approx(held, rel=1e-9)
    assert found["rest"] == pytest.approx(flip + held, abs=1e-16)
    assert found["beta"] == pytest.approx(beta, rel=0.02)


def test_rest_and_beta_rest_before_the_centre():
    errors = np.array([-5.5e-12, -1.5e-12, 2.5e-12])
    found = cell.rest_and_beta(errors, phase_map(errors, 0.2, -1.5e-12), -3.6e9 * (errors + 1.5e-12),
                               40e-6, MAP_PERIOD)
    assert found["rest"] < found["flip"] < 0


def test_rest_and_beta_swapped_residue():
    errors = np.array([-2.6e-12, 2.3e-12, 5.3e-12])
    with pytest.raises(MeasureError):
        cell.rest_and_beta(errors, phase_map(errors, 0.25), 3.6e9 * (errors - 1.8e-12), 40e-6, MAP_PERIOD)


def test_rest_and_beta_windows_too_far():
    errors = np.array([-12e-12, 1.8e-12, 14e-12])
    with pytest.raises(MeasureError):
        cell.rest_and_beta(errors, phase_map(errors, 0.25, 1.8e-12), -3.6e9 * (errors - 1.8e-12), 40e-6, MAP_PERIOD)


@pytest.mark.parametrize("errors", [(-2.6e-12,), (-2.6e-12, 5.3e-12), (5.3e-12, -2.6e-12)])
def test_next_error_fills_the_emptiest_slot(errors):
    rest = 1.5e-12 if len(errors) == 1 else 1.8e-12
    expected = 5.5e-12 if len(errors) == 1 else 1.8e-12
    assert cell.next_error(np.array(errors), rest) == pytest.approx(expected, abs=1e-18)


# polarity read

READ_CENTRE = 1.0e-9
TAP_PERIOD = 185e-12


def polarity_record(crossing, high=True, decision_at=150e-12, stop=READ_CENTRE + 0.45e-9, split=0.6):
    t = np.arange(0.6e-9, stop, 1e-12)
    pclk_edge = READ_CENTRE + 16e-12
    gate = pulse_train(t, [READ_CENTRE - 25e-12, READ_CENTRE + 25e-12])
    clk = pulse_train(t, [READ_CENTRE - 0.33e-9])
    pclk = pulse_train(t, [pclk_edge])
    taps = 0.3 * np.sin(2 * np.pi * (t - READ_CENTRE - crossing) / TAP_PERIOD)
    settled = np.clip((t - pclk_edge - decision_at) / 50e-12, 0, 1) * split
    latp = VDD - (0 if high else settled)
    latn = VDD - (settled if high else 0)
    return {"time": t, "v(xshare.gate)": gate, "v(clk)": clk, "v(pclk)": pclk, "v(tap_p)": 0.35 + taps / 2,
            "v(tap_n)": 0.35 - taps / 2, "v(xpolarity.latp)": latp, "v(xpolarity.latn)": latn}


@pytest.mark.parametrize("high", [True, False])
def test_read_polarity_known_record(high):
    centre, pclk, crossing, decision = cell.read_polarity(polarity_record(48e-12, high), VDD, TAP_PERIOD)
    assert centre == pytest.approx(READ_CENTRE, abs=0.2e-12)
    assert pclk == pytest.approx(16e-12, abs=0.2e-12)
    assert crossing == pytest.approx(48e-12, abs=0.1e-12)
    assert decision is high


def test_read_polarity_crossing_ahead_of_pclk():
    assert cell.read_polarity(polarity_record(-10e-12), VDD, TAP_PERIOD)[2] == pytest.approx(-10e-12, abs=0.1e-12)


def test_read_polarity_undecided():
    assert cell.read_polarity(polarity_record(48e-12, split=0.2), VDD, TAP_PERIOD)[3] is None


def test_read_polarity_late_decision():
    found = cell.read_polarity(polarity_record(48e-12, decision_at=0.4e-9, stop=READ_CENTRE + 0.6e-9), VDD,
                               TAP_PERIOD)
    assert found[3] is None


def test_read_polarity_truncated():
    with pytest.raises((cell.BenchError, MeasureError)):
        cell.read_polarity(polarity_record(48e-12, stop=READ_CENTRE + 0.1e-9), VDD, TAP_PERIOD)


def reads(*entries):
    return [cell.Read(rise, crossing, 16e-12, high) for rise, crossing, high in entries]


BRACKETED = ((0.0, 46e-12, True), (-16e-12, 62e-12, False), (-8e-12, 54e-12, False), (-4e-12, 50e-12, True))


@pytest.mark.parametrize("order", [1, -1])
def test_flip_bracket_in_both_orders(order):
    low, high, middle = cell.flip_bracket(reads(*BRACKETED)[::order])
    assert (low.crossing, high.crossing, middle) == (54e-12, 50e-12, [])


def test_flip_bracket_without_flip():
    with pytest.raises(cell.BenchError):
        cell.flip_bracket(reads((0.0, 46e-12, True), (-16e-12, 62e-12, True)))


def test_flip_bracket_not_monotonic():
    with pytest.raises(cell.BenchError):
        cell.flip_bracket(reads((0.0, 46e-12, False), (-16e-12, 62e-12, True)))


def test_flip_bracket_undecided_outside():
    with pytest.raises(cell.BenchError):
        cell.flip_bracket(reads((0.0, 46e-12, True), (-16e-12, 62e-12, False), (4e-12, 42e-12, None)))


def test_next_window_search_and_bisection():
    assert cell.next_window(reads((0.0, 46e-12, True))) == pytest.approx(-16e-12)
    assert cell.next_window(reads((0.0, 46e-12, False))) == pytest.approx(16e-12)
    assert cell.next_window(reads(*BRACKETED)) == pytest.approx(-6e-12)
    assert cell.next_window(reads(*BRACKETED, (-7e-12, 53e-12, True))) is None


def test_next_window_gives_up():
    with pytest.raises(cell.BenchError):
        cell.next_window(reads(*[(-16e-12 * k, (46 + 16 * k) * 1e-12, True) for k in range(cell.SEARCHES)]))


def test_next_window_confirms_an_undecided_read():
    first = reads((0.0, 46e-12, None))
    assert cell.next_window(first) == pytest.approx(-cell.CONFIRM_STEP)
    second = first + reads((-cell.CONFIRM_STEP, 48e-12, False))
    assert cell.next_window(second) == pytest.approx(cell.CONFIRM_STEP)
    assert cell.next_window(second + reads((cell.CONFIRM_STEP, 44e-12, True))) is None


def test_polarity_flip_bracket_and_undecided():
    assert cell.polarity_flip(reads(*BRACKETED))[:2] == (pytest.approx(52e-12), pytest.approx(16e-12))
    found = cell.polarity_flip(reads((0.0, 46e-12, None), (-2e-12, 48e-12, False), (2e-12, 44e-12, True)))
    assert found == (pytest.approx(46e-12), pytest.approx(16e-12), pytest.approx(4e-12))


# figures and decks

def test_voltages_print_to_a_tenth_of_a_millivolt(capsys):
    cell.print_figures({"lv_max_v": 1.25581, "beta_min": 0.254538, "rest_ps": 1.87382})
    assert capsys.readouterr().out.splitlines() == ["lv_max_v = 1.2558", "beta_min = 0.25454", "rest_ps = 1.8738"]


def test_figures_must_be_finite():
    with pytest.raises(cell.BenchError):
        cell.print_figures({"beta_min": float("nan")})


def test_loads_are_the_real_blocks_only_when_asked():
    real = cell.bias_and_loads(real_loads=True)
    assert " cmldiv4\n" in real and " cmlbuf\n" in real and "cap_cmim w=5.1u" not in real
    stand_in = cell.bias_and_loads()
    assert "cmldiv4" not in stand_in and stand_in.count("cap_cmim w=5.1u") == 4


def test_fine_code_switch():
    lines = decks.code_lines(3, 32, 2.3e-9).splitlines()
    switched = [line for line in lines if line.startswith("vf") and "pwl" in line]
    held = [line for line in lines if line.startswith("vf") and "pwl" not in line and " fd " not in line]
    assert len(switched) == 31 and all("{vdd}" in line for line in held)
    assert "vc0 c0_drive 0 {vdd}" in lines and "vc2 c2_drive 0 {0}" in lines
