import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("testctl_model", ROOT / "tests" / "logic" / "testctl_model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)


def test_bits_msb_first():
    assert model.word_bits(0b1010_0101) == [1, 0, 1, 0, 0, 1, 0, 1]
    assert model.word_bits(0b110, 3) == [1, 1, 0]
    assert model.bits_word([1, 0, 0, 0, 0, 0, 0, 1]) == 0b1000_0001


@pytest.mark.parametrize("channel, mode, word", [
    ("I", model.NORMAL, 0b1010_0000),
    ("I", model.SHORT | model.OBSERVE1, 0b1010_0101),
    ("Q", model.OBSERVE2, 0b1011_0010),
    ("Q", model.SHORT, 0b1011_0100),
])
def test_frame_fields(channel, mode, word):
    bits = model.frame(channel, mode)
    assert model.bits_word(bits) == word
    assert model.decode(bits) == (channel, mode)


@pytest.mark.parametrize("bits", [
    model.word_bits(0b1100_0001),
    model.word_bits(0b0010_0001),
    model.word_bits(0b1010_1001),
    model.word_bits(0b1010_0011),
    model.word_bits(0b1011_0111),
    model.word_bits(0b1010_0001)[:7],
    model.word_bits(0b1010_0001) + [0],
    [],
])
def test_dropped_frames(bits):
    assert model.decode(bits) is None


def test_channels_apart_and_readback():
    controller = model.Controller()
    assert controller.readback() == 0
    assert controller.apply(model.frame("I", 0b101))
    assert controller.apply(model.frame("Q", 0b110))
    assert controller.mode == {"I": 0b101, "Q": 0b110}
    assert controller.readback() == 0b0011_0101


def test_error_until_next_good_frame():
    controller = model.Controller()
    controller.apply(model.frame("I", 0b001))
    assert not controller.apply(model.frame("Q", 0b010, key=0b110))
    assert not controller.apply(model.frame("I", 0b010)[:7])
    assert controller.mode == {"I": 0b001, "Q": 0b000}
    assert controller.readback() == 0b1000_0001
    assert controller.apply(model.frame("Q", 0b100))
    assert controller.readback() == 0b0010_0001


def test_reset():
    controller = model.Controller()
    controller.apply(model.frame("Q", 0b110))
    controller.apply([1, 0, 1])
    controller.reset()
    assert controller.mode == {"I": 0, "Q": 0}
    assert controller.readback() == 0
