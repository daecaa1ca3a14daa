"""Records on the real-number model: efficiency against load, load steps, a long idle and the ratio
changes, at one parameter file (make model)."""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from jerrail import fit
from jerrail.converter import FIRST_EDGE, PERIOD
from jerrail.model import ModelError, run_model

ROOT = Path(__file__).resolve().parents[2]
RATIOS = ("half", "third")
CENTRES = {"half": 0.78, "third": 0.52}
WINDOWS = {"half": (0.765, 0.795), "third": (0.505, 0.535)}
# The specification's output limits and ripple limit, which the table holds every record to
LIMITS = {"half": (0.70, 0.86), "third": (0.45, 0.59)}
RIPPLE_LIMIT_MV = 50.0
# A record has settled once vout at every clock edge stays within the range that its segment's last
# edges span, widened by this either side
SETTLE_MARGIN = 5e-3
FINAL_CYCLES = 100

LOADS_UA = (10, 25, 50, 100, 150, 200, 250, 300, 350, 400)
SWEEP_SETTLE = 600        # N walks one step a frame from its reset of 48
SWEEP_CYCLES = 400
STEP_CYCLES = 400         # each segment of a load step
IDLE_CYCLES = 4000        # 200 us of no load before 300 uA returns
CHANGE_LOADS_UA = (10, 150)


@dataclass
class Record:
    kind: str
    ratio: str
    load_ua: str
    figures: dict
    failures: list = field(default_factory=list)


def judge(record):
    """Failures of a record: a ripple over the limit, or a mean output outside the ratio's limits."""
    low, high = LIMITS[record.ratio]
    figures = record.figures
    if "ripple_mv" in figures and figures["ripple_mv"] > RIPPLE_LIMIT_MV:
        record.failures.append(f"ripple {figures['ripple_mv']:.1f} mV over {RIPPLE_LIMIT_MV:g} mV")
    if "vout_mean_v" in figures and not low <= figures["vout_mean_v"] <= high:
        record.failures.append(f"mean {figures['vout_mean_v']:.4f} V outside {low} to {high} V")
    return record


def read_trace(path):
    """Clock-edge rows of a model trace: time (s), vout, N, fired, below, above."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the model wrote no trace {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    try:
        table = numpy.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise ModelError(f"{path}: a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != 6 or not len(table):
        raise ModelError(f"{path}: not six columns a line")
    table[:, 0] *= 1e-9
    return table


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def settle_time(trace, start, stop):
    """Time from the edge `start` until vout at every later edge up to `stop` stays within the range
    that the segment's last FINAL_CYCLES edges span, widened by SETTLE_MARGIN either side; NaN when
    the segment is too short to tell."""
    time, vout = trace[:, 0], trace[:, 1]
    inside = (time >= edge(start) - 1e-12) & (time < edge(stop) - 1e-12)
    if inside.sum() < 2 * FINAL_CYCLES:
        raise ModelError("a segment shorter than its settling measure")
    times, values = time[inside], vout[inside]
    final = values[-FINAL_CYCLES:]
    outside = numpy.nonzero((values < final.min() - SETTLE_MARGIN) | (values > final.max() + SETTLE_MARGIN))[0]
    if not len(outside):
        return 0.0
    return float(times[outside[-1] + 1] - edge(start))


def window_time(trace, start, ratio):
    """Time from the edge `start` until the first edge whose vout lies inside the ratio's window."""
    low, high = WINDOWS[ratio]
    time, vout = trace[:, 0], trace[:, 1]
    inside = numpy.nonzero((time >= edge(start) - 1e-12) & (vout >= low) & (vout <= high))[0]
    return float(time[inside[0]] - edge(start)) if len(inside) else numpy.nan


def write_profile(path, lines):
    Path(path).write_text("# cycle load_ua mode en rst_n\n" + "".join(
        f"{cycle} {load:g} {ratio} 1 1\n" for cycle, load, ratio in lines))
    return path


