import os
import resource
import subprocess
from pathlib import Path

import numpy as np

from lacetank import spice

ROOT = Path(__file__).resolve().parent.parent
FINE_UNITS = 63

# squared reference edges, 10-90% in 30 ps, from a driver of about 150 ohm
CLOCK_RAMP = 37.5e-12
CLOCK_SOURCE = 150

# Half the differential .ic (V), a DC current in the coil that rings the tank
# up within a cycle.
START_OFFSET = 0.0138

CELL_INSTANCES = """xbias en_bias lp vb vt ib_vco ib_div ib_buf vcc vdd 0 bias
xpulse clk en win pre rclk pclk vdd 0 pulsegen
xshare tank_p tank_n win pre vb vt res_p res_n tap_p tap_n vdd 0 share
xresidue res_p res_n rclk en_comp res resb vdd 0 strongarm
xpolarity tap_p tap_n pclk en_comp pol polb vdd 0 polarity
"""
VCO_INSTANCE = ("xvco tank_p tank_n " + " ".join(f"c{k}" for k in range(7)) + " "
                + " ".join(f"f{k}" for k in range(FINE_UNITS)) + " fd en_osc ib_vco vcc vdd 0 vco\n")

# estimated wire loads of the top level
WIRES = {"tank_p": 20, "tank_n": 20, "clk": 15, "win": 8, "pre": 8, "rclk": 8, "pclk": 8,
         "res_p": 5, "res_n": 5, "tap_p": 5, "tap_n": 5, "res": 10, "pol": 10, "vb": 20, "vt": 20,
         "ib_vco": 20, "ib_div": 20, "ib_buf": 20}


def netlist_text(cells, extra=()):
    """Subcircuits of the listed cells as the deck includes them, then the extra files."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        text = Path(path).read_text()
    else:
        text = "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells)
    return text + "".join(Path(name).read_text() for name in extra)


def edge_start(time):
    """Start of an edge centred near time, on a whole picosecond.

    A breakpoint a fraction of a step off the time grid once stopped trap
    with too small a timestep.
    """
    return round((time - CLOCK_RAMP / 2) * 1e12) * 1e-12


def clock_points(rises, vdd, high, stop):
    """Corners of the squared reference, high for a given time after each rise
    (one time for every rise, or one each), edges on whole picoseconds."""
    highs = np.broadcast_to(np.asarray(high, dtype=float), (len(rises),))
    points = [(0.0, 0.0)]
    for rise, length in zip(rises, highs):
        start = edge_start(rise)
        fall = edge_start(rise + length)
        points += [(start, 0.0), (start + CLOCK_RAMP, vdd)]
        if fall < stop:
            points += [(fall, vdd), (fall + CLOCK_RAMP, 0.0)]
    points.append((stop + 1e-9, points[-1][1]))
    return " ".join(f"{t * 1e12:.1f}p {v:g}" for t, v in points)


def clock_source(rises, vdd, high, stop):
    """PWL squared reference, high for a given time after each rise, edges on whole picoseconds."""
    return f"pwl({clock_points(rises, vdd, high, stop)})"


def clock_alter(rises, vdd, high, stop, source="vclk"):
    """Command that gives a paused run's clock source these edges from time zero on."""
    return f"alter @{source}[pwl] = [ {clock_points(rises, vdd, high, stop)} ]"


def clock_lines(rises, vdd, high, stop):
    return (f"vclk clk_drive 0 {clock_source(rises, vdd, high, stop)}\n"
            f"rclk clk_drive clk {CLOCK_SOURCE}\n")


def enable(node, on=True):
    """A logic output driving an enable through 1 kohm."""
    level = "{vdd}" if on else "0"
    return f"v{node} {node}_drive 0 {level}\nr{node} {node}_drive {node} 1k\n"


