import math

import pytest

from jerrail import converter, model
from jerrail.converter import FIRST_EDGE, PERIOD
from jerrail.model import ModelError

CODES = {"half_low": 3, "half_high": -2, "third_low": 0, "third_high": 15}


def model_deck():
    return converter.deck(model.COMPARED, CODES, ["/corner/header.spice"], model.RUN_STOP)


def test_the_deck_loads_the_profile_and_runs_through_every_window():
    points = model.profile_loads(model_deck())
    assert points[0] == (0.0, 300e-6)
    # the idle from cycle 140 starts a quarter period after that edge
    assert points[1][0] == pytest.approx(FIRST_EDGE + 140 * PERIOD + PERIOD / 4)
    assert [value for _, value in points] == pytest.approx([300e-6, 300e-6, 0, 0, 300e-6, 300e-6, 30e-6])
    assert model.RUN_STOP == pytest.approx(FIRST_EDGE + 450 * PERIOD + 5e-9)
    # each window sits on one load of the profile from its start
    for case in model.WINDOWS.values():
        loads = [load for cycle, load in model.PROFILE if cycle <= case.settle]
        assert loads[-1] == pytest.approx(1e6 * case.load)


def test_a_deck_off_the_profile_is_refused():
    text = model_deck()
    with pytest.raises(ModelError, match="not the profile"):
        model.profile_loads(text.replace("10.0385u 300u", "10.0385u 200u"))
    with pytest.raises(ModelError, match="not the profile"):
        model.profile_loads(text.replace("7.0375u", "7.025u"))
    with pytest.raises(ModelError, match="iload"):
        model.profile_loads(text.replace("iload", "* iload"))


def test_the_profile_file(tmp_path):
    path = model.write_profile(tmp_path / "profile.txt")
    assert path.read_text().splitlines() == ["0 300 half 1 1", "140 0 half 1 1", "200 300 half 1 1", "300 30 half 1 1"]


def figures(mean, ripple, forced, density):
    return {"vout_mean_v": mean, "ripple_mv": ripple, "forced_pct": forced, "density_end": density}


def test_compare_gives_distances_either_way():
    transistor = figures(0.7800, 40.0, 20.0, 50)
    model_high = figures(0.7870, 52.0, 27.5, 53)
    model_low = figures(0.7730, 28.0, 12.5, 47)
    for found in (model.compare(model_high, transistor), model.compare(model_low, transistor)):
        assert found["vout_error_mv"] == pytest.approx(7.0)
        assert found["ripple_error_mv"] == pytest.approx(12.0)
        # 20% of 40 mV is under 10 mV, so 10 mV is the allowance
        assert found["ripple_error_ratio"] == pytest.approx(1.2)
        assert found["forced_error_pts"] == pytest.approx(7.5)
        assert found["density_end_error"] == 3
    # at 80 mV of transistor ripple the allowance is 16 mV, read from the transistors' side
    wide = model.compare(figures(0.78, 92.0, 0, 0), figures(0.78, 80.0, 0, 0))
    assert wide["ripple_error_ratio"] == pytest.approx(12 / 16)
    assert model.compare(figures(0.78, 80.0, 0, 0), figures(0.78, 92.0, 0, 0))["ripple_error_ratio"] == pytest.approx(12 / 18.4)


def test_compare_refuses_a_missing_or_garbled_figure():
    transistor = figures(0.78, 40.0, 20.0, 50)
    with pytest.raises(ModelError, match="forced_pct"):
        model.compare({key: value for key, value in transistor.items() if key != "forced_pct"}, transistor)
    with pytest.raises(ModelError, match="transistor run"):
        model.compare(transistor, dict(transistor, ripple_mv=math.nan))
