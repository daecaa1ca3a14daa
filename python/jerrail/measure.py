"""Converter figures from transient waveforms: mean, ripple, efficiency, cycle counts."""

import numpy


class MeasureError(ValueError):
    pass


def _check(time, values, name):
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"{name}: time and values differ in shape ({time.shape} and {values.shape})")
    if len(time) < 2:
        raise MeasureError(f"{name}: fewer than two points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise MeasureError(f"{name}: holds a value that is not finite")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError(f"{name}: time runs backwards")
    return time, values


def _window(time, values, start, stop, name="signal"):
    time, values = _check(time, values, name)
    if not start < stop:
        raise MeasureError(f"{name}: window {start} to {stop} is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"{name}: window {start} to {stop} lies outside the run ({time[0]} to {time[-1]})")
    return time, values


def _clip(time, values, start, stop):
    """The waveform inside the window, with points interpolated at both ends."""
    inside = (time > start) & (time < stop)
    ends = numpy.interp([start, stop], time, values)
    return (numpy.concatenate(([start], time[inside], [stop])),
            numpy.concatenate(([ends[0]], values[inside], [ends[1]])))


def integral(time, values, start, stop, name="signal"):
    time, values = _window(time, values, start, stop, name)
    time, values = _clip(time, values, start, stop)
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(time)) / 2)


def mean(time, values, start, stop, name="signal"):
    """Time-weighted mean, so that fine time steps around edges carry no extra weight."""
    return integral(time, values, start, stop, name) / (stop - start)


def ripple(time, values, start, stop, name="signal"):
    time, values = _window(time, values, start, stop, name)
    time, values = _clip(time, values, start, stop)
    return float(values.max() - values.min())


def peak(time, values, start, stop, name="signal"):
    """Highest value inside the window, its ends interpolated."""
    time, values = _window(time, values, start, stop, name)
    time, values = _clip(time, values, start, stop)
    return float(values.max())


def value_at(time, values, when, name="signal"):
    time, values = _check(time, values, name)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{name}: {when} lies outside the run")
    return float(numpy.interp(when, time, values))


def efficiency(time, vin, iin, vout, iload, start, stop, stored=()):
    """Output energy plus the rise of stored energy, over input energy, in percent.

    iin is the current drawn from the input source (positive into the converter) and iload the current
    taken by the load. stored is a list of (capacitance, volts) pairs whose energy change over the window
    counts as delivered, so that a run that ends higher than it started is not credited to the converter.
    """
    energy_in = integral(time, numpy.asarray(vin) * numpy.asarray(iin), start, stop, "input power")
    energy_out = integral(time, numpy.asarray(vout) * numpy.asarray(iload), start, stop, "output power")
    for capacitance, volts in stored:
        if capacitance <= 0:
            raise MeasureError(f"stored energy needs a positive capacitance, not {capacitance}")
        first, last = value_at(time, volts, start, "stored"), value_at(time, volts, stop, "stored")
        energy_out += capacitance * (last ** 2 - first ** 2) / 2
    if energy_in <= 0:
        raise MeasureError(f"input energy is {energy_in:.3g} J, so no efficiency can be given")
    return 100 * energy_out / energy_in


def rising_edges(time, clock, threshold, start, stop, name="clock"):
    """Times at which the clock rises through the threshold inside the window."""
    time, clock = _window(time, clock, start, stop, name)
    high = clock > threshold
    index = numpy.nonzero(~high[:-1] & high[1:])[0]
    crossings = time[index] + (threshold - clock[index]) * (time[index + 1] - time[index]) / (clock[index + 1] - clock[index])
    return crossings[(crossings >= start) & (crossings < stop)]


def falling_edges(time, signal, threshold, start, stop, name="signal"):
    """Times at which a signal falls through the threshold inside the window."""
    time, signal = _window(time, signal, start, stop, name)
    return rising_edges(time, -signal, -threshold, start, stop, name)


def sample(time, signal, moments, threshold, name="signal"):
    """Logic levels of a signal at the given moments."""
    time, signal = _check(time, signal, name)
    if len(moments) and not time[0] <= min(moments) <= max(moments) <= time[-1]:
        raise MeasureError(f"{name}: a sampling moment lies outside the run")
    levels = numpy.interp(moments, time, signal)
    return levels > threshold


def count_pulses(time, signal, threshold, start, stop, name="signal"):
    return len(rising_edges(time, signal, threshold, start, stop, name))


def word(bits):
    """An unsigned integer from logic levels, bit 0 first."""
    return sum(int(bool(bit)) << index for index, bit in enumerate(bits))


def changes(time, signal, threshold, start, stop, name="signal"):
    """Times at which a signal crosses the threshold either way inside the window, in order."""
    return numpy.sort(numpy.concatenate([rising_edges(time, signal, threshold, start, stop, name),
                                         falling_edges(time, signal, threshold, start, stop, name)]))


def burst_starts(fires, gap, name="fires"):
    """Start times of the bursts of a train of fire times: a fire more than `gap` after the one
    before it starts a burst."""
    fires = numpy.asarray(fires, dtype=float)
    if fires.ndim != 1 or not numpy.all(numpy.isfinite(fires)):
        raise MeasureError(f"{name}: the fire times are not a list of finite numbers")
    if numpy.any(numpy.diff(fires) <= 0):
        raise MeasureError(f"{name}: the fire times are not in order")
    if not gap > 0:
        raise MeasureError(f"{name}: a burst gap of {gap} is not positive")
    return fires[numpy.concatenate(([True], numpy.diff(fires) > gap))] if len(fires) else fires


def burst_mean(time, values, fires, start, stop, gap, periods, lead=0.0, name="signal"):
    """Mean of a signal over whole periods of a burst train, so that where a run ends inside the
    train does not move it: from the start of the first burst that begins inside the window to the
    start of the last one, both ends `lead` before the fire that starts the burst. A burst already
    running at `start` begins before it and does not count. Fails with fewer than `periods` whole
    periods. Returns the mean, the ends of the span averaged and its count of periods."""
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"{name}: {periods} is not a whole number of periods of at least one")
    starts = burst_starts(fires, gap, name) - lead
    inside = starts[(starts >= start) & (starts <= stop)]
    if len(inside) < periods + 1:
        raise MeasureError(f"{name}: {len(inside)} bursts begin from {start:.4g} to {stop:.4g} s, and "
                           f"{periods} whole periods need {periods + 1}")
    first, last = float(inside[0]), float(inside[-1])
    return mean(time, values, first, last, name), first, last, len(inside) - 1
