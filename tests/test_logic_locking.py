import json
import math

import pytest

from model.locking import (LockingError, LockingPlant, correct, lock_range_ppm, relock_settings, rest_error)

REFERENCE = 156.25e6
PERIOD = 1 / (32 * REFERENCE)
T_REF = 1 / REFERENCE


def plant(**settings):
    values = dict(reference_hz=REFERENCE, beta=0.12, lag_ppm=0.0, top_ppm=0.0, coarse_step_ppm=1400.0,
                  unit_ppm=36.0, drift_ppm_per_c=0.0, read_delay=PERIOD / 4, residue_zero=0.0,
                  tank_jitter=0.0, window_jitter=0.0)
    values.update(settings)
    return LockingPlant(**values)


def late(seconds):
    return -seconds / PERIOD


# the map alone

def test_small_error_decays_by_one_less_beta():
    error = 0.2e-12
    for n in range(1, 30):
        error = correct(error, 0.12, PERIOD)
        assert error == pytest.approx(0.2e-12 * 0.88 ** n, rel=1e-4)


def test_large_error_corrects_less_than_beta():
    error = 40e-12
    assert 40e-12 - correct(error, 0.12, PERIOD) < 0.12 * 40e-12 * 0.7
    assert correct(-error, 0.12, PERIOD) == pytest.approx(-correct(error, 0.12, PERIOD))


def test_lock_range():
    assert lock_range_ppm(0.12) == pytest.approx(298.4, abs=0.1)
    with pytest.raises(LockingError):
        rest_error(1.01 * 0.12 * PERIOD / (4 * math.pi), 0.12, PERIOD)


# the plant

def test_held_error_decays_in_the_plant():
    tank = plant(top_ppm=64 * 1400 + 32 * 36, phase=late(0.3e-12))
    for n in range(1, 20):
        tank.event(64, 32)
        assert tank.error() == pytest.approx(0.3e-12 * 0.88 ** n, rel=1e-3)


def test_lag_sets_the_rest_point():
    tank = plant(lag_ppm=150.0)
    for _ in range(400):
        tank.event(0, 0)
    drift = 150e-6 * T_REF
    assert tank.error() == pytest.approx(rest_error(drift, 0.12, PERIOD), rel=1e-6)
    assert tank.error() == pytest.approx(drift / 0.12, rel=0.05)
    assert tank.error() > 0


def test_jitter_is_filtered_as_a_first_order_loop():
    tank = plant(tank_jitter=0.1e-12, seed=5)
    errors = []
    for _ in range(40000):
        errors.append(tank.error())
        tank.event(0, 0)
    rms = math.sqrt(sum(error * error for error in errors[1000:]) / len(errors[1000:]))
    assert rms == pytest.approx(0.1e-12 / math.sqrt(1 - 0.88 ** 2), rel=0.05)
    repeat = plant(tank_jitter=0.1e-12, seed=5)
    for _ in range(100):
        repeat.event(0, 0)
    again = plant(tank_jitter=0.1e-12, seed=5)
    for _ in range(100):
        again.event(0, 0)
    assert repeat.phase == again.phase


def test_slow_tank_reads_slow_on_both_crossings():
    for start in (0.0, 0.5):
        tank = plant(top_ppm=-100.0, phase=start)
        for _ in range(300):
            residue, polarity, _ = tank.event(0, 0)
        assert residue ^ polarity == 1
        assert polarity == int(start == 0.0)


def test_fast_tank_reads_fast_on_both_crossings():
    for start in (0.0, 0.5):
        tank = plant(top_ppm=100.0, phase=start)
        for _ in range(300):
            residue, polarity, _ = tank.event(0, 0)
        assert residue ^ polarity == 0
        assert polarity == int(start == 0.0)


def test_residue_flips_at_its_offset():
    for offset, expected in ((0.0, 0), (0.5e-12, 0), (2e-12, 1)):
        tank = plant(residue_zero=offset, phase=late(1e-12))
        residue, polarity, _ = tank.event(0, 0)
        assert (residue, polarity) == (expected, 1)


def test_polarity_read_past_the_next_crossing_inverts():
    tank = plant(top_ppm=-100.0, read_delay=0.6 * PERIOD)
    for _ in range(300):
        residue, polarity, _ = tank.event(0, 0)
    assert residue ^ polarity == 0


def test_cycles_count_the_locked_and_the_free_running_tank():
    locked = plant(top_ppm=200.0, lag_ppm=150.0)
    counts = [locked.event(0, 0)[2] for _ in range(500)]
    assert sum(counts[100:]) == pytest.approx(32 * 400, abs=1e-6)

    slipping = plant(top_ppm=3000.0, lag_ppm=1000.0)
    counts = [slipping.event(0, 0)[2] for _ in range(4000)]
    assert sum(counts) / 4000 == pytest.approx(32 * (1 + 2000e-6), rel=3e-5)

    free = plant(top_ppm=3000.0, lag_ppm=1000.0)
    counts = [free.event(0, 0, sharing=False)[2] for _ in range(100)]
    assert sum(counts) / 100 == pytest.approx(32 * (1 + 3000e-6), rel=1e-9)


