import random

import cocotb
from cocotb.triggers import Event, FallingEdge, First, RisingEdge, Timer

from lacetank.locking import held_code_term, rest_point
from model.locking import LockingPlant, lock_range_ppm

REFERENCE = 156.25e6
T_REF_NS = 1e9 / REFERENCE
COARSE_STEP = 1400.0
UNIT = 36.0
HOME = 60
KNOWN_STEP = round(COARSE_STEP / UNIT)
JITTER = 0.2e-12
WINDOW_JITTER = 0.3e-12
READ_DELAY = 0.25 / (32 * REFERENCE)
RESIDUE_ZERO = 1.3e-12
# errors are taken against the rest point, the residue's zero moved out by the
# held-code term of the tracking gear
REST = rest_point(RESIDUE_ZERO, held_code_term(UNIT * 1e-6, 0.15, 1 / (32 * REFERENCE)))

OFF, WAKE, BAND, FINE, STEP, ACQUIRE, TRACK, ENTER, SLEEP, FAIL, FORCED = range(11)

CONTROL, STATUS, COARSE, FINE_CODE, GAIN, LOCK, BAND_STEP, COUNT_WINDOW, LOSS_COUNT, REFUSED = range(10)

# Band search at 2^10 and fine search at 2^12 cycles keep the bench within its time. Most
# cases start with the band step written and kept, and the case that measures it runs
# at the plan's windows.
SHORT_WINDOWS = (12 << 4) | 10
PLAN_WINDOWS = (13 << 4) | 11


def plant_for(position, lag, beta=0.15, temperature=27.0, reference=REFERENCE, read_delay=READ_DELAY,
              unit=UNIT, **settings):
    """A plant whose target lies at coarse HOME + position with the fine code at mid-range."""
    top = lag + COARSE_STEP * (HOME + position) + unit * 32
    return LockingPlant(reference_hz=reference, beta=beta, lag_ppm=lag, top_ppm=top,
                        coarse_step_ppm=COARSE_STEP, unit_ppm=unit, drift_ppm_per_c=-12.0,
                        temperature=temperature, read_delay=read_delay, residue_zero=RESIDUE_ZERO,
                        tank_jitter=JITTER, window_jitter=WINDOW_JITTER, **settings)


