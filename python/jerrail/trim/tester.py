"""Tester interface shared by the simulation and production testers."""

from abc import ABC, abstractmethod

COMPARATORS = ("half_low", "half_high", "third_low", "third_high")

BOUNDS = {
    "half_low": 0.765,
    "half_high": 0.795,
    "third_low": 0.505,
    "third_high": 0.535,
}

CODE_LIMIT = 15


class TesterError(RuntimeError):
    """The tester gave no usable answer."""


class Tester(ABC):
    @abstractmethod
    def set_sense(self, volts: float) -> None:
        """Drive the sense node (vout) through the tester's source impedance."""

    @abstractmethod
    def set_code(self, comparator: str, code: int) -> None:
        """Apply a signed code: k > 0 enables k units of pull-up, k < 0 enables -k of pull-down."""

    @abstractmethod
    def set_mode(self, half: bool) -> None:
        """Select the half pair (True) or the third pair (False)."""

    @abstractmethod
    def read(self) -> tuple[bool, bool]:
        """Return (below, above) once the sense node has settled."""


def trim_pins(comparator: str, code: int) -> dict[str, bool]:
    """Pin levels of one comparator for a signed code."""
    if comparator not in BOUNDS:
        raise ValueError(f"unknown comparator {comparator!r}")
    if not isinstance(code, int) or isinstance(code, bool) or abs(code) > CODE_LIMIT:
        raise ValueError(f"code {code!r} outside -{CODE_LIMIT}..+{CODE_LIMIT}")
    up = code if code > 0 else 0
    down = -code if code < 0 else 0
    pins = {}
    for bit in range(4):
        pins[f"trim_{comparator}_up{bit}"] = bool((up >> bit) & 1)
        pins[f"trim_{comparator}_down{bit}"] = bool((down >> bit) & 1)
    return pins
