import bisect
import math
import random
from collections import namedtuple

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, RisingEdge, Timer, ValueChange

from control_model import LENGTH, Control
from rctune_model import CALIBRATION, MID_SCALE, PERIOD_PS, Replica, at_end, nearest_code
from testctl_model import FORCE, KEY, MODES, READ, RELEASE, RESTART, frame, tuning_frame

SEED = 29
SCLK_PS = 100000
SLOW_SCLK_PS = 1000000
# csn and sdi change this long after the falling edge of sclk
SKEW_PS = (1000, 40000)
# the comparator answers this long after latch rises
DECISION_PS = 20000
# every sclk edge lies on this grid at both rates
SCLK_GRID_PS = SCLK_PS // 2
# least spacing of clk edges from sclk edges, and of start and rst_n from both
CLEARANCE_PS = 1000
GAP = 4
HOLD = 3
FORCE_PERIODS = 4
STARTS = 6
# restarts applied this many whole sclk periods after the rising edge that follows done
LATE_PERIODS = (0, 1, 2, 0, 1, 0)

OUTPUTS = ("code", "done", "en", "charge", "latch", "trial", "range", "mode_i", "mode_q")
RESET_VALUES = {"code": MID_SCALE, "done": 0, "en": 0, "charge": 0, "latch": 0, "trial": MID_SCALE, "range": 0,
                "mode_i": 0, "mode_q": 0, "sdo": 0}

Sample = namedtuple("Sample", ("time",) + OUTPUTS)


def known(handle):
    try:
        return int(handle.value)
    except ValueError:
        return None


def text(word, length=LENGTH):
    return "None" if word is None else f"{word:0{length}b}"


def where(samples, moved):
    """Indices of the samples for which moved holds, the first eight of them and a count of the rest."""
    indices = [index for index, sample in enumerate(samples) if moved(sample)]
    return indices[:8] + ([f"{len(indices) - 8} more"] if len(indices) > 8 else [])


def other_code(draw, excluded):
    while True:
        code = draw.randrange(64)
        if code not in excluded:
            return code


def other_target(draw, excluded):
    while True:
        target = draw.uniform(-2, 65)
        if nearest_code(target) not in excluded:
            return target


