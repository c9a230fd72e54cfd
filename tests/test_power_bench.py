import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import power  # noqa: E402
from lacetank.measure import MeasureError  # noqa: E402


# supply power

def test_power_of_a_square_current():
    # 3 mA for the first quarter of each 4 ns period and 1 mA for the rest
    t = np.arange(0, 20e-9 + 1e-13, 1e-12)
    current = -np.where((t % 4e-9) < 1e-9, 3e-3, 1e-3)
    assert power.supply_power(t, current, 1.2, 4e-9, 12e-9) == pytest.approx(1.5e-3 * 1.2, rel=1e-3)


def test_power_counts_only_its_span():
    t = np.linspace(0, 10e-9, 1001)
    current = -np.where(t < 5e-9, 10e-3, 1e-3)
    assert power.supply_power(t, current, 1.5, 6e-9, 9e-9) == pytest.approx(1.5e-3, rel=1e-6)
    assert power.supply_power(t, current, 1.5, 1e-9, 4e-9) == pytest.approx(15e-3, rel=1e-6)


def test_supply_that_absorbs_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        power.supply_power(t, np.full(len(t), 1e-3), 1.2, 1e-9, 9e-9)


def test_span_outside_the_record_fails():
    t = np.linspace(0, 10e-9, 101)
    current = np.full(len(t), -1e-3)
    with pytest.raises(MeasureError):
        power.supply_power(t, current, 1.2, 5e-9, 12e-9)
    with pytest.raises(MeasureError):
        power.supply_power(t, current, 1.2, 6e-9, 5e-9)


def test_garbled_current_fails():
    t = np.linspace(0, 10e-9, 101)
    current = np.full(len(t), -1e-3)
    current[50] = np.nan
    with pytest.raises(MeasureError):
        power.supply_power(t, current, 1.2, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        power.supply_power(t, current[:-1], 1.2, 1e-9, 9e-9)


# settling

TOLERANCES = {"vb": 1e-3, "amplitude": 0.01}


def test_first_settled_window_is_the_latest_of_every_quantity():
    vb = [0.30, 0.34, 0.3495, 0.3501, 0.3500, 0.3500]
    amplitude = [0.2, 0.5, 0.7, 0.78, 0.805, 0.80]
    assert power.first_settled({"vb": vb, "amplitude": amplitude}, TOLERANCES) == 4
    assert power.first_settled({"amplitude": amplitude, "vb": vb}, TOLERANCES) == 4
    # the vb series now settles later than the amplitude
    late_vb = [0.30, 0.34, 0.3495, 0.3480, 0.3470, 0.3500, 0.3500]
    early_amplitude = [0.2, 0.75, 0.80, 0.80, 0.80, 0.80, 0.80]
    assert power.first_settled({"vb": late_vb, "amplitude": early_amplitude}, TOLERANCES) == 5
    assert power.first_settled({"amplitude": early_amplitude, "vb": late_vb}, TOLERANCES) == 5


def test_settled_from_the_start():
    assert power.first_settled({"vb": [0.35] * 4, "amplitude": [0.8] * 4}, TOLERANCES) == 0


def test_excursion_after_settling_counts():
    vb = [0.35, 0.35, 0.36, 0.35, 0.35]
    assert power.first_settled({"vb": vb, "amplitude": [0.8] * 5}, TOLERANCES) == 3


def test_still_moving_at_the_end_fails():
    with pytest.raises(MeasureError):
        power.first_settled({"vb": [0.30, 0.32, 0.34, 0.35], "amplitude": [0.8] * 4}, TOLERANCES)


def test_garbled_settling_input_fails():
    with pytest.raises(MeasureError):
        power.first_settled({"vb": [0.35, np.nan, 0.35], "amplitude": [0.8] * 3}, TOLERANCES)
    with pytest.raises(MeasureError):
        power.first_settled({"vb": [0.35] * 3, "amplitude": [0.8] * 4}, TOLERANCES)
    with pytest.raises(MeasureError):
        power.first_settled({"vb": [0.35] * 3}, TOLERANCES)


# window quantities

def test_amplitude_ahead_of_each_window():
    t = np.arange(0, 12e-9, 1e-12)
    envelope = np.where(t < 5e-9, 0.4, 0.8)
    tank = envelope * np.sin(2 * np.pi * 5e9 * t)
    peaks = power.amplitude_before(t, tank, [3e-9, 9e-9])
    assert peaks == pytest.approx([0.4, 0.8], rel=1e-3)


def test_amplitude_of_a_window_at_the_record_start_fails():
    t = np.arange(0, 12e-9, 1e-12)
    with pytest.raises(MeasureError):
        power.amplitude_before(t, np.sin(2 * np.pi * 5e9 * t), [0.05e-9])


ORIGIN = power.EXIT + power.REFERENCE_DELAY


def test_reference_rises():
    rises = power.reference_rises(ORIGIN + 0.1e-9, ORIGIN + 3.05 * power.TREF)
    assert rises == pytest.approx(ORIGIN + power.TREF * np.array([1, 2, 3]))


def sine_fields(text):
    line = next(line for line in text.splitlines() if line.startswith("vref "))
    return [float(field) for field in line.split("sin(")[1].split(")")[0].split()]


def test_reference_is_a_sine_from_its_start():
    offset, peak, frequency, delay, damping, phase = sine_fields(power.reference(ORIGIN))
    assert (offset, damping, phase) == (0, 0, 0)
    assert peak == pytest.approx(0.6325, abs=1e-4)
    assert frequency == pytest.approx(1 / power.TREF, rel=1e-6)
    assert delay == pytest.approx(ORIGIN, rel=1e-6)
    assert "rref ref_src ref_in 50" in power.reference(ORIGIN)


def drive_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"v{name}_src "))
    if "pwl(" not in line:
        return np.array([[0.0, float(line.split()[-1])]])
    return np.array(line.split("pwl(")[1].split(")")[0].split(), dtype=float).reshape(-1, 2)


