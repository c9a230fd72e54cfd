import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import divider_crossing as crossing  # noqa: E402
from lacetank import spice  # noqa: E402
from lacetank.measure import MeasureError  # noqa: E402

PERIOD = 200e-12


def edges(ratio, count, delay, first=0.0):
    """Rising edges of a stage that divides the tank by ratio, delay after a tank edge."""
    return first + delay + ratio * PERIOD * np.arange(count)


TANK = edges(1, 160, 0.0)


# division

def test_division_of_32_with_the_tank_frequency():
    divides, frequency, periods = crossing.division(TANK, edges(4, 40, 0.1e-9), edges(32, 5, 1.2e-9), 1e-9)
    assert divides
    assert frequency == pytest.approx(1 / PERIOD, rel=1e-9)
    assert periods == 4


@pytest.mark.parametrize("ratio", [16, 64, 31])
def test_division_by_another_ratio_fails(ratio):
    divides, _, _ = crossing.division(TANK, edges(4, 40, 0.1e-9), edges(ratio, 160 // ratio, 1.2e-9), 1e-9)
    assert not divides


def test_stage_passing_its_clock_through_fails():
    # the CML output at fout/2 with div periods of 32 cycles still fails
    divides, _, _ = crossing.division(TANK, edges(2, 80, 0.1e-9), edges(32, 5, 1.2e-9), 1e-9)
    assert not divides


def test_division_with_no_div_edge_fails_with_the_frequency():
    divides, frequency, periods = crossing.division(TANK, edges(2, 80, 0.1e-9), np.empty(0), 1e-9)
    assert (divides, periods) == (False, 0)
    assert frequency == pytest.approx(1 / PERIOD, rel=1e-9)


def test_division_needs_the_whole_periods_after_the_start():
    # three div edges, the first before the start, leave one period
    divides, _, periods = crossing.division(TANK, edges(4, 40, 0.1e-9), edges(32, 3, 0.4e-9), 1e-9)
    assert (divides, periods) == (False, 1)


@pytest.mark.parametrize("tank", [TANK[::-1], TANK[:3], np.array([[1e-9, 2e-9]])])
def test_division_refuses_a_garbled_tank_record(tank):
    with pytest.raises(MeasureError):
        crossing.division(tank, edges(4, 40, 0.1e-9), edges(32, 5, 1.2e-9), 1e-9)


def test_division_needs_tank_cycles_after_the_start():
    with pytest.raises(MeasureError):
        crossing.division(TANK, edges(4, 40, 0.1e-9), edges(32, 5, 1.2e-9), TANK[-3])


# band

@pytest.mark.parametrize("frequencies", [[4.84e9, 5.0e9, 5.24e9], [5.24e9, 5.0e9, 4.84e9]])
def test_band_reached_in_either_order(frequencies):
    assert crossing.band_reached(frequencies) == (4.84e9, 5.24e9)


@pytest.mark.parametrize("frequencies", [[4.9e9, 5.24e9], [4.84e9, 5.1e9]])
def test_band_not_reached_fails(frequencies):
    with pytest.raises(MeasureError):
        crossing.band_reached(frequencies)


# passives against transistors in the model header

HEADER = """.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.temp 105
"""


def test_passives_move_and_nothing_else():
    moved = spice.passive_corner(HEADER, "bcs")
    assert "cornerRES.lib res_bcs" in moved and "cornerCAP.lib cap_bcs" in moved
    assert "hbt_wcs" in moved and "mos_ss" in moved
    assert moved.count("bcs") == 2


@pytest.mark.parametrize("header", [
    HEADER.replace("res_wcs", "res_wcs_mismatch"),
    HEADER.replace(".lib /kit/models/cornerCAP.lib cap_wcs\n", ""),
    HEADER + ".lib /kit/models/cornerRES.lib res_typ\n",
])
def test_passives_refuse_a_header_they_cannot_move(header):
    with pytest.raises(spice.SimulationError):
        spice.passive_corner(header, "bcs")


def test_passives_refuse_another_corner():
    with pytest.raises(spice.SimulationError):
        spice.passive_corner(HEADER, "fast")


def test_header_from_signoff_with_passives(monkeypatch, tmp_path):
    path = tmp_path / "header.sp"
    path.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    assert spice.header_text() == f".include {path}\n"
    assert "res_bcs" in spice.header_text("bcs")
