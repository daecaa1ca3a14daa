"""python3 -m jerrail.trim [--sample N] [--skew sf|fs]"""

import argparse
import os
import sys
import tempfile
from pathlib import Path

from .search import Refused, TrimError, trim_all
from .session import (PARKED, ROOT, SKEWS, HeaderError, SimulationTester, extracted_bank, macro_ready,
                      project_netlist, session_deck, skew_header, standalone_header)
from .tester import COMPARATORS, TesterError
from .ngspice import NgspiceError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerrail.trim")
    parser.add_argument("--sample", type=int, help="mismatch seed (tt_mm); typical models without it")
    parser.add_argument("--skew", choices=SKEWS, help="skewed process corner instead of typical")
    args = parser.parse_args(argv)

    signoff = all(os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if signoff:
        header = os.environ["SIGNOFF_HEADER"]
        if args.skew:
            try:
                text = skew_header(Path(header).read_text(), args.skew)
            except HeaderError as error:
                print(f"trim failed: {error}", file=sys.stderr)
                return 1
            header = str(Path(os.environ["SIGNOFF_DIR"]) / f"header_{args.skew}.spice")
            Path(header).write_text(text)
        includes = [header, os.environ["SIGNOFF_NETLIST"]]
    if not macro_ready():
        print("trim failed: spice/jerrail.spice or spice/controller_parked.spice is missing", file=sys.stderr)
        return 1
    if signoff:
        includes += [str(ROOT / "spice" / "jerrail.spice"), str(PARKED)]
    else:
        directory = ROOT / "build" / "trim"
        directory.mkdir(parents=True, exist_ok=True)
        includes = [standalone_header(directory, args.sample, args.skew)] + project_netlist(directory)
    top = "jerrail"

    refusal = None
    try:
        tester = SimulationTester(session_deck(includes, top))
        results = trim_all(tester)
    except Refused as error:
        refusal, results = error, error.results
    except (TrimError, TesterError, NgspiceError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1

    if signoff:
        for name in COMPARATORS:
            result = results[name]
            print(f"code {name} {result.code:+d}")
            print(f"trip_error_mv = {1e3 * result.trip_error:.3f}")
            print(f"untrimmed_offset_mv = {1e3 * result.untrimmed_offset:.3f}")
        # the distances above are the figures judged, so a refused die is a measured result here
        if refusal:
            print(f"trim refused the die ({refusal})")
    else:
        sample = "no mismatch" if args.sample is None else f"sample {args.sample}"
        print(f"trim at {args.skew or 'tt'}, {sample}, 27 C, 1.8 V ({top})")
        bank = extracted_bank()
        print(f"comparator bank: {'extracted layout, ' + str(bank.relative_to(ROOT)) if bank else 'schematic, spice/comparator_bank.spice (make layout extracts the drawn bank)'}")
        print(f"{'comparator':<12}{'bound V':>9}{'code':>6}{'trip V':>9}{'error mV':>10}{'untrimmed mV':>14}")
        for name in COMPARATORS:
            result = results[name]
            print(f"{name:<12}{result.bound:>9.3f}{result.code:>+6d}{result.trip:>9.4f}"
                  f"{1e3 * (result.trip - result.bound):>+10.2f}{1e3 * result.untrimmed_offset:>+14.2f}")
        if refusal:
            print(f"trim refused the die ({refusal})")
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
