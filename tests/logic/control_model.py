from rctune_model import MID_SCALE, nearest_code
from testctl_model import CHANNELS, FORCE, KEY, READ, RELEASE, RESTART, bits_word

LENGTH = 8
SHORT_COMMANDS = {READ: "read", RESTART: "restart", RELEASE: "release"}


def decode(bits):
    """Command and argument of a good frame, or None for a dropped one."""
    if len(bits) not in (LENGTH, 2 * LENGTH):
        return None
    head = bits_word(bits[:LENGTH])
    if head >> 5 != KEY:
        return None
    channel = head >> 4 & 1
    low = head & 0b111

    # mode frame
    if not head >> 3 & 1:
        if len(bits) == LENGTH and low & 0b11 != 0b11:
            return "mode", (CHANNELS[channel], low)
        return None

    # tuning frame
    if channel:
        return None
    if len(bits) == 2 * LENGTH:
        second = bits_word(bits[LENGTH:])
        if low == FORCE and second >> 6 == 0:
            return "force", second
        return None
    if low in SHORT_COMMANDS:
        return SHORT_COMMANDS[low], None
    return None


class Control:
    """Both controllers as the tester and the code pins see them."""

    def __init__(self):
        self.reset()

    def reset(self):
        # test controller, on sclk
        self.mode = {"I": 0, "Q": 0}
        self.error = 0
        self.tuning_view = False
        self.force_on = 0
        self.force_code = 0
        self.done_meta = 0
        self.done_sync = 0
        self.meta_fresh = False
        self.sync_fresh = False
        self.busy = False
        self.code_meta = 0
        self.code_sync = 0
        self.code_held = 0

        # tuner, on clk
        self.forced = False
        self.forced_code = MID_SCALE
        self.result = MID_SCALE

    def apply(self, bits):
        decoded = decode(bits)
        self.error = int(decoded is None)
        if decoded is None:
            return None
        command, argument = decoded
        if command == "mode":
            channel, mode = argument
            self.mode[channel] = mode
            self.tuning_view = False
        elif command == "read":
            self.tuning_view = True
        elif command == "force":
            self.force_on = 1
            self.force_code = argument
            self.forced = True
            self.forced_code = argument
        elif command == "release":
            self.force_on = 0
            self.forced = False
        return command

    def rise(self, done, command=None, fresh=True):
        """One rising edge of sclk, given done just before it and the command applied on it.

        fresh tells whether done comes from a calibration that began after the last restart frame.
        Only such a done may clear busy, and a restart makes the done already in the two flops stale.
        """
        if command == "restart":
            self.busy = True
        elif self.busy and self.done_sync and self.sync_fresh:
            self.busy = False
        self.done_sync = self.done_meta
        self.sync_fresh = self.meta_fresh and command != "restart"
        self.done_meta = done
        self.meta_fresh = fresh
        self.code_held = self.code_sync
        self.code_sync = self.code_meta
        self.code_meta = self.result

    def calibrated(self, target):
        self.result = nearest_code(target)

    @property
    def ready(self):
        return int(self.done_sync == 1 and not self.busy and self.code_sync == self.code_held)

    def code(self):
        return self.forced_code if self.forced else self.result

    def readback(self):
        if self.tuning_view:
            shown = self.force_code if self.force_on else self.code_sync if self.ready else 0
            return self.error << 7 | self.ready << 6 | shown
        return self.error << 7 | self.force_on << 6 | self.mode["Q"] << 3 | self.mode["I"]
