import numpy
import pytest

from jerrail import converter
from jerrail.converter import PERIOD, BenchError, Case
from jerrail.measure import MeasureError

HEADER = "* models\n.include models.spice\n.option seed=1\n.temp 85\n.param vdd=1.85\n"


def synthetic(case, fired, below_cycles=(), above_cycles=(), density=(48, 49)):
    """Waveforms of a run: clock, ph1_req pulses on the fired cycles, flags and density bits."""
    stop = case.stop + 5e-9
    time = numpy.arange(0, stop, 0.25e-9)
    phase = (time - converter.FIRST_EDGE) % PERIOD
    cycle = numpy.floor((time - converter.FIRST_EDGE) / PERIOD).astype(int)
    clock = numpy.where(phase < PERIOD / 2, 1.8, 0.0)
    pulses = numpy.where(numpy.isin(cycle, fired) & (phase > 1e-9) & (phase < 20e-9), 1.8, 0.0)
    data = {"time": time, "v(clk)": clock, "v(xdut.ph1_req)": pulses,
            "v(vout)": 0.78 + 0.01 * numpy.sin(2 * numpy.pi * time / PERIOD),
            "i(vsupply)": numpy.full_like(time, -200e-6)}
    # each flag is held from half a period before clock edge k to half a period after it
    around = numpy.floor((time - converter.FIRST_EDGE + PERIOD / 2) / PERIOD).astype(int)
    data["v(below)"] = numpy.where(numpy.isin(around, below_cycles), 1.8, 0.0)
    data["v(above)"] = numpy.where(numpy.isin(around, above_cycles), 1.8, 0.0)
    change = case.start + PERIOD * case.cycles / 2
    for bit in range(6):
        level = numpy.where(time < change, density[0] >> bit & 1, density[1] >> bit & 1)
        data[f"v(xdut.density{bit})"] = 1.8 * level
    for plate in ("a1", "b1", "a2", "b2"):
        data[f"v(xdut.xpower.{plate})"] = numpy.full_like(time, 0.78 if plate[0] == "a" else 0.0)
    return data


CAPACITORS = {"cout": 1.2e-9, "c1": 45e-12, "c2": 45e-12}


def test_counts_and_density():
    case = Case("test", True, 300e-6, 0.78, settle=10, cycles=40)
    fired = [cycle for cycle in range(60) if cycle % 4 != 0]
    # edges 5 and 55 lie outside the window of edges 10 to 49
    data = synthetic(case, fired, below_cycles=[5, 15, 16, 30, 55], above_cycles=[20], density=(48, 50))
    # the controller draws 250 fC in a free cycle and 400 fC in a forced one; 4 of the 40 samples are forced
    charge = {"free": (250e-15, 0.0, 0.75), "skip": (400e-15, 1.0, 0.0)}
    result = converter.figures(case, data, 1.8, CAPACITORS, charge)
    assert result["skipped_pct"] == pytest.approx(25)
    assert result["below_count"] == 3 and result["above_count"] == 1
    assert (result["density_start"], result["density_end"], result["density_change"]) == (48, 50, 2)
    assert result["vout_mean_v"] == pytest.approx(0.78, abs=1e-4)
    assert result["ripple_mv"] == pytest.approx(20, abs=0.1)
    assert result["iin_blocks_ua"] == pytest.approx(200, rel=1e-6)
    assert result["controller_ua"] == pytest.approx(265e-15 / PERIOD * 1e6, rel=1e-6)
    assert result["iin_ua"] == pytest.approx(205.3, rel=1e-6)
    assert result["efficiency_pct"] == pytest.approx(100 * 0.78 * 300e-6 / (1.8 * 205.3e-6), rel=1e-3)


def test_without_the_controller_charge_there_is_no_efficiency():
    case = Case("test", False, 150e-6, 0.52, settle=10, cycles=40)
    result = converter.figures(case, synthetic(case, list(range(60))), 1.8, CAPACITORS)
    assert result["iin_blocks_ua"] == pytest.approx(200, rel=1e-6)
    assert "efficiency_pct" not in result and "iin_ua" not in result


def test_controller_current_on_the_line_through_both_windows():
    charge = {"free": (250e-15, 0.0, 0.75), "skip": (400e-15, 1.0, 0.0)}
    assert converter.controller_current(charge, 0.0) == pytest.approx(250e-15 / PERIOD)
    assert converter.controller_current(charge, 1.0) == pytest.approx(400e-15 / PERIOD)
    assert converter.controller_current(charge, 0.5) == pytest.approx(325e-15 / PERIOD)
    # windows whose forced shares are not exactly 0 and 1, and a forced cycle that costs less
    charge = {"free": (250e-15, 0.1, 0.7), "skip": (150e-15, 0.9, 0.0)}
    assert converter.controller_current(charge, 0.1) == pytest.approx(250e-15 / PERIOD)
    assert converter.controller_current(charge, 0.9) == pytest.approx(150e-15 / PERIOD)
    with pytest.raises(BenchError, match="too close"):
        converter.controller_current({"free": (250e-15, 0.3, 0.7), "skip": (400e-15, 0.6, 0.0)}, 0.5)
    with pytest.raises(BenchError, match="too close"):
        # windows in the wrong order
        converter.controller_current({"free": (400e-15, 1.0, 0.0), "skip": (250e-15, 0.0, 0.75)}, 0.5)
    with pytest.raises(BenchError, match="no charge"):
        converter.controller_current({"free": (250e-15, 0.0, 0.75), "skip": (0.0, 1.0, 0.0)}, 0.5)


