import random
from collections import namedtuple

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, RisingEdge, Timer, ValueChange

from rctune_model import (BITS, CALIBRATION, CHARGE, DECIDE, DISCHARGE, MID_SCALE, PERIOD_PS, SETTLE, Replica,
                          at_end, nearest_code, trial_word)

SEED = 11
# start and rst_n change this long after a rising edge of clk
SKEW_PS = 10000
# the comparator answers this long after latch rises
DECISION_PS = 20000
LIMIT = 200
HOLD = 4
IDLE = 3
TIME_LIMIT_US = 10.0

OUTPUTS = ("en", "charge", "latch", "trial", "code", "done", "range")
RESET_VALUES = {"en": 0, "charge": 0, "latch": 0, "trial": MID_SCALE, "code": MID_SCALE, "done": 0, "range": 0}

Sample = namedtuple("Sample", ("time",) + OUTPUTS)


def known(handle):
    try:
        return int(handle.value)
    except ValueError:
        return None


def rises(levels):
    return [index for index in range(1, len(levels)) if levels[index - 1] == 0 and levels[index] == 1]


def falls(levels):
    return [index for index in range(1, len(levels)) if levels[index - 1] == 1 and levels[index] == 0]


def steps(earlier, later):
    return [second - first for first, second in zip(earlier, later)]


def outputs_of(sample):
    return {name: getattr(sample, name) for name in OUTPUTS}


def sweep_targets():
    tenths = [step / 10 for step in range(-30, 661)]
    halves = [code + 0.5 + side for code in range(-1, 64) for side in (-0.001, 0.001)]
    return tenths + halves


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.checks = 0
        self.failed = 0
        self.samples = []
        self.replica = Replica(0.0)
        self.code = MID_SCALE

    def check(self, label, expected, actual):
        self.checks += 1
        if expected != actual:
            self.failed += 1
            self.dut._log.error("%s: expected %s, got %s", label, expected, actual)

    def finish(self):
        self.dut._log.info("%d checks, %d failed", self.checks, self.failed)
        if self.failed:
            raise AssertionError(f"{self.failed} of {self.checks} checks failed")

    def outputs(self):
        return {name: known(getattr(self.dut, name)) for name in OUTPUTS}

    def check_reset(self, label, samples):
        away = [index for index, sample in enumerate(samples) if outputs_of(sample) != RESET_VALUES]
        self.check(f"{label}, periods away from the reset values", [], away)

    # clock, sampling and comparator
    async def sample(self):
        while True:
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            self.samples.append(Sample(get_sim_time("ps"), **self.outputs()))

    async def follow_charge(self):
        while True:
            await ValueChange(self.dut.charge)
            self.replica.charge(known(self.dut.charge) == 1, get_sim_time("ps"))

    async def comparator(self):
        while True:
            await RisingEdge(self.dut.latch)
            await ReadOnly()
            enabled = known(self.dut.en) == 1
            decision = self.replica.latch(known(self.dut.trial), enabled, get_sim_time("ps"))
            await Timer(DECISION_PS, "ps")
            self.dut.cmp.value = decision

    async def periods(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)
            await Timer(SKEW_PS, "ps")

    # calibrations
    def aim(self, target):
        self.replica.target = target
        self.replica.decisions = []

    def done_index(self, begin):
        for index in range(begin + 1, len(self.samples)):
            if self.samples[index - 1].done == 0 and self.samples[index].done == 1:
                return index
        return None

    async def calibration(self, begin, target, label, idle_before):
        while self.done_index(begin) is None and len(self.samples) < begin + LIMIT:
            await self.periods(1)
        end = self.done_index(begin)
        self.judge(label, begin, end, target, idle_before)
        if end is None:
            return None

        mark = len(self.samples)
        await self.periods(IDLE)
        idle = self.samples[mark:]
        moved = [index for index, sample in enumerate(idle)
                 if (sample.en, sample.charge, sample.latch, sample.done, sample.code) != (0, 0, 0, 1, self.code)]
        self.check(f"{label}, periods after done with an output moved", [], moved)
        return end

    def judge(self, label, begin, end, target, idle_before):
        self.check(f"{label}, done rises within {LIMIT} periods", True, end is not None)
        if end is None:
            return
        samples = self.samples
        run = samples[begin:end]
        window = samples[begin:end + 1]

        # en, done and code from start to done
        if idle_before:
            self.check(f"{label}, en before the start", 0, samples[begin - 1].en)
        self.check(f"{label}, periods with en low", [], [index for index, sample in enumerate(run) if sample.en != 1])
        self.check(f"{label}, en at done", 0, samples[end].en)
        self.check(f"{label}, periods with done high", [],
                   [index for index, sample in enumerate(run) if sample.done != 0])
        self.check(f"{label}, periods with code moved", [],
                   [index for index, sample in enumerate(run) if sample.code != self.code])

        # charge and latch timing, in periods from the start
        charge = [sample.charge for sample in window]
        latch = [sample.latch for sample in window]
        charge_rises, charge_falls = rises(charge), falls(charge)
        latch_rises, latch_falls = rises(latch), falls(latch)
        self.check(f"{label}, charge and latch at the start", (0, 0), (charge[0], latch[0]))
        self.check(f"{label}, charge and latch pulses", (BITS, BITS), (len(charge_rises), len(latch_rises)))
        self.check(f"{label}, settle", SETTLE, charge_rises[0] if charge_rises else None)
        self.check(f"{label}, charge to latch", [CHARGE] * BITS, steps(charge_rises, latch_rises))
        self.check(f"{label}, latch width", [1] * BITS, steps(latch_rises, latch_falls))
        self.check(f"{label}, latch to decision", [DECIDE] * BITS, steps(latch_rises, charge_falls))
        self.check(f"{label}, discharge", [DISCHARGE] * (BITS - 1), steps(charge_falls, charge_rises[1:]))
        self.check(f"{label}, last decision at done", end - begin, charge_falls[-1] if charge_falls else None)

        # trial codes against the comparator's decisions
        decided = 0
        expected = []
        for step, decision in enumerate(self.replica.decisions[:BITS]):
            position = BITS - 1 - step
            expected.append(trial_word(decided, position))
            decided |= decision << position
        settle = SETTLE if charge_rises else len(window)
        self.check(f"{label}, trial while settling", [MID_SCALE] * settle, [sample.trial for sample in window[:settle]])
        self.check(f"{label}, trial at each latch", expected, [window[index].trial for index in latch_rises])
        moved = [index for index in range(1, len(window))
                 if window[index].trial != window[index - 1].trial and index not in charge_falls]
        self.check(f"{label}, periods with trial moved between decisions", [], moved)

        # result
        final = samples[end]
        result = nearest_code(target)
        self.check(f"{label}, comparator decisions", BITS, len(self.replica.decisions))
        self.check(f"{label}, code against the decisions", decided, final.code)
        self.check(f"{label}, code for target {target:.3f}", result, final.code)
        ends = result if final.code is None else final.code
        self.check(f"{label}, range with code {ends}", int(at_end(ends)), final.range)
        if final.code is not None:
            self.code = final.code

    async def pulse_start(self, target, width=1):
        self.aim(target)
        begin = len(self.samples)
        self.dut.start.value = 1
        await self.periods(width)
        self.dut.start.value = 0
        return begin

    async def assert_reset(self, label):
        self.dut.rst_n.value = 0
        await Timer(1, "ns")
        self.check(f"{label}, outputs 1 ns after rst_n fell", RESET_VALUES, self.outputs())
        mark = len(self.samples)
        await self.periods(HOLD)
        self.check_reset(f"{label}, in reset", self.samples[mark:])

    async def release(self, target, label):
        self.aim(target)
        self.dut.rst_n.value = 1
        released = get_sim_time("ps")
        # two flops take the release, and the calibration starts on the third edge
        begin = len(self.samples) + 2
        self.code = MID_SCALE
        end = await self.calibration(begin, target, label, idle_before=True)
        self.check_reset(f"{label}, between release and start", self.samples[begin - 2:begin])
        return released, end

    async def power_up(self, target):
        dut = self.dut
        dut.rst_n.value = 0
        dut.start.value = 0
        dut.cmp.value = 0
        Clock(dut.clk, PERIOD_PS, unit="ps").start(start_high=False)
        cocotb.start_soon(self.sample())
        cocotb.start_soon(self.follow_charge())
        cocotb.start_soon(self.comparator())

        await self.periods(HOLD)
        self.check_reset("power-up, in reset", self.samples)
        released, end = await self.release(target, "power-up")
        if end is None:
            return
        microseconds = (self.samples[end].time - released) / 1e6
        dut._log.info("calibration time from rst_n release to done: %.3f us", microseconds)
        self.check(f"calibration time within {TIME_LIMIT_US} us", True, microseconds <= TIME_LIMIT_US)


