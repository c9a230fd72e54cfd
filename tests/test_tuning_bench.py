import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tuning  # noqa: E402
from lacetank.measure import MeasureError  # noqa: E402
from lacetank.spice import Raw, SimulationError  # noqa: E402

L = 0.87e-9
BASE = 1.05e-12
# a binary bank whose top bit is 3% heavy, so the 63 to 64 step stands out
WEIGHTS = 3.2e-15 * 2.0 ** np.arange(7) * np.array([1, 1, 1, 1, 1, 1, 1.03])


def tank(codes, extra=0.0):
    codes = np.asarray(codes)
    capacitance = BASE + extra + tuning.code_bits(codes) @ WEIGHTS
    return 1 / (2 * np.pi * np.sqrt(L * capacitance))


# bit-weight fit

def test_fit_gives_every_code_of_a_linear_bank():
    codes = list(tuning.RELATIVE)
    fitted, misfit = tuning.bank_fit(codes, tank(codes))
    assert misfit < 0.01
    assert fitted == pytest.approx(tank(np.arange(128)), rel=1e-9)


def test_fit_takes_up_a_bank_that_bends_with_amplitude():
    codes = list(tuning.RELATIVE)
    linear = tank(np.arange(128))
    bent = linear * (1 + 2e-3 * ((linear - linear[0]) / (linear[-1] - linear[0])) ** 2)
    fitted, misfit = tuning.bank_fit(codes, bent[codes])
    assert misfit < 15
    assert np.max(np.abs(fitted / bent - 1)) < 20e-6


def test_fit_reports_a_code_off_the_bank():
    codes = list(tuning.RELATIVE)
    frequencies = tank(codes)
    frequencies[codes.index(127)] *= 1 + 200e-6
    _, misfit = tuning.bank_fit(codes, frequencies)
    assert 60 < misfit < 120


def test_fit_does_not_depend_on_the_order_of_codes():
    codes = list(tuning.RELATIVE)[::-1]
    fitted, _ = tuning.bank_fit(codes, tank(codes))
    assert fitted == pytest.approx(tank(np.arange(128)), rel=1e-9)


@pytest.mark.parametrize("codes", [
    [0, 1, 2, 4, 8, 16, 32, 15, 31, 63],          # bit 6 never set
    [1, 3, 5, 7, 9, 17, 33, 65, 127],             # bit 0 never clear
    [0, 1, 2, 4, 8, 16, 32, 64, 127],             # nothing left to check the fit
])
def test_fit_needs_every_bit_and_a_check(codes):
    with pytest.raises(MeasureError):
        tuning.bank_fit(codes, tank(codes))


@pytest.mark.parametrize("change", ["duplicate", "nan", "negative", "short", "range"])
def test_fit_rejects_garbled_input(change):
    codes = list(tuning.RELATIVE)
    frequencies = list(tank(codes))
    if change == "duplicate":
        codes[-1] = codes[0]
    elif change == "nan":
        frequencies[3] = float("nan")
    elif change == "negative":
        frequencies[3] = -frequencies[3]
    elif change == "short":
        frequencies = frequencies[:-1]
    else:
        codes[-1] = 128
    with pytest.raises(MeasureError):
        tuning.bank_fit(codes, frequencies)


# band figures

def geometric_bands(count=8, step=1500e-6, fine=2400e-6):
    top = 5.4e9 * (1 - step) ** np.arange(count)
    return top, top * (1 - fine)


def test_band_figures_of_even_bands():
    top, bottom = geometric_bands()
    bands = tuning.band_figures(top, bottom)
    assert bands["overlap"] == pytest.approx((2400 - 1500) / 2400, rel=1e-9)
    fine_range = (1 / (1 - 2400e-6) - 1) * 1e6
    step = (1 / (1 - 1500e-6) - 1) * 1e6
    assert bands["fine_range"] == pytest.approx(fine_range, rel=1e-9)
    assert bands["step"] == pytest.approx(step, rel=1e-9)
    assert bands["margin"] == pytest.approx(0.75 * fine_range - 250 - step, rel=1e-9)
    assert bands["unit"] == pytest.approx(fine_range / 63, rel=1e-9)