class Loop:
    """The plant closed around the logic, two reference events for each clk_half cycle."""

    def __init__(self, dut, plant, seed):
        self.dut = dut
        self.plant = plant
        self.random = random.Random(seed)
        self.cycle = 0
        self.oscillating = False
        self.state = OFF
        self.lock = 0
        self.coarse = 0
        self.units = 0
        self.errors = []
        self.instants = []
        self.false_locks = 0
        self.broken_codes = 0
        self.states = []
        self.flips = []
        self.ramp_ppm = 0.0
        self.start_phase = None
        self.applied = (None, None)
        self.applied_at = 0
        self.collected = 0
        self.watching = False
        self.follows = []
        self.pending_follow = False
        self.slip_after_step = False
        self.condition = None
        self.deadline = 0
        self.met = False
        self.done = Event()

    async def run(self):
        while True:
            await FallingEdge(self.dut.clk_half)
            self.step()

    def step(self):
        dut = self.dut
        self.cycle += 1
        enables = int(dut.enables.value)
        self.state = int(dut.dut.state.value)
        self.lock = int(dut.lock.value)
        self.coarse = int(dut.coarse.value)
        self.units = int(dut.units.value)
        if not int(dut.thermometer.value):
            self.broken_codes += 1
        if not self.states or self.states[-1] != self.state:
            self.states.append(self.state)
        if self.watching:
            self.watch_follow()

        self.plant.top_ppm += self.ramp_ppm
        running = enables & 0x30 == 0x30
        comparators = bool(enables & 0x02)
        sharing = bool(enables & 0x01)
        if not running:
            self.oscillating = False
            dut.decisions.value = 0
        else:
            if not self.oscillating:
                self.plant.phase = self.random.random() if self.start_phase is None else self.start_phase
                self.oscillating = True
            word = 0
            total = 0.0
            for lane in (0, 1):
                error = self.plant.error()
                residue, polarity, cycles = self.plant.event(self.coarse, self.units, sharing)
                total += cycles
                if self.flips and self.flips.pop(0):
                    polarity ^= 1
                word |= (residue << lane) | (polarity << (2 + lane))
                self.errors.append(error - REST if sharing else None)
                self.instants.append(2 * self.cycle + lane)
            dut.decisions.value = word if comparators else 0
            dut.div_half.value = 32e9 / self.plant.reference_hz / total
            if self.lock and not self.holdable():
                self.false_locks += 1

        if self.condition is not None:
            if self.condition(self):
                self.met = True
                self.condition = None
                self.done.set()
            elif self.cycle >= self.deadline:
                self.met = False
                self.condition = None
                self.done.set()

    def watch_follow(self):
        """Cycles from each code change in acquisition to the first residue bit counted after it."""
        codes = (self.coarse, int(self.dut.dut.code.value))
        collected = int(self.dut.dut.collected.value)
        if codes != self.applied:
            self.applied = codes
            self.applied_at = self.cycle
            self.pending_follow = self.state == ACQUIRE
            # an inverted polarity in the second lane two cycles on ends as a slip at once
            if self.slip_after_step and self.state == ACQUIRE:
                self.flips = [False, False, False, True]
        elif collected == 1 and self.collected == 0 and self.state == ACQUIRE and self.pending_follow:
            self.follows.append(self.cycle - self.applied_at)
            self.pending_follow = False
        self.collected = collected

    def holdable(self):
        """True when the tank can be held at its present codes."""
        drift = self.plant.offset_ppm(self.coarse, self.units) - self.plant.lag_ppm
        return abs(drift) <= lock_range_ppm(self.plant.beta)

    def drift_ppm(self, coarse=None, units=None):
        coarse = self.coarse if coarse is None else coarse
        units = self.units if units is None else units
        return self.plant.offset_ppm(coarse, units) - self.plant.lag_ppm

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

    def mean_error_ps(self, events):
        recent = [abs(error) for error in self.errors[-events:] if error is not None]
        if len(recent) < events:
            raise AssertionError("sharing was off during the held cycles")
        return 1e12 * sum(recent) / len(recent)


async def write(dut, address, value):
    await FallingEdge(dut.clk_half)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await FallingEdge(dut.clk_half)
    dut.reg_we.value = 0


async def read(dut, address):
    await FallingEdge(dut.clk_half)
    dut.reg_addr.value = address
    await Timer(1, "ns")
    return int(dut.reg_rdata.value)


async def power_up(dut, plant, seed, windows=SHORT_WINDOWS, start=True, keep_step=True):
    dut.reference_period.value = 1e9 / plant.reference_hz
    dut.div_half.value = 0.5e9 / plant.reference_hz
    dut.reference_on.value = 1
    dut.standby.value = 0
    dut.reg_we.value = 0
    await Timer(1, "ns")
    dut.rst_n.value = 0
    await Timer(30, "ns")
    dut.rst_n.value = 1
    plant.noise.seed(seed + 1000)
    loop = Loop(dut, plant, seed)
    cocotb.start_soon(loop.run())
    await loop.cycles(4)
    await write(dut, COUNT_WINDOW, windows)
    if keep_step:
        await write(dut, BAND_STEP, KNOWN_STEP)
    if start:
        await write(dut, CONTROL, 0x11 if keep_step else 0x01)
    return loop


async def settle_in_lock(loop, cycles=300):
    """Hold lock for a while and return the mean timing error over the last 64 events."""
    held = await loop.until(lambda loop: loop.lock == 0, cycles)
    assert not held, f"lock lost at cycle {loop.cycle}"
    return loop.mean_error_ps(64)


async def cold_lock(dut, loop, limit=90000):
    locked = await loop.until(lambda loop: loop.lock == 1 or loop.state == FAIL, limit)
    assert locked and loop.lock == 1, f"no lock after {loop.cycle} cycles, states {loop.states}"
    assert loop.false_locks == 0
    assert loop.broken_codes == 0


# cold start

