import os
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "benches" / "cosim"

PERIOD = 12.8e-9
SAMPLE = 6.0e-9
VDD = 1.2
FLAGS = ["lock", "ref_lost", "standby_ack", "en_squarer", "bias_lp", "en_osc", "en_div", "en_buf",
         "en_pulse", "en_comp", "en_share"]


def need(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not installed, so this check can't run")
    return path


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def states(table):
    """Fine units, dither, coarse code and flags at each cycle of half."""
    time = table[:, 0]
    cycles = int((time[-1] - SAMPLE) // PERIOD) + 1
    levels = np.array([[np.interp(k * PERIOD + SAMPLE, time, table[:, 1 + j])
                        for j in range(table.shape[1] - 1)] for k in range(cycles)])
    assert np.all((levels < 0.1 * VDD) | (levels > 0.9 * VDD)), "output between levels"
    bits = levels > VDD / 2
    units = bits[:, :63].sum(axis=1)
    for row, count in zip(bits, units):
        assert row[:count].all() and not row[count:63].any(), "bank not thermometer coded"
    coarse = (bits[:, 64:71] * (1 << np.arange(7))).sum(axis=1)
    flags = {name: bits[:, 71 + k].astype(int) for k, name in enumerate(FLAGS)}
    return units, bits[:, 63].astype(int), coarse, flags


@pytest.mark.ngspice
def test_logic_cosim(tmp_path):
    need("iverilog")
    ngspice = need("ngspice")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set, so the kit's resistor models can't load")

    build = subprocess.run(["sh", str(COSIM / "build_logic.sh"), str(tmp_path)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr

    spiceinit = Path(kit, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")

    start = cpu_seconds()
    run = subprocess.run([ngspice, "-b", str(COSIM / "logic_bench.cir")], cwd=tmp_path,
                         env=environment, capture_output=True, text=True)
    print(f"logic cosim ngspice cpu_s = {cpu_seconds() - start:.1f}")
    output = tmp_path / "logic_bench.txt"
    assert run.returncode == 0 and output.exists(), run.stdout[-2000:] + run.stderr[-2000:]

    units, dither, coarse, flags = states(np.loadtxt(output, skiprows=1))
    assert len(units) == 80

    # after reset, mid-range codes with only the squarer on
    assert list(units[2:5]) == [32] * 3 and list(coarse[2:5]) == [64] * 3
    assert not dither[2:5].any() and flags["en_squarer"][2:5].all()
    assert not any(flags[name][2:5].any() for name in FLAGS if name != "en_squarer")

    # forced codes with every block on, and no lock
    assert list(units[10:12]) == [40, 40] and list(coarse[10:80]) == [45] * 70
    for name in ("en_osc", "en_div", "en_buf", "en_pulse", "en_comp", "en_share"):
        assert flags[name][10:80].all(), name
    assert not flags["lock"].any() and not flags["standby_ack"].any()

    # 64 slow decisions at run length 4 lower the code by one unit, 64 fast ones restore it
    hold = slice(46, 76)
    assert units[44] == 39 and not dither[44]
    assert np.all(np.diff(units[12:45]) <= 0)
    assert list(units[76:80]) == [40] * 4 and not dither[76:80].any()
    assert np.all(np.diff(units[hold]) >= 0)


def changed_logic_bench(tmp_path, name, changes):
    """The logic's d_cosim bench with its sources changed, run in ngspice, as a table."""
    need("iverilog")
    ngspice = need("ngspice")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set, so the kit's resistor models can't load")

    build = subprocess.run(["sh", str(COSIM / "build_logic.sh"), str(tmp_path)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    spiceinit = Path(kit, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")

    deck = (COSIM / "logic_bench.cir").read_text()
    for old, new in [(".include logic.cir", f".include {COSIM / 'logic.cir'}")] + changes:
        assert old in deck, old
        deck = deck.replace(old, new)
    (tmp_path / f"{name}.cir").write_text(deck)

    run = subprocess.run([ngspice, "-b", f"{name}.cir"], cwd=tmp_path,
                         env=dict(os.environ, PDK="ihp-sg13g2"), capture_output=True, text=True)
    output = tmp_path / "logic_bench.txt"
    assert run.returncode == 0 and output.exists(), run.stdout[-2000:] + run.stderr[-2000:]
    return np.loadtxt(output, skiprows=1)


@pytest.mark.ngspice
@pytest.mark.parametrize("fine, units, sixteenths", [(40.3125, 40, 5), (39.75, 39, 12)])
def test_forced_fraction(tmp_path, fine, units, sixteenths):
    # the logic bench with tracking off and a fractional fine preset
    table = changed_logic_bench(tmp_path, "fraction", [
        ("vtrack track 0 pwl(0 0 51.2n 0 51.25n {vdd})", "vtrack track 0 0"),
        ("coarse=45 fine=40", f"coarse=45 fine={fine}")])
    found, dither, coarse, _ = states(table)
    held = slice(12, 76)
    assert list(found[held]) == [units] * 64 and list(coarse[held]) == [45] * 64
    # the dither unit adds the fraction over every 16 cycles
    assert [int(dither[k:k + 16].sum()) for k in range(12, 61)] == [sixteenths] * 49


@pytest.mark.ngspice
def test_preset_image(tmp_path):
    # the logic bench with force and track high from the start and the image set
    table = changed_logic_bench(tmp_path, "image", [
        ("vforce force 0 pwl(0 0 51.2n 0 51.25n {vdd})", "vforce force 0 {vdd}"),
        ("vtrack track 0 pwl(0 0 51.2n 0 51.25n {vdd})", "vtrack track 0 {vdd}"),
        ("coarse=45 fine=40", "coarse=45 fine=40 image=1")])

    # the operating point already holds the image: coarse 45, fine 40, every block but sharing on
    start = table[0, 1:] > VDD / 2
    assert table[0, 0] == 0 and start[:40].all() and not start[40:64].any()
    assert list(start[64:71]) == [bool((45 >> k) & 1) for k in range(7)]
    flags = dict(zip(FLAGS, start[71:]))
    assert not flags["en_share"] and not flags["lock"] and not flags["bias_lp"]
    assert all(flags[name] for name in ("en_squarer", "en_osc", "en_div", "en_buf", "en_pulse",
                                        "en_comp"))

    # held through reset, sharing from the first edge after it, then tracking as forced
    units, dither, coarse, flags = states(table)
    assert list(units[:12]) == [40] * 12 and list(coarse) == [45] * 80 and not dither[:12].any()
    # rst_n rises at 25.6 ns, and the edge at 32 ns turns sharing on
    assert list(flags["en_share"][:4]) == [0, 0, 0, 1] and flags["en_share"][3:].all()
    assert flags["en_osc"].all() and not flags["lock"].any()
    assert units[44] == 39 and list(units[76:80]) == [40] * 4
