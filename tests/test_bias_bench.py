import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bias  # noqa: E402
from lacetank import spice  # noqa: E402

VDD = 1.2
LEVEL = 0.35
STEP = 1e-12


def ringing(t, amplitude, tau, period):
    """A response that starts at amplitude and rings down around zero."""
    return np.where(t >= 0, amplitude * np.exp(-t / tau) * np.cos(2 * np.pi * t / period), 0.0)


def first_swing(tau, period):
    """Size of the first swing past zero of ringing(), relative to its start."""
    when = period / (2 * np.pi) * (np.pi - np.arctan(period / (2 * np.pi * tau)))
    return -np.exp(-when / tau) * np.cos(2 * np.pi * when / period)


def preset_run(amplitudes, tau=1e-9, ring=None, vt_bump=0.0, offset=0.06, signs=bias.EVENT_SIGNS):
    """A preset run as the bench sees it, with a known response of vb to each event."""
    t = np.arange(0, bias.PRESET_STOP, 2e-12)
    vb = np.full_like(t, LEVEL)
    vt = np.full_like(t, LEVEL)
    pre = np.full_like(t, VDD)
    common = np.full_like(t, LEVEL)
    for start, amplitude, sign in zip(bias.event_times(), amplitudes, signs):
        close = start + bias.PRESET_OPEN
        pre = np.where((t > start) & (t < close), 0.0, pre)
        common = np.where((t > start + bias.KICK_AFTER) & (t < close), LEVEL + sign * offset, common)
        since = t - close
        if ring is None:
            vb = vb + np.where(since >= 0, sign * amplitude * np.exp(-since / tau), 0.0)
        else:
            vb = vb + sign * ringing(since, amplitude, tau, ring)
        vt = vt + np.where((since > 0) & (since < 1e-9), vt_bump, 0.0)
    # vt answers the tank's step and relaxes
    since = t - bias.CM_STEP_AT
    vt = vt + np.where(since >= 0, 0.005 * since / 1e-9 * np.exp(1 - since / 1e-9), 0.0)
    return spice.Raw({"time": t, "v(vb)": vb, "v(vt)": vt, "v(pre)": pre,
                      "v(res_p)": common + 0.1, "v(res_n)": common - 0.1})


# settling within an absolute band

def test_within_after_exponential():
    t = np.linspace(0, 1e-6, 200001)
    v = 0.35 + 0.05 * np.exp(-t / 20e-9)
    found = bias.within_after(t, v, 0.35, 0.0, 1e-3)
    assert found == pytest.approx(20e-9 * np.log(50), rel=1e-3)
    assert bias.within_after(t, v, 0.35, 0.0, 2e-3) == pytest.approx(20e-9 * np.log(25), rel=1e-3)


def test_within_after_never():
    t = np.linspace(0, 1e-6, 1001)
    assert bias.within_after(t, np.full_like(t, 0.36), 0.35, 0.0, 1e-3) == np.inf


# recovery of one step

def test_recovery_exponential():
    t = np.arange(0, 40e-9, STEP)
    v = 0.35 - 0.03 * np.exp(-t / 2e-9)
    recover, step, overshoot = bias.recovery(t, v, 0.0, 0.35, bias.PERIOD, 39e-9)
    assert recover == pytest.approx(0.03 * np.exp(-bias.PERIOD / 2e-9), rel=1e-3)
    assert step == pytest.approx(0.03, rel=1e-6)
    assert overshoot == 0.0


def test_recovery_ringing_both_signs():
    t = np.arange(0, 40e-9, STEP)
    expected = first_swing(2e-9, 8e-9) * 100
    for sign in (1, -1):
        v = 0.35 + sign * ringing(t, 0.02, 2e-9, 8e-9)
        _, step, overshoot = bias.recovery(t, v, 0.0, 0.35, bias.PERIOD, 39e-9)
        assert step == pytest.approx(0.02, rel=1e-6)
        assert overshoot == pytest.approx(expected, rel=1e-3)


def test_recovery_outside_the_run_fails():
    t = np.arange(0, 10e-9, STEP)
    with pytest.raises(bias.BenchError):
        bias.recovery(t, np.full_like(t, 0.35), 0.0, 0.35, bias.PERIOD, 20e-9)


def test_recovery_without_a_response_fails():
    t = np.arange(0, 10e-9, STEP)
    with pytest.raises(bias.BenchError):
        bias.recovery(t, np.full_like(t, 0.35), 0.0, 0.35, bias.PERIOD, 9e-9)


# preset events

