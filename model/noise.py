"""Multirate timestamp model of charge-sharing locking.

The equations are those of A Charge-Sharing Locking Technique With a General
Phase Noise Theory of Injection Locking, Section III, numbered as there.
Phase noise is the two-sided density of the excess phase in rad^2/Hz, which
is the document's L(z), and offsets are in Hz.
"""

from typing import NamedTuple

import numpy as np
from scipy import signal


class ModelError(ValueError):
    pass


class Loop(NamedTuple):
    f_ref: float
    n: int
    beta: float

    @property
    def f_osc(self):
        return self.n * self.f_ref


def check_loop(loop):
    if not (np.isfinite(loop.f_ref) and loop.f_ref > 0):
        raise ModelError(f"reference frequency {loop.f_ref!r} is not positive")
    if int(loop.n) != loop.n or loop.n < 1:
        raise ModelError(f"N must be a positive integer, not {loop.n!r}")
    if not (np.isfinite(loop.beta) and 0 <= loop.beta <= 1):
        raise ModelError(f"beta must lie within 0 to 1, not {loop.beta!r}")
    return loop


def check_offsets(offsets, limit):
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    if offsets.ndim != 1 or len(offsets) == 0:
        raise ModelError("no offsets given")
    if not np.all(np.isfinite(offsets)) or np.any(offsets <= 0) or np.any(offsets >= limit):
        raise ModelError(f"offsets must lie between 0 and {limit:.4g} Hz")
    return offsets


# z variables, (12)

def z_variables(offsets, loop):
    z_osc = np.exp(2j * np.pi * offsets / loop.f_osc)
    return z_osc ** loop.n, z_osc


def fold(offsets, f_sample):
    """Offsets aliased into 0 to f_sample/2, as a sampled spectrum repeats."""
    wrapped = np.mod(offsets, f_sample)
    return np.minimum(wrapped, f_sample - wrapped)


# free-running oscillator, (15)

def oscillator_noise(offsets, f_osc, period_jitter):
    """Random walk of white period jitter (s rms a cycle)."""
    z_osc = np.exp(2j * np.pi * np.asarray(offsets, dtype=float) / f_osc)
    return (2 * np.pi * period_jitter * f_osc) ** 2 / f_osc / np.abs(1 - 1 / z_osc) ** 2


def period_jitter(level_dbc, offset, f_osc):
    """Period jitter that gives level_dbc at offset, (15) solved for sigma."""
    unit = oscillator_noise(offset, f_osc, 1.0)
    return float(np.sqrt(10 ** (level_dbc / 10) / unit))


# reference, (19)

def reference_noise(offsets, f_ref, jitter):
    """White absolute jitter (s rms) of the reference events."""
    return np.full(np.shape(offsets), (2 * np.pi * jitter * f_ref) ** 2 / f_ref)


def reference_jitter(level_dbc, f_ref):
    """Absolute jitter of a reference whose noise is level_dbc flat, (19) solved for sigma."""
    return float(np.sqrt(10 ** (level_dbc / 10) * f_ref) / (2 * np.pi * f_ref))


# locked oscillator, (21) and (22)

def injection_transfer(offsets, loop):
    """The factor that (21) applies to the reference and to the folded replicas.

    It is the discrete-time zero-order hold of (17), scaled by 1/N, times the
    reference-rate correction beta / (1 - (1 - beta) z_ref^-1) of (28).
    """
    z_ref, z_osc = z_variables(offsets, loop)
    return (1 / loop.n) * (1 - 1 / z_ref) / (1 - 1 / z_osc) * loop.beta / (1 - (1 - loop.beta) / z_ref)


class LockedNoise(NamedTuple):
    reference: np.ndarray
    oscillator: np.ndarray
    folded: np.ndarray

    @property
    def total(self):
        return self.reference + self.oscillator + self.folded


def locked_noise(offsets, loop, oscillator, reference=None):
    """The three terms of (22).

    oscillator and reference are functions of the offset that return the
    free-running oscillator noise and the reference noise. The replicas of the
    oscillator noise at m fref are aliased into the oscillator's own band.
    """
    check_loop(loop)
    offsets = check_offsets(offsets, loop.f_osc / 2)
    multiples = offsets / loop.f_ref
    if np.any(np.abs(multiples - np.round(multiples)) < 1e-9):
        raise ModelError("an offset falls on a multiple of fref, where a replica is singular")
    h = injection_transfer(offsets, loop)
    gain = np.abs(h) ** 2
    replicas = sum(oscillator(fold(offsets - m * loop.f_ref, loop.f_osc)) for m in range(1, loop.n))
    reference_term = gain * loop.n ** 2 * reference(offsets) if reference else np.zeros(len(offsets))
    terms = LockedNoise(reference_term, np.abs(1 - h) ** 2 * oscillator(offsets),
                        gain * replicas if loop.n > 1 else np.zeros(len(offsets)))
    if not all(np.all(np.isfinite(term)) for term in terms):
        raise ModelError("the locked noise is not finite at every offset")
    return terms


