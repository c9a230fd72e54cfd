import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lacetank import measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["strongarm", "polarity"]
TREF = 1 / 156.25e6
EDGE = 30e-12
VB = 0.35
START = 1e-9

# residue decision run
# The preset switches erase the input after every decision, as in the cell,
# and a charge step through a small capacitor writes the next one. The sign
# alternates, so a comparator that remembers its last decision is caught.
RESIDUE_CYCLES = 4
RESIDUE_INPUT = 1e-3
INJECT_SIDE = 5e-6          # cap_cmim, about 38 fF against the 2.4 pF preset capacitor
INJECT_STEP = 0.041         # V on each injection capacitor, 1.07 to 1.2 mV across the inputs
PRESET_OPEN = 0.2e-9        # after the reference edge, past the window
INJECT_AT = 0.5e-9
PRESET_CLOSE = 0.8e-9       # after rclk, the latest decision at ss plus 300 ps
RESIDUE_STEP = 1e-12

# polarity
# Tap amplitude (V peak a side), half the differential peak of the taps in the
# cell bench's tank runs with sharing off, the smaller of coarse codes 0 and 64.
TAP_AMPLITUDE = {"tt": 0.34, "ss": 0.26, "ff": 0.36}
TAP_FREQUENCY = 5e9
TAP_SOURCE = 20             # ohm, the tank seen through the 2 pF coupling capacitor
LATE_READ = 5e-12           # a 30 ps late tank read 35 ps after the window centre
BISECTION = (50e-12, 250e-12, 10)
POLARITY_EDGE = 0.5e-9
POLARITY_HIGH = 1.0e-9
POLARITY_STEP = 1e-12
SWING = (-0.5, -0.3, -0.1, 0.1, 0.3, 0.5)

# mismatch runs, one instance per sample, each set by successive approximation
SAMPLES = 20
SEED = 1
SAR_CYCLES = 8
RESIDUE_RANGE = 16e-3
POLARITY_RANGE = 64e-3
RESIDUE_SAR_PERIOD = 2.4e-9
POLARITY_SAR_PERIOD = 2.4e-9
SAR_STEP = 5e-12

RESIDUE_DUT = "xresidue inp inn rclk en outp outn vdd 0 strongarm\n"
POLARITY_DUT = "xpolarity tap_p tap_n pclk en pol polb vdd 0 polarity\n"


def netlist_text():
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def deserialiser_load(node, supply):
    """The deserialiser's input, its rppd and first inverter, and the wire."""
    return (f"x{node}_lr {node} {node}_g 0 rppd w=0.5u l=24u\n"
            f"x{node}_ln {node}_l {node}_g 0 0 sg13_lv_nmos w=1u l=0.13u\n"
            f"x{node}_lp {node}_l {node}_g {supply} {supply} sg13_lv_pmos w=2u l=0.13u\n"
            f"x{node}_w {node} 0 cparasitic c=10f\n")


def residue_clock_driver(name, source, supply):
    """The pulse generator's rclk path from the squared reference, with the wire.

    Its first inverter also drives the window request, whose gates are the
    third pair here. The path inverts, so the source carries clk.
    """
    return (f"x{name}_an {name}_a {source} 0 0 sg13_lv_nmos w=1u l=0.13u\n"
            f"x{name}_ap {name}_a {source} {supply} {supply} sg13_lv_pmos w=2u l=0.13u\n"
            f"x{name}_qn {name}_q {name}_a 0 0 sg13_lv_nmos w=2u l=0.13u\n"
            f"x{name}_qp {name}_q {name}_a {supply} {supply} sg13_lv_pmos w=4u l=0.13u\n"
            f"x{name}_bn {name}_b {name}_a 0 0 sg13_lv_nmos w=1u l=0.13u\n"
            f"x{name}_bp {name}_b {name}_a {supply} {supply} sg13_lv_pmos w=2u l=0.13u\n"
            f"x{name}_cn {name} {name}_b 0 0 sg13_lv_nmos w=4u l=0.13u\n"
            f"x{name}_cp {name} {name}_b {supply} {supply} sg13_lv_pmos w=8u l=0.13u ng=2\n"
            f"x{name}_w {name} 0 cparasitic c=8f\n")


