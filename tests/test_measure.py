import math

import numpy
import pytest

from jerrail import measure
from jerrail.measure import MeasureError


def sawtooth(period=50e-9, cycles=40, low=0.77, high=0.79, points=20):
    """A ramp from low to high each period, sampled unevenly: dense on the fall, sparse on the rise."""
    time, volts = [], []
    for cycle in range(cycles):
        start = cycle * period
        rise = numpy.linspace(0, 0.9 * period, points, endpoint=False)
        fall = numpy.linspace(0.9 * period, period, 10 * points, endpoint=False)
        time += list(start + rise) + list(start + fall)
        volts += list(low + (high - low) * rise / (0.9 * period))
        volts += list(high - (high - low) * (fall - 0.9 * period) / (0.1 * period))
    return numpy.array(time), numpy.array(volts)


def test_mean_is_time_weighted():
    time, volts = sawtooth()
    # a symmetric ramp averages to its midpoint however densely the fall is sampled
    assert measure.mean(time, volts, 10 * 50e-9, 30 * 50e-9) == pytest.approx(0.78, abs=1e-4)


def test_mean_of_a_step_counts_each_level_for_its_time():
    time = numpy.array([0, 1e-6, 1e-6 + 1e-12, 4e-6])
    volts = numpy.array([0.5, 0.5, 1.0, 1.0])
    assert measure.mean(time, volts, 0, 4e-6) == pytest.approx((0.5 * 1 + 1.0 * 3) / 4, rel=1e-4)


def test_ripple_is_peak_to_peak_inside_the_window():
    time, volts = sawtooth(low=0.76, high=0.80)
    assert measure.ripple(time, volts, 5e-7, 1.5e-6) == pytest.approx(0.04, abs=2e-4)
    # a spike outside the window is not counted
    volts[:5] = 2.0
    assert measure.ripple(time, volts, 5e-7, 1.5e-6) == pytest.approx(0.04, abs=2e-4)


def test_efficiency_of_an_ideal_half_ratio_converter():
    time = numpy.linspace(0, 10e-6, 1001)
    vin, vout = numpy.full_like(time, 1.8), numpy.full_like(time, 0.78)
    iload = numpy.full_like(time, 300e-6)
    iin = iload / 2
    assert measure.efficiency(time, vin, iin, vout, iload, 0, 10e-6) == pytest.approx(100 * 0.78 / 0.9, rel=1e-6)
    # twice the input current halves it
    assert measure.efficiency(time, vin, 2 * iin, vout, iload, 0, 10e-6) == pytest.approx(50 * 0.78 / 0.9, rel=1e-6)


def test_efficiency_counts_stored_energy_with_its_sign():
    time = numpy.linspace(0, 10e-6, 1001)
    vin, iin = numpy.full_like(time, 1.8), numpy.full_like(time, 200e-6)
    vout, iload = numpy.full_like(time, 0.78), numpy.full_like(time, 300e-6)
    rising = numpy.linspace(0.77, 0.79, len(time))
    energy_in = 1.8 * 200e-6 * 10e-6
    energy_out = 0.78 * 300e-6 * 10e-6
    delta = 1.2e-9 * (0.79 ** 2 - 0.77 ** 2) / 2
    up = measure.efficiency(time, vin, iin, vout, iload, 0, 10e-6, [(1.2e-9, rising)])
    down = measure.efficiency(time, vin, iin, vout, iload, 0, 10e-6, [(1.2e-9, rising[::-1])])
    assert up == pytest.approx(100 * (energy_out + delta) / energy_in, rel=1e-6)
    assert down == pytest.approx(100 * (energy_out - delta) / energy_in, rel=1e-6)


def test_rising_edges_find_rises_not_falls():
    time = numpy.linspace(0, 200e-9, 20001)
    clock = numpy.where((time % 50e-9) < 25e-9, 1.8, 0.0)
    edges = measure.rising_edges(time, clock, 0.9, 1e-9, 199e-9)
    assert len(edges) == 3
    assert edges == pytest.approx([50e-9, 100e-9, 150e-9], abs=2e-11)


def test_falling_edges_find_falls_not_rises():
    time = numpy.linspace(0, 200e-9, 20001)
    clock = numpy.where((time % 50e-9) < 25e-9, 1.8, 0.0)
    edges = measure.falling_edges(time, clock, 0.9, 1e-9, 199e-9)
    assert edges == pytest.approx([25e-9, 75e-9, 125e-9, 175e-9], abs=2e-11)
    # a ramp falls through the threshold where it crosses it, interpolated between points
    ramp = 1.8 - 1.8 * time / 200e-9
    assert measure.falling_edges(time, ramp, 0.45, 0, 200e-9) == pytest.approx([150e-9], abs=1e-12)
    with pytest.raises(MeasureError):
        measure.falling_edges(time, clock[:-1], 0.9, 0, 100e-9)


