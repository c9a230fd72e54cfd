"""Oscillator phase noise from its impulse sensitivity and its noise sources.

A charge q put on one tank node at phase tau of the cycle delays every later
zero crossing by h(tau) q. A white noise current of one-sided density S(tau)
at that node then gives the period jitter of (15) with
sigma^2 = integral of h^2 S / 2 over a cycle, and a flicker current of
density K(tau)/f gives the fractional frequency noise c0^2 / f with
c0 = mean of h sqrt(K) over a cycle.
"""

from typing import NamedTuple

import numpy as np

from model.noise import ModelError, oscillator_noise

# an impulse sensitivity whose fit leaves more than this share of its rms is
# not a smooth function of the phase
FIT_RESIDUE = 0.2
OUTLIER = 8


def kick_shifts(crossings, kicks, settle):
    """Delay of the zero crossings that each kick leaves, from one record.

    The crossings are those of one direction, one a cycle. Every crossing is
    taken as a + b i plus the sum of the shifts of the kicks before it, with
    the crossings within settle of a kick left out while the amplitude
    recovers. Returns the shifts, the period b and each kick's phase in the
    cycle from the last crossing before it.
    """
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if crossings.ndim != 1 or kicks.ndim != 1 or len(kicks) == 0:
        raise ModelError("crossings and kicks must be one-dimensional, with at least one kick")
    if not (np.all(np.isfinite(crossings)) and np.all(np.isfinite(kicks))):
        raise ModelError("crossings or kicks hold NaN or infinite values")
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(kicks) <= 0):
        raise ModelError("crossings and kicks must increase")
    if kicks[0] <= crossings[0] or kicks[-1] >= crossings[-1]:
        raise ModelError("every kick must lie inside the record of crossings")

    after = np.searchsorted(kicks, crossings)
    recovering = np.zeros(len(crossings), dtype=bool)
    for kick in kicks:
        recovering |= (crossings > kick) & (crossings < kick + settle)
    counts = np.bincount(after[~recovering], minlength=len(kicks) + 1)
    if np.any(counts < 2):
        segment = int(np.flatnonzero(counts < 2)[0])
        raise ModelError(f"fewer than two settled crossings after kick {segment}, so no shift")

    index = np.arange(len(crossings))
    columns = [np.ones(len(crossings)), index.astype(float)]
    columns += [(after > j).astype(float) for j in range(len(kicks))]
    design = np.vstack(columns).T[~recovering]
    solution, *_ = np.linalg.lstsq(design, crossings[~recovering], rcond=None)
    period = solution[1]
    last = crossings[np.searchsorted(crossings, kicks) - 1]
    return solution[2:], period, (kicks - last) / period


class Sensitivity(NamedTuple):
    """Fourier series of h(phase) in s/C, phase in cycles from the rising crossing."""
    mean: float
    cosines: np.ndarray
    sines: np.ndarray
    dropped: int = 0

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        value = np.full(phase.shape, self.mean)
        for k, (a, b) in enumerate(zip(self.cosines, self.sines), start=1):
            value = value + a * np.cos(2 * np.pi * k * phase) + b * np.sin(2 * np.pi * k * phase)
        return value


def fit_sensitivity(phases, shifts, charge, harmonics=3, outliers=3):
    """Impulse sensitivity from the shifts of kicks of one charge at known phases.

    A kick whose shift lies more than OUTLIER times the median residue off
    the fit is left out, at most outliers of them, one at a time.
    """
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if phases.shape != shifts.shape or phases.ndim != 1:
        raise ModelError("phases and shifts must be one-dimensional and of one length")
    if len(phases) < 2 * harmonics + 3 + outliers:
        raise ModelError(f"{len(phases)} kicks are too few for {harmonics} harmonics")
    if charge == 0 or not np.isfinite(charge):
        raise ModelError("the kick charge must be finite and not zero")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(shifts))):
        raise ModelError("phases or shifts hold NaN or infinite values")
    columns = [np.ones(len(phases))]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * phases), np.sin(2 * np.pi * k * phases)]
    design = np.vstack(columns).T
    values = shifts / charge
    keep = np.ones(len(phases), dtype=bool)
    while True:
        solution, *_ = np.linalg.lstsq(design[keep], values[keep], rcond=None)
        residue = values - design @ solution
        worst = int(np.argmax(np.where(keep, np.abs(residue), -1.0)))
        if (np.abs(residue[worst]) <= OUTLIER * np.median(np.abs(residue[keep]))
                or (~keep).sum() == outliers):
            break
        keep[worst] = False
    spread = np.sqrt(np.mean(residue[keep] ** 2))
    if spread > FIT_RESIDUE * np.sqrt(np.mean(values[keep] ** 2)):
        raise ModelError("the kicks' shifts do not follow a smooth impulse sensitivity")
    return Sensitivity(solution[0], solution[1::2], solution[2::2], int((~keep).sum()))


class Sources(NamedTuple):
    """One side's short-circuit noise current at evenly spaced phases of the cycle.

    white is the one-sided density (A^2/Hz) and flicker the coefficient K
    (A^2) of K/f, both at phases k/len(white) from the rising crossing.
    """
    white: np.ndarray
    flicker: np.ndarray


def period_jitter(sensitivity, sources, period):
    """White period jitter (s rms) of both sides, which mirror each other and are independent."""
    white = np.asarray(sources.white, dtype=float)
    if white.ndim != 1 or len(white) < 4 or np.any(~np.isfinite(white)) or np.any(white < 0):
        raise ModelError("the white noise densities must be at least four finite values, not negative")
    phases = np.arange(len(white)) / len(white)
    one_side = period * np.mean(sensitivity(phases) ** 2 * white) / 2
    return float(np.sqrt(2 * one_side))


def flicker_coefficient(sensitivity, sources):
    """c0^2 (dimensionless) of both sides, so the fractional frequency noise is c0^2/f."""
    flicker = np.asarray(sources.flicker, dtype=float)
    if flicker.ndim != 1 or len(flicker) < 4 or np.any(~np.isfinite(flicker)) or np.any(flicker < 0):
        raise ModelError("the flicker coefficients must be at least four finite values, not negative")
    phases = np.arange(len(flicker)) / len(flicker)
    c0 = np.mean(sensitivity(phases) * np.sqrt(flicker))
    return float(2 * c0 ** 2)


def free_running(offsets, f_osc, jitter, flicker):
    """Free-running noise, (15) for the white part plus the flicker part (f0/f)^2 c0^2 / (2 f)."""
    offsets = np.asarray(offsets, dtype=float)
    return oscillator_noise(offsets, f_osc, jitter) + (f_osc / offsets) ** 2 * flicker / (2 * offsets)
