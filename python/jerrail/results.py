"""The README's results table, written from a sign-off run's figures.

    python3 -m jerrail.results RUN_LABEL [--values build/signoff/jerrail/spec/values.csv]

reads every row of signoff/jerrail.toml (and the limits it includes), takes the figures that the
run judged from its values.csv, and replaces the part of README.md between the results markers
with one line a row: its limit, and at each corner the value, or the least and greatest of several
(samples, cases), with the netlist that the figure came from. A row that the run did not measure
says so; a missed value is marked. Nothing is taken from anywhere but the run's own file.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BEGIN = "<!-- results table: written by python -m jerrail.results; do not edit by hand -->"
END = "<!-- end of results table -->"


class ResultsError(RuntimeError):
    pass


def rows_of(config_path):
    """Rows of the configuration and of the files it includes, in their order, and the corner names."""
    config_path = Path(config_path)
    data = tomllib.loads(config_path.read_text())
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    rows, corners = [], []
    for name in included:
        more_rows, more_corners = rows_of(ROOT / name)
        rows += more_rows
        corners += more_corners
    rows += data.get("spec", [])
    corners += [corner["name"] for corner in data.get("corner", [])]
    return rows, corners


def read_values(path):
    """{row: [(corner, value, netlist)]} from a values.csv; a malformed line is an error."""
    path = Path(path)
    if not path.exists():
        raise ResultsError(f"{path} is missing; run signoff first")
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ResultsError(f"{path} has the columns {reader.fieldnames}, not row, where, value, unit, netlist")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}:{number}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value) or not line["row"] or not line["where"]:
                raise ResultsError(f"{path}:{number}: an empty row or place, or a value that is not finite")
            corner = line["where"].split()[0]
            found.setdefault(line["row"], []).append((corner, value, line["netlist"]))
    return found


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        return "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def missed(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def cell(row, values):
    """The text of one corner: the value, or the least and greatest, with a missed one marked."""
    if not values:
        return ""
    low, high = min(values), max(values)
    text = f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
    if any(missed(row, value) for value in values) and not row.get("stretch"):
        text += " (missed)"
    return text


def table(rows, corners, values):
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Netlist |",
             "|---" * (len(corners) + 3) + "|"]
    for row in rows:
        found = values.get(row["name"], [])
        about = row.get("about", row["name"])
        if not found:
            lines.append(f"| {about} | {limit_text(row)} | " + " | ".join("not measured" if corner in
                         row.get("corners", corners) else "" for corner in corners) + " | |")
            continue
        by_corner = {corner: [value for where, value, _ in found if where == corner] for corner in corners}
        unknown = {where for where, _, _ in found} - set(corners)
        if unknown:
            raise ResultsError(f"row {row['name']} has figures at {sorted(unknown)}, which are no corner")
        netlists = sorted({netlist for _, _, netlist in found})
        lines.append(f"| {about} | {limit_text(row)} | " + " | ".join(cell(row, by_corner[corner])
                     for corner in corners) + f" | {', '.join(netlists)} |")
    return "\n".join(lines)


def replace_between_markers(text, body):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ResultsError("README.md must hold the results markers once each, in order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + body + "\n" + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", help="the run the figures come from, as the README names it")
    parser.add_argument("--values", default=str(ROOT / "build/signoff/jerrail/spec/values.csv"))
    parser.add_argument("--config", default=str(ROOT / "signoff/jerrail.toml"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    args = parser.parse_args(argv)
    try:
        rows, corners = rows_of(args.config)
        body = f"Figures of {args.run}.\n\n" + table(rows, corners, read_values(args.values))
        readme = Path(args.readme)
        readme.write_text(replace_between_markers(readme.read_text(), body))
    except ResultsError as error:
        sys.exit(f"results: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