def code_lines(code, fine, switch=None, after=FINE_UNITS):
    """Coarse and fine bank bits from logic outputs.

    With switch given, the fine code moves from fine to after units at that
    time, with a 30 ps edge.
    """
    coarse = "".join(f"vc{k} c{k}_drive 0 {{{'vdd' if code >> k & 1 else 0}}}\n"
                     f"rc{k} c{k}_drive c{k} 250\n" for k in range(7))
    levels = []
    for k in range(FINE_UNITS):
        before, later = k < fine, k < after
        if switch is None or before == later:
            levels.append(f"{{{'vdd' if before else 0}}}")
        else:
            start, end = ("vdd", 0) if before else (0, "vdd")
            levels.append(f"pwl(0 {{{start}}} {switch:.4e} {{{start}}} {switch + 30e-12:.4e} {{{end}}})")
    units = "".join(f"vf{k} f{k}_drive 0 {level}\nrf{k} f{k}_drive f{k} 1k\n"
                    for k, level in enumerate(levels))
    return coarse + units + "vfd fd 0 0\n"


def fine_alter(fine, after, time, vdd):
    """Commands that move a paused run's fine code from fine to after units at time,
    with a 30 ps edge, for a deck whose code_lines switch beyond its end."""
    low, high = sorted((fine, after))
    start, end = (vdd, 0) if after < fine else (0, vdd)
    return [f"alter @vf{k}[pwl] = [ 0 {start:g} {time:.4e} {start:g} {time + 30e-12:.4e} {end:g} ]"
            for k in range(low, high)]


def wire_loads(nodes=None):
    chosen = WIRES if nodes is None else {node: WIRES[node] for node in nodes}
    return "".join(f"xw{node} {node} 0 cparasitic c={value}f\n" for node, value in chosen.items())


def deserialiser_load(node, supply="vdd"):
    """The deserialiser's input, its rppd and first inverter."""
    return (f"x{node}_lr {node} {node}_g 0 rppd w=0.5u l=24u\n"
            f"x{node}_ln {node}_l {node}_g 0 0 sg13_lv_nmos w=1u l=0.13u\n"
            f"x{node}_lp {node}_l {node}_g {supply} {supply} sg13_lv_pmos w=2u l=0.13u\n")


def bias_receivers(nodes=("ib_div", "ib_buf")):
    """Current inputs of blocks that are not instanced, as resistors."""
    return "".join(f"r{node} {node} 0 8k\n" for node in nodes)


def tank_loads():
    """Inputs of the CML divider and buffer on the tank, as their coupling capacitance."""
    return "".join(f"xl{name}_{side} tank_{side} 0 cap_cmim w=5.1u l=5.1u\n"
                   for name in ("buf", "div") for side in ("p", "n"))


def cml_loads():
    """The CML divider and buffer on the tank, enabled, with their own next stages.

    The divider drives the CMOS divider's input capacitors and the buffer the
    ADC sampler's 150 fF a side.
    """
    return f"""xdiv4 tank_p tank_n en_div ib_div d4_p d4_n vcc 0 cmldiv4
xd4_p d4_p 0 cap_cmim w=5u l=5u
xd4_n d4_n 0 cap_cmim w=5u l=5u
xwd4_p d4_p 0 cparasitic c=15f
xwd4_n d4_n 0 cparasitic c=15f
xbuf tank_p tank_n en_buf ib_buf clk_p clk_n vcc 0 cmlbuf
cload_p clk_p 0 150f
cload_n clk_n 0 150f
{enable("en_div")}{enable("en_buf")}"""


def standard_cells():
    """The kit's standard cells, for logic that loads or drives a block."""
    return spice.kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def supply(node, level=None):
    """A source on node at the corner's level of vcc or vdd (node's own name by default)."""
    return f"v{node} {node} 0 {{{level or node}}}"


def level(value):
    return value if isinstance(value, str) else f"{value:.6g}"


