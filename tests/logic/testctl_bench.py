import random

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer, ValueChange

from testctl_model import (BITS, CHANNELS, COMMANDS, FORCE, KEY, MODES, READ, RELEASE, RESTART, Controller,
                           frame, tuning_frame, word_bits)

PERIOD = 100
SLOW_PERIOD = 1000
# the tester changes csn and sdi this long after the falling edge of sclk
SKEW = 10
SKEWS = (1, 40)
GAP = 4
PAUSE = 2000
SEED = 7
TUNER_SEED = 23
RANDOM_FRAMES = 500
RANDOM_SLOW_FRAMES = 60
POLLS = 40
MID_SCALE = 0b100000
FILLER = 0b00101101

# tuner stub delays in ps: restart flip to done falling, and done low
SHORT_FALL = (100_000, 400_000)
LONG_FALL = (2_000_000, 15_000_000)
RUN = (2_000_000, 10_000_000)
# fixed calibrations that end while a second restart frame is shifted in
FIXED_BEGIN = 150_000
FIXED_RUN = 1_400_000
FIXED_WAITS = 8
# calibrations from the start pin at a 50 kHz sclk, as (end before the falling edge that loads
# the readback, length) in ps; the short ones lie between two rising edges
PIN_PERIOD = 20_000
PIN_CASES = ((1_000, 2_000_000), (5_000, 8_750_000), (50_000, 5_000_000), (3_000_000, 6_000_000),
             (1_000, 15_000_000), (9_000_000, 10_000_000))

OUTPUTS = {"mode_i": 3, "mode_q": 3, "force_on": 1, "force_code": BITS, "force_toggle": 1, "restart": 1}


def code_text(code):
    return f"{code:06b}"


class Tuner:
    def __init__(self, bench):
        self.bench = bench
        self.dut = bench.dut
        self.draw = random.Random(TUNER_SEED)
        self.fall = None
        self.held = True
        self.epoch = 0
        self.run = 0
        self.last_begin = 0
        self.done = 0
        self.ack = 0
        self.code = MID_SCALE
        # begin and end times of every finished calibration
        self.finished = []
        self.drive()
        cocotb.start_soon(self.watch())

    def drive(self):
        self.dut.done.value = self.done
        self.dut.restart_ack.value = self.ack
        self.dut.code.value = self.code

    async def watch(self):
        while True:
            await ValueChange(self.dut.restart)
            if not self.held:
                self.calibrate(self.fall or self.draw.choice((SHORT_FALL, LONG_FALL)), int(self.dut.restart.value))

    def reset(self):
        self.held = True
        self.epoch += 1
        self.run += 1
        self.last_begin = 0
        self.done = 0
        self.ack = 0
        self.code = MID_SCALE
        self.drive()

    def release(self):
        self.held = False
        self.calibrate(SHORT_FALL)

    # a calibration begun by a restart acknowledges it as done falls
    def calibrate(self, fall, ack=None):
        now = get_sim_time("ps")
        begin = self.bench.off_grid(max(now + self.draw.randint(*fall), self.last_begin + 1))
        self.last_begin = begin
        length = self.draw.randint(*RUN)
        change = self.bench.off_grid(begin + self.draw.randint(1, length - 2))
        end = self.bench.off_grid(begin + length)
        code = self.draw.choice([value for value in range(64) if value != self.code])
        cocotb.start_soon(self.calibration(self.epoch, begin, change, end, code, ack))

    # a calibration from the start pin acknowledges no restart, and its result
    # changes with done, as in kasbb_rctune
    def start_pin(self, begin, length):
        self.last_begin = begin
        end = self.bench.off_grid(begin + length)
        change = self.bench.off_grid(end - 2)
        code = self.draw.choice([value for value in range(64) if value != self.code])
        cocotb.start_soon(self.calibration(self.epoch, begin, change, end, code, None))

    async def until(self, time):
        await Timer(time - get_sim_time("ps"), "ps")

    # a later begin restarts the run, and a reset drops it
    async def calibration(self, epoch, begin, change, end, code, ack):
        await self.until(begin)
        if epoch != self.epoch:
            return
        self.run += 1
        run = self.run
        self.done = 0
        if ack is not None:
            self.ack = ack
        self.drive()

        await self.until(change)
        if run != self.run:
            return
        self.code = code
        self.drive()

        await self.until(end)
        if run != self.run:
            return
        self.done = 1
        self.drive()
        self.finished.append((begin, end))


