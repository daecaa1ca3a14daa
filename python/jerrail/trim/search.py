"""Code search and trip measurement behind the tester interface."""

from dataclasses import dataclass

from .tester import BOUNDS, CODE_LIMIT, COMPARATORS, Tester, TesterError

TRIP_LIMIT = 0.010
SEARCH_SPAN = 0.120
RESOLUTION = 0.0002
COARSE_RESOLUTION = 0.0005
NEIGHBOUR_SPAN = 0.012
# the final measure with every code applied looks this close to the trip first
FINAL_SPAN = 0.003


class TrimError(RuntimeError):
    """A comparator cannot be trimmed, or the tester failed."""


class OutsideSpan(TrimError):
    """The trip lies outside the interval searched."""


class Refused(TrimError):
    """The die is refused: some trip lies too far from its bound. Carries every result measured."""

    def __init__(self, message, results):
        super().__init__(message)
        self.results = results


@dataclass
class ComparatorResult:
    comparator: str
    code: int
    trip: float
    untrimmed_trip: float

    @property
    def bound(self) -> float:
        return BOUNDS[self.comparator]

    @property
    def trip_error(self) -> float:
        return abs(self.trip - self.bound)

    @property
    def untrimmed_offset(self) -> float:
        return self.untrimmed_trip - self.bound


def _read(tester: Tester) -> tuple[bool, bool]:
    try:
        answer = tester.read()
    except TesterError as error:
        raise TrimError(f"tester read failed: {error}") from error
    if (not isinstance(answer, tuple) or len(answer) != 2
            or not all(isinstance(level, bool) for level in answer)):
        raise TrimError(f"garbled tester answer {answer!r}")
    return answer


def _tripped(tester: Tester, comparator: str, sense: float) -> bool:
    """True when sense lies above this comparator's trip point."""
    tester.set_sense(sense)
    below, above = _read(tester)
    if comparator.endswith("_low"):
        return not below
    return above


