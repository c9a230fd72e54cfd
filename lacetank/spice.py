"""Deck assembly and ngspice runs for the benches.

Under the sign-off tool a bench gets its corner, models and cells through
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR. By hand the same deck is
built from LACETANK_CORNER (default tt) and the files under spice/.
"""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt",
               temp=27, vdd=1.2, vcc=1.5),
    "ss": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss",
               temp=105, vdd=1.14, vcc=1.425),
    "ff": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff",
               temp=-40, vdd=1.26, vcc=1.575),
}


class SimulationError(RuntimeError):
    pass


def kit():
    """The kit's folder under PDK_ROOT, which every bench needs."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models can't be found")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise SimulationError(f"PDK_ROOT holds no ihp-sg13g2 kit ({path} is missing)")
    return path


def __getattr__(name):
    folders = {"KIT": (), "MODELS": ("libs.tech", "ngspice", "models"),
               "OSDI": ("libs.tech", "ngspice", "osdi")}
    if name in folders:
        return kit().joinpath(*folders[name])
    raise AttributeError(name)


def corner():
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("LACETANK_CORNER", "tt")
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name!r}")
    return name


def param(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value:
        return float(value)
    return float(CORNERS[corner()][name])


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    return float(value) if value else float(CORNERS[corner()]["temp"])


def run_dir(bench):
    folder = os.environ.get("SIGNOFF_DIR") or os.environ.get("LACETANK_RUN_DIR")
    path = Path(folder) if folder else ROOT / "build" / "runs" / bench / corner()
    path.mkdir(parents=True, exist_ok=True)
    return path


def header_text(passives=None):
    """Models, temperature and supplies of the corner, with its resistors and
    capacitors moved to passives (bcs or wcs) when given."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path and passives is None:
        return f".include {path}\n"
    if path:
        return passive_corner(Path(path).read_text(), passives)
    c = CORNERS[corner()]
    lines = [f"* {corner()}"]
    for lib, section in (("cornerMOSlv.lib", c["mos"]), ("cornerMOShv.lib", c["mos"]),
                         ("cornerRES.lib", c["res"]), ("cornerCAP.lib", c["cap"]),
                         ("cornerHBT.lib", c["hbt"]), ("cornerDIO.lib", c["dio"])):
        lines.append(f".lib {kit() / 'libs.tech' / 'ngspice' / 'models' / lib} {section}")
    lines += [f".temp {c['temp']}", f".param vdd={c['vdd']}", f".param vcc={c['vcc']}"]
    text = "\n".join(lines) + "\n"
    return text if passives is None else passive_corner(text, passives)


def move_sections(header, changes):
    """A model header whose .lib lines of the named files load another section.

    changes maps a library file to a function from its section to the new
    one, and each of those files must be loaded exactly once.
    """
    lines = header.splitlines()
    for library, change in changes.items():
        pattern = rf"(\s*\.lib\s+\S*{re.escape(library)}\s+)(\w+)\s*$"
        found = [k for k, line in enumerate(lines) if re.match(pattern, line, re.I)]
        if len(found) != 1:
            raise SimulationError(f"the model header loads {library} {len(found)} times, not once")
        match = re.match(pattern, lines[found[0]], re.I)
        lines[found[0]] = match.group(1) + change(match.group(2))
    return "\n".join(lines) + "\n"


def passive_corner(header, passives):
    """A model header with its resistor and capacitor sections moved to passives."""
    if passives not in ("bcs", "wcs"):
        raise SimulationError(f"passives are at bcs or wcs, not {passives!r}")

    def moved(kind):
        def change(section):
            if not re.fullmatch(rf"{kind}_(typ|bcs|wcs)", section, re.I):
                raise SimulationError(f"the model header's section {section} has no passive corner to move")
            return f"{kind}_{passives}"
        return change

    return move_sections(header, {"cornerRES.lib": moved("res"), "cornerCAP.lib": moved("cap")})


def cells_text(cells):
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        text = Path(path).read_text()
        missing = [cell for cell in cells if f".subckt {cell} " not in text.lower()]
        if missing:
            raise SimulationError(f"the bench's netlist lacks {', '.join(missing)}")
        return f".include {path}\n"
    return "".join(f".include {ROOT / 'spice' / (cell + '.sp')}\n" for cell in cells)


