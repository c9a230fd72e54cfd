import re
from itertools import combinations
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    pass


# waveform checks

def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError("time and signal must be one-dimensional")
    if len(t) != len(v):
        raise MeasureError(f"time has {len(t)} samples but the signal has {len(v)}")
    if len(t) < 4:
        raise MeasureError(f"only {len(t)} samples, at least 4 are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the record holds NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase at every sample")
    return t, v


def _centres(window_centres):
    centres = np.atleast_1d(np.asarray(window_centres, dtype=float))
    if centres.ndim != 1 or len(centres) == 0:
        raise MeasureError("no window centres given")
    if not np.all(np.isfinite(centres)):
        raise MeasureError("window centres hold NaN or infinite values")
    return centres


# crossing search

def _all_crossings(t, v, level):
    """Times and directions (+1 rising, -1 falling) of every crossing of level."""
    t, v = _record(t, v)
    d = v - level

    # A sample exactly at level counts as above, so a touch from below gives a
    # rise and a fall at the same time and the directions still alternate.
    above = d >= 0
    index = np.flatnonzero(above[1:] != above[:-1])
    direction = np.where(above[index + 1], 1, -1)
    if len(index) == 0:
        return np.empty(0), np.empty(0, dtype=int)

    # cubic through the two samples on each side of the crossing
    first = np.clip(index - 1, 0, len(t) - 4)
    points = first[:, None] + np.arange(4)
    step = (t[index + 1] - t[index])[:, None]
    x = (t[points] - t[index][:, None]) / step
    weights = d[points].copy()
    for k in range(4):
        for j in range(4):
            if j != k:
                weights[:, k] /= x[:, k] - x[:, j]

    def cubic(u):
        total = np.zeros_like(u)
        for k in range(4):
            term = weights[:, k].copy()
            for j in range(4):
                if j != k:
                    term *= u - x[:, j]
            total += term
        return total

    # The cubic matches both samples of the interval, so it changes sign inside
    # it, and bisection keeps every root there even where the cubic overshoots.
    low = np.zeros(len(index))
    high = np.ones(len(index))
    start_above = above[index]
    for _ in range(48):
        middle = 0.5 * (low + high)
        same = (cubic(middle) >= 0) == start_above
        low = np.where(same, middle, low)
        high = np.where(same, high, middle)
    times = t[index] + 0.5 * (low + high) * step[:, 0]
    return times, direction


def crossings(t, v, level=0.0, direction="rising"):
    """Interpolated times at which v crosses level."""
    wanted = {"rising": 1, "falling": -1, "both": 0}
    if direction not in wanted:
        raise MeasureError(f"direction must be rising, falling or both, not {direction!r}")
    times, directions = _all_crossings(t, v, level)
    if wanted[direction]:
        times = times[directions == wanted[direction]]
    if len(times) == 0:
        raise MeasureError(f"no {direction} crossing of {level} V in the record")
    return times


def pulses(t, v, level):
    """Centres and widths of every complete high pulse."""
    times, directions = _all_crossings(t, v, level)
    if len(times) and directions[0] == -1:
        times, directions = times[1:], directions[1:]
    if len(times) % 2:
        times, directions = times[:-1], directions[:-1]
    if len(times) == 0:
        raise MeasureError(f"no complete pulse above {level} V in the record")
    rises, falls = times[0::2], times[1::2]
    return 0.5 * (rises + falls), falls - rises


