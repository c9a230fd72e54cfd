import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bias  # noqa: E402
import buffer  # noqa: E402
import refsq  # noqa: E402
from lacetank.measure import MeasureError  # noqa: E402


def trapezoid(t, period, rise, fall, low=0.0, high=1.2, start=0.0):
    """A clock whose 0 to 100% edges last rise and fall, high for half a period."""
    phase = np.mod(t - start, period)
    half = period / 2
    v = np.where(phase < rise, phase / rise,
                 np.where(phase < half, 1.0,
                          np.where(phase < half + fall, 1 - (phase - half) / fall, 0.0)))
    return low + (high - low) * v


# settling

def test_settled_after_exponential():
    t = np.linspace(0, 1e-6, 200001)
    tau = 50e-9
    v = 100e-6 * (1 - np.exp(-t / tau))
    found = bias.settled_after(t, v, 100e-6, 0.0)
    assert found == pytest.approx(tau * np.log(1 / bias.SETTLED), rel=1e-3)


def test_settled_after_from_a_later_start():
    t = np.linspace(0, 1e-6, 100001)
    v = np.where(t < 0.5e-6, 0.0, 1.0 - np.exp(-(t - 0.5e-6) / 20e-9))
    found = bias.settled_after(t, v, 1.0, 0.5e-6)
    assert found - 0.5e-6 == pytest.approx(20e-9 * np.log(1 / bias.SETTLED), rel=1e-2)


def test_settled_after_never():
    t = np.linspace(0, 1e-6, 1001)
    assert bias.settled_after(t, 0.5 * np.ones_like(t), 1.0, 0.0) == np.inf


# reference source

def test_source_amplitude():
    # 0 dBm into 50 ohm is 0.316 V peak at the load, twice that open-circuit
    assert refsq.source_amplitude(0.0) == pytest.approx(2 * 0.31623, rel=1e-4)
    assert refsq.source_amplitude(6.0) / refsq.source_amplitude(-6.0) == pytest.approx(
        10 ** (12 / 20), rel=1e-9)


# clock edges

def test_edge_times_unequal_edges_both_orders():
    t = np.arange(0, 20e-9, 0.1e-12)
    for rise, fall in ((40e-12, 70e-12), (70e-12, 40e-12)):
        v = trapezoid(t, 6.4e-9, rise, fall, start=0.3e-9)
        rising = refsq.edge_times(t, v, 0.24, 0.96, "rising")
        falling = refsq.edge_times(t, v, 0.24, 0.96, "falling")
        assert np.allclose(rising, 0.6 * rise, atol=0.01e-12)
        assert np.allclose(falling, 0.6 * fall, atol=0.01e-12)


def test_edge_times_without_edges_fails():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        refsq.edge_times(t, np.zeros_like(t), 0.24, 0.96, "rising")


# output buffer

def test_output_figures_known_swing_and_slowest_edge():
    t = np.arange(0, buffer.SETTLE + buffer.MEASURE, 0.05e-12)
    for rise, fall in ((30e-12, 50e-12), (50e-12, 30e-12)):
        out = trapezoid(t, 200e-12, rise, fall, low=-0.45, high=0.45, start=7e-12)
        raw = {"time": t, "v(outp)": 1.3 + out / 2, "v(outn)": 1.3 - out / 2}
        swing, edge, _ = buffer.output_figures(raw)
        assert swing == pytest.approx(0.9, abs=1e-6)
        assert edge == pytest.approx(0.6 * max(rise, fall), abs=0.01e-12)


def test_output_figures_flat_output_fails():
    t = np.arange(0, buffer.SETTLE + buffer.MEASURE, 1e-12)
    raw = {"time": t, "v(outp)": np.full_like(t, 1.3), "v(outn)": np.full_like(t, 1.3)}
    with pytest.raises(MeasureError):
        buffer.output_figures(raw)


def test_input_capacitance_of_a_capacitor():
    t = np.arange(0, 2e-9, 0.1e-12)
    capacitance = 17e-15
    raw = {"time": t}
    for side, sign in (("p", 1), ("n", -1)):
        v = 1.5 + sign * 0.3 * np.sin(2 * np.pi * buffer.FOUT * t)
        raw[f"v(in{side})"] = v
        raw[f"i(vsense{side})"] = capacitance * np.gradient(v, t)
    assert buffer.input_capacitance(raw, 0.2e-9, 1.8e-9) == pytest.approx(capacitance, rel=1e-3)


def pulse_train(t, starts, width, ramp, high=1.2):
    """Pulses that begin to rise at starts, with linear ramps, width from ramp start to fall start."""
    v = np.zeros_like(t)
    for start in starts:
        rise = np.clip((t - start) / ramp, 0, 1)
        fall = np.clip((t - start - width) / ramp, 0, 1)
        v += high * (rise - fall)
    return v


def test_returning_edges_step_and_settling():
    t = np.arange(0, refsq.EN_OFF, 0.5e-12)
    ramp = 20e-12
    delay = 400e-12
    source = np.arange(0, refsq.EN_OFF, refsq.TREF)
    first = int(np.ceil((refsq.EN_ON - delay) / refsq.TREF))
    ideal = source[first:-1] + delay
    for errors in ([30e-12, -10e-12, 3e-12, 1e-12], [-12e-12, 25e-12, 1.5e-12]):
        shifted = ideal.copy()
        shifted[:len(errors)] += errors
        clk = pulse_train(t, shifted - ramp / 2, refsq.TREF / 2, ramp)
        step, settle = refsq.returning_edges(t, clk, source, delay, refsq.EN_ON, 1.2)
        assert step == pytest.approx(errors[0], abs=0.05e-12)
        last_late = max(k for k, e in enumerate(errors) if abs(e) > refsq.SETTLED_EDGE)
        assert settle == pytest.approx(shifted[last_late + 1] - refsq.EN_ON, abs=0.05e-12)


def test_returning_edges_never_back():
    assert refsq.returning_edges(np.arange(10.0), np.zeros(10), np.arange(10.0), 0.0,
                                 np.inf, 1.2) == (np.inf, np.inf)


def test_returning_edges_without_edges_fails():
    t = np.arange(0, refsq.EN_OFF, 1e-12)
    with pytest.raises(MeasureError):
        refsq.returning_edges(t, np.zeros_like(t), np.array([0.0]), 0.0, refsq.EN_ON, 1.2)
