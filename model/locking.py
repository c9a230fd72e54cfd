"""Large-signal locking map of the multirate timestamp model.

The map follows A Charge-Sharing Locking Technique With a General Phase Noise
Theory of Injection Locking, Sections II to IV. Time is kept as the
oscillator's phase at the centre of each sharing window, and one call of
``LockingPlant.event`` is one reference event.
"""

import math
import random
from dataclasses import dataclass, field

RATIO = 32
ROOM = 27.0


class LockingError(ValueError):
    pass


def correct(error, beta, period):
    """Timing error after one sharing event, e' = e - (beta T / 4 pi) sin(4 pi e / T).

    Both zero crossings of a differential tank are stable points, so the
    correction has a period of T/2 and shrinks a small error by (1 - beta),
    as in equation (3).
    """
    return error - beta * period / (4 * math.pi) * math.sin(4 * math.pi * error / period)


def lock_range_ppm(beta, ratio=RATIO):
    """One-sided lock range, the largest drift per event that the map can hold."""
    return 1e6 * beta / (4 * math.pi * ratio)


def rest_error(drift, beta, period):
    """Error at which the correction equals a steady drift D per event, the locking condition (2)."""
    reach = beta * period / (4 * math.pi)
    if abs(drift) > reach:
        raise LockingError(f"drift {drift:.3e} s per event is beyond the lock range {reach:.3e} s")
    return period / (4 * math.pi) * math.asin(drift / reach)


@dataclass
class LockingPlant:
    """Oscillator, sharing window and both comparators as the logic sees them.

    top_ppm is the free-running offset from 32 fref at coarse 0, fine 0 and
    27 C. gaps maps a coarse code to extra ppm between it and the next one.
    residue_offset is the comparator's offset as a timing error, at which the
    residue flips. jitter is the rms timing noise added to the tank at each
    event, drawn from a generator seeded with seed.
    """

    reference_hz: float = 156.25e6
    beta: float = 0.15
    lag_ppm: float = 1800.0
    top_ppm: float = 0.0
    coarse_step_ppm: float = 1400.0
    unit_ppm: float = 36.0
    drift_ppm_per_c: float = -12.0
    temperature: float = ROOM
    read_delay: float | None = None
    residue_offset: float = 0.0
    gaps: dict = field(default_factory=dict)
    jitter: float = 0.0
    seed: int = 1
    phase: float = 0.0

    def __post_init__(self):
        if not 0 < self.beta <= 1:
            raise LockingError(f"beta {self.beta} is outside (0, 1]")
        if self.reference_hz <= 0 or self.coarse_step_ppm <= 0 or self.unit_ppm <= 0:
            raise LockingError("reference, coarse step and fine unit must be positive")
        for value in (self.lag_ppm, self.top_ppm, self.temperature, self.phase):
            if not math.isfinite(value):
                raise LockingError("plant parameters must be finite")
        if not 0 <= self.jitter < self.period:
            raise LockingError(f"jitter {self.jitter} s is negative or beyond a period")
        if self.read_delay is None:
            self.read_delay = self.period / 4
        self.noise = random.Random(self.seed)

    @property
    def period(self):
        return 1 / (RATIO * self.reference_hz)

    # frequency from the codes

    def offset_ppm(self, coarse, fine_units):
        """Free-running offset from 32 fref in ppm, with fine_units the bank plus dither."""
        if not 0 <= coarse <= 127 or not 0 <= fine_units <= 64:
            raise LockingError(f"codes out of range: coarse {coarse}, fine {fine_units}")
        bands = self.coarse_step_ppm * coarse
        bands += sum(extra for code, extra in self.gaps.items() if code < coarse)
        heat = self.drift_ppm_per_c * (self.temperature - ROOM)
        return self.top_ppm - bands - self.unit_ppm * fine_units + heat

    # timing of the crossing that the window meets

    def error(self):
        """Timing error of the nearest crossing against the window centre, late positive."""
        nearest = (self.phase + 0.25) % 0.5 - 0.25
        return -nearest * self.period

    # one reference event

    def event(self, coarse, fine_units, sharing=True):
        """Apply one window, then run to the next.

        Returns the residue bit, the polarity bit and the oscillator cycles
        counted over the reference period. Without sharing both bits read 0.
        """
        offset = self.offset_ppm(coarse, fine_units)
        start = self.phase
        residue = polarity = 0

        if sharing:
            error = self.error()
            residue = int(math.sin(2 * math.pi * (self.phase + self.residue_offset / self.period)) > 0)
            moved = correct(error, self.beta, self.period)
            self.phase -= (moved - error) / self.period
            polarity = int(math.sin(2 * math.pi * (self.phase + self.read_delay / self.period)) > 0)
            offset -= self.lag_ppm

        self.phase += RATIO * offset * 1e-6
        if self.jitter:
            self.phase += self.noise.gauss(0.0, self.jitter) / self.period
        cycles = RATIO + self.phase - start
        self.phase %= 1.0
        return residue, polarity, cycles


def settle_time(times, errors, start, tolerance=2e-12):
    """Time from start to the first event after which every error stays within tolerance.

    An event whose error is None had no valid tank, so it counts as outside.
    The last event must be within tolerance, since otherwise the error never
    settled over the events given.
    """
    if len(times) != len(errors):
        raise LockingError("every event needs a time and an error")
    if any(not math.isfinite(time) for time in times):
        raise LockingError("an event time is not finite")
    later = [(time, error) for time, error in zip(times, errors) if time >= start]
    if not later:
        raise LockingError("no event after the start")
    outside = [n for n, (_, error) in enumerate(later)
               if error is None or not math.isfinite(error) or abs(error) > tolerance]
    if not outside:
        return later[0][0] - start
    if outside[-1] == len(later) - 1:
        raise LockingError(f"the error is still beyond {tolerance * 1e12:g} ps at the last event")
    return later[outside[-1] + 1][0] - start
