#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCH = RTL / "bench"
SOURCES = [RTL / name for name in ("synchroniser.sv", "band_counter.sv", "reference_watchdog.sv",
                                   "tracking_loop.sv", "lacetank_logic.sv")]
SEED = 1

# cases of the cocotb bench, each of which must report once
CASES = (["cold_start"] * 9 + ["cold_start_reference_ends"] * 2
         + ["band_step_measured", "cold_start_plan_windows", "unreachable_above_range",
            "unreachable_below_range", "lock_never_declared", "unreachable_in_a_gap"]
         + ["wake_from_cold_to_hot"] * 2 + ["relock_after_small_drift"] * 10
         + ["standby_hop"] * 2 + ["end_code_hop"]
         + ["acquisition_from_six_units_off"] * 2
         + ["standby_during_repeated_band_search", "relock_recorded_miss"]
         + ["polarity_glitch", "reference_stopped",
            "register_access", "zero_follow_refused", "start_refused_in_standby_entry"])
UNREACHABLE = ("unreachable_above_range", "unreachable_below_range", "lock_never_declared",
               "unreachable_in_a_gap")


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_folder():
    folder = os.environ.get("LACETANK_RUN_DIR") or os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else ROOT / "build" / "runs" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def case_results(results):
    """Pass or fail of every test case in a cocotb results file, in order."""
    if not results.exists():
        raise BenchError(f"{results} was not written")
    try:
        tree = ElementTree.parse(results)
    except ElementTree.ParseError as error:
        raise BenchError(f"{results} is not readable: {error}") from error
    cases = []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{results} holds a test case without a name")
        failed = case.find("failure") is not None or case.find("error") is not None
        cases.append((name.split("/")[0].split("[")[0], not failed))
    return cases


def count_failures(cases, expected):
    """Failed cases, plus every expected case that did not report."""
    names = [name for name, _ in cases]
    missing = sum(max(0, expected.count(name) - names.count(name)) for name in set(expected))
    unexpected = [name for name in names if name not in expected]
    if unexpected:
        raise BenchError(f"unexpected cases {unexpected}")
    return missing + sum(1 for _, passed in cases if not passed)


def flagged(cases):
    return sum(1 for name, passed in cases if name in UNREACHABLE and passed)


def cocotb_bench(folder):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "cocotb"
    runner.build(sources=SOURCES + [BENCH / "lacetank_logic_harness.sv"],
                 hdl_toplevel="lacetank_logic_harness", build_dir=build, always=True,
                 build_args=["-g2012"], log_file=folder / "cocotb_build.log")
    results = folder / "cocotb_results.xml"
    if results.exists():
        results.unlink()
    # the runner passes its own sys.path to the simulator's Python
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner.test(test_module="logic_cases", hdl_toplevel="lacetank_logic_harness",
                build_dir=build, test_dir=folder, results_xml=str(results), seed=SEED,
                log_file=folder / "cocotb.log")
    return case_results(results)


def reset_test(folder, sources=SOURCES):
    image = folder / "reset.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image),
                            *map(str, sources), str(BENCH / "lacetank_logic_reset.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"reset test does not build: {build.stderr}")
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    return reset_unknown(run.stdout)


def reset_unknown(text):
    found = re.findall(r"^reset_unknown = (\d+)$", text, re.M)
    checks = re.findall(r"^checks = (\d+)$", text, re.M)
    if len(found) != 1 or len(checks) != 1 or int(checks[0]) == 0:
        raise BenchError("the reset test did not report")
    return int(found[0])


def main():
    folder = run_folder()
    start = cpu_seconds()
    cases = cocotb_bench(folder)
    unknown = reset_test(folder)
    for name, passed in cases:
        print(f"# {name}: {'pass' if passed else 'FAIL'}")
    print(f"failures = {count_failures(cases, CASES)}")
    print(f"unreachable_flagged = {flagged(cases)}")
    print(f"reset_unknown = {unknown}")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
