import random
from collections import namedtuple

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, RisingEdge, Timer, ValueChange

from rctune_model import (BITS, CALIBRATION, CHARGE, DECIDE, DISCHARGE, MID_SCALE, PERIOD_PS, SETTLE, SYNC, TOP,
                          Replica, at_end, nearest_code, trial_word)

SEED = 11
# start, restart, the force word and rst_n change this long after a rising edge of clk
SKEW_PS = 10000
# the comparator answers this long after latch rises
DECISION_PS = 20000
LIMIT = 200
HOLD = 4
IDLE = 3
TIME_LIMIT_US = 10.0
RANDOM_ACTIONS = 150

OUTPUTS = ("en", "charge", "latch", "trial", "code", "result", "done", "range", "restart_ack")
RESET_VALUES = {"en": 0, "charge": 0, "latch": 0, "trial": MID_SCALE, "code": MID_SCALE, "result": MID_SCALE,
                "done": 0, "range": 0, "restart_ack": 0}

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
        self.decisions = []
        self.result = MID_SCALE
        # sample index at which each force, release and reset lands, with the forced code or None
        self.forces = []
        self.toggle = 0
        self.restart_level = 0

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

    # expected code bus
    def forced_at(self, index):
        forced = None
        for landing, code in self.forces:
            if landing <= index:
                forced = code
        return forced

    def bus(self, index):
        forced = self.forced_at(index)
        return self.result if forced is None else forced

    def unsettled(self, begin):
        moved = []
        for index in range(begin, len(self.samples)):
            sample = self.samples[index]
            expected = (0, 0, 0, 1, self.result, int(at_end(self.result)), self.bus(index))
            if (sample.en, sample.charge, sample.latch, sample.done, sample.result, sample.range,
                    sample.code) != expected:
                moved.append(index - begin)
        return moved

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
            time = get_sim_time("ps")
            decision = self.replica.latch(known(self.dut.trial), enabled, time)
            self.decisions.append((time, decision))
            await Timer(DECISION_PS, "ps")
            self.dut.cmp.value = decision

    async def periods(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)
            await Timer(SKEW_PS, "ps")

    async def until(self, index):
        while len(self.samples) < index:
            await self.periods(1)

    async def random_phase(self, draw):
        await RisingEdge(self.dut.clk)
        await Timer(draw.randrange(1, PERIOD_PS), "ps")

    # sclk side, whose registers change together and then hold
    def send_force(self, code):
        self.toggle ^= 1
        self.dut.force_on.value = 1
        self.dut.force_code.value = code
        self.dut.force_toggle.value = self.toggle
        landing = len(self.samples) + SYNC
        self.forces.append((landing, code))
        return landing

    def send_release(self):
        self.toggle ^= 1
        self.dut.force_on.value = 0
        self.dut.force_toggle.value = self.toggle
        landing = len(self.samples) + SYNC
        self.forces.append((landing, None))
        return landing

    def send_restart(self, target):
        self.aim(target)
        self.restart_level ^= 1
        self.dut.restart.value = self.restart_level
        return len(self.samples) + SYNC

    # restart_ack follows restart on the edge at which its calibration begins
    def check_ack(self, label, begin):
        level = self.restart_level
        self.check(f"{label}, restart_ack before and at the begin", (1 - level, level),
                   (self.samples[begin - 1].restart_ack, self.samples[begin].restart_ack))

    def clear_sclk_side(self):
        self.toggle = 0
        self.restart_level = 0
        self.dut.force_on.value = 0
        self.dut.force_code.value = 0
        self.dut.force_toggle.value = 0
        self.dut.restart.value = 0

    async def follow_landing(self, label, landing, old, new):
        mark = len(self.samples)
        await self.until(landing + IDLE)
        edges = self.samples[landing - 1].code, self.samples[landing].code
        self.check(f"{label}, code before and at the landing edge", (old, new), edges)
        self.check(f"{label}, periods away from the settled outputs", [], self.unsettled(mark))
        seen = {sample.code for sample in self.samples[mark:]}
        self.check(f"{label}, codes other than {old} and {new}", set(), seen - {old, new})

    # calibrations
    def aim(self, target):
        self.replica.target = target
        self.replica.decisions = []
        self.decisions = []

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

        # a force or release may still be in its flops
        last = max([landing for landing, _ in self.forces], default=0)
        await self.until(max(end + 1, last) + IDLE)
        self.check(f"{label}, periods after done with an output moved", [], self.unsettled(end + 1))
        return end

    def judge(self, label, begin, end, target, idle_before):
        self.check(f"{label}, done rises within {LIMIT} periods", True, end is not None)
        if end is None:
            return
        samples = self.samples
        run = samples[begin:end]
        window = samples[begin:end + 1]

        # en, done, range, result and code from start to done
        if idle_before:
            self.check(f"{label}, en before the start", 0, samples[begin - 1].en)
        self.check(f"{label}, periods with en low", [], [index for index, sample in enumerate(run) if sample.en != 1])
        self.check(f"{label}, en at done", 0, samples[end].en)
        self.check(f"{label}, periods with done high", [],
                   [index for index, sample in enumerate(run) if sample.done != 0])
        self.check(f"{label}, periods with range high", [],
                   [index for index, sample in enumerate(run) if sample.range != 0])
        self.check(f"{label}, periods with result moved", [],
                   [index for index, sample in enumerate(run) if sample.result != self.result])
        self.check(f"{label}, periods with a wrong code", [],
                   [index for index, sample in enumerate(run) if sample.code != self.bus(begin + index)])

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

        # trial codes against the decisions of this run's own latches
        decisions = [decision for time, decision in self.decisions if time >= samples[begin].time]
        decided = 0
        expected = []
        for step, decision in enumerate(decisions[:BITS]):
            position = BITS - 1 - step
            expected.append(trial_word(decided, position))
            decided |= decision << position
        settle = SETTLE if charge_rises else len(window)
        self.check(f"{label}, trial while settling", [MID_SCALE] * settle, [sample.trial for sample in window[:settle]])
        self.check(f"{label}, trial at each latch", expected, [window[index].trial for index in latch_rises])
        moved = [index for index in range(1, len(window))
                 if window[index].trial != window[index - 1].trial and index not in charge_falls]
        self.check(f"{label}, periods with trial moved between decisions", [], moved)

        # result, and the code bus unless forced
        final = samples[end]
        nearest = nearest_code(target)
        forced = self.forced_at(end)
        self.check(f"{label}, comparator decisions", BITS, len(decisions))
        self.check(f"{label}, result against the decisions", decided, final.result)
        self.check(f"{label}, result for target {target:.3f}", nearest, final.result)
        self.check(f"{label}, code at done", decided if forced is None else forced, final.code)
        ends = nearest if final.result is None else final.result
        self.check(f"{label}, range with result {ends}", int(at_end(ends)), final.range)
        if final.result is not None:
            self.result = final.result

    async def pulse_start(self, target, width=1):
        self.aim(target)
        begin = len(self.samples) + SYNC
        self.dut.start.value = 1
        await self.periods(width)
        self.dut.start.value = 0
        return begin

    # rst_n also resets the sclk side, which drops its toggles and force word
    async def assert_reset(self, label):
        self.dut.rst_n.value = 0
        self.clear_sclk_side()
        index = len(self.samples)
        self.forces = [(landing, code) for landing, code in self.forces if landing < index] + [(index, None)]
        self.result = MID_SCALE
        await Timer(1, "ns")
        self.check(f"{label}, outputs 1 ns after rst_n fell", RESET_VALUES, self.outputs())
        mark = len(self.samples)
        await self.periods(HOLD)
        self.check_reset(f"{label}, in reset", self.samples[mark:])

    async def release(self, target, label):
        self.aim(target)
        self.dut.rst_n.value = 1
        released = get_sim_time("ps")
        begin = len(self.samples) + SYNC
        end = await self.calibration(begin, target, label, idle_before=True)
        self.check_reset(f"{label}, between release and start", self.samples[begin - SYNC:begin])
        return released, end

    async def power_up(self, target):
        dut = self.dut
        dut.rst_n.value = 0
        dut.start.value = 0
        dut.cmp.value = 0
        self.clear_sclk_side()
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
    # from a start still in its flops to a few periods after done
    for offset in range(-SYNC, CALIBRATION + IDLE):
        first, second = draw.uniform(-2, 65), draw.uniform(-2, 65)
        label = f"reset {offset} periods into a calibration"
        await bench.pulse_start(first)
        await bench.periods(offset + SYNC)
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
        old = bench.result
        begin = await bench.pulse_start(first)
        await bench.periods(offset - 1)
        again = await bench.pulse_start(second)
        await bench.calibration(again, second, label, idle_before=False)
        aborted = bench.samples[begin:again]
        bench.check(f"{label}, en, done, range, result and code before the restart",
                    [(1, 0, 0, old, old)] * offset,
                    [(sample.en, sample.done, sample.range, sample.result, sample.code) for sample in aborted])
    bench.finish()


