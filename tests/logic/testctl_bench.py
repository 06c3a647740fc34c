import random

import cocotb
from cocotb.triggers import Timer

from testctl_model import CHANNELS, KEY, MODES, Controller, frame, word_bits

PERIOD = 100
HALF = PERIOD // 2
# the tester changes csn and sdi this long after the falling edge of sclk
SKEW = 10
GAP = 4
PAUSE = 2000
SEED = 7
RANDOM_FRAMES = 150


def text(bits):
    return "".join(str(bit) for bit in bits)


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.model = Controller()
        self.checks = 0
        self.failed = 0

    def check(self, label, expected, actual):
        self.checks += 1
        if expected != actual:
            self.failed += 1
            self.dut._log.error("%s: expected %s, got %s", label, expected, actual)

    def check_outputs(self, label):
        self.check(f"{label}, mode_i", f"{self.model.mode['I']:03b}", str(self.dut.mode_i.value))
        self.check(f"{label}, mode_q", f"{self.model.mode['Q']:03b}", str(self.dut.mode_q.value))

    def finish(self):
        self.dut._log.info("%d checks, %d failed", self.checks, self.failed)
        if self.failed:
            raise AssertionError(f"{self.failed} of {self.checks} checks failed")

    # sclk, csn and sdi
    async def rise(self):
        await Timer(HALF - SKEW, "ns")
        sample = str(self.dut.sdo.value)
        self.dut.sclk.value = 1
        return sample

    async def fall(self):
        await Timer(HALF, "ns")
        self.dut.sclk.value = 0
        await Timer(SKEW, "ns")

    async def cycle(self):
        sample = await self.rise()
        await self.fall()
        return sample

    async def shift(self, bits):
        self.dut.csn.value = 0
        samples = []
        for bit in bits:
            self.dut.sdi.value = bit
            samples.append(await self.cycle())
        return samples

    async def idle(self, cycles):
        self.dut.csn.value = 1
        self.dut.sdi.value = 0
        for _ in range(cycles):
            await self.cycle()

    async def start(self):
        self.dut.sclk.value = 0
        self.dut.csn.value = 1
        self.dut.sdi.value = 0
        self.dut.rst_n.value = 1
        await Timer(PERIOD, "ns")
        self.dut.rst_n.value = 0
        await Timer(PERIOD, "ns")
        self.dut.rst_n.value = 1
        self.model.reset()
        await Timer(PERIOD - SKEW, "ns")
        await self.idle(GAP)
        self.check_outputs("after reset")

    # frames
    async def send(self, bits, label, gap=GAP):
        expected = word_bits(self.model.readback())[:len(bits)]
        samples = await self.shift(bits)
        await self.idle(gap)
        self.model.apply(bits)
        self.check(f"{label}, readback", text(expected), "".join(samples[:len(expected)]))
        self.check_outputs(label)

    async def set_mode(self, channel, mode, label):
        await self.send(frame(channel, mode), f"{label}, {channel} = {mode:03b}")

    async def read(self, label):
        await self.set_mode("I", self.model.mode["I"], f"{label}, read")

    async def glitch(self, bits, split, label):
        # csn high for one cycle splits the frame, so the second part's
        # readback is loaded before the first part is judged and is not checked
        expected = word_bits(self.model.readback())[:split]
        samples = await self.shift(bits[:split])
        await self.idle(1)
        await self.shift(bits[split:])
        await self.idle(GAP)
        self.model.apply(bits[:split])
        self.model.apply(bits[split:])
        self.check(f"{label}, readback", text(expected), "".join(samples))
        self.check_outputs(label)

    async def reset_pulse(self, delay, width, label):
        await Timer(delay, "ns")
        self.dut.rst_n.value = 0
        self.model.reset()
        await Timer(1, "ns")
        self.check_outputs(f"{label}, in reset")
        self.check(f"{label}, sdo in reset", "0", str(self.dut.sdo.value))
        await Timer(width - 1, "ns")
        self.dut.rst_n.value = 1

    async def reset_in_frame(self, before, lost, after, label):
        # rst_n falls 25 ns after the falling edge that ends the bits before and
        # rises at the same point after the lost bits, away from every edge
        delay = len(before) * PERIOD + 15
        pulse = cocotb.start_soon(self.reset_pulse(delay, len(lost) * PERIOD, label))
        await self.shift(before)
        await self.shift(lost)
        await self.shift(after)
        await self.idle(GAP)
        await pulse
        if after:
            self.model.apply(after)
        self.check_outputs(label)


async def started(dut):
    bench = Bench(dut)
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
        for mode in MODES.values():
            cases.append(("reserved set", frame(channel, mode, reserved=1)))
        cases.append(("observe 11", frame(channel, 0b011)))
        cases.append(("short, observe 11", frame(channel, 0b111)))
        cases.append(("7 bits", good[:7]))
        cases.append(("7 bits, last", good[1:]))
        cases.append(("9 bits", good + [0]))
        cases.append(("9 bits, last", [1] + good))
        cases.append(("16 bits", good + good))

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
            bits = frame(channel, mode)
            await bench.shift(bits)
            await bench.idle(GAP)
            bench.model.apply(bits)
            await Timer(PAUSE, "ns")
            bench.check_outputs(f"{channel} = {name}, sclk stopped low after four edges")

    # sclk stopped high on the fourth rising edge
    for channel in CHANNELS:
        bits = frame(channel, MODES["short_observe1"])
        await bench.shift(bits)
        await bench.idle(GAP - 1)
        await bench.rise()
        bench.model.apply(bits)
        await Timer(PAUSE, "ns")
        bench.check_outputs(f"{channel}, sclk stopped high on the fourth edge")
        await bench.fall()
    await bench.read("end")

    # the frame applies on the third rising edge with csn high
    for channel in CHANNELS:
        bits = frame(channel, MODES["observe2"])
        await bench.shift(bits)
        await bench.idle(2)
        await Timer(PAUSE, "ns")
        bench.check_outputs(f"{channel}, two edges")
        await bench.idle(1)
        bench.model.apply(bits)
        await Timer(PAUSE, "ns")
        bench.check_outputs(f"{channel}, three edges")
        await bench.idle(GAP - 3)
    await bench.read("end")
    bench.finish()


@cocotb.test()
async def random_frames(dut):
    bench = await started(dut)
    draw = random.Random(SEED)
    modes = list(MODES.values())
    for index in range(RANDOM_FRAMES):
        channel = draw.choice(CHANNELS)
        bits = frame(channel, draw.choice(modes))
        kind = draw.choice(["good"] * 5 + ["key", "reserved", "observe", "length", "glitch"])
        if kind == "key":
            bits[0:3] = word_bits(draw.choice([key for key in range(8) if key != KEY]), 3)
        elif kind == "reserved":
            bits[4] = 1
        elif kind == "observe":
            bits[6:8] = [1, 1]
        elif kind == "length":
            length = draw.choice([1, 2, 3, 4, 5, 6, 7, 9, 10, 12, 15, 16, 17])
            bits = [draw.randint(0, 1) for _ in range(length)]
        label = f"random frame {index} ({kind})"
        if kind == "glitch":
            await bench.glitch(bits, draw.randint(1, 7), label)
        else:
            await bench.send(bits, label, gap=draw.randint(GAP, GAP + 3))
    await bench.read("end")
    bench.finish()