class Runner:
    def __init__(self, params, folder):
        self.params, self.folder = Path(params).resolve(), Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    def run(self, name, ratio, load_ua, settle, cycles, profile=None, trace=False, density_preset=None):
        trace_path = self.folder / f"{name}.trace" if trace else None
        figures = run_model(self.params, ratio, load_ua, CENTRES[ratio], settle, cycles, profile=profile,
                            trace=trace_path, log=self.folder / f"{name}.log", density_preset=density_preset)
        return figures, (read_trace(trace_path) if trace else None)

    def sweep(self, ratio, load_ua):
        figures, _ = self.run(f"sweep_{ratio}_{load_ua}", ratio, load_ua, SWEEP_SETTLE, SWEEP_CYCLES)
        return judge(Record("load", ratio, f"{load_ua}", figures))

    def load_step(self, ratio, high_ua=300):
        """0 -> high -> 0, each segment STEP_CYCLES long, from a preset at the window's centre."""
        name = f"step_{ratio}"
        up, down, end = STEP_CYCLES, 2 * STEP_CYCLES, 3 * STEP_CYCLES
        profile = write_profile(self.folder / f"{name}.profile", [(0, 0, ratio), (up, high_ua, ratio), (down, 0, ratio)])
        records = []
        for label, start, stop in ((f"0 -> {high_ua}", up, down), (f"{high_ua} -> 0", down, end)):
            figures, trace = self.run(f"{name}_{start}", ratio, 0, start, stop - start, profile=profile, trace=True)
            figures["settle_ns"] = 1e9 * settle_time(trace, start, stop)
            records.append(judge(Record("load step", ratio, label, figures)))
        return records

    def idle(self, ratio="half", load_ua=300):
        name = f"idle_{ratio}"
        profile = write_profile(self.folder / f"{name}.profile", [(0, 0, ratio), (IDLE_CYCLES, load_ua, ratio)])
        figures, trace = self.run(name, ratio, 0, IDLE_CYCLES, STEP_CYCLES, profile=profile, trace=True)
        figures["settle_ns"] = 1e9 * settle_time(trace, IDLE_CYCLES, IDLE_CYCLES + STEP_CYCLES)
        return judge(Record("after idle", ratio, f"0 for {IDLE_CYCLES * PERIOD * 1e6:.0f} us -> {load_ua}", figures))

    def ratio_change(self, start_ratio, load_ua):
        other = "third" if start_ratio == "half" else "half"
        name = f"change_{start_ratio}_{other}_{load_ua}"
        change = STEP_CYCLES
        profile = write_profile(self.folder / f"{name}.profile", [(0, load_ua, start_ratio), (change, load_ua, other)])
        figures, trace = self.run(name, start_ratio, load_ua, change, STEP_CYCLES, profile=profile, trace=True)
        figures["window_ns"] = 1e9 * window_time(trace, change, other)
        figures["settle_ns"] = 1e9 * settle_time(trace, change, change + STEP_CYCLES)
        # the window holds the way from one ratio's level to the other's, so its mean, ripple and
        # efficiency say nothing of either ratio and are left out
        for name in ("vout_mean_v", "ripple_mv", "efficiency_pct"):
            figures.pop(name)
        record = Record("ratio change", other, f"{load_ua}, from {start_ratio}", figures)
        if not figures["window_ns"] == figures["window_ns"]:
            record.failures.append("vout never entered the new window")
        return record


COLUMNS = ("vout_mean_v", "vout_min_v", "vout_max_v", "ripple_mv", "efficiency_pct", "iin_ua", "skipped_pct",
           "forced_pct", "density_end", "settle_ns", "window_ns")


def table(records):
    heads = ("record", "ratio", "load uA") + COLUMNS + ("verdict",)
    rows = []
    for record in records:
        cells = [record.kind, record.ratio, record.load_ua]
        for name in COLUMNS:
            value = record.figures.get(name)
            cells.append("" if value is None else ("nan" if value != value else f"{value:.4g}"))
        cells.append("FAIL: " + "; ".join(record.failures) if record.failures else "ok")
        rows.append(cells)
    widths = [max(len(str(row[index])) for row in [heads] + rows) for index in range(len(heads))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [heads] + rows]
    return "\n".join(lines), heads, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "model/params_fitted_tt.txt"))
    parser.add_argument("--out", default=str(ROOT / "build/model"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        first = Path(args.params).read_text().splitlines()[0] if Path(args.params).is_file() else ""
        fit.read_parameters(args.params)
        runner = Runner(args.params, Path(args.out) / "runs")
        work = [(runner.sweep, (ratio, load)) for ratio in RATIOS for load in LOADS_UA]
        work += [(runner.load_step, (ratio,)) for ratio in RATIOS]
        work += [(runner.idle, ())]
        work += [(runner.ratio_change, (ratio, load)) for ratio in RATIOS for load in CHANGE_LOADS_UA]
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = [pool.submit(function, *arguments) for function, arguments in work]
            records = []
            for result in results:
                found = result.result()
                records += found if isinstance(found, list) else [found]
    except (fit.FitError, ModelError) as error:
        print(f"make model failed: {error}", file=sys.stderr)
        return 1

    text, heads, rows = table(records)
    out = Path(args.out)
    with open(out / "records.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(heads)
        writer.writerows(rows)
    print(f"Records on the real-number model with {args.params}")
    if first.startswith("#"):
        print(f"({first.lstrip('# ')})")
    print(f"settle_ns: from the step or change until vout at every clock edge stays within the range of the "
          f"segment's last {FINAL_CYCLES} edges and {1e3 * SETTLE_MARGIN:g} mV either side; window_ns: until the "
          f"first edge inside the new window. The idle record holds N where the load step's does (N does not "
          f"move over frames of nothing but `above`).")
    print(text)
    failed = [record for record in records if record.failures]
    print(f"{len(records)} records, {len(failed)} failing (ripple over {RIPPLE_LIMIT_MV:g} mV or mean outside the "
          f"ratio's limits); CSV in {out / 'records.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
