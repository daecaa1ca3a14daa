import pytest

from jerrail import datasheet
from jerrail.datasheet import DatasheetError

from pathlib import Path

CASES = Path(__file__).parent / "cases/datasheet"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def test_spread_takes_least_typical_and_greatest_in_either_order():
    values = [("tt", 0.79, "schematic"), ("ss_cold", 0.75, "schematic"), ("ff_hot", 0.80, "schematic")]
    assert datasheet.spread(values, CORNERS) == (0.75, (0.79, 0.79), 0.80)
    assert datasheet.spread(values[::-1], CORNERS) == (0.75, (0.79, 0.79), 0.80)
    # samples at tt give a typical range
    samples = [("tt", 3.0, "x"), ("tt", -1.0, "x"), ("ff_hot", 9.0, "x")]
    assert datasheet.spread(samples, CORNERS) == (-1.0, (-1.0, 3.0), 9.0)
    with pytest.raises(DatasheetError):
        datasheet.spread([("nokit_corner", 1.0, "x")], CORNERS)
    with pytest.raises(DatasheetError):
        datasheet.spread([], CORNERS)


def test_table_marks_a_miss_and_a_row_not_measured():
    rows = [{"name": "ripple", "about": "Ripple", "max": 50, "unit": "mV"},
            {"name": "match", "about": "Model match", "max": 10, "unit": "mV"}]
    values = {"ripple": [("tt", 16.3, "schematic"), ("ss_cold", 73.5, "schematic")]}
    text = datasheet.electrical_table(rows, CORNERS, values)
    assert "| Ripple | at most 50 mV | 16.3 | 16.3 | 73.5 (missed) | tt, ss_cold | schematic |" in text
    assert "| Model match | at most 10 mV | | not measured |" in text


def test_swept_reads_each_point_of_a_log_in_any_order():
    names = datasheet.TRIPS
    found = datasheet.swept(CASES / "bank_trip_temp.log", "bank_trip", "temp", names)
    assert sorted(found) == [0.0, 27.0, 85.0]
    assert found[85.0]["trip_half_low_v"] == pytest.approx(0.7685)
    assert found[0.0]["trip_third_low_v"] == pytest.approx(0.5065)


def test_swept_refuses_a_missing_figure_a_garbled_value_and_an_empty_log(tmp_path):
    text = (CASES / "bank_trip_temp.log").read_text()
    log = tmp_path / "trip.log"
    log.write_text(text.replace("trip_third_high_v=0.5365", ""))
    with pytest.raises(DatasheetError, match="prints no trip_third_high_v"):
        datasheet.swept(log, "bank_trip", "temp", datasheet.TRIPS)
    log.write_text(text.replace("trip_half_low_v=0.7665", "trip_half_low_v=nan mV", 1))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.swept(log, "bank_trip", "temp", datasheet.TRIPS)
    log.write_text("Not a sign-off.\n")
    with pytest.raises(DatasheetError, match="holds no line"):
        datasheet.swept(log, "bank_trip", "temp", datasheet.TRIPS)


def test_table_needs_its_markers(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text("no markers\n")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nvout_half_typ,tt,0.79,V,schematic\n")
    with pytest.raises(DatasheetError, match="markers"):
        datasheet.write_table("a run", values, datasheet.ROOT / "signoff/jerrail.toml", sheet)
    sheet.write_text(f"head\n{datasheet.BEGIN}\nstale table line\n{datasheet.END}\ntail\n")
    datasheet.write_table("the run of a test", values, datasheet.ROOT / "signoff/jerrail.toml", sheet)
    text = sheet.read_text()
    assert "Figures of the run of a test." in text and "stale table line" not in text and text.endswith("tail\n")
    assert "| 0.79 | 0.79 | 0.79 | tt |" in text


def test_efficiency_points_and_the_transistor_point(tmp_path):
    rows = [{"record": "load", "ratio": "half", "load uA": "300", "efficiency_pct": "66.5", "ripple_mv": "14"},
            {"record": "load", "ratio": "half", "load uA": "10", "efficiency_pct": "20.5", "ripple_mv": "40"},
            {"record": "load", "ratio": "third", "load uA": "10", "efficiency_pct": "15.4", "ripple_mv": "24"},
            {"record": "load step", "ratio": "half", "load uA": "0 -> 300", "efficiency_pct": "60", "ripple_mv": "96"}]
    assert datasheet.efficiency_points(rows, "half") == [(10.0, 20.5), (300.0, 66.5)]
    with pytest.raises(DatasheetError, match="fewer than two"):
        datasheet.efficiency_points(rows, "third")
    rows[0]["efficiency_pct"] = "n/a"
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.efficiency_points(rows, "half")
    log = tmp_path / "half.log"
    log.write_text("half tt: vout_mean_v=0.79081, ripple_mv=16.517, efficiency_pct=66.372\nrow efficiency_half, met\n")
    assert datasheet.transistor_efficiency(log) == pytest.approx(66.372)
    log.write_text("half ss_cold: efficiency_pct=60\n")
    with pytest.raises(DatasheetError, match="0 efficiency figures"):
        datasheet.transistor_efficiency(log)


def test_records_need_their_file_and_columns(tmp_path):
    with pytest.raises(DatasheetError, match="run make model"):
        datasheet.read_records(tmp_path / "records.csv")
    (tmp_path / "records.csv").write_text("record,ratio\nload,half\n")
    with pytest.raises(DatasheetError, match="columns"):
        datasheet.read_records(tmp_path / "records.csv")


def test_commit_label_ignores_the_generators_own_outputs(tmp_path):
    import subprocess
    def git(*words):
        subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@invalid", *words], cwd=tmp_path,
                       check=True, capture_output=True)
    (tmp_path / "doc").mkdir()
    for name in ("doc/datasheet.md", "doc/datasheet_trips.png", "Makefile"):
        (tmp_path / name).write_text("one\n")
    git("init", "-q")
    git("add", ".")
    git("commit", "-qm", "first")
    assert not datasheet.commit(tmp_path).endswith("with changes")
    (tmp_path / "doc/datasheet.md").write_text("two\n")
    (tmp_path / "doc/datasheet_trips.png").write_text("two\n")
    assert not datasheet.commit(tmp_path).endswith("with changes")
    (tmp_path / "Makefile").write_text("two\n")
    assert datasheet.commit(tmp_path).endswith(" with changes")
