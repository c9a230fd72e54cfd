import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import settle  # noqa: E402
from lacetank.measure import MeasureError  # noqa: E402

FREQUENCY = 5e9
OMEGA = 2 * np.pi * FREQUENCY


def sine(t, amplitude=0.7, phase=0.3):
    return amplitude * np.cos(OMEGA * t + phase)


# admittance at the fundamental

def test_admittance_of_a_parallel_rc():
    t = np.arange(0, 3e-9, 0.5e-12)
    v = sine(t)
    conductance, capacitance = 1.6e-3, 0.5e-12
    i = conductance * v + capacitance * np.gradient(v, t)
    value, omega, amplitude = settle.admittance(t, v, i, 0.2e-9, 2.8e-9)
    assert omega == pytest.approx(OMEGA, rel=1e-6)
    assert amplitude == pytest.approx(0.7, rel=1e-4)
    assert value.real == pytest.approx(conductance, rel=1e-3)
    assert value.imag / omega == pytest.approx(capacitance, rel=2e-3)


def test_admittance_sign_follows_the_current():
    t = np.arange(0, 3e-9, 0.5e-12)
    v = sine(t)
    value, _, _ = settle.admittance(t, v, -2e-3 * v, 0.2e-9, 2.8e-9)
    assert value.real == pytest.approx(-2e-3, rel=1e-3)
    assert abs(value.imag) < 1e-6


def test_admittance_needs_cycles_and_equal_records():
    t = np.arange(0, 3e-9, 0.5e-12)
    v = sine(t)
    with pytest.raises(MeasureError):
        settle.admittance(t, v, v[:-5], 0.2e-9, 2.8e-9)
    with pytest.raises(MeasureError):
        settle.admittance(t, v, v, 0.2e-9, 0.45e-9)


# trapezoidal capacitance

def test_trap_capacitance_undoes_the_integration():
    step, capacitance = 4e-12, 1e-12
    half = OMEGA * step / 2
    seen = OMEGA * capacitance * np.tan(half) / half
    assert settle.trap_capacitance(seen, OMEGA, step) == pytest.approx(capacitance, rel=1e-12)
    assert seen / OMEGA > capacitance * 1.001


def test_trap_capacitance_rejects_a_long_step():
    with pytest.raises(MeasureError):
        settle.trap_capacitance(1e-3, OMEGA, 100e-12)


# behavioural pair

def test_pair_current_limits_and_sign():
    tank = np.array([-1.0, -1e-4, 0.0, 1e-4, 1.0])
    current = settle.pair_current(tank, 2e-3, 0.05)
    assert current[0] == pytest.approx(2e-3)
    assert current[-1] == pytest.approx(-2e-3)
    assert current[3] == pytest.approx(-2e-3 * 1e-4 / 0.05, rel=1e-5)
    assert current[2] == 0


# oscillator fit

def point(units, side, unit, loss, current, knee, amplitude, step=4e-12, skew=0.0):
    capacitance = side + unit * units
    omega = 1 / np.sqrt(1.2e-9 * capacitance)
    half = omega * step / 2
    susceptance = omega * capacitance / 2 * np.tan(half) / half
    pair = complex(-4 / np.pi * current / amplitude, skew)
    return dict(units=units, admittance=complex(loss, susceptance) + pair, omega=omega,
                amplitude=amplitude, current=current, knee=knee, pair=pair)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_oscillator_recovers_its_parameters(order):
    points = [point(0, 1.0e-12, 0.1e-15, 1.6e-3, 2e-3, 0.0517, 0.70, skew=1e-4),
              point(63, 1.0e-12, 0.1e-15, 1.6e-3, 2e-3, 0.0517, 0.71, skew=2e-4)][::order]
    fit = settle.fit_oscillator(points, 4e-12)
    assert fit["side_c"] == pytest.approx(1.0e-12, rel=1e-9)
    assert fit["unit_c"] == pytest.approx(0.1e-15, rel=1e-6)
    assert fit["loss_g"] == pytest.approx(1.6e-3, rel=1e-9)
    assert fit["pair_i"] == pytest.approx(2e-3)
    assert fit["knee"] == pytest.approx(0.0517)