# position across a coarse step, window lag in ppm and beta
COLD_STARTS = [(0.0, 1800, 0.15), (0.2, 1800, 0.15), (0.4, 1800, 0.15), (0.6, 1800, 0.15),
               (0.8, 1800, 0.15), (0.3, 1000, 0.15), (0.7, 1000, 0.12), (0.3, 2440, 0.12),
               (0.7, 2440, 0.15)]


@cocotb.test()
@cocotb.parametrize(case=COLD_STARTS)
async def cold_start(dut, case):
    position, lag, beta = case
    loop = await power_up(dut, plant_for(position, lag, beta), seed=int(100 * position) + lag)
    await cold_lock(dut, loop)
    assert await read(dut, STATUS) & 0x02 == 0, "cal_fail set"
    error = await settle_in_lock(loop)
    dut._log.info("locked at cycle %d, mean error %.2f ps", loop.cycle, error)
    assert error < 3.0, f"mean error {error:.2f} ps in lock"
    assert abs(loop.drift_ppm()) < lock_range_ppm(beta)


@cocotb.test()
@cocotb.parametrize(reference=[153.125e6, 159.375e6])
async def cold_start_reference_ends(dut, reference):
    loop = await power_up(dut, plant_for(0.5, 1800, reference=reference), seed=int(reference / 1e5))
    await cold_lock(dut, loop)
    error = await settle_in_lock(loop)
    assert error < 3.0, f"mean error {error:.2f} ps in lock"


@cocotb.test()
async def band_step_measured(dut):
    loop = await power_up(dut, plant_for(0.5, 1800), seed=12, windows=PLAN_WINDOWS,
                          keep_step=False)
    await cold_lock(dut, loop, limit=400000)
    assert STEP in loop.states
    step = await read(dut, BAND_STEP)
    dut._log.info("band step %d units against %.2f", step, COARSE_STEP / UNIT)
    assert abs(step - COARSE_STEP / UNIT) <= 2, f"band step {step} units"


@cocotb.test()
async def cold_start_plan_windows(dut):
    """With the plan's windows the fine search ends within 150 ppm."""
    loop = await power_up(dut, plant_for(0.5, 1800), seed=11, windows=PLAN_WINDOWS)
    found = await loop.until(lambda loop: loop.state == ACQUIRE, 80000)
    assert found, f"no fine code after {loop.cycle} cycles, states {loop.states}"
    drift = loop.drift_ppm()
    dut._log.info("fine search ended %.0f ppm off", drift)
    assert abs(drift) <= 150, f"fine search ended {drift:.0f} ppm off"
    await cold_lock(dut, loop, limit=120000)


# calibration that can't succeed

@cocotb.test()
async def unreachable_above_range(dut):
    plant = plant_for(0.0, 1800)
    plant.top_ppm = plant.lag_ppm - 3000.0
    loop = await power_up(dut, plant, seed=21)
    failed = await loop.until(lambda loop: loop.state == FAIL, 90000)
    assert failed, f"no cal_fail after {loop.cycle} cycles, states {loop.states}"
    status = await read(dut, STATUS)
    assert status & 0x03 == 0x02
    assert dut.en_osc.value == 0 and dut.en_share.value == 0
    await loop.cycles(200)
    assert loop.state == FAIL and loop.lock == 0


@cocotb.test()
async def unreachable_below_range(dut):
    plant = plant_for(0.0, 1800)
    plant.top_ppm = plant.lag_ppm + COARSE_STEP * 127 + UNIT * 63 + 3000.0
    loop = await power_up(dut, plant, seed=23)
    failed = await loop.until(lambda loop: loop.state == FAIL, 90000)
    assert failed, f"no cal_fail after {loop.cycle} cycles, states {loop.states}"
    assert await read(dut, STATUS) & 0x03 == 0x02
    assert loop.coarse == 127


@cocotb.test()
async def lock_never_declared(dut):
    # a polarity read past the next crossing steps every decision the wrong way
    loop = await power_up(dut, plant_for(0.5, 1800, read_delay=0.6 / (32 * REFERENCE)), seed=24)
    failed = await loop.until(lambda loop: loop.state == FAIL or loop.lock == 1, 120000)
    assert failed and loop.state == FAIL, f"states {loop.states}, lock {loop.lock}"
    assert loop.states.count(BAND) == 2, f"states {loop.states}"
    assert await read(dut, STATUS) & 0x03 == 0x02