def level_at(points, time):
    return float(np.interp(time, points[:, 0], points[:, 1]))


def test_enables_step_at_the_exit_and_entry():
    entered = power.entry(9)
    text = power.levels({"lp": 0, "en_osc": 1, "en_bias": 1, "en_ref": 1}, 1.2, entered)
    during = power.EXIT + 1e-9
    asleep = entered + 0.1e-9
    stopped = entered + power.ACKNOWLEDGE + 0.1e-9
    lp, osc, ref = (drive_points(text, name) for name in ("lp", "en_osc", "en_ref"))
    assert [level_at(lp, x) for x in (0.0, during, asleep)] == [1.2, 0.0, 1.2]
    assert [level_at(osc, x) for x in (0.0, during, asleep)] == [0.0, 1.2, 0.0]
    # the squarer stops only once the logic has acknowledged
    assert [level_at(ref, x) for x in (0.0, during, asleep, stopped)] == [0.0, 1.2, 1.2, 0.0]
    assert drive_points(text, "en_bias")[0, 1] == 1.2


def test_entry_follows_the_last_window_while_clk_is_low():
    for windows in (8, 11):
        entered = power.entry(windows)
        rises = power.reference_rises(power.EXIT, entered)
        assert len(rises) == windows
        # past the window near 0.52 ns after the last rise, ahead of the half period
        assert 0.55 * power.TREF < entered - rises[-1] < 0.65 * power.TREF
        assert power.stop(windows) - entered == pytest.approx(power.ACKNOWLEDGE + power.ASLEEP)


def test_states_cover_the_restart_run_in_order():
    spans = power.states(9)
    assert [name for name, _, _ in spans] == ["standby", "exit and tracking", "standby entry", "asleep"]
    # the co-simulation's start is left out of standby
    assert 0 < spans[0][1] < power.EXIT and spans[-1][2] is None
    assert all(spans[k][2] == spans[k + 1][1] for k in range(len(spans) - 1))


