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


# probe: rest point, beta, drift and the tracked code

def probe_windows(start, drift, beta, lag=-0.8e-12, cycles=7, alternating=0.0):
    """Errors and corrections of a held code, e[n+1] = e[n] - c[n] + drift."""
    errors, corrections = [start], []
    for n in range(cycles):
        e = errors[-1]
        corrections.append(lag + beta * T / (4 * np.pi) * np.sin(4 * np.pi * e / T))
        errors.append(e - corrections[-1] + drift + alternating * (-1) ** n)
    return np.array(errors[:-1]), np.array(corrections)


def test_probe_rest_reads_flip_beta_and_rest():
    errors, corrections = probe_windows(8e-12, -0.5e-12, 0.22)
    residues = -4e9 * (errors - 1.3e-12)
    residues[-1] = np.nan
    unit, period = 40e-6, T
    flip, beta, held, rest = loop.probe_rest(errors, corrections, residues, unit, period)
    assert flip == pytest.approx(1.3e-12, abs=1e-16)
    # the sine's chord over the 5 ps about the rest point reads a few % under beta
    assert beta == pytest.approx(0.22, rel=0.05)
    assert held == pytest.approx(unit / 16 * 32 * period / beta, rel=1e-9)
    assert rest == pytest.approx(flip + held, abs=1e-18)


def test_probe_rest_moves_an_early_flip_further_out():
    errors, corrections = probe_windows(-8e-12, 0.5e-12, 0.22, lag=0.8e-12)
    residues = -4e9 * (errors + 1.3e-12)
    flip, _, held, rest = loop.probe_rest(errors, corrections, residues, 40e-6, T)
    assert flip == pytest.approx(-1.3e-12, abs=1e-16)
    assert rest == pytest.approx(flip - held, abs=1e-18)


def test_probe_rest_fails_on_swapped_or_missing_residues():
    errors, corrections = probe_windows(8e-12, -0.5e-12, 0.22)
    with pytest.raises(MeasureError, match="does not fall"):
        loop.probe_rest(errors, corrections, 4e9 * (errors - 1.3e-12), 40e-6, T)
    with pytest.raises(MeasureError):
        loop.probe_rest(errors, corrections, np.full(len(errors), np.nan), 40e-6, T)
    with pytest.raises(MeasureError):
        loop.probe_rest(errors[:2], corrections[:2], -4e9 * errors[:2], 40e-6, T)


def test_free_drift():
    errors, corrections = probe_windows(8e-12, 0.37e-12, 0.22)
    assert loop.free_drift(errors, corrections) == pytest.approx(0.37e-12, abs=1e-18)
    errors, corrections = probe_windows(8e-12, -0.37e-12, 0.22, alternating=0.3e-12)
    assert loop.free_drift(errors, corrections) == pytest.approx(-0.37e-12, abs=1e-18)
    # corrections a window late give another drift
    assert loop.free_drift(errors[1:], corrections[:-1]) != pytest.approx(-0.37e-12, abs=0.1e-12)


def test_free_drift_fails_on_spread_or_short_records():
    errors, corrections = probe_windows(8e-12, 0.37e-12, 0.22)
    with pytest.raises(MeasureError, match="spreads"):
        loop.free_drift(errors, corrections + np.array([0, 2, 0, 0, 0, 0, 0]) * 1e-12)
    with pytest.raises(MeasureError, match="too few"):
        loop.free_drift(errors[:2], corrections[:2])
    with pytest.raises(MeasureError, match="one correction"):
        loop.free_drift(errors, corrections[:-1])


def test_tracked_code_rests_at_the_rest_point():
    beta, unit_drift, code, rest = 0.22, 0.25e-12, 30.0, 1.4e-12
    errors, corrections = probe_windows(8e-12, -0.5e-12, beta, lag=-0.8e-12)
    tracked, balance, drift = loop.tracked_code(code, errors, corrections, rest, beta, unit_drift)
    assert drift == pytest.approx(-0.5e-12, abs=1e-18)
    # at the tracked code the probe's tank would rest where the correction meets the drift
    at_rest = -0.8e-12 + beta * T / (4 * np.pi) * np.sin(4 * np.pi * rest / T)
    assert drift + (tracked - code) * unit_drift == pytest.approx(at_rest, abs=0.02e-12)
    assert tracked - balance == pytest.approx(beta * rest / unit_drift, rel=1e-9)
    # a faster tank needs a larger code
    faster, _, _ = loop.tracked_code(code, *probe_windows(8e-12, -0.7e-12, beta), rest, beta,
                                     unit_drift)
    assert faster > tracked


def test_tracked_code_needs_windows_near_the_rest_point():
    errors, corrections = probe_windows(30e-12, 0.5e-12, 0.22, cycles=4)
    with pytest.raises(MeasureError, match="rest point"):
        loop.tracked_code(30.0, errors, corrections, 1.4e-12, 0.22, 0.25e-12)


# residue at each window

def residue_record(centres, residues, stop):
    raw = loop.spice.Raw()
    t = np.arange(0, stop, 5e-12)
    raw["time"] = t
    rclk = np.zeros(len(t))
    residue = np.zeros(len(t))
    for centre, value in zip(centres, residues):
        edge = centre + 0.5 * loop.TREF
        rclk[(t >= edge) & (t < edge + 1e-9)] = 1.2
        residue[(t >= centre) & (t < centre + loop.TREF)] = value
    raw["v(xlt.rclk)"] = rclk
    raw["v(xlt.res_p)"] = residue / 2
    raw["v(xlt.res_n)"] = -residue / 2
    return raw


