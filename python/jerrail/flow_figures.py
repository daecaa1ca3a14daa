"""Figures of the controller's place and route, printed by flow/run.sh.

flow/sta.tcl writes one file a corner (slow.txt, fast.txt) and flow/drc.tcl one for the layout
(design.txt), each a line "name value" a figure. This reads them with the detailed router's own
report of the routed design, takes the worst of the two corners, and prints the figures as the
project's benches do. Anything missing, unreadable or inconsistent stops it with an error.
"""

import argparse
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
# the worst of a slack is the least, and the worst of a count the greatest
CORNER_FIGURES = {
    "setup_slack_ns": min,
    "hold_slack_ns": min,
    "clock_gate_setup_slack_ns": min,
    "clock_gate_hold_slack_ns": min,
    "electrical_violations": max,
}
COUNTS = {"electrical_violations", "final_drc_markers", "canary_expected", "canary_markers", "cell_count"}
DESIGN_FIGURES = ("final_drc_markers", "canary_expected", "canary_markers", "core_area_um2", "cell_count")


class FlowError(Exception):
    pass


def read_pairs(path, names, head=None):
    """The figures of a file of "name value" lines: each of names once, finite, counts whole.
    head, a (name, text) pair, is a first line that must be there as given."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if head is not None:
        if not lines or lines[0] != list(head):
            raise FlowError(f"{path} does not start with '{' '.join(head)}'")
        lines = lines[1:]
    values = {}
    for words in lines:
        if len(words) != 2 or words[0] not in names:
            raise FlowError(f"{path}: cannot read the line '{' '.join(words)}'")
        name, text = words
        if name in values:
            raise FlowError(f"{path}: {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}: {name} is not a number ({text})") from None
        if not math.isfinite(value):
            raise FlowError(f"{path}: {name} is not finite ({text})")
        if name in COUNTS:
            if value < 0 or value != int(value):
                raise FlowError(f"{path}: {name} is not a count ({text})")
            value = int(value)
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    return values


def read_corner(folder, corner):
    return read_pairs(Path(folder) / f"{corner}.txt", CORNER_FIGURES, head=("corner", corner))


def count_violations(path):
    """Violations in a report of the detailed router (detailed_route -output_drc, check_drc):
    a "violation type:" line each, with its indented details under it. An empty report is clean."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and line[0].isspace()):
            raise FlowError(f"{path}, line {number}: not a violation of the router's report: '{line.strip()}'")
    return count


def worst(corners):
    return {name: pick(values[name] for values in corners.values()) for name, pick in CORNER_FIGURES.items()}


# The nets of the kit flow's power grid, which the planted bar crosses on met4
GRID_NETS = ("VDD", "VSS")


def grid_shorts(path):
    """Shorts between the planted bar (net drc_canary) and a net of the power grid, in the check's
    report. The bar can also cross a signal routed on met4 (a clock net, in the run of 2026-12-23
    after the controller change for review cases M1 and M2); those shorts are found too, but do
    not count against the stripes that the bar crosses."""
    path = Path(path)
    count_violations(path)
    found = 0
    kind = None
    for line in path.read_text().splitlines():
        if line.startswith("violation type:"):
            kind = line.split(":", 1)[1].strip()
        elif line.strip().startswith("srcs:") and kind == "Short":
            nets = {word[4:] for word in line.split() if word.startswith("net:")}
            if "drc_canary" in nets and nets & set(GRID_NETS):
                found += 1
    return found


def collect(figures, router_report):
    """The printed lines: one a corner, the routing, then the figures."""
    corners = {corner: read_corner(figures, corner) for corner in CORNERS}
    design = read_pairs(Path(figures) / "design.txt", DESIGN_FIGURES)
    routed = count_violations(router_report)
    final = count_violations(Path(figures) / "final_drc.rpt")
    if final != design["final_drc_markers"]:
        raise FlowError(f"the final layout's check reports {final} violations and holds "
                        f"{design['final_drc_markers']} markers")
    canary_report = Path(figures) / "canary_drc.rpt"
    if count_violations(canary_report) != design["canary_markers"]:
        raise FlowError(f"the planted bar's check reports {count_violations(canary_report)} violations and "
                        f"holds {design['canary_markers']} markers")
    on_grid = grid_shorts(canary_report)
    if design["canary_expected"] < 1 or on_grid != design["canary_expected"]:
        raise FlowError(f"the final layout's check found {on_grid} of the "
                        f"{design['canary_expected']} shorts of a bar planted across the power grid")
    if design["cell_count"] < 1:
        raise FlowError("the final layout holds no logic cell")

    lines = []
    for corner, values in corners.items():
        lines.append(f"{corner}: setup slack {values['setup_slack_ns']:.3f} ns, hold slack "
                     f"{values['hold_slack_ns']:.3f} ns, clock gate setup {values['clock_gate_setup_slack_ns']:.3f} ns "
                     f"and hold {values['clock_gate_hold_slack_ns']:.3f} ns, "
                     f"{values['electrical_violations']} slew or load violations")
    lines.append(f"routing: {routed} violations in the detailed router's report, {final} in the final layout's "
                 f"check, which found {on_grid} of {design['canary_expected']} planted shorts")
    figures_out = worst(corners)
    figures_out["route_violations"] = max(routed, final)
    figures_out["core_area_um2"] = design["core_area_um2"]
    figures_out["cell_count"] = design["cell_count"]
    for name, value in figures_out.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("figures", help="folder of slow.txt, fast.txt, design.txt and final_drc.rpt")
    parser.add_argument("router_report", help="the detailed router's report of the routed design")
    args = parser.parse_args(argv)
    try:
        lines = collect(args.figures, args.router_report)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
