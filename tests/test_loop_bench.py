import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from lacetank.measure import MeasureError  # noqa: E402

T = 1 / (loop.N * loop.FREF)


def phase_map(start, drift, beta, cycles=7, alternating=0.0):
    errors = [start]
    for n in range(cycles - 1):
        e = errors[-1]
        errors.append(e + drift + alternating * (-1) ** n
                      - beta * T / (4 * np.pi) * np.sin(4 * np.pi * e / T))
    return np.array(errors)


# phase map fit

def test_fit_recovers_drift_and_beta():
    drifts, beta, residual = loop.phase_map_fit([phase_map(-15e-12, 1.1e-12, 0.21)])
    assert drifts[0] == pytest.approx(1.1e-12, abs=1e-16)
    assert beta == pytest.approx(0.21, abs=1e-6)
    assert residual < 1e-16


def test_fit_ignores_a_half_rate_disturbance():
    drifts, beta, _ = loop.phase_map_fit([phase_map(-15e-12, 0.4e-12, 0.2, cycles=9,
                                                    alternating=0.5e-12)])
    assert drifts[0] == pytest.approx(0.4e-12, abs=0.03e-12)
    assert beta == pytest.approx(0.2, abs=0.01)


def test_fit_shares_beta_over_probes():
    runs = [phase_map(-15e-12, 1.1e-12, 0.18), phase_map(-15e-12, -0.3e-12, 0.18)]
    drifts, beta, _ = loop.phase_map_fit(runs)
    assert np.array(drifts) == pytest.approx([1.1e-12, -0.3e-12], abs=1e-16)
    assert beta == pytest.approx(0.18, abs=1e-6)
    drifts, _, _ = loop.phase_map_fit(runs[::-1])
    assert np.array(drifts) == pytest.approx([-0.3e-12, 1.1e-12], abs=1e-16)


def test_fit_across_the_locked_crossing():
    # a run that walks past the half period wraps, and the fit unwraps it
    errors = phase_map(90e-12, 9e-12, 0.2)
    wrapped = (errors + T / 2) % T - T / 2
    drifts, beta, _ = loop.phase_map_fit([wrapped])
    assert drifts[0] == pytest.approx(9e-12, abs=1e-15)
    assert beta == pytest.approx(0.2, abs=1e-4)


def test_fit_rejects_short_and_unphysical_runs():
    with pytest.raises(MeasureError, match="too few"):
        loop.phase_map_fit([phase_map(-15e-12, 1e-12, 0.2, cycles=4)])
    with pytest.raises(MeasureError, match="beta"):
        loop.phase_map_fit([phase_map(-15e-12, 1e-12, -0.2)])
    noisy = phase_map(-15e-12, 1e-12, 0.2) + np.array([0, 3, 0, -3, 0, 3, 0]) * 1e-12
    with pytest.raises(MeasureError, match="rms"):
        loop.phase_map_fit([noisy])


# residue zero

def test_residue_zero():
    errors = np.array([20, 10, 5, 3, 2, 1, 0.5, -0.5]) * 1e-12
    residues = -3e9 * (errors - 2.5e-12)
    assert loop.residue_zero(errors, residues) == pytest.approx(2.5e-12, abs=1e-18)
    assert loop.residue_zero(errors[::-1], residues[::-1]) == pytest.approx(2.5e-12, abs=1e-18)


def test_residue_zero_needs_the_right_sign_and_data():
    errors = np.array([8, 5, 3, 2, 1, 0.5]) * 1e-12
    with pytest.raises(MeasureError, match="does not fall"):
        loop.residue_zero(errors, 3e9 * errors)
    with pytest.raises(MeasureError, match="too few"):
        loop.residue_zero(errors, np.full(len(errors), np.nan))


# rest point

def rest_map(start, drift, beta, cycles=8, alternating=0.4e-12):
    errors = [start]
    for n in range(cycles - 1):
        errors.append(errors[-1] + drift - beta * errors[-1] + alternating * (-1) ** n)
    return np.array(errors)


def test_rest_fit():
    errors = rest_map(-5e-12, 0.3e-12, 0.25)
    drift, residual = loop.rest_fit(errors, 0.25)
    assert drift == pytest.approx(0.3e-12, abs=0.02e-12)
    assert residual < 0.1e-12
    drift, _ = loop.rest_fit(-errors, 0.25)
    assert drift == pytest.approx(-0.3e-12, abs=0.02e-12)
    # a beta twice the true one moves the drift by beta times the errors
    drift, _ = loop.rest_fit(errors, 0.5)
    assert drift < 0.2e-12


def test_rest_fit_rejects_far_unstable_and_short_runs():
    with pytest.raises(MeasureError, match="too far"):
        loop.rest_fit(np.linspace(-30e-12, -10e-12, 7), 0.25)
    with pytest.raises(MeasureError, match="no rest point"):
        loop.rest_fit(rest_map(-1e-12, 0.1e-12, 0.25), -0.1)
    with pytest.raises(MeasureError, match="too few"):
        loop.rest_fit([0.0, 1e-12, 0.0, 1e-12], 0.25)
    noisy = rest_map(-1e-12, 0.1e-12, 0.25) + np.array([0, 3, 0, -3, 0, 3, 0, -3]) * 1e-12
    with pytest.raises(MeasureError, match="rms"):
        loop.rest_fit(noisy, 0.25)


