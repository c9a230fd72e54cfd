"""Rest point and beta of a charge-sharing locked tank.

The rest point is the timing error at which the residue balances with the
loop tracking: the residue's flip point at the held tracked code, moved away
from the window centre by the held-code term. Beta is the slope of the phase
map at the rest point. The correction follows (beta T / 4 pi) sin(4 pi e / T)
(A Charge-Sharing Locking Technique With a General Phase Noise Theory of
Injection Locking, Section II), so a line through errors of 10 and 20 ps
reads about 0.8 of beta, and the slope is only taken within a few
picoseconds of the rest point.
"""

import numpy as np

from lacetank.measure import MeasureError, crossings

N = 32
FRACTION_BITS = 4
SLOPE_SPAN = 5e-12
FLIP_SPAN = 10e-12
BEFORE = (0.6e-9, 0.06e-9)
AFTER = (0.1e-9, 0.42e-9)

SIGNS = {"rising": 1.0, "falling": -1.0}


def _sign(direction):
    if direction not in SIGNS:
        raise MeasureError(f"direction must be rising or falling, not {direction!r}")
    return SIGNS[direction]


def _finite(*arrays):
    for values in arrays:
        if not np.all(np.isfinite(values)):
            raise MeasureError("an input holds NaN or infinite values")


# crossings around one window

def _crossings_in(t, v, start, stop):
    rising = crossings(t, v, 0.0, "rising")
    falling = crossings(t, v, 0.0, "falling")
    times = np.concatenate([rising, falling])
    directions = np.concatenate([np.ones(len(rising)), -np.ones(len(falling))])
    order = np.argsort(times)
    times, directions = times[order], directions[order]
    keep = (times >= start) & (times <= stop)
    return times[keep], directions[keep]


def _half_cycle_fit(times, directions, slope=None):
    """Line through alternating crossings, t = a + b k + c d, with d the direction.

    The term in d takes up a differential offset, which moves rising and
    falling crossings apart. With slope given, only a and c are fitted.
    """
    if len(times) < (3 if slope is not None else 4):
        raise MeasureError(f"{len(times)} zero crossings are too few for a phase fit")
    if np.any(directions[1:] == directions[:-1]):
        raise MeasureError("the zero crossings do not alternate in direction")
    index = np.arange(len(times), dtype=float)
    if slope is None:
        basis = np.column_stack([np.ones(len(times)), index, directions])
        (a, b, c), *_ = np.linalg.lstsq(basis, times, rcond=None)
    else:
        basis = np.column_stack([np.ones(len(times)), directions])
        (a, c), *_ = np.linalg.lstsq(basis, times - slope * index, rcond=None)
        b = slope
    return a, b, c


def _nearest(fit, directions, centre, sign):
    a, b, c = fit
    # index parity of the wanted crossings in this fit
    parity = 0 if directions[0] == sign else 1
    k = np.round((centre - a - sign * c) / b)
    candidates = [j + ((j - parity) % 2) for j in (k - 1, k, k + 1)]
    times = [a + b * j + sign * c for j in candidates]
    return min(times, key=lambda x: abs(x - centre))


def crossing_line(t, tank, start, stop, direction="rising", half=None):
    """First crossing of the given direction after start, and the half period,
    from a line through the tank's crossings between start and stop.

    With half given, only the line's place is fitted, which three crossings
    allow.
    """
    sign = _sign(direction)
    t = np.asarray(t, dtype=float)
    tank = np.asarray(tank, dtype=float)
    if t.ndim != 1 or t.shape != tank.shape or len(t) < 4:
        raise MeasureError("the tank record is empty or its time and voltage differ in length")
    _finite(t, tank)
    if half is not None and not half > 0:
        raise MeasureError("the half period must be positive")
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"the tank record does not cover {start * 1e9:.4f} to {stop * 1e9:.4f} ns")
    times, directions = _crossings_in(t, tank, start, stop)
    a, b, c = _half_cycle_fit(times, directions, slope=half)
    first = 0 if directions[0] == sign else 1
    return float(a + b * first + sign * c), float(b)


