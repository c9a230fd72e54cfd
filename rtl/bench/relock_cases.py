import json
import math
import os
import random
from pathlib import Path

import cocotb
from cocotb.triggers import Event, FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.locking import LockingError, LockingPlant, relock_settings, settle_time

# The model bench passes the corner's measured plant in LACETANK_RELOCK, and
# every entry must be there.
SETTINGS = relock_settings(os.environ.get("LACETANK_RELOCK"))

T_REF_NS = 1e9 / SETTINGS["reference_hz"]
HOME = 64
FRACTION = 0.3
BAND_STEP_UNITS = SETTINGS["band_step_units"]
TOLERANCE = 2e-12

BAND, SLEEP = 2, 8
CONTROL, COARSE, FINE_CODE, BAND_STEP, COUNT_WINDOW = 0, 2, 3, 6, 7

# band search at 2^11 and fine search at 2^13 cycles, as the plan sets them,
# since a relock that fails goes through band search again
PLAN_WINDOWS = (13 << 4) | 11

# clk_half cycles allowed for lock after waking, band search included, and
# held after it so that the error is seen to stay within the tolerance, in a
# run of at least RUN_NS from the exit
LOCK_LIMIT = 150000
HOLD = 100
RUN_NS = 2000.0


class Loop:
    """The plant closed around the logic, with a tank that is valid wake_ns after en_osc rises."""

    def __init__(self, dut, plant, rest, seed):
        self.dut = dut
        self.plant = plant
        self.rest = rest
        self.random = random.Random(seed)
        self.wake_ns = SETTINGS["wake_ns"]
        self.cycle = 0
        self.valid = False
        self.start_phase = None
        self.osc_on_at = 0.0
        self.state = 0
        self.lock = 0
        self.coarse = 0
        self.units = 0
        self.states = []
        self.times = []
        self.errors = []
        self.codes = []
        self.condition = None
        self.deadline = 0
        self.met = False
        self.done = Event()

    async def watch_oscillator(self):
        while True:
            await RisingEdge(self.dut.en_osc)
            self.osc_on_at = get_sim_time("ns")

    async def run(self):
        while True:
            await FallingEdge(self.dut.clk_half)
            self.step()

    def step(self):
        dut = self.dut
        now = get_sim_time("ns")
        self.cycle += 1
        enables = int(dut.enables.value)
        self.state = int(dut.dut.state.value)
        self.lock = int(dut.lock.value)
        coarse = self.coarse = int(dut.coarse.value)
        units = self.units = int(dut.units.value)
        if not self.states or self.states[-1] != self.state:
            self.states.append(self.state)
        if not self.codes or self.codes[-1][1:] != [coarse, units]:
            self.codes.append([round(now, 1), coarse, units])

        running = enables & 0x30 == 0x30
        comparators = bool(enables & 0x02)
        sharing = bool(enables & 0x01)
        if not running:
            self.valid = False
            dut.decisions.value = 0
        else:
            if not self.valid and now >= self.osc_on_at + self.wake_ns:
                self.valid = True
                self.plant.phase = self.random.random() if self.start_phase is None else self.start_phase
            word = 0
            total = 0.0
            for lane in (0, 1):
                self.times.append((now - (1 - lane) * T_REF_NS) * 1e-9)
                if self.valid:
                    error = self.plant.error()
                    residue, polarity, cycles = self.plant.event(coarse, units, sharing)
                    self.errors.append(error - self.rest if sharing else None)
                else:
                    # a tank still starting gives the comparators nothing to decide
                    residue, polarity = self.random.getrandbits(1), self.random.getrandbits(1)
                    cycles = 32.0
                    self.errors.append(None)
                total += cycles
                word |= (residue << lane) | (polarity << (2 + lane))
            dut.decisions.value = word if comparators else 0
            dut.div_half.value = 32e9 / self.plant.reference_hz / total

        if self.condition is not None:
            if self.condition(self):
                self.met = True
                self.condition = None
                self.done.set()
            elif self.cycle >= self.deadline:
                self.met = False
                self.condition = None
                self.done.set()

    async def until(self, condition, limit):
        self.condition = condition
        self.deadline = self.cycle + limit
        self.done.clear()
        # a stopped clk_half must not hang the case
        await First(self.done.wait(), Timer(round(8 * limit * T_REF_NS) + 100, "ns"))
        if not self.done.is_set():
            raise AssertionError(f"clk_half stopped at cycle {self.cycle}, states {self.states}")
        return self.met

    async def cycles(self, count):
        target = self.cycle + count
        await self.until(lambda loop: loop.cycle >= target, count + 1)


async def write(dut, address, value):
    await FallingEdge(dut.clk_half)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await FallingEdge(dut.clk_half)
    dut.reg_we.value = 0


async def sleep(dut, cycles=50):
    # the acknowledge stops clk_half, so it is awaited on its own edge
    dut.standby.value = 1
    await First(RisingEdge(dut.standby_ack), Timer(round(40 * T_REF_NS), "ns"))
    await Timer(1, "ns")
    assert dut.standby_ack.value == 1, "standby not acknowledged"
    await Timer(round(2 * cycles * T_REF_NS), "ns")
    assert dut.en_squarer.value == 0 and int(dut.dut.state.value) == SLEEP


def plant_for(beta, lag, zero, seed):
    unit = SETTINGS["unit_ppm"]
    return LockingPlant(reference_hz=SETTINGS["reference_hz"], beta=beta, lag_ppm=lag,
                        top_ppm=lag + BAND_STEP_UNITS * unit * HOME + unit * (32 + FRACTION),
                        coarse_step_ppm=BAND_STEP_UNITS * unit, unit_ppm=unit,
                        drift_ppm_per_c=SETTINGS["drift_ppm_per_c"], read_delay=SETTINGS["read_delay_s"],
                        residue_zero=zero, tank_jitter=SETTINGS["tank_jitter_s"],
                        window_jitter=SETTINGS["window_jitter_s"], seed=seed)


