import numpy as np
import pytest

from lacetank import locking, spice
from lacetank.measure import MeasureError

FREQUENCY = 5e9
T = 1 / FREQUENCY
CENTRE = 2.0e-9
BOUND = 0.02e-12


def shared_tank(error, correction, offset=0.0, sign=1.0, step=0.5e-12):
    """Tank whose rising crossing lies error after the window centre before
    the window and correction earlier after it, with a differential offset."""
    t = 0.31e-12 + np.arange(0.0, 3.2e-9, step)
    before = np.sin(2 * np.pi * FREQUENCY * (t - CENTRE - error))
    after = np.sin(2 * np.pi * FREQUENCY * (t - CENTRE - error + correction))
    tank = np.where(t < CENTRE, before, after)
    return t, sign * 0.4 * tank + offset


# window corrections

@pytest.mark.parametrize("error, correction", [(7e-12, 1.4e-12), (-3e-12, -0.6e-12), (21e-12, 3.1e-12)])
def test_window_corrections_known_answer(error, correction):
    # the offset moves the recorded rising crossing earlier
    t, tank = shared_tank(error, correction, offset=0.01)
    errors, corrections, halves = locking.window_corrections(t, tank, [CENTRE])
    shift = np.arcsin(0.01 / 0.4) / (2 * np.pi * FREQUENCY)
    assert abs(errors[0] - (error - shift)) < BOUND
    assert abs(corrections[0] - correction) < BOUND
    assert abs(halves[0] - T / 2) < 1e-15


def test_window_corrections_swapped_edges():
    t, tank = shared_tank(5e-12, 1e-12, sign=-1.0)
    errors, corrections, _ = locking.window_corrections(t, tank, [CENTRE], direction="falling")
    assert abs(errors[0] - 5e-12) < BOUND
    assert abs(corrections[0] - 1e-12) < BOUND
    wrong, _, _ = locking.window_corrections(t, tank, [CENTRE], direction="rising")
    assert abs(abs(wrong[0] - 5e-12) - T / 2) < BOUND


def test_window_corrections_truncated_record():
    t, tank = shared_tank(5e-12, 1e-12)
    keep = t < CENTRE + 0.2e-9
    with pytest.raises(MeasureError, match="does not cover"):
        locking.window_corrections(t[keep], tank[keep], [CENTRE])


def test_window_corrections_garbled_record():
    t, tank = shared_tank(5e-12, 1e-12)
    tank[100] = np.nan
    with pytest.raises(MeasureError):
        locking.window_corrections(t, tank, [CENTRE])
    with pytest.raises(MeasureError):
        locking.window_corrections(t[::-1], tank, [CENTRE])
    with pytest.raises(MeasureError):
        locking.window_corrections(t, tank, [CENTRE], direction="both")


# residue flip and rest point

def residues(errors, zero, slope):
    return slope * (np.asarray(errors) - zero)


def test_residue_flip_known_answer():
    errors = np.linspace(-8e-12, 12e-12, 11)
    slope = -2e9  # V/s, falling with a late error
    flip, fitted = locking.residue_flip(errors, residues(errors, 1.3e-12, slope), offset=2e-3)
    assert abs(fitted - slope) < 1e-3 * abs(slope)
    assert abs(flip - (1.3e-12 + 2e-3 / slope)) < 1e-15


def test_residue_flip_uses_windows_near_the_zero():
    errors = np.linspace(-30e-12, 30e-12, 31)
    # a residue that bends far from its zero, as the phase map's sine does
    values = -2e9 * T / (4 * np.pi) * np.sin(4 * np.pi * (errors - 1e-12) / T)
    flip, _ = locking.residue_flip(errors, values)
    assert abs(flip - 1e-12) < 0.05e-12


def test_residue_flip_swapped_edges():
    errors = np.linspace(-8e-12, 12e-12, 11)
    rising = residues(errors, 1.3e-12, 2e9)
    flip, _ = locking.residue_flip(errors, rising, direction="falling")
    assert abs(flip - 1.3e-12) < 1e-15
    with pytest.raises(MeasureError, match="does not fall"):
        locking.residue_flip(errors, rising)


