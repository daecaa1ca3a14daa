import pytest

from jerrail import results
from jerrail.results import ResultsError

CASES = results.ROOT / "tests/cases/results"


def lines():
    rows, corners = results.rows_of(CASES / "config.toml")
    return results.table(rows, corners, results.read_values(CASES / "values.csv")).splitlines()


def test_each_corner_gets_its_value_or_its_range():
    table = lines()
    assert table[0] == "| Row | Limit | tt | ss_cold | Netlist |"
    # one value a corner, the ss_cold one over its limit
    assert table[2] == "| Ripple | at most 50 mV | 16.5 | 61.2 (missed) | schematic |"
    # samples in both orders give the least and the greatest
    assert table[3] == "| Trip error | at most 10 mV | 0.5 to 3 | 0.25 to 2.75 | layout |"
    # a row the run did not measure says so at its own corners only
    assert table[4] == "| Mean output | 0.7 to 0.86 V | not measured |  | |"
    # a stretch row is printed, not marked
    assert table[5] == "| Efficiency | at least 68 % (stretch) | 67.7 |  | schematic |"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_bad_runs_fail(tmp_path):
    with pytest.raises(ResultsError, match="missing"):
        results.read_values(tmp_path / "none.csv")
    with pytest.raises(ResultsError, match="not a number"):
        results.read_values(write(tmp_path, "row,where,value,unit,netlist\nripple,tt,fast,mV,schematic\n"))
    with pytest.raises(ResultsError, match="not finite"):
        results.read_values(write(tmp_path, "row,where,value,unit,netlist\nripple,tt,nan,mV,schematic\n"))
    with pytest.raises(ResultsError, match="columns"):
        results.read_values(write(tmp_path, "row,value\nripple,1\n"))
    rows, corners = results.rows_of(CASES / "config.toml")
    stray = results.read_values(write(tmp_path, "row,where,value,unit,netlist\nripple,ff_hot,1,mV,schematic\n"))
    with pytest.raises(ResultsError, match="no corner"):
        results.table(rows, corners, stray)


def test_readme_part_between_the_markers():
    text = f"head\n{results.BEGIN}\nold\n{results.END}\ntail\n"
    assert results.replace_between_markers(text, "new") == f"head\n{results.BEGIN}\nnew\n{results.END}\ntail\n"
    with pytest.raises(ResultsError):
        results.replace_between_markers("no markers", "new")
