import numpy
import pytest

from jerrail import converter
from jerrail.converter import PERIOD, BenchError, Case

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
    result = converter.figures(case, data, 1.8, CAPACITORS)
    assert result["skipped_pct"] == pytest.approx(25)
    assert result["below_count"] == 3 and result["above_count"] == 1
    assert (result["density_start"], result["density_end"], result["density_change"]) == (48, 50, 2)
    assert result["vout_mean_v"] == pytest.approx(0.78, abs=1e-4)
    assert result["ripple_mv"] == pytest.approx(20, abs=0.1)
    assert result["iin_ua"] == pytest.approx(200, rel=1e-6)
    assert result["efficiency_pct"] == pytest.approx(100 * 0.78 * 300e-6 / (1.8 * 200e-6), rel=1e-3)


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