def period(t, v, level=0.0):
    """Mean period between the first and last rising crossings."""
    rises = crossings(t, v, level, "rising")
    if len(rises) < 2:
        raise MeasureError("fewer than two rising crossings, so no period")
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def timing_errors(tank_t, tank_v, window_centres, locked=0):
    """Time from each window centre to the nearest tank zero crossing and its direction.

    The error is the crossing time minus the centre, so a positive error is a
    late tank. Directions are +1 for rising and -1 for falling. With locked
    set to +1 or -1 only crossings of that direction count, so an error past
    a quarter period is not folded onto the other crossing.
    """
    if locked not in (-1, 0, 1):
        raise MeasureError(f"locked must be -1, 0 or +1, not {locked!r}")
    centres = _centres(window_centres)
    times, directions = _all_crossings(tank_t, tank_v, 0.0)
    if locked:
        times, directions = times[directions == locked], directions[directions == locked]
    if len(times) < 2:
        raise MeasureError("the tank record has fewer than two zero crossings")

    # A centre must lie between two recorded crossings, otherwise the nearest
    # one may be beyond the end of a truncated record.
    outside = (centres < times[0]) | (centres > times[-1])
    if np.any(outside):
        centre = centres[outside][0]
        raise MeasureError(
            f"the tank record ({times[0] * 1e9:.4f} to {times[-1] * 1e9:.4f} ns between "
            f"its first and last crossing) does not cover the window centre at "
            f"{centre * 1e9:.4f} ns")

    after = np.clip(np.searchsorted(times, centres), 1, len(times) - 1)
    before = after - 1
    nearest = np.where(centres - times[before] <= times[after] - centres, before, after)
    return times[nearest] - centres, directions[nearest]