def controller_run(free_fired, skip_fired, free_ua=6.0, skip_ua=2.0):
    """Supply current, clock, flags and ph1_req pulses of the controller-alone deck."""
    time = numpy.arange(0, converter.FIRST_EDGE + 21 * PERIOD, 0.1e-9)
    cycle = numpy.floor((time - converter.FIRST_EDGE) / PERIOD).astype(int)
    phase = (time - converter.FIRST_EDGE) % PERIOD
    first, last = converter.CHARGE_SKIP
    current = numpy.where(cycle >= first, skip_ua, free_ua) * 1e-6
    fired = set(free_fired) | set(skip_fired)
    pulses = numpy.where(numpy.isin(cycle, sorted(fired)) & (phase > 1e-9) & (phase < 20e-9), 1.8, 0.0)
    clock = numpy.where(phase < PERIOD / 2, 1.8, 0.0)
    above_on = converter.FIRST_EDGE + converter.ABOVE_FROM * PERIOD - PERIOD / 2
    return {"time": time, "i(vsupply)": -current, "v(ph1_req)": pulses, "v(clk)": clock,
            "v(below)": numpy.zeros_like(time), "v(above)": numpy.where(time > above_on, 1.8, 0.0)}


def test_controller_charge_per_window():
    windows = converter.controller_charge(controller_run(range(2, 8), []), 1.8)
    free_charge, free_forced, free_fired = windows["free"]
    skip_charge, skip_forced, skip_fired = windows["skip"]
    assert free_charge == pytest.approx(6e-6 * PERIOD, rel=1e-3)
    assert skip_charge == pytest.approx(2e-6 * PERIOD, rel=1e-3)
    assert (free_forced, skip_forced) == (0.0, 1.0)
    assert free_fired == pytest.approx(6 / 8) and skip_fired == 0
    # a pulse in the skipping window counts there
    assert converter.controller_charge(controller_run(range(2, 8), [14]), 1.8)["skip"][2] == pytest.approx(1 / 8)


def test_forced_share_counts_each_edge_once():
    data = controller_run([], [])
    # below high over edges 4 and 5, where above is low, and over edge 14, where above is high too
    edge = lambda k: converter.FIRST_EDGE + k * PERIOD
    data["v(below)"] = numpy.where(((data["time"] > edge(4) - 5e-9) & (data["time"] < edge(5) + 5e-9))
                                   | ((data["time"] > edge(14) - 5e-9) & (data["time"] < edge(14) + 5e-9)), 1.8, 0.0)
    windows = converter.controller_charge(data, 1.8)
    assert windows["free"][1] == pytest.approx(2 / 8)
    assert windows["skip"][1] == pytest.approx(1.0)


def test_controller_charge_needs_its_vectors():
    data = controller_run(range(2, 8), [])
    del data["v(ph1_req)"]
    with pytest.raises(KeyError):
        converter.controller_charge(data, 1.8)
    short = {name: values[:2000] for name, values in controller_run(range(2, 8), []).items()}
    with pytest.raises(MeasureError, match="outside the run"):
        converter.controller_charge(short, 1.8)
    flat = controller_run(range(2, 8), [])
    flat["v(clk)"] = numpy.zeros_like(flat["time"])
    with pytest.raises(BenchError, match="no clock edge"):
        converter.controller_charge(flat, 1.8)


def test_cosim_reversals_are_counted_and_sized():
    text = ("Reference value :  1e-08Error: time reversal (7.519e-08->7.516635525e-08) in Icarus Shim VPI!\n"
            "Error: time reversal (4.25223e-07->4.252218273e-07) in Icarus Shim VPI!\n")
    count, largest = converter.cosim_reversals(text)
    assert count == 2 and largest == pytest.approx(2.364475e-11, rel=1e-6)
    assert converter.cosim_reversals("no reversal here") == (0, 0.0)
    with pytest.raises(BenchError, match="unreadable"):
        converter.cosim_reversals("Error: time reversal (7.5e-08->x) in Icarus Shim VPI!")
    with pytest.raises(BenchError, match="unknown form"):
        converter.cosim_reversals("Error: time reversal at 7.5e-08")
    with pytest.raises(BenchError, match="forward"):
        converter.cosim_reversals("Error: time reversal (1e-08->2e-08) in Icarus Shim VPI!")


def density_run(case, code_of_cycle):
    """A run whose density bits take the code of each cycle 2 ns after its clock edge, as the flops
    do, so that clock edge k reads the code of cycle k - 1."""
    data = synthetic(case, [])
    time = data["time"]
    cycle = numpy.floor((time - converter.FIRST_EDGE - 2e-9) / PERIOD).astype(int)
    codes = numpy.array([code_of_cycle(k) for k in cycle])
    for bit in range(6):
        data[f"v(xdut.density{bit})"] = 1.8 * (codes >> bit & 1)
    return data


DENSITY_CASE = Case("test", True, 0.0, 0.0, settle=10, cycles=40)


def test_density_range_reads_every_edge_of_the_window_and_its_end():
    # edges 10 to 50 read cycles 9 to 49: 57 and 58 by turns, 55 in cycle 30 and 59 in cycle 49
    # (read at the window's end only); 63 before the window and 0 after it are not read
    def walk(k):
        if k < 9:
            return 63
        if k > 49:
            return 0
        return {30: 55, 49: 59}.get(k, 57 + k % 2)
    assert converter.density_range(DENSITY_CASE, density_run(DENSITY_CASE, walk), 1.8) == (55, 59)
    # the limit cycle alone: 57 (0b111001) and 58 (0b111010), which a swapped bit order reads otherwise
    assert converter.density_range(DENSITY_CASE, density_run(DENSITY_CASE, lambda k: 57 + k % 2), 1.8) == (57, 58)
    # a code held over the window
    assert converter.density_range(DENSITY_CASE, density_run(DENSITY_CASE, lambda k: 48), 1.8) == (48, 48)


def test_density_range_in_either_order():
    low_first = lambda k: {20: 40, 40: 60}.get(k, 50)
    high_first = lambda k: {20: 60, 40: 40}.get(k, 50)
    for walk in (low_first, high_first):
        assert converter.density_range(DENSITY_CASE, density_run(DENSITY_CASE, walk), 1.8) == (40, 60)
    rising = lambda k: min(max(k, 9), 49)
    falling = lambda k: 58 - min(max(k, 9), 49)
    assert converter.density_range(DENSITY_CASE, density_run(DENSITY_CASE, rising), 1.8) == (9, 49)
    assert converter.density_range(DENSITY_CASE, density_run(DENSITY_CASE, falling), 1.8) == (9, 49)


