import pytest

from jerrail.trim.tester import TesterError as ReadError
from jerrail.trim.session import BANK_TOP, TRIM_PINS, SimulationTester, session_deck


class FakeSession:
    """Stands in for libngspice: answers op with the given levels."""

    def __init__(self, levels, op_text="Doing analysis"):
        self.levels = levels
        self.op_text = op_text
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        return [self.op_text] if text == "op" else []

    def load(self, lines):
        self.deck = lines

    def value(self, name):
        return self.levels[name]


def make_tester(levels, op_text="Doing analysis"):
    return SimulationTester(["x"], ngspice=FakeSession(levels, op_text))


def test_pin_order_matches_the_bank():
    assert TRIM_PINS[:8] == [f"trim_half_low_up{b}" for b in range(4)] + [f"trim_half_low_down{b}" for b in range(4)]
    assert TRIM_PINS[-1] == "trim_third_high_down3" and len(TRIM_PINS) == 32
    deck = session_deck(["header.spice"], top="comparator_bank")
    assert BANK_TOP[0] in deck and deck[-1] == ".end"


def test_logic_levels():
    assert make_tester({"vin": 1.8, "below": 1.79, "above": 0.01}).read() == (True, False)
    assert make_tester({"vin": 1.8, "below": 0.2, "above": 1.6}).read() == (False, True)


def test_mid_level_is_garbled():
    with pytest.raises(ReadError, match="above"):
        make_tester({"vin": 1.8, "below": 0.0, "above": 0.9}).read()
    with pytest.raises(ReadError):
        make_tester({"vin": 1.8, "below": 0.37, "above": 0.0}).read()


def test_transient_fallback_is_a_failure():
    with pytest.raises(ReadError, match="operating point"):
        make_tester({"vin": 1.8, "below": 1.8, "above": 0.0}, op_text="Note: Transient op started").read()


def test_gmin_stepping_that_completes_is_a_read():
    text = "Warning: Dynamic gmin stepping failed Note: Starting true gmin stepping Note: True gmin stepping completed"
    assert make_tester({"vin": 1.8, "below": 1.8, "above": 0.0}, op_text=text).read() == (True, False)


def test_gmin_and_source_stepping_failing_is_a_failure():
    text = "Warning: Dynamic gmin stepping failed Warning: source stepping failed"
    with pytest.raises(ReadError, match="operating point"):
        make_tester({"vin": 1.8, "below": 1.8, "above": 0.0}, op_text=text).read()


def test_code_alters_eight_sources():
    session = FakeSession({})
    SimulationTester(["x"], ngspice=session).set_code("third_high", -9)
    alters = [c for c in session.commands if c.startswith("alter")]
    assert len(alters) == 8
    assert "alter vtrim_third_high_down0 dc=1.800000" in alters
    assert "alter vtrim_third_high_down3 dc=1.800000" in alters
    assert "alter vtrim_third_high_down1 dc=0.000000" in alters
