"""The datasheet's electrical table and main curves, from runs.

    python -m jerrail.datasheet table RUN_LABEL [--values build/signoff/jerrail/spec/values.csv]
    python -m jerrail.datasheet vout            one converter run of `half` at tt (signoff sim, about 10 minutes)
    python -m jerrail.datasheet trips           the bank's trips at 0, 27 and 85 C and at 1.75, 1.8 and 1.85 V (tt)
    python -m jerrail.datasheet model           efficiency against load and load steps, from make model's
                                                records, with the transistor point of the vout run

`table` replaces the part of doc/datasheet.md between its table markers with the electrical table:
for each row of signoff/jerrail.toml and its limits, the least, typical (tt) and greatest figure
over the corners of a sign-off run's values.csv, with the netlist each came from. The curves are
small PNGs under doc/, each written from the run that this module starts or reads, and each names
its run in its title. Nothing is taken from anywhere but those runs.
"""

import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

from jerrail import measure, rawfile, results
from jerrail.converter import CASES, WINDOWS

ROOT = Path(__file__).resolve().parents[2]
DOC = ROOT / "doc"
WORK = ROOT / "build/datasheet"
BEGIN = "<!-- electrical table: written by python -m jerrail.datasheet table; do not edit by hand -->"
END = "<!-- end of electrical table -->"


class DatasheetError(RuntimeError):
    pass


# What the generator itself writes; a change there is its own output, not a change of the tree that
# made it. Without this, every curve after the first of one make datasheet named its commit "with
# changes".
OUTPUTS = ("doc/datasheet.md", "doc/datasheet_*.png")


def commit(root=ROOT):
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "."]
                           + [f":(exclude,glob){path}" for path in OUTPUTS], cwd=root,
                           capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError("git cannot name the commit that this run is made from")
    return done.stdout.strip() + (" with changes" if dirty.stdout.strip() else "")


# Electrical table

def spread(values, corners):
    """(least, typical at tt, greatest) of [(corner, value, netlist)]; typical is empty without tt."""
    numbers = [value for _, value, _ in values]
    typical = [value for corner, value, _ in values if corner == "tt"]
    if not numbers:
        raise DatasheetError("a row with no figure has no spread")
    unknown = {corner for corner, _, _ in values} - set(corners)
    if unknown:
        raise DatasheetError(f"figures at {sorted(unknown)}, which are no corner")
    return min(numbers), (min(typical), max(typical)) if typical else None, max(numbers)


def number(value):
    return f"{value:.4g}"


def electrical_table(rows, corners, values):
    lines = ["| Parameter | Limit | Min | Typ (tt) | Max | Corners | Source |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        found = values.get(row["name"], [])
        about = row.get("about", row["name"])
        if not found:
            lines.append(f"| {about} | {results.limit_text(row)} | | not measured | | | |")
            continue
        low, typical, high = spread(found, corners)
        if typical is None:
            typ = ""
        else:
            typ = number(typical[0]) if typical[0] == typical[1] else f"{number(typical[0])} to {number(typical[1])}"
        where = ", ".join(corner for corner in corners if any(place == corner for place, _, _ in found))
        sources = ", ".join(sorted({netlist for _, _, netlist in found}))
        mark = " (missed)" if any(results.missed(row, value) for _, value, _ in found) and not row.get("stretch") else ""
        lines.append(f"| {about} | {results.limit_text(row)} | {number(low)} | {typ} | {number(high)}{mark} | "
                     f"{where} | {sources} |")
    return "\n".join(lines)


def write_table(label, values_path, config, sheet):
    rows, corners = results.rows_of(config)
    body = f"Figures of {label}.\n\n" + electrical_table(rows, corners, results.read_values(values_path))
    replace_between(sheet, BEGIN, END, body)


# Runs

def signoff_sim(config, bench, out, *extra):
    """One signoff sim; its log goes beside its folder, and a failed run is an error."""
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["signoff", "sim", config, bench, "--out", str(out), *extra], cwd=ROOT,
                              stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise DatasheetError(f"signoff sim {bench} failed; see {log}")
    return out


def swept(log, bench, sweep, names):
    """{point: {name: value}} from a signoff sim log's lines "BENCH CORNER SWEEP=POINT: name=value, ...";
    a point without one of the names, or a value that is no number, is an error."""
    out = {}
    for line in Path(log).read_text().splitlines():
        head, colon, body = line.partition(": ")
        words = head.split()
        if not colon or len(words) != 3 or words[0] != bench or not words[2].startswith(sweep + "="):
            continue
        point = float(words[2].split("=")[1])
        found = {}
        for part in body.split(", "):
            name, _, value = part.partition("=")
            if name in names:
                try:
                    found[name] = float(value)
                except ValueError:
                    raise DatasheetError(f"{log}: {part} is not a number") from None
        missing = [name for name in names if name not in found]
        if missing:
            raise DatasheetError(f"{log}: {sweep}={point:g} prints no {', '.join(missing)}")
        out[point] = found
    if not out:
        raise DatasheetError(f"{log} holds no line of {bench} swept over {sweep}")
    return out


# Curves

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "figure.dpi": 110})
    return plt