def test_sample_reads_levels_at_the_moments():
    time = numpy.linspace(0, 100e-9, 1001)
    signal = numpy.where(time > 40e-9, 1.8, 0.0)
    assert list(measure.sample(time, signal, [10e-9, 60e-9], 0.9)) == [False, True]


def test_word_puts_bit_zero_first():
    assert measure.word([True, False, False, False, False, True]) == 33
    assert measure.word([False, False, False, False, True, True]) == 48


@pytest.mark.parametrize("call", [
    lambda: measure.mean([0, 1e-6], [0.7], 0, 1e-6),
    lambda: measure.mean([0, 1e-6, 2e-6], [0.7, math.nan, 0.7], 0, 2e-6),
    lambda: measure.mean([0, 2e-6, 1e-6], [0.7, 0.7, 0.7], 0, 1e-6),
    lambda: measure.mean([0, 1e-6], [0.7, 0.7], 0, 2e-6),
    lambda: measure.ripple([0, 1e-6], [0.7, 0.7], 5e-7, 5e-7),
    lambda: measure.mean([], [], 0, 1e-6),
    lambda: measure.efficiency([0, 1e-6], [1.8, 1.8], [0, 0], [0.78, 0.78], [3e-4, 3e-4], 0, 1e-6),
    lambda: measure.sample([0, 1e-6], [0, 1.8], [2e-6], 0.9),
])
def test_missing_or_garbled_input_fails(call):
    with pytest.raises(MeasureError):
        call()


def test_peak_sees_a_short_pulse_and_only_inside_its_window():
    time = numpy.linspace(0, 100e-9, 1001)
    values = numpy.where((time > 40e-9) & (time < 41e-9), 1.8, 0.0)
    assert measure.peak(time, values, 30e-9, 50e-9) == pytest.approx(1.8)
    assert measure.peak(time, values, 42e-9, 60e-9) == 0
    # the ends are interpolated: a ramp's peak is its value at the window's end
    assert measure.peak(time, time * 1e9, 10e-9, 20.05e-9) == pytest.approx(20.05)
    assert measure.peak(time, -values, 30e-9, 50e-9) == 0
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.peak(time, values, 50e-9, 150e-9)
    with pytest.raises(measure.MeasureError, match="shape"):
        measure.peak(time, values[:-1], 30e-9, 50e-9)


def test_changes_count_each_crossing_either_way():
    time = numpy.linspace(0, 100e-9, 1001)
    # starts high, falls at 20 ns, rises at 50 ns, falls at 70 ns
    signal = numpy.where((time < 20e-9) | ((time > 50e-9) & (time < 70e-9)), 1.8, 0.0)
    assert measure.changes(time, signal, 0.9, 0, 100e-9) == pytest.approx([20e-9, 50e-9, 70e-9], abs=2e-10)
    # only inside the window, and none for a level that never moves
    assert measure.changes(time, signal, 0.9, 30e-9, 60e-9) == pytest.approx([50e-9], abs=2e-10)
    assert len(measure.changes(time, numpy.full_like(time, 1.8), 0.9, 0, 100e-9)) == 0
    with pytest.raises(MeasureError, match="shape"):
        measure.changes(time, signal[:-1], 0.9, 0, 100e-9)
    with pytest.raises(MeasureError, match="not finite"):
        measure.changes(time, numpy.where(time > 60e-9, math.nan, signal), 0.9, 0, 100e-9)


PERIOD = 50e-9


def burst_train(offset, static=14e-6, charge=6.8e-12, sizes=(3,), every=63, cycles=400):
    """Input current of a loop that fires in bursts: a static draw, and each fired cycle's charge
    taken from 1 to 20 ns after its fire. A burst begins every `every` cycles from `offset` cycles,
    its size taken in turn from `sizes`; returns the time, the current and the fire times."""
    time = numpy.arange(0, cycles * PERIOD + 1e-12, 0.25e-9)
    current = numpy.full_like(time, static)
    fires = []
    start, count = offset - every * numpy.ceil(offset / every), 0
    while start < cycles:
        for cycle in range(sizes[count % len(sizes)]):
            moment = (start + cycle) * PERIOD
            if 0 <= moment and moment + 20e-9 < time[-1]:
                fires.append(moment)
                current[(time > moment + 1e-9) & (time < moment + 20e-9)] += charge / 19e-9
        start, count = start + every, count + 1
    return time, current, numpy.array(fires)