def test_codes_temperature_and_gaps():
    tank = plant(top_ppm=5000.0, coarse_step_ppm=1400.0, unit_ppm=36.0, drift_ppm_per_c=-12.0)
    assert tank.offset_ppm(2, 10) == pytest.approx(5000 - 2800 - 360)
    assert tank.offset_ppm(3, 10) < tank.offset_ppm(2, 10) < tank.offset_ppm(2, 9)
    tank.temperature = 37.0
    assert tank.offset_ppm(2, 10) == pytest.approx(5000 - 2800 - 360 - 120)
    gapped = plant(top_ppm=5000.0, gaps={4: 900.0})
    assert gapped.offset_ppm(4, 0) - gapped.offset_ppm(5, 0) == pytest.approx(1400 + 900)
    assert gapped.offset_ppm(3, 0) - gapped.offset_ppm(4, 0) == pytest.approx(1400)


def test_bad_inputs_fail():
    with pytest.raises(LockingError):
        plant(beta=0.0)
    with pytest.raises(LockingError):
        plant(beta=1.5)
    with pytest.raises(LockingError):
        plant(lag_ppm=float("nan"))
    with pytest.raises(LockingError):
        plant(tank_jitter=-1e-12)
    with pytest.raises(LockingError):
        plant(window_jitter=float("nan"))
    with pytest.raises(LockingError):
        plant(read_delay=0.0)
    with pytest.raises(LockingError):
        plant(residue_zero=0.3 * PERIOD)
    with pytest.raises(LockingError):
        plant().event(128, 0)
    with pytest.raises(LockingError):
        plant().event(0, -1)


def test_window_jitter_is_filtered_like_the_tank_jitter():
    tank = plant(window_jitter=0.1e-12, seed=6)
    errors = []
    for _ in range(40000):
        errors.append(tank.error())
        tank.event(0, 0)
    rms = math.sqrt(sum(error * error for error in errors[1000:]) / len(errors[1000:]))
    # the window's own shift is pulled in by beta, so the tank follows it by beta
    expected = 0.12 * 0.1e-12 / math.sqrt(1 - 0.88 ** 2)
    assert rms == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("name", ["reference_hz", "beta", "lag_ppm", "top_ppm", "coarse_step_ppm", "unit_ppm",
                                  "drift_ppm_per_c", "read_delay", "residue_zero", "tank_jitter",
                                  "window_jitter"])
def test_a_missing_input_stops_the_plant(name):
    values = dict(reference_hz=REFERENCE, beta=0.12, lag_ppm=0.0, top_ppm=0.0, coarse_step_ppm=1400.0,
                  unit_ppm=36.0, drift_ppm_per_c=0.0, read_delay=PERIOD / 4, residue_zero=0.0,
                  tank_jitter=0.0, window_jitter=0.0)
    del values[name]
    with pytest.raises(TypeError):
        LockingPlant(**values)
    values[name] = None
    with pytest.raises(LockingError):
        LockingPlant(**values)


# relock sweep settings

SETTINGS = dict(reference_hz=153.125e6, unit_ppm=40.0, drift_ppm_per_c=-2.2, drifts_ppm=[0.0, 40.0],
                tank_jitter_s=0.08e-12, window_jitter_s=0.3e-12, wake_ns=19.4, squarer_ns=11.9,
                read_delay_s=48e-12, phases=6, seeds=[7], cases=[[0.2, 98.0, 1.3e-12, 1.4e-12]],
                band_step_units=40, starts=[0, 22, -22], results="relock.jsonl")


def test_relock_settings_read_back():
    settings = relock_settings(json.dumps(SETTINGS))
    assert settings == SETTINGS


@pytest.mark.parametrize("name", sorted(SETTINGS))
def test_relock_settings_stop_on_a_missing_input(name):
    settings = {key: value for key, value in SETTINGS.items() if key != name}
    with pytest.raises(LockingError):
        relock_settings(json.dumps(settings))


def test_relock_settings_stop_on_garbled_text_or_cases():
    for text in (None, "", "{", json.dumps(SETTINGS)[:-5], "[1, 2]"):
        with pytest.raises(LockingError):
            relock_settings(text)
    for cases in ([], [[0.2, 98.0, 1.3e-12]], [[0.2, 98.0, None, 1.4e-12]], [[0.2, float("nan"), 1e-12, 1e-12]]):
        with pytest.raises(LockingError):
            relock_settings(json.dumps(dict(SETTINGS, cases=cases)))