def test_fit_oscillator_fails_on_a_rising_bank_or_a_negative_loss():
    rising = [point(0, 1.0e-12, 0.0, 1.6e-3, 2e-3, 0.0517, 0.7),
              point(63, 0.99e-12, 0.0, 1.6e-3, 2e-3, 0.0517, 0.7)]
    with pytest.raises(MeasureError):
        settle.fit_oscillator(rising, 4e-12)
    lossless = [point(0, 1.0e-12, 0.1e-15, -0.2e-3, 2e-3, 0.0517, 0.7),
                point(63, 1.0e-12, 0.1e-15, -0.2e-3, 2e-3, 0.0517, 0.7)]
    with pytest.raises(MeasureError):
        settle.fit_oscillator(lossless, 4e-12)
    with pytest.raises(MeasureError):
        settle.fit_oscillator(lossless[:1], 4e-12)


# calibration against the transistor tank

def lc_frequencies(side, unit, load=0.2e-12, inductance=1.74e-9):
    totals = np.array([side + load, side + load + 63 * unit])
    return 1 / (2 * np.pi * np.sqrt(inductance * totals / 2))


def test_calibration_moves_an_lc_tank_onto_its_target():
    fit = dict(side_c=1.0e-12, unit_c=0.1e-15, pair_i=2e-3, knee=0.05, loss_g=1.6e-3)
    target = lc_frequencies(0.99e-12, 0.096e-15)
    calibrated = settle.calibrate(fit, target, lc_frequencies(1.0e-12, 0.1e-15))
    assert calibrated["side_c"] == pytest.approx(0.99e-12, rel=1e-6)
    assert calibrated["unit_c"] == pytest.approx(0.096e-15, rel=1e-4)
    assert calibrated["loss_g"] == fit["loss_g"]
    on_target = lc_frequencies(1.0e-12, 0.1e-15)
    assert settle.calibrate(fit, on_target, on_target)["side_c"] == pytest.approx(1.0e-12)


def test_calibration_of_a_slow_tank_lowers_its_capacitance_and_of_a_fast_one_raises_it():
    fit = dict(side_c=1.0e-12, unit_c=0.1e-15, pair_i=2e-3, knee=0.05, loss_g=1.6e-3)
    fitted = lc_frequencies(1.0e-12, 0.1e-15)
    assert settle.calibrate(fit, fitted * 1.002, fitted)["side_c"] < 1.0e-12
    assert settle.calibrate(fit, fitted / 1.002, fitted)["side_c"] > 1.0e-12


def test_calibration_rejects_garbled_frequencies():
    fit = dict(side_c=1.0e-12, unit_c=0.1e-15, pair_i=2e-3, knee=0.05, loss_g=1.6e-3)
    with pytest.raises(MeasureError):
        settle.calibrate(fit, [5e9], [5e9, 4.99e9])
    with pytest.raises(MeasureError):
        settle.calibrate(fit, [5e9, 4.99e9], [4.99e9, 5e9])


# divider load

def test_fit_load_series_rc():
    resistance, capacitance, step = 800.0, 10e-15, 4e-12
    impedance = resistance + 1 / (1j * OMEGA * capacitance)
    exact = 1 / (2 * impedance)
    half = OMEGA * step / 2
    seen = complex(exact.real, exact.imag * np.tan(half) / half)
    fit = settle.fit_load([seen, seen], [OMEGA, OMEGA], step)
    assert fit["load_r"] == pytest.approx(resistance, rel=1e-3)
    assert fit["load_c"] == pytest.approx(capacitance, rel=1e-3)


def test_fit_load_rejects_a_negative_resistance():
    with pytest.raises(MeasureError):
        settle.fit_load([complex(-1e-4, 1e-4)], [OMEGA], 4e-12)


# divider delay

def test_edge_delay_modulo_the_input_period():
    inputs = np.arange(20) * 200e-12
    assert settle.edge_delay(inputs, inputs[3::4] + 350e-12, 200e-12) == pytest.approx(150e-12)
    assert settle.edge_delay(inputs, inputs[3::4] + 40e-12, 200e-12) == pytest.approx(40e-12)
    # edges just before an input edge stay a delay near the period, never negative
    assert settle.edge_delay(inputs, inputs[3::4] + 190e-12, 200e-12) == pytest.approx(190e-12)
    scattered = inputs[3:7] + np.array([199, 1, 198, 2]) * 1e-12
    assert settle.edge_delay(inputs, scattered, 200e-12) == pytest.approx(0.0, abs=1e-15) or \
        settle.edge_delay(inputs, scattered, 200e-12) == pytest.approx(200e-12, abs=1e-15)