def polarity_clock_driver(name, source, supply):
    """The pulse generator's pclk path from the window, its rppd delay and two inverters, with the wire."""
    return (f"x{name}_r {source} {name}_r 0 rppd w=0.5u l=22u\n"
            f"x{name}_an {name}_b {name}_r 0 0 sg13_lv_nmos w=1u l=0.13u\n"
            f"x{name}_ap {name}_b {name}_r {supply} {supply} sg13_lv_pmos w=2u l=0.13u\n"
            f"x{name}_bn {name} {name}_b 0 0 sg13_lv_nmos w=1u l=0.13u\n"
            f"x{name}_bp {name} {name}_b {supply} {supply} sg13_lv_pmos w=8u l=0.13u ng=2\n"
            f"x{name}_w {name} 0 cparasitic c=8f\n")


def mismatch_header():
    """The corner's header with the sg13_lv and resistor models that carry mismatch."""
    path = os.environ.get("SIGNOFF_HEADER")
    text = Path(path).read_text() if path else spice.header_text()
    changed = 0
    lines = []
    for line in text.splitlines():
        match = re.match(r"(\s*\.lib\s+\S*(?:cornerMOSlv|cornerRES)\.lib\s+)(\w+)\s*$", line, re.I)
        if match and not match.group(2).lower().endswith("_mismatch"):
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            changed += 1
        lines.append(line)
    if changed != 2:
        raise spice.SimulationError("the corner header does not load cornerMOSlv.lib and cornerRES.lib "
                                    "once each, so the mismatch models can't be chosen")
    if not re.search(r"\bseed\s*=", text, re.I):
        lines.append(f".option seed={SEED}")
    return "\n".join(lines) + "\n"


def cells_include():
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return f".include {path}\n"
    return "".join(f".include {ROOT / 'spice' / (cell + '.sp')}\n" for cell in CELLS)


# residue comparator

def residue_sources(vdd, cycles):
    """Squared reference, preset request and the injection level."""
    clock, preset, inject = [(0, vdd)], [(0, vdd)], [(0, 0)]
    for k in range(cycles):
        edge = START + k * TREF
        rclk = edge + TREF / 2
        sign = (-1) ** k
        preset += [(edge + PRESET_OPEN, vdd), (edge + PRESET_OPEN + EDGE, 0),
                   (rclk + PRESET_CLOSE, 0), (rclk + PRESET_CLOSE + EDGE, vdd)]
        clock += [(rclk, vdd), (rclk + EDGE, 0), (rclk + TREF / 2, 0), (rclk + TREF / 2 + EDGE, vdd)]
        # the injection returns to zero while the preset switches are on
        back = rclk + PRESET_CLOSE + 0.5e-9
        inject += [(edge + INJECT_AT, 0), (edge + INJECT_AT + EDGE, sign),
                   (back, sign), (back + EDGE, 0)]
    return pwl(clock), pwl(preset), pwl(inject)


def residue_deck(vdd, saves):
    clock, preset, inject = residue_sources(vdd, RESIDUE_CYCLES)
    deck = spice.Deck("lace-tank residue comparator decision", cells=CELLS)
    deck.add(f"""
vvdd vdd 0 {{vdd}}
vvdrive vdrive 0 {{vdd}}
ven en_drive 0 {{vdd}}
ren en_drive en 1k

* rclk and the preset switch drive
vclk clk_source 0 {clock}
rsource clk_source clk_src 150
{residue_clock_driver("rclk", "clk_src", "vdrive")}
vpre pre 0 {preset}
xpre1n pre_b pre 0 0 sg13_lv_nmos w=2u l=0.13u
xpre1p pre_b pre vdrive vdrive sg13_lv_pmos w=4u l=0.13u
xpre2n preset pre_b 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xpre2p preset pre_b vdrive vdrive sg13_lv_pmos w=16u l=0.13u ng=4

* preset capacitors and switches of the charge-sharing cell, onto vb
vvb vb_src 0 {VB}
rvb vb_src vb 100
xcvb vb 0 cap_cmim w=57.7u l=57.7u
xcp inp 0 cap_cmim w=40u l=40u
xcn inn 0 cap_cmim w=40u l=40u
xsp inp preset vb 0 sg13_lv_nmos w=20u l=0.13u ng=5
xsn inn preset vb 0 sg13_lv_nmos w=20u l=0.13u ng=5
xwp inp 0 cparasitic c=5f
xwn inn 0 cparasitic c=5f

* input written by a charge step, as the sharing window does
vinj inject 0 {inject}
binjp injp 0 v={{{INJECT_STEP}*v(inject)}}
binjn injn 0 v={{{-INJECT_STEP}*v(inject)}}
rinjp injp injp_r 100
rinjn injn injn_r 100
xcip injp_r inp cap_cmim w={INJECT_SIDE:.3e} l={INJECT_SIDE:.3e}
xcin injn_r inn cap_cmim w={INJECT_SIDE:.3e} l={INJECT_SIDE:.3e}

{RESIDUE_DUT}
{deserialiser_load("outp", "vdrive")}
{deserialiser_load("outn", "vdrive")}
.options method=trap
.save v(rclk) v(inp) v(inn) v(outp) v(outn) v(preset) i(vvdd)
{saves}
.tran {RESIDUE_STEP:.0e} {START + RESIDUE_CYCLES * TREF:.6e} 0 {RESIDUE_STEP:.0e}
""")
    return deck