@cocotb.test()
async def start_held(dut):
    bench = await started(dut)

    # start held high past done
    bench.aim(40.0)
    begin = len(bench.samples) + SYNC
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


@cocotb.test()
async def restart_toggle(dut):
    bench = await started(dut)
    draw = random.Random(SEED + 2)

    # every flip, either way, starts a calibration
    for target in [-2.0, 64.5, 0.4, 62.6] + [draw.uniform(-2, 65) for _ in range(16)]:
        begin = bench.send_restart(target)
        await bench.calibration(begin, target, f"restart to target {target:.3f}", idle_before=True)
        bench.check_ack(f"restart to target {target:.3f}", begin)

    # a flip in every period of a calibration, done included
    for offset in range(1, CALIBRATION + 1):
        first, second = draw.uniform(-2, 65), draw.uniform(-2, 65)
        label = f"restart {offset} periods into a calibration"
        old = bench.result
        begin = bench.send_restart(first)
        await bench.periods(offset)
        again = bench.send_restart(second)
        await bench.calibration(again, second, label, idle_before=False)
        bench.check_ack(label, again)
        aborted = bench.samples[begin:again]
        bench.check(f"{label}, en, done, range, result and code before the restart",
                    [(1, 0, 0, old, old)] * offset,
                    [(sample.en, sample.done, sample.range, sample.result, sample.code) for sample in aborted])

    # start and restart taken on the same edge give one calibration
    begin = bench.send_restart(30.3)
    await bench.pulse_start(30.3)
    await bench.calibration(begin, 30.3, "start and restart together", idle_before=True)
    bench.finish()