def test_edge_delay_fails_on_missing_or_scattered_edges():
    inputs = np.arange(20) * 200e-12
    with pytest.raises(MeasureError):
        settle.edge_delay(inputs, np.array([]), 200e-12)
    with pytest.raises(MeasureError):
        settle.edge_delay(inputs, np.array([410e-12, 500e-12]), 200e-12)


def test_digital_delay_stays_after_half_the_edge():
    assert settle.digital_delay(120e-12, 30e-12, 200e-12) == pytest.approx(120e-12)
    assert settle.digital_delay(10e-12, 30e-12, 200e-12) == pytest.approx(210e-12)
    with pytest.raises(MeasureError):
        settle.digital_delay(-5e-12, 30e-12, 200e-12)


def test_divider_delay_from_waveforms():
    t = np.arange(0, 16e-9, 1e-12)
    quarter = 1.25e9
    d4 = 0.15 * np.sin(2 * np.pi * quarter * t)
    rises = np.arange(1, 3) * 6.4e-9 + 0.13e-9
    div = np.where(np.any([(t >= r) & (t < r + 3.2e-9) for r in rises], axis=0), 1.2, 0.0)
    raw = {"time": t, "v(d4_p)": 1.35 + d4, "v(d4_n)": 1.35 - d4, "v(div)": div}
    assert settle.divider_delay(raw, 4 * quarter, 1.2) == pytest.approx(0.13e-9, abs=2e-12)
    raw["v(div)"] = np.zeros(len(t))
    with pytest.raises(MeasureError):
        settle.divider_delay(raw, 4 * quarter, 1.2)


# top level with the fitted blocks

def test_fitted_top_switches_the_named_instances():
    text = (ROOT / "spice" / "lacetank.sp").read_text()
    models = {"xvco": ("vco", "vco_fitted", {"side_c": 1e-12}),
              "xdiv4": ("cmldiv4", "cmldiv4_fitted", {}),
              "xdiv8": ("tspcdiv8", "tspcdiv8_fitted", {"delay": 1.3e-10})}
    top = settle.fitted_top(text, models)
    lines = settle.logical_lines(top)
    vco = [line for line in lines if line.startswith("xvco")][0]
    assert vco.split()[-2:] == ["vco_fitted", "side_c=1e-12"]
    assert len(vco.split()) == len(settle.logical_lines(text)[
        [line.split()[0] if line.split() else "" for line in settle.logical_lines(text)].index("xvco")
    ].split()) + 1
    assert any(line.split()[-2:] == ["tspcdiv8_fitted", "delay=1.3e-10"] for line in lines)
    assert not any(line.split() and line.split()[-1] == "vco" for line in lines)


def test_fitted_top_fails_on_a_missing_or_other_instance():
    text = (ROOT / "spice" / "lacetank.sp").read_text()
    with pytest.raises(MeasureError):
        settle.fitted_top(text, {"xosc": ("vco", "vco_fitted", {})})
    with pytest.raises(MeasureError):
        settle.fitted_top(text, {"xvco": ("cmlbuf", "vco_fitted", {})})


# settling count

def test_settle_cycles_counts_to_the_last_late_window():
    errors = np.array([30, 20, 12, 7, 4, 2.5, 1.5, 2.1, 1.0, 0.5, 0.4, 0.3, 0.2, 0.1]) * 1e-12
    assert settle.settle_cycles(errors, held=4) == 8
    assert settle.settle_cycles(-errors, held=4) == 8
    assert settle.settle_cycles(errors[::-1][:6], held=4) == 0


def test_settle_cycles_needs_held_windows_and_clean_input():
    errors = np.array([30, 10, 3, 1.0, 0.5, 2.5]) * 1e-12
    with pytest.raises(MeasureError):
        settle.settle_cycles(errors, held=2)
    with pytest.raises(MeasureError):
        settle.settle_cycles(np.array([1e-12, np.nan]), held=1)
    with pytest.raises(MeasureError):
        settle.settle_cycles(np.array([]), held=1)


# placement of the first window

def probe(preset, load):
    return dict(delay=0.0, preset=preset, first=8e-9, load=load, period=200e-12,
                intercept=7.03e-9)


def test_placement_without_a_code_change_is_the_plain_delay():
    found = settle.placement(probe(32, 4e-9), 30e-12, 32, 40e-6, 5e9)
    assert found == pytest.approx(loop.delay_for(8e-9, 200e-12, 7.03e-9, 30e-12))


