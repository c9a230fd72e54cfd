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