def test_window_cycles_count_from_the_first_rising_crossing():
    centres = ORIGIN + power.TREF * np.array([0.05, 1.12, 2.12, 3.11])
    assert list(power.window_cycles(centres)) == [0, 1, 2, 3]


def test_missing_or_doubled_window_fails():
    with pytest.raises(MeasureError):
        power.window_cycles(ORIGIN + power.TREF * np.array([0.1, 1.1, 3.1]))
    with pytest.raises(MeasureError):
        power.window_cycles(ORIGIN + power.TREF * np.array([0.1, 1.1, 1.6]))


def test_drive_steps_at_the_given_times():
    text = power.drive("en", [(0.0, 0), (1e-9, 1), (3e-9, 0)], 1.2)
    points = np.array(text.split("pwl(")[1].split(")")[0].split(), dtype=float).reshape(-1, 2)
    assert points == pytest.approx(np.array([[0, 0], [1e-9, 0], [1.03e-9, 1.2], [3e-9, 1.2],
                                             [3.03e-9, 0]]))
    assert "rppd" in text
    assert power.drive("lp", 1, 1.2).startswith("vlp_src lp_src 0 1.200\n")


# held state of the restart run

def standby_record(**extra):
    raw = {"time": np.array([0.0, 1e-9, 2e-9]), "v(xlt.vb)": np.array([0.30, 0.40, 0.4111]),
           "v(xlt.xbias.xq1.qnpn13g2#collci)": np.array([0.1, 0.2, 0.3]),
           "v(en_osc_src)": np.zeros(3), "v(rst_n)": np.full(3, 1.2), "v(f3)": np.array([0, 0, 1.2]),
           "i(vvcc)": np.full(3, -1e-4)}
    raw.update(extra)
    return raw


def test_held_state_takes_the_last_point_of_each_outer_node():
    text = power.held_state(standby_record())
    assert text.startswith(".ic ")
    assert "v(xlt.vb)=0.4111" in text and "v(f3)=1.2" in text
    # inner device nodes, source nodes and free nodes are left to the operating point
    for left in ("#", "_src", "rst_n", "i(vvcc)"):
        assert left not in text


def test_held_state_of_a_broken_record_fails():
    with pytest.raises(MeasureError):
        power.held_state(standby_record(**{"v(xlt.vt)": np.array([0.3, np.nan])}))
    with pytest.raises(MeasureError):
        power.held_state(standby_record(**{"v(xlt.vt)": np.array([])}))
    with pytest.raises(MeasureError):
        power.held_state({"time": np.zeros(2), "v(f3)": np.zeros(2)})


def test_state_drift_finds_the_node_that_moved_most():
    standby = {"time": np.array([0.0, 1e-9]), "v(a)": np.array([0.2, 0.40]), "v(b)": np.array([1.0, 1.2])}
    t = np.linspace(0, 4e-9, 5)
    raw = {"time": t, "v(a)": np.array([0.40, 0.41, 0.403, 0.401, 0.40]),
           "v(b)": np.array([1.2, 1.195, 1.198, 1.2, 1.2]), "v(c)": np.zeros(5)}
    assert power.state_drift(standby, raw, 2e-9) == (pytest.approx(3e-3), "a")
    assert power.state_drift(standby, raw, 1e-9) == (pytest.approx(10e-3), "a")
    raw["v(b)"] = np.array([1.2, 1.17, 1.2, 1.2, 1.2])
    assert power.state_drift(standby, raw, 1e-9) == (pytest.approx(30e-3), "b")


