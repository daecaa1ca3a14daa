"""Production trim of the window comparators."""

from .tester import BOUNDS, COMPARATORS, Tester, TesterError
from .search import ComparatorResult, Refused, TrimError, trim_all, trim_comparator
from .session import trim_codes

__all__ = [
    "BOUNDS", "COMPARATORS", "ComparatorResult", "Tester", "TesterError",
    "Refused", "TrimError", "trim_all", "trim_codes", "trim_comparator",
]
