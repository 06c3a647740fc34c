import math

BITS = 6
TOP = (1 << BITS) - 1
MID_SCALE = 1 << (BITS - 1)

PERIOD_PS = 62500
SETTLE = 12
CHARGE = 16
DISCHARGE = 4
# periods from the rising edge of latch to the decision
DECIDE = 2
# edges that start, restart, force_toggle and the rst_n release spend in their
# two flops, so that the edge after them takes the change
SYNC = 2
# periods from the start of a calibration to done
CALIBRATION = SETTLE + BITS * (CHARGE + DECIDE) + (BITS - 1) * DISCHARGE

# units of the bank needed by a target code x, and given by a trial code t;
# the replica's fixed part is half a unit short, so the result is the nearest code
FIXED_UNITS = 64.0
REPLICA_FIXED_UNITS = 63.5


def nearest_code(target):
    """Nearest code to a real target within the bank, a tie going to the lower code."""
    code = math.ceil(target + 0.5) - 1
    return min(max(code, 0), TOP)


def at_end(code):
    return code in (0, TOP)


def trial_word(decided, position):
    """Trial code while the bit at position is tried, with the bits above it decided."""
    above = (TOP << (position + 1)) & TOP
    return decided & above | 1 << position


class Replica:
    """Replica RC and clocked comparator, timed so that 64 + target units cross vdd/2 at latch."""

    def __init__(self, target):
        self.target = target
        self.charged_from = None
        self.decisions = []

    def charge(self, level, time_ps):
        if level and self.charged_from is None:
            self.charged_from = time_ps
        elif not level:
            self.charged_from = None

    def crossed(self, trial, time_ps):
        if self.charged_from is None or trial is None:
            return False
        charged = time_ps - self.charged_from
        window = CHARGE * PERIOD_PS
        return charged * (FIXED_UNITS + self.target) > window * (REPLICA_FIXED_UNITS + trial)

    def latch(self, trial, enabled, time_ps):
        # high means that the replica charged too fast; with en low the comparator is off
        decision = int(enabled and self.crossed(trial, time_ps))
        self.decisions.append(decision)
        return decision