def test_state_drift_of_a_broken_record_fails():
    standby = {"time": np.array([0.0, 1e-9]), "v(a)": np.array([0.2, 0.4])}
    raw = {"time": np.linspace(0, 4e-9, 5), "v(a)": np.full(5, 0.4)}
    with pytest.raises(MeasureError):
        power.state_drift(standby, raw, 5e-9)
    with pytest.raises(MeasureError):
        power.state_drift(standby, {"time": raw["time"], "v(z)": raw["v(a)"]}, 1e-9)
    raw["v(a)"][1] = np.nan
    with pytest.raises(MeasureError):
        power.state_drift(standby, raw, 1e-9)


# tank against the windows

def test_tank_offsets_are_late_positive_and_skip_a_quiet_tank():
    t = np.arange(0, 4e-9, 0.5e-12)
    tank = 0.4 * np.sin(2 * np.pi * 5e9 * (t - 20e-12))
    centres = np.array([1.0e-9, 2.0e-9, 3.0e-9])
    offsets = power.tank_offsets(t, tank, centres, [0.4, 0.4, 0.05])
    assert offsets[:2] == pytest.approx([20e-12, 20e-12], abs=0.1e-12)
    assert np.isnan(offsets[2])
    early = 0.4 * np.sin(2 * np.pi * 5e9 * (t + 30e-12))
    assert power.tank_offsets(t, early, centres, [0.4] * 3) == pytest.approx([-30e-12] * 3, abs=0.1e-12)


# device voltages by block

def device(name):
    return power.measure.Device(name, "sg13_lv_nmos", ("a", "b", "0", "0"))


def test_devices_grouped_by_their_block():
    groups = power.block_devices([device("xlt.xpulse.xm1"), device("xlt.xvco.xv3.xm2"),
                                  device("xlt.xpulse.xm7")])
    assert {cell: [d.name for d in found] for cell, found in groups.items()} == {
        "pulsegen": ["xlt.xpulse.xm1", "xlt.xpulse.xm7"], "vco": ["xlt.xvco.xv3.xm2"]}


def test_device_outside_every_block_fails():
    with pytest.raises(MeasureError):
        power.block_devices([device("xlt.xm9")])
    with pytest.raises(MeasureError):
        power.block_devices([device("xlt.xnothere.xm1")])


def test_record_within_a_state():
    t = np.linspace(0, 10e-9, 11)
    raw = {"time": t, "v(a)": t * 1e9}
    part = power.within(raw, 2e-9, 5e-9)
    assert list(part["v(a)"]) == pytest.approx([2, 3, 4, 5])
    assert list(power.within(raw, None, 1e-9)["v(a)"]) == pytest.approx([0, 1])
    with pytest.raises(MeasureError):
        power.within(raw, 20e-9, None)


# decks

def tran_fields(deck):
    line = next(line for line in "".join(deck.body).splitlines() if line.startswith(".tran "))
    return line.split()[1:]


def test_standby_deck_powers_up_with_long_steps():
    fields = tran_fields(power.standby_deck("standby", 61, 25.75))
    assert float(fields[0]) == float(fields[3]) == pytest.approx(power.STANDBY_STEP)
    assert float(fields[1]) == pytest.approx(power.STANDBY_STOP)
    assert fields[-1] == "uic"
    assert "vvcc vcc 0 pwl(" in "".join(power.standby_deck("standby", 61, 25.75).body)


def test_restart_deck_starts_from_the_held_state_at_the_loop_step():
    held = ".ic v(xlt.vb)=0.4111\n"
    deck = power.restart_deck("restart", 61, 25.75, power.WINDOWS, held, ["v(xlt.vb)"])
    fields = tran_fields(deck)
    assert float(fields[0]) == float(fields[3]) == pytest.approx(4e-12)
    assert float(fields[1]) == pytest.approx(power.stop(power.WINDOWS))
    assert "uic" not in fields
    body = "".join(deck.body)
    assert held in body and "sin(" in body
    # static supplies, since the held state has them up
    assert "vvcc vcc 0 {vcc}\n" in body and "vvdd vdd 0 {vdd}\n" in body
