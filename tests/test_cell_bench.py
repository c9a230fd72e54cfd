import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cell  # noqa: E402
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


# polarity comparator instant

def test_polarity_instant_per_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("LACETANK_CORNER", "ss")
    assert cell.polarity_instant() == cell.POLARITY_INSTANT["ss"]


def test_polarity_instant_missing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("LACETANK_CORNER", "ff")
    monkeypatch.setattr(cell, "POLARITY_INSTANT", {"tt": 18.6e-12})
    with pytest.raises(cell.BenchError):
        cell.polarity_instant()