def pwl(points):
    """A PWL source from (time, level) pairs, a level being a number or a deck expression."""
    return "pwl(" + " ".join(f"{time:.6e} {level(value)}" for time, value in points) + ")"


def steps(start, changes, edge):
    """Points of a level that starts at start and moves to each (time, level) of changes within edge."""
    points = [(0.0, start)]
    present = start
    for time, value in changes:
        points += [(time, present), (time + edge, value)]
        present = value
    return points


def logic_output(node, source):
    """A logic level on node through 2.2 kohm of rppd, as a logic output drives it."""
    return (f"v{node}_src {node}_src 0 {source}\n"
            f"xr{node} {node}_src {node} 0 rppd w=0.5u l=4u")


def bias_cell(supply_node, ib_vco="ib_vco", ib_div="ib_div", ib_buf="ib_buf", vb="vb", vt="vt", spare=(),
              logic_node="vdd"):
    """The bias cell on and out of low power, its outputs on the named nodes with 20 fF of wire each.

    An output named in spare feeds a diode-connected npn, the input of the
    mirror that the absent block would have.
    """
    outputs = (ib_vco, ib_div, ib_buf)
    lines = [f"xbias bias_on bias_lp {vb} {vt} {' '.join(outputs)} {supply_node} {logic_node} 0 bias",
             "vbias_on bias_on 0 {vdd}",
             "vbias_lp bias_lp 0 0"]
    lines += [f"xw{node} {node} 0 cparasitic c=20f" for node in outputs]
    lines += [f"xmirror_{node} {node} {node} 0 0 npn13G2 Nx=1" for node in spare]
    return "\n".join(lines)

def oscillator_deck(title, cells, code, fine, rises, high, step, stop, saves="", switch=None, after=None):
    """Oscillator, coil, cell, pulse generator, both comparators and bias, with sharing on
    and the CML divider and buffer on the tank.

    With switch given, the fine code moves to after units at that time.
    """
    vcc = spice.param("vcc")
    deck = spice.Deck(title, cells=cells)
    codes = code_lines(code, fine) if switch is None else code_lines(code, fine, switch, after)
    deck.add(f"""
* supplies
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}

* logic outputs
{enable("en")}{enable("en_osc")}{enable("en_comp")}{enable("en_bias")}{enable("lp", on=False)}{codes}
* squared reference
{clock_lines(rises, spice.param("vdd"), high, stop)}
xcoil tank_p tank_n vcc coil
{VCO_INSTANCE}{CELL_INSTANCES}{cml_loads()}{deserialiser_load("res")}{deserialiser_load("pol")}{wire_loads()}
.ic v(tank_p)={vcc + START_OFFSET:.4f} v(tank_n)={vcc - START_OFFSET:.4f}
.options method=trap
{saves}
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
""")
    return deck


# At ff the operating point sometimes fails from a NaN in the bias cell's
# npn devices in the first Newton steps, depending on nothing but the order of
# the netlist. A deck whose operating point fails is run once more with klu.
OP_FAILED = "operating point could not be simulated"
KLU = ".options klu"


def operating_point_failed(folder, name):
    log = Path(folder) / f"{name}.log"
    return log.exists() and OP_FAILED in log.read_text(errors="replace")


def run(build, name, folder, solvers=("", KLU)):
    """Run the deck that build() returns with each solver in turn while its
    operating point fails."""
    for solver in solvers[:-1]:
        try:
            return spice.run(build().add(solver), name, folder=folder)
        except spice.SimulationError:
            if not operating_point_failed(folder, name):
                raise
    return spice.run(build().add(solvers[-1]), name, folder=folder)


# what an interactive ngspice prints when a run fails
SESSION_FAILURES = ("Error:", "error:", "simulation(s) aborted", "Timestep too small", "Unable to open input file",
                    OP_FAILED)
SESSION_MARK = "lacetank-session-ready"
# the first pause, just past the operating point, shows a failed one at once
FIRST_STOP = 1e-12