@cocotb.test()
async def unreachable_in_a_gap(dut):
    # a gap of 2500 ppm after code 60 leaves the target 600 ppm beyond the bottom of band 60
    # and 1032 ppm above the top of band 61
    plant = plant_for(0.0, 1800, gaps={HOME: 2500.0})
    plant.top_ppm += UNIT * 31 + 600.0
    loop = await power_up(dut, plant, seed=22)
    failed = await loop.until(lambda loop: loop.state == FAIL or loop.lock == 1, 90000)
    assert failed and loop.state == FAIL, f"states {loop.states}, lock {loop.lock}"
    assert await read(dut, STATUS) & 0x02 == 0x02


# standby

async def sleep(dut, loop, cycles=50):
    # the acknowledge stops clk_half, so it is awaited on its own edge
    dut.standby.value = 1
    await First(RisingEdge(dut.standby_ack), Timer(round(40 * T_REF_NS), "ns"))
    await Timer(1, "ns")
    assert dut.standby_ack.value == 1, "standby not acknowledged"
    assert dut.en_osc.value == 0 and dut.en_share.value == 0 and dut.bias_low_power.value == 1
    await Timer(round(2 * cycles * T_REF_NS), "ns")
    assert dut.en_squarer.value == 0 and int(dut.dut.state.value) == SLEEP


async def wake(dut, loop):
    dut.standby.value = 0
    await Timer(1, "ns")
    assert dut.en_squarer.value == 1 and dut.bias_low_power.value == 0


# Temperatures before and after the sleep, drift in ppm/C, and whether the
# loop must fall back to band search. A wake 120 C away at -12 ppm/C moves the
# tank by about a coarse step, which relock may follow through the band hop
# or leave to band search, while one 145 C away at -35 ppm/C moves it by
# nearly four.
WAKES = [(-30.0, 90.0, -12.0, None), (-40.0, 105.0, -35.0, True)]


@cocotb.test()
@cocotb.parametrize(case=WAKES)
async def wake_from_cold_to_hot(dut, case):
    cold, hot, drift, band = case
    loop = await power_up(dut, plant_for(0.4, 1800, temperature=cold), seed=31)
    loop.plant.drift_ppm_per_c = drift
    await cold_lock(dut, loop)
    await settle_in_lock(loop, 100)
    await sleep(dut, loop)
    loop.plant.temperature = hot
    loop.states = []
    await wake(dut, loop)
    # the tank slips at first, so no lock may be declared until it can be held
    back = await loop.until(lambda loop: loop.lock == 1, 20000)
    assert back, f"no lock again, states {loop.states}"
    assert loop.false_locks == 0
    if band is not None:
        assert (BAND in loop.states) == band, f"states {loop.states} after waking {hot - cold:g} C away"
    dut._log.info("lock again through states %s", loop.states)
    assert loop.holdable()
    await settle_in_lock(loop, 200)


# Temperature step over the sleep, drift in ppm/C, beta and the tank's start
# phase. At -40 ppm/C a 10 C step is 11 units, beyond the lock range at beta
# 0.15, so the tank slips at first. The last cases start 5 units away at beta
# 0.12 near both unstable points, which the tank may cross during the capture.
DRIFTS = [(10.0, -12.0, 0.15, None), (-10.0, -12.0, 0.15, None), (10.0, -40.0, 0.15, None),
          (-10.0, -40.0, 0.15, None)] + [(15.0, -12.0, 0.12, start)
                                         for start in (0.22, 0.25, 0.28, 0.72, 0.75, 0.78)]

# the specification's relock time, as reference cycles from the exit
RELOCK_CYCLES = 156

# The follow register's reset value, and the cycles from a code change to the
# first residue bit counted after a full follow, and after the 3F+1 cycles that
# follow each step of a cold acquisition but the last.
FOLLOW = 4
FOLLOWED = FOLLOW + 1
COLD_FOLLOWED = 3 * FOLLOW + 2


