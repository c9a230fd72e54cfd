"""Dividers on the oscillator's own tank with the slow corner's transistors
and fast passives, where the band sits highest against the weakest HBT swing."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
from lacetank import measure, spice  # noqa: E402

RATIO = 32
PASSIVES = "bcs"

# Codes from below to above the band at this crossing, each a free-running
# run of its own, so a divider that stops at one code can't carry into the
# next. The band's neighbourhood must be reached, or the bench fails.
CODES = [(127, 63), (112, 32), (96, 32), (80, 32), (56, 32)]
BAND = (4.88e9, 5.2e9)

# Each run counts PERIODS whole div periods after the tank and the dividers
# have left their start, and is long enough for that down to LOWEST.
SETTLE = 1e-9
PERIODS = 2
LOWEST = 4.8e9


def stop_time():
    return SETTLE + (PERIODS + 1.2) * RATIO / LOWEST


def cycles_between(edges, reference):
    """Reference cycles elapsed between consecutive edges, interpolated on the reference's own edges."""
    position = np.interp(edges, reference, np.arange(len(reference)), left=np.nan, right=np.nan)
    return np.diff(position)


def division(tank, quarter, div, start):
    """Whether the dividers give exactly fout/32 after start, the tank's
    frequency after start, and the whole div periods counted.

    Each div period must hold 32 tank cycles and each CML output period
    within it 4. A record with fewer than PERIODS whole div periods after
    start does not divide.
    """
    tank = np.asarray(tank, dtype=float)
    if tank.ndim != 1 or len(tank) < 5 or np.any(np.diff(tank) <= 0):
        raise measure.MeasureError("the tank's rising crossings are not one increasing record of 5 or more")
    span = tank[tank >= start]
    if len(span) < 5:
        raise measure.MeasureError("too few tank cycles after the start to measure the frequency")
    frequency = 1 / np.polyfit(np.arange(len(span)), span, 1)[0]
    div = np.asarray(div, dtype=float)
    div = div[(div >= start) & (div <= tank[-1])]
    if len(div) < PERIODS + 1:
        return False, frequency, max(len(div) - 1, 0)
    quarter = np.asarray(quarter, dtype=float)
    quarter = quarter[(quarter >= div[0]) & (quarter <= div[-1])]
    div_cycles = cycles_between(div, tank)
    quarter_cycles = cycles_between(quarter, tank) if len(quarter) > 1 else np.array([np.nan])
    divides = bool(np.all(np.abs(div_cycles - RATIO) < 0.5) and len(quarter) > 1
                   and np.all(np.abs(quarter_cycles - 4) < 0.5))
    return divides, frequency, len(div) - 1


def band_reached(frequencies):
    """The lowest and highest tank frequency, which must reach below and above the band."""
    low, high = min(frequencies), max(frequencies)
    if low > BAND[0] or high < BAND[1]:
        raise measure.MeasureError(f"the codes reach {low / 1e9:.3f} to {high / 1e9:.3f} GHz, "
                                   f"not {BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz")
    return low, high


def rising(raw, node, level):
    try:
        return measure.crossings(raw["time"], node, level, "rising")
    except measure.MeasureError:
        return np.empty(0)


def main():
    started = time.process_time()
    if spice.corner() != "ss":
        raise measure.MeasureError(f"the crossing takes the slow corner's transistors, not {spice.corner()}'s")
    vdd, vcc = spice.param("vdd"), spice.param("vcc")
    folder = spice.run_dir("divider_crossing")
    cpu = 0.0
    frequencies, divided = [], 0
    for coarse, fine in CODES:
        deck = loop.tank_deck(f"lace-tank dividers on the tank at coarse {coarse} fine {fine}, passives {PASSIVES}",
                              (), vdd, vcc, coarse, [(0, fine)], stop_time(), divider=True, passives=PASSIVES)
        raw = spice.run(deck, f"code_{coarse}_{fine}", folder=folder)
        cpu += raw.cpu_seconds
        tank = rising(raw, raw["v(tank_p)"] - raw["v(tank_n)"], 0.0)
        quarter = rising(raw, raw["v(d4_p)"] - raw["v(d4_n)"], 0.0)
        div = rising(raw, raw["v(div)"], vdd / 2)
        ok, frequency, periods = division(tank, quarter, div, SETTLE)
        if frequency < LOWEST:
            raise measure.MeasureError(f"coarse {coarse} fine {fine} runs at {frequency / 1e9:.3f} GHz, "
                                       f"below the {LOWEST / 1e9:g} GHz for which the run is long enough")
        frequencies.append(frequency)
        divided += ok
        print(f"# coarse {coarse} fine {fine}: {frequency / 1e9:.4f} GHz, divides {ok}, "
              f"{periods} div periods, {raw.cpu_seconds:.1f} s", file=sys.stderr, flush=True)

    low, high = band_reached(frequencies)
    print(f"div_ok = {int(divided == len(CODES))}")
    print(f"codes_divided = {divided}")
    print(f"f_low_ghz = {low / 1e9:.4f}")
    print(f"f_high_ghz = {high / 1e9:.4f}")
    print(f"cpu_s = {cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"divider crossing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