def analyse_residue(t, rclk, inp, inn, outp, outn, preset, vdd, cycles):
    """Decision delay, decisions and preset margin of every rclk edge."""
    edges = measure.crossings(t, rclk, vdd / 2, "rising")
    if len(edges) != cycles:
        raise measure.MeasureError(f"{len(edges)} rclk edges, {cycles} expected")
    closes = measure.crossings(t, preset, vdd / 2, "rising")
    inputs, delays, margins, decided = [], [], [], []
    for k, edge in enumerate(edges):
        inputs.append(np.interp(edge - 20e-12, t, inp) - np.interp(edge - 20e-12, t, inn))
        close = closes[closes > edge]
        if not len(close) or close[0] > edge + TREF / 2:
            raise measure.MeasureError(f"the preset does not close after rclk edge {k}")
        end = edge + 0.45 * TREF
        high = np.interp(end, t, outp) > vdd / 2
        if high == (np.interp(end, t, outn) > vdd / 2):
            raise measure.MeasureError(f"outp and outn agree after rclk edge {k}")
        decided.append(high)

        # both outputs must have switched, the later one counts
        if k > 0:
            if decided[-1] == decided[-2]:
                raise measure.MeasureError(f"the decision after rclk edge {k} repeats the last one "
                                           f"on an input of the other sign")
            times = []
            for out, rising in ((outp, high), (outn, not high)):
                found = measure.crossings(t, out, vdd / 2, "rising" if rising else "falling")
                found = found[(found > edge) & (found < end)]
                if not len(found):
                    raise measure.MeasureError(f"an output did not switch after rclk edge {k}")
                times.append(found[0])
            delays.append(max(times) - edge)
            margins.append(close[0] - max(times))
            # the decision must hold once the preset has erased the input
            after = (t > close[0]) & (t < end)
            if np.any((outp[after] > vdd / 2) != high):
                raise measure.MeasureError(f"the decision after rclk edge {k} changed when the preset closed")
    wrong = sum(int(d != (x > 0)) for d, x in zip(decided, inputs))
    return dict(inputs=np.array(inputs), delay=max(delays), margin=min(margins), wrong=wrong, edges=edges)


# polarity comparator

def polarity_instant_deck(vdd, amplitude, saves):
    """Bisection on the tap crossing time for the decision flip, then two reads 5 ps either side."""
    low, high, steps = BISECTION
    stop = POLARITY_EDGE + POLARITY_HIGH + 0.4e-9
    check = POLARITY_EDGE + POLARITY_HIGH - 0.05e-9
    clock = pwl([(0, 0), (POLARITY_EDGE, 0), (POLARITY_EDGE + EDGE, vdd),
                 (POLARITY_EDGE + POLARITY_HIGH, vdd), (POLARITY_EDGE + POLARITY_HIGH + EDGE, 0)])
    phase = f"{{-360*{TAP_FREQUENCY}*({POLARITY_EDGE}+cross)}}"
    text = f"""lace-tank polarity comparator sampling instant
{spice.header_text()}{cells_include()}
.param cross=0 start=0
vvdd vdd 0 {vdd}
vvdrive vdrive 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k

* taps, a 5 GHz sine whose rising zero crossing is placed by cross
vtp tank_p 0 sin({VB} {amplitude} {TAP_FREQUENCY} 0 0 {phase})
vtn tank_n 0 sin({VB} {-amplitude} {TAP_FREQUENCY} 0 0 {phase})
rtp tank_p tap_p {TAP_SOURCE}
rtn tank_n tap_n {TAP_SOURCE}
xwtp tap_p 0 cparasitic c=5f
xwtn tap_n 0 cparasitic c=5f

vpclk pclk_src 0 {clock}
{polarity_clock_driver("pclk", "pclk_src", "vdrive")}
{POLARITY_DUT}
{deserialiser_load("pol", "vdrive")}
{deserialiser_load("polb", "vdrive")}
.ic v(pol)={{start}} v(polb)={{{vdd}-start}}
.options method=trap
.save v(pclk) v(tap_p) v(tap_n) v(pol) v(polb) i(vvdd)
{saves}
* the last read runs this analysis, so that ngspice's own raw file holds it
.tran {POLARITY_STEP:.0e} {stop:.4e} 0 {POLARITY_STEP:.0e}
.control
let low = {low}
let high = {high}
let step = 0
while step < {steps}
  let middle = (low + high) / 2
  alterparam cross = $&middle
  alterparam start = 0
  reset
  tran {POLARITY_STEP:.0e} {check + 0.01e-9:.4e} 0 {POLARITY_STEP:.0e}
  meas tran positive find v(pol) at={check:.4e}
  meas tran negative find v(polb) at={check:.4e}
  echo "bisection $&middle $&positive $&negative"
  if positive > negative
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
echo "flip $&low $&high"
let early = low - {LATE_READ}
alterparam cross = $&early
alterparam start = 0
reset
tran {POLARITY_STEP:.0e} {stop:.4e} 0 {POLARITY_STEP:.0e}
write polarity_early.raw
let late = high + {LATE_READ}
alterparam cross = $&late
alterparam start = {vdd}
reset
run
write polarity_late.raw
.endc
.end
"""
    return text