@cocotb.test()
@cocotb.parametrize(case=DRIFTS)
async def relock_after_small_drift(dut, case):
    step, drift, beta, start = case
    loop = await power_up(dut, plant_for(0.0, 1800, beta=beta), seed=32 + int(step))
    loop.plant.drift_ppm_per_c = drift
    await cold_lock(dut, loop)
    await settle_in_lock(loop, 100)
    # the codes are read once frozen, since tracking runs until standby entry
    await sleep(dut, loop)
    coarse = int(dut.coarse.value)
    code = int(dut.dut.code.value)
    loop.plant.temperature += step
    loop.start_phase = start
    loop.states = []
    loop.watching = True
    up = loop.drift_ppm() > 0
    await wake(dut, loop)
    woke = loop.cycle
    events = len(loop.errors)
    moved = await loop.until(lambda loop: int(loop.dut.dut.code.value) != code, 400)
    assert moved, "relock never stepped"
    first = int(dut.dut.code.value)
    if start is not None:
        assert (first > code) == up, (f"first relock step from {code} to {first} with the target "
                                      f"{'up' if up else 'down'}, states {loop.states}")
    relocked = await loop.until(lambda loop: loop.lock == 1 or loop.state == BAND, 800)
    assert relocked and loop.lock == 1, f"states {loop.states}"
    assert BAND not in loop.states and loop.coarse == coarse
    assert loop.false_locks == 0
    assert min(loop.follows) >= FOLLOWED, f"cycles from a step to its first vote: {loop.follows}"
    error = await settle_in_lock(loop, 100)
    assert error < 3.0

    # every reference cycle before the first window with sharing counts as late
    late = [n for n, error in enumerate(loop.errors[events:]) if error is None or abs(error) > 2e-12]
    assert not late or events + late[-1] + 1 < len(loop.errors), "error beyond 2 ps at the last event"
    first = loop.instants[events + late[-1] + 1] if late else loop.instants[events]
    within = first - 2 * woke
    dut._log.info("error within 2 ps %d reference cycles after waking", within)
    assert within <= RELOCK_CYCLES, f"error beyond 2 ps until {within} reference cycles after waking"


# The relock miss recorded at ss: beta 0.165 and a drift of 159.5 ppm, four
# units of 39.875 ppm, at 153.125 MHz. The miss stepped 8 units up, then 4
# more the same way, because the first step was decided while the phase was
# still far out, where the pull is a third of its small-signal value, and the
# phase had not followed it when the next vote was counted. The start phases
# lie near both unstable points, where the capture lingers.
MISS_REFERENCE = 153.125e6
MISS_UNIT = 39.875
MISS_DRIFT = 159.5
MISS_PHASES = [0.235, 0.245, 0.255, 0.265, 0.735, 0.745, 0.755, 0.765]
MISS_CYCLES = 153


def steps_past_target(codes, target):
    """Steps of a unit or more that move a code already past the target further away."""
    wrong = []
    for before, after in zip(codes, codes[1:]):
        if abs(after - before) < 1:
            continue
        if (before - target) * (after - before) > 0 and abs(before - target) > 0.5:
            wrong.append((before, after))
    return wrong


@cocotb.test()
async def relock_recorded_miss(dut):
    plant = plant_for(0.0, 1800, beta=0.165, reference=MISS_REFERENCE, unit=MISS_UNIT)
    loop = await power_up(dut, plant, seed=81)
    await cold_lock(dut, loop)
    await settle_in_lock(loop, 100)
    misses = []
    for k, phase in enumerate(MISS_PHASES):
        for direction in (1, -1):
            await sleep(dut, loop, 20)
            loop.plant.temperature -= direction * MISS_DRIFT / 12.0
            # the code at which the tank rests with its error at the rest point
            target = 32 + (loop.drift_ppm(units=32) + 1e6 * plant.beta * REST * MISS_REFERENCE) / MISS_UNIT
            loop.start_phase = phase
            loop.states = []
            codes = [int(dut.dut.code.value) / 16]
            events = len(loop.errors)
            await wake(dut, loop)
            woke = loop.cycle

            def record_code(loop):
                code = int(loop.dut.dut.code.value) / 16
                if code != codes[-1]:
                    codes.append(code)
                return loop.lock == 1 or loop.state == BAND

            relocked = await loop.until(record_code, 1500)
            assert relocked and loop.lock == 1, f"phase {phase}: states {loop.states}"
            await settle_in_lock(loop, 100)
            late = [n for n, error in enumerate(loop.errors[events:]) if error is None or abs(error) > 2e-12]
            first = loop.instants[events + late[-1] + 1] if late else loop.instants[events]
            within = first - 2 * woke
            wrong = steps_past_target(codes, target)
            dut._log.info("start phase %.3f, drift %+.1f ppm: codes %s toward %.2f, within 2 ps after %d cycles",
                          phase, direction * MISS_DRIFT, codes, target, within)
            if wrong or within > MISS_CYCLES:
                misses.append((phase, direction, wrong, within))
    assert not misses, f"steps past the target or late relocks: {misses}"


