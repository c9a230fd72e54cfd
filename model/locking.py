"""Large-signal locking map of the multirate timestamp model.

The map follows A Charge-Sharing Locking Technique With a General Phase Noise
Theory of Injection Locking, Sections II to IV. Time is kept as the
oscillator's phase at the centre of each sharing window, and one call of
``LockingPlant.event`` is one reference event.
"""

import json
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


MEASURED = ("reference_hz", "beta", "lag_ppm", "top_ppm", "coarse_step_ppm", "unit_ppm",
            "drift_ppm_per_c", "read_delay", "residue_zero", "tank_jitter", "window_jitter")


@dataclass(kw_only=True)
class LockingPlant:
    """Oscillator, sharing window and both comparators as the logic sees them.

    top_ppm is the free-running offset from 32 fref at coarse 0, fine 0 and
    27 C. gaps maps a coarse code to extra ppm between it and the next one.
    residue_zero is the timing error at which the residue flips, and
    read_delay the polarity read's instant after the window centre.
    tank_jitter is the rms timing noise that the tank gathers over a
    reference period, and window_jitter that of the window's place, from the
    reference and its path. Both are drawn from a generator seeded with seed.
    Every measured input must be given, so that none can stand at a guess.
    """

    reference_hz: float
    beta: float
    lag_ppm: float
    top_ppm: float
    coarse_step_ppm: float
    unit_ppm: float
    drift_ppm_per_c: float
    read_delay: float
    residue_zero: float
    tank_jitter: float
    window_jitter: float
    temperature: float = ROOM
    gaps: dict = field(default_factory=dict)
    seed: int = 1
    phase: float = 0.0

    def __post_init__(self):
        for name in MEASURED:
            value = getattr(self, name)
            if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
                raise LockingError(f"plant input {name} is {value!r}, not a number")
            if not math.isfinite(value):
                raise LockingError(f"plant input {name} is {value}")
        if not 0 < self.beta <= 1:
            raise LockingError(f"beta {self.beta} is outside (0, 1]")
        if self.reference_hz <= 0 or self.coarse_step_ppm <= 0 or self.unit_ppm <= 0:
            raise LockingError("reference, coarse step and fine unit must be positive")
        for value in (self.temperature, self.phase):
            if not math.isfinite(value):
                raise LockingError("plant parameters must be finite")
        for name in ("tank_jitter", "window_jitter"):
            if not 0 <= getattr(self, name) < self.period:
                raise LockingError(f"{name} {getattr(self, name)} s is negative or beyond a period")
        if not 0 < self.read_delay < self.period:
            raise LockingError(f"polarity read {self.read_delay} s after the centre lies outside a period")
        if abs(self.residue_zero) >= self.period / 4:
            raise LockingError(f"residue zero {self.residue_zero} s lies beyond a quarter period")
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
            # the window's place moves with the reference and its path
            shift = self.noise.gauss(0.0, self.window_jitter) / self.period if self.window_jitter else 0.0
            self.phase += shift
            error = self.error()
            residue = int(math.sin(2 * math.pi * (self.phase + self.residue_zero / self.period)) > 0)
            moved = correct(error, self.beta, self.period)
            self.phase -= (moved - error) / self.period
            polarity = int(math.sin(2 * math.pi * (self.phase + self.read_delay / self.period)) > 0)
            self.phase -= shift
            offset -= self.lag_ppm

        self.phase += RATIO * offset * 1e-6
        if self.tank_jitter:
            self.phase += self.noise.gauss(0.0, self.tank_jitter) / self.period
        cycles = RATIO + self.phase - start
        self.phase %= 1.0
        return residue, polarity, cycles


RELOCK_INPUTS = ("reference_hz", "unit_ppm", "drift_ppm_per_c", "drifts_ppm", "tank_jitter_s", "window_jitter_s",
                 "wake_ns", "squarer_ns", "read_delay_s", "phases", "seeds", "cases", "band_step_units",
                 "starts", "results")


def relock_settings(text):
    """Settings of a relock sweep from their JSON text, each of RELOCK_INPUTS and none left out.

    Each case holds beta, the window lag (ppm), the residue's zero (s) and the
    rest point (s) of one band end.
    """
    try:
        settings = json.loads(text)
    except (TypeError, json.JSONDecodeError) as error:
        raise LockingError(f"relock settings are not readable: {error}") from error
    if not isinstance(settings, dict):
        raise LockingError("relock settings are not a table")
    missing = [name for name in RELOCK_INPUTS if settings.get(name) is None]
    if missing:
        raise LockingError(f"relock settings lack {', '.join(missing)}")
    for name, value in settings.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise LockingError(f"relock setting {name} is {value}")
    if not settings["cases"]:
        raise LockingError("relock settings hold no case")
    for case in settings["cases"]:
        if (not isinstance(case, list) or len(case) != 4
                or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in case)):
            raise LockingError(f"relock case {case} is not beta, lag, residue zero and rest point")
    return settings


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