class Session:
    """One transient in an interactive ngspice, paused at chosen times so that
    the bench can read the record so far and change a source before it goes on."""

    def __init__(self, deck, name, folder, program=("ngspice", "-p")):
        self.folder = Path(folder)
        self.name = name
        self.folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(self.folder)
        text = deck.text() if isinstance(deck, spice.Deck) else deck
        (self.folder / f"{name}.sp").write_text(text)
        self.log_path = self.folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.started = False
        self.cpu_seconds = 0.0
        self._before = resource.getrusage(resource.RUSAGE_CHILDREN)
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(spice.kit().parent), OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(list(program), cwd=self.folder, env=env, text=True, bufsize=1,
                                        errors="replace", stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.command(f"source {name}.sp")

    def command(self, *lines):
        """Send lines and wait for ngspice to finish them; the text it printed."""
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines) + f"echo {SESSION_MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self._fail("ngspice left before its commands were sent")
        printed = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == SESSION_MARK:
                break
            printed.append(line)
        else:
            self._fail("ngspice ended before it finished its commands")
        self.log.flush()
        text = "".join(printed)
        if any(marker in text for marker in SESSION_FAILURES):
            self._fail("ngspice reported an error")
        return text

    def run_to(self, time):
        """Run or go on until the first time point past time."""
        # delete all would drop the deck's .save lines as well
        stops = [fields[0] for fields in (line.split() for line in self.command("status").splitlines())
                 if len(fields) > 2 and fields[0].isdigit() and fields[1] == "stop"]
        self.command(*(f"delete {number}" for number in stops), f"stop when time > {time:.6e}",
                     "resume" if self.started else "run")
        self.started = True
        raw = self.read()
        if raw["time"][-1] < time:
            self._fail(f"the transient stopped at {raw['time'][-1] * 1e9:.4f} ns, short of {time * 1e9:.4f} ns")
        return raw

    def read(self):
        """The saved vectors up to the present time point."""
        path = self.folder / f"{self.name}.raw"
        if path.exists():
            path.unlink()
        self.command(f"write {path.name}")
        return spice.Raw(spice.read_raw(path))

    def close(self):
        """End ngspice and count its CPU seconds."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            for line in self.process.stdout:
                self.log.write(line)
            self.process.wait()
        self.log.close()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds = (after.ru_utime + after.ru_stime) - (self._before.ru_utime + self._before.ru_stime)
        return self.cpu_seconds

    def _fail(self, reason):
        if not self.log.closed:
            self.log.flush()
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if not self.log.closed:
            self.log.close()
        tail = "\n".join(self.log_path.read_text(errors="replace").splitlines()[-25:])
        raise spice.SimulationError(f"{reason} on {self.folder / self.name}.sp\n{tail}")


def session(build, name, folder):
    """A Session on the deck that build() returns, with klu if its operating point fails."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        paused = Session(build(), name, folder)
        paused.run_to(FIRST_STOP)
        return paused
    except spice.SimulationError:
        if not operating_point_failed(folder, name):
            raise
    paused = Session(build().add(KLU), name, folder)
    # the failed start's CPU counts as well
    paused._before = before
    paused.run_to(FIRST_STOP)
    return paused


def window_edges(first, period, delay, clock_period, lag, beta, earliest, errors):
    """Clock edges for windows that meet the tank at the given errors.

    first and period place the free tank's crossings of the locked direction,
    delay is the window centre after its clock edge, clock_period the
    shortest time between edges, and lag and beta the expected correction of
    each event, which moves every later crossing.
    """
    errors = np.asarray(errors, dtype=float)
    if period <= 0 or clock_period <= 0 or errors.ndim != 1 or len(errors) == 0:
        raise ValueError("the plan needs a positive period, a clock period and one window or more")
    n = int(np.ceil((earliest + delay + errors[0] - first) / period))
    rises = [first + n * period - errors[0] - delay]
    cycles = int(np.ceil((clock_period + 20e-12) / period))
    for error, following in zip(errors[:-1], errors[1:]):
        pulled = error - (beta * period / (4 * np.pi) * np.sin(4 * np.pi * error / period) + lag)
        # a whole number of tank periods less the detune that brings the next error
        rises.append(rises[-1] + cycles * period - (following - pulled))
    return np.array(rises)



