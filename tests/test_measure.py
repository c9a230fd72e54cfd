from pathlib import Path

import numpy as np
import pytest

from lacetank import measure
from lacetank.measure import MeasureError

FREQUENCY = 5e9
T = 1 / FREQUENCY
T_REF = 32 * T
BOUND = 0.01e-15
CASES = Path(__file__).parent / "cases"


def tank(delay=7e-12, cycles=3, step=1e-12):
    # The grid is offset from the crossings so that none lands on a sample.
    t = 0.37e-12 + np.arange(0, cycles * T_REF, step)
    return t, 0.3 * np.sin(2 * np.pi * FREQUENCY * (t - delay))


# crossings

def test_crossings_by_direction():
    t, v = tank(delay=3.1e-12, cycles=1)
    rises = measure.crossings(t, v, 0.15, "rising")
    falls = measure.crossings(t, v, 0.15, "falling")
    cycles = np.arange(32)
    assert np.max(np.abs(rises - (3.1e-12 + T / 12 + cycles * T))) < BOUND
    assert np.max(np.abs(falls - (3.1e-12 + 5 * T / 12 + cycles * T))) < BOUND
    both = measure.crossings(t, v, 0.15, "both")
    assert np.array_equal(both, np.sort(np.concatenate([rises, falls])))


def test_crossings_on_uneven_steps():
    rng = np.random.default_rng(5)
    t = np.cumsum(rng.uniform(0.4e-12, 1e-12, 2000))
    v = np.sin(2 * np.pi * FREQUENCY * (t - 41e-12))
    rises = measure.crossings(t, v)
    assert np.max(np.abs(rises - (41e-12 + T * np.arange(len(rises))))) < BOUND


def test_period():
    t = np.arange(0, 4e-9, 1e-12)
    v = np.sin(2 * np.pi * 4.9e9 * t + 0.4)
    assert measure.period(t, v) == pytest.approx(1 / 4.9e9, abs=1e-18)


# window timing

def test_late_rising_crossing():
    t, v = tank(delay=7e-12)
    errors, directions = measure.timing_errors(t, v, [T_REF, 2 * T_REF])
    assert np.max(np.abs(errors - 7e-12)) < BOUND
    assert list(directions) == [1, 1]


def test_early_falling_crossing():
    t, v = tank(delay=7e-12)
    errors, directions = measure.timing_errors(t, v, [T_REF + T / 2 + 11e-12])
    assert abs(errors[0] + 4e-12) < BOUND
    assert list(directions) == [-1]


def test_swapped_edges():
    t, v = tank(delay=7e-12)
    errors, directions = measure.timing_errors(t, -v, [T_REF, 2 * T_REF])
    assert np.max(np.abs(errors - 7e-12)) < BOUND
    assert list(directions) == [-1, -1]


def test_errors_against_the_locked_direction():
    t, v = tank(delay=7e-12)
    late = T_REF + 63e-12
    errors, directions = measure.timing_errors(t, v, [late], locked=1)
    assert abs(errors[0] + 56e-12) < BOUND and list(directions) == [1]
    errors, _ = measure.timing_errors(t, v, [late])
    assert abs(errors[0] - 44e-12) < BOUND
    errors, directions = measure.timing_errors(t, -v, [late], locked=-1)
    assert abs(errors[0] + 56e-12) < BOUND and list(directions) == [-1]
    with pytest.raises(MeasureError, match="locked"):
        measure.timing_errors(t, v, [late], locked=2)


def test_farthest_in_both_orders():
    assert measure.farthest([49.0, 53.5, 47.0], 50.0) == 53.5
    assert measure.farthest([47.0, 53.5, 49.0], 50.0) == 53.5
    assert measure.farthest([52.0, 45.5, 51.0], 50.0) == 45.5
    assert measure.farthest([51.0, 45.5, 52.0], 50.0) == 45.5


def test_farthest_needs_finite_values():
    with pytest.raises(MeasureError):
        measure.farthest([], 50.0)
    with pytest.raises(MeasureError):
        measure.farthest([50.0, np.nan], 50.0)


def test_sample():
    t = np.linspace(0, 1e-9, 101)
    assert measure.sample(t, 2 * t / 1e-9, [0.25e-9, 0.5e-9]) == pytest.approx([0.5, 1.0])
    with pytest.raises(MeasureError, match="outside"):
        measure.sample(t, t, [1.1e-9])


def test_thermometer():
    t = np.linspace(0, 2e-9, 201)
    lines = [np.where(t < 1e-9, 1.2, 0.0) if k < 5 else np.where(t < 1e-9, 0.0, 0.0)
             for k in range(8)]
    lines[0] = np.full_like(t, 1.2)
    assert list(measure.thermometer(t, lines, [0.5e-9, 1.5e-9], 0.6)) == [5, 1]
    lines[6] = np.full_like(t, 1.2)
    with pytest.raises(MeasureError, match="thermometer"):
        measure.thermometer(t, lines, [0.5e-9], 0.6)
    with pytest.raises(MeasureError, match="no code lines"):
        measure.thermometer(t, [], [0.5e-9], 0.6)