@cocotb.test()
async def force_idle(dut):
    bench = await started(dut)
    for target in (20.2, -2.0, 70.0):
        begin = await bench.pulse_start(target)
        await bench.calibration(begin, target, f"target {target:.3f}", idle_before=True)
        for code in (0, TOP, MID_SCALE, 41, 5, bench.result):
            landing = bench.send_force(code)
            await bench.follow_landing(f"force {code} over result {bench.result}", landing, bench.result, code)
            await bench.periods(HOLD)
            landing = bench.send_release()
            await bench.follow_landing(f"release of {code} over result {bench.result}", landing, code, bench.result)

    landing = bench.send_release()
    await bench.follow_landing("release with nothing forced", landing, bench.result, bench.result)
    bench.finish()


@cocotb.test()
async def force_calibration(dut):
    bench = await started(dut)
    landing = bench.send_force(45)
    await bench.follow_landing("force 45", landing, bench.result, 45)

    # calibrations by start and by restart leave the forced code on the bus
    for number, target in enumerate((10.3, -2.0, 64.4, 45.0, 27.7, 0.6, 62.6, 33.1)):
        if number % 2:
            label = f"forced, restart to target {target:.3f}"
            begin = bench.send_restart(target)
        else:
            label = f"forced, start to target {target:.3f}"
            begin = await bench.pulse_start(target)
        await bench.calibration(begin, target, label, idle_before=True)

    landing = bench.send_release()
    await bench.follow_landing("release after forced calibrations", landing, 45, bench.result)
    begin = await bench.pulse_start(50.2)
    await bench.calibration(begin, 50.2, "start after the release", idle_before=True)

    # a force or release landing next to done
    for shift in (-1, 0, 1):
        for forcing in (True, False):
            target = 17.8 if shift % 2 else 58.1
            label = f"{'force' if forcing else 'release'} landing {shift} periods from done"
            if not forcing:
                landing = bench.send_force(9)
                await bench.follow_landing(f"{label}, force before", landing, bench.result, 9)
            begin = await bench.pulse_start(target)
            await bench.until(begin + CALIBRATION + shift - SYNC)
            if forcing:
                bench.send_force(24)
            else:
                bench.send_release()
            await bench.calibration(begin, target, label, idle_before=True)
            if forcing:
                landing = bench.send_release()
                await bench.follow_landing(f"{label}, release after", landing, 24, bench.result)
    bench.finish()