@pytest.mark.parametrize("errors, values", [
    ([1e-12], [0.01]),
    ([1e-12, 1.2e-12], [0.01, -0.01]),
    ([1e-12, np.nan, 3e-12], [0.01, 0.0, -0.01]),
    ([1e-12, 2e-12, 3e-12], [0.01, 0.0]),
])
def test_residue_flip_refuses_thin_or_garbled_input(errors, values):
    with pytest.raises(MeasureError):
        locking.residue_flip(errors, values)


def test_held_code_term_known_answer():
    held = locking.held_code_term(40e-6, 0.2, T)
    assert abs(held - 40e-6 / 16 * 32 * T / 0.2) < 1e-18
    assert abs(locking.held_code_term(40e-6, 0.1, T) - 2 * held) < 1e-18


@pytest.mark.parametrize("unit, beta, period", [(0.0, 0.2, T), (40e-6, 0.0, T), (40e-6, 1.5, T),
                                                (40e-6, 0.2, -T), (np.nan, 0.2, T)])
def test_held_code_term_refuses(unit, beta, period):
    with pytest.raises(MeasureError):
        locking.held_code_term(unit, beta, period)


def test_rest_point_moves_away_from_the_centre():
    assert locking.rest_point(1.1e-12, 0.2e-12) == pytest.approx(1.3e-12, abs=1e-18)
    assert locking.rest_point(-1.1e-12, 0.2e-12) == pytest.approx(-1.3e-12, abs=1e-18)
    with pytest.raises(MeasureError):
        locking.rest_point(1e-12, -0.1e-12)


# beta

def phase_map(errors, beta, rest, harmonic=0.0, kick=0.3e-12):
    """Correction of a map of slope beta + harmonic at the rest point."""
    x = np.asarray(errors) - rest
    return (kick + beta * T / (4 * np.pi) * np.sin(4 * np.pi * x / T)
            + harmonic * T / (8 * np.pi) * np.sin(8 * np.pi * x / T))


@pytest.mark.parametrize("beta, harmonic", [(0.2, 0.0), (0.12, 0.03), (0.35, -0.05)])
def test_phase_slope_known_answer(beta, harmonic):
    rest = 1.4e-12
    errors = np.linspace(-25e-12, 25e-12, 51)
    found = locking.phase_slope(errors, phase_map(errors, beta, rest, harmonic), rest)
    assert abs(found - (beta + harmonic)) < 0.02 * (beta + harmonic)


def test_phase_slope_is_not_the_wide_line():
    rest = 0.0
    errors = np.array([10e-12, 20e-12, -1e-12, 0.5e-12, 2e-12])
    corrections = phase_map(errors, 0.2, rest)
    found = locking.phase_slope(errors, corrections, rest)
    wide = (corrections[1] - corrections[0]) / (errors[1] - errors[0])
    assert abs(found - 0.2) < 0.004
    assert wide < 0.9 * 0.2


@pytest.mark.parametrize("errors", [np.array([9e-12, 12e-12, 15e-12]), np.array([1e-12, 1.2e-12, 1.4e-12])])
def test_phase_slope_needs_windows_near_the_rest_point(errors):
    with pytest.raises(MeasureError):
        locking.phase_slope(errors, phase_map(errors, 0.2, 0.0), 0.0)


def test_phase_slope_swapped_sign():
    errors = np.linspace(-4e-12, 4e-12, 9)
    with pytest.raises(MeasureError, match="outside 0 to 1"):
        locking.phase_slope(errors, -phase_map(errors, 0.2, 0.0), 0.0)


# raw files

def write_raw(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names]).astype("<f8")
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + table.tobytes())


def test_raw_reader_known_answer(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": t, "v(tank)": np.sin(t * 1e9)})
    raw = spice.read_raw(tmp_path / "a.raw")
    assert np.array_equal(raw["time"], t)
    assert np.array_equal(raw["v(tank)"], np.sin(t * 1e9))


@pytest.mark.parametrize("cut", [8, 200, -3])
def test_raw_reader_truncated_file(tmp_path, cut):
    t = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": t, "v(tank)": np.sin(t * 1e9)})
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(data[:cut])
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "b.raw")


def test_raw_reader_garbled_file(tmp_path):
    (tmp_path / "c.raw").write_bytes(b"Title: x\nNo. Variables: two\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_raw(tmp_path / "c.raw")
