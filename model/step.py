"""Response of the locked loop to a phase step, in the timestamp model and as
measured on any sequence of window errors.
"""

import math

import numpy as np

from model.locking import correct
from model.tracking import FRACTION_BITS, TOP, Tracking

LATENCY = Tracking._field_defaults["latency"]

# the decay is fitted where the distance to rest lies between these fractions
# of the step, below the sine's bend and above the half-rate disturbance
CEILING = 0.6
FLOOR = 0.12
FIT_WINDOWS = 4
LOG_RESIDUAL = 0.1
SMALLEST_STEP = 5e-12


class StepError(ValueError):
    pass


def phase_step(beta, period, slope, balance, code, initial, events, run_length=4,
               latency=LATENCY, decision_offset=0.0):
    """Error of the tank (s, late positive) as it meets each window, from a
    step of initial.

    slope is the drift a reference period that one fine unit gives, balance
    the fine position in units at which the tank runs at exactly N fref, and
    code the loaded integrator in 1/16 units. The tracking integrator of the
    logic steps after run_length equal decisions, each deciding slow when
    the error exceeds decision_offset. Decisions come in pairs at clk_half,
    and the code they give reaches the bank latency events after the newer.
    """
    values = (beta, period, slope, balance, initial, decision_offset)
    if not all(math.isfinite(value) for value in values):
        raise StepError("model parameters must be finite")
    if not 0 < beta <= 1:
        raise StepError(f"beta {beta} is outside (0, 1]")
    if period <= 0 or slope <= 0:
        raise StepError("the period and the drift of a unit must be positive")
    if events < 8 or events % 2:
        raise StepError("the step needs an even number of at least 8 events")
    if run_length < 1 or latency < 1:
        raise StepError("run length and latency must be positive")
    scale = 2 ** FRACTION_BITS
    if not 0 <= code <= TOP or not 0 <= balance <= TOP / scale:
        raise StepError(f"code {code} or balance {balance} lies outside the fine range")

    # the load restarts the delta-sigma with the fraction in its accumulator
    accumulator = code % scale
    applied = np.full(events + latency + 2, code // scale, dtype=float)
    run_count, last_slow = 0, False
    error = float(initial)
    before = np.empty(events)

    for n in range(events):
        before[n] = error
        error = correct(error, beta, period) + slope * (applied[n + 1] - balance)

        if n % 2 == 1:
            for slow in (before[n - 1] > decision_offset, before[n] > decision_offset):
                run_count = run_count + 1 if slow == last_slow else 1
                last_slow = slow
                if run_count >= run_length:
                    run_count = 0
                    code = max(code - 1, 0) if slow else min(code + 1, TOP)
            total = accumulator + code % scale
            accumulator, dither = total % scale, total // scale
            applied[n + latency:n + latency + 2] = code // scale + dither
    return before


def decay_cycles(errors, held):
    """Time constant of a step's approach to its rest point, in reference cycles.

    The rest point is the mean of the later half of the held errors, where
    what is left of the step is smallest. The time constant is
    -1 over the slope of a line through the log of the distance to rest, over
    the windows where that distance lies between FLOOR and CEILING of the step.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise StepError("the errors must be one finite sequence")
    if held < 2 or len(errors) < held + FIT_WINDOWS + 2:
        raise StepError(f"{len(errors)} windows are too few for a decay and {held} held ones")
    rest = float(np.mean(errors[-(held // 2):]))
    distance = errors - rest
    step = distance[0]
    if abs(step) < SMALLEST_STEP:
        raise StepError(f"a step of {step * 1e12:.2f} ps is too small to fit its decay")
    relative = distance / step

    # the rest must be reached before the held windows start, and kept there
    if np.max(np.abs(relative[-held:])) > FLOOR:
        raise StepError("the error does not stay at its rest point over the held windows")
    below = np.flatnonzero(relative < FLOOR)
    end = int(below[0])
    if end > len(errors) - held:
        raise StepError("the error reaches its rest point only within the held windows")

    # a half-rate disturbance may hold a single move back near the floor,
    # so the start must fall at every window and the rest every two
    half = int(np.flatnonzero(relative <= 0.5)[0])
    if np.any(np.diff(relative[:half + 1]) >= 0):
        raise StepError("the error does not fall steadily from its step")
    if np.any(relative[2:end] >= relative[:end - 2]):
        raise StepError("the error does not fall steadily toward its rest point")

    chosen = np.flatnonzero((relative[:end] <= CEILING) & (relative[:end] >= FLOOR))
    if len(chosen) < FIT_WINDOWS:
        raise StepError(f"only {len(chosen)} windows lie on the decay between "
                        f"{FLOOR} and {CEILING} of the step")
    logs = np.log(relative[chosen])
    slope, intercept = np.polyfit(chosen, logs, 1)
    residual = float(np.sqrt(np.mean((logs - (slope * chosen + intercept)) ** 2)))
    if residual > LOG_RESIDUAL:
        raise StepError(f"the decay's log fit leaves {residual:.3f} rms")
    if slope >= 0:
        raise StepError("the distance to the rest point does not shrink")
    return -1 / slope