def test_density_range_fails_on_missing_or_garbled_input():
    data = density_run(DENSITY_CASE, lambda k: 57 + k % 2)
    del data["v(xdut.density3)"]
    with pytest.raises(BenchError, match="density3"):
        converter.density_range(DENSITY_CASE, data, 1.8)
    # a clock that stops halfway through the window
    data = density_run(DENSITY_CASE, lambda k: 57 + k % 2)
    data["v(clk)"] = numpy.where(data["time"] < DENSITY_CASE.start + 20 * PERIOD, data["v(clk)"], 0.0)
    with pytest.raises(BenchError, match="clock edges"):
        converter.density_range(DENSITY_CASE, data, 1.8)
    data = density_run(DENSITY_CASE, lambda k: 57 + k % 2)
    data["v(xdut.density0)"] = data["v(xdut.density0)"][:-3]
    with pytest.raises(MeasureError, match="shape"):
        converter.density_range(DENSITY_CASE, data, 1.8)


def test_density_change_is_a_distance():
    case = Case("test", True, 300e-6, 0.78, settle=10, cycles=40)
    data = synthetic(case, list(range(60)), density=(50, 47))
    assert converter.figures(case, data, 1.8, CAPACITORS)["density_change"] == 3


def test_missing_clock_edges_fail():
    case = Case("test", True, 300e-6, 0.78, settle=10, cycles=40)
    data = synthetic(case, [])
    data["v(clk)"] = numpy.zeros_like(data["time"])
    with pytest.raises(BenchError):
        converter.figures(case, data, 1.8, CAPACITORS)


def test_trim_pins_follow_the_sign_of_the_code():
    codes = {"half_low": 5, "half_high": -3, "third_low": 0, "third_high": 15}
    pins = converter.trim_pins(codes)
    assert [pins[f"trim_half_low_up{bit}"] for bit in range(4)] == [True, False, True, False]
    assert not any(pins[f"trim_half_low_down{bit}"] for bit in range(4))
    assert [pins[f"trim_half_high_down{bit}"] for bit in range(4)] == [True, True, False, False]
    assert all(pins[f"trim_third_high_up{bit}"] for bit in range(4))
    assert len(pins) == 32 and list(pins) == converter.pin_order()
    with pytest.raises(BenchError):
        converter.trim_pins(codes | {"third_low": 16})


def test_header_for_the_trim_keeps_models_and_seed():
    text = converter.header_at(HEADER, 27, 1.8)
    assert ".temp 27" in text and ".param vdd=1.8" in text
    assert ".include models.spice" in text and ".option seed=1" in text
    assert "85" not in text and "1.85" not in text
    with pytest.raises(BenchError):
        converter.header_at(HEADER.replace(".temp 85\n", ""), 27, 1.8)


def test_forced_share_of_the_window():
    case = Case("test", True, 300e-6, 0.78, settle=10, cycles=40)
    # edges 15 and 16 below, 20 above, 30 both: four of the forty samples are forced; 5 is outside
    data = synthetic(case, list(range(60)), below_cycles=[5, 15, 16, 30], above_cycles=[20, 30])
    assert converter.figures(case, data, 1.8, CAPACITORS)["forced_pct"] == pytest.approx(10)


def ramp(case, start_volts, stop_volts):
    """A run whose vout moves linearly over the whole case."""
    time = numpy.arange(0, case.stop + 5e-9, 0.25e-9)
    return {"time": time, "v(vout)": numpy.interp(time, [0, case.stop], [start_volts, stop_volts])}


def test_settle_time_from_below_and_from_above():
    # start-up in 1/2 from 0 V: the window's low bound 0.765 V is crossed at 0.765 of the run
    startup = Case("startup", True, 0.0, 0.0, settle=0, cycles=80)
    assert converter.settle_time(ramp(startup, 0.0, 1.0), startup) == pytest.approx(0.765 * startup.stop, rel=1e-3)
    # 1/2 to 1/3 at edge 20: from 0.78 V down to 0.4 V, the 1/3 window's high bound 0.535 V counts
    down = Case("down", True, 0.0, 0.78, settle=0, cycles=120, mode_change=20)
    begin = converter.FIRST_EDGE + 20 * PERIOD
    crossing = (0.78 - 0.535) / (0.78 - 0.4) * down.stop
    assert converter.settle_time(ramp(down, 0.78, 0.4), down) == pytest.approx(crossing - begin, rel=1e-3)
    # 1/3 to 1/2 from 0.52 V up: the 1/2 window's low bound counts
    up = Case("up", False, 0.0, 0.52, settle=0, cycles=120, mode_change=20)
    crossing = (0.765 - 0.52) / (0.9 - 0.52) * up.stop
    assert converter.settle_time(ramp(up, 0.52, 0.9), up) == pytest.approx(crossing - begin, rel=1e-3)
    # a rail that never comes down gives no time
    assert numpy.isnan(converter.settle_time(ramp(down, 0.78, 0.7), down))


