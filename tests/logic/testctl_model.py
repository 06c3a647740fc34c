KEY = 0b101
LENGTH = 8

# modes, {short, observe}
NORMAL = 0b000
SHORT = 0b100
OBSERVE1 = 0b001
OBSERVE2 = 0b010
MODES = {
    "normal": NORMAL,
    "observe1": OBSERVE1,
    "observe2": OBSERVE2,
    "short": SHORT,
    "short_observe1": SHORT | OBSERVE1,
    "short_observe2": SHORT | OBSERVE2,
}
CHANNELS = ("I", "Q")


def word_bits(word, length=LENGTH):
    return [word >> (length - 1 - index) & 1 for index in range(length)]


def bits_word(bits):
    word = 0
    for bit in bits:
        word = word << 1 | bit
    return word


def frame(channel, mode, key=KEY, reserved=0):
    word = key << 5 | CHANNELS.index(channel) << 4 | reserved << 3 | mode
    return word_bits(word)


def decode(bits):
    """Channel and mode of a good frame, or None for a dropped one."""
    if len(bits) != LENGTH:
        return None
    word = bits_word(bits)
    key = word >> 5
    channel = CHANNELS[word >> 4 & 1]
    reserved = word >> 3 & 1
    short = word >> 2 & 1
    observe = word & 0b11
    if key != KEY or reserved or observe == 0b11:
        return None
    return channel, short << 2 | observe


class Controller:
    def __init__(self):
        self.reset()

    def reset(self):
        self.mode = {"I": NORMAL, "Q": NORMAL}
        self.error = 0

    def apply(self, bits):
        decoded = decode(bits)
        if decoded is None:
            self.error = 1
            return False
        channel, mode = decoded
        self.mode[channel] = mode
        self.error = 0
        return True

    def readback(self):
        return self.error << 7 | self.mode["Q"] << 3 | self.mode["I"]