class Bench:
    def __init__(self, dut, seed, period=SCLK_PS):
        self.dut = dut
        self.draw = random.Random(seed)
        self.period = period
        self.origin = 0
        self.clk_first = 0
        self.model = Control()
        self.target = 0.0
        self.replica = Replica(self.target)
        self.samples = []
        self.times = []
        self.calibrations = 0
        self.restarted = None
        self.last_begin = None
        self.in_reset = True
        self.released = None
        self.rose = None
        self.bit_rises = []
        self.checks = 0
        self.failed = 0

    def check(self, label, expected, actual):
        self.checks += 1
        if expected != actual:
            self.failed += 1
            self.dut._log.error("%s: expected %s, got %s", label, expected, actual)

    def finish(self):
        self.dut._log.info("%d checks, %d failed, %d calibrations", self.checks, self.failed, self.calibrations)
        if self.failed:
            raise AssertionError(f"{self.failed} of {self.checks} checks failed")

    # time
    def now(self):
        return int(get_sim_time("ps"))

    async def until(self, time):
        delay = time - self.now()
        if delay > 0:
            await Timer(delay, "ps")

    def clear(self, time):
        def distance(offset, grid):
            return min(offset % grid, grid - offset % grid)

        while min(distance(time - self.origin, SCLK_GRID_PS), distance(time - self.clk_first, PERIOD_PS)) < CLEARANCE_PS:
            time += CLEARANCE_PS
        return time

    def phase(self):
        grid = math.gcd(SCLK_GRID_PS, PERIOD_PS)
        while True:
            phase = self.draw.randrange(PERIOD_PS)
            if CLEARANCE_PS <= (phase + PERIOD_PS // 2) % grid <= grid - CLEARANCE_PS:
                return phase

    def after(self, time):
        return bisect.bisect_right(self.times, time)

    def fresh(self):
        return self.restarted is None or self.last_begin is not None and self.last_begin > self.restarted

    # clk, code pins and comparator
    async def clock(self, phase):
        await Timer(phase, "ps")
        Clock(self.dut.clk, PERIOD_PS, unit="ps").start(start_high=False)

    async def monitor(self):
        previous = None
        while True:
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            sample = Sample(self.now(), **{name: known(getattr(self.dut, name)) for name in OUTPUTS})
            if previous is not None:
                if previous.done == 0 and sample.done == 1:
                    self.model.calibrated(self.target)
                    self.calibrations += 1
                    self.last_begin = sample.time - CALIBRATION * PERIOD_PS
                if sample.code != previous.code:
                    self.check(f"code moved at {sample.time / 1000:.3f} ns", text(self.model.code(), 6),
                               text(sample.code, 6))
            self.samples.append(sample)
            self.times.append(sample.time)
            previous = sample

    async def follow_charge(self):
        while True:
            await ValueChange(self.dut.charge)
            self.replica.charge(known(self.dut.charge) == 1, self.now())

    async def comparator(self):
        while True:
            await RisingEdge(self.dut.latch)
            await ReadOnly()
            enabled = known(self.dut.en) == 1
            decision = self.replica.latch(known(self.dut.trial), enabled, self.now())
            await Timer(DECISION_PS, "ps")
            self.dut.cmp.value = decision

    def aim(self, target):
        self.target = target
        self.replica = Replica(target)

    def pins(self):
        return {name: known(getattr(self.dut, name)) for name in RESET_VALUES}

    def check_modes(self, label):
        self.check(f"{label}, mode_i and mode_q", (self.model.mode["I"], self.model.mode["Q"]),
                   (known(self.dut.mode_i), known(self.dut.mode_q)))

    # tester on sclk
    async def cycle(self, csn, sdi=0, action=None):
        skew = self.draw.randint(*SKEW_PS)
        await Timer(skew, "ps")
        self.dut.csn.value = csn
        self.dut.sdi.value = sdi
        await Timer(self.period // 2 - skew, "ps")
        sample = str(self.dut.sdo.value)
        done = known(self.dut.done)
        self.dut.sclk.value = 1
        self.rose = self.now()
        if not self.in_reset:
            command = action() if action else None
            self.model.rise(done, command, self.fresh())
        await Timer(self.period // 2, "ps")
        self.dut.sclk.value = 0
        return sample

    async def shift(self, bits):
        # the readback was loaded on the falling edge just passed
        expected = self.model.readback()
        samples = []
        self.bit_rises = []
        for bit in bits:
            samples.append(await self.cycle(0, bit))
            self.bit_rises.append(self.rose)
        return expected, samples

    async def idle(self, cycles, bits=None, target=None):
        applied = None

        # a frame applies on the third rising edge with csn high
        def apply():
            nonlocal applied
            applied = self.now()
            if target is not None:
                self.aim(target)
            command = self.model.apply(bits)
            if command == "restart":
                self.restarted = applied
            return command

        for index in range(cycles):
            await self.cycle(1, 0, apply if bits is not None and index == 2 else None)
        return applied

    async def send(self, bits, label, gap=GAP, target=None):
        expected, samples = await self.shift(bits)
        length = min(len(bits), LENGTH)
        self.check(f"{label}, readback", text(expected)[:length], "".join(samples[:length]))
        applied = await self.idle(gap, bits, target)
        self.check_modes(label)
        word = None
        if len(samples) >= LENGTH and set(samples[:LENGTH]) <= {"0", "1"}:
            word = int("".join(samples[:LENGTH]), 2)
        return word, applied

    async def read(self, label):
        return await self.send(tuning_frame(READ), label)

    async def set_mode(self, channel, mode, label):
        return await self.send(frame(channel, mode), f"{label}, {channel} = {mode:03b}")

    async def poll(self, label):
        limit = (CALIBRATION + 8) * PERIOD_PS // ((LENGTH + GAP) * self.period) + 3
        words = []
        while len(words) < limit:
            word, _ = await self.read(f"{label}, poll {len(words) + 1}")
            words.append(word)
            if word is not None and word >> 6 & 1:
                break
        self.check(f"{label}, ready within {limit} polls", 1, None if words[-1] is None else words[-1] >> 6 & 1)
        return words

    async def settle(self, count, label):
        limit = (CALIBRATION + 8) * PERIOD_PS // self.period + HOLD
        cycles = 0
        while self.calibrations < count and cycles < limit:
            await self.idle(1)
            cycles += 1
        self.check(f"{label}, done within {limit} sclk cycles", True, self.calibrations >= count)

    # rst_n and start
    async def assert_reset(self, fall, label):
        await self.until(fall)
        self.dut.rst_n.value = 0
        self.in_reset = True
        self.released = None
        self.restarted = None
        self.model.reset()
        await Timer(1, "ns")
        self.check(f"{label}, outputs 1 ns after rst_n fell", RESET_VALUES, self.pins())

    async def release_reset(self, rise, target, label):
        await self.until(rise)
        self.aim(target)
        self.dut.rst_n.value = 1
        self.in_reset = False
        self.released = self.now()
        await Timer(1, "ns")
        self.check(f"{label}, code 1 ns after rst_n rose", MID_SCALE, known(self.dut.code))

    async def reset_pulse(self, fall, rise, target, label):
        await self.assert_reset(fall, label)
        await self.release_reset(rise, target, label)

    async def pulse_start(self, rise, width, target):
        await self.until(rise)
        self.aim(target)
        self.dut.start.value = 1
        await self.until(self.clear(rise + width))
        self.dut.start.value = 0

    async def power_up(self, target):
        dut = self.dut
        for name, level in (("rst_n", 0), ("sclk", 0), ("csn", 1), ("sdi", 0), ("clk", 0), ("start", 0), ("cmp", 0)):
            getattr(dut, name).value = level
        self.origin = self.now()
        phase = self.phase()
        self.clk_first = self.origin + phase + PERIOD_PS // 2
        dut._log.info("clk rises %.3f ns after a falling edge of sclk", (phase + PERIOD_PS // 2) % self.period / 1000)
        cocotb.start_soon(self.clock(phase))
        cocotb.start_soon(self.monitor())
        cocotb.start_soon(self.follow_charge())
        cocotb.start_soon(self.comparator())

        await self.idle(HOLD)
        rise = self.clear(self.now() + self.draw.randrange(self.period))
        release = cocotb.start_soon(self.release_reset(rise, target, "power-up"))
        while not release.done():
            await self.idle(1)
        await self.settle(1, "power-up")
        self.judge(self.released, "power-up", MID_SCALE, nearest_code(target), target)

    async def reset_in_frame(self, bits, first, last, target, label):
        start = self.now()
        fall = self.clear(start + self.draw.randint(first * self.period + self.period // 10,
                                                    last * self.period - self.period // 10))
        rise = self.clear(fall + self.draw.randint(3 * self.period // 10, 5 * self.period // 2))
        pulse = cocotb.start_soon(self.reset_pulse(fall, rise, target, label))
        count = self.calibrations

        expected, samples = await self.shift(bits)
        kept = len([time for time in self.bit_rises if time < fall])
        length = min(kept, LENGTH)
        self.check(f"{label}, readback before rst_n fell", text(expected)[:length], "".join(samples[:length]))
        self.check(f"{label}, sdo from rst_n on", "0" * (len(bits) - kept), "".join(samples[kept:]))

        # the bits after the release make a frame of their own
        tail = []
        if self.released is not None:
            tail = [bit for bit, time in zip(bits, self.bit_rises) if time > self.released]
        await self.idle(GAP, tail or None)
        while not pulse.done():
            await self.idle(1)
        self.check_modes(f"{label}, after the frame")

        await self.settle(count + 1, label)
        self.judge(self.released, f"{label}, after release", MID_SCALE, nearest_code(target), target)

    # judging from the clk samples
    def judge(self, trigger, label, before, after, target, idle=True):
        samples = self.samples
        first = self.after(trigger)
        begin = first + 2
        end = next((index for index in range(begin + 1, len(samples))
                    if samples[index - 1].done == 0 and samples[index].done == 1), None)
        self.check(f"{label}, done rises", True, end is not None)
        if end is None:
            return
        if idle:
            self.check(f"{label}, en on the first three clk edges", [0, 0, 1],
                       [sample.en for sample in samples[first:begin + 1]])
        self.check(f"{label}, clk periods from begin to done", CALIBRATION, end - begin)
        run = samples[begin:end]
        self.check(f"{label}, periods with en low", [], where(run, lambda sample: sample.en != 1))
        self.check(f"{label}, periods with done high", [], where(run, lambda sample: sample.done != 0))
        self.check(f"{label}, periods with range high", [], where(run, lambda sample: sample.range != 0))
        self.check(f"{label}, periods with code moved", [],
                   where(samples[first:end], lambda sample: sample.code != before))
        final = samples[end]
        self.check(f"{label}, en, code and range at done", (0, text(after, 6), int(at_end(nearest_code(target)))),
                   (final.en, text(final.code, 6), final.range))

    def check_code_by(self, applied, code, label):
        window = self.samples[self.after(applied):][:FORCE_PERIODS]
        last = window[-1].code if len(window) == FORCE_PERIODS else None
        self.check(f"{label}, code {FORCE_PERIODS} clk periods after the frame applied", text(code, 6), text(last, 6))


async def started(dut, seed, period=SCLK_PS):
    bench = Bench(dut, seed, period)
    await bench.power_up(bench.draw.uniform(2, 60))
    await bench.read("after power-up")
    return bench


# scenarios shared by both sclk rates
async def restart_polls(bench, targets, during):
    await bench.read("before the restarts")
    for target in targets:
        label = f"restart to target {target:.2f}"
        old = bench.model.code()
        _, applied = await bench.send(tuning_frame(RESTART), label, target=target)
        bench.check(f"{label}, done when the restart applied", 1, bench.samples[bench.after(applied) - 1].done)
        word, _ = await bench.read(f"{label}, first poll")
        bench.check(f"{label}, first poll {GAP} idle cycles after the restart", text(0), text(word))
        words = await bench.poll(label)
        bench.check(f"{label}, first ready poll", text(1 << 6 | nearest_code(target)), text(words[-1]))
        bench.judge(applied, label, old, nearest_code(target), target)

    if not during:
        return
    label = "restart during a calibration"
    first = other_target(bench.draw, {bench.model.result})
    second = other_target(bench.draw, {bench.model.result, nearest_code(first)})
    old = bench.model.code()
    _, applied = await bench.send(tuning_frame(RESTART), label, target=first)
    word, _ = await bench.read(f"{label}, first poll")
    bench.check(f"{label}, first poll", text(0), text(word))
    _, again = await bench.send(tuning_frame(RESTART), f"{label}, second restart", target=second)
    word, _ = await bench.read(f"{label}, poll after the second restart")
    bench.check(f"{label}, poll after the second restart", text(0), text(word))
    words = await bench.poll(label)
    bench.check(f"{label}, first ready poll", text(1 << 6 | nearest_code(second)), text(words[-1]))
    between = bench.samples[bench.after(applied) + 2:bench.after(again) + 2]
    bench.check(f"{label}, periods between the restarts with en low or done high", [],
                where(between, lambda sample: (sample.en, sample.done) != (1, 0)))
    bench.judge(again, label, old, nearest_code(second), second, idle=False)


async def force_and_release(bench):
    draw = bench.draw
    calibrated = bench.model.result
    first = other_code(draw, {calibrated})
    second = other_code(draw, {calibrated, first})
    target = other_target(draw, {calibrated, first, second})
    tuned = nearest_code(target)
    await bench.read("before the force")

    # force and read
    label = f"force {first:06b}"
    _, applied = await bench.send(tuning_frame(FORCE, first), label)
    word, _ = await bench.read(f"{label}, read")
    bench.check(f"{label}, tuning view", text(1 << 6 | first), text(word))
    bench.check_code_by(applied, first, label)
    await bench.set_mode("Q", MODES["observe2"], label)
    word, _ = await bench.set_mode("I", MODES["short"], label)
    bench.check(f"{label}, force_on in the mode view", 1, None if word is None else word >> 6 & 1)

    # second force while forced
    label = f"second force {second:06b}"
    await bench.read(f"{label}, before")
    _, applied = await bench.send(tuning_frame(FORCE, second), label)
    word, _ = await bench.read(f"{label}, read")
    bench.check(f"{label}, tuning view", text(1 << 6 | second), text(word))
    bench.check_code_by(applied, second, label)

    # a calibration while forced keeps the code pins
    label = f"restart to target {target:.2f} while forced"
    _, applied = await bench.send(tuning_frame(RESTART), label, target=target)
    word, _ = await bench.read(f"{label}, first poll")
    bench.check(f"{label}, first poll", text(second), text(word))
    words = await bench.poll(label)
    bench.check(f"{label}, first ready poll", text(1 << 6 | second), text(words[-1]))
    bench.judge(applied, label, second, second, target)

    # release to the result calibrated while forced
    label = "release"
    _, applied = await bench.send(tuning_frame(RELEASE), label)
    word, _ = await bench.read(f"{label}, read")
    bench.check(f"{label}, tuning view", text(1 << 6 | tuned), text(word))
    bench.check_code_by(applied, tuned, label)
    await bench.set_mode("I", MODES["observe1"], label)
    word, _ = await bench.read(f"{label}, mode view")
    bench.check(f"{label}, force_on in the mode view", 0, None if word is None else word >> 6 & 1)

    label = "release while released"
    mark = len(bench.samples)
    await bench.read(f"{label}, before")
    await bench.send(tuning_frame(RELEASE), label)
    word, _ = await bench.read(f"{label}, read")
    bench.check(f"{label}, tuning view", text(1 << 6 | tuned), text(word))
    bench.check(f"{label}, periods with code moved", [],
                where(bench.samples[mark:], lambda sample: sample.code != tuned))

    # force and release back to back
    third = other_code(draw, {tuned})
    label = f"force {third:06b} and release"
    _, forced = await bench.send(tuning_frame(FORCE, third), label)
    _, released = await bench.send(tuning_frame(RELEASE), label)
    word, _ = await bench.read(f"{label}, read")
    bench.check(f"{label}, tuning view", text(1 << 6 | tuned), text(word))
    bench.check_code_by(forced, third, f"{label}, force")
    bench.check_code_by(released, tuned, f"{label}, release")


def malformed_cases(code):
    restart = tuning_frame(RESTART)
    read = tuning_frame(READ)
    release = tuning_frame(RELEASE)
    force = tuning_frame(FORCE, code)
    cases = [
        ("read with the channel bit set", tuning_frame(READ, channel=1)),
        ("restart with the channel bit set", tuning_frame(RESTART, channel=1)),
        ("release with the channel bit set", tuning_frame(RELEASE, channel=1)),
        ("force with the channel bit set", tuning_frame(FORCE, code, channel=1)),
    ]
    for command in range(0b100, 0b1000):
        cases.append((f"command {command:03b}", tuning_frame(command)))
        cases.append((f"command {command:03b} with a second byte", tuning_frame(command, code)))
    for key in range(8):
        if key != KEY:
            cases.append((f"restart with key {key:03b}", tuning_frame(RESTART, key=key)))
            cases.append((f"force with key {key:03b}", tuning_frame(FORCE, code, key=key)))
    cases += [
        ("restart, 1 bit", restart[:1]),
        ("restart, 7 bits", restart[:7]),
        ("restart, 9 bits", restart + [1]),
        ("restart, 16 bits", tuning_frame(RESTART, code)),
        ("read, 7 bits", read[1:]),
        ("read, 16 bits", tuning_frame(READ, code)),
        ("release, 9 bits", [0] + release),
        ("release, 16 bits", tuning_frame(RELEASE, code)),
        ("force, 8 bits", tuning_frame(FORCE)),
        ("force, 15 bits", force[:15]),
        ("force, 17 bits", force + [0]),
        ("force, 24 bits", force + force[8:]),
    ]
    for pad in (0b01, 0b10, 0b11):
        cases.append((f"force with pad {pad:02b}", tuning_frame(FORCE, code, pad=pad)))
    return cases


async def dropped(bench, label, bits, tuning):
    mark = len(bench.samples)
    last = bench.samples[-1]
    held = (last.code, 1, 0, last.mode_i, last.mode_q)
    await bench.send(bits, label)
    if tuning:
        word, _ = await bench.read(f"{label}, read")
    else:
        word, _ = await bench.set_mode("I", bench.model.mode["I"], label)
    view = "tuning" if tuning else "mode"
    bench.check(f"{label}, error in the {view} view", 1, None if word is None else word >> 7)
    bench.check(f"{label}, periods with code, done, en, mode_i or mode_q moved", [],
                where(bench.samples[mark:],
                      lambda sample: (sample.code, sample.done, sample.en, sample.mode_i, sample.mode_q) != held))


async def resets_in_frames(bench, rounds):
    draw = bench.draw
    for round_index in range(rounds):
        force = tuning_frame(FORCE, other_code(draw, {MID_SCALE}))
        kinds = [
            ("read", tuning_frame(READ), 0, LENGTH),
            ("restart", tuning_frame(RESTART), 0, LENGTH),
            ("force, first byte", force, 0, LENGTH),
            ("force, second byte", force, LENGTH, 2 * LENGTH),
            ("release", tuning_frame(RELEASE), 0, LENGTH),
        ]
        for name, bits, first, last in kinds:
            label = f"reset in a {name} frame, round {round_index + 1}"
            forced = other_code(draw, {bench.model.result, MID_SCALE})
            await bench.send(tuning_frame(FORCE, forced), f"{label}, force before")
            await bench.set_mode("I", MODES["short_observe1"], f"{label}, before")
            await bench.set_mode("Q", MODES["observe2"], f"{label}, before")
            await bench.read(f"{label}, before")

            target = draw.uniform(-2, 65)
            await bench.reset_in_frame(bits, first, last, target, label)
            word, _ = await bench.read(f"{label}, first read")
            bench.check(f"{label}, force_on and modes in the mode view", text(0, 7),
                        None if word is None else text(word & 0x7f, 7))
            word, _ = await bench.read(f"{label}, second read")
            bench.check(f"{label}, tuning view", text(1 << 6 | nearest_code(target)), text(word))


@cocotb.test()
async def restart_poll(dut):
    bench = await started(dut, SEED)
    await restart_polls(bench, [41.3, 41.2, 70.0, 12.6, -3.0], during=True)
    bench.finish()


@cocotb.test()
async def force_release(dut):
    bench = await started(dut, SEED + 1)
    await force_and_release(bench)
    bench.finish()


@cocotb.test()
async def malformed_frames(dut):
    bench = await started(dut, SEED + 2)
    draw = bench.draw
    code = other_code(draw, {bench.model.result})
    cases = malformed_cases(code)

    await bench.read("before the malformed frames")
    for label, bits in cases:
        await dropped(bench, f"{label}, tuning view", bits, tuning=True)

    await bench.set_mode("Q", MODES["observe2"], "before the malformed frames")
    await bench.set_mode("I", MODES["short_observe1"], "before the malformed frames")
    for label, bits in cases:
        await dropped(bench, f"{label}, mode view", bits, tuning=False)

    # dropped frames while forced
    forced = other_code(draw, {bench.model.result, code})
    await bench.send(tuning_frame(FORCE, forced), "force before the malformed frames")
    await bench.read("forced, before the malformed frames")
    release = tuning_frame(RELEASE)
    forced_cases = [
        ("release with the channel bit set", tuning_frame(RELEASE, channel=1)),
        ("release with key 100", tuning_frame(RELEASE, key=0b100)),
        ("release, 7 bits", release[:7]),
        ("release, 9 bits", release + [1]),
        ("release, 16 bits", tuning_frame(RELEASE, code)),
        ("command 111", tuning_frame(0b111)),
        ("force, 8 bits", tuning_frame(FORCE)),
        ("force with pad 10", tuning_frame(FORCE, code, pad=0b10)),
        ("force with the channel bit set", tuning_frame(FORCE, code, channel=1)),
    ]
    for label, bits in forced_cases:
        await dropped(bench, f"{label}, while forced", bits, tuning=True)
    _, applied = await bench.send(release, "release after the malformed frames")
    await bench.read("released, after the malformed frames")
    bench.check_code_by(applied, bench.model.result, "release after the malformed frames")
    bench.finish()


@cocotb.test()
async def reset_in_frame(dut):
    bench = await started(dut, SEED + 3)
    await resets_in_frames(bench, rounds=2)
    bench.finish()


@cocotb.test()
async def start_pin(dut):
    bench = await started(dut, SEED + 4)
    draw = bench.draw
    limit = (CALIBRATION + 8) * PERIOD_PS // ((LENGTH + GAP) * bench.period) + 3
    await bench.read("before the start pulses")
    for index in range(STARTS):
        target = other_target(draw, {bench.model.result})
        label = f"start pulse {index + 1}, target {target:.2f}"
        rise = bench.clear(bench.now() + draw.randrange(5 * bench.period))
        width = draw.randint(PERIOD_PS + PERIOD_PS // 5, 5 * PERIOD_PS)
        count = bench.calibrations
        old = bench.model.code()
        cocotb.start_soon(bench.pulse_start(rise, width, target))

        # polls run through the pulse and the calibration
        polls = 0
        while bench.calibrations <= count and polls < limit:
            await bench.read(f"{label}, poll {polls + 1}")
            polls += 1
        await bench.idle(HOLD)
        word, _ = await bench.read(f"{label}, read after done")
        bench.check(f"{label}, tuning view after done", text(1 << 6 | nearest_code(target)), text(word))
        bench.judge(rise, label, old, nearest_code(target), target)
    bench.finish()


@cocotb.test()
async def restart_after_done(dut):
    bench = await started(dut, SEED + 8)
    await bench.read("before the restarts")
    _, applied = await bench.send(tuning_frame(RESTART), "first restart",
                                  target=other_target(bench.draw, {bench.model.result}))
    await bench.idle(HOLD)
    restarts = []
    for late in LATE_PERIODS:
        # the restart applies on the third rising edge after its last bit
        begin = bench.samples[bench.after(applied) + 2].time
        done = begin + CALIBRATION * PERIOD_PS
        lead = (LENGTH + 2) * bench.period + bench.period // 2
        start = bench.origin + (done - lead - bench.origin) // bench.period * bench.period
        if start + lead < done:
            start += bench.period
        start += late * bench.period
        while bench.now() < start:
            await bench.idle(1)

        target = other_target(bench.draw, {bench.model.result})
        label = f"restart {late} to {late + 1} sclk periods after done, target {target:.2f}"
        _, applied = await bench.send(tuning_frame(RESTART), label, gap=GAP + 1, target=target)
        restarts.append((applied, bench.model.code(), target, label))
        word, _ = await bench.read(f"{label}, first poll")
        bench.check(f"{label}, first poll {GAP + 1} idle cycles after the restart", text(0), text(word))

    words = await bench.poll("last restart")
    bench.check("last restart, first ready poll", text(1 << 6 | nearest_code(restarts[-1][2])), text(words[-1]))
    for applied, before, target, label in restarts:
        bench.judge(applied, label, before, nearest_code(target), target)
    bench.finish()


@cocotb.test()
async def restart_poll_slow(dut):
    bench = await started(dut, SEED + 5, SLOW_SCLK_PS)
    await restart_polls(bench, [23.7, 52.4, 52.3], during=False)
    bench.finish()


@cocotb.test()
async def force_release_slow(dut):
    bench = await started(dut, SEED + 6, SLOW_SCLK_PS)
    await force_and_release(bench)
    bench.finish()


@cocotb.test()
async def reset_in_frame_slow(dut):
    bench = await started(dut, SEED + 7, SLOW_SCLK_PS)
    await resets_in_frames(bench, rounds=1)
    bench.finish()
