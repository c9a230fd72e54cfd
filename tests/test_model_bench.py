import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

from model import plot_noise  # noqa: E402
from model.noise import ModelError  # noqa: E402


# beta, rest point and window lag from single windows

PERIOD = 1 / (32 * 156.25e6)


def sine_map(errors, beta, kick=0.0):
    """Corrections of the technique's map, with a constant kick that stands for the window lag."""
    errors = np.asarray(errors, dtype=float)
    return beta * PERIOD / (4 * np.pi) * np.sin(4 * np.pi * errors / PERIOD) + kick


def residues_with_zero(errors, zero, gain=-0.4e9):
    return gain * (np.asarray(errors, dtype=float) - zero)


def test_probe_rest_of_a_known_map():
    errors = np.array([-2.1e-12, 1.4e-12, 4.9e-12])
    flip, beta, held, rest = bench.probe_rest(errors, sine_map(errors, 0.2), residues_with_zero(errors, 1.3e-12),
                                              40e-6)
    assert flip == pytest.approx(1.3e-12, abs=1e-15)
    assert held == pytest.approx(40e-6 / 16 * 32 * PERIOD / beta, rel=1e-9)
    assert rest == pytest.approx(1.3e-12 + held, rel=1e-9)
    # a 12 ps line would read about 0.92 of beta, within 5 ps it reads over 0.97
    assert 0.194 < beta < 0.2


def test_probe_rest_on_the_early_side_and_with_a_reversed_residue():
    errors = np.array([-5.0e-12, -1.5e-12, 1.5e-12])
    flip, _, held, rest = bench.probe_rest(errors, sine_map(errors, 0.15), residues_with_zero(errors, -1.8e-12),
                                           40e-6)
    assert flip == pytest.approx(-1.8e-12, abs=1e-15)
    assert rest == pytest.approx(-1.8e-12 - held, rel=1e-9)
    with pytest.raises(bench.measure.MeasureError):
        bench.probe_rest(errors, sine_map(errors, 0.15), -residues_with_zero(errors, -1.8e-12), 40e-6)


def test_probe_rest_refuses_too_few_or_garbled_windows():
    errors = np.array([-2e-12, 6e-12])
    with pytest.raises(bench.measure.MeasureError):
        bench.probe_rest(errors, sine_map(errors, 0.2), residues_with_zero(errors, 1e-12), 40e-6)
    errors = np.array([-2e-12, 1e-12, np.nan])
    with pytest.raises(bench.measure.MeasureError):
        bench.probe_rest(errors, sine_map(errors, 0.2), residues_with_zero(errors, 1e-12), 40e-6)


def test_window_lag_from_the_correction_at_zero_error():
    errors = np.array([-2e-12, 1.5e-12, 5e-12])
    kick = -0.6e-12
    assert bench.window_lag(errors, sine_map(errors, 0.2, kick), 1.5e-12) == pytest.approx(-kick / bench.TREF,
                                                                                         rel=0.02)
    assert bench.window_lag(errors, sine_map(errors, 0.2, -kick), 1.5e-12) == pytest.approx(kick / bench.TREF,
                                                                                          rel=0.02)
    with pytest.raises(bench.BenchError):
        bench.window_lag(errors, sine_map(errors, 0.2, kick), 12e-12)


# polarity read

def test_read_delay_between_the_flip():
    decided = {52e-12: 1, 36e-12: 0, 44e-12: 1, 40e-12: 0, 42e-12: 1}
    assert bench.read_delay_between(decided) == pytest.approx(41e-12)
    inverted = {x: 1 - value for x, value in decided.items()}
    assert bench.read_delay_between(inverted) == pytest.approx(41e-12)


def test_read_delay_refuses_no_flip_or_two():
    with pytest.raises(bench.BenchError):
        bench.read_delay_between({40e-12: 1, 50e-12: 1, 60e-12: 1})
    with pytest.raises(bench.BenchError):
        bench.read_delay_between({40e-12: 1, 50e-12: 0, 60e-12: 1})
    with pytest.raises(bench.BenchError):
        bench.read_delay_between({40e-12: 1})


def test_read_plan_aims_with_the_pull_met():
    # a window that met its crossing 4 ps later than aimed is aimed 4 ps early
    assert bench.read_plan(60e-12, [(56e-12, 60e-12)]) == pytest.approx(56e-12)
    # the pull is interpolated between the trials that bracket the wanted delay
    trials = [(34e-12, 32e-12), (66e-12, 70e-12)]
    assert bench.read_plan(51e-12, trials) == pytest.approx(50e-12)
    assert bench.read_plan(51e-12, trials[::-1]) == pytest.approx(50e-12)


def test_read_plan_refuses_no_trial_or_nan():
    with pytest.raises(bench.BenchError):
        bench.read_plan(40e-12, [])
    with pytest.raises(bench.BenchError):
        bench.read_plan(40e-12, [(40e-12, np.nan)])