async def started(dut, target=20.2):
    bench = Bench(dut)
    await bench.power_up(target)
    return bench


@cocotb.test()
async def sweep(dut):
    bench = await started(dut)
    for target in sweep_targets():
        begin = await bench.pulse_start(target)
        await bench.calibration(begin, target, f"target {target:.3f}", idle_before=True)
    bench.finish()


@cocotb.test()
async def reset_in_calibration(dut):
    bench = await started(dut)
    draw = random.Random(SEED)
    for offset in range(CALIBRATION + IDLE):
        first, second = draw.uniform(-2, 65), draw.uniform(-2, 65)
        label = f"reset {offset} periods into a calibration"
        await bench.pulse_start(first)
        await bench.periods(offset)
        await bench.assert_reset(label)
        await bench.release(second, f"{label}, after release")
    bench.finish()


@cocotb.test()
async def restart(dut):
    bench = await started(dut)
    draw = random.Random(SEED + 1)
    # start must be seen low for a period, so the earliest restart is two periods in
    for offset in range(2, CALIBRATION):
        first, second = draw.uniform(-2, 65), draw.uniform(-2, 65)
        label = f"start {offset} periods into a calibration"
        old = bench.code
        begin = await bench.pulse_start(first)
        await bench.periods(offset - 1)
        again = await bench.pulse_start(second)
        aborted = bench.samples[begin:again]
        bench.check(f"{label}, en, done and code before the restart", [(1, 0, old)] * len(aborted),
                    [(sample.en, sample.done, sample.code) for sample in aborted])
        await bench.calibration(again, second, label, idle_before=False)
    bench.finish()


@cocotb.test()
async def start_held(dut):
    bench = await started(dut)

    # start held high past done
    bench.aim(40.0)
    begin = len(bench.samples)
    bench.dut.start.value = 1
    await bench.calibration(begin, 40.0, "start held high", idle_before=True)
    mark = len(bench.samples)
    await bench.periods(2 * LIMIT)
    bench.dut.start.value = 0
    await bench.periods(IDLE)
    after = bench.samples[mark:]
    bench.check("start held high, periods with en high after done", [],
                [index for index, sample in enumerate(after) if sample.en != 0])

    # start high through reset and its release
    bench.dut.start.value = 1
    await bench.assert_reset("start high in reset")
    await bench.release(5.0, "start high through release")
    mark = len(bench.samples)
    await bench.periods(LIMIT)
    bench.dut.start.value = 0
    await bench.periods(IDLE)
    after = bench.samples[mark:]
    bench.check("start high through release, periods with en high after done", [],
                [index for index, sample in enumerate(after) if sample.en != 0])
    bench.finish()
