import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
COSIM = ROOT / "benches" / "cosim"

CHECKS = [
    "reset_known",
    "slow_lowers",
    "fast_raises",
    "run_length_one",
    "broken_runs_hold",
    "lane_order",
    "enable_holds",
    "preset_loads",
    "dither_average",
    "saturates_low",
    "saturates_high",
    "reset_asynchronous",
    "outputs_known",
]

# cosim deck: half clock, preset 40.3125 units (code 645) and run length 5
PERIOD = 12.8e-9
SAMPLE = 6.0e-9
PRESET_CODE = 645
SLOW_HOLD = range(26, 42)
FAST_HOLD = range(60, 76)


def need(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not installed, so this check can't run")
    return path


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    iverilog = need("iverilog")
    vvp = need("vvp")
    folder = tmp_path_factory.mktemp("tracking_loop")
    build = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-o", str(folder / "bench.vvp"),
         str(RTL / "tracking_loop.sv"), str(RTL / "bench" / "tracking_loop_bench.sv")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return subprocess.run([vvp, "-n", str(folder / "bench.vvp")],
                          capture_output=True, text=True)


def test_rtl_compiles_without_warnings(tmp_path):
    iverilog = need("iverilog")
    build = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-o", str(tmp_path / "loop.vvp"),
         str(RTL / "tracking_loop.sv")],
        capture_output=True, text=True)
    assert build.returncode == 0 and build.stderr == "", build.stderr


@pytest.mark.parametrize("check", CHECKS)
def test_bench_check(bench, check):
    check_passed(bench, check)


def test_bench_runs_every_check(bench):
    every_check_ran(bench, CHECKS)


def check_passed(run, check):
    results = dict(re.findall(r"^check (\w+) = (pass|fail)$", run.stdout, re.M))
    assert results.get(check) == "pass", run.stdout + run.stderr


def every_check_ran(run, checks):
    results = re.findall(r"^check (\w+) = ", run.stdout, re.M)
    assert run.returncode == 0, run.stderr
    assert sorted(results) == sorted(checks)
    assert re.search(r"^failures = 0$", run.stdout, re.M), run.stdout


def bank_states(table, vdd):
    time = table[:, 0]
    cycles = int((time[-1] - SAMPLE) // PERIOD) + 1
    levels = np.array([[np.interp(k * PERIOD + SAMPLE, time, table[:, 1 + j])
                        for j in range(64)] for k in range(cycles)])
    assert np.all((levels < 0.1 * vdd) | (levels > 0.9 * vdd)), "bank output between levels"
    bits = levels > vdd / 2
    units = bits[:, :63].sum(axis=1)
    for row, count in zip(bits, units):
        assert row[:count].all() and not row[count:63].any(), "bank not thermometer coded"
    return units, bits[:, 63].astype(int)


@pytest.mark.ngspice
def test_cosim_tracks(tmp_path):
    need("iverilog")
    ngspice = need("ngspice")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set, so the kit's resistor models can't load")

    build = subprocess.run(["sh", str(COSIM / "build.sh"), str(tmp_path)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr

    spiceinit = Path(kit, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")

    start = cpu_seconds()
    run = subprocess.run([ngspice, "-b", str(COSIM / "tracking_bench.cir")], cwd=tmp_path,
                         env=environment, capture_output=True, text=True)
    print(f"cosim ngspice cpu_s = {cpu_seconds() - start:.1f}")
    output = tmp_path / "tracking_bench.txt"
    assert run.returncode == 0 and output.exists(), run.stdout[-2000:] + run.stderr[-2000:]

    units, dither = bank_states(np.loadtxt(output, skiprows=1), vdd=1.2)

    # reset to mid-range, then the preset
    assert list(units[2:4]) == [32, 32] and not dither[2:4].any()
    assert units[4] == PRESET_CODE // 16

    # 40 slow decisions at run length 5 lower the code by 8
    assert np.all(np.diff(units[4:26]) <= 0)
    slow_code = 16 * units[SLOW_HOLD.start] + dither[SLOW_HOLD].sum()
    assert np.all(units[SLOW_HOLD] == units[SLOW_HOLD.start])
    assert slow_code == PRESET_CODE - 8

    # 28 fast decisions raise it by 5
    assert np.all(np.diff(units[42:60]) >= 0)
    fast_code = 16 * units[FAST_HOLD.start] + dither[FAST_HOLD].sum()
    assert np.all(units[FAST_HOLD] == units[FAST_HOLD.start])
    assert fast_code == PRESET_CODE - 8 + 5


# standby exit of the whole logic

LOGIC = [RTL / name for name in ("synchroniser.sv", "band_counter.sv", "reference_watchdog.sv",
                                 "tracking_loop.sv", "lacetank_logic.sv")]
EXIT_CHECKS = [
    "asleep_off",
    "idle_stays_off",
    "idle_wakes_off",
    "running",
    "asleep",
    "pin_starts_oscillator",
    "relock_without_wake_wait",
    "oscillator_held",
    "register_sleep_off",
    "register_wake_on",
    "register_wake_held",
]


@pytest.fixture(scope="module")
def exit_bench(tmp_path_factory):
    iverilog = need("iverilog")
    vvp = need("vvp")
    folder = tmp_path_factory.mktemp("standby_exit")
    build = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-o", str(folder / "bench.vvp"), *map(str, LOGIC),
         str(RTL / "bench" / "standby_exit_bench.sv")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return subprocess.run([vvp, "-n", str(folder / "bench.vvp")],
                          capture_output=True, text=True)


@pytest.mark.parametrize("check", EXIT_CHECKS)
def test_standby_exit_check(exit_bench, check):
    check_passed(exit_bench, check)


def test_standby_exit_runs_every_check(exit_bench):
    every_check_ran(exit_bench, EXIT_CHECKS)