class Deck:
    def __init__(self, title, cells=(), parents=(), passives=None):
        self.title = title
        self.passives = passives
        self.cells = list(cells)
        self.parents = list(parents)
        self.body = []

    def add(self, text):
        self.body.append(text.rstrip("\n") + "\n")
        return self

    def text(self):
        parts = [self.title.strip() + "\n", header_text(self.passives), cells_text(self.cells)]
        parts += [f".include {ROOT / 'spice' / (name + '.sp')}\n" for name in self.parents]
        parts += self.body
        parts.append(".end\n")
        return "".join(parts)


class Raw(dict):
    cpu_seconds = 0.0

    def __getitem__(self, key):
        try:
            return dict.__getitem__(self, key.lower())
        except KeyError:
            raise SimulationError(f"vector {key} is not in the raw file") from None

    def __contains__(self, key):
        return dict.__contains__(self, key.lower())


def read_raw(path):
    """Last plot of an ngspice raw file, binary or ascii, real or complex."""
    data = Path(path).read_bytes()
    plots = []
    position = 0
    while position < len(data):
        names, points, numbers, complex_data = [], 0, 0, False
        binary = None
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise SimulationError(f"{path} ends inside a header")
            line = data[position:end].decode("latin-1")
            position = end + 1
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key == "flags":
                complex_data = "complex" in value.lower()
            elif key == "no. variables":
                numbers = int(value)
            elif key == "no. points":
                points = int(value)
            elif key == "variables":
                for _ in range(numbers):
                    end = data.find(b"\n", position)
                    if end < 0:
                        raise SimulationError(f"{path} ends inside its list of variables")
                    fields = data[position:end].decode("latin-1").split()
                    names.append(fields[1].lower())
                    position = end + 1
            elif key in ("binary", "values"):
                binary = key == "binary"
                break
        width = 2 if complex_data else 1
        if binary:
            count = points * numbers * width
            if len(data) - position < count * 8:
                raise SimulationError(f"{path} is truncated")
            block = np.frombuffer(data, dtype="<f8", count=count, offset=position)
            position += count * 8
            table = block.reshape(points, numbers * width)
        else:
            values = []
            text = data[position:].decode("latin-1").split()
            index = 0
            for _ in range(points * numbers):
                index += 1 if len(values) % numbers == 0 else 0
                if index >= len(text):
                    raise SimulationError(f"{path} is truncated")
                item = text[index]
                index += 1
                values.append([float(x) for x in item.split(",")][:width])
            position = len(data)
            table = np.array(values).reshape(points, numbers * width)
        if complex_data:
            table = table[:, 0::2] + 1j * table[:, 1::2]
        if len(table) != points:
            raise SimulationError(f"{path} is truncated")
        plots.append({name: table[:, k] for k, name in enumerate(names)})
    if not plots:
        raise SimulationError(f"{path} holds no plot")
    return plots[-1]


def write_spiceinit(folder):
    lines = [f"osdi '{kit() / 'libs.tech' / 'ngspice' / 'osdi' / name}'" for name in
             ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines.append("set num_threads=1")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, name, folder=None, bench=None):
    folder = Path(folder) if folder else run_dir(bench or name)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    text = deck.text() if isinstance(deck, Deck) else deck
    (folder / f"{name}.sp").write_text(text)
    raw_path = folder / f"{name}.raw"
    log_path = folder / f"{name}.log"
    if raw_path.exists():
        raw_path.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit().parent), OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", "-r", raw_path.name, f"{name}.sp"],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log_text = log_path.read_text(errors="replace")
    failed = result.returncode != 0 or not raw_path.exists()
    # a co-simulation that cannot load its logic still runs, with its outputs held at 0
    for marker in ("Error:", "error:", "doAnalyses: ", "simulation(s) aborted", "Timestep too small",
                   "Unable to open input file", "mismatched XSPICE/co-simulator"):
        if marker in log_text:
            failed = True
    if failed:
        tail = "\n".join(log_text.splitlines()[-25:])
        raise SimulationError(f"ngspice failed on {folder / name}.sp\n{tail}")
    raw = Raw(read_raw(raw_path))
    raw.cpu_seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    raw.log = log_text
    return raw
