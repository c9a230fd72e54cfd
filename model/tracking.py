"""Deterministic timing of the tracking loop: the delta-sigma dither and the
bang-bang limit cycle of rtl/tracking_loop.sv, acting on the locked phase.
"""

from typing import NamedTuple

import numpy as np

from model.noise import ModelError

FRACTION_BITS = 4
TOP = 1023


class Tracking(NamedTuple):
    beta: float
    n: int
    t_ref: float
    unit: float
    run_length: int = 4
    latency: int = 3


def check(tracking):
    if not 0 < tracking.beta <= 1:
        raise ModelError(f"beta must lie above 0 and at most 1, not {tracking.beta!r}")
    if not (np.isfinite(tracking.unit) and tracking.unit > 0):
        raise ModelError(f"the fine unit must be positive, not {tracking.unit!r}")
    if tracking.run_length < 1 or tracking.latency < 1 or tracking.n < 1 or tracking.t_ref <= 0:
        raise ModelError("run length, latency, N and the reference period must be positive")
    return tracking


def run(tracking, balance, events, start=None):
    """Timing error (s, late positive) of every output cycle, and the applied units.

    balance is the fine position, in units, at which the oscillator runs at
    exactly N fref. Decisions come in pairs at clk_half, as the deserialiser
    delivers them, and the code they give reaches the bank latency events
    after the newer one.
    """
    check(tracking)
    if events < 8 or events % 2:
        raise ModelError("the run needs an even number of at least 8 events")
    scale = 2 ** FRACTION_BITS
    code = int(round(balance * scale)) if start is None else int(start)
    if not 0 <= code <= TOP or not 0 <= balance <= TOP / scale:
        raise ModelError(f"balance {balance!r} lies outside the fine range")
    run_count, last_slow, accumulator = 0, False, 0
    applied = np.full(events + tracking.latency + 2, code // scale, dtype=float)
    error = 0.0
    before = np.empty(events)
    after = np.empty(events)

    for n in range(events):
        # the tank runs N cycles at the applied frequency, then beta of the error is removed
        offset = -tracking.unit * (applied[n] - balance)
        before[n] = error - offset * tracking.t_ref
        error = (1 - tracking.beta) * before[n]
        after[n] = error

        if n % 2 == 1:
            for slow in (before[n - 1] > 0, before[n] > 0):
                run_count = run_count + 1 if slow == last_slow else 1
                last_slow = slow
                if run_count >= tracking.run_length:
                    run_count = 0
                    code = max(code - 1, 0) if slow else min(code + 1, TOP)
            total = accumulator + code % scale
            accumulator, dither = total % scale, total // scale
            applied[n + tracking.latency:n + tracking.latency + 2] = code // scale + dither

    start_of_cycle = np.concatenate([[0.0], after[:-1]])
    ramp = np.arange(tracking.n) / tracking.n
    cycles = start_of_cycle[:, None] + (before - start_of_cycle)[:, None] * ramp
    return cycles.ravel(), applied[:events]


def deterministic_jitter(tracking, balances, events=4096, settle=1024):
    """Worst rms timing error over the balances, after the first settle events."""
    if not 0 <= settle < events:
        raise ModelError("settle must leave some events")
    balances = np.atleast_1d(np.asarray(balances, dtype=float))
    if len(balances) == 0:
        raise ModelError("no balance given")
    worst = (-1.0, None)
    for balance in balances:
        cycles, _ = run(tracking, balance, events)
        rms = float(np.std(cycles[settle * tracking.n:]))
        if rms > worst[0]:
            worst = (rms, float(balance))
    return worst
