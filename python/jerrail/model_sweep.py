"""The loop's load sweep on the real-number model: steady loads in both ratios from N at either end
of its range, and load steps between idle, light and full load in both directions (make sweep, and
the bench sweep at tt)."""

import argparse
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from jerrail import fit
from jerrail.converter import FIRST_EDGE, PERIOD
from jerrail.model import ModelError
from jerrail.model_records import LIMITS, RATIOS, RIPPLE_LIMIT_MV, Runner, write_profile

ROOT = Path(__file__).resolve().parents[2]
LOADS_UA = (0, 10, 30, 50, 100, 150, 200, 250, 300)
DENSITY_ENDS = (0, 63)
# N walks one step a frame, so 63 steps take 504 cycles; each steady run and each segment before a
# step lasts longer than that, and the figures are those of the 200 cycles that follow
SETTLE_CYCLES = 800
MEASURED_CYCLES = 200
AFTER_STEP_CYCLES = 800
IDLE_UA, LIGHT_UA, FULL_UA = 0, 30, 300
STEPS_UA = ((IDLE_UA, LIGHT_UA), (LIGHT_UA, IDLE_UA), (IDLE_UA, FULL_UA), (FULL_UA, IDLE_UA),
            (LIGHT_UA, FULL_UA), (FULL_UA, LIGHT_UA))
# N counts as settled once it stays within one step of where it ends
DENSITY_BAND = 1


@dataclass
class Point:
    ratio: str
    case: str
    start: str
    ripple_mv: float
    vout_mean_v: float
    forced_pct: float
    density_end: int
    density_settle_us: float
    settled: bool

    @property
    def failures(self):
        low, high = LIMITS[self.ratio]
        found = []
        if self.ripple_mv > RIPPLE_LIMIT_MV:
            found.append(f"ripple {self.ripple_mv:.1f} mV")
        if not low <= self.vout_mean_v <= high:
            found.append(f"mean {self.vout_mean_v:.4f} V")
        if not self.settled:
            found.append("N still moving")
        return found


def density_settle(trace, begin, end):
    """Time from the edge `begin` to the first edge after which N stays within DENSITY_BAND of its
    value at the last edge before `end`, and whether that came before the last MEASURED_CYCLES edges."""
    time, density = trace[:, 0], trace[:, 2]
    inside = (time >= FIRST_EDGE + begin * PERIOD - 1e-12) & (time < FIRST_EDGE + end * PERIOD - 1e-12)
    if inside.sum() <= MEASURED_CYCLES:
        raise ModelError(f"the trace holds {int(inside.sum())} edges from cycle {begin} to {end}, too few to tell "
                         "where N settles")
    times, values = time[inside], density[inside]
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values < 0) or numpy.any(values > 63):
        raise ModelError("the trace holds a value of N outside 0 to 63")
    away = numpy.nonzero(numpy.abs(values - values[-1]) > DENSITY_BAND)[0]
    index = int(away[-1]) + 1 if len(away) else 0
    settled = index < len(values) - MEASURED_CYCLES
    return float(times[index] - (FIRST_EDGE + begin * PERIOD)), settled


def worst(points):
    """The point with the largest ripple, the first of equal ones."""
    if not points:
        raise ModelError("no sweep point to judge")
    for point in points:
        if not math.isfinite(point.ripple_mv):
            raise ModelError(f"{point.ratio} {point.case}: the ripple is not a number")
    found = points[0]
    for point in points[1:]:
        if point.ripple_mv > found.ripple_mv:
            found = point
    return found