def vout_curve(label):
    """vout over the 200 measured cycles of half at tt (transistors, extracted bank)."""
    out = signoff_sim("signoff/jerrail.toml", "half", WORK / "half", "--corner", "tt")
    plot_vout(out / "spec/half/tt/half.raw", label)


def plot_vout(raw, label):
    if not raw.exists():
        raise DatasheetError(f"{raw} is missing")
    data = rawfile.read(raw)
    case = CASES["half"][0]
    time, vout = data["time"], data["v(vout)"]
    keep = (time >= case.start) & (time <= case.stop)
    if keep.sum() < 100:
        raise DatasheetError("the half run holds too few points in its measured window")
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 2.6))
    axes.plot(1e6 * (time[keep] - case.start), 1e3 * vout[keep], lw=0.6)
    for bound in WINDOWS[True]:
        axes.axhline(1e3 * bound, color="grey", lw=0.5, ls="--")
    axes.set_xlabel("time in the measured window (us)")
    axes.set_ylabel("vout (mV)")
    axes.set_title(f"vout, 1/2 ratio, 300 uA, tt, 200 cycles\n(transistors, extracted bank; {label})")
    figure.tight_layout()
    figure.savefig(DOC / "datasheet_vout_300ua.png")
    mean = measure.mean(time, vout, case.start, case.stop, "vout")
    ripple = measure.ripple(time, vout, case.start, case.stop, "vout")
    print(f"vout: mean {1e3 * mean:.2f} mV, {1e3 * ripple:.2f} mV peak to peak over the window, "
          "doc/datasheet_vout_300ua.png")


TRIPS = ("trip_half_low_v", "trip_half_high_v", "trip_third_low_v", "trip_third_high_v")