async def lock_at(dut, loop, units, target):
    """Move the target to the fine code given, force the codes near it and lock again."""
    loop.plant.top_ppm -= loop.drift_ppm(units=target)
    await write(dut, CONTROL, 0x04)
    await write(dut, FINE_CODE, units)
    await write(dut, CONTROL, 0x00)
    locked = await loop.until(lambda loop: loop.lock == 1, 3000)
    assert locked, f"no lock at fine {units}, states {loop.states}"


@cocotb.test()
@cocotb.parametrize(end=["high", "low"])
async def standby_hop(dut, end):
    loop = await power_up(dut, plant_for(0.5, 1800), seed=41 if end == "high" else 42)
    await cold_lock(dut, loop)
    step = await read(dut, BAND_STEP)
    coarse = loop.coarse
    # one unit beyond the hop threshold, and clear of the end codes during acquisition
    far = 32 + step // 2 + 3 if end == "high" else 32 - step // 2 - 3
    await lock_at(dut, loop, far, far + (0.5 if end == "high" else -0.5))
    assert loop.coarse == coarse, "hopped before standby"
    codes = []
    for _ in range(4):
        await sleep(dut, loop, 20)
        await wake(dut, loop)
        relocked = await loop.until(lambda loop: loop.lock == 1, 1500)
        assert relocked, f"no relock, states {loop.states}"
        await settle_in_lock(loop, 60)
        codes.append((loop.coarse, loop.units))
    hopped = coarse + (1 if end == "high" else -1)
    assert [code[0] for code in codes] == [hopped] * 4, f"coarse codes {codes} from {coarse}"
    assert all(abs(code[1] - 32) <= step // 2 + 2 for code in codes)


@cocotb.test()
async def end_code_hop(dut):
    loop = await power_up(dut, plant_for(0.5, 1800), seed=43)
    await cold_lock(dut, loop)
    coarse = loop.coarse
    # a tank slowing by 2400 ppm over 6000 cycles, which tracking can follow, drives the
    # fine code to its lower end
    loop.ramp_ppm = -2400.0 / 6000
    codes = []
    for _ in range(60):
        await loop.cycles(100)
        codes.append((loop.coarse, loop.units, loop.lock))
    loop.ramp_ppm = 0.0
    dut._log.info("coarse, fine and lock every 100 cycles: %s", codes)
    assert [code[0] for code in codes].count(coarse - 1) > 0, f"no hop: {codes}"
    hops = sum(1 for before, after in zip(codes, codes[1:]) if before[0] != after[0])
    assert hops == 1, f"codes {codes}"
    assert loop.false_locks == 0
    relocked = await loop.until(lambda loop: loop.lock == 1, 3000)
    assert relocked and await read(dut, LOSS_COUNT) <= 1
    error = await settle_in_lock(loop, 200)
    assert error < 3.0


@cocotb.test()
async def standby_during_repeated_band_search(dut):
    # every polarity read lands past the next crossing until the loop has gone back to band search
    plant = plant_for(0.5, 1800, read_delay=0.6 / (32 * REFERENCE))
    loop = await power_up(dut, plant, seed=25)
    again = await loop.until(lambda loop: loop.states.count(BAND) == 2, 120000)
    assert again, f"no second band search, states {loop.states}"
    assert int(dut.dut.calibrated.value) == 0, "calibrated kept while the band is searched again"
    await loop.cycles(20)
    await sleep(dut, loop, 20)
    loop.plant.read_delay = READ_DELAY
    loop.states = []
    await wake(dut, loop)
    await loop.cycles(10)
    assert loop.states[:3] == [SLEEP, WAKE, BAND], f"states {loop.states} after the exit"
    locked = await loop.until(lambda loop: loop.lock == 1 or loop.state == FAIL, 90000)
    assert locked and loop.lock == 1, f"states {loop.states}"
    assert await read(dut, STATUS) & 0x02 == 0, "cal_fail set"


# acquisition

# The second run inverts one polarity read two cycles after every step in
# acquisition, which the residue contradicts at once, so the slip wait ends
# before the step's follow.
@cocotb.test()
@cocotb.parametrize(slips=[False, True])
async def acquisition_from_six_units_off(dut, slips):
    plant = plant_for(0.0, 1800, beta=0.12)
    plant.top_ppm += 6.25 * UNIT
    loop = await power_up(dut, plant, seed=51, start=False)
    await write(dut, CONTROL, 0x04)
    await write(dut, COARSE, HOME)
    await write(dut, FINE_CODE, 32)
    await loop.cycles(4)
    assert loop.coarse == HOME and loop.units == 32
    loop.slip_after_step = slips
    loop.watching = True
    await write(dut, CONTROL, 0x00)
    released = loop.cycle
    stepped = await loop.until(lambda loop: len(loop.follows) >= 4, 600)
    loop.slip_after_step = False
    assert stepped, f"states {loop.states}, follows {loop.follows}"
    dut._log.info("cycles from each step to its first vote: %s", loop.follows)
    assert min(loop.follows[:4]) >= COLD_FOLLOWED, f"follows {loop.follows}"
    locked = await loop.until(lambda loop: loop.lock == 1, 600)
    assert locked, f"no lock, states {loop.states}"
    dut._log.info("acquisition took %d reference cycles", 2 * (loop.cycle - released))
    assert loop.false_locks == 0
    error = await settle_in_lock(loop, 200)
    assert error < 2.0, f"mean error {error:.2f} ps"
    assert abs(loop.units - 38.25) <= 2


@cocotb.test()
async def polarity_glitch(dut):
    loop = await power_up(dut, plant_for(0.3, 1800), seed=55)
    await cold_lock(dut, loop)
    await settle_in_lock(loop, 50)
    # one inverted read is two changes, within the limit
    loop.flips = [True]
    await settle_in_lock(loop, 100)
    assert await read(dut, LOSS_COUNT) == 0
    # four alternate inverted reads are eight changes
    loop.flips = [True, False] * 4
    lost = await loop.until(lambda loop: loop.lock == 0, 100)
    assert lost, "lock held through eight polarity changes"
    assert await read(dut, LOSS_COUNT) == 1
    relocked = await loop.until(lambda loop: loop.lock == 1, 3000)
    assert relocked, f"no relock, states {loop.states}"


# reference

@cocotb.test()
async def reference_stopped(dut):
    loop = await power_up(dut, plant_for(0.3, 1800), seed=61)
    await cold_lock(dut, loop)
    await settle_in_lock(loop, 50)
    assert dut.ref_lost.value == 0
    dut.div_half.value = T_REF_NS * 32 / (64 + 64e-6 * loop.plant.offset_ppm(loop.coarse, loop.units))
    dut.reference_on.value = 0
    await Timer(200, "ns")
    assert dut.lock.value == 0, "lock held with the reference stopped"
    assert dut.ref_lost.value == 1
    await Timer(500, "ns")
    assert dut.lock.value == 0 and dut.ref_lost.value == 1
    loop.plant.phase = 0.37
    dut.reference_on.value = 1
    await loop.cycles(10)
    status = await read(dut, STATUS)
    assert status & 0x04, "reference lost not in status"
    assert await read(dut, LOSS_COUNT) == 1
    relocked = await loop.until(lambda loop: loop.lock == 1, 3000)
    assert relocked, f"no relock, states {loop.states}"
    await write(dut, STATUS, 0x04)
    assert await read(dut, STATUS) & 0x04 == 0


# registers

@cocotb.test()
async def register_access(dut):
    loop = await power_up(dut, plant_for(0.0, 1800), seed=71, windows=PLAN_WINDOWS, start=False,
                          keep_step=False)
    expected = {CONTROL: 0x00, GAIN: 0x44, LOCK: 0x19, BAND_STEP: 40, COUNT_WINDOW: PLAN_WINDOWS,
                LOSS_COUNT: 0, COARSE: 64, FINE_CODE: 32}
    for address, value in expected.items():
        got = await read(dut, address)
        assert got == value, f"register {address} reads {got:#x} after reset, not {value:#x}"
    assert await read(dut, STATUS) == 0
    for address, value in ((GAIN, 0x53), (LOCK, 0x6a), (BAND_STEP, 37), (COUNT_WINDOW, 0xca)):
        await write(dut, address, value)
        got = await read(dut, address)
        assert got == value, f"register {address} reads {got:#x} after writing {value:#x}"
    # codes are written only when forced
    await write(dut, COARSE, 17)
    assert await read(dut, COARSE) == 64
    await write(dut, CONTROL, 0x04)
    await write(dut, COARSE, 17)
    await write(dut, FINE_CODE, 50)
    await loop.cycles(2)
    assert await read(dut, COARSE) == 17 and await read(dut, FINE_CODE) == 50
    assert (await read(dut, STATUS)) >> 4 == FORCED
    assert dut.en_osc.value == 1 and dut.en_share.value == 1
    # status and unused addresses ignore writes
    await write(dut, STATUS, 0xff)
    await write(dut, 12, 0xff)
    assert await read(dut, 12) == 0
    assert (await read(dut, STATUS)) & 0x0f == 0
    await write(dut, CONTROL, 0x02)
    assert await read(dut, CONTROL) == 0x02
    await loop.cycles(8)
    assert (await read(dut, STATUS)) >> 4 == SLEEP
    await write(dut, CONTROL, 0x00)
    await loop.cycles(2)
    assert (await read(dut, STATUS)) >> 4 != SLEEP


@cocotb.test()
async def zero_follow_refused(dut):
    loop = await power_up(dut, plant_for(0.0, 1800), seed=72, start=False)
    await write(dut, GAIN, 0x63)
    await write(dut, GAIN, 0x50)
    assert await read(dut, GAIN) == 0x63, "a follow of zero was taken"
    assert await read(dut, REFUSED) == 0x01
    await write(dut, REFUSED, 0x02)
    assert await read(dut, REFUSED) == 0x01, "the wrong bit cleared"
    await write(dut, REFUSED, 0x01)
    assert await read(dut, REFUSED) == 0x00
    await write(dut, GAIN, 0x45)
    assert await read(dut, GAIN) == 0x45 and await read(dut, REFUSED) == 0x00


@cocotb.test()
async def start_refused_in_standby_entry(dut):
    loop = await power_up(dut, plant_for(0.3, 1800), seed=73)
    await cold_lock(dut, loop)
    await settle_in_lock(loop, 50)
    assert await read(dut, REFUSED) == 0x00
    coarse, units = loop.coarse, loop.units

    # standby by register keeps clk_half running, and a start in its entry is refused
    dut.reg_addr.value = CONTROL
    dut.reg_wdata.value = 0x12
    dut.reg_we.value = 1
    await FallingEdge(dut.clk_half)
    dut.reg_wdata.value = 0x13
    await FallingEdge(dut.clk_half)
    dut.reg_we.value = 0
    await loop.cycles(4)
    assert loop.state == ENTER or loop.state == SLEEP, f"states {loop.states}"
    await loop.cycles(10)
    assert loop.state == SLEEP, f"states {loop.states}"
    assert await read(dut, REFUSED) == 0x02, "a start during standby entry was not refused"
    await write(dut, CONTROL, 0x13)
    await loop.cycles(4)
    assert loop.state == SLEEP and (loop.coarse, loop.units) == (coarse, units)

    # the loop resumes by relock, and the bit holds until cleared
    loop.states = []
    await write(dut, CONTROL, 0x10)
    relocked = await loop.until(lambda loop: loop.lock == 1, 3000)
    assert relocked and BAND not in loop.states, f"states {loop.states}"
    assert await read(dut, REFUSED) == 0x02
    await write(dut, REFUSED, 0x02)
    assert await read(dut, REFUSED) == 0x00