def tracking_bandwidth(loop, points=20000):
    """Offset where the reference term's transfer |H|^2 first falls to 0.5, over fref (Fig. 7e)."""
    check_loop(loop)
    offsets = (np.arange(points) + 0.5) / points * loop.f_ref / 2
    gain = np.abs(injection_transfer(offsets, loop)) ** 2
    below = np.flatnonzero(gain <= 0.5)
    if len(below) == 0:
        raise ModelError("the reference transfer stays above 0.5 up to fref/2")
    k = below[0]
    if k == 0:
        raise ModelError("the reference transfer is below 0.5 at the lowest offset")
    x = np.interp(0.5, [gain[k], gain[k - 1]], [offsets[k], offsets[k - 1]])
    return x / loop.f_ref


def integrated_jitter(offsets, noise, f_carrier, low, high):
    """Rms jitter (s) of a single-sideband noise density integrated over both sidebands from low to high."""
    offsets = np.asarray(offsets, dtype=float)
    noise = np.asarray(noise, dtype=float)
    if offsets.shape != noise.shape or offsets.ndim != 1 or len(offsets) < 2:
        raise ModelError("offsets and noise must be one-dimensional and of the same length")
    if np.any(np.diff(offsets) <= 0) or offsets[0] > low or offsets[-1] < high:
        raise ModelError(f"the offsets must increase and cover {low:.4g} to {high:.4g} Hz")
    if not np.all(np.isfinite(noise)) or np.any(noise < 0):
        raise ModelError("the noise holds negative, NaN or infinite values")
    keep = (offsets >= low) & (offsets <= high)
    power = 2 * np.trapezoid(noise[keep], offsets[keep])
    return float(np.sqrt(power) / (2 * np.pi * f_carrier))


# timestamp simulation

def timestamps(loop, period_jitter, reference_jitter, events, seed):
    """Excess output timestamps (s) of a locked oscillator at every one of its cycles.

    Per reference event the oscillator runs N cycles from its last corrected
    timestamp, each with its own white period jitter. At the event its
    uncorrected timestamp is compared with the reference's, and beta times
    the error is removed, (26). The frequency offset is zero, as in Section III.
    """
    check_loop(loop)
    if int(events) != events or events < 2:
        raise ModelError(f"at least two reference events are needed, not {events!r}")
    if period_jitter < 0 or reference_jitter < 0:
        raise ModelError("jitter must not be negative")
    rng = np.random.default_rng(seed)
    periods = rng.normal(0.0, period_jitter, (events, loop.n))
    reference = rng.normal(0.0, reference_jitter, events)

    # uncorrected run from the last event, then the correction at the next
    runs = np.cumsum(periods, axis=1)
    drive = (1 - loop.beta) * runs[:, -1] + loop.beta * reference
    corrected = signal.lfilter([1.0], [1.0, -(1 - loop.beta)], drive)

    # cycles of event n start from the corrected timestamp of event n - 1
    start = np.concatenate([[0.0], corrected[:-1]])
    within = np.concatenate([np.zeros((events, 1)), runs[:, :-1]], axis=1)
    return (start[:, None] + within).ravel()


def phase_noise(excess, f_sample, f_carrier, segment):
    """Two-sided phase noise density of excess timestamps sampled at f_sample.

    Welch's average over Hann segments with half overlap.
    """
    excess = np.asarray(excess, dtype=float)
    if excess.ndim != 1 or not np.all(np.isfinite(excess)):
        raise ModelError("the timestamps must be one finite sequence")
    if len(excess) < 4 * segment:
        raise ModelError(f"{len(excess)} timestamps are too few for segments of {segment}")
    phase = 2 * np.pi * f_carrier * excess
    offsets, density = signal.welch(phase, fs=f_sample, window="hann", nperseg=segment,
                                    noverlap=segment // 2, detrend="linear", scaling="density")
    return offsets[1:], density[1:] / 2