class FixedTuner(Tuner):
    def calibrate(self, fall, ack=None):
        now = get_sim_time("ps")
        begin = self.bench.off_grid(max(now + FIXED_BEGIN, self.last_begin + 1))
        self.last_begin = begin
        end = self.bench.off_grid(begin + FIXED_RUN + self.draw.randint(0, 99_999))
        change = self.bench.off_grid(begin + FIXED_RUN // 2)
        code = (self.code + 5) % 64
        cocotb.start_soon(self.calibration(self.epoch, begin, change, end, code, ack))


class Bench:
    def __init__(self, dut, seed=SEED, tuner=Tuner):
        self.dut = dut
        self.draw = random.Random(seed)
        self.model = Controller()
        self.checks = 0
        self.failed = 0
        self.origin = get_sim_time("ps")
        self.period = PERIOD
        self.skew = SKEW
        self.jitter = False
        self.noise = False
        self.csn = 1
        self.sdi = 0
        self.rst_n = 1
        self.applied = 0
        self.clear()
        self.tuner = tuner(self)

    def check(self, label, expected, actual):
        self.checks += 1
        if expected != actual:
            self.failed += 1
            self.dut._log.error("%s: expected %s, got %s", label, expected, actual)

    def outputs(self):
        return {name: str(getattr(self.dut, name).value) for name in OUTPUTS}

    def expected(self):
        return {name: f"{value:0{OUTPUTS[name]}b}" for name, value in self.model.outputs().items()}

    def check_outputs(self, label, expected=None):
        expected = expected or self.expected()
        actual = self.outputs()
        for name in OUTPUTS:
            self.check(f"{label}, {name}", expected[name], actual[name])

    def finish(self):
        self.dut._log.info("%d checks, %d failed", self.checks, self.failed)
        if self.failed:
            raise AssertionError(f"{self.failed} of {self.checks} checks failed")

    # stub and random reset times are kept off the whole-ns grid of sclk, csn and sdi
    def off_grid(self, time):
        return time + 1 if (time - self.origin) % 1000 == 0 else time

    @property
    def half(self):
        return self.period // 2

    # csn and sdi flops, frame and readback, edge by edge
    def clear(self):
        self.flops = [(1, 0), (1, 0)]
        self.bits = []
        self.shifter = 0

    def edge(self):
        csn_sync, sdi_sync = self.flops[1]
        self.flops = [(self.csn, self.sdi), self.flops[0]]
        self.model.clock(self.tuner.done, self.tuner.ack, self.tuner.code)
        if not csn_sync:
            self.bits.append(sdi_sync)
        elif self.bits:
            self.model.apply(self.bits)
            self.applied = get_sim_time("ps")
            self.bits = []

    def set_inputs(self, csn, sdi):
        self.csn = csn
        self.sdi = sdi
        self.dut.csn.value = csn
        self.dut.sdi.value = sdi

    # sclk
    async def rise(self):
        await Timer(self.half - self.skew, "ns")
        expected = str(self.shifter >> 7)
        sample = str(self.dut.sdo.value)
        self.dut.sclk.value = 1
        if self.rst_n:
            self.edge()
        return expected, sample

    async def fall(self):
        await Timer(self.half, "ns")
        self.dut.sclk.value = 0
        if self.rst_n:
            if self.csn:
                self.shifter = self.model.readback()
            else:
                self.shifter = self.shifter << 1 & 0xFF
        self.skew = self.draw.randint(*SKEWS) if self.jitter else SKEW
        await Timer(self.skew, "ns")

    async def cycle(self):
        sample = await self.rise()
        await self.fall()
        return sample

    async def shift(self, bits):
        expected = []
        samples = []
        for bit in bits:
            self.set_inputs(0, bit)
            bit_expected, sample = await self.cycle()
            expected.append(bit_expected)
            samples.append(sample)
        return "".join(expected), "".join(samples)

    async def idle(self, cycles):
        for _ in range(cycles):
            self.set_inputs(1, self.draw.randint(0, 1) if self.noise else 0)
            await self.cycle()

    # rst_n
    def enter_reset(self):
        self.dut.rst_n.value = 0
        self.rst_n = 0
        self.model.reset()
        self.clear()
        self.tuner.reset()

    def leave_reset(self):
        self.dut.rst_n.value = 1
        self.rst_n = 1
        self.tuner.release()

    async def start(self):
        self.dut.sclk.value = 0
        self.set_inputs(1, 0)
        self.dut.rst_n.value = 1
        await Timer(PERIOD, "ns")
        self.enter_reset()
        await Timer(PERIOD, "ns")
        self.leave_reset()
        await Timer(PERIOD - SKEW, "ns")
        await self.idle(GAP)
        self.check_outputs("after reset")

    async def reset_pulse(self, delay, width, label):
        await Timer(delay, "ns")
        self.enter_reset()
        await Timer(1, "ns")
        self.check_outputs(f"{label}, in reset")
        self.check(f"{label}, sdo in reset", "0", str(self.dut.sdo.value))
        await Timer(width - 1, "ns")
        self.leave_reset()

    async def random_reset(self, delay, width):
        low = self.off_grid(get_sim_time("ps") + delay)
        high = self.off_grid(low + width)
        await Timer(low - get_sim_time("ps"), "ps")
        self.enter_reset()
        await Timer(high - low, "ps")
        self.leave_reset()

    async def reset_in_frame(self, before, lost, after, label):
        # rst_n falls 25 ns after the falling edge that ends the bits before and
        # rises at the same point after the lost bits, away from every edge
        delay = len(before) * self.period + 15
        pulse = cocotb.start_soon(self.reset_pulse(delay, len(lost) * self.period, label))
        expected, samples = await self.shift(before + lost + after)
        await self.idle(GAP)
        await pulse
        self.check(f"{label}, readback", expected, samples)
        self.check_outputs(label)

    # frames
    async def send(self, bits, label, gap=GAP):
        expected, samples = await self.shift(bits)
        await self.idle(gap)
        self.check(f"{label}, readback", expected, samples)
        self.check_outputs(label)
        return samples

    async def shift_frame(self, bits, label):
        expected, samples = await self.shift(bits)
        self.check(f"{label}, readback", expected, samples)

    async def glitch(self, bits, split, label, gap=GAP):
        # csn high for one cycle splits the frame into two
        first = await self.shift(bits[:split])
        await self.idle(1)
        second = await self.shift(bits[split:])
        await self.idle(gap)
        self.check(f"{label}, readback", first[0] + second[0], first[1] + second[1])
        self.check_outputs(label)

    async def set_mode(self, channel, mode, label):
        await self.send(frame(channel, mode), f"{label}, {channel} = {mode:03b}")

    async def read(self, label):
        await self.set_mode("I", self.model.mode["I"], f"{label}, read")

    async def mode_view(self, label):
        await self.read(label)
        return await self.send(frame("I", self.model.mode["I"]), f"{label}, mode view")

    async def tuning_view(self, label):
        await self.send(tuning_frame(READ), f"{label}, read")
        return await self.send(tuning_frame(READ), f"{label}, tuning view")

    async def force(self, code, label):
        await self.send(tuning_frame(FORCE, code), f"{label}, force {code_text(code)}")

    # read frames in the tuning view until one shows ready
    async def poll(self, label):
        for count in range(POLLS):
            samples = await self.send(tuning_frame(READ), f"{label}, poll {count}")
            if samples[1] == "1":
                return samples
        return None

    async def restart_and_poll(self, label):
        toggle = self.model.restart
        await self.send(tuning_frame(RESTART), f"{label}, restart")
        restarted = self.applied
        self.check(f"{label}, restart flipped", str(1 - toggle), str(self.dut.restart.value))
        first = await self.send(tuning_frame(READ), f"{label}, poll after {GAP} idle cycles")
        self.check(f"{label}, ready after {GAP} idle cycles", "0", first[1])
        samples = await self.poll(label)
        self.check(f"{label}, ready within {POLLS} polls", True, samples is not None)
        return first, samples, restarted

    # the code read once ready comes from a calibration begun after the restart
    def check_result(self, label, samples, restarted):
        if samples is None:
            return
        finished = self.tuner.finished
        self.check(f"{label}, calibration begun after the restart and finished", True,
                   bool(finished) and finished[-1][0] > restarted)
        self.check(f"{label}, code when ready", code_text(self.tuner.code), samples[2:])


async def started(dut, seed=SEED, tuner=Tuner):
    bench = Bench(dut, seed, tuner)
    await bench.start()
    return bench


@cocotb.test()
async def every_mode(dut):
    bench = await started(dut)
    for channel in CHANNELS:
        for name, mode in MODES.items():
            await bench.set_mode(channel, mode, name)
        for name, mode in reversed(MODES.items()):
            await bench.set_mode(channel, mode, name)
    await bench.read("end")
    bench.finish()


@cocotb.test()
async def readback(dut):
    bench = await started(dut)
    for mode_i in MODES.values():
        await bench.set_mode("I", mode_i, "pair")
        for mode_q in MODES.values():
            await bench.set_mode("Q", mode_q, "pair")
    await bench.read("end")
    bench.finish()


@cocotb.test()
async def malformed(dut):
    bench = await started(dut)
    cases = []
    for channel in CHANNELS:
        good = frame(channel, MODES["normal"])
        for key in range(8):
            if key != KEY:
                cases.append((f"key {key:03b}", frame(channel, MODES["short"], key=key)))
        cases.append(("observe 11", frame(channel, 0b011)))
        cases.append(("short, observe 11", frame(channel, 0b111)))
        cases.append(("7 bits", good[:7]))
        cases.append(("7 bits, last", good[1:]))
        cases.append(("9 bits", good + [0]))
        cases.append(("9 bits, last", [1] + good))
        cases.append(("16 bits", good + good))

    # bit 3 set turns a mode frame into a tuning frame, which these break
    for mode in MODES.values():
        cases.append((f"tuning, channel Q, command {mode:03b}", tuning_frame(mode, channel=1)))
    for command in range(0b100, 0b1000):
        cases.append((f"tuning, command {command:03b}", tuning_frame(command)))
    cases.append(("tuning, force of 8 bits", tuning_frame(FORCE)))

    for label, bits in cases:
        await bench.set_mode("I", MODES["short_observe1"], "before")
        await bench.set_mode("Q", MODES["observe2"], "before")
        await bench.send(bits, label)
        await bench.send(bits, f"{label}, again")
        await bench.read(f"{label}, after")

    for channel in CHANNELS:
        for split in range(1, 8):
            await bench.set_mode("I", MODES["observe2"], "before")
            await bench.set_mode("Q", MODES["short"], "before")
            await bench.glitch(frame(channel, MODES["observe1"]), split, f"csn high after {split} bits")
            await bench.read(f"csn high after {split} bits, after")
    bench.finish()


@cocotb.test()
async def reset_in_frame(dut):
    bench = await started(dut)
    for channel in CHANNELS:
        bits = frame(channel, MODES["short_observe2"])
        other = frame(channel, MODES["observe1"])
        for split in (1, 4, 7):
            await bench.set_mode("I", MODES["short"], "before")
            await bench.set_mode("Q", MODES["observe1"], "before")
            label = f"reset after {split} bits, csn raised"
            await bench.reset_in_frame(bits[:split], bits[split:], [], label)
            await bench.read(label)

        for split in (1, 3, 5):
            await bench.set_mode("I", MODES["short"], "before")
            await bench.set_mode("Q", MODES["observe2"], "before")
            label = f"reset after {split} bits, frame resumed"
            await bench.reset_in_frame(bits[:split], bits[split:split + 2], bits[split + 2:], label)
            await bench.read(label)

            label = f"reset after {split} bits, new frame"
            await bench.reset_in_frame(bits[:split], bits[split:], other, label)
            await bench.read(label)
    bench.finish()


@cocotb.test()
async def four_edges(dut):
    bench = await started(dut)
    for channel in CHANNELS:
        for name, mode in MODES.items():
            await bench.shift_frame(frame(channel, mode), f"{channel} = {name}")
            await bench.idle(GAP)
            await Timer(PAUSE, "ns")
            bench.check_outputs(f"{channel} = {name}, sclk stopped low after four edges")

    # sclk stopped high on the fourth rising edge
    for channel in CHANNELS:
        await bench.shift_frame(frame(channel, MODES["short_observe1"]), f"{channel}, stopped high")
        await bench.idle(GAP - 1)
        await bench.rise()
        await Timer(PAUSE, "ns")
        bench.check_outputs(f"{channel}, sclk stopped high on the fourth edge")
        await bench.fall()
    await bench.read("end")

    # the frame applies on the third rising edge with csn high
    for channel in CHANNELS:
        before = bench.expected()
        await bench.shift_frame(frame(channel, MODES["observe2"]), f"{channel}, third edge")
        await bench.idle(2)
        await Timer(PAUSE, "ns")
        bench.check_outputs(f"{channel}, two edges", before)
        await bench.idle(1)
        await Timer(PAUSE, "ns")
        bench.check(f"{channel}, three edges, mode applied", True, bench.expected() != before)
        bench.check_outputs(f"{channel}, three edges")
        await bench.idle(GAP - 3)
    await bench.read("end")

    # the same for the tuning frames
    for name, command in COMMANDS.items():
        before = bench.expected()
        await bench.shift_frame(tuning_frame(command, 0b010110 if command == FORCE else None), f"{name}, third edge")
        await bench.idle(2)
        await Timer(PAUSE, "ns")
        bench.check_outputs(f"{name}, two edges", before)
        await bench.idle(1)
        await Timer(PAUSE, "ns")
        bench.check_outputs(f"{name}, three edges")
        await bench.idle(GAP - 3)
    await bench.read("end")
    bench.finish()


@cocotb.test()
async def restart_poll(dut):
    bench = await started(dut)
    for period, restarts in ((PERIOD, 8), (SLOW_PERIOD, 6)):
        bench.period = period
        await bench.send(tuning_frame(READ), f"sclk {period} ns, read")
        await bench.poll(f"sclk {period} ns, calibrated after reset")

        for index in range(restarts):
            fall = (SHORT_FALL, LONG_FALL)[index % 2]
            bench.tuner.fall = fall
            label = f"sclk {period} ns, restart {index}, done falls {fall[0] // 1000} to {fall[1] // 1000} ns after"
            first, samples, restarted = await bench.restart_and_poll(label)
            bench.check(f"{label}, code after {GAP} idle cycles", "000000", first[2:])
            bench.check_result(label, samples, restarted)

        # a second restart four cycles after the first, before its calibration ends
        bench.tuner.fall = SHORT_FALL
        label = f"sclk {period} ns, two restarts"
        await bench.send(tuning_frame(RESTART), f"{label}, first restart")
        first, samples, restarted = await bench.restart_and_poll(label)
        bench.check_result(label, samples, restarted)
        bench.tuner.fall = None
    bench.finish()


# The second restart applies from 350 ns before to 350 ns after the end of the
# calibration that the first one began, so the old done can rise just before the
# tuner takes the second restart.
@cocotb.test()
async def restart_at_done(dut):
    bench = await started(dut, tuner=FixedTuner)
    await bench.send(tuning_frame(READ), "read")
    await bench.poll("calibrated after reset")
    for wait in range(FIXED_WAITS):
        for gap in (GAP, GAP + 1, GAP + 2):
            label = f"second restart {wait} cycles later, {gap} idle cycles before the poll"
            await bench.send(tuning_frame(RESTART), f"{label}, first restart")
            await bench.idle(wait)
            await bench.send(tuning_frame(RESTART), f"{label}, second restart", gap=gap)
            restarted = bench.applied
            first = await bench.send(tuning_frame(READ), f"{label}, first poll")
            bench.check(f"{label}, ready in the first poll", "0", first[1])
            samples = await bench.poll(label)
            bench.check(f"{label}, ready within {POLLS} polls", True, samples is not None)
            bench.check_result(label, samples, restarted)
    bench.finish()


# With sclk at 50 kHz the port can miss the low done of a calibration from the
# start pin, so the code must come from two agreeing samples, never straight from
# a result that has just changed.
@cocotb.test()
async def start_pin_slow(dut):
    bench = await started(dut)
    await bench.send(tuning_frame(READ), "read")
    await bench.poll("calibrated after reset")
    bench.period = PIN_PERIOD
    await bench.send(tuning_frame(READ), "slow sclk, read")
    for before, length in PIN_CASES:
        label = f"start pin, {length // 1000} ns ending {before // 1000} ns before the load"
        await bench.send(tuning_frame(READ), f"{label}, read", gap=GAP - 1)
        old = bench.tuner.code
        load = get_sim_time("ps") - bench.skew * 1000 + PIN_PERIOD * 1000
        bench.tuner.start_pin(bench.off_grid(load - before - length), length)
        await bench.idle(1)
        samples = await bench.send(tuning_frame(READ), f"{label}, read after")
        if samples[1] == "1":
            bench.check(f"{label}, code read with done", code_text(old), samples[2:])
        await bench.poll(label)
    bench.period = PERIOD
    await bench.poll("after the start pin")
    bench.finish()


@cocotb.test()
async def force_read(dut):
    bench = await started(dut)
    await bench.send(tuning_frame(READ), "read")
    await bench.poll("calibrated after reset")
    await bench.set_mode("I", MODES["short_observe2"], "modes")
    await bench.set_mode("Q", MODES["observe1"], "modes")
    modes = f"{MODES['observe1']:03b}{MODES['short_observe2']:03b}"

    pairs = [(0b000000, 0b111111), (0b101010, 0b010101), (0b111111, 0b000000), (MID_SCALE, 0b000001)]
    for first, second in pairs:
        label = f"force {code_text(first)} then {code_text(second)}"
        toggle = bench.model.force_toggle
        await bench.force(first, label)
        bench.check(f"{label}, force_on", "1", str(dut.force_on.value))
        bench.check(f"{label}, force_code", code_text(first), str(dut.force_code.value))
        bench.check(f"{label}, force_toggle flipped", str(1 - toggle), str(dut.force_toggle.value))
        samples = await bench.tuning_view(f"{label}, first")
        bench.check(f"{label}, first code read", code_text(first), samples[2:])
        samples = await bench.mode_view(f"{label}, first")
        bench.check(f"{label}, forced in the mode view", "01" + modes, samples)

        # a second force while forced
        await bench.force(second, label)
        bench.check(f"{label}, force_code", code_text(second), str(dut.force_code.value))
        bench.check(f"{label}, force_toggle flipped again", str(toggle), str(dut.force_toggle.value))
        samples = await bench.tuning_view(f"{label}, second")
        bench.check(f"{label}, second code read", code_text(second), samples[2:])

        # calibrations go on while forced, and the forced code stays shown
        first_poll, samples, _ = await bench.restart_and_poll(f"{label}, forced")
        bench.check(f"{label}, forced code while busy", code_text(second), first_poll[2:])
        if samples is not None:
            bench.check(f"{label}, forced code when ready", code_text(second), samples[2:])

        # release
        await bench.send(tuning_frame(RELEASE), f"{label}, release")
        bench.check(f"{label}, force_on after release", "0", str(dut.force_on.value))
        bench.check(f"{label}, force_toggle flipped by release", str(1 - toggle), str(dut.force_toggle.value))
        samples = await bench.tuning_view(f"{label}, released")
        bench.check(f"{label}, result read after release", "1" + code_text(bench.tuner.code), samples[1:])
        samples = await bench.mode_view(f"{label}, released")
        bench.check(f"{label}, released in the mode view", "00" + modes, samples)
    bench.finish()


def malformed_tuning_cases():
    cases = []
    for command in range(8):
        cases.append((f"channel Q, command {command:03b}",
                      tuning_frame(command, 0b011011 if command == FORCE else None, channel=1)))
    for command in range(0b100, 0b1000):
        cases.append((f"command {command:03b}", tuning_frame(command)))
        cases.append((f"command {command:03b}, 16 bits", tuning_frame(command, 0b000111)))
    for key in range(8):
        if key == KEY:
            continue
        for name, command in COMMANDS.items():
            code = 0b110001 if command == FORCE else None
            cases.append((f"{name}, key {key:03b}", tuning_frame(command, code, key=key)))
    cases.append(("force, 8 bits", tuning_frame(FORCE)))
    for name, command in COMMANDS.items():
        if command != FORCE:
            cases.append((f"{name}, 16 bits", tuning_frame(command, 0b001100)))
    for pad in (0b01, 0b10, 0b11):
        cases.append((f"force, pad {pad:02b}", tuning_frame(FORCE, 0b100110, pad=pad)))
    for name, command in COMMANDS.items():
        bits = tuning_frame(command, 0b111000 if command == FORCE else None)
        stream = bits + word_bits(FILLER) * 2
        for length in (7, 9, 15, 17, 24):
            cases.append((f"{name}, {length} bits", stream[:length]))
    return cases


@cocotb.test()
async def malformed_tuning(dut):
    bench = await started(dut)
    await bench.send(tuning_frame(READ), "read")
    await bench.poll("calibrated after reset")

    for index, (name, bits) in enumerate(malformed_tuning_cases()):
        await bench.set_mode("I", MODES["short_observe1"], f"{name}, before")
        await bench.set_mode("Q", MODES["observe2"], f"{name}, before")
        if index % 2:
            await bench.force(index % 64, f"{name}, before")
        else:
            await bench.send(tuning_frame(RELEASE), f"{name}, before, release")

        # error in the mode view
        before = bench.outputs()
        await bench.send(bits, name)
        bench.check(f"{name}, outputs kept", before, bench.outputs())
        samples = await bench.send(tuning_frame(READ), f"{name}, read")
        bench.check(f"{name}, error in the mode view", "1", samples[0])

        # error in the tuning view, cleared by the next good frame
        await bench.send(bits, f"{name}, again")
        bench.check(f"{name}, again, outputs kept", before, bench.outputs())
        samples = await bench.send(frame("I", MODES["short_observe1"]), f"{name}, mode frame")
        bench.check(f"{name}, error in the tuning view", "1", samples[0])
        samples = await bench.send(tuning_frame(READ), f"{name}, read after the mode frame")
        bench.check(f"{name}, error cleared", "0", samples[0])
    bench.finish()


@cocotb.test()
async def reset_in_tuning(dut):
    bench = await started(dut)
    reset_values = {name: "0" * width for name, width in OUTPUTS.items()}
    for name, command in COMMANDS.items():
        bits = tuning_frame(command, 0b110110 if command == FORCE else None)
        other = tuning_frame(FORCE, 0b001011) if command != FORCE else tuning_frame(RESTART)
        splits = (1, 4, 7, 9, 12, 15) if command == FORCE else (1, 4, 7)
        for split in splits:
            for resumed in (False, True):
                label = f"{name}, reset after {split} bits, {'new frame' if resumed else 'csn raised'}"
                await bench.set_mode("I", MODES["short"], f"{label}, before")
                await bench.set_mode("Q", MODES["observe1"], f"{label}, before")
                await bench.force(0b011001, f"{label}, before")
                await bench.send(tuning_frame(RESTART), f"{label}, before, restart")
                await bench.send(tuning_frame(READ), f"{label}, before, read")

                await bench.reset_in_frame(bits[:split], bits[split:], other if resumed else [], label)
                if not resumed:
                    bench.check_outputs(f"{label}, reset values", reset_values)
                samples = await bench.send(bits, f"{label}, frame again")
                if not resumed:
                    bench.check(f"{label}, mode view after reset", "0" * len(samples), samples)
                await bench.mode_view(label)
                await bench.tuning_view(label)
    bench.finish()


def random_frame(draw):
    kinds = ["mode"] * 4 + ["read"] * 4 + ["restart"] * 2 + ["force"] * 2 + ["release"] * 2 + [
        "mode key", "observe 11", "tuning channel", "command 1xx", "tuning key", "pad", "tuning length", "length",
        "glitch"]
    kind = draw.choice(kinds)
    channel = draw.choice(CHANNELS)
    mode = draw.choice(list(MODES.values()))
    command = draw.choice(list(COMMANDS.values()))
    code = draw.randrange(64)
    second = code if draw.randint(0, 1) else None
    wrong_key = draw.choice([key for key in range(8) if key != KEY])
    if kind == "mode":
        bits = frame(channel, mode)
    elif kind in COMMANDS:
        bits = tuning_frame(COMMANDS[kind], code if kind == "force" else None)
    elif kind == "mode key":
        bits = frame(channel, mode, key=wrong_key)
    elif kind == "observe 11":
        bits = frame(channel, draw.choice((0b011, 0b111)))
    elif kind == "tuning channel":
        bits = tuning_frame(draw.randrange(8), second, channel=1)
    elif kind == "command 1xx":
        bits = tuning_frame(draw.randrange(0b100, 0b1000), second)
    elif kind == "tuning key":
        bits = tuning_frame(command, code if command == FORCE else None, key=wrong_key)
    elif kind == "pad":
        bits = tuning_frame(FORCE, code, pad=draw.randint(1, 3))
    elif kind == "tuning length":
        bits = tuning_frame(command, None if command == FORCE else code)
    elif kind == "length":
        bits = [draw.randint(0, 1) for _ in range(draw.randint(1, 40))]
    else:
        bits = draw.choice([frame(channel, mode), tuning_frame(command, code if command == FORCE else None)])
    return kind, bits


@cocotb.test()
async def random_frames(dut):
    bench = await started(dut)
    draw = bench.draw
    bench.jitter = True
    bench.noise = True
    index = 0
    for period, count in ((PERIOD, RANDOM_FRAMES), (SLOW_PERIOD, RANDOM_SLOW_FRAMES)):
        bench.period = period
        for _ in range(count):
            kind, bits = random_frame(draw)
            label = f"random frame {index} ({kind}, sclk {period} ns)"
            index += 1
            gap = draw.randint(GAP, GAP + 3) if draw.random() < 0.85 else draw.randint(20, 150)

            # rst_n pulses at any phase of sclk, in the frame or in the gap after it
            pulse = None
            if draw.random() < 0.08:
                span = (len(bits) + gap) * period * 1000
                pulse = cocotb.start_soon(bench.random_reset(draw.randint(1, span),
                                                             draw.randint(1000, 3 * period * 1000)))

            if kind == "glitch":
                await bench.glitch(bits, draw.randint(1, len(bits) - 1), label, gap)
            else:
                await bench.send(bits, label, gap)
            if pulse is not None:
                await pulse
                bench.check_outputs(f"{label}, after the reset pulse")
    await bench.read("end")
    bench.finish()
