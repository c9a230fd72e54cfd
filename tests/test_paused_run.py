import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacetank import decks, measure, spice  # noqa: E402

RC = """lace-tank paused run check
vclk clk_drive 0 pwl(0 0 1e-9 0)
rclk clk_drive clk 150
cclk clk 0 20f
.save v(clk)
.tran 2p 20n 0 2p
.end
"""


# clock edges

def test_clock_source_keeps_its_form():
    text = decks.clock_source([1e-9, 4e-9], 1.2, 0.5e-9, 10e-9)
    assert text == ("pwl(0.0p 0 981.0p 0 1018.5p 1.2 1481.0p 1.2 1518.5p 0 "
                    "3981.0p 0 4018.5p 1.2 4481.0p 1.2 4518.5p 0 11000.0p 0)")


def test_clock_points_with_a_high_time_each():
    points = decks.clock_points([1e-9, 4e-9], 1.2, [0.3e-9, 0.6e-9], 10e-9).split()
    assert points[6:8] == ["1281.0p", "1.2"]
    assert points[14:16] == ["4581.0p", "1.2"]


def test_clock_alter_names_its_source():
    command = decks.clock_alter([1e-9], 1.2, 0.5e-9, 10e-9, source="vref")
    assert command.startswith("alter @vref[pwl] = [ 0.0p 0 981.0p 0 ")
    assert command.endswith(" ]")


def test_fine_alter_moves_only_the_units_between():
    down = decks.fine_alter(48, 32, 7e-9, 1.2)
    assert len(down) == 16
    assert down[0] == "alter @vf32[pwl] = [ 0 1.2 7.0000e-09 1.2 7.0300e-09 0 ]"
    assert down[-1].startswith("alter @vf47[pwl]")
    up = decks.fine_alter(30, 33, 2e-9, 1.2)
    assert [line.split()[1] for line in up] == ["@vf30[pwl]", "@vf31[pwl]", "@vf32[pwl]"]
    assert up[0].endswith("2.0300e-09 1.2 ]")


def test_code_lines_far_switch_leaves_pwl_sources_to_alter():
    text = decks.code_lines(5, 48, 1e-6, 32)
    assert "vf32 f32_drive 0 pwl(" in text
    assert "vf31 f31_drive 0 {vdd}" in text
    assert "vf48 f48_drive 0 {0}" in text


# paused run

def test_paused_run_takes_a_new_edge(tmp_path):
    paused = decks.Session(RC, "rc", tmp_path)
    try:
        raw = paused.run_to(1.5e-9)
        assert 1.5e-9 < raw["time"][-1] < 1.51e-9
        paused.command(decks.clock_alter([3e-9], 1.2, 1e-9, 20e-9))
        raw = paused.run_to(5e-9)
    finally:
        cpu = paused.close()
    t = np.asarray(raw["time"])
    assert measure.crossings(t, raw["v(clk)"], 0.6, "rising")[0] == pytest.approx(3e-9, abs=5e-12)
    assert measure.crossings(t, raw["v(clk)"], 0.6, "falling")[0] == pytest.approx(4e-9, abs=5e-12)
    # the pauses keep the deck's .save
    assert "v(clk)" in raw and len(raw) == 2
    assert cpu >= 0


def test_paused_run_with_a_bad_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        decks.Session(RC.replace("rclk clk_drive clk 150", "rclk clk_drive clk nonsense_value"), "bad",
                      tmp_path).run_to(1e-9)


def test_paused_run_that_cannot_start_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        decks.Session(RC, "gone", tmp_path, program=("false",))
