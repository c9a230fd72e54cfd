"""The numerical check of A Charge-Sharing Locking Technique With a General
Phase Noise Theory of Injection Locking, Section III-F and Fig. 7(a).
"""

from typing import NamedTuple

import numpy as np
from scipy import optimize

from model import noise

F_OSC = 10e9
N = 50
BETA = 1.0
LEVEL_DBC = -140.0
LEVEL_OFFSET = 10e6

# far out, over whole reference periods of offset so the ripple averages
FAR = (10, 20)
THREE_DB = 10 ** 0.3

# judged bands of the timestamp simulation, in fref
BANDS = np.geomspace(0.01, 20, 25)
BAND_WIDTH = 1.1
BAND_BINS = 8

EVENTS = 65536
SEGMENT = 2 ** 16
SEED = 20220


def check_loop():
    loop = noise.Loop(F_OSC / N, N, BETA)
    jitter = noise.period_jitter(LEVEL_DBC, LEVEL_OFFSET, F_OSC)
    return loop, jitter, lambda offsets: noise.oscillator_noise(offsets, F_OSC, jitter)


def excess_ratio(offsets, loop, oscillator):
    return noise.locked_noise(offsets, loop, oscillator).total / oscillator(offsets)


def noise_bandwidth(loop, oscillator, points=4000):
    """Lowest offset where the locked noise reaches 3 dB above free-running, over fref."""
    offsets = (np.arange(points) + 0.5) / points * loop.f_ref
    above = np.flatnonzero(excess_ratio(offsets, loop, oscillator) >= THREE_DB)
    if len(above) == 0:
        raise noise.ModelError("the locked noise stays within 3 dB of free-running up to fref")
    k = above[0]
    if k == 0:
        raise noise.ModelError("the locked noise is 3 dB above free-running at the lowest offset")

    def gap(offset):
        return excess_ratio(np.array([offset]), loop, oscillator)[0] - THREE_DB

    return optimize.brentq(gap, offsets[k - 1], offsets[k], xtol=1e-6 * loop.f_ref) / loop.f_ref


def far_excess(loop, oscillator, bounds=FAR, points=20000):
    """Locked over free-running noise power (dB) between two multiples of fref."""
    low, high = bounds
    if not 0 < low < high or high * loop.f_ref >= loop.f_osc / 2:
        raise noise.ModelError(f"far band {low} to {high} fref is not inside 0 to fosc/2")
    offsets = (low + (np.arange(points * (high - low)) + 0.5) / points) * loop.f_ref
    locked = noise.locked_noise(offsets, loop, oscillator).total
    return 10 * np.log10(np.trapezoid(locked, offsets) / np.trapezoid(oscillator(offsets), offsets))


class Band(NamedTuple):
    centre: float
    simulated: float
    formula: float

    @property
    def difference_db(self):
        return 10 * np.log10(self.simulated / self.formula)


def band_means(offsets, simulated, formula, centres, width=BAND_WIDTH, bins=BAND_BINS):
    """Mean simulated and formula noise over the bins around each centre.

    A band spans centre/width to centre*width, widened to at least bins
    bins on each side where the resolution is coarse.
    """
    offsets = np.asarray(offsets, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    formula = np.asarray(formula, dtype=float)
    if not (offsets.shape == simulated.shape == formula.shape) or offsets.ndim != 1:
        raise noise.ModelError("offsets, simulated and formula noise must be of one length")
    if len(offsets) < 2 or np.any(np.diff(offsets) <= 0):
        raise noise.ModelError("the offsets must increase")
    if not (np.all(np.isfinite(simulated)) and np.all(simulated > 0) and np.all(formula > 0)):
        raise noise.ModelError("the noise must be positive and finite")
    resolution = offsets[1] - offsets[0]
    bands = []
    for centre in np.atleast_1d(centres):
        half = max(centre * (width - 1 / width) / 2, bins * resolution)
        keep = np.abs(offsets - centre) <= half
        if keep.sum() < bins or centre - half < offsets[0] or centre + half > offsets[-1]:
            raise noise.ModelError(f"the spectrum does not cover the band at {centre:.4g} Hz")
        bands.append(Band(float(centre), float(simulated[keep].mean()), float(formula[keep].mean())))
    return bands


def worst_band(bands):
    if not bands:
        raise noise.ModelError("no band to judge")
    return max(bands, key=lambda band: abs(band.difference_db))


def simulated_bands(loop, jitter, oscillator, events=EVENTS, segment=SEGMENT, seed=SEED, centres=BANDS):
    excess = noise.timestamps(loop, jitter, 0.0, events, seed)
    offsets, simulated = noise.phase_noise(excess, loop.f_osc, loop.f_osc, segment)
    keep = offsets < loop.f_osc / 2
    offsets, simulated = offsets[keep], simulated[keep]
    formula = noise.locked_noise(offsets, loop, oscillator).total
    return band_means(offsets, simulated, formula, np.asarray(centres) * loop.f_ref)