def _cards(text):
    """A deck's cards, continuation lines joined, comments left out."""
    cards = []
    for line in text.splitlines()[1:]:
        if line.startswith("+"):
            cards[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            cards.append(line.strip())
    return cards


def _card(text, first_word):
    found = [card for card in _cards(text) if card.split()[0] == first_word]
    assert len(found) == 1, f"{len(found)} cards named {first_word}"
    return found[0].split()


def _value(word):
    return converter._spice_number(word)


def _same_cards(first, second):
    """Cards equal word by word, numbers by value (12.03u and 1.203e-05 agree)."""
    def words(card):
        out = []
        for word in card.replace("=", " = ").split():
            try:
                out.append(round(_value(word), 18))
            except Exception:
                out.append(word)
        return out
    return [words(card) for card in first] == [words(card) for card in second]


CODES = {"half_low": 3, "half_high": -2, "third_low": 0, "third_high": 15}
INCLUDES = ["/corner/header.spice", "/corner/cells.spice"]


def _all_cases():
    return [case for cases in converter.CASES.values() for case in cases]


@pytest.mark.parametrize("case", _all_cases(), ids=lambda case: case.name)
def test_each_case_has_its_deck_and_it_agrees_with_the_case(case):
    """The plain deck of each case presets, loads, selects and stops as its Case measures it."""
    text = converter.deck(case, CODES, INCLUDES, case.stop + 5e-9, ("xdut.xpower.a1", "vout", "g3", "xdut.half_sel") if case.stress else ())
    ic = dict(word.split("=") for word in _card(text, ".ic")[1:])
    assert _value(ic["v(vout)"]) == pytest.approx(case.preset)
    assert _value(ic["v(xdut.xpower.a1)"]) == pytest.approx(case.preset) and _value(ic["v(xdut.xpower.b1)"]) == 0
    # the load: a current sink, a step after idle, or the resistor of the stress cases
    if case.idle_load is not None:
        words = " ".join(_card(text, "iload")[3:]).replace("pwl(", "").replace(")", "").split()
        times, values = [_value(word) for word in words[0::2]], [_value(word) for word in words[1::2]]
        assert values == pytest.approx([case.idle_load, case.idle_load, case.load])
        assert times[1:] == pytest.approx([case.start - 1e-9, case.start])
    elif case.load:
        assert _value(_card(text, "iload")[3]) == pytest.approx(case.load)
    else:
        assert not [card for card in _cards(text) if card.startswith("iload")]
    if case.resistor:
        assert _value(_card(text, "rload")[3]) == pytest.approx(case.resistor)
    # the ratio: tied, or changed a quarter period after the case's edge
    if case.mode_change:
        change = converter.FIRST_EDGE + case.mode_change * PERIOD + PERIOD / 4
        words = " ".join(_card(text, "vmode")[3:]).replace("pwl(", "").replace(")", "").split()
        assert [_value(word) for word in words[2::2]] == pytest.approx([change, change + 1e-9])
        assert (words[1], words[-1]) == (("{vdd}", "0") if case.half else ("0", "{vdd}"))
    else:
        assert _card(text, "rmode")[2] == ("vin" if case.half else "0")
    # enable: tied high, or low from a quarter period after one edge to a quarter period after another
    if case.en_low:
        assert _card(text, "renable")[1:3] == ["enable_source", "en"]
        words = " ".join(_card(text, "venable")[3:]).replace("pwl(", "").replace(")", "").split()
        fall, rise = (converter.FIRST_EDGE + edge * PERIOD + PERIOD / 4 for edge in case.en_low)
        assert [_value(word) for word in words[2::2]] == pytest.approx([fall, fall + 1e-9, rise, rise + 1e-9])
        assert words[1::2] == ["{vdd}", "{vdd}", "0", "0", "{vdd}"]
        assert case.en_low[0] < case.mode_change < case.en_low[1]
    else:
        assert _card(text, "renable")[1:3] == ["vin", "en"]
    # the supply: steady, or ramped from 0 at time 0 and up before the reset's release
    if case.supply_ramp:
        assert (case.name, case.supply_ramp) == ("startup_load", 50e-9) and case.supply_ramp < case.release
        words = " ".join(_card(text, "vsupply")[3:]).replace("pwl(", "").replace(")", "").split()
        assert [_value(word) for word in words[0::2]] == pytest.approx([0, case.supply_ramp])
        assert words[1::2] == ["0", "{vdd}"]
    else:
        assert _card(text, "vsupply")[1:] == ["vin", "0", "{vdd}"]
    # the reset: released between edges at start-up, and for a reset case falling into the Ph1
    # pulse of its edge and released a quarter period after an edge
    words = " ".join(_card(text, "vreset")[3:]).replace("pwl(", "").replace(")", "").split()
    times, levels = [_value(word) for word in words[0::2]], words[1::2]
    release = [0, case.release - 0.5e-9, case.release + 0.5e-9]
    if case.release != converter.RESET_RELEASE:
        assert (case.name, case.release) == ("startup_load", 500e-9)
    # at least 5 ns from the nearest clock edge
    assert 5e-9 <= (case.release - converter.FIRST_EDGE) % PERIOD <= PERIOD - 5e-9
    if case.reset_edge:
        assert times == pytest.approx(release + [case.reset_fall - 0.5e-9, case.reset_fall + 0.5e-9,
                                                 case.reset_release - 0.5e-9, case.reset_release + 0.5e-9])
        assert levels == ["0", "0", "{vdd}", "{vdd}", "0", "0", "{vdd}"]
        assert case.reset_fall - converter.FIRST_EDGE - case.reset_edge * PERIOD == pytest.approx(11e-9)
        assert (case.reset_release - converter.FIRST_EDGE) % PERIOD == pytest.approx(PERIOD / 4)
        assert case.reset_release - case.reset_fall == pytest.approx(2 * PERIOD + PERIOD / 4 - 11e-9)
    else:
        assert times == pytest.approx(release) and levels == ["0", "0", "{vdd}"]
    # the trim pins follow the codes: half_low +3 sets up0 and up1, half_high -2 sets down1
    assert _card(text, "rtrim_half_low_up1")[2] == "vin" and _card(text, "rtrim_half_low_up2")[2] == "0"
    assert _card(text, "rtrim_half_high_down1")[2] == "vin" and _card(text, "rtrim_third_high_up3")[2] == "vin"
    assert [card for card in _cards(text) if card.startswith(".include")] == [f'.include "{path}"' for path in INCLUDES]
    solver = converter.stress_transient if case.stress else converter.transient
    assert _same_cards(_cards(text)[-3:], [*solver(case.stop + 5e-9), ".end"])
    saved = {word for card in _cards(text) if card.startswith(".save") for word in card.split()[1:]}
    assert set(converter.STANDARD_SAVES) <= saved
    if case.name.startswith("ratio_down"):
        # the sink gate, which the tail figures read, saved once although it is a stress node too
        text = converter.deck(case, CODES, INCLUDES, case.stop + 5e-9, ("xdut.xpower.a1", "xdut.sink_en", "g3"))
        assert text.count("v(xdut.sink_en)") == 1
    if case.stress:
        assert {"v(g3)", "v(xdut.xpower.a1)"} <= saved
        assert sum(card.startswith(".save") for card in _cards(text)) == 2
    if case.reset_edge:
        assert {"v(rst_n)", "v(xdut.half_sel)"} <= saved
    # no vector is saved twice, the stress nodes included
    words = [word for card in _cards(text) if card.startswith(".save") for word in card.split()[1:]]
    assert len(words) == len(set(words))
    assert "*@" not in text


def test_deck_refuses_a_window_it_does_not_hold():
    case = converter.CASES["half"][0]
    with pytest.raises(BenchError, match="stops at"):
        converter.deck(case, CODES, INCLUDES, case.stop + 50e-9)
    # a case with no deck of its own
    with pytest.raises(BenchError, match="there is no deck"):
        converter.deck(Case("nodeck", True, 0.0, 0.78), CODES, INCLUDES, Case("nodeck", True, 0.0, 0.78).stop + 5e-9)
    # a deck with a trim mark gets no codes
    with pytest.raises(BenchError, match="nothing to fill"):
        converter.fill("half", INCLUDES)


def test_block_decks_agree_with_their_measures():
    controller = converter.controller_deck(INCLUDES)
    above = " ".join(_card(controller, "vabove")[3:]).replace("pwl(", "").replace(")", "").split()
    above_on = converter.FIRST_EDGE + converter.ABOVE_FROM * PERIOD - PERIOD / 2
    assert [_value(word) for word in above[2::2]] == pytest.approx([above_on, above_on + 1e-9])
    assert _same_cards(_cards(controller)[-3:], [*converter.transistor_transient(converter.FIRST_EDGE + converter.CHARGE_SKIP[1] * PERIOD + 1e-9), ".end"])
    bank = converter.bank_deck(converter.CASES["noload"][0], CODES, INCLUDES)
    assert _value(_card(bank, "vsense")[3]) == pytest.approx(converter.CASES["noload"][0].preset)
    with pytest.raises(BenchError):
        converter.bank_deck(converter.CASES["noload"][1], CODES, INCLUDES)


def test_release_time_waits_for_above_and_then_its_fall():
    down = Case("down", True, 0.0, 0.78, settle=0, cycles=60, mode_change=20)
    # above from the old pair is low until edge 22, high from edge 22 to 39, low again from edge 40
    data = synthetic(down, [], above_cycles=list(range(22, 40)))
    assert converter.release_time(data, down, 1.8) == pytest.approx(20 * PERIOD, abs=0.5e-9)
    # above never falls again: no time
    data = synthetic(down, [], above_cycles=list(range(22, 70)))
    assert numpy.isnan(converter.release_time(data, down, 1.8))
    # above never rises: the old pair's low samples do not count
    assert numpy.isnan(converter.release_time(synthetic(down, []), down, 1.8))


def tail_run(case):
    """A ratio_down run for the tail figures: sink_en high inside cycles 45, 50 to 52 and 59 of the
    last twenty (40 to 59), and in the second half of cycle 39 just before them; 500 uA from vin
    before the last 1 us and 200 uA inside it; below sampled at edges 41 and 42, above at 50."""
    data = synthetic(case, [], below_cycles=[38, 41, 42], above_cycles=[50])
    time = data["time"]
    edge = lambda k: converter.FIRST_EDGE + k * PERIOD
    spans = [(edge(39) + 30e-9, edge(39) + 40e-9), (edge(45) + 10e-9, edge(45) + 12e-9),
             (edge(50) + 25e-9, edge(52) + 25e-9), (edge(59) + 45e-9, edge(59) + 48e-9)]
    data["v(xdut.sink_en)"] = numpy.where(numpy.any([(time > first) & (time < last) for first, last in spans], axis=0),
                                          1.8, 0.0)
    data["i(vsupply)"] = numpy.where(time < case.stop - 20 * PERIOD, -500e-6, -200e-6)
    return data


TAIL_CASE = Case("down", True, 0.0, 0.78, settle=0, cycles=60, mode_change=20, stress=True)
TAIL_CHARGE = {"free": (250e-15, 0.0, 0.75), "skip": (400e-15, 1.0, 0.0)}


def test_tail_counts_sink_cycles_and_the_input_current_of_the_last_microsecond():
    result, span = converter.tail(TAIL_CASE, tail_run(TAIL_CASE), 1.8, TAIL_CHARGE)
    assert span == {"first": 40, "last": 60, "periods": 0, "bursts": []}
    # cycles 45, 50, 51, 52 and 59 of twenty; cycle 39's pulse lies before the tail
    assert result["sink_share_pct"] == pytest.approx(25)
    # 200 uA of blocks, and the controller at 3 of 20 samples forced: (250 + 0.15 * 150) fC a period
    assert result["iin_ua"] == pytest.approx(200 + 272.5e-15 / PERIOD * 1e6, rel=1e-6)
    # a sink that stays on is every cycle
    data = tail_run(TAIL_CASE)
    data["v(xdut.sink_en)"] = numpy.where(data["time"] > TAIL_CASE.stop - 30 * PERIOD, 1.8, 0.0)
    assert converter.tail(TAIL_CASE, data, 1.8, TAIL_CHARGE)[0]["sink_share_pct"] == pytest.approx(100)
    # a sink that is never on is no cycle
    data["v(xdut.sink_en)"] = numpy.zeros_like(data["time"])
    assert converter.tail(TAIL_CASE, data, 1.8, TAIL_CHARGE)[0]["sink_share_pct"] == 0


def test_tail_fails_on_missing_or_garbled_input():
    data = tail_run(TAIL_CASE)
    del data["v(xdut.sink_en)"]
    with pytest.raises(KeyError):
        converter.tail(TAIL_CASE, data, 1.8, TAIL_CHARGE)
    flat = tail_run(TAIL_CASE)
    flat["v(clk)"] = numpy.zeros_like(flat["time"])
    with pytest.raises(BenchError, match="clock edges"):
        converter.tail(TAIL_CASE, flat, 1.8, TAIL_CHARGE)
    # a run that stops 10 cycles short of the case
    short = tail_run(TAIL_CASE)
    keep = short["time"] < TAIL_CASE.stop - 10 * PERIOD
    short = {name: values[keep] for name, values in short.items()}
    with pytest.raises((BenchError, MeasureError)):
        converter.tail(TAIL_CASE, short, 1.8, TAIL_CHARGE)
    garbled = tail_run(TAIL_CASE)
    garbled["v(xdut.sink_en)"] = garbled["v(xdut.sink_en)"][:-3]
    with pytest.raises(MeasureError, match="shape"):
        converter.tail(TAIL_CASE, garbled, 1.8, TAIL_CHARGE)
    with pytest.raises(BenchError, match="too close"):
        converter.tail(TAIL_CASE, tail_run(TAIL_CASE), 1.8, {"free": (250e-15, 0.4, 0.7), "skip": (400e-15, 0.6, 0.0)})
def test_tail_of_the_last_microsecond_fails_where_a_cycle_fires_in_it():
    data = tail_run(TAIL_CASE)
    fired = synthetic(TAIL_CASE, [39, 55])["v(xdut.ph1_req)"]
    with pytest.raises(BenchError, match="fired in the last 1 us"):
        converter.tail(TAIL_CASE, data | {"v(xdut.ph1_req)": fired}, 1.8, TAIL_CHARGE)
    # a fire before the last 1 us does not count
    fired = synthetic(TAIL_CASE, [38, 39])["v(xdut.ph1_req)"]
    assert converter.tail(TAIL_CASE, data | {"v(xdut.ph1_req)": fired}, 1.8, TAIL_CHARGE)[0]["sink_share_pct"] == 25


BURST_CASE = Case("down_10", True, 10e-6, 0.78, settle=0, cycles=400, mode_change=20, stress=True, tail_bursts=3)
# no sample forced: 250 fC a cycle of controller
BURST_CHARGE = {"free": (250e-15, 0.0, 0.75), "skip": (400e-15, 1.0, 0.0)}


def burst_run(case, offset=0, sink_until=56, every=60, charge=6.8e-12, static=14e-6, overlap=0.0):
    """A ratio_down run at light load: the sink high over cycles 22 to sink_until and `overlap` into
    the next, a landing burst of six fires from the next cycle, then bursts of three every `every`
    cycles from `offset` cycles after the landing's start plus one period; 14 uA of blocks and each
    fire's charge over 1 to 20 ns after its edge."""
    landing = list(range(sink_until + 1, sink_until + 7))
    steady = [first + cycle for first in range(sink_until + 1 + every + offset, case.cycles, every)
              for cycle in range(3) if first + cycle < case.cycles]
    data = synthetic(case, landing + steady)
    time = data["time"]
    phase = (time - converter.FIRST_EDGE) % PERIOD
    cycle = numpy.floor((time - converter.FIRST_EDGE) / PERIOD).astype(int)
    late = (cycle == sink_until + 1) & (phase < overlap)
    data["v(xdut.sink_en)"] = numpy.where(((cycle >= 22) & (cycle <= sink_until)) | late, 1.8, 0.0)
    pulse = numpy.isin(cycle, landing + steady) & (phase > 1e-9) & (phase < 20e-9)
    data["i(vsupply)"] = -(static + numpy.where(pulse, charge / 19e-9, 0.0))
    return data


def test_tail_averages_whole_bursts_at_every_phase_of_the_train():
    # 14 uA, three fires of 6.8 pC every 60 cycles and 250 fC a cycle of controller: 26.8 uA
    expected = 14 + 3 * 6.8e-12 / (60 * PERIOD) * 1e6 + 250e-15 / PERIOD * 1e6
    for offset in range(0, 60, 3):
        result, span = converter.tail(BURST_CASE, burst_run(BURST_CASE, offset), 1.8, BURST_CHARGE)
        assert result["iin_ua"] == pytest.approx(expected, abs=1)
        # from the first burst after the landing, which starts at cycle 57
        assert span["first"] == 57 + 60 + offset and span["periods"] >= 3
        assert span["last"] - span["first"] == 60 * span["periods"] and span["bursts"][0] == 57
    # a sink whose gate falls 5 ns into the landing's first cycle, after its first fire: the
    # landing is still left out
    result, span = converter.tail(BURST_CASE, burst_run(BURST_CASE, 9, overlap=5e-9), 1.8, BURST_CHARGE)
    assert span["first"] == 57 + 60 + 9 and span["bursts"][0] == 57
    assert result["iin_ua"] == pytest.approx(expected, abs=1)
    # half and twice the charge a fire, and another period, move it
    for charge, every in ((3.4e-12, 60), (13.6e-12, 60), (6.8e-12, 40)):
        result, _ = converter.tail(BURST_CASE, burst_run(BURST_CASE, 7, every=every, charge=charge), 1.8, BURST_CHARGE)
        assert result["iin_ua"] == pytest.approx(14 + 3 * charge / (every * PERIOD) * 1e6 + 5, abs=1)


def test_tail_over_bursts_fails_without_enough_of_them():
    # 200 cycles hold the landing and two bursts after it
    short = Case("down_10", True, 10e-6, 0.78, settle=0, cycles=200, mode_change=20, stress=True, tail_bursts=3)
    with pytest.raises(MeasureError, match="3 whole periods need 4"):
        converter.tail(short, burst_run(short), 1.8, BURST_CHARGE)
    # a sink on to the end leaves no burst after it, and one never on leaves no landing to leave out
    data = burst_run(BURST_CASE, sink_until=BURST_CASE.cycles)
    with pytest.raises(BenchError, match="0 bursts begin after the sink"):
        converter.tail(BURST_CASE, data, 1.8, BURST_CHARGE)
    data = burst_run(BURST_CASE)
    data["v(xdut.sink_en)"] = numpy.zeros_like(data["time"])
    with pytest.raises(BenchError, match="never ran"):
        converter.tail(BURST_CASE, data, 1.8, BURST_CHARGE)
    data = burst_run(BURST_CASE)
    del data["v(xdut.ph1_req)"]
    with pytest.raises(KeyError):
        converter.tail(BURST_CASE, data, 1.8, BURST_CHARGE)
    data = burst_run(BURST_CASE)
    data["i(vsupply)"] = data["i(vsupply)"][:-5]
    with pytest.raises(MeasureError, match="shape"):
        converter.tail(BURST_CASE, data, 1.8, BURST_CHARGE)


def _stress_data(time, **nodes):
    """A run's vectors for the stress search: the plates and vout at rest, vin at 1.8 V, and the
    named nodes as given."""
    data = {"time": time, "v(vin)": numpy.full_like(time, 1.8), "v(vout)": numpy.full_like(time, 0.78)}
    for plate in ("a1", "b1", "a2", "b2"):
        data[f"v(xdut.xpower.{plate})"] = numpy.full_like(time, 0.78 if plate[0] == "a" else 0.0)
    data.update({f"v({node})": values for node, values in nodes.items()})
    return data


def test_stress_judges_every_terminal_pair_and_names_the_device():
    time = numpy.linspace(0, 100e-9, 1001)
    # a pfet switch with its bulk on vin: drain-source and gate-source stay near 1 V, but its gate
    # dips to -0.12 V at 40 ns, 1.92 V below the bulk
    gate = numpy.where(numpy.abs(time - 40e-9) < 1e-9, -0.12, 0.8)
    # a driver output that overshoots vin by 0.05 V at 70 ns, 1.85 V across its nfet (source on 0)
    driver = numpy.where(numpy.abs(time - 70e-9) < 1e-9, 1.85, 1.8)
    devices = [("xpower.xsw4_p", ("xdut.xpower.b1", "xdut.g4_n", "xdut.xpower.a2", "vin")),
               ("xdrivers.xdrv4_2_n", ("xdut.g4_n2", "xdut.xdrivers.drv4_1", "0", "0")),
               ("xpower.xsink", ("vout", "xdut.sink_en", "0", "0"))]
    data = _stress_data(time, **{"xdut.g4_n": gate, "xdut.g4_n2": driver,
                                 "xdut.xdrivers.drv4_1": numpy.full_like(time, 0.02), "xdut.sink_en": numpy.full_like(time, 1.8)})
    peaks, worst = converter.stress(data, devices)
    assert peaks["device_vmax_v"] == pytest.approx(1.92)
    assert worst["switches"][:3] == (pytest.approx(1.92), "xpower.xsw4_p", "gate-bulk")
    assert worst["switches"][3] == pytest.approx(40e-9, abs=1.1e-9)
    assert worst["drivers"][:3] == (pytest.approx(1.85), "xdrivers.xdrv4_2_n", "drain-source")
    # the sink held on: its gate at vin over a grounded source
    assert worst["sink"][:3] == (pytest.approx(1.8), "xpower.xsink", "gate-source")
    assert peaks["node_min_v"] == pytest.approx(0.0) and peaks["node_over_vin_v"] == pytest.approx(0.78 - 1.8)
    # the switch's peak is gate minus bulk, a negative difference, and the driver's drain minus
    # source a positive one: both read as distances. Without the bulk the switch would read 0.90 V (a2 to gate).
    assert converter.stress(data, [(name, terminals[:3] + ("xdut.g4_n",)) if name == "xpower.xsw4_p" else (name, terminals)
                                   for name, terminals in devices])[1]["switches"][0] == pytest.approx(0.90)


def test_stress_fails_on_a_missing_or_garbled_vector():
    time = numpy.linspace(0, 100e-9, 1001)
    devices = [("xpower.xsink", ("vout", "xdut.sink_en", "0", "0"))]
    with pytest.raises(BenchError, match="saved no v\\(xdut.sink_en\\)"):
        converter.stress(_stress_data(time), devices)
    with pytest.raises(BenchError, match="garbled"):
        converter.stress(_stress_data(time, **{"xdut.sink_en": numpy.zeros(10)}), devices)
    broken = numpy.zeros_like(time)
    broken[5] = numpy.nan
    with pytest.raises(BenchError, match="garbled"):
        converter.stress(_stress_data(time, **{"xdut.sink_en": broken}), devices)
    with pytest.raises(BenchError, match="terminals"):
        converter.stress(_stress_data(time, **{"xdut.sink_en": broken}), [("xpower.xsink", ("vout", "0", "0"))])
    with pytest.raises(BenchError, match="no power-path device"):
        converter.stress(_stress_data(time), [])


def test_power_devices_reach_bulks_drivers_and_the_sink():
    from pathlib import Path
    root = Path(converter.__file__).resolve().parents[2]
    cells = (root / "spice/power_cell.spice").read_text() + (root / "spice/switch_drivers.spice").read_text()
    top = (root / "spice/jerrail.spice").read_text()
    devices = dict(converter.power_devices(cells, top))
    count = sum(1 for path in ("power_cell", "switch_drivers") for line in (root / f"spice/{path}.spice").read_text().splitlines()
                if line.startswith("x") and "fet_01v8" in line)
    assert len(devices) == count and count > 100
    # the sink, its gate on the controller's sink_en, its bulk on ground
    assert devices["xpower.xsink"] == ("vout", "xdut.sink_en", "0", "0")
    # a switch with its bulk on vin, and a driver stage inside switch_drivers
    assert devices["xpower.xsw4_p"] == ("xdut.xpower.b1", "xdut.g4_n", "xdut.xpower.a2", "vin")
    assert devices["xdrivers.xdrv3_3_p"] == ("xdut.g3", "xdut.xdrivers.g3_n", "vin", "vin")
    assert devices["xdrivers.xthird_n"] == ("xdut.xdrivers.third_sel", "xdut.half_sel", "0", "0")
    assert {converter.device_group(name) for name in devices} == {"switches", "sink", "drivers"}
    # a power path without its sink is refused
    with pytest.raises(BenchError, match="sink"):
        converter.power_devices(cells.replace("xsink vout", "* xsink vout"), top)
    # a drivers instance that lost a port is refused
    with pytest.raises(BenchError, match="port count"):
        converter.power_devices(cells, top.replace("xdrivers vin vss p1 p2 half_sel", "xdrivers vin vss p1 p2"))


def _reset_data(case, fall, pulse_cycles, select_changes):
    """rst_n released at 40 ns and falling at `fall`, ph1_req pulses from 1 to 24 ns after the clock
    edges listed, and half_sel changing at the times listed."""
    time = numpy.arange(0, case.stop + 5e-9, 0.1e-9)
    phase = (time - converter.FIRST_EDGE) % PERIOD
    cycle = numpy.floor((time - converter.FIRST_EDGE) / PERIOD).astype(int)
    request = numpy.where(numpy.isin(cycle, pulse_cycles) & (phase > 1e-9) & (phase < 24e-9), 1.8, 0.0)
    reset = numpy.where((time > 40e-9) & ((time < fall) | (time > case.reset_release)), 1.8, 0.0)
    select = numpy.zeros_like(time)
    for change in select_changes:
        select = numpy.where(time > change, 1.8 - select, select)
    return {"time": time, "v(rst_n)": reset, "v(xdut.ph1_req)": request, "v(xdut.half_sel)": select}


def test_reset_into_pulse_reads_from_the_last_rise_of_ph1_req():
    case = converter.CASES["startup"][2]
    assert case.name == "reset_ph1" and case.reset_edge == 20
    edge = converter.FIRST_EDGE + 20 * PERIOD
    data = _reset_data(case, case.reset_fall, range(1, 60), [])
    # the pulse rises 1 ns after the edge, and rst_n falls 11 ns after it: 10 ns into the pulse
    assert converter.reset_into_pulse(data, case, 1.8) == pytest.approx(10e-9, abs=0.2e-9)
    # with no pulse at edge 20 the last rise is edge 19's, 60 ns before the fall
    data = _reset_data(case, case.reset_fall, [cycle for cycle in range(1, 60) if cycle != 20], [])
    assert converter.reset_into_pulse(data, case, 1.8) == pytest.approx(60e-9, abs=0.2e-9)
    # a reset that falls elsewhere than the case says, or never, or no pulse before it, fails
    with pytest.raises(BenchError, match="the case has it"):
        converter.reset_into_pulse(_reset_data(case, edge + 30e-9, range(1, 60), []), case, 1.8)
    with pytest.raises(BenchError, match="not once"):
        converter.reset_into_pulse(_reset_data(case, case.stop + 10e-9, range(1, 60), []), case, 1.8)
    with pytest.raises(BenchError, match="never rose"):
        converter.reset_into_pulse(_reset_data(case, case.reset_fall, [], []), case, 1.8)
    with pytest.raises(KeyError):
        converter.reset_into_pulse({"time": data["time"], "v(xdut.ph1_req)": data["v(xdut.ph1_req)"]}, case, 1.8)


def test_select_changes_count_inside_ph1_and_at_the_edge_that_starts_it():
    case = converter.CASES["startup"][2]
    edge = lambda k: converter.FIRST_EDGE + k * PERIOD
    # pulses at edges 2 to 19 and from 24 on; half_sel rises at edge 1 (no pulse), falls 11 ns into
    # the pulse of edge 19, rises 0.5 ns after edge 22 (no pulse), falls 0.5 ns after edge 24, whose
    # pulse starts 1 ns after it, and rises 30 ns after edge 30, in Ph2
    pulses = [*range(2, 20), *range(24, 60)]
    changes = [edge(1) + 0.5e-9, edge(19) + 11e-9, edge(22) + 0.5e-9, edge(24) + 0.5e-9, edge(30) + 30e-9]
    data = _reset_data(case, case.reset_fall, pulses, changes)
    found = converter.select_changes_in_ph1(data, 1.8)
    assert found == pytest.approx([edge(19) + 11e-9, edge(24) + 0.5e-9], abs=0.2e-9)
    # a select that never moves counts none
    assert converter.select_changes_in_ph1(_reset_data(case, case.reset_fall, pulses, []), 1.8) == []
    with pytest.raises(MeasureError):
        converter.select_changes_in_ph1(data | {"v(xdut.half_sel)": data["v(xdut.half_sel)"][:-3]}, 1.8)


def test_select_moves_count_every_change_inside_ph1_or_not():
    case = converter.CASES["startup"][2]
    assert not case.half
    edge = lambda k: converter.FIRST_EDGE + k * PERIOD
    changes = [edge(1) + 0.5e-9, edge(19) + 11e-9, edge(22) + 0.5e-9, edge(30) + 30e-9]
    data = _reset_data(case, case.reset_fall, range(2, 60), changes)
    assert converter.select_moves(data, 1.8) == pytest.approx(changes, abs=0.2e-9)
    # from the case's reset (edge 20 plus 11 ns) on: the moves at edges 22 and 30 only
    assert converter.select_moves(data, 1.8, case.reset_fall) == pytest.approx(changes[2:], abs=0.2e-9)
    assert converter.select_moves(data, 1.8, edge(40)) == []
    assert converter.select_moves(_reset_data(case, case.reset_fall, range(2, 60), []), 1.8) == []
    with pytest.raises(MeasureError):
        converter.select_moves(data | {"v(xdut.half_sel)": data["v(xdut.half_sel)"][:-3]}, 1.8)
    with pytest.raises(KeyError):
        converter.select_moves({"time": data["time"]}, 1.8)