def measure_trip(tester: Tester, comparator: str, code: int, low: float = None,
                 high: float = None, resolution: float = RESOLUTION, checked: str = "both") -> float:
    """Bisect the sense voltage for the trip point at one code.

    The ends of the interval are read first unless `checked` says the search
    has already seen them ("low", "high" or "none" skip those reads).
    """
    tester.set_code(comparator, code)
    bound = BOUNDS[comparator]
    low = bound - SEARCH_SPAN if low is None else low
    high = bound + SEARCH_SPAN if high is None else high
    if checked not in ("low", "none") and _tripped(tester, comparator, low):
        raise OutsideSpan(f"{comparator}: trip at code {code:+d} lies below {low:.4f} V")
    if checked not in ("high", "none") and not _tripped(tester, comparator, high):
        raise OutsideSpan(f"{comparator}: trip at code {code:+d} lies above {high:.4f} V")
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if _tripped(tester, comparator, middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def _measure_near(tester, comparator, code, low, high, checked):
    """Trip in a narrow interval, or over the whole span when it is not there."""
    try:
        return measure_trip(tester, comparator, code, low, high, checked=checked)
    except OutsideSpan:
        # a tester failure is no reason to look wider, so only this one falls back
        return measure_trip(tester, comparator, code)


def search_code(tester: Tester, comparator: str) -> tuple[int, dict]:
    """Largest code whose trip is not above the bound, clamped to the code range.

    Also returns what each code read showed: True where the trip lies above the bound.
    """
    bound = BOUNDS[comparator]
    seen = {}

    def above_bound(code: int) -> bool:
        tester.set_code(comparator, code)
        seen[code] = not _tripped(tester, comparator, bound)
        return seen[code]

    # invariant: trip(low) <= bound < trip(high), with codes one past each end standing for the
    # ends of the range, so five reads settle it and the ends are read only when the search gets there
    low, high = -CODE_LIMIT - 1, CODE_LIMIT + 1
    while high - low > 1:
        middle = (low + high) // 2
        if above_bound(middle):
            high = middle
        else:
            low = middle
    return max(low, -CODE_LIMIT), seen


def trim_comparator(tester: Tester, comparator: str, check: bool = True,
                    untrimmed: bool = True) -> ComparatorResult:
    """Find one comparator's code. With `untrimmed` false the trip at code 0 is not measured, which
    changes no code (it is read after the code is chosen), and the result holds NaN for it."""
    if comparator not in BOUNDS:
        raise ValueError(f"unknown comparator {comparator!r}")
    tester.set_mode(comparator.startswith("half"))
    bound = BOUNDS[comparator]

    # Keep the nearer of the two codes that straddle the bound, because a
    # one-sided search can leave a whole step of error.
    found, seen = search_code(tester, comparator)
    trips = {}
    if -CODE_LIMIT < found < CODE_LIMIT or (found == -CODE_LIMIT and not seen[-CODE_LIMIT]):
        lower, upper = found, found + 1
        trips[lower] = _measure_near(tester, comparator, lower, bound - NEIGHBOUR_SPAN, bound, "high")
        # one read tells whether the upper code trips at least as near: then its trip lies between the
        # bound (the search saw it above) and the mirror of the lower trip, and only then is it measured
        mirror = 2 * bound - trips[lower]
        tester.set_code(comparator, upper)
        if _tripped(tester, comparator, mirror):
            trips[upper] = measure_trip(tester, comparator, upper, bound, mirror, checked="none")
    else:
        for code in (found, found + 1 if found < CODE_LIMIT else found - 1):
            trips[code] = measure_trip(tester, comparator, code)
    code = min(trips, key=lambda k: (abs(trips[k] - bound), abs(k)))
    trip = trips[code]

    if not untrimmed:
        untrimmed = float("nan")
    elif 0 in trips:
        untrimmed = trips[0]
    elif 0 in seen:
        # the search has read code 0 at the bound, so only one half of the span is left
        low, high, checked = (bound, bound + SEARCH_SPAN, "low") if seen[0] else (bound - SEARCH_SPAN, bound, "high")
        untrimmed = measure_trip(tester, comparator, 0, low, high, COARSE_RESOLUTION, checked)
    else:
        untrimmed = measure_trip(tester, comparator, 0, resolution=COARSE_RESOLUTION)

    tester.set_code(comparator, code)
    result = ComparatorResult(comparator, code, trip, untrimmed)
    if check and result.trip_error > TRIP_LIMIT:
        raise Refused(_refusal(result), {comparator: result})
    return result


def _refusal(result):
    return (f"{result.comparator}: trip {result.trip:.4f} V at code {result.code:+d} is "
            f"{1e3 * (result.trip - result.bound):+.1f} mV from its bound {result.bound:.3f} V")


def trim_all(tester: Tester, measure: bool = True) -> dict[str, ComparatorResult]:
    """Trim every comparator, then measure again each trip that a later code may have moved.

    The two comparators of a pair share a header, so the other's legs move a trip slightly, and the
    trip judged is one measured with every code of its pair applied. Every code starts at 0 and the
    comparators are trimmed in turn, so only a comparator whose partner was trimmed after it to a code
    other than 0 is measured again; the partner's own trip was measured with it in place. With
    `measure` false only the codes are wanted (a converter bench's trim): the untrimmed trips and the
    final measures, which change no code, are left out, and the trips are those that chose the codes.
    """
    for name in COMPARATORS:
        tester.set_code(name, 0)
    results = {name: trim_comparator(tester, name, check=False, untrimmed=measure) for name in COMPARATORS}
    for name, result in results.items():
        later = [other for other in COMPARATORS[COMPARATORS.index(name) + 1:]
                 if other.split("_")[0] == name.split("_")[0]]
        if not measure or all(results[other].code == 0 for other in later):
            continue
        tester.set_mode(name.startswith("half"))
        result.trip = _measure_near(tester, name, result.code, result.trip - FINAL_SPAN,
                                    result.trip + FINAL_SPAN, "both")
    refused = [_refusal(result) for result in results.values() if result.trip_error > TRIP_LIMIT]
    if refused:
        raise Refused("die refused, " + "; ".join(refused), results)
    return results
