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