@pytest.mark.parametrize("pair", [0, 6])
def test_band_figures_find_a_wide_step_at_either_end(pair):
    top, bottom = geometric_bands()
    width = top - bottom
    top[pair + 1:] *= 1 - 600e-6
    bottom[pair + 1:] = top[pair + 1:] - width[pair + 1:]
    bands = tuning.band_figures(top, bottom)
    assert int(np.argmin(bands["overlap"])) == pair
    assert int(np.argmin(bands["margin"])) == pair
    assert bands["step"][pair] == pytest.approx(2100, abs=5)


@pytest.mark.parametrize("narrow", [0, 1])
def test_margin_takes_the_narrower_fine_range_in_either_order(narrow):
    top = np.array([5.4e9, 5.4e9 * (1 - 1500e-6)])
    fine = np.array([2400e-6, 2400e-6])
    fine[narrow] = 2000e-6
    bands = tuning.band_figures(top, top * (1 - fine))
    expected = 0.75 * (1 / (1 - 2000e-6) - 1) * 1e6 - 250 - (1 / (1 - 1500e-6) - 1) * 1e6
    assert bands["margin"][0] == pytest.approx(expected, rel=1e-9)
    # the overlap is taken over the wider band
    assert bands["overlap"][0] == pytest.approx(
        (top[1] - top[0] * (1 - fine[0])) / max(top * fine), rel=1e-9)


@pytest.mark.parametrize("change", ["swapped", "rising", "nan", "short", "one"])
def test_band_figures_reject_garbled_edges(change):
    top, bottom = geometric_bands()
    if change == "swapped":
        top, bottom = bottom, top
    elif change == "rising":
        top, bottom = top[::-1].copy(), bottom[::-1].copy()
    elif change == "nan":
        top[2] = float("nan")
    elif change == "short":
        bottom = bottom[:-1]
    else:
        top, bottom = top[:1], bottom[:1]
    with pytest.raises(MeasureError):
        tuning.band_figures(top, bottom)


# window figures

def oscillator_record(frequency=5e9, vce=(0.55, 0.1), current=(2.1e-3, 0.4e-3), taps=(0.35, 0.4, 0.3)):
    t = np.arange(0, 2.2e-9, 1e-12)
    phase = 2 * np.pi * frequency * t
    emitter = vce[0] + vce[1] * np.cos(2 * phase)
    return Raw({
        "time": t,
        "v(tank_p)": 1.5 + 0.3 * np.sin(phase),
        "v(tank_n)": 1.5 - 0.3 * np.sin(phase),
        "v(tap_p)": taps[0] + taps[1] * np.sin(phase),
        "v(tap_n)": taps[0] - taps[2] * np.sin(phase),
        "i(vvcc)": np.full_like(t, -2.2e-3),
        "i(vvdd)": np.full_like(t, -1e-3),
        "v(xvco.emitter)": emitter,
        "i(@q.xvco.xq4.qnpn13g2[ic])": current[0] + current[1] * np.cos(2 * phase),
        "i(@q.xvco.xq4.qnpn13g2[ib])": np.full_like(t, 5e-6),
        "i(@q.xvco.xq3.qnpn13g2[ic])": 93e-6 + 2e-6 * np.sin(phase),
        "i(@q.xvco.xq3.qnpn13g2[ib])": np.full_like(t, 0.2e-6),
    })


