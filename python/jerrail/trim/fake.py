"""Tester with known trip points, for tests of the search."""

import math

from .tester import BOUNDS, COMPARATORS, Tester, TesterError, trim_pins


class FakeTester(Tester):
    """Trips follow the log of the strength ratio of unit legs, plus an offset.

    `swap` exchanges two physical trim pins (a die with crossed bits), and
    `answers` replaces read() results in order (None for a missing answer).
    """

    def __init__(self, offsets=None, slope=0.045, units=8.0, swap=None, answers=None):
        self.offsets = {name: 0.0 for name in COMPARATORS}
        self.offsets.update(offsets or {})
        self.slope = slope
        self.units = units
        self.swap = swap
        self.answers = list(answers) if answers is not None else None
        self.pins = {}
        for name in COMPARATORS:
            self.pins.update(trim_pins(name, 0))
        self.half = True
        self.sense = 0.0
        self.reads = 0

    def set_sense(self, volts):
        self.sense = float(volts)

    def set_code(self, comparator, code):
        pins = trim_pins(comparator, code)
        if self.swap:
            first, second = self.swap
            if first in pins and second in pins:
                pins[first], pins[second] = pins[second], pins[first]
        self.pins.update(pins)

    def set_mode(self, half):
        self.half = bool(half)

    def strength(self, comparator, side):
        return sum(2 ** bit for bit in range(4) if self.pins[f"trim_{comparator}_{side}{bit}"])

    def trip(self, comparator):
        up = self.strength(comparator, "up")
        down = self.strength(comparator, "down")
        shift = math.log1p(up / self.units) - math.log1p(down / self.units)
        return BOUNDS[comparator] + self.offsets[comparator] + self.slope * shift

    def trip_at(self, comparator, code):
        saved = dict(self.pins)
        self.set_code(comparator, code)
        trip = self.trip(comparator)
        self.pins = saved
        return trip

    def read(self):
        self.reads += 1
        if self.answers:
            answer = self.answers.pop(0)
            if answer != "ok":
                if isinstance(answer, Exception):
                    raise answer
                return answer
        pair = "half" if self.half else "third"
        below = self.sense < self.trip(f"{pair}_low")
        above = self.sense > self.trip(f"{pair}_high")
        return below, above


__all__ = ["FakeTester", "TesterError"]