ENABLES = ("en_bias", "lp", "en_ref", "en_osc", "en_share", "en_div", "en_buf", "en_comp")
EDGE = 30e-12


def logical_lines(text):
    """Netlist lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def supplies(ramp=None):
    """vcc and vdd at the corner's levels, static or ramped from 0 V."""
    if ramp is None:
        return f"{supply('vcc')}\n{supply('vdd')}\n"
    return "".join(f"v{node} {node} 0 {pwl([(0.0, 0), (ramp, '{' + node + '}')])}\n"
                   for node in ("vcc", "vdd"))


def drive(name, value, vdd):
    """A logic output, static or a list of (time, level) steps with 30 ps edges."""
    if np.isscalar(value):
        source = f"{value * vdd:.3f}"
    else:
        source = pwl(steps(value[0][1] * vdd, [(time, after * vdd) for time, after in value[1:]],
                           EDGE))
    return logic_output(name, source) + "\n"


def coarse_drive(coarse, vdd):
    """Static coarse code lines."""
    return "".join(drive(f"c{k}", (coarse >> k) & 1, vdd) for k in range(7))


def lacetank_instance(enables=ENABLES):
    """The top level with the ADC sampler on its output and a gate on the divider."""
    coarse_ports = " ".join(f"c{k}" for k in range(7))
    fine_ports = " ".join(f"f{k}" for k in range(FINE_UNITS))
    return (f"xlt ref_in clk_p clk_n half res0 res1 pol0 pol1 div {coarse_ports}\n"
            f"+ {fine_ports} fd\n"
            f"+ {' '.join(enables)} vcc vdd 0 lacetank\n"
            "cload_p clk_p 0 150f\n"
            "cload_n clk_n 0 150f\n"
            "cdiv div 0 10f\n")


def tracking_lines(preset, vdd, reset_release, load_release, enable_at=None, run_length=4):
    """The logic's tracking loop alone in d_cosim, out of reset at reset_release,
    loading the preset on the clk_half edges until load_release, and
    tracking from enable_at (never when None)."""
    fine_ports = " ".join(f"f{k}" for k in range(FINE_UNITS))
    enable_level = 0 if enable_at is None else [(0.0, 0), (enable_at, 1)]
    return "".join([
        f".include {ROOT / 'benches' / 'cosim' / 'tracking.cir'}\n",
        drive("rst_n", [(0.0, 0), (reset_release, 1)], vdd),
        drive("load", [(0.0, 1), (load_release, 0)], vdd),
        drive("enable", enable_level, vdd),
        f"xlogic half rst_n res0 res1 pol0 pol1 enable load\n+ {fine_ports} fd vdd 0 "
        f"tracking preset={preset:.4f} run_length={run_length}\n",
    ])



# logic outputs through 2 kohm, as the loop, settle and power benches drive them

def driven_level(name, value, vdd):
    """A static logic level through 2 kohm."""
    return f"v{name}_src {name}_src 0 {value * vdd:.3f}\nr{name}_out {name}_src {name} 2k\n"


def driven_step(name, t_on, vdd, falling=False):
    """A logic output through 2 kohm that switches once, with a 30 ps edge."""
    low, high = (vdd, 0) if falling else (0, vdd)
    return (f"v{name}_src {name}_src 0 pwl(0 {low} {t_on:.4e} {low} {t_on + 30e-12:.4e} {high})\n"
            f"r{name}_out {name}_src {name} 2k\n")