def test_read_target_steps_out_and_then_halves():
    low, high = bench.READ_RANGE
    # one trial on the high side: a step below it
    assert bench.read_target(low, 62e-12, {"high"}, 1) == pytest.approx(62e-12 - bench.READ_STEP)
    # the step doubles, but never past the middle of what is left
    assert bench.read_target(low, 56e-12, {"high"}, 2) == pytest.approx(56e-12 - 2 * bench.READ_STEP)
    assert bench.read_target(low, 20e-12, {"high"}, 5) == pytest.approx(0.5 * (low + 20e-12))
    assert bench.read_target(50e-12, high, {"low"}, 1) == pytest.approx(50e-12 + bench.READ_STEP)
    # both sides found: the middle
    assert bench.read_target(50e-12, 62e-12, {"low", "high"}, 2) == pytest.approx(56e-12)


def test_read_target_refuses_an_empty_bracket():
    with pytest.raises(bench.BenchError):
        bench.read_target(60e-12, 30e-12, {"low", "high"}, 2)
    with pytest.raises(bench.BenchError):
        bench.read_target(30e-12, 60e-12, set(), 0)


def polarity_record(decision, vdd=1.2, stop=2e-9):
    t = np.linspace(0, stop, 2001)
    pclk = np.where(t > 1.05e-9, vdd, 0.0)
    falling = np.where(t > 1.2e-9, 0.0, vdd)
    steady = np.full_like(t, vdd)
    return {"time": t, "v(pclk)": pclk, "v(xpolarity.latp)": steady if decision else falling,
            "v(xpolarity.latn)": falling if decision else steady}


def test_polarity_decision_of_both_latch_nodes():
    assert bench.polarity_decision(polarity_record(1), 1.0e-9, 1.2) == 1
    assert bench.polarity_decision(polarity_record(0), 1.0e-9, 1.2) == 0


def test_polarity_decision_of_an_undecided_read_is_none():
    record = polarity_record(1)
    record["v(xpolarity.latp)"] = np.full_like(record["time"], 0.6)
    record["v(xpolarity.latn)"] = np.full_like(record["time"], 0.62)
    assert bench.polarity_decision(record, 1.0e-9, 1.2) is None


def test_polarity_decision_refuses_a_short_record_or_no_clock():
    with pytest.raises(bench.BenchError):
        bench.polarity_decision(polarity_record(1, stop=1.3e-9), 1.0e-9, 1.2)
    record = polarity_record(1)
    record["v(pclk)"] = np.zeros_like(record["time"])
    with pytest.raises((bench.BenchError, bench.measure.MeasureError)):
        bench.polarity_decision(record, 1.0e-9, 1.2)
    record = polarity_record(1)
    record["v(pclk)"][-10:] = 0.0
    with pytest.raises(bench.BenchError):
        bench.polarity_decision(record, 1.0e-9, 1.2)


def test_next_crossing_after_the_window():
    t = np.linspace(0, 2e-9, 200001)
    tank = np.sin(2 * np.pi * 5e9 * (t - 1.0e-9 + 40e-12))
    raw = {"time": t, "v(tank_p)": tank / 2, "v(tank_n)": -tank / 2}
    # a rising crossing 40 ps before the centre puts the falling one 60 ps after it
    assert bench.next_crossing(raw, 1.0e-9, 100e-12) == pytest.approx(60e-12, abs=0.05e-12)
    # a falling crossing up to a quarter period before the centre counts
    early = {"time": t, "v(tank_p)": -tank / 2, "v(tank_n)": tank / 2}
    assert bench.next_crossing(early, 1.0e-9, 100e-12) == pytest.approx(-40e-12, abs=0.05e-12)
    with pytest.raises((bench.BenchError, bench.measure.MeasureError)):
        bench.next_crossing({name: values[:100000] for name, values in raw.items()}, 1.0e-9, 100e-12)


# trip point of a stage

def sweep(levels, outputs):
    return {"v(v-sweep)": np.asarray(levels), "v(out)": np.asarray(outputs)}


def test_trip_level_of_an_inverter_and_a_buffer():
    levels = np.linspace(0, 1.2, 241)
    inverter = 1.2 / (1 + np.exp((levels - 0.55) / 0.02))
    assert bench.trip_level(sweep(levels, inverter), "out", 1.2) == pytest.approx(0.55, abs=1e-3)
    assert bench.trip_level(sweep(levels, 1.2 - inverter), "out", 1.2) == pytest.approx(0.55, abs=1e-3)


def test_trip_level_needs_exactly_one_crossing():
    levels = np.linspace(0, 1.2, 241)
    with pytest.raises(bench.BenchError):
        bench.trip_level(sweep(levels, np.full(241, 1.1)), "out", 1.2)
    with pytest.raises(bench.BenchError):
        bench.trip_level(sweep(levels, 0.6 + 0.5 * np.sin(10 * levels)), "out", 1.2)


# starting guess from a sweep