def test_rest_fit_at_the_rest_point():
    # a probe that starts where it rests only alternates, and its drift is kept
    errors = rest_map(1.0e-12, 0.05e-12, 0.25, alternating=0.5e-12)
    drift, _ = loop.rest_fit(errors, 0.25)
    assert drift == pytest.approx(0.05e-12, abs=0.02e-12)


# state of a stopped dynamic divider

def test_divider_state_for_dynamic_stages(monkeypatch, tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt tspcdiv8 inp inn en div vdd vss\n"
                       "xt1n d1 clkb m1 vss sg13_lv_nmos w=0.3u l=0.13u\n.ends tspcdiv8\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    lines = loop.divider_state([])
    assert lines.startswith(".ic ")
    assert "v(xlt.xdiv8.clk)=0" in lines and "v(xlt.xdiv8.s1)=0" in lines
    assert "v(xlt.xdiv8.m2)=0" in lines and "v(xlt.xdiv8.s3)=0" in lines


def test_divider_state_for_static_or_behavioural_stages(monkeypatch, tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt tspcdiv8 inp inn en div vdd vss\n"
                       "xl1 d1 clk m1 vss sg13_lv_nmos w=0.3u l=0.13u\n.ends tspcdiv8\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert loop.divider_state([]) == ""
    assert loop.divider_state(["tspcdiv8"]) == ""


def test_deserialiser_state_starts_half_low(monkeypatch, tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt deser clk res pol half res0 res1 pol0 pol1 vdd vss\n"
                       "xhman hf ck hm vss sg13_lv_nmos w=0.15u l=0.13u\n.ends deser\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(loop.spice, "param", lambda name: 1.2)
    lines = loop.deserialiser_state([])
    assert lines.startswith(".ic ")
    assert "v(xlt.xdeser.hq)=0" in lines and "v(xlt.xdeser.hs)=1.2" in lines
    assert "v(xlt.xdeser.hf)=1.2" in lines and "v(xlt.xdeser.hmo)=0" in lines
    assert loop.deserialiser_state(["deser"]) == ""


def test_deserialiser_state_needs_the_static_divider(monkeypatch, tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt deser clk res pol half res0 res1 pol0 pol1 vdd vss\n"
                       "xh1 hq ck hn vss sg13_lv_nmos w=0.15u l=0.13u\n.ends deser\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert loop.deserialiser_state([]) == ""


# applied codes

def coarse_lines(before, after, switch=5e-9, vdd=1.2):
    raw = loop.spice.Raw()
    raw["time"] = np.linspace(0, 10e-9, 101)
    for k in range(7):
        raw[f"v(c{k})"] = np.where(raw["time"] < switch, (before >> k) & 1,
                                   (after >> k) & 1) * vdd
    return raw


def test_applied_coarse_reads_each_window():
    raw = coarse_lines(52, 83)
    assert list(loop.applied_coarse(raw, [2e-9, 8e-9], 1.2)) == [52, 83]
    assert list(loop.applied_coarse(raw, [8e-9, 2e-9], 1.2)) == [83, 52]
    assert list(loop.applied_coarse(coarse_lines(1, 64), [2e-9, 8e-9], 1.2)) == [1, 64]


def test_applied_coarse_fails_on_a_bad_line():
    raw = coarse_lines(52, 83)
    with pytest.raises(MeasureError, match="outside"):
        loop.applied_coarse(raw, [12e-9], 1.2)
    raw["v(c3)"] = np.full(len(raw["time"]), 0.6)
    with pytest.raises(MeasureError, match="c3"):
        loop.applied_coarse(raw, [2e-9], 1.2)
    raw = coarse_lines(52, 83)
    del raw["v(c6)"]
    with pytest.raises(loop.spice.SimulationError, match="c6"):
        loop.applied_coarse(raw, [2e-9], 1.2)


# the whole logic in the deck

def test_logic_lines_start_the_image():
    lines = loop.logic_lines(45, 40.3125, 1.2, True)
    assert "logic.cir" in lines and "coarse=45 fine=40.3125 image=1" in lines
    # force and track stay still, since a change writes the control register
    assert "vforce_src force_src 0 1.200" in lines and "vtrack_src track_src 0 1.200" in lines
    assert "vtrack_src track_src 0 0.000" in loop.logic_lines(45, 40.0, 1.2, False)
    assert "pwl(0 0 1.0000e-10 0" in lines


# decay of the step against the model

def decay(ratio, windows=40, start=30e-12):
    return start * ratio ** np.arange(windows)


def test_decay_agreement_against_the_model():
    measured, modelled, error = loop.decay_agreement(decay(0.75), decay(0.8))
    assert measured == pytest.approx(-1 / np.log(0.75), rel=0.01)
    assert modelled == pytest.approx(-1 / np.log(0.8), rel=0.01)
    assert error == pytest.approx(100 * (modelled - measured) / modelled, rel=1e-9)
    # the model's decay is the reference, so the two orders differ
    _, _, swapped = loop.decay_agreement(decay(0.8), decay(0.75))
    assert swapped == pytest.approx(100 * (modelled - measured) / measured, rel=1e-9)
    assert swapped > error


def test_decay_agreement_catches_a_factor_of_two():
    _, _, error = loop.decay_agreement(decay(np.sqrt(0.8), windows=70), decay(0.8, windows=70))
    assert error == pytest.approx(100, abs=2)


def test_decay_agreement_names_the_failing_run():
    with pytest.raises(MeasureError, match="transistor decay"):
        loop.decay_agreement(decay(0.8)[:12], decay(0.8))
    with pytest.raises(MeasureError, match="model decay"):
        loop.decay_agreement(decay(0.8), -decay(0.8)[::-1])