def window_corrections(t, tank, centres, direction="rising", before=BEFORE, after=AFTER):
    """Timing error, correction and half period of the tank at each window.

    The error is the crossing of the given direction expected at the window
    centre from the crossings before the window, less the centre, so a late
    tank is positive. The correction is how far the window moved that
    crossing, from the crossings after the window at the same half period:
    free less pulled, so a late tank pulled earlier gives a positive one.
    """
    sign = _sign(direction)
    t = np.asarray(t, dtype=float)
    tank = np.asarray(tank, dtype=float)
    centres = np.atleast_1d(np.asarray(centres, dtype=float))
    if t.ndim != 1 or t.shape != tank.shape or len(t) < 4:
        raise MeasureError("the tank record is empty or its time and voltage differ in length")
    _finite(t, tank, centres)
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the tank record's time does not increase")
    errors, corrections, halves = [], [], []
    for centre in centres:
        if centre - before[0] < t[0] or centre + after[1] > t[-1]:
            raise MeasureError(f"the tank record does not cover the window at {centre * 1e9:.4f} ns "
                               "with the crossings around it")
        times, directions = _crossings_in(t, tank, centre - before[0], centre - before[1])
        fit = _half_cycle_fit(times, directions)
        free = _nearest(fit, directions, centre, sign)
        times_after, directions_after = _crossings_in(t, tank, centre + after[0], centre + after[1])
        fit_after = _half_cycle_fit(times_after, directions_after, slope=fit[1])
        pulled = _nearest(fit_after, directions_after, free, sign)
        errors.append(free - centre)
        corrections.append(free - pulled)
        halves.append(fit[1])
    return np.array(errors), np.array(corrections), np.array(halves)


# rest point

def residue_flip(errors, residues, offset=0.0, direction="rising", span=FLIP_SPAN):
    """Error at which the residue equals the comparator's offset, and the residue's slope.

    A line is fitted through the windows within span of the residue's zero.
    On a rising crossing the residue falls with a late error, on a falling
    one it rises, so a slope of the other sign means swapped edges.
    """
    sign = _sign(direction)
    errors = np.asarray(errors, dtype=float)
    residues = np.asarray(residues, dtype=float)
    if errors.ndim != 1 or errors.shape != residues.shape:
        raise MeasureError("one residue an error is needed")
    _finite(errors, residues, offset)
    if len(errors) < 2 or np.ptp(errors) < 0.5e-12:
        raise MeasureError("the windows span less than 0.5 ps of error")
    slope, intercept = np.polyfit(errors, residues, 1)
    if slope * sign >= 0:
        raise MeasureError(f"the residue does not {'fall' if sign > 0 else 'rise'} with a late error "
                           f"on the {direction} crossing")
    zero = -intercept / slope
    near = np.abs(errors - zero) <= span
    if np.count_nonzero(near) < 2 or np.ptp(errors[near]) < 0.5e-12:
        raise MeasureError(f"fewer than two windows lie within {span * 1e12:.0f} ps of the residue's "
                           f"zero at {zero * 1e12:+.2f} ps")
    slope, intercept = np.polyfit(errors[near], residues[near], 1)
    if slope * sign >= 0:
        raise MeasureError(f"near its zero the residue does not {'fall' if sign > 0 else 'rise'} "
                           f"with a late error on the {direction} crossing")
    flip = (offset - intercept) / slope
    low, high = errors[near].min(), errors[near].max()
    reach = high - low
    if flip < low - reach or flip > high + reach:
        raise MeasureError(f"the flip at {flip * 1e12:+.2f} ps lies too far outside the windows "
                           f"at {low * 1e12:+.2f} to {high * 1e12:+.2f} ps")
    return float(flip), float(slope)


def held_code_term(unit, beta, tank_period, bits=FRACTION_BITS):
    """Error of a code held one fractional step off the tracked frequency.

    The step drifts the tank by unit / 2^bits of N tank periods a reference
    cycle, and sharing pulls back beta of the error, so the error rests at
    the drift over beta.
    """
    _finite(unit, beta, tank_period)
    if unit <= 0 or tank_period <= 0:
        raise MeasureError("the unit and the period must be positive")
    if not 0 < beta < 1:
        raise MeasureError(f"beta {beta:.3f} lies outside 0 to 1")
    return unit / 2 ** bits * N * tank_period / beta


def rest_point(flip, held):
    """The flip moved away from the window centre by the held-code term."""
    _finite(flip, held)
    if held < 0:
        raise MeasureError("the held-code term is negative")
    return float(flip + np.copysign(held, flip))


# beta

def phase_slope(errors, corrections, rest, span=SLOPE_SPAN):
    """Slope of the correction against the error within span of the rest point."""
    errors = np.asarray(errors, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    if errors.ndim != 1 or errors.shape != corrections.shape:
        raise MeasureError("one correction an error is needed")
    _finite(errors, corrections, rest)
    near = np.abs(errors - rest) <= span
    if np.count_nonzero(near) < 3 or np.ptp(errors[near]) < 1e-12:
        raise MeasureError(f"{np.count_nonzero(near)} windows within {span * 1e12:.0f} ps of the rest "
                           f"point at {rest * 1e12:+.2f} ps are too few for its slope")
    slope, _ = np.polyfit(errors[near], corrections[near], 1)
    if not 0 < slope < 1:
        raise MeasureError(f"the phase map's slope {slope:.3f} at the rest point lies outside 0 to 1")
    return float(slope)