class Sweep(Runner):
    def run(self, name, ratio, load_ua, settle, cycles, profile=None, preset=None):
        return super().run(name, ratio, load_ua, settle, cycles, profile=profile, trace=True, density_preset=preset)

    def steady(self, ratio, load_ua, preset):
        figures, trace = self.run(f"steady_{ratio}_{load_ua}_n{preset}", ratio, load_ua, SETTLE_CYCLES,
                                  MEASURED_CYCLES, preset=preset)
        # counted from the first edge after the preset, which lands after the reset's release
        settle_s, settled = density_settle(trace, 1, SETTLE_CYCLES + MEASURED_CYCLES)
        return Point(ratio, f"{load_ua} uA", f"N = {preset}", figures["ripple_mv"], figures["vout_mean_v"],
                     figures["forced_pct"], int(figures["density_end"]), 1e6 * settle_s, settled)

    def step(self, ratio, before_ua, after_ua):
        name = f"step_{ratio}_{before_ua}_{after_ua}"
        profile = write_profile(self.folder / f"{name}.profile",
                                [(0, before_ua, ratio), (SETTLE_CYCLES, after_ua, ratio)])
        figures, _ = self.run(f"{name}_window", ratio, 0, SETTLE_CYCLES, MEASURED_CYCLES, profile=profile)
        # the same run on to the step's end, for where N settles
        _, trace = self.run(name, ratio, 0, SETTLE_CYCLES, AFTER_STEP_CYCLES, profile=profile)
        settle_s, settled = density_settle(trace, SETTLE_CYCLES, SETTLE_CYCLES + AFTER_STEP_CYCLES)
        return Point(ratio, f"{before_ua} -> {after_ua} uA", "reset", figures["ripple_mv"], figures["vout_mean_v"],
                     figures["forced_pct"], int(figures["density_end"]), 1e6 * settle_s, settled)


def points_of(params, folder, jobs):
    sweep = Sweep(params, folder)
    work = [(sweep.steady, (ratio, load, preset)) for ratio in RATIOS for load in LOADS_UA for preset in DENSITY_ENDS]
    work += [(sweep.step, (ratio, before, after)) for ratio in RATIOS for before, after in STEPS_UA]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return [result.result() for result in [pool.submit(function, *arguments) for function, arguments in work]]


HEADS = ("ratio", "case", "start", "ripple_mv", "vout_mean_v", "forced_pct", "density_end", "density_settle_us")


def cells(point):
    settle = f"{point.density_settle_us:.1f}" + ("" if point.settled else " (moving)")
    return [point.ratio, point.case, point.start, f"{point.ripple_mv:.1f}", f"{point.vout_mean_v:.4f}",
            f"{point.forced_pct:.1f}", f"{point.density_end}", settle]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "model/params_fitted_tt.txt"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build/sweep/tt"))
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        fit.read_parameters(args.params)
        points = points_of(args.params, Path(args.out) / "runs", args.jobs)
        found = worst(points)
        steady = worst([point for point in points if point.start != "reset"])
        steps = worst([point for point in points if point.start == "reset"])
    except (fit.FitError, ModelError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    with open(out / "sweep.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(HEADS)
        writer.writerows(cells(point) for point in points)
    first = Path(args.params).read_text().splitlines()[0]
    print(f"Load sweep on the model with {args.params}")
    if first.startswith("#"):
        print(f"({first.lstrip('# ')})")
    rows = [HEADS] + [cells(point) for point in points]
    widths = [max(len(row[index]) for row in rows) for index in range(len(HEADS))]
    for row in rows:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    failing = [point for point in points if point.failures]
    print(f"{len(points)} points, {len(failing)} with a ripple over {RIPPLE_LIMIT_MV:g} mV, a mean outside the "
          f"ratio's limits or N still moving over the last {MEASURED_CYCLES} cycles; CSV in {out / 'sweep.csv'}")
    print(f"worst: {found.ratio} {found.case} from {found.start}, {found.ripple_mv:.2f} mV")
    print(f"worst_ripple_mv = {found.ripple_mv:.4g}")
    print(f"worst_steady_ripple_mv = {steady.ripple_mv:.4g}")
    print(f"worst_step_ripple_mv = {steps.ripple_mv:.4g}")
    print(f"points_failing = {len(failing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
