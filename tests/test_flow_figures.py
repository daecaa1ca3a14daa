import shutil

import pytest

from jerrail import flow_figures
from jerrail.flow_figures import FlowError
from jerrail.results import ROOT

CASES = ROOT / "tests/cases/flow"


def copy_cases(tmp_path):
    folder = tmp_path / "figures"
    shutil.copytree(CASES, folder)
    return folder


def figures_of(lines):
    return {name: value for name, _, value in (line.partition(" = ") for line in lines) if value}


def test_worst_of_the_two_corners_and_of_both_routing_reports():
    lines = flow_figures.collect(CASES, CASES / "router_drc.rpt")
    assert figures_of(lines) == {
        "setup_slack_ns": "0.9606",              # slow's, the lesser
        "hold_slack_ns": "-0.1122",              # fast's, negative kept negative
        "clock_gate_setup_slack_ns": "37.38",    # slow's
        "clock_gate_hold_slack_ns": "0.3687",    # fast's
        "electrical_violations": "2",            # fast's, the greater count
        "route_violations": "3",                 # the router's three, over the final check's one
        "core_area_um2": "3661",
        "cell_count": "206",
    }
    assert lines[0].startswith("slow: setup slack 0.961 ns, hold slack 0.408 ns")
    assert lines[2] == ("routing: 3 violations in the detailed router's report, 1 in the final layout's check, "
                        "which found 4 of 4 planted shorts")


def test_worst_does_not_depend_on_which_corner_holds_it(tmp_path):
    folder = copy_cases(tmp_path)
    # the two corners' values swapped: the worst of each figure is the same
    slow = (CASES / "slow.txt").read_text().replace("corner slow", "corner fast")
    fast = (CASES / "fast.txt").read_text().replace("corner fast", "corner slow")
    (folder / "fast.txt").write_text(slow)
    (folder / "slow.txt").write_text(fast)
    # and a clean router report under a final check that found one
    (folder / "router_drc.rpt").write_text("")
    swapped = figures_of(flow_figures.collect(folder, folder / "router_drc.rpt"))
    assert swapped["setup_slack_ns"] == "0.9606"
    assert swapped["hold_slack_ns"] == "-0.1122"
    assert swapped["clock_gate_setup_slack_ns"] == "37.38"
    assert swapped["clock_gate_hold_slack_ns"] == "0.3687"
    assert swapped["electrical_violations"] == "2"
    assert swapped["route_violations"] == "1"


def test_router_report_counts(tmp_path):
    assert flow_figures.count_violations(CASES / "router_drc.rpt") == 3
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    assert flow_figures.count_violations(empty) == 0
    with pytest.raises(FlowError, match="missing"):
        flow_figures.count_violations(tmp_path / "none.rpt")
    garbled = tmp_path / "garbled.rpt"
    garbled.write_text((CASES / "router_drc.rpt").read_text().replace("violation type: Cut", "violat"))
    with pytest.raises(FlowError, match="line 4"):
        flow_figures.count_violations(garbled)
    orphan = tmp_path / "orphan.rpt"
    orphan.write_text("\tsrcs: net:_101_ net:_102_\n")
    with pytest.raises(FlowError, match="line 1"):
        flow_figures.count_violations(orphan)


@pytest.mark.parametrize("old, new, message", [
    ("hold_slack_ns 0.4079\n", "", "lacks hold_slack_ns"),
    ("hold_slack_ns 0.4079", "hold_slack_ns 0.4079\nhold_slack_ns 0.5", "twice"),
    ("0.4079", "nan", "not finite"),
    ("0.4079", "INF", "not finite"),
    ("0.4079", "0.40.79", "not a number"),
    ("electrical_violations 0", "electrical_violations 0.5", "not a count"),
    ("hold_slack_ns 0.4079", "hold_slack_ns 0.4079 ns", "cannot read"),
    ("hold_slack_ns", "hold_slack_ps", "cannot read"),
    ("corner slow", "corner fast", "does not start"),
    ("corner slow\n", "", "does not start"),
])
def test_garbled_corner_fails(tmp_path, old, new, message):
    folder = copy_cases(tmp_path)
    text = (folder / "slow.txt").read_text()
    assert old in text
    (folder / "slow.txt").write_text(text.replace(old, new, 1))
    with pytest.raises(FlowError, match=message):
        flow_figures.collect(folder, folder / "router_drc.rpt")


@pytest.mark.parametrize("name", ["slow.txt", "fast.txt", "design.txt", "final_drc.rpt", "router_drc.rpt",
                                  "canary_drc.rpt"])
def test_missing_file_fails(tmp_path, name):
    folder = copy_cases(tmp_path)
    (folder / name).unlink()
    with pytest.raises(FlowError, match="missing"):
        flow_figures.collect(folder, folder / "router_drc.rpt")


@pytest.mark.parametrize("old, new, message", [
    ("canary_markers 5", "canary_markers 4", "reports 5 violations and holds 4 markers"),
    ("canary_expected 4", "canary_expected 5", "found 4 of the 5 shorts"),
    ("canary_expected 4", "canary_expected 0", "of the 0 shorts"),
    ("final_drc_markers 1", "final_drc_markers 0", "reports 1 violations and holds 0 markers"),
    ("cell_count 206", "cell_count 0", "no logic cell"),
])
def test_inconsistent_layout_check_fails(tmp_path, old, new, message):
    folder = copy_cases(tmp_path)
    text = (folder / "design.txt").read_text()
    assert old in text
    (folder / "design.txt").write_text(text.replace(old, new))
    with pytest.raises(FlowError, match=message):
        flow_figures.collect(folder, folder / "router_drc.rpt")


# The planted bar's shorts in the check's report (tests/cases/flow/canary_drc.rpt): four with the grid's
# VDD and VSS stripes and one with a clock net routed on met4, which does not count
@pytest.mark.parametrize("old, new, message", [
    ("net:VDD net:drc_canary\n\tbbox = (28.64", "net:clknet_1 net:drc_canary\n\tbbox = (28.64", "found 3 of the 4 shorts"),
    ("violation type: Short\n\tsrcs: net:VSS net:drc_canary\n\tbbox = (15.07",
     "violation type: Spacing\n\tsrcs: net:VSS net:drc_canary\n\tbbox = (15.07", "found 3 of the 4 shorts"),
    ("net:VDD net:drc_canary\n\tbbox = (28.64", "net:VDD net:other\n\tbbox = (28.64", "found 3 of the 4 shorts"),
    ("violation type: Short\n\tsrcs: net:clknet_0", "Short\n\tsrcs: net:clknet_0", "not a violation"),
])
def test_planted_bar_counts_grid_shorts_only(tmp_path, old, new, message):
    folder = copy_cases(tmp_path)
    text = (folder / "canary_drc.rpt").read_text()
    assert old in text
    (folder / "canary_drc.rpt").write_text(text.replace(old, new, 1))
    with pytest.raises(FlowError, match=message):
        flow_figures.collect(folder, folder / "router_drc.rpt")


def test_grid_shorts_of_the_case_report():
    assert flow_figures.grid_shorts(CASES / "canary_drc.rpt") == 4


def test_main_prints_figures_or_exits_with_the_reason(tmp_path, capsys):
    flow_figures.main([str(CASES), str(CASES / "router_drc.rpt")])
    assert "route_violations = 3" in capsys.readouterr().out.splitlines()
    with pytest.raises(SystemExit, match="flow: .*missing"):
        flow_figures.main([str(tmp_path), str(CASES / "router_drc.rpt")])