def record(entry):
    with open(Path(SETTINGS["results"]), "a") as results:
        results.write(json.dumps(entry) + "\n")


@cocotb.test()
@cocotb.parametrize(index=list(range(len(SETTINGS["cases"]))))
async def relock_from_standby(dut, index):
    beta, lag, zero, rest = SETTINGS["cases"][index]
    seed = SETTINGS["seeds"][0] + 100 * index
    loop = Loop(dut, plant_for(beta, lag, zero, seed), rest, seed)

    dut.reference_period.value = T_REF_NS
    dut.div_half.value = T_REF_NS / 2
    dut.squarer_restart.value = SETTINGS["squarer_ns"]
    dut.standby.value = 0
    dut.reg_we.value = 0
    await Timer(1, "ns")
    dut.rst_n.value = 0
    await Timer(30, "ns")
    dut.rst_n.value = 1
    cocotb.start_soon(loop.watch_oscillator())
    cocotb.start_soon(loop.run())
    await loop.cycles(4)

    # The first lock comes from forced codes, as a controller would restore
    # them, since band search has its own cases in the logic bench. The band
    # step is kept, and a relock that fails searches at the plan's windows.
    await write(dut, COUNT_WINDOW, PLAN_WINDOWS)
    await write(dut, BAND_STEP, BAND_STEP_UNITS)
    await place(dut, loop, 0)
    lost = await loop.until(lambda loop: loop.lock == 0, 200)
    assert not lost, "first lock lost"

    # Each start places the target at a fine code, mid-range or near a hop
    # threshold, through forced codes. The temperature then steps by the drift
    # on every sleep, up and back down, so each drift meets every start phase
    # in both directions, and a start that a hop has moved is placed again.
    # Every relock draws its tank noise from its own seed.
    phases = SETTINGS["phases"]
    sweep = [(start, seed, drift, (n + 0.5) / phases, direction)
             for start in SETTINGS["starts"] for seed in SETTINGS["seeds"] for drift in SETTINGS["drifts_ppm"]
             for n in range(phases) for direction in (1, -1)]
    for k, (start, seed, drift, phase, direction) in enumerate(sweep):
        if direction == 1 and (loop.coarse != HOME or abs(loop.units - (32 + start)) > 1):
            await place(dut, loop, start)
        await sleep(dut)
        loop.plant.temperature += direction * drift / SETTINGS["drift_ppm_per_c"]
        loop.plant.noise = random.Random(1000003 * seed + 1009 * index + k)
        loop.random = random.Random(7919 * seed + k)
        loop.start_phase = phase
        loop.states = []
        loop.times, loop.errors, loop.codes = [], [], []
        start_code = [loop.coarse, loop.units]
        exit_ns = get_sim_time("ns")
        dut.standby.value = 0
        relocked = await loop.until(lambda loop: loop.lock == 1, LOCK_LIMIT)
        lock_ns = get_sim_time("ns") - exit_ns
        entry = dict(beta=beta, lag_ppm=lag, rest_ps=rest * 1e12, start=start, start_code=start_code, drift_ppm=direction * drift,
                     direction=direction, seed=seed, phase=phase, lock_ns=lock_ns,
                     relock_ns=None, band_search=BAND in loop.states, states=loop.states[:])
        if relocked and loop.lock == 1:
            # the run lasts RUN_NS at least and HOLD cycles past the lock
            await loop.cycles(max(HOLD, math.ceil((exit_ns + RUN_NS - get_sim_time("ns")) / (2 * T_REF_NS))))
            entry["late"] = [(round(time * 1e9 - exit_ns, 1), None if error is None else round(error * 1e12, 2))
                             for time, error in zip(loop.times, loop.errors)
                             if time >= exit_ns * 1e-9 and (error is None or abs(error) > TOLERANCE)][-12:]
            try:
                entry["relock_ns"] = 1e9 * settle_time(loop.times, loop.errors, exit_ns * 1e-9, TOLERANCE)
            except LockingError as error:
                entry["reason"] = str(error)
        else:
            entry["reason"] = f"no lock within {2 * LOCK_LIMIT} reference cycles"
        entry["codes"] = [[round(time - exit_ns, 1), coarse, units] for time, coarse, units in loop.codes]
        record(entry)
        dut._log.info("relock %d: start %+d, drift %+.0f ppm, seed %d, phase %.3f, lock after %.0f ns, "
                      "within 2 ps after %s ns", k, start, direction * drift, seed, phase, lock_ns,
                      entry["relock_ns"])
        assert entry["relock_ns"] is not None, f"relock {k} failed: {entry['reason']}"


async def place(dut, loop, start):
    """Move the target to mid-range plus start units at the home band, and lock there."""
    loop.plant.top_ppm += loop.plant.offset_ppm(HOME, 32 + start + FRACTION) * -1 + loop.plant.lag_ppm
    # a start along with the force, so that the loop resumes by relock after standby
    await write(dut, CONTROL, 0x15)
    # codes are written only once the loop is in its forced state
    await loop.cycles(2)
    await write(dut, COARSE, HOME)
    await write(dut, FINE_CODE, 32 + start)
    await write(dut, CONTROL, 0x10)
    loop.states = []
    began = loop.cycle
    locked = await loop.until(lambda loop: loop.lock == 1, LOCK_LIMIT)
    assert locked, f"no lock at fine {32 + start}, states {loop.states}"
    assert loop.coarse == HOME and BAND not in loop.states, f"placed through states {loop.states}"
    await loop.cycles(HOLD)