def test_sweep_state_at_a_level_between_points():
    levels = np.linspace(0, 1.2, 121)
    raw = sweep(levels, 1.2 - levels)
    raw["v(xbias.base)"] = 0.8 + 0.1 * levels
    raw["i(vvdd)"] = levels
    lines = bench.sweep_state(raw, 0.605).splitlines()
    assert lines == [".nodeset v(out)=0.595", ".nodeset v(xbias.base)=0.8605"]


def test_sweep_state_refuses_a_level_outside_or_a_garbled_sweep():
    levels = np.linspace(0, 1.2, 121)
    with pytest.raises(bench.BenchError):
        bench.sweep_state(sweep(levels, levels), 1.3)
    with pytest.raises(bench.BenchError):
        bench.sweep_state(sweep(levels, levels), -0.01)
    with pytest.raises(bench.BenchError):
        bench.sweep_state(sweep(levels[::-1], levels), 0.6)
    with pytest.raises(bench.BenchError):
        bench.sweep_state({"v(v-sweep)": levels}, 0.6)
    broken = levels.copy()
    broken[60] = np.nan
    with pytest.raises(bench.BenchError):
        bench.sweep_state(sweep(levels, broken), 0.6)


# worst beta

def test_worst_beta_in_both_orders():
    low, high = {"total": 500e-15}, {"total": 420e-15}
    assert bench.worst_beta({0.13: low, 0.2: high}) == 0.13
    assert bench.worst_beta({0.2: high, 0.13: low}) == 0.13
    assert bench.worst_beta({0.13: high, 0.2: low}) == 0.2
    with pytest.raises(bench.BenchError):
        bench.worst_beta({})


def test_kicks_spread_over_the_cycle():
    phases = np.mod((bench.kick_times() - bench.KICK_START) / bench.PERIOD_GUESS, 1)
    assert np.max(np.diff(np.sort(np.concatenate([phases, [1 + phases.min()]])))) < 0.1


# jitter terms add up

def test_jitter_terms_add_in_quadrature():
    def free(offsets):
        return bench.oscillator.free_running(offsets, 5e9, 3e-15, 0.0)

    terms = bench.jitter_terms(0.2, 5e9, free, 60e-15, 200e-15)
    parts = terms["reference"] ** 2 + terms["path"] ** 2 + terms["oscillator"] ** 2
    assert np.sqrt(parts) == pytest.approx(terms["total"], rel=1e-9)
    assert terms["path"] > 3 * terms["reference"]


# plot generator

def test_plot_figures_from_a_bench_output():
    figures = plot_noise.read_figures(CASES / "model_figures.txt")
    assert figures["beta_worst"] == pytest.approx(0.2078)
    offsets = np.geomspace(1e4, 7e7, 50)
    curves = plot_noise.curves(figures, offsets)
    parts = sum(value for key, value in curves.items() if key not in ("total", "oscillator, free-running"))
    assert np.allclose(parts, curves["total"], rtol=1e-12)


def test_plot_figures_refuse_a_truncated_output(tmp_path):
    text = (CASES / "model_figures.txt").read_text().splitlines()
    truncated = tmp_path / "truncated.txt"
    truncated.write_text("\n".join(text[:3]) + "\n")
    with pytest.raises(ModelError):
        plot_noise.read_figures(truncated)


# flicker of the bias-point noise

def test_flicker_fit_of_a_known_density():
    frequencies = np.geomspace(1e3, 1e10, 15)
    density = 1e-20 + 3e-16 / frequencies
    assert bench.flicker_fit(frequencies, density, "case") == pytest.approx(3e-16, rel=1e-6)
    assert bench.flicker_fit(frequencies, np.full(15, 1e-20), "flat") == pytest.approx(0.0, abs=1e-30)


def test_flicker_fit_refuses_a_falling_or_short_density():
    frequencies = np.geomspace(1e3, 1e10, 15)
    with pytest.raises(bench.BenchError):
        bench.flicker_fit(frequencies, 1e-20 + 1e-32 * frequencies ** 2, "rising")
    with pytest.raises(bench.BenchError):
        bench.flicker_fit(np.array([1e3, 1e9, 1e10]), np.full(3, 1e-20), "short")


# CPU of every run

def busy_run(fails):
    def run(deck, name, folder=None):
        subprocess.run([sys.executable, "-c", "import time\nstop = time.process_time() + 0.3\n"
                        "while time.process_time() < stop: pass"], check=True)
        if fails:
            raise bench.spice.SimulationError(f"{name} failed")
        return bench.spice.Raw()
    return run


def test_cpu_counts_a_failed_run(monkeypatch, tmp_path):
    cpu = bench.Cpu()
    monkeypatch.setattr(bench.spice, "run", busy_run(True))
    with pytest.raises(bench.spice.SimulationError):
        cpu.run("", "failing", tmp_path)
    assert 0.25 < cpu.seconds < 1.0
    monkeypatch.setattr(bench.spice, "run", busy_run(False))
    cpu.run("", "passing", tmp_path)
    assert 0.5 < cpu.seconds < 2.0