def test_window_of_a_known_oscillation():
    result = tuning.window(oscillator_record(), (0.2e-9, 2.1e-9))
    assert result["frequency"] == pytest.approx(5e9, rel=1e-6)
    assert result["amplitude"] == pytest.approx(0.3, rel=1e-3)
    assert result["icc"] == pytest.approx(2.2e-3, rel=1e-9)
    assert result["tail_vce"] == pytest.approx(0.45, abs=1e-4)
    assert result["tail_current"] == pytest.approx(2.1e-3, rel=1e-3)
    assert result["ib"] == pytest.approx(98.2e-6, rel=1e-3)
    assert result["tap_low"] == pytest.approx(-0.05, abs=1e-4)
    assert result["tap_high"] == pytest.approx(0.75, abs=1e-4)


@pytest.mark.parametrize("taps, low, high", [((0.35, 0.4, 0.3), -0.05, 0.75), ((0.35, 0.3, 0.4), -0.05, 0.75),
                                              ((0.2, 0.1, 0.25), -0.05, 0.45)])
def test_window_takes_the_extremes_of_either_tap(taps, low, high):
    result = tuning.window(oscillator_record(taps=taps), (0.2e-9, 2.1e-9))
    assert (result["tap_low"], result["tap_high"]) == pytest.approx((low, high), abs=1e-4)


def test_window_needs_three_crossings():
    with pytest.raises(MeasureError):
        tuning.window(oscillator_record(), (0.2e-9, 0.5e-9))


@pytest.mark.parametrize("vector", ["v(xvco.emitter)", "i(@q.xvco.xq3.qnpn13g2[ic])", "v(tap_n)"])
def test_window_without_the_tail_vectors_fails(vector):
    raw = oscillator_record()
    del raw[vector]
    with pytest.raises(SimulationError):
        tuning.window(raw, (0.2e-9, 2.1e-9))


# tail current farthest from its intent

@pytest.mark.parametrize("currents", [(1.9e-3, 2.25e-3, 2.05e-3), (2.05e-3, 2.25e-3, 1.9e-3)])
def test_farthest_current_above(currents):
    assert tuning.farthest(currents, 2e-3) == 2.25e-3


@pytest.mark.parametrize("currents", [(1.7e-3, 2.25e-3), (2.25e-3, 1.7e-3)])
def test_farthest_current_below(currents):
    assert tuning.farthest(currents, 2e-3) == 1.7e-3


@pytest.mark.parametrize("currents", [(), (2e-3, float("nan"))])
def test_farthest_of_garbled_currents_fails(currents):
    with pytest.raises(MeasureError):
        tuning.farthest(currents, 2e-3)


# drift temperature

@pytest.mark.parametrize("temperature, other", [(27, 37), (-40, -30), (95, 105), (96, 86), (105, 95)])
def test_drift_goes_toward_the_nearer_end(temperature, other):
    assert tuning.drift_temperature(temperature) == other


# taps at coarse code 0

def window_at(low, high):
    return {"tap_low": low, "tap_high": high}


@pytest.mark.parametrize("order", [1, -1])
def test_tap_extremes_keep_code_0_only(order):
    windows = [window_at(-0.12, 0.70), window_at(-0.30, 0.95), window_at(-0.05, 0.81)][::order]
    codes = [0, 64, 0][::order]
    assert tuning.tap_extremes(windows, codes) == (-0.12, 0.81)


def test_tap_extremes_without_code_0_fail():
    with pytest.raises(MeasureError):
        tuning.tap_extremes([window_at(-0.1, 0.8)], [64])


# drift split

def test_held_parts_offset_their_instance_temperature():
    lines = tuning.held_lines(("coil", "pair"), -10.0).splitlines()
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert "alter @r.xcoil.rp[dtemp] = -10" in lines
    assert "alter @q.xvco.xq2.qnpn13g2[dtemp] = -10" in lines
    assert len(lines) == 6


def test_nothing_held_adds_no_control_block():
    assert tuning.held_lines((), 10.0) == ""


def test_unknown_part_fails():
    with pytest.raises(KeyError):
        tuning.held_lines(("tail",), 10.0)
