from pathlib import Path

import pytest

from jerrail.trim import BOUNDS, TrimError, trim_all
from jerrail.trim.fake import FakeTester
from jerrail.trim.search import measure_trip
from jerrail.trim.session import HeaderError, SimulationTester, skew_header
from jerrail.trim.tester import TesterError as ReadError

CASES = Path(__file__).parent / "cases" / "trim"


# skewed headers

@pytest.mark.parametrize("name", ["header_tt.spice", "header_tt_mm.spice"])
@pytest.mark.parametrize("skew", ["sf", "fs"])
def test_skew_rewrites_exactly_three_lines(name, skew):
    typical = (CASES / name).read_text().splitlines()
    skewed = skew_header("\n".join(typical), skew).splitlines()
    changed = [(old, new) for old, new in zip(typical, skewed) if old != new]
    assert len(skewed) == len(typical) and len(changed) == 3
    assert any(new.endswith(f"continuous/parameters_fet_{skew}.spice") for _, new in changed)
    assert any(new.endswith(f"corners/{skew}.spice") for _, new in changed)
    assert any(new.endswith(f"corners/{skew}/specialized_cells.spice") for _, new in changed)
    assert not any("_tt." in new or "/tt" in new for _, new in changed)
    # mismatch switch and seed pass through
    assert [line for line in skewed if "MC_MM_SWITCH" in line or "seed" in line] == \
        [line for line in typical if "MC_MM_SWITCH" in line or "seed" in line]


def test_skew_fails_on_missing_or_repeated_lines():
    typical = (CASES / "header_tt.spice").read_text()
    with pytest.raises(HeaderError, match="corners/tt/"):
        skew_header(typical.replace("corners/tt/", "corners/typical/"), "sf")
    with pytest.raises(HeaderError, match="parameters_fet_tt"):
        skew_header(typical + ".include /x/parameters_fet_tt.spice\n", "fs")
    with pytest.raises(HeaderError, match="include"):
        skew_header(typical.replace(".include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice",
                                    "* corners/tt.spice"), "sf")
    with pytest.raises(HeaderError, match="parameters_fet_tt"):
        skew_header(".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n", "sf")
    with pytest.raises(HeaderError, match="nokit"):
        skew_header(typical, "nokit")


# default scan on a tester without batch reads

def test_default_scan_reads_in_order():
    tester = FakeTester({"half_low": 0.004})
    answers = tester.scan([0.760, 0.768, 0.770, 0.800])
    assert answers == [(True, False), (True, False), (False, False), (False, True)]
    assert tester.reads == 4 and tester.sense == pytest.approx(0.800)


# simulation tester scan through a stand-in for libngspice

class SweepSession:
    def __init__(self, vectors, text="Doing analysis"):
        self.vectors = vectors
        self.text = text
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        return [self.text] if text.startswith(("dc", "op")) else []

    def load(self, lines):
        pass

    def vector(self, name):
        return self.vectors[name]

    def value(self, name):
        return self.vectors[name][0]


def test_simulation_scan_is_one_sweep():
    session = SweepSession({"vin": [1.8] * 4, "below": [1.8, 1.79, 0.01, 0.0], "above": [0.0, 0.0, 0.02, 1.8]})
    tester = SimulationTester(["x"], ngspice=session)
    answers = tester.scan([0.50, 0.51, 0.52, 0.53])
    assert answers == [(True, False), (True, False), (False, False), (False, True)]
    sweeps = [c for c in session.commands if c.startswith("dc")]
    assert sweeps == ["dc vsense 0.5 0.535 0.01"]
    assert session.commands[-1] == "alter vsense dc=0.530000"


def test_simulation_scan_garbled_fails():
    session = SweepSession({"vin": [1.8] * 3, "below": [1.8, 0.9, 0.0], "above": [0.0, 0.0, 1.8]})
    with pytest.raises(ReadError, match="below"):
        SimulationTester(["x"], ngspice=session).scan([0.5, 0.51, 0.52])
    short = SweepSession({"vin": [1.8] * 2, "below": [1.8, 0.0], "above": [0.0, 1.8]})
    with pytest.raises(ReadError, match="2 points"):
        SimulationTester(["x"], ngspice=short).scan([0.5, 0.51, 0.52])
    failed = SweepSession({"vin": [1.8] * 3, "below": [1.8] * 3, "above": [0.0] * 3}, text="dc failed")
    with pytest.raises(ReadError, match="sense sweep"):
        SimulationTester(["x"], ngspice=failed).scan([0.5, 0.51, 0.52])


def test_simulation_scan_uneven_points_read_one_by_one():
    session = SweepSession({"vin": [1.8], "below": [1.8], "above": [0.0]})
    SimulationTester(["x"], ngspice=session).scan([0.5, 0.51, 0.53])
    assert not any(c.startswith("dc") for c in session.commands)
    assert session.commands.count("op") == 3


# the search on a tester with batch reads

class BatchFake(FakeTester):
    batch_reads = True

    def __init__(self, *args, garble_scan=None, **kwargs):
        super().__init__(*args, **kwargs)
        self.scans = 0
        self.garble_scan = garble_scan

    def scan(self, volts):
        self.scans += 1
        answers = super().scan(volts)
        if self.garble_scan == self.scans:
            answers[len(answers) // 2] = (True, "x")
        return answers


@pytest.mark.parametrize("offset", [-0.0313, 0.0, 0.0071, 0.0442])
@pytest.mark.parametrize("name", ["half_low", "third_high"])
def test_scan_search_matches_bisection(name, offset):
    batch = BatchFake({name: offset})
    single = FakeTester({name: offset})
    tester_mode = name.startswith("half")
    batch.set_mode(tester_mode)
    single.set_mode(tester_mode)
    true_trip = batch.trip_at(name, 3)
    by_scan = measure_trip(batch, name, 3)
    by_reads = measure_trip(single, name, 3)
    assert by_scan == pytest.approx(true_trip, abs=2e-4)
    assert by_reads == pytest.approx(true_trip, abs=2e-4)
    assert batch.scans >= 2


def test_scan_trim_gives_the_codes_of_the_reads():
    offsets = {"half_low": 0.021, "half_high": -0.013, "third_low": 0.004, "third_high": -0.032}
    by_scan = trim_all(BatchFake(offsets))
    by_reads = trim_all(FakeTester(offsets))
    for name in offsets:
        assert by_scan[name].code == by_reads[name].code
        assert by_scan[name].trip == pytest.approx(by_reads[name].trip, abs=3e-4)


def test_garbled_scan_fails():
    with pytest.raises(TrimError, match="garbled"):
        measure_trip(BatchFake(garble_scan=1), "half_low", 0)
    tester = BatchFake(garble_scan=2)
    tester.set_mode(False)
    with pytest.raises(TrimError, match="garbled"):
        measure_trip(tester, "third_low", -4)


def test_scan_outside_span_fails():
    tester = BatchFake({"half_high": 0.2})
    with pytest.raises(TrimError, match="above"):
        measure_trip(tester, "half_high", 0)
