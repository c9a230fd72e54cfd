import json
import os
import random
from pathlib import Path

import cocotb
from cocotb.triggers import Event, FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.locking import LockingError, LockingPlant, settle_time

# The model bench passes the corner's measured plant in LACETANK_RELOCK. The
# defaults are the logic bench's plant, for a run by hand.
DEFAULTS = dict(reference_hz=156.25e6, unit_ppm=36.0, drift_ppm_per_c=-12.0, drifts_ppm=[120.0],
                jitter_s=0.2e-12, wake_ns=40.0, squarer_ns=5.0, phases=8, seeds=[1],
                cases=[[0.12, 1800.0], [0.15, 1800.0]], results="relock_results.jsonl")
SETTINGS = {**DEFAULTS, **json.loads(os.environ.get("LACETANK_RELOCK", "{}"))}

T_REF_NS = 1e9 / SETTINGS["reference_hz"]
HOME = 64
FRACTION = 0.3
BAND_STEP_UNITS = 40
TOLERANCE = 2e-12

BAND, SLEEP = 2, 8
CONTROL, BAND_STEP, COUNT_WINDOW = 0, 6, 7

# band search at 2^11 and fine search at 2^13 cycles, as the plan sets them,
# since a relock that fails goes through band search again
PLAN_WINDOWS = (13 << 4) | 11

# clk_half cycles allowed for lock after waking, band search included, and
# held after it so that the error is seen to stay within the tolerance
LOCK_LIMIT = 150000
HOLD = 100


class Loop:
    """The plant closed around the logic, with a tank that is valid wake_ns after en_osc rises."""

    def __init__(self, dut, plant, seed):
        self.dut = dut
        self.plant = plant
        self.random = random.Random(seed)
        self.wake_ns = SETTINGS["wake_ns"]
        self.cycle = 0
        self.valid = False
        self.start_phase = None
        self.osc_on_at = 0.0
        self.state = 0
        self.lock = 0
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
        coarse = int(dut.coarse.value)
        units = int(dut.units.value)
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
                    self.errors.append(error if sharing else None)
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


def plant_for(beta, lag, seed):
    unit = SETTINGS["unit_ppm"]
    return LockingPlant(reference_hz=SETTINGS["reference_hz"], beta=beta, lag_ppm=lag,
                        top_ppm=lag + BAND_STEP_UNITS * unit * HOME + unit * (32 + FRACTION),
                        coarse_step_ppm=BAND_STEP_UNITS * unit, unit_ppm=unit,
                        drift_ppm_per_c=SETTINGS["drift_ppm_per_c"], jitter=SETTINGS["jitter_s"],
                        seed=seed)


def record(entry):
    with open(Path(SETTINGS["results"]), "a") as results:
        results.write(json.dumps(entry) + "\n")


@cocotb.test()
@cocotb.parametrize(index=list(range(len(SETTINGS["cases"]))))
async def relock_from_standby(dut, index):
    beta, lag = SETTINGS["cases"][index]
    seed = SETTINGS["seeds"][0] + 100 * index
    loop = Loop(dut, plant_for(beta, lag, seed), seed)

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

    # cold start with the band step kept
    await write(dut, COUNT_WINDOW, PLAN_WINDOWS)
    await write(dut, BAND_STEP, BAND_STEP_UNITS)
    await write(dut, CONTROL, 0x11)
    locked = await loop.until(lambda loop: loop.lock == 1, LOCK_LIMIT)
    assert locked, f"no first lock, states {loop.states}"
    lost = await loop.until(lambda loop: loop.lock == 0, 200)
    assert not lost, "first lock lost"

    # The temperature steps by the drift on every sleep, up and back down, so
    # each drift meets every start phase in both directions. Every relock
    # draws its tank noise from its own seed.
    phases = SETTINGS["phases"]
    sweep = [(seed, drift, (n + 0.5) / phases, direction)
             for seed in SETTINGS["seeds"] for drift in SETTINGS["drifts_ppm"]
             for n in range(phases) for direction in (1, -1)]
    for k, (seed, drift, phase, direction) in enumerate(sweep):
        await sleep(dut)
        loop.plant.temperature += direction * drift / SETTINGS["drift_ppm_per_c"]
        loop.plant.noise = random.Random(1000003 * seed + 1009 * index + k)
        loop.random = random.Random(7919 * seed + k)
        loop.start_phase = phase
        loop.states = []
        loop.times, loop.errors, loop.codes = [], [], []
        exit_ns = get_sim_time("ns")
        dut.standby.value = 0
        relocked = await loop.until(lambda loop: loop.lock == 1, LOCK_LIMIT)
        lock_ns = get_sim_time("ns") - exit_ns
        entry = dict(beta=beta, lag_ppm=lag, drift_ppm=direction * drift, direction=direction, seed=seed,
                     phase=phase, lock_ns=lock_ns,
                     relock_ns=None, band_search=BAND in loop.states, states=loop.states[:],
                     code=int(dut.units.value),
                     codes=[[round(time - exit_ns, 1), coarse, units] for time, coarse, units in loop.codes])
        if relocked and loop.lock == 1:
            await loop.cycles(HOLD)
            entry["late"] = [(round(time * 1e9 - exit_ns, 1), None if error is None else round(error * 1e12, 2))
                             for time, error in zip(loop.times, loop.errors)
                             if time >= exit_ns * 1e-9 and (error is None or abs(error) > TOLERANCE)][-12:]
            try:
                entry["relock_ns"] = 1e9 * settle_time(loop.times, loop.errors, exit_ns * 1e-9, TOLERANCE)
            except LockingError as error:
                entry["reason"] = str(error)
        else:
            entry["reason"] = f"no lock within {2 * LOCK_LIMIT} reference cycles"
        record(entry)
        dut._log.info("relock %d: drift %+.0f ppm, seed %d, phase %.3f, lock after %.0f ns, "
                      "within 2 ps after %s ns", k, direction * drift, seed, phase, lock_ns, entry["relock_ns"])
        assert entry["relock_ns"] is not None, f"relock {k} failed: {entry['reason']}"