@cocotb.test()
async def force_twice(dut):
    bench = await started(dut)

    # each force frame flips the toggle, so a second force without a release loads
    landing = bench.send_force(7)
    await bench.follow_landing("first force", landing, bench.result, 7)
    for code in (56, 56, 0, TOP, 31):
        old = bench.bus(len(bench.samples))
        landing = bench.send_force(code)
        await bench.follow_landing(f"force {code} over forced {old}", landing, old, code)
    landing = bench.send_release()
    await bench.follow_landing("release after five forces", landing, 31, bench.result)

    # forces one to four periods apart, the last one winning
    for gap in range(1, 5):
        label = f"forces {gap} periods apart"
        old = bench.bus(len(bench.samples))
        bench.send_force(12)
        await bench.periods(gap)
        landing = bench.send_force(50)
        await bench.until(landing + IDLE)
        codes = [sample.code for sample in bench.samples[landing - gap - 1:landing + IDLE]]
        bench.check(f"{label}, codes other than {old}, 12 and 50", set(), set(codes) - {old, 12, 50})
        bench.check(f"{label}, code from the last landing", [50] * IDLE, codes[-IDLE:])
        landing = bench.send_release()
        await bench.follow_landing(f"{label}, release", landing, 50, bench.result)

    # two forces within one calibration
    begin = await bench.pulse_start(12.4)
    await bench.periods(20)
    bench.send_force(3)
    await bench.periods(40)
    bench.send_force(60)
    await bench.calibration(begin, 12.4, "two forces within a calibration", idle_before=True)
    landing = bench.send_release()
    await bench.follow_landing("release after two forces within a calibration", landing, 60, bench.result)
    bench.finish()


@cocotb.test()
async def reset_forced(dut):
    bench = await started(dut)

    # forced and idle
    landing = bench.send_force(50)
    await bench.follow_landing("force 50", landing, bench.result, 50)
    await bench.assert_reset("reset while forced")
    await bench.release(18.6, "release after a reset while forced")
    begin = await bench.pulse_start(40.4)
    await bench.calibration(begin, 40.4, "start after a reset while forced", idle_before=True)
    landing = bench.send_force(9)
    await bench.follow_landing("force 9 after the reset", landing, bench.result, 9)
    landing = bench.send_release()
    await bench.follow_landing("release of 9 after the reset", landing, 9, bench.result)

    # forced and in a calibration
    landing = bench.send_force(61)
    await bench.follow_landing("force 61", landing, bench.result, 61)
    await bench.pulse_start(2.2)
    await bench.periods(60)
    await bench.assert_reset("reset while forced in a calibration")
    await bench.release(47.5, "release after a reset while forced in a calibration")

    # a force still in its flops
    for delay in range(SYNC + 1):
        bench.send_force(14)
        await bench.periods(delay)
        await bench.assert_reset(f"reset {delay} periods after a force")
        await bench.release(33.3, f"release after a reset {delay} periods after a force")
    bench.finish()


@cocotb.test()
async def random_phases(dut):
    bench = await started(dut)
    draw = random.Random(SEED + 3)
    actions = ("start", "restart", "force", "release", "reset")
    for number in range(RANDOM_ACTIONS):
        action = draw.choice(actions)
        label = f"{action} {number} at a random phase"
        target = draw.uniform(-2, 65)
        old = bench.bus(len(bench.samples))
        await bench.random_phase(draw)

        if action in ("force", "release"):
            code = draw.randrange(TOP + 1)
            landing = bench.send_force(code) if action == "force" else bench.send_release()
            await bench.follow_landing(label, landing, old, bench.bus(landing))
            continue

        if action == "reset":
            # from idle or from the middle of a calibration
            if draw.random() < 0.5:
                bench.dut.start.value = 1
                await bench.random_phase(draw)
                bench.dut.start.value = 0
                await bench.periods(draw.randrange(CALIBRATION))
                await bench.random_phase(draw)
            await bench.assert_reset(label)
            await bench.random_phase(draw)
            await bench.release(target, label)
            continue

        if action == "start":
            bench.aim(target)
            begin = len(bench.samples) + SYNC
            bench.dut.start.value = 1
            for _ in range(draw.randrange(3)):
                await RisingEdge(bench.dut.clk)
            await bench.random_phase(draw)
            bench.dut.start.value = 0
        else:
            begin = bench.send_restart(target)

        # a force or release within the run, also at a random phase
        within = draw.choice((None, "force", "release"))
        if within:
            await bench.periods(draw.randrange(CALIBRATION))
            await bench.random_phase(draw)
            if within == "force":
                bench.send_force(draw.randrange(TOP + 1))
            else:
                bench.send_release()
        end = await bench.calibration(begin, target, label, idle_before=True)
        if end is not None and not within:
            seen = {sample.code for sample in bench.samples[begin - SYNC:]}
            bench.check(f"{label}, codes other than {old} and {bench.bus(end)}", set(),
                        seen - {old, bench.bus(end)})
    bench.finish()