def code_drives(coarse, fine_segments, vdd):
    """Coarse code fixed, fine code as (start time, units) segments, each bit through 2 kohm."""
    lines = [driven_level(f"c{k}", (coarse >> k) & 1, vdd) for k in range(7)]
    for k in range(FINE_UNITS + 1):
        name = f"f{k}" if k < FINE_UNITS else "fd"
        states = [1 if k < units else 0 for _, units in fine_segments]
        if all(state == states[0] for state in states):
            lines.append(driven_level(name, states[0], vdd))
            continue
        points = [f"0 {states[0] * vdd:.3f}"]
        for (t, _), before, after in zip(fine_segments[1:], states, states[1:]):
            points.append(f"{t:.4e} {before * vdd:.3f} {t + 30e-12:.4e} {after * vdd:.3f}")
        lines.append(f"v{name}_src {name}_src 0 pwl({' '.join(points)})\n"
                     f"r{name}_out {name}_src {name} 2k\n")
    return "".join(lines)


def sine_reference(frequency, power_dbm, delay):
    """Reference sine from 50 ohm into ref_in, held at its crest until the delay."""
    peak = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))
    return (f"vref ref_src 0 sin(0 {peak:.4f} {frequency:.6e} {delay:.5e} 0 90)\n"
            "rref ref_src ref_in 50\n")


# tank stand-in for the blocks on the tank, stepped in frequency with a continuous phase

def sweep_cycles(segments, times):
    """Input cycles elapsed at times, for (start, frequency, amplitude) segments from 0 s on."""
    starts = np.array([start for start, _, _ in segments], dtype=float)
    frequencies = np.array([frequency for _, frequency, _ in segments], dtype=float)
    if len(starts) == 0 or starts[0] != 0 or np.any(np.diff(starts) <= 0) or np.any(frequencies <= 0):
        raise ValueError("the sweep needs segments from 0 s on, in order, at positive frequencies")
    at_starts = np.concatenate([[0.0], np.cumsum(np.diff(starts) * frequencies[:-1])])
    times = np.asarray(times, dtype=float)
    index = np.clip(np.searchsorted(starts, times, side="right") - 1, 0, None)
    return at_starts[index] + (times - starts[index]) * frequencies[index]


def tank_sweep(segments, stop, ports=("inp", "inn"), sense=True):
    """A differential sine at vcc through 100 ohm of rppd a side, as the tank, its
    frequency and amplitude stepped at each segment's start.

    The phase is continuous at every step, and the amplitude moves to its new
    value over one cycle of the new frequency.
    """
    ends = [start for start, _, _ in segments[1:]] + [stop]
    if ends[-1] <= segments[-1][0]:
        raise ValueError("the sweep stops before its last segment")
    beyond = stop + 1e-9
    phase = [(start, float(sweep_cycles(segments, start))) for start, _, _ in segments]
    phase.append((beyond, float(sweep_cycles(segments, beyond))))
    amplitude = [(0.0, segments[0][2])]
    for (start, frequency, value), (_, _, before) in zip(segments[1:], segments):
        amplitude += [(start, before), (start + 1 / frequency, value)]
    amplitude.append((beyond, segments[-1][2]))

    def table(points):
        return ", ".join(f"{time:.9e}, {value:.9g}" for time, value in points)

    wave = f"pwl(time, {table(amplitude)})*sin(6.283185307*pwl(time, {table(phase)}))"
    lines = []
    for side, sign, port in (("p", "+", ports[0]), ("n", "-", ports[1])):
        feed = f"feed_{side}" if sense else port
        lines += [f"bsrc_{side} src_{side} 0 v={{vcc}}{sign}{wave}",
                  f"xrsrc_{side} src_{side} {feed} 0 rppd w=1u l=0.13u"]
        if sense:
            lines.append(f"vsense_{side} {feed} {port} 0")
    return "\n".join(lines) + "\n"