def parse_bisection(log):
    """Tap crossing times tried and their decisions, and the final bracket."""
    tried = [(float(a), float(b) > float(c)) for a, b, c in
             re.findall(r"^bisection\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.M)]
    flip = re.findall(r"^flip\s+(\S+)\s+(\S+)\s*$", log, re.M)
    if not tried or len(flip) != 1:
        raise measure.MeasureError("the polarity bisection did not finish")
    low, high = (float(x) for x in flip[0])
    decided_high = [x for x, positive in tried if positive]
    decided_low = [x for x, positive in tried if not positive]
    if not decided_high or not decided_low:
        raise measure.MeasureError("the polarity decision did not flip inside the bisection range")
    if max(decided_high) >= min(decided_low):
        raise measure.MeasureError("the polarity decision is not monotonic in the crossing time")
    return low, high


def sampling_instant(t, pclk, tap, vdd):
    """First rising tap zero crossing after pclk's 50% rising edge, taken from that edge.

    The crossing may come before the edge by up to a quarter of a tap period.
    """
    edges = measure.crossings(t, pclk, vdd / 2, "rising")
    if len(edges) != 1:
        raise measure.MeasureError(f"{len(edges)} pclk edges, one expected")
    rising = measure.crossings(t, tap, 0.0, "rising")
    quarter = 0.25 / TAP_FREQUENCY
    rising = rising[rising > edges[0] - quarter]
    if not len(rising):
        raise measure.MeasureError("no rising tap crossing near the pclk edge")
    return rising[0] - edges[0], edges[0]


def decision_delay(t, pclk_edge, out, other, vdd):
    """Time from pclk to the later output of the pair crossing vdd/2."""
    times = []
    for signal, direction in ((out, "rising"), (other, "falling")):
        found = measure.crossings(t, signal, vdd / 2, direction)
        found = found[found > pclk_edge]
        if not len(found):
            raise measure.MeasureError(f"the polarity output did not switch ({direction})")
        times.append(found[0])
    return max(times) - pclk_edge


def admittance_deck(vdd, analysis):
    """Each tap level and clock state as its own instance, the swept side with an AC source."""
    deck = spice.Deck(f"lace-tank polarity comparator input {analysis}", cells=CELLS)
    cases = []
    lines = [f"vvdd vdd 0 {{vdd}}", f"ven en_drive 0 {{vdd}}", "ren en_drive en 1k"]
    k = 0
    for side in ("p", "n"):
        for swing in SWING:
            for state in ("low", "high_p", "high_n"):
                k += 1
                acp = " ac 1" if side == "p" else ""
                acn = " ac 1" if side == "n" else ""
                clock = 0 if state == "low" else vdd
                lines.append(f"vtp{k} tp{k} 0 dc {VB + swing:.4f}{acp}")
                lines.append(f"vtn{k} tn{k} 0 dc {VB - swing:.4f}{acn}")
                lines.append(f"vck{k} ck{k} 0 {clock}")
                lines.append(f"x{k} tp{k} tn{k} ck{k} en op{k} on{k} vdd 0 polarity")
                if state != "low":
                    up, down = (vdd, 0) if state == "high_p" else (0, vdd)
                    lines.append(f".nodeset v(op{k})={up} v(on{k})={down} v(x{k}.latp)={up} "
                                 f"v(x{k}.latn)={down} v(x{k}.set)={up} v(x{k}.rst)={down} "
                                 f"v(x{k}.setb)={down} v(x{k}.rstb)={up} v(x{k}.fn)={vdd} "
                                 f"v(x{k}.fp)={vdd} v(x{k}.sp)=0 v(x{k}.sn)=0")
                cases.append((k, side, swing, state))
    deck.add("\n".join(lines))
    deck.add(".options method=trap")
    if analysis == "op":
        deck.add(".op")
    else:
        deck.add(f".ac lin 1 {TAP_FREQUENCY:.3e} {TAP_FREQUENCY:.3e}")
    return deck, cases


def admittance_changes(cases, states, admittances, vdd):
    """Largest change of capacitance and conductance between clock phases, per side.

    states holds fn and fp of each case from its operating point.
    """
    table = {}
    for k, side, swing, state in cases:
        # The taps see the input stage, so its phase is checked and not the
        # latch, which the operating point may leave on its metastable point.
        evaluated = state != "low"
        if (states[k][0] > vdd / 2) != evaluated or (states[k][1] > vdd / 2) != evaluated:
            raise measure.MeasureError(f"the polarity input stage is not in its {state} phase "
                                       f"at {swing:+.2f} V")
        table[(side, swing, state)] = admittances[k]
    worst_c = worst_g = 0.0
    for side, swing, state in table:
        if state == "low":
            continue
        low = table[(side, swing, "low")]
        y = table[(side, swing, state)]
        change = y - low
        worst_c = max(worst_c, abs(change.imag) / (2 * np.pi * TAP_FREQUENCY))
        worst_g = max(worst_g, abs(change.real))
    capacitance = [table[key].imag / (2 * np.pi * TAP_FREQUENCY) for key in table]
    return worst_c, worst_g, min(capacitance), max(capacitance)


# disabled state

def disabled_deck(vdd):
    """Both comparators disabled, each with its own supply, its clock held low and high."""
    deck = spice.Deck("lace-tank comparators disabled", cells=CELLS)
    lines = ["ven en_drive 0 0", "ren en_drive en 1k"]
    cases = []
    for kind in ("strongarm", "polarity"):
        for clock in (0, 1):
            name = f"{kind}_{'high' if clock else 'low'}"
            lines += [f"vvdd_{name} vdd_{name} 0 {vdd}",
                      f"vck_{name} ck_{name} 0 {clock * vdd}",
                      f"vip_{name} ip_{name} 0 {VB + 0.01}",
                      f"vin_{name} in_{name} 0 {VB - 0.01}",
                      f"x_{name} ip_{name} in_{name} ck_{name} en op_{name} on_{name} vdd_{name} 0 {kind}",
                      f"xwp_{name} op_{name} 0 cparasitic c=10f",
                      f"xwn_{name} on_{name} 0 cparasitic c=10f"]
            cases.append(name)
    deck.add("\n".join(lines))
    deck.add(".op")
    return deck, cases


def disabled_power(cases, outputs, currents, vdd):
    """Largest supply power of a disabled comparator over the cases.

    outputs holds outp and outn of each case, which must rest low and high,
    and currents the supply source's current, negative while it delivers.
    """
    if not cases:
        raise measure.MeasureError("no disabled cases")
    worst = 0.0
    for name in cases:
        if name not in outputs or name not in currents:
            raise measure.MeasureError(f"the disabled case {name} has no operating point")
        high, low = outputs[name]
        values = [high, low, currents[name]]
        if not all(np.isfinite(value) for value in values):
            raise measure.MeasureError(f"the disabled case {name} holds NaN or infinite values")
        if high > 0.1 * vdd or low < 0.9 * vdd:
            raise measure.MeasureError(f"disabled, {name} rests with outp at {high:.3f} V and outn at {low:.3f} V")
        worst = max(worst, -currents[name] * vdd)
    return worst


# mismatch runs

def sar_gain(period, cycles, strobe_at, strobe_width, full_range):
    """Integration rate of the successive approximation, cycle by cycle.

    The input starts at zero, and after each decision it steps against that
    decision by half the range, then a quarter and so on.
    """
    gain = [(0, 0)]
    for j in range(cycles):
        begin = START + j * period + strobe_at
        size = full_range / 2 ** (j + 1) / strobe_width
        gain += [(begin, 0), (begin + 1e-12, size), (begin + strobe_width, size),
                 (begin + strobe_width + 1e-12, 0)]
    return gain


def sar_start(full_range):
    """A quarter of the last step, so that no tried input is exactly zero.

    A comparator without mismatch would sit on its metastable point there.
    """
    return full_range / 2 ** (SAR_CYCLES + 2)


def sar_deck(title, vdd, sources, clock_node, span, samples, period, clock_at, strobe_at):
    """Mismatch deck in which every sample's input follows its own
    successive approximation, split about vb onto nodes sp and sn."""
    gain = sar_gain(period, SAR_CYCLES, strobe_at, 0.1e-9, span)
    lines = [f"""{title}, {SAMPLES} mismatch samples
{mismatch_header()}{cells_include()}
vvdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
{sources}vgain gain 0 {pwl(gain)}
"""]
    for k in range(SAMPLES):
        lines.append(f"""rck{k} clk_src {clock_node}{k} 200
xwc{k} {clock_node}{k} 0 cparasitic c=15f
bsar{k} 0 level{k} i={{v(gain)*(v(outp{k})>v(outn{k}) ? -1 : 1)}}
csar{k} level{k} 0 1
rsar{k} level{k} 0 1e12
bsp{k} sp{k} 0 v={{{VB}+0.5*(v(level{k})+{sar_start(span)})}}
bsn{k} sn{k} 0 v={{{VB}-0.5*(v(level{k})+{sar_start(span)})}}
{samples(k)}xwp{k} outp{k} 0 cparasitic c=15f
xwn{k} outn{k} 0 cparasitic c=15f
""")
    saves = " ".join(f"v(inp{k}) v(inn{k}) v(outp{k}) v(outn{k})" for k in range(SAMPLES))
    lines.append(f""".options method=trap
.save v({clock_node}0) {saves}
.tran {SAR_STEP:.0e} {START + SAR_CYCLES * period:.6e} 0 {SAR_STEP:.0e}
.end
""")
    return "".join(lines), [START + j * period + clock_at for j in range(SAR_CYCLES)], strobe_at - clock_at


def residue_mismatch_deck(vdd):
    period = RESIDUE_SAR_PERIOD
    open_at, clock_at, strobe_at = 1.2e-9, 1.3e-9, 2.15e-9
    clock, preset = [(0, 0)], [(0, vdd)]
    for j in range(SAR_CYCLES):
        begin = START + j * period
        preset += [(begin + open_at, vdd), (begin + open_at + EDGE, 0),
                   (begin + period - 0.1e-9, 0), (begin + period - 0.1e-9 + EDGE, vdd)]
        clock += [(begin + clock_at, 0), (begin + clock_at + EDGE, vdd),
                  (begin + period - 0.05e-9, vdd), (begin + period - 0.05e-9 + EDGE, 0)]

    def sample(k):
        return f"""xcp{k} inp{k} 0 cap_cmim w=40u l=40u
xcn{k} inn{k} 0 cap_cmim w=40u l=40u
xsp{k} inp{k} preset sp{k} 0 sg13_lv_nmos w=20u l=0.13u ng=5
xsn{k} inn{k} preset sn{k} 0 sg13_lv_nmos w=20u l=0.13u ng=5
xdut{k} inp{k} inn{k} rclk{k} en outp{k} outn{k} vdd 0 strongarm
"""
    sources = f"vclk clk_src 0 {pwl(clock)}\nvpre preset 0 {pwl(preset)}\n"
    return sar_deck("lace-tank residue comparator offset", vdd, sources, "rclk", RESIDUE_RANGE,
                    sample, period, clock_at, strobe_at)


def polarity_mismatch_deck(vdd):
    period = POLARITY_SAR_PERIOD
    clock_at, strobe_at = 0.4e-9, 1.4e-9
    clock = [(0, 0)]
    for j in range(SAR_CYCLES):
        begin = START + j * period
        clock += [(begin + clock_at, 0), (begin + clock_at + EDGE, vdd),
                  (begin + period - 0.9e-9, vdd), (begin + period - 0.9e-9 + EDGE, 0)]

    def sample(k):
        return f"""rtp{k} sp{k} inp{k} {TAP_SOURCE}
rtn{k} sn{k} inn{k} {TAP_SOURCE}
xdut{k} inp{k} inn{k} pclk{k} en outp{k} outn{k} vdd 0 polarity
"""
    return sar_deck("lace-tank polarity comparator offset", vdd, f"vclk clk_src 0 {pwl(clock)}\n",
                    "pclk", POLARITY_RANGE, sample, period, clock_at, strobe_at)


def flip_point(inputs, outputs, vdd):
    """Input midway between the largest input decided low and the smallest decided high.

    outputs is the differential output at the strobe. A read that has not
    reached half of vdd either way is still regenerating, so its input lies on
    the offset, and it stands for the offset when the decided reads all fall
    on one side of it.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.ndim != 1 or len(inputs) < 2:
        raise measure.MeasureError("inputs and outputs must be two equal lists of two or more")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise measure.MeasureError("the inputs or outputs hold NaN or infinite values")
    decided = np.abs(outputs) >= vdd / 2
    open_reads = inputs[~decided]
    inputs, decisions = inputs[decided], outputs[decided] > 0
    if not decisions.any() or decisions.all():
        if len(open_reads) == 1 and len(inputs):
            side = inputs.min() > open_reads[0] if decisions.all() else inputs.max() < open_reads[0]
            if side:
                return float(open_reads[0])
        raise measure.MeasureError("the decisions never change, so the offset lies outside the search")
    below, above = inputs[~decisions].max(), inputs[decisions].min()
    if below >= above:
        raise measure.MeasureError(f"an input of {below * 1e3:.4f} mV decided low while "
                                   f"{above * 1e3:.4f} mV decided high")
    return 0.5 * (below + above)


def offset_spread(offsets):
    """Absolute mean plus three sample standard deviations."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or len(offsets) < 3 or not np.all(np.isfinite(offsets)):
        raise measure.MeasureError("at least three finite offsets are needed")
    return abs(offsets.mean()) + 3 * offsets.std(ddof=1)


def analyse_mismatch(raw, reads, wait, vdd):
    t = np.asarray(raw["time"])
    offsets = []
    for k in range(SAMPLES):
        difference = np.asarray(raw[f"v(inp{k})"]) - np.asarray(raw[f"v(inn{k})"])
        out = np.asarray(raw[f"v(outp{k})"]) - np.asarray(raw[f"v(outn{k})"])
        inputs = np.interp(np.array(reads) - 20e-12, t, difference)
        settled = np.interp(np.array(reads) + wait, t, out)
        try:
            offsets.append(flip_point(inputs, settled, vdd))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"sample {k}: {error}") from None
    return np.array(offsets)


def main():
    started = time.process_time()
    vdd = spice.param("vdd")
    corner = spice.corner()
    folder = spice.run_dir("comparator")
    netlist = netlist_text()
    cpu = 0.0

    # residue decision on the preset capacitors
    residue_devices = measure.lv_devices(netlist + RESIDUE_DUT, ["xresidue"])
    raw = spice.run(residue_deck(vdd, measure.save_lines(residue_devices)), "residue", folder=folder)
    cpu += raw.cpu_seconds
    t = np.asarray(raw["time"])
    residue = analyse_residue(t, raw["v(rclk)"], raw["v(inp)"], raw["v(inn)"], raw["v(outp)"],
                              raw["v(outn)"], raw["v(preset)"], vdd, RESIDUE_CYCLES)
    if residue["wrong"]:
        raise measure.MeasureError(f"{residue['wrong']} wrong residue decisions")
    if np.min(np.abs(residue["inputs"])) < RESIDUE_INPUT:
        raise measure.MeasureError(f"the injected residue input is only "
                                   f"{np.min(np.abs(residue['inputs'])) * 1e3:.3f} mV")
    worst = [measure.lv_max(raw, residue_devices)]
    span = (t >= residue["edges"][1] - TREF / 2) & (t <= residue["edges"][-1] + TREF / 2)
    residue_power = -np.trapezoid(np.asarray(raw["i(vvdd)"])[span], t[span]) / (t[span][-1] - t[span][0]) * vdd

    # polarity sampling instant and decision time
    amplitude = TAP_AMPLITUDE[corner]
    polarity_devices = measure.lv_devices(netlist + POLARITY_DUT, ["xpolarity"])
    raw = spice.run(polarity_instant_deck(vdd, amplitude, measure.save_lines(polarity_devices)),
                    "polarity", folder=folder)
    cpu += raw.cpu_seconds
    parse_bisection(raw.log)
    reads = {}
    for name, rising in (("early", True), ("late", False)):
        record = spice.Raw(spice.read_raw(folder / f"polarity_{name}.raw"))
        tr = np.asarray(record["time"])
        tap = np.asarray(record["v(tap_p)"]) - np.asarray(record["v(tap_n)"])
        instant, edge = sampling_instant(tr, record["v(pclk)"], tap, vdd)
        out, other = (record["v(pol)"], record["v(polb)"]) if rising else (record["v(polb)"], record["v(pol)"])
        delay = decision_delay(tr, edge, np.asarray(out), np.asarray(other), vdd)
        reads[name] = (instant, delay)
        worst.append(measure.lv_max(record, polarity_devices))
    # the flip lies between the two reads, each LATE_READ from it
    instant = 0.5 * (reads["early"][0] + reads["late"][0])
    polarity_delay = max(reads["early"][1], reads["late"][1])

    # polarity input admittance in both clock phases
    deck, cases = admittance_deck(vdd, "op")
    raw = spice.run(deck, "admittance_op", folder=folder)
    cpu += raw.cpu_seconds
    states = {k: (float(raw[f"v(x{k}.fn)"][0]), float(raw[f"v(x{k}.fp)"][0])) for k, *_ in cases}
    deck, cases = admittance_deck(vdd, "ac")
    raw = spice.run(deck, "admittance_ac", folder=folder)
    cpu += raw.cpu_seconds
    admittances = {}
    for k, side, *_ in cases:
        admittances[k] = -complex(np.asarray(raw[f"i(vt{side}{k})"])[0])
    cap_change, conductance_change, cap_low, cap_high = admittance_changes(cases, states, admittances, vdd)

    # both comparators disabled
    deck, cases = disabled_deck(vdd)
    raw = spice.run(deck, "disabled", folder=folder)
    cpu += raw.cpu_seconds
    outputs = {name: (float(raw[f"v(op_{name})"][0]), float(raw[f"v(on_{name})"][0])) for name in cases}
    currents = {name: float(raw[f"i(vvdd_{name})"][0]) for name in cases}
    disabled = disabled_power(cases, outputs, currents, vdd)

    # offsets from the mismatch samples
    text, reads_at, wait = residue_mismatch_deck(vdd)
    raw = spice.run(text, "residue_mismatch", folder=folder)
    cpu += raw.cpu_seconds
    residue_offsets = analyse_mismatch(raw, reads_at, wait, vdd)
    text, reads_at, wait = polarity_mismatch_deck(vdd)
    raw = spice.run(text, "polarity_mismatch", folder=folder)
    cpu += raw.cpu_seconds
    polarity_offsets = analyse_mismatch(raw, reads_at, wait, vdd)
    residue_offset = offset_spread(residue_offsets)
    polarity_offset = offset_spread(polarity_offsets)
    late_signal = 2 * amplitude * np.sin(2 * np.pi * TAP_FREQUENCY * LATE_READ)

    device = max(worst, key=lambda entry: entry[0])
    print(f"# residue input {np.min(np.abs(residue['inputs'])) * 1e3:.3f} mV, tap amplitude "
          f"{amplitude:.2f} V, polarity input {cap_low * 1e15:.1f} to {cap_high * 1e15:.1f} fF a side, "
          f"offset means {residue_offsets.mean() * 1e3:.3f} and {polarity_offsets.mean() * 1e3:.3f} mV, "
          f"lv {device[0]:.3f} V at {device[1]} {device[2]}", file=sys.stderr)
    print(f"decision_ps = {residue['delay'] * 1e12:.1f}")
    print(f"preset_margin_ps = {residue['margin'] * 1e12:.1f}")
    print(f"residue_offset_mv = {residue_offset * 1e3:.3f}")
    print(f"residue_power_uw = {residue_power * 1e6:.1f}")
    print(f"polarity_instant_ps = {instant * 1e12:.1f}")
    print(f"polarity_decision_ps = {polarity_delay * 1e12:.1f}")
    print(f"polarity_cap_change_ff = {cap_change * 1e15:.3f}")
    print(f"polarity_conductance_change_ms = {conductance_change * 1e3:.4f}")
    print(f"polarity_offset_mv = {polarity_offset * 1e3:.3f}")
    print(f"polarity_margin = {late_signal / polarity_offset:.3f}")
    print(f"disabled_nw = {disabled * 1e9:.1f}")
    print(f"lv_max_v = {device[0]:.3f}")
    print(f"cpu_s = {cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"comparator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