def test_placement_follows_a_slower_preset():
    # two more units hold the tank back for the 4 ns from the load to the window
    same = settle.placement(probe(20, 4e-9), 30e-12, 20, 40e-6, 5e9)
    slower = settle.placement(probe(20, 4e-9), 30e-12, 22, 40e-6, 5e9)
    assert slower - same == pytest.approx(2 * 40e-6 * 4e-9, rel=0.02)


# free-running tank and the preset load

def tank_record(frequency=4.99e9, amplitude=0.35, stop=8e-9):
    t = np.arange(0, stop, 1e-12)
    swing = amplitude * np.sin(2 * np.pi * frequency * t)
    return t, {"time": t, "v(xlt.tank_p)": 1.5 + swing, "v(xlt.tank_n)": 1.5 - swing}


def test_free_running_period_crossing_and_amplitude():
    t, raw = tank_record()
    period, intercept, amplitude = settle.free_running(raw, 7e-9)
    assert period == pytest.approx(1 / 4.99e9, rel=1e-6)
    cycles = intercept * 4.99e9
    assert cycles == pytest.approx(round(cycles), abs=1e-4)
    assert 7e-9 - 1.2e-9 <= intercept < 7e-9
    assert amplitude == pytest.approx(0.7, rel=1e-3)


def test_free_running_needs_cycles_before_the_window():
    t, raw = tank_record()
    with pytest.raises(MeasureError):
        settle.free_running(raw, 0.3e-9)


def test_load_time_is_the_first_half_clock_edge_after_reset():
    t = np.arange(0, 8e-9, 1e-12)
    half = np.where((t > 3.9e-9) & (t < 7.1e-9), 1.2, 0.0)
    assert settle.load_time({"time": t, "v(half)": half}, 1.2) == pytest.approx(3.9e-9, abs=2e-12)
    late = np.where(t > 6.5e-9, 1.2, 0.0)
    with pytest.raises(MeasureError):
        settle.load_time({"time": t, "v(half)": late}, 1.2)


# rest point and the preset that centres it

def test_rest_point_steps_over_the_alternation():
    errors = np.array([-6, -1, 2.5, 1.5, 2.5, 1.5]) * 1e-12
    assert settle.rest_point(errors) == pytest.approx(2e-12)
    with pytest.raises(MeasureError):
        settle.rest_point(errors[:4])
    with pytest.raises(MeasureError):
        settle.rest_point(np.append(errors, np.nan))


def probe_errors(drift, beta=0.25, start=15e-12, windows=7):
    period = 1 / (loop.N * loop.FREF)
    errors = [start]
    for _ in range(windows - 1):
        e = errors[-1]
        errors.append(e + drift - beta * period / (4 * np.pi) * np.sin(4 * np.pi * e / period))
    return np.array(errors)


def test_corrected_preset_cancels_the_probe_drift():
    per_unit = 0.256e-12
    drift_at = lambda preset: (preset - 27.3) * per_unit  # noqa: E731
    drifts, beta, _ = loop.phase_map_fit([probe_errors(drift_at(24))[1:]])
    assert beta == pytest.approx(0.25, abs=1e-3)
    assert settle.corrected_preset(24, drifts[0], per_unit) == pytest.approx(27.3, abs=1 / 32)
    drifts, _, _ = loop.phase_map_fit([probe_errors(drift_at(31))[1:]])
    assert settle.corrected_preset(31, drifts[0], per_unit) == pytest.approx(27.3, abs=1 / 32)


def test_corrected_preset_takes_units_off_a_late_drift():
    assert settle.corrected_preset(20, 0.5e-12, 0.25e-12) == 18
    assert settle.corrected_preset(20, -0.5e-12, 0.25e-12) == 22
    assert settle.corrected_preset(20, 0.5e-12, 0.5e-12) == 19
    assert settle.corrected_preset(20, 0.03e-12, 0.25e-12) == 19.875


def test_corrected_preset_rejects_a_garbled_drift_or_a_code_off_the_band():
    with pytest.raises(MeasureError):
        settle.corrected_preset(20, np.nan, 0.25e-12)
    with pytest.raises(MeasureError):
        settle.corrected_preset(20, 0.5e-12, 0.0)
    with pytest.raises(MeasureError):
        settle.corrected_preset(20, 5e-12, 0.25e-12)
    with pytest.raises(MeasureError):
        settle.corrected_preset(58, -3e-12, 0.25e-12)