def trip_curve(label):
    """The bank's four trips (extracted, code 0, tt) against temperature at 1.8 V and supply at 27 C."""
    sweeps = {"temp": ("temp=0,27,85", "temperature (C)"), "vdd": ("vdd=1.75,1.8,1.85", "supply (V)")}
    plt = pyplot()
    figure, panes = plt.subplots(1, 2, figsize=(6, 2.8), sharey=False)
    for axes, (name, (at, title)) in zip(panes, sweeps.items()):
        out = signoff_sim("signoff/comparator_bank.toml", "bank_trip", WORK / f"trips_{name}", "--corner", "tt", "--at", at)
        found = swept(out.with_suffix(".log"), "bank_trip", name, TRIPS)
        points = [float(value) for value in at.split("=")[1].split(",")]
        if sorted(found) != points:
            raise DatasheetError(f"the {name} sweep gave the points {sorted(found)}, not {points}")
        reference = 27.0 if name == "temp" else 1.8
        for trip in TRIPS:
            values = [found[point][trip] for point in points]
            shift = [1e3 * (value - found[reference][trip]) for value in values]
            axes.plot(points, shift, marker="o", ms=3, label=trip.removeprefix("trip_").removesuffix("_v"))
            print(f"{trip} against {name}: " + ", ".join(f"{point:g}: {value:.4f} V" for point, value in
                                                          zip(points, values)))
        axes.set_xlabel(title)
        axes.set_ylabel("trip shift from 27 C, 1.8 V (mV)")
        axes.grid(lw=0.3)
    panes[0].legend(fontsize=6)
    figure.suptitle(f"comparator trips, extracted bank, code 0, tt ({label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "datasheet_trips.png")
    print("doc/datasheet_trips.png")


MODEL = ROOT / "build/model"


def read_records(path):
    """make model's records.csv as a list of dicts; a missing file or column is an error."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing; run make model first")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    needed = {"record", "ratio", "load uA", "efficiency_pct", "ripple_mv"}
    if not rows or not needed <= set(rows[0]):
        raise DatasheetError(f"{path} holds no records with the columns {sorted(needed)}")
    return rows


def efficiency_points(rows, ratio):
    """(load uA, efficiency %) of the steady-load records of one ratio, by load."""
    points = []
    for row in rows:
        if row["record"] == "load" and row["ratio"] == ratio:
            try:
                points.append((float(row["load uA"]), float(row["efficiency_pct"])))
            except ValueError:
                raise DatasheetError(f"record {row} holds a value that is not a number") from None
    if len(points) < 2:
        raise DatasheetError(f"fewer than two steady-load records in the {ratio} ratio")
    return sorted(points)


def transistor_efficiency(log):
    """efficiency_pct that the half run at tt printed in its signoff sim log."""
    found = []
    for line in Path(log).read_text().splitlines():
        if line.startswith("half tt: "):
            for part in line[len("half tt: "):].split(", "):
                name, _, value = part.partition("=")
                if name == "efficiency_pct":
                    found.append(float(value))
    if len(found) != 1:
        raise DatasheetError(f"{log} holds {len(found)} efficiency figures of half at tt, not one")
    return found[0]


def model_curves(label):
    from jerrail.model_records import read_trace
    rows = read_records(MODEL / "records.csv")
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 3))
    for ratio, name in (("half", "1/2 ratio (model)"), ("third", "1/3 ratio (model)")):
        loads, values = zip(*efficiency_points(rows, ratio))
        axes.plot(loads, values, marker="o", ms=3, label=name)
    point = transistor_efficiency(WORK / "half.log")
    axes.plot([300], [point], "k^", label=f"1/2 ratio, transistors ({point:.1f}%)")
    axes.set_xlabel("load (uA)")
    axes.set_ylabel("efficiency (%)")
    axes.grid(lw=0.3)
    axes.legend(fontsize=6)
    axes.set_title(f"efficiency against load, tt ({label})")
    figure.tight_layout()
    figure.savefig(DOC / "datasheet_efficiency.png")
    print(f"efficiency: transistors {point:.1f}% at 300 uA in the 1/2 ratio; doc/datasheet_efficiency.png")

    figure, panes = plt.subplots(2, 1, figsize=(5.5, 4), sharex=True)
    for axes, ratio in zip(panes, ("half", "third")):
        trace = read_trace(MODEL / f"runs/step_{ratio}_800.trace")
        axes.plot(1e6 * trace[:, 0], 1e3 * trace[:, 1], lw=0.6)
        for bound in WINDOWS[ratio == "half"]:
            axes.axhline(1e3 * bound, color="grey", lw=0.5, ls="--")
        axes.set_ylabel(f"vout (mV), {'1/2' if ratio == 'half' else '1/3'}")
        axes.grid(lw=0.3)
    panes[-1].set_xlabel("time (us); 300 uA from 20 us to 40 us, no load before and after")
    panes[0].set_title(f"load steps 0 -> 300 uA -> 0 on the model, tt\n({label})")
    figure.tight_layout()
    figure.savefig(DOC / "datasheet_load_step.png")
    print("doc/datasheet_load_step.png")
    replace_between(DOC / "datasheet.md", RECORDS_BEGIN, RECORDS_END,
                    f"Records of {label}, from build/model/records.csv.\n\n" + records_table(rows))
    print("doc/datasheet.md: records table")


SWEEP_BEGIN = "<!-- load sweep: written by python -m jerrail.datasheet sweep; do not edit by hand -->"
SWEEP_END = "<!-- end of load sweep -->"
SWEEP_CORNERS = ("tt", "ss_cold", "ff_hot")


def sweep_tables(label):
    """The load sweep's table of each corner, from make sweep's build/sweep/CORNER/sweep.csv."""
    from jerrail.model_sweep import HEADS
    parts = [f"Tables of {label}, from build/sweep/CORNER/sweep.csv."]
    for corner in SWEEP_CORNERS:
        path = ROOT / "build/sweep" / corner / "sweep.csv"
        if not path.exists():
            raise DatasheetError(f"{path} is missing; run make sweep first")
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
        if not rows or set(HEADS) - set(rows[0]):
            raise DatasheetError(f"{path} holds no points with the columns {', '.join(HEADS)}")
        lines = [f"### {corner}", "", "| " + " | ".join(HEADS) + " |", "|---" * len(HEADS) + "|"]
        lines += ["| " + " | ".join(row[column] for column in HEADS) + " |" for row in rows]
        parts.append("\n".join(lines))
    replace_between(DOC / "datasheet.md", SWEEP_BEGIN, SWEEP_END, "\n\n".join(parts))
    print("doc/datasheet.md: load sweep tables")


RECORDS_BEGIN = "<!-- model records: written by python -m jerrail.datasheet model; do not edit by hand -->"
RECORDS_END = "<!-- end of model records -->"
RECORD_COLUMNS = ("record", "ratio", "load uA", "vout_mean_v", "vout_min_v", "vout_max_v", "ripple_mv",
                  "efficiency_pct", "iin_ua", "forced_pct", "density_end", "settle_ns", "window_ns", "verdict")


def records_table(rows):
    missing = [column for column in RECORD_COLUMNS if column not in rows[0]]
    if missing:
        raise DatasheetError(f"the records have no column {', '.join(missing)}")
    lines = ["| " + " | ".join(RECORD_COLUMNS) + " |", "|---" * len(RECORD_COLUMNS) + "|"]
    lines += ["| " + " | ".join(row[column] for column in RECORD_COLUMNS) + " |" for row in rows]
    return "\n".join(lines)


def replace_between(sheet, begin, end, body):
    text = Path(sheet).read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"{sheet} must hold the markers {begin!r} and {end!r} once each, in order")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    Path(sheet).write_text(head + begin + "\n" + body + "\n" + end + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("what", choices=("table", "vout", "trips", "model", "sweep"))
    parser.add_argument("run", nargs="?", help="table: the run its figures come from, as the datasheet names it")
    parser.add_argument("--values", default=str(ROOT / "build/signoff/jerrail/spec/values.csv"))
    parser.add_argument("--config", default=str(ROOT / "signoff/jerrail.toml"))
    parser.add_argument("--sheet", default=str(DOC / "datasheet.md"))
    args = parser.parse_args(argv)
    try:
        if args.what == "table":
            if not args.run:
                raise DatasheetError("table needs the name of the run its figures come from")
            write_table(args.run, args.values, args.config, args.sheet)
        else:
            label = f"make {'sweep' if args.what == 'sweep' else 'datasheet'} at {commit()}"
            {"vout": vout_curve, "trips": trip_curve, "model": model_curves, "sweep": sweep_tables}[args.what](label)
    except (DatasheetError, results.ResultsError) as error:
        sys.exit(f"datasheet: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
