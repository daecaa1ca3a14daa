import numpy
import pytest

from jerrail import model_sweep as sweep
from jerrail.converter import FIRST_EDGE, PERIOD
from jerrail.model import ModelError


def trace(density):
    """Trace rows, one a clock edge from edge 0: time (s), vout, N, fired, below, above."""
    count = len(density)
    return numpy.column_stack([FIRST_EDGE + PERIOD * numpy.arange(count), numpy.full(count, 0.78),
                               numpy.asarray(density, dtype=float), numpy.ones(count), numpy.zeros(count),
                               numpy.zeros(count)])


def test_density_settle_of_a_walk():
    # N walks up one step a frame from 0 to 40 (320 edges), then holds 40 and wobbles to 41
    walk = numpy.concatenate([numpy.repeat(numpy.arange(40), 8), 40 + numpy.arange(680) % 2])
    found, settled = sweep.density_settle(trace(walk), 0, 1000)
    # the first edge from which N stays within one step of its last value (40 or 41 against 41): edge 320
    assert found == pytest.approx(40 * 8 * PERIOD)
    assert settled
    # counted from a later edge
    later, _ = sweep.density_settle(trace(walk), 100, 1000)
    assert later == pytest.approx((40 * 8 - 100) * PERIOD)


def test_density_settle_flags_a_walk_into_the_measured_cycles():
    # still walking down over the last 200 edges: from 63 by one every 8 edges for all 1000
    walk = 63 - numpy.arange(1000) // 16
    found, settled = sweep.density_settle(trace(walk), 0, 1000)
    assert not settled
    assert found > (1000 - sweep.MEASURED_CYCLES) * PERIOD
    # a still N settles at the first edge
    assert sweep.density_settle(trace(numpy.full(1000, 30)), 0, 1000) == (0.0, True)


def test_density_settle_refuses_bad_traces():
    with pytest.raises(ModelError, match="too few"):
        sweep.density_settle(trace(numpy.full(150, 30)), 0, 150)
    bad = numpy.full(1000, 30.0)
    bad[500] = 64
    with pytest.raises(ModelError, match="outside 0 to 63"):
        sweep.density_settle(trace(bad), 0, 1000)
    bad[500] = numpy.nan
    with pytest.raises(ModelError, match="outside 0 to 63"):
        sweep.density_settle(trace(bad), 0, 1000)


def point(ripple, case="x"):
    return sweep.Point("half", case, "N = 0", ripple, 0.78, 0.0, 40, 1.0, True)


def test_worst_in_both_orders():
    small, large = point(12.5, "small"), point(61.0, "large")
    assert sweep.worst([small, large]) is large
    assert sweep.worst([large, small]) is large
    with pytest.raises(ModelError):
        sweep.worst([])
    with pytest.raises(ModelError, match="not a number"):
        sweep.worst([small, point(float("nan"))])
    with pytest.raises(ModelError, match="not a number"):
        sweep.worst([point(float("nan")), large])


def test_failures_of_a_point():
    assert point(49.9).failures == []
    assert point(50.1).failures == ["ripple 50.1 mV"]
    low = sweep.Point("third", "x", "reset", 10.0, 0.44, 0.0, 40, 1.0, False)
    assert low.failures == ["mean 0.4400 V", "N still moving"]