def farthest(values, centre):
    """The value farthest from centre, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick the worst from")
    return float(values[np.argmax(np.abs(values - centre))])


def sample(t, v, instants):
    """Signal linearly interpolated at each instant, which must lie inside the record."""
    t, v = _record(t, v)
    instants = _centres(instants)
    if np.any(instants < t[0]) or np.any(instants > t[-1]):
        raise MeasureError(
            f"instants from {instants.min() * 1e9:.4f} to {instants.max() * 1e9:.4f} ns lie "
            f"outside the record ({t[0] * 1e9:.4f} to {t[-1] * 1e9:.4f} ns)")
    return np.interp(instants, t, v)


def thermometer(t, lines, instants, threshold):
    """Number of thermometer lines above threshold at each instant.

    The lines must form a thermometer code (every high line below every low
    one), otherwise the code applied to the bank is not a count of units.
    """
    if len(lines) == 0:
        raise MeasureError("no code lines given")
    high = np.array([sample(t, line, instants) > threshold for line in lines])
    counts = high.sum(axis=0)
    broken = np.flatnonzero(np.any(high != (np.arange(len(lines))[:, None] < counts), axis=0))
    if len(broken):
        raise MeasureError(f"the lines are not a thermometer code at instant {broken[0]}")
    return counts


def cycle_counts(tank_t, tank_v, window_centres):
    """Rising tank crossings between consecutive window centres."""
    centres = _centres(window_centres)
    t, _ = _record(tank_t, tank_v)
    if len(centres) < 2:
        raise MeasureError("at least two window centres are needed to count cycles")
    if np.any(np.diff(centres) <= 0):
        raise MeasureError("window centres do not increase")
    if centres[0] < t[0] or centres[-1] > t[-1]:
        raise MeasureError(
            f"the tank record ({t[0] * 1e9:.4f} to {t[-1] * 1e9:.4f} ns) does not cover "
            f"the window centres ({centres[0] * 1e9:.4f} to {centres[-1] * 1e9:.4f} ns)")
    rises = crossings(tank_t, tank_v, 0.0, "rising")
    return np.diff(np.searchsorted(rises, centres))


# sg13_lv devices in a netlist

LV_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
TERMINALS = ("d", "g", "s", "b")
GROUND = {"0", "gnd"}

# every other subcircuit of the kit's ngspice models, taken as a leaf
KIT_CELLS = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dpantenna",
    "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2", "npn13g2_5t", "npn13g2l",
    "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh",
    "rparasitic", "rppd", "rsil", "schottky_nbl1", "sg13_hv_nmos", "sg13_hv_pmos",
    "sg13_hv_svaricap",
}


class Device(NamedTuple):
    name: str
    model: str
    nodes: tuple


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def _fields(line):
    line = re.sub(r"\s*=\s*", "=", line)
    line = re.sub(r"\S+=(?:\{[^}]*\}|'[^']*'|\S*)", " ", line)
    return [field for field in line.split() if field != "params:"]


def _parse(text):
    subcircuits, top, global_nodes, open_definitions = {}, [], set(), []
    in_control = False
    for line in _logical_lines(text):
        fields = _fields(line)
        keyword = fields[0]
        if in_control:
            in_control = keyword != ".endc"
        elif keyword == ".control":
            in_control = True
        elif keyword == ".subckt":
            if len(fields) < 2:
                raise MeasureError(f"unnamed subcircuit: {line}")
            open_definitions.append((fields[1], fields[2:], []))
        elif keyword == ".ends":
            if not open_definitions:
                raise MeasureError(".ends without .subckt")
            name, ports, body = open_definitions.pop()
            if name in subcircuits:
                raise MeasureError(f"subcircuit {name} is defined twice")
            subcircuits[name] = (ports, body)
        elif keyword == ".global":
            global_nodes.update(fields[1:])
        elif keyword == ".end":
            break
        elif keyword.startswith("x"):
            (open_definitions[-1][2] if open_definitions else top).append(fields)
    if open_definitions:
        raise MeasureError(f"subcircuit {open_definitions[-1][0]} has no .ends")
    return subcircuits, top, global_nodes


def _expand(fields, path, ports, netlist, devices, active):
    subcircuits, _, global_nodes = netlist
    instance = f"{path}.{fields[0]}" if path else fields[0]
    if len(fields) < 3:
        raise MeasureError(f"instance {instance} has no nodes or no subcircuit")
    model = fields[-1]

    # ngspice names an internal node n of instance x1 inside x2 as x2.x1.n
    nets = []
    for node in fields[1:-1]:
        if node in GROUND:
            nets.append("0")
        elif node in ports:
            nets.append(ports[node])
        elif node in global_nodes or not path:
            nets.append(node)
        else:
            nets.append(f"{path}.{node}")

    if model in LV_MODELS:
        if len(nets) != 4:
            raise MeasureError(f"{instance} has {len(nets)} nodes, {model} has 4")
        devices.append(Device(instance, model, tuple(nets)))
    elif model in subcircuits:
        if model in active:
            raise MeasureError(f"subcircuit {model} instances itself")
        port_names, body = subcircuits[model]
        if len(port_names) != len(nets):
            raise MeasureError(
                f"{instance} has {len(nets)} nodes, {model} has {len(port_names)} ports")
        mapping = dict(zip(port_names, nets))
        for child in body:
            _expand(child, instance, mapping, netlist, devices, active | {model})
    elif model not in KIT_CELLS:
        raise MeasureError(f"{instance} uses {model}, which is neither in the netlist nor a kit device")


def lv_devices(netlist_text, instances):
    """Every sg13_lv device under the given top-level instance lines or names."""
    if isinstance(instances, str):
        instances = [instances]
    netlist = _parse(netlist_text)
    top = {fields[0]: fields for fields in netlist[1]}
    devices = []
    for entry in instances:
        fields = _fields(entry.lower())
        if len(fields) == 1:
            if fields[0] not in top:
                raise MeasureError(f"no top-level instance {fields[0]} in the netlist")
            fields = top[fields[0]]
        elif not fields or not fields[0].startswith("x"):
            raise MeasureError(f"not a subcircuit instance: {entry}")
        _expand(fields, "", {}, netlist, devices, frozenset())
    return devices


def save_lines(devices, per_line=8):
    """The .save lines for every node that lv_max reads."""
    nodes = sorted({node for device in devices for node in device.nodes} - {"0"})
    return "\n".join(".save " + " ".join(f"v({node})" for node in nodes[k:k + per_line])
                     for k in range(0, len(nodes), per_line))


def lv_max(raw, devices):
    """Largest voltage across any two terminals of any device, with the device and terminals."""
    if not devices:
        raise MeasureError("no sg13_lv device to check")
    voltages = {"0": 0.0}
    length = None
    for node in sorted({node for device in devices for node in device.nodes} - {"0"}):
        key = f"v({node})"
        if key not in raw:
            raise MeasureError(f"the record has no vector {key}")
        values = np.asarray(raw[key], dtype=float)
        if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
            raise MeasureError(f"vector {key} is empty or holds NaN")
        if length is not None and len(values) != length:
            raise MeasureError(f"vector {key} has {len(values)} points, not {length}")
        length = len(values)
        voltages[node] = values

    worst = (-1.0, None, None)
    for device in devices:
        for a, b in combinations(range(4), 2):
            swing = float(np.max(np.abs(voltages[device.nodes[a]] - voltages[device.nodes[b]])))
            if swing > worst[0]:
                worst = (swing, device.name, (TERMINALS[a], TERMINALS[b]))
    return worst
