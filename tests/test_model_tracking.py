import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import tracking  # noqa: E402
from model.noise import ModelError  # noqa: E402

LOOP = tracking.Tracking(beta=0.2, n=32, t_ref=6.4e-9, unit=40e-6)


def test_loop_settles_around_the_balance():
    _, applied = tracking.run(LOOP, 32.5, 4096)
    # the applied units average to the balance once the dither runs
    assert np.mean(applied[1024:]) == pytest.approx(32.5, abs=0.05)


def test_loop_pulls_a_distant_start_toward_the_balance():
    _, applied = tracking.run(LOOP, 36.25, 4096, start=30 * 16)
    assert applied[0] == 30
    assert np.mean(applied[-1024:]) == pytest.approx(36.25, abs=0.05)
    _, applied = tracking.run(LOOP, 28.75, 4096, start=34 * 16)
    assert np.mean(applied[-1024:]) == pytest.approx(28.75, abs=0.05)


def test_timing_follows_beta_and_the_unit():
    small, _ = tracking.deterministic_jitter(LOOP, [32.3])
    wide, _ = tracking.deterministic_jitter(LOOP._replace(unit=80e-6), [32.3])
    strong, _ = tracking.deterministic_jitter(LOOP._replace(beta=0.4), [32.3])
    assert wide == pytest.approx(2 * small, rel=0.05)
    assert strong < 0.9 * small
    assert 20e-15 < small < 1e-12


def test_worst_balance_in_both_orders():
    first = tracking.deterministic_jitter(LOOP, [32.02, 32.5])
    second = tracking.deterministic_jitter(LOOP, [32.5, 32.02])
    assert first == second
    rms = {b: tracking.deterministic_jitter(LOOP, [b])[0] for b in (32.02, 32.5)}
    assert first[0] == max(rms.values())
    assert first[1] == max(rms, key=rms.get)


def test_bad_settings_are_refused():
    with pytest.raises(ModelError):
        tracking.run(LOOP._replace(beta=0.0), 32.5, 256)
    with pytest.raises(ModelError):
        tracking.run(LOOP._replace(unit=-1e-6), 32.5, 256)
    with pytest.raises(ModelError):
        tracking.run(LOOP, 70.0, 256)
    with pytest.raises(ModelError):
        tracking.run(LOOP, 32.5, 7)
    with pytest.raises(ModelError):
        tracking.deterministic_jitter(LOOP, [])