def test_cycle_counts():
    t, v = tank()
    counts = measure.cycle_counts(t, v, [T_REF, 2 * T_REF, 2.5 * T_REF])
    assert list(counts) == [32, 16]


def test_truncated_record():
    t, v = tank(cycles=2)
    keep = t < 2 * T_REF - 50e-12
    with pytest.raises(MeasureError, match="does not cover"):
        measure.timing_errors(t[keep], v[keep], [T_REF, 2 * T_REF])
    with pytest.raises(MeasureError, match="does not cover"):
        measure.cycle_counts(t[keep], v[keep], [T_REF, 2 * T_REF])


@pytest.mark.parametrize("garble, message", [
    (lambda t, v: (t, np.where(t > 1e-9, np.nan, v)), "NaN"),
    (lambda t, v: (t[::-1], v), "increase"),
    (lambda t, v: (t[:3], v[:3]), "at least 4"),
    (lambda t, v: (t, v[:-1]), "samples"),
    (lambda t, v: (t, np.abs(v) + 0.1), "no rising crossing"),
])
def test_garbled_record(garble, message):
    with pytest.raises(MeasureError, match=message):
        measure.crossings(*garble(*tank(cycles=1)))


# pulses

def test_pulses():
    t = np.arange(0, 1.6e-9, 1e-12)
    rises = np.array([-10, 400, 800, 1200, 1590]) * 1e-12
    widths = np.array([30, 20, 30, 20, 30]) * 1e-12
    v = sum(0.6 * (np.tanh((t - r) / 2e-12) - np.tanh((t - r - w) / 2e-12))
            for r, w in zip(rises, widths))
    centres, found = measure.pulses(t, v, 0.6)
    assert np.max(np.abs(found - widths[1:4])) < BOUND
    assert np.max(np.abs(centres - (rises + widths / 2)[1:4])) < BOUND
    with pytest.raises(MeasureError, match="no complete pulse"):
        measure.pulses(t[:300], v[:300], 0.6)


# sg13_lv devices

NETLIST = (CASES / "lv_two_level.sp").read_text()
DEVICES = [
    ("xdrv.xinv1.xp", ("xdrv.mid", "in", "vdd", "vdd")),
    ("xdrv.xinv1.xn", ("xdrv.mid", "in", "xdrv.xinv1.tail", "0")),
    ("xdrv.xinv1.xt", ("xdrv.xinv1.tail", "bias", "0", "0")),
    ("xdrv.xinv2.xp", ("out", "xdrv.mid", "vdd", "vdd")),
    ("xdrv.xinv2.xn", ("out", "xdrv.mid", "xdrv.xinv2.tail", "0")),
    ("xdrv.xinv2.xt", ("xdrv.xinv2.tail", "bias", "0", "0")),
]


def test_lv_devices():
    by_name = measure.lv_devices(NETLIST, ["xdrv"])
    by_line = measure.lv_devices(NETLIST, ["xdrv in out vdd 0 driver"])
    assert [(device.name, device.nodes) for device in by_name] == DEVICES
    assert by_line == by_name
    saved = measure.save_lines(by_name)
    assert saved.count("v(") == 7 and "v(0)" not in saved and "v(xdrv.xinv2.tail)" in saved


def stress(first, second):
    # Sample 2 puts first across xinv1.xn drain to source, and sample 4 puts
    # second across xinv2.xn gate to source. Every other pair stays 0.2 V lower.
    nodes = ["in", "out", "vdd", "bias", "xdrv.mid", "xdrv.xinv1.tail", "xdrv.xinv2.tail"]
    raw = {f"v({node})": np.zeros(6) for node in nodes}
    raw["v(vdd)"][:] = 1.2
    raw["v(xdrv.mid)"][2], raw["v(xdrv.xinv1.tail)"][2] = 0.2, 0.2 - first
    raw["v(xdrv.mid)"][4], raw["v(xdrv.xinv2.tail)"][4] = 0.45, 0.45 - second
    raw["v(out)"][4] = 0.2
    return raw


@pytest.mark.parametrize("first, second, worst", [
    (1.50, 1.55, (1.55, "xdrv.xinv2.xn", ("g", "s"))),
    (1.60, 1.55, (1.60, "xdrv.xinv1.xn", ("d", "s"))),
])
def test_lv_max_picks_worst(first, second, worst):
    devices = measure.lv_devices(NETLIST, ["xdrv"])
    volts, name, pair = measure.lv_max(stress(first, second), devices)
    assert (round(volts, 9), name, pair) == worst


def test_lv_max_missing_vector():
    devices = measure.lv_devices(NETLIST, ["xdrv"])
    raw = stress(1.5, 1.55)
    del raw["v(xdrv.xinv2.tail)"]
    with pytest.raises(MeasureError, match="no vector"):
        measure.lv_max(raw, devices)
    with pytest.raises(MeasureError, match="neither"):
        measure.lv_devices(NETLIST.replace("inverter\n", "buffer\n"), ["xdrv"])