def test_window_residues():
    centres = 5e-9 + loop.TREF * np.arange(4)
    raw = residue_record(centres, [4e-3, -2e-3, 1e-3, -3e-3], centres[-1] + 1e-9)
    values = loop.window_residues(raw, centres, 1.2)
    assert values[:3] == pytest.approx([4e-3, -2e-3, 1e-3], abs=1e-6)
    # the record ends before the last window's rclk
    assert np.isnan(values[3])
    del raw["v(xlt.rclk)"]
    with pytest.raises(loop.spice.SimulationError, match="rclk"):
        loop.window_residues(raw, centres, 1.2)


# device voltages of every block

def test_ip_devices_group_every_block():
    groups = loop.ip_devices([])
    assert {"vco", "share", "polarity", "strongarm", "pulsegen", "deser"} <= set(groups)
    for devices in groups.values():
        assert devices and all(d.name.split(".")[0] == "xlt" for d in devices)
    assert all(".xshare." in d.name for d in groups["share"])


def test_block_instances():
    text = (".subckt lacetank a b vdd vss\nxone a b\n+ vdd vss polarity\n"
            "xw_a a vss cparasitic c=5f\n.ends lacetank\n")
    assert loop.block_instances(text) == {"xone": "polarity", "xw_a": "cparasitic"}
    with pytest.raises(MeasureError, match="lacetank"):
        loop.block_instances(".subckt other a\n.ends other\n")


def test_block_voltages_pick_the_worst_in_each_block():
    device = loop.measure.Device
    groups = {"share": [device("xlt.xshare.m1", "sg13_lv_nmos", ("xlt.a", "xlt.b", "0", "0"))],
              "polarity": [device("xlt.xpolarity.m1", "sg13_lv_nmos", ("xlt.c", "xlt.b", "0", "0"))]}
    raw = loop.spice.Raw()
    raw["time"] = np.arange(4.0)
    raw["v(xlt.a)"] = np.array([0.1, 1.3, 0.2, 0.0])
    raw["v(xlt.b)"] = np.array([0.0, -0.05, 0.0, 0.0])
    raw["v(xlt.c)"] = np.array([0.0, 0.0, 0.9, 1.33])
    voltages = loop.block_voltages(raw, groups)
    assert voltages["share"][0] == pytest.approx(1.35)
    assert voltages["polarity"][0] == pytest.approx(1.33)
    del raw["v(xlt.c)"]
    with pytest.raises(MeasureError, match="xlt.c"):
        loop.block_voltages(raw, groups)


# design-run switches

def test_design_switches_are_refused_under_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("LACETANK_LOOP_WINDOWS", "8")
    assert loop.main_windows("tt") == 8
    monkeypatch.delenv("LACETANK_LOOP_WINDOWS")
    assert loop.main_windows("ss") == loop.WINDOWS["ss"]
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/nowhere")
    assert loop.main_windows("ff") == loop.WINDOWS["ff"]
    monkeypatch.setenv("LACETANK_LOOP_WINDOWS", "8")
    with pytest.raises(SystemExit, match="LACETANK_LOOP_WINDOWS"):
        loop.main_windows("tt")
    monkeypatch.setenv("LACETANK_LOOP_PRESET", "57,30,40,-300")
    with pytest.raises(SystemExit, match="LACETANK_LOOP_PRESET"):
        loop.design_switch("LACETANK_LOOP_PRESET")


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


# shared deck text

def test_code_lines_hold_or_switch_each_unit():
    text = loop.code_lines(5, [(0, 2), (4e-9, 4)], 1.2)
    assert "vc0_src c0_src 0 1.200" in text and "vc1_src c1_src 0 0.000" in text
    assert "vf0_src f0_src 0 1.200" in text and "vf5_src f5_src 0 0.000" in text
    # units 2 and 3 switch on at 4 ns with a 30 ps edge
    assert "vf2_src f2_src 0 pwl(0 0.000 4.0000e-09 0.000 4.0300e-09 1.200)" in text
    assert "vf3_src f3_src 0 pwl(" in text and "vfd_src fd_src 0 0.000" in text


def test_reference_peak_from_fifty_ohm():
    text = loop.reference(1e-9)
    # 0 dBm into 50 ohm is 0.316 V peak, so the open source is 0.632 V
    assert "sin(0 0.6325 1.562500e+08 1.00000e-09 0 90)" in text
    assert "rref ref_src ref_in 50" in text


def test_netlist_text_follows_the_signoff_netlist(monkeypatch, tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt share a b\n.ends share\n")
    extra = tmp_path / "extra.sp"
    extra.write_text(".subckt vco a\n.ends vco\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert loop.netlist_text(["share"], [extra]) == netlist.read_text() + extra.read_text()
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert ".subckt share" in loop.netlist_text(["share"]).lower()
    with pytest.raises(FileNotFoundError):
        loop.netlist_text(["nokit_cell"])


# solvers of the whole-IP decks

def test_whole_ip_runs_start_on_klu(monkeypatch, tmp_path):
    tried = []

    def run(deck, name, folder=None):
        tried.append(deck.body[-1].strip())
        if len(tried) == 1:
            (tmp_path / f"{name}.log").write_text(f"Error: {loop.decks.OP_FAILED}\n")
            raise loop.spice.SimulationError("ngspice failed")
        return name

    monkeypatch.setattr(loop.decks.spice, "run", run)
    assert loop.whole_ip_run(lambda: loop.spice.Deck("t"), "probe0", tmp_path) == "probe0"
    assert tried == [".options klu", ""]