EVENTS = len(bias.EVENT_SIGNS)


def test_preset_figures_known_answer():
    amplitudes = (0.025,) + (0.01,) * (EVENTS - 1)
    figures = bias.preset_figures(preset_run(amplitudes, tau=2e-9, vt_bump=0.001), VDD)
    # pre is a square edge here, so it crosses half way exactly at the close
    assert figures["recover"] == pytest.approx(0.025 * np.exp(-bias.PERIOD / 2e-9), rel=1e-2)
    assert figures["step"] == pytest.approx(0.025, rel=3e-3)
    assert figures["overshoot"] == pytest.approx(0.0, abs=0.01)
    assert figures["offset"] == pytest.approx(0.06, rel=1e-6)
    assert figures["track"] == pytest.approx(0.001, rel=1e-3)
    assert figures["vt_step"] == pytest.approx(0.005, rel=1e-3)
    assert figures["vt_overshoot"] == pytest.approx(0.0, abs=0.01)


def test_preset_figures_worst_event_in_either_order():
    small, large = 0.01, 0.03
    for amplitudes in ((large,) + (small,) * (EVENTS - 1), (small,) * (EVENTS - 1) + (large,)):
        figures = bias.preset_figures(preset_run(amplitudes, tau=2e-9), VDD)
        assert figures["recover"] == pytest.approx(large * np.exp(-bias.PERIOD / 2e-9), rel=1e-2)
        assert figures["step"] == pytest.approx(large, rel=3e-3)


def test_preset_figures_overshoot():
    figures = bias.preset_figures(preset_run((0.02,) * EVENTS, tau=2e-9, ring=8e-9), VDD)
    assert figures["overshoot"] == pytest.approx(first_swing(2e-9, 8e-9) * 100, rel=1e-2)


def test_preset_figures_wrong_residue_sign_fails():
    flipped = tuple(-sign for sign in bias.EVENT_SIGNS)
    raw = preset_run((0.02,) * EVENTS, signs=flipped)
    # the response follows the flipped kick, and the bench must refuse it
    with pytest.raises(bias.BenchError):
        bias.preset_figures(raw, VDD)


def test_preset_figures_missing_event_fails():
    raw = preset_run((0.02,) * EVENTS)
    pre = np.asarray(raw["v(pre)"]).copy()
    pre[np.asarray(raw["time"]) > bias.event_times()[-1] - 1e-9] = VDD
    raw["v(pre)"] = pre
    with pytest.raises(bias.BenchError):
        bias.preset_figures(raw, VDD)


def test_preset_figures_missing_vector_fails():
    raw = preset_run((0.02,) * EVENTS)
    del raw["v(vt)"]
    with pytest.raises(spice.SimulationError):
        bias.preset_figures(raw, VDD)


# starting guess

def test_nodesets_of_an_operating_point():
    raw = spice.Raw({"v(x1.gate)": np.array([0.7123456]), "v(vb)": np.array([0.35]),
                     "i(vvcc)": np.array([-1e-3]), "v(q.x1.xq1.qnpn13g2#collci)": np.array([0.1])})
    lines = bias.nodesets(raw).splitlines()
    assert lines == [".nodeset v(vb)=0.35", ".nodeset v(x1.gate)=0.712346"]


def test_nodesets_at_a_time_of_a_run():
    t = np.linspace(0, 1e-6, 101)
    raw = spice.Raw({"time": t, "v(x1.gate)": t * 1e6, "v(vb)": 0.35 - t * 1e5})
    lines = bias.nodesets(raw, 0.3e-6).splitlines()
    assert lines == [".nodeset v(vb)=0.32", ".nodeset v(x1.gate)=0.3"]


def test_nodesets_outside_the_run_fails():
    t = np.linspace(0, 1e-6, 101)
    raw = spice.Raw({"time": t, "v(x1.gate)": t})
    with pytest.raises(bias.BenchError):
        bias.nodesets(raw, 2e-6)


def test_nodesets_without_the_cell_fails():
    with pytest.raises(bias.BenchError):
        bias.nodesets(spice.Raw({"v(vb)": np.array([0.35])}))


# stimulus

def test_kicks_alternate_and_return():
    values = [float(v) for v in bias.kick_points().split()[1::2]]
    changes = np.diff(values)
    changes = changes[changes != 0]
    step = bias.OFFSET / bias.KICK_RATIO
    assert np.allclose(np.abs(changes), step)
    assert np.array_equal(np.sign(changes), bias.EVENT_SIGNS)
    assert values[-1] == pytest.approx(values[0])
