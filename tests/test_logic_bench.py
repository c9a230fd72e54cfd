import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic import BenchError  # noqa: E402


def need(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not installed, so this check can't run")
    return path


# results of the cocotb bench

def test_case_results_in_order():
    cases = logic.case_results(CASES / "logic_results.xml")
    assert cases == [("cold_start", True), ("cold_start", False), ("unreachable_above_range", True),
                     ("unreachable_in_a_gap", False), ("register_access", True)]


def test_failures_count_failed_and_missing_cases():
    cases = logic.case_results(CASES / "logic_results.xml")
    expected = ["cold_start"] * 3 + ["unreachable_above_range", "unreachable_in_a_gap",
                                     "register_access", "reference_stopped"]
    assert logic.count_failures(cases, expected) == 2 + 1 + 1
    assert logic.count_failures(list(reversed(cases)), expected) == 4
    assert logic.count_failures([(name, True) for name in expected], expected) == 0


def test_unexpected_case_fails():
    with pytest.raises(BenchError):
        logic.count_failures([("cold_start", True), ("renamed", True)], ["cold_start"])


def test_only_passing_unreachable_cases_are_flagged():
    cases = logic.case_results(CASES / "logic_results.xml")
    assert logic.flagged(cases) == 1
    assert logic.flagged([("unreachable_in_a_gap", True), ("unreachable_above_range", True)]) == 2
    assert logic.flagged([("cold_start", True)]) == 0


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(BenchError):
        logic.case_results(tmp_path / "absent.xml")
    text = (CASES / "logic_results.xml").read_text()
    (tmp_path / "cut.xml").write_text(text[: len(text) // 2])
    with pytest.raises(BenchError):
        logic.case_results(tmp_path / "cut.xml")
    (tmp_path / "nameless.xml").write_text(text.replace('name="register_access"', ""))
    with pytest.raises(BenchError):
        logic.case_results(tmp_path / "nameless.xml")


def test_reset_report_parsed():
    assert logic.reset_unknown("checks = 57\nreset_unknown = 0\n") == 0
    assert logic.reset_unknown("checks = 57\nreset_unknown = 12\n") == 12
    for text in ("checks = 57\n", "reset_unknown = 0\n", "checks = 0\nreset_unknown = 0\n",
                 "checks = 5\nreset_unknown = 1\nreset_unknown = 0\n"):
        with pytest.raises(BenchError):
            logic.reset_unknown(text)


# the RTL

def test_logic_compiles_without_warnings(tmp_path):
    iverilog = need("iverilog")
    sources = [*map(str, logic.SOURCES), str(logic.BENCH / "lacetank_logic_harness.sv")]
    build = subprocess.run([iverilog, "-g2012", "-Wall", "-o", str(tmp_path / "logic.vvp"), *sources],
                           capture_output=True, text=True)
    assert build.returncode == 0 and build.stderr == "", build.stderr


def test_logic_synthesises_without_latches():
    yosys = need("yosys")
    sources = " ".join(map(str, logic.SOURCES))
    script = (f"read_slang {sources} --top lacetank_logic; synth -top lacetank_logic; "
              "check -assert; select -assert-none t:$dlatch t:$_DLATCH*")
    environment = dict(os.environ, TMPDIR="/tmp")
    run = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True,
                         env=environment)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]


def test_reset_test_passes(tmp_path):
    need("iverilog")
    assert logic.reset_test(tmp_path) == 0


def test_reset_test_catches_an_unreset_register(tmp_path):
    need("iverilog")
    sources = []
    for source in logic.SOURCES:
        copy = tmp_path / source.name
        text = source.read_text()
        if source.name == "lacetank_logic.sv":
            assert text.count("            coarse <= 7'd64;\n") == 1
            text = text.replace("            coarse <= 7'd64;\n", "")
        copy.write_text(text)
        sources.append(copy)
    assert logic.reset_test(tmp_path, sources) >= 7