def test_burst_mean_is_the_same_at_every_phase_of_the_train():
    # 14 uA and three fires of 6.8 pC every 63 cycles: 14 + 3 * 6.8 pC / 3.15 us = 20.48 uA
    expected = 14e-6 + 3 * 6.8e-12 / (63 * PERIOD)
    plain = []
    for step in range(0, 4 * 63):
        time, current, fires = burst_train(step / 4)
        found, first, last, periods = measure.burst_mean(time, current, fires, 100 * PERIOD, 400 * PERIOD,
                                                         8 * PERIOD, 3, PERIOD / 4)
        assert found == pytest.approx(expected, abs=1e-6)
        assert periods in (3, 4) and last - first == pytest.approx(63 * PERIOD * periods)
        assert first >= 100 * PERIOD - 1e-15 and last <= 400 * PERIOD
        plain.append(measure.mean(time, current, 380 * PERIOD, 400 * PERIOD))
    # a plain mean over the last 1 us reads the phase: 14 uA with no burst in it, 34.4 uA with one
    assert min(plain) == pytest.approx(14e-6, abs=0.1e-6) and max(plain) == pytest.approx(34.4e-6, abs=0.1e-6)


def test_burst_mean_follows_the_charge_and_the_period():
    for charge, every in ((3.4e-12, 63), (13.6e-12, 63), (6.8e-12, 40), (6.8e-12, 90)):
        time, current, fires = burst_train(10, charge=charge, every=every, cycles=500)
        found, _, _, _ = measure.burst_mean(time, current, fires, 50 * PERIOD, 500 * PERIOD, 8 * PERIOD, 3,
                                            PERIOD / 4)
        assert found == pytest.approx(14e-6 + 3 * charge / (every * PERIOD), abs=1e-6)
    # a skipped cycle inside a burst leaves it one burst
    time, current, fires = burst_train(10, cycles=500)
    gapped = fires[(fires / PERIOD).round() % 63 != 11]
    found, _, _, periods = measure.burst_mean(time, current, gapped, 50 * PERIOD, 500 * PERIOD, 8 * PERIOD, 3,
                                              PERIOD / 4)
    assert periods == 6 and found == pytest.approx(14e-6 + 3 * 6.8e-12 / (63 * PERIOD), abs=1e-6)


def test_burst_starts_group_fires_by_the_gap():
    fires = PERIOD * numpy.array([3, 4, 6, 60, 61, 62, 70, 130])
    # a gap of 8 cycles: 6 to 60 and 62 to 70 split, 3 to 4 to 6 do not
    assert measure.burst_starts(fires, 8 * PERIOD) == pytest.approx(PERIOD * numpy.array([3, 60, 130]))
    assert measure.burst_starts(fires, 7 * PERIOD) == pytest.approx(PERIOD * numpy.array([3, 60, 70, 130]))
    assert len(measure.burst_starts([], 8 * PERIOD)) == 0


def test_burst_mean_leaves_out_a_burst_already_running():
    time, current, fires = burst_train(0, sizes=(6,), cycles=400)
    # the window starts inside the burst of cycles 63 to 68: the first burst counted is that of 126
    _, first, last, periods = measure.burst_mean(time, current, fires, 65 * PERIOD, 400 * PERIOD, 8 * PERIOD, 2,
                                                 PERIOD / 4)
    assert first == pytest.approx(126 * PERIOD - PERIOD / 4) and last == pytest.approx(378 * PERIOD - PERIOD / 4)
    assert periods == 4


@pytest.mark.parametrize("change, match", [
    (lambda fires: fires[fires < 200 * PERIOD], "3 bursts begin"),
    (lambda fires: numpy.array([]), "0 bursts begin"),
    (lambda fires: numpy.where(fires == fires[4], math.nan, fires), "finite"),
    (lambda fires: fires[::-1], "not in order"),
    (lambda fires: fires.reshape(-1, 1), "finite"),
])
def test_burst_mean_fails_on_too_few_bursts_or_garbled_fires(change, match):
    time, current, fires = burst_train(0, cycles=400)
    with pytest.raises(MeasureError, match=match):
        measure.burst_mean(time, current, change(fires), 0, 400 * PERIOD, 8 * PERIOD, 3, PERIOD / 4)


def test_burst_mean_fails_on_a_garbled_current_or_count():
    time, current, fires = burst_train(0, cycles=400)
    with pytest.raises(MeasureError, match="shape"):
        measure.burst_mean(time, current[:-1], fires, 0, 400 * PERIOD, 8 * PERIOD, 3, PERIOD / 4)
    with pytest.raises(MeasureError, match="not finite"):
        measure.burst_mean(time, numpy.where(time > 200 * PERIOD, math.nan, current), fires, 0, 400 * PERIOD,
                           8 * PERIOD, 3, PERIOD / 4)
    with pytest.raises(MeasureError, match="whole number"):
        measure.burst_mean(time, current, fires, 0, 400 * PERIOD, 8 * PERIOD, 0, PERIOD / 4)
    with pytest.raises(MeasureError, match="not positive"):
        measure.burst_mean(time, current, fires, 0, 400 * PERIOD, 0, 3, PERIOD / 4)
