import json
import math
from pathlib import Path

import pytest

from jerrail.trim import BOUNDS, COMPARATORS, Refused, TrimError, trim_all, trim_comparator
from jerrail.trim.tester import TesterError as ReadError
from jerrail.trim.fake import FakeTester
from jerrail.trim.tester import trim_pins

CASES = json.loads((Path(__file__).parent / "cases" / "trim" / "fake_dies.json").read_text())
SLOPE = CASES["slope_v"]
UNITS = CASES["units"]


def shift(code):
    up, down = max(code, 0), max(-code, 0)
    return SLOPE * (math.log1p(up / UNITS) - math.log1p(down / UNITS))


def offset_placing(code, fraction):
    """Offset that puts the bound `fraction` of a step above the trip at `code`."""
    return -(shift(code) + fraction * (shift(code + 1) - shift(code)))


@pytest.mark.parametrize("case", CASES["fraction_cases"], ids=lambda c: f"{c['comparator']}{c['code']:+d}@{c['fraction']}")
def test_bound_between_codes_keeps_nearer(case):
    name = case["comparator"]
    tester = FakeTester({name: offset_placing(case["code"], case["fraction"])}, SLOPE, UNITS)
    result = trim_comparator(tester, name)
    assert result.code == case["expect"]
    assert result.trip == pytest.approx(tester.trip_at(name, case["expect"]), abs=3e-4)
    step = shift(case["code"] + 1) - shift(case["code"])
    assert result.trip_error == pytest.approx(min(case["fraction"], 1 - case["fraction"]) * step, abs=3e-4)


@pytest.mark.parametrize("case", CASES["end_cases"], ids=lambda c: c["comparator"])
def test_codes_at_the_ends(case):
    name = case["comparator"]
    offset = 1e-3 * case["trip_at_code_mv"] - shift(case["code"])
    result = trim_comparator(FakeTester({name: offset}, SLOPE, UNITS), name)
    assert result.code == case["code"]
    assert 1e3 * (result.trip - BOUNDS[name]) == pytest.approx(case["trip_at_code_mv"], abs=0.3)


def test_untrimmed_offset_sign_and_size():
    offsets = {"half_low": 0.021, "half_high": -0.013, "third_low": 0.004, "third_high": -0.032}
    results = trim_all(FakeTester(offsets, SLOPE, UNITS))
    for name in COMPARATORS:
        assert results[name].untrimmed_offset == pytest.approx(offsets[name], abs=6e-4)
        assert results[name].trip_error < 0.004
    assert results["half_low"].code < 0 < results["half_high"].code


def test_out_of_range_is_refused_and_named():
    with pytest.raises(TrimError, match="third_high"):
        trim_all(FakeTester({"third_high": 0.080}, SLOPE, UNITS))


def test_refusal_carries_every_result():
    with pytest.raises(Refused) as refusal:
        trim_all(FakeTester({"half_low": -0.075, "third_high": 0.080}, SLOPE, UNITS))
    results = refusal.value.results
    assert sorted(results) == sorted(COMPARATORS)
    assert "half_low" in str(refusal.value) and "third_high" in str(refusal.value)
    assert "half_high" not in str(refusal.value)
    assert results["half_low"].code == 15 and results["third_high"].code == -15
    assert results["half_low"].trip_error > 0.010 and results["half_high"].trip_error < 0.004


def test_swapped_bits_refused_and_named():
    case = CASES["swapped"]
    tester = FakeTester({case["comparator"]: 1e-3 * case["offset_mv"]}, SLOPE, UNITS, swap=tuple(case["pins"]))
    with pytest.raises(TrimError, match=case["comparator"]):
        trim_all(tester)
    # the same die with its bits in order trims cleanly
    clean = FakeTester({case["comparator"]: 1e-3 * case["offset_mv"]}, SLOPE, UNITS)
    assert trim_all(clean)[case["comparator"]].trip_error < 0.004


@pytest.mark.parametrize("answer", [None, (True,), ("1", False), (True, 0.5), "ok-garbled"])
def test_missing_or_garbled_answer_raises(answer):
    tester = FakeTester(answers=["ok"] * 5 + [answer])
    with pytest.raises(TrimError):
        trim_all(tester)


def test_tester_error_raises():
    tester = FakeTester(answers=["ok"] * 3 + [ReadError("no reply")])
    with pytest.raises(TrimError, match="no reply"):
        trim_all(tester)


def test_code_to_pins():
    pins = trim_pins("half_high", 11)
    assert [pins[f"trim_half_high_up{bit}"] for bit in range(4)] == [True, True, False, True]
    assert not any(pins[f"trim_half_high_down{bit}"] for bit in range(4))
    pins = trim_pins("third_low", -6)
    assert [pins[f"trim_third_low_down{bit}"] for bit in range(4)] == [False, True, True, False]
    with pytest.raises(ValueError):
        trim_pins("third_low", 16)


def test_read_count_of_a_whole_trim():
    # each simulated read is a whole-macro operating point of about half a second
    tester = FakeTester({"half_low": 0.021, "half_high": -0.013, "third_low": 0.004, "third_high": -0.032},
                        SLOPE, UNITS)
    trim_all(tester)
    assert 80 <= tester.reads <= 130


@pytest.mark.parametrize("share", [index / 17 for index in range(17)])
def test_garbled_answer_anywhere_in_a_trim_raises(share):
    # the narrow-interval search falls back to the whole span only when the trip lies outside it,
    # never when the tester gave no usable answer; the garbled answer comes at 17 places spread over
    # the reads of the same whole trim, its last read included
    offsets = {"half_low": 0.021, "half_high": -0.013, "third_low": 0.004, "third_high": -0.032}
    whole = FakeTester(offsets, SLOPE, UNITS)
    trim_all(whole)
    position = round(share * (whole.reads - 1)) if share < 16 / 17 else whole.reads - 1
    tester = FakeTester(offsets, SLOPE, UNITS, answers=["ok"] * position + [(True, "x")])
    with pytest.raises(TrimError, match="garbled"):
        trim_all(tester)


@pytest.mark.parametrize("offsets", [
    {"half_low": 0.031, "half_high": -0.047, "third_low": 0.004, "third_high": -0.012},
    {"half_low": -0.047, "half_high": 0.031, "third_low": -0.012, "third_high": 0.004},
])
def test_codes_only_trim_gives_the_same_codes_with_fewer_reads(offsets):
    whole, codes_only = FakeTester(offsets=offsets), FakeTester(offsets=offsets)
    full = trim_all(whole)
    short = trim_all(codes_only, measure=False)
    assert {name: result.code for name, result in short.items()} == {name: result.code for name, result in full.items()}
    assert all(math.isnan(result.untrimmed_trip) for result in short.values())
    assert all(not math.isnan(result.untrimmed_trip) for result in full.values())
    assert codes_only.reads < 0.8 * whole.reads
