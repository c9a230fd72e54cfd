import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacetank import decks, spice  # noqa: E402


def test_steps_hold_each_level_until_its_edge():
    points = decks.steps(0, [(1e-9, "{vdd}"), (3e-9, 0)], 30e-12)
    assert points == [(0.0, 0), (1e-9, 0), (1.03e-9, "{vdd}"), (3e-9, "{vdd}"), (3.03e-9, 0)]


def test_pwl_keeps_expressions_and_numbers():
    assert decks.pwl([(0.0, 1.2), (2e-9, "{vdd}")]) == "pwl(0.000000e+00 1.2 2.000000e-09 {vdd})"


def test_supply_takes_its_own_level_or_another():
    assert decks.supply("vcc") == "vvcc vcc 0 {vcc}"
    assert decks.supply("loads", "vcc") == "vloads loads 0 {vcc}"


def test_bias_cell_loads_its_spare_outputs():
    text = decks.bias_cell("loads", ib_div="ib", spare=("ib_vco", "ib_buf"), logic_node="bias_logic")
    assert text.splitlines()[0] == "xbias bias_on bias_lp vb vt ib_vco ib ib_buf loads bias_logic 0 bias"
    assert "xmirror_ib_vco ib_vco ib_vco 0 0 npn13G2 Nx=1" in text
    assert "xmirror_ib" not in text.replace("xmirror_ib_vco", "").replace("xmirror_ib_buf", "")
    assert text.count("cparasitic c=20f") == 3


def test_netlist_of_the_listed_cells(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = decks.netlist_text(["coil", "bias"])
    assert ".subckt coil " in text and ".subckt bias " in text and ".subckt vco " not in text


def test_netlist_from_signoff(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt share a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert decks.netlist_text(["coil"]) == ".subckt share a b\n.ends\n"


def test_standard_cells_need_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError):
        decks.standard_cells()


# tank sweep

SWEEP = [(0.0, 5e9, 0.45), (10e-9, 6e9, 0.3)]


def test_sweep_counts_cycles_across_a_step():
    cycles = decks.sweep_cycles(SWEEP, [0.0, 10e-9, 12e-9])
    assert cycles == pytest.approx([0.0, 50.0, 62.0])


@pytest.mark.parametrize("segments", [[(1e-9, 5e9, 0.3)], [(0.0, 5e9, 0.3), (0.0, 6e9, 0.3)],
                                      [(0.0, 5e9, 0.3), (2e-9, -6e9, 0.3)], []])
def test_sweep_refuses_a_garbled_schedule(segments):
    with pytest.raises(ValueError):
        decks.sweep_cycles(segments, [0.0])


def test_tank_sweep_keeps_its_phase_and_steps_its_amplitude():
    text = decks.tank_sweep(SWEEP, 20e-9)
    source = next(line for line in text.splitlines() if line.startswith("bsrc_p"))
    phase = source.split("sin(")[1]
    assert "1.000000000e-08, 50, 2.100000000e-08, 116)" in phase
    amplitude = source.split("*sin")[0]
    # 0.45 V until the step, 0.3 V one cycle of 6 GHz later
    assert "1.000000000e-08, 0.45, 1.016666667e-08, 0.3" in amplitude
    assert "bsrc_n src_n 0 v={vcc}-" in text and "vsense_n feed_n inn 0" in text


def test_tank_sweep_must_reach_its_last_segment():
    with pytest.raises(ValueError):
        decks.tank_sweep(SWEEP, 9e-9)


def fake_runs(monkeypatch, tmp_path, failing):
    """spice.run replaced by one that records each deck's solver line and fails
    the operating point with the solvers in failing."""
    tried = []

    def run(deck, name, folder=None):
        solver = deck.body[-1].strip()
        tried.append(solver)
        if solver in failing:
            (tmp_path / f"{name}.log").write_text(f"Error: {decks.OP_FAILED}\n")
            raise spice.SimulationError("ngspice failed")
        return solver

    monkeypatch.setattr(decks.spice, "run", run)
    return tried


def test_run_falls_back_to_klu_on_a_failed_operating_point(monkeypatch, tmp_path):
    tried = fake_runs(monkeypatch, tmp_path, failing={""})
    assert decks.run(lambda: spice.Deck("t"), "deck", tmp_path) == decks.KLU
    assert tried == ["", decks.KLU]


def test_run_tries_the_given_solvers_in_order(monkeypatch, tmp_path):
    tried = fake_runs(monkeypatch, tmp_path, failing=set())
    assert decks.run(lambda: spice.Deck("t"), "deck", tmp_path, solvers=(decks.KLU, "")) == decks.KLU
    assert tried == [decks.KLU]
    tried = fake_runs(monkeypatch, tmp_path, failing={decks.KLU})
    assert decks.run(lambda: spice.Deck("t"), "deck", tmp_path, solvers=(decks.KLU, "")) == ""
    assert tried == [decks.KLU, ""]


def test_run_raises_when_every_solver_fails_or_the_cause_differs(monkeypatch, tmp_path):
    tried = fake_runs(monkeypatch, tmp_path, failing={"", decks.KLU})
    with pytest.raises(spice.SimulationError):
        decks.run(lambda: spice.Deck("t"), "deck", tmp_path)
    assert tried == ["", decks.KLU]

    # a deck that fails for another reason is not run again
    broken = []

    def run(deck, name, folder=None):
        broken.append(name)
        (tmp_path / f"{name}.log").write_text("Error: unknown subckt\n")
        raise spice.SimulationError("ngspice failed")

    monkeypatch.setattr(decks.spice, "run", run)
    with pytest.raises(spice.SimulationError):
        decks.run(lambda: spice.Deck("t"), "other", tmp_path)
    assert broken == ["other"]
