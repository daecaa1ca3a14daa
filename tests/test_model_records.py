import math

import numpy
import pytest

from jerrail import model_records as records
from jerrail.converter import FIRST_EDGE, PERIOD
from jerrail.model import ModelError


def trace(vout):
    """Trace rows, one a clock edge from edge 0: time (s), vout, N, fired, below, above."""
    count = len(vout)
    return numpy.column_stack([FIRST_EDGE + PERIOD * numpy.arange(count), vout, numpy.full(count, 48),
                               numpy.ones(count), numpy.zeros(count), numpy.zeros(count)])


def test_settle_time_of_a_step():
    # edges 100 to 599 after a step at edge 100: 30 edges away, then a 10 mV limit cycle
    levels = numpy.full(600, 0.78)
    levels[100:130] = 0.74
    levels[130:] = 0.78 + 0.005 * (-1) ** numpy.arange(470)
    found = records.settle_time(trace(levels), 100, 600)
    assert found == pytest.approx(30 * PERIOD)
    # already inside
    assert records.settle_time(trace(numpy.full(600, 0.78)), 100, 600) == 0.0
    with pytest.raises(ModelError, match="shorter"):
        records.settle_time(trace(levels), 500, 600)


def test_window_time_from_either_side():
    levels = numpy.concatenate([numpy.full(100, 0.78), numpy.linspace(0.78, 0.50, 50), numpy.full(50, 0.50)])
    found = records.window_time(trace(levels), 100, "third")
    inside = numpy.nonzero((levels[100:] <= 0.535) & (levels[100:] >= 0.505))[0][0]
    assert found == pytest.approx(inside * PERIOD)
    rising = numpy.concatenate([numpy.full(100, 0.52), numpy.linspace(0.52, 0.80, 50)])
    assert records.window_time(trace(rising), 100, "half") > 0
    assert math.isnan(records.window_time(trace(numpy.full(200, 0.70)), 100, "half"))


def test_judge_names_each_failure():
    good = records.judge(records.Record("load", "half", "300", {"vout_mean_v": 0.79, "ripple_mv": 16.0}))
    assert good.failures == []
    bad = records.judge(records.Record("load", "third", "300", {"vout_mean_v": 0.44, "ripple_mv": 51.0}))
    assert len(bad.failures) == 2
    assert "ripple 51.0 mV" in bad.failures[0] and "mean 0.4400 V" in bad.failures[1]
    # the other ratio's limits
    assert records.judge(records.Record("load", "half", "300", {"vout_mean_v": 0.52})).failures


def test_a_garbled_or_missing_trace_is_refused(tmp_path):
    with pytest.raises(ModelError, match="no trace"):
        records.read_trace(tmp_path / "absent.trace")
    path = tmp_path / "garbled.trace"
    path.write_text("# header\n75.000 0.780000 48 1 0 x\n")
    with pytest.raises(ModelError, match="not numbers"):
        records.read_trace(path)
    path.write_text("75.000 0.780000 48 1 0\n")
    with pytest.raises(ModelError, match="six columns"):
        records.read_trace(path)
    path.write_text("# header\n75.000 0.780000 48 1 0 0\n125.000 0.790000 48 0 0 1\n")
    assert records.read_trace(path)[1, 0] == pytest.approx(125e-9)
