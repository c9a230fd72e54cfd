import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import step  # noqa: E402
from model.locking import correct  # noqa: E402

T_REF = 6.4e-9
PERIOD = T_REF / 32
SLOPE = 40e-6 * T_REF


def geometric(ratio, windows=40, start=30e-12, rest=0.4e-12):
    return rest + (start - rest) * ratio ** np.arange(windows)


# decay measure

def test_geometric_decay():
    assert step.decay_cycles(geometric(0.8), 16) == pytest.approx(-1 / np.log(0.8), rel=2e-3)
    assert step.decay_cycles(geometric(0.7), 16) == pytest.approx(-1 / np.log(0.7), rel=2e-3)


def test_decay_twice_as_long():
    short = step.decay_cycles(geometric(0.8), 16)
    # a ratio of sqrt(0.8) takes exactly twice the cycles
    long = step.decay_cycles(geometric(np.sqrt(0.8), windows=70), 16)
    assert long == pytest.approx(2 * short, rel=5e-3)


def test_early_step_decays_alike():
    late = step.decay_cycles(geometric(0.8), 16)
    early = step.decay_cycles(geometric(0.8, start=-30e-12, rest=-0.4e-12), 16)
    assert early == pytest.approx(late, rel=1e-9)
    assert late > 4


def test_rest_point_comes_from_the_held_windows():
    # a rest point left out of the log would bend the fit and fail it
    errors = geometric(0.8, rest=2e-12)
    assert step.decay_cycles(errors, 16) == pytest.approx(-1 / np.log(0.8), rel=2e-3)


def test_half_rate_disturbance_is_tolerated():
    errors = geometric(0.8) + 0.2e-12 * (-1.0) ** np.arange(40)
    assert step.decay_cycles(errors, 16) == pytest.approx(-1 / np.log(0.8), rel=0.05)


def test_growing_error_fails():
    # an error that runs away from its start, the sign of the loop reversed
    errors = 30e-12 - geometric(0.8, start=30e-12, rest=0)[::-1]
    with pytest.raises(step.StepError):
        step.decay_cycles(errors, 16)
    with pytest.raises(step.StepError):
        step.decay_cycles(geometric(0.8)[::-1], 16)


def test_short_and_garbled_sequences_fail():
    with pytest.raises(step.StepError, match="too few"):
        step.decay_cycles(geometric(0.8, windows=20), 16)
    with pytest.raises(step.StepError, match="finite"):
        step.decay_cycles(np.where(np.arange(40) == 5, np.nan, geometric(0.8)), 16)
    with pytest.raises(step.StepError, match="finite"):
        step.decay_cycles(geometric(0.8).reshape(5, 8), 16)
    with pytest.raises(step.StepError, match="too small"):
        step.decay_cycles(geometric(0.8, start=3e-12), 16)


def test_non_monotonic_start_fails():
    errors = geometric(0.8)
    errors[1] = 31e-12
    with pytest.raises(step.StepError, match="steadily from its step"):
        step.decay_cycles(errors, 16)
    errors = geometric(0.8)
    errors[6] = errors[4] + 0.1e-12
    with pytest.raises(step.StepError, match="steadily toward"):
        step.decay_cycles(errors, 16)


def test_rest_point_not_reached_fails():
    with pytest.raises(step.StepError):
        step.decay_cycles(geometric(0.9, windows=28), 16)
    # settled, then wandering off within the held windows
    errors = geometric(0.7)
    errors[-3:] += 8e-12
    with pytest.raises(step.StepError, match="held"):
        step.decay_cycles(errors, 16)


def test_bent_decay_fails_the_log_fit():
    errors = geometric(0.8)
    errors[7:11] = errors[7]
    errors[7:11] -= np.arange(4) * 0.05e-12
    with pytest.raises(step.StepError):
        step.decay_cycles(errors, 16)


# model step

def test_first_event_follows_the_sharing_map():
    errors = step.phase_step(0.2, PERIOD, SLOPE, 32.0, 512, 30e-12, 28)
    assert errors[0] == 30e-12
    assert errors[1] == pytest.approx(correct(30e-12, 0.2, PERIOD), abs=1e-18)


def test_model_decay_follows_beta():
    low = step.decay_cycles(step.phase_step(0.1, PERIOD, SLOPE, 32.0, 512, 30e-12, 60), 16)
    high = step.decay_cycles(step.phase_step(0.2, PERIOD, SLOPE, 32.0, 512, 30e-12, 40), 16)
    # small errors shrink by (1 - beta) an event
    assert high == pytest.approx(-1 / np.log(0.8), rel=0.1)
    assert low / high == pytest.approx(np.log(0.8) / np.log(0.9), rel=0.05)


def test_model_step_either_way():
    late = step.phase_step(0.2, PERIOD, SLOPE, 32.0, 512, 30e-12, 40)
    early = step.phase_step(0.2, PERIOD, SLOPE, 32.0, 512, -30e-12, 40)
    # the tracking's first step reaches the bank in the period before the seventh window
    assert early[:6] == pytest.approx(-late[:6], abs=1e-18)
    assert early[6] != pytest.approx(-late[6], abs=1e-15)
    assert step.decay_cycles(early, 16) == pytest.approx(step.decay_cycles(late, 16), rel=0.05)


def test_model_rests_at_the_drift_over_beta():
    # a code a quarter unit above balance drifts late by a quarter unit a cycle,
    # and the held errors rest near drift / beta until tracking moves the code
    errors = step.phase_step(0.2, PERIOD, SLOPE, 31.75, 512, 30e-12, 32, run_length=15)
    rest = 0.25 * SLOPE / 0.2
    assert np.mean(errors[16:24]) == pytest.approx(rest, rel=0.2)
    assert np.mean(errors[16:24]) > 0


def test_tracking_steps_toward_the_late_side():
    # a late error decides slow and lowers the code, which pulls the error early
    held = step.phase_step(0.2, PERIOD, SLOPE, 32.0, 512, 30e-12, 40, run_length=15,
                           decision_offset=1.0)
    tracked = step.phase_step(0.2, PERIOD, SLOPE, 32.0, 512, 30e-12, 40, run_length=2)
    assert tracked[-1] < held[-1]


def test_model_rejects_bad_parameters():
    with pytest.raises(step.StepError, match="beta"):
        step.phase_step(0.0, PERIOD, SLOPE, 32.0, 512, 30e-12, 28)
    with pytest.raises(step.StepError, match="positive"):
        step.phase_step(0.2, PERIOD, -SLOPE, 32.0, 512, 30e-12, 28)
    with pytest.raises(step.StepError, match="even"):
        step.phase_step(0.2, PERIOD, SLOPE, 32.0, 512, 30e-12, 27)
    with pytest.raises(step.StepError, match="finite"):
        step.phase_step(0.2, PERIOD, SLOPE, 32.0, 512, np.nan, 28)
    with pytest.raises(step.StepError, match="fine range"):
        step.phase_step(0.2, PERIOD, SLOPE, 70.0, 512, 30e-12, 28)
