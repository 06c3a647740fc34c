KEY = 0b101
LENGTH = 8
BITS = 6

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

# tuning frames, bit 3 set, channel bit 0; force takes a second byte {00, code}
READ = 0b000
RESTART = 0b001
FORCE = 0b010
RELEASE = 0b011
COMMANDS = {"read": READ, "restart": RESTART, "force": FORCE, "release": RELEASE}
LENGTHS = {READ: LENGTH, RESTART: LENGTH, FORCE: 2 * LENGTH, RELEASE: LENGTH}

# readback views
MODE_VIEW = "mode"
TUNING_VIEW = "tuning"


def word_bits(word, length=LENGTH):
    return [word >> (length - 1 - index) & 1 for index in range(length)]


def bits_word(bits):
    word = 0
    for bit in bits:
        word = word << 1 | bit
    return word


def frame(channel, mode, key=KEY):
    word = key << 5 | CHANNELS.index(channel) << 4 | mode
    return word_bits(word)


def tuning_frame(command, code=None, key=KEY, channel=0, pad=0):
    """Bits of a tuning frame; a code adds the second byte {pad, code}."""
    bits = word_bits(key << 5 | channel << 4 | 1 << 3 | command)
    if code is not None:
        bits += word_bits(pad << BITS | code)
    return bits


def decode(bits):
    """Channel and mode of a good mode frame, or None for any other frame."""
    if len(bits) != LENGTH:
        return None
    word = bits_word(bits)
    key = word >> 5
    channel = CHANNELS[word >> 4 & 1]
    tuning = word >> 3 & 1
    short = word >> 2 & 1
    observe = word & 0b11
    if key != KEY or tuning or observe == 0b11:
        return None
    return channel, short << 2 | observe


def decode_tuning(bits):
    """Command and forced code of a good tuning frame, or None for any other frame."""
    if len(bits) < LENGTH:
        return None
    word = bits_word(bits[:LENGTH])
    key = word >> 5
    channel = word >> 4 & 1
    tuning = word >> 3 & 1
    command = word & 0b111
    if key != KEY or channel or not tuning or command not in LENGTHS:
        return None
    if len(bits) != LENGTHS[command]:
        return None
    if command != FORCE:
        return command, None
    second = bits_word(bits[LENGTH:])
    if second >> BITS:
        return None
    return command, second


class Controller:
    def __init__(self):
        self.reset()

    def reset(self):
        self.mode = {"I": NORMAL, "Q": NORMAL}
        self.error = 0
        self.view = MODE_VIEW
        self.force_on = 0
        self.force_code = 0
        self.force_toggle = 0
        self.restart = 0
        self.busy = 0
        self.done_low_seen = 0
        self.done_meta = 0
        self.done_sync = 0
        self.ack_meta = 0
        self.ack_sync = 0
        self.code_meta = 0
        self.code_sync = 0
        self.code_held = 0

    def apply(self, bits):
        mode = decode(bits)
        tuning = decode_tuning(bits)
        if mode is None and tuning is None:
            self.error = 1
            return False
        self.error = 0

        if mode is not None:
            channel, value = mode
            self.mode[channel] = value
            self.view = MODE_VIEW
            return True

        command, code = tuning
        if command == READ:
            self.view = TUNING_VIEW
        elif command == RESTART:
            self.restart ^= 1
            self.busy = 1
            self.done_low_seen = 0
        elif command == FORCE:
            self.force_on = 1
            self.force_code = code
            self.force_toggle ^= 1
        elif command == RELEASE:
            self.force_on = 0
            self.force_toggle ^= 1
        return True

    def clock(self, done, ack, code):
        """Rising sclk edge seen by the flops of done, restart_ack and the result, and by busy."""
        if self.busy and self.ack_sync == self.restart:
            if not self.done_sync:
                self.done_low_seen = 1
            elif self.done_low_seen:
                self.busy = 0
        self.done_sync = self.done_meta
        self.done_meta = done
        self.ack_sync = self.ack_meta
        self.ack_meta = ack
        self.code_held = self.code_sync
        self.code_sync = self.code_meta
        self.code_meta = code

    @property
    def ready(self):
        return int(self.done_sync and not self.busy and self.code_sync == self.code_held)

    def shown(self):
        if self.force_on:
            return self.force_code
        return self.code_sync if self.ready else 0

    def readback(self):
        if self.view == TUNING_VIEW:
            return self.error << 7 | self.ready << 6 | self.shown()
        return self.error << 7 | self.force_on << 6 | self.mode["Q"] << 3 | self.mode["I"]

    def outputs(self):
        return {
            "mode_i": self.mode["I"],
            "mode_q": self.mode["Q"],
            "force_on": self.force_on,
            "force_code": self.force_code,
            "force_toggle": self.force_toggle,
            "restart": self.restart,
        }
