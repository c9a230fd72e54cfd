import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import settle  # noqa: E402
from lacetank import decks  # noqa: E402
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
    lines = decks.logical_lines(top)
    vco = [line for line in lines if line.startswith("xvco")][0]
    assert vco.split()[-2:] == ["vco_fitted", "side_c=1e-12"]
    assert len(vco.split()) == len(decks.logical_lines(text)[
        [line.split()[0] if line.split() else "" for line in decks.logical_lines(text)].index("xvco")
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

def test_settle_cycles_counts_to_the_last_late_window_about_the_rest_point():
    errors = np.array([30, 20, 12, 7, 4, 2.5, 1.5, 2.1, 1.0, 0.5, 0.4, 0.3, 0.2, 0.1]) * 1e-12
    assert settle.settle_cycles(errors, 0.0) == (8, 6)
    assert settle.settle_cycles(-errors, 0.0) == (8, 6)
    assert settle.settle_cycles(errors[::-1][:6], 0.0) == (0, 6)
    # 2.5 ps is within 2 ps of a rest point at 1.5 ps, and 0.1 ps is not of one at -2 ps
    assert settle.settle_cycles(errors, 1.5e-12) == (5, 9)
    assert settle.settle_cycles(errors, -2e-12) == (14, 0)


def test_settle_cycles_rejects_garbled_input():
    with pytest.raises(MeasureError):
        settle.settle_cycles(np.array([1e-12, np.nan]), 0.0)
    with pytest.raises(MeasureError):
        settle.settle_cycles(np.array([]), 0.0)
    with pytest.raises(MeasureError):
        settle.settle_cycles(np.array([1e-12, 2e-12]), np.nan)


# placement of the first window

def probe(preset, load, delay=0.0):
    return dict(delay=delay, preset=preset, first=8e-9, load=load, period=200e-12,
                intercept=7.03e-9)


def test_placement_without_a_code_change_is_the_plain_delay():
    found = settle.placement(probe(32, 4e-9), 30e-12, 32, 40e-6, 5e9)
    assert found == pytest.approx(loop.delay_for(8e-9, 200e-12, 7.03e-9, 30e-12))


def test_placement_adds_to_the_delay_of_a_held_run():
    plain = loop.delay_for(8e-9, 200e-12, 7.03e-9, 30e-12)
    found = settle.placement(probe(32, 4e-9, delay=0.1e-9), 30e-12, 32, 40e-6, 5e9)
    assert found == pytest.approx(0.1e-9 + plain)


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


def test_free_running_falling_crossing_lies_half_a_period_after_the_rising_one():
    t, raw = tank_record()
    period, rising, _ = settle.free_running(raw, 7e-9)
    falling_period, falling, _ = settle.free_running(raw, 7e-9, "falling")
    assert falling_period == pytest.approx(period)
    assert (falling - rising) / period % 1 == pytest.approx(0.5, abs=1e-4)
    with pytest.raises(MeasureError):
        settle.free_running(raw, 7e-9, "both")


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


# probe: drift, pull at the rest point and the tracked code

PERIOD = 1 / (loop.N * loop.FREF)


def phase_map(error, beta, lag=0.0):
    """Correction of one window: the technique's sine less a lag that does not depend on the phase."""
    return beta * PERIOD / (4 * np.pi) * np.sin(4 * np.pi * error / PERIOD) - lag


def probe_windows(drift, beta=0.24, start=6e-12, windows=5, lag=0.1e-12, alternation=0.0):
    errors, corrections = [start], []
    for n in range(windows):
        corrections.append(phase_map(errors[-1], beta, lag))
        errors.append(errors[-1] - corrections[-1] + drift + alternation * (-1) ** n)
    return np.array(errors[:-1]), np.array(corrections)


@pytest.mark.parametrize("drift", [-0.86e-12, 0.31e-12])
def test_free_drift_of_a_known_map(drift):
    errors, corrections = probe_windows(drift)
    assert settle.free_drift(errors, corrections) == pytest.approx(drift, abs=1e-16)


def test_free_drift_steps_over_the_half_rate_alternation():
    errors, corrections = probe_windows(0.2e-12, windows=5, alternation=0.05e-12)
    assert settle.free_drift(errors, corrections) == pytest.approx(0.2e-12, abs=1e-16)
    errors, corrections = probe_windows(0.2e-12, windows=4, alternation=0.05e-12)
    assert settle.free_drift(errors[1:], corrections[1:]) == pytest.approx(0.2e-12, abs=1e-16)


def test_free_drift_rejects_short_or_garbled_input():
    errors, corrections = probe_windows(0.2e-12)
    with pytest.raises(MeasureError):
        settle.free_drift(errors[:2], corrections[:2])
    with pytest.raises(MeasureError):
        settle.free_drift(errors, corrections[:-1])
    garbled = corrections.copy()
    garbled[2] = np.nan
    with pytest.raises(MeasureError):
        settle.free_drift(errors, garbled)


def test_pull_at_the_rest_point_from_nearby_windows():
    errors = np.array([4.0, 3.1, 2.4, 1.9]) * 1e-12
    corrections = 0.25 * errors - 0.1e-12
    assert settle.pull_at(errors, corrections, 1.5e-12, 0.25) == pytest.approx(0.275e-12, abs=1e-17)
    assert settle.pull_at(errors, corrections, -1.5e-12, 0.25) == pytest.approx(-0.475e-12, abs=1e-17)
    with pytest.raises(MeasureError):
        settle.pull_at(errors, corrections, 20e-12, 0.25)


def test_tracked_code_rests_the_probe_at_its_rest_point():
    # a probe two units fast drifts early, and the tracked code adds the units back
    beta, rest, unit = 0.24, 1.3e-12, 40e-6
    per_unit = unit * loop.TREF
    lag = 0.1e-12
    drift_at = lambda code: (code - 29.3) * per_unit  # noqa: E731
    errors, corrections = probe_windows(drift_at(27), beta=beta, lag=lag)
    pull = settle.pull_at(errors[1:], corrections[1:], rest, beta)
    tracked = settle.tracked_code(27, settle.free_drift(errors[1:], corrections[1:]), pull, unit)
    # at the tracked code the map holds the error at the rest point
    assert drift_at(tracked) == pytest.approx(phase_map(rest, beta, lag), abs=per_unit / 16)


def test_tracked_code_takes_units_off_a_late_drift():
    assert settle.tracked_code(20, 0.5e-12, 0.0, 0.25e-12 / loop.TREF) == 18
    assert settle.tracked_code(20, -0.5e-12, 0.0, 0.25e-12 / loop.TREF) == 22
    assert settle.tracked_code(20, 0.5e-12, 0.25e-12, 0.25e-12 / loop.TREF) == 19
    assert settle.tracked_code(20, 0.03e-12, 0.0, 0.25e-12 / loop.TREF) == 19.875


def test_tracked_code_rejects_a_garbled_drift_or_a_code_off_the_band():
    unit = 0.25e-12 / loop.TREF
    with pytest.raises(MeasureError):
        settle.tracked_code(20, np.nan, 0.0, unit)
    with pytest.raises(MeasureError):
        settle.tracked_code(20, 0.5e-12, 0.0, 0.0)
    with pytest.raises(MeasureError):
        settle.tracked_code(20, 5e-12, 0.0, unit)
    with pytest.raises(MeasureError):
        settle.tracked_code(58, -3e-12, 0.0, unit)


# residue at the comparator's decision

def test_residue_is_the_mean_soon_after_each_window():
    t = np.arange(0, 20e-9, 1e-12)
    residue = 1e-3 * t / 1e-9
    values = settle.residues_at(t, residue, [1.0e-9, 7.4e-9])
    assert values == pytest.approx([1.325e-3, 7.725e-3], abs=2e-6)


def test_residue_past_the_record_fails():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(MeasureError):
        settle.residues_at(t, np.zeros(len(t)), [19.8e-9])
