"""The real-number model's runs, and the model and model_fit benches."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

from jerrail import converter, fit, netlist
from jerrail.converter import COSIM_SETTINGS, Case
from jerrail.trim.ngspice import SETTINGS

ROOT = Path(__file__).resolve().parents[2]
RUN_SCRIPT = ROOT / "model" / "run.sh"
PRINTED = ("vout_mean_v", "vout_min_v", "vout_max_v", "ripple_mv", "density_start", "density_end", "skipped_pct",
           "forced_pct", "iin_ua", "efficiency_pct")

# The comparison: 1/2 ratio, 300 uA, preset at 0.78 V and reset, N settled by cycle 30 at every corner
# (the half bench's note), so 40 cycles of settling and 100 measured, the same window in both
COMPARED = Case("model", True, 300e-6, 0.78, settle=40, cycles=100)


class ModelError(RuntimeError):
    pass


def parse_printed(text, names=PRINTED):
    """The model's `name = number` lines; every name once, each a finite number."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z_]+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise ModelError(f"the model printed {match[1]} twice")
        try:
            value = float(match[2])
        except ValueError:
            raise ModelError(f"the model printed {match[1]} = {match[2]!r}, not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"the model printed {match[1]} = {match[2]}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the model did not print {', '.join(missing)}")
    return found


def run_model(params, mode, load_ua, preset, settle, cycles, profile=None, trace=None, log=None, density_preset=None):
    """One run of the model through model/run.sh; its printed figures. density_preset, where given,
    is deposited as N after the reset's release."""
    if not RUN_SCRIPT.is_file():
        raise ModelError(f"{RUN_SCRIPT} is missing, so the model cannot run")
    arguments = ["sh", str(RUN_SCRIPT), f"+params={params}", f"+mode={mode}", f"+load_ua={load_ua:g}",
                 f"+preset_v={preset:g}", f"+settle={settle}", f"+cycles={cycles}"]
    if profile:
        arguments.append(f"+profile={profile}")
    if trace:
        arguments.append(f"+trace={trace}")
    if density_preset is not None:
        arguments.append(f"+density_preset={density_preset}")
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=ROOT)
    if log:
        Path(log).write_text(" ".join(arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the model exited with {result.returncode}: " + (result.stderr or result.stdout)[-600:])
    return parse_printed(result.stdout)


def corner_line():
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    return (f"corner {corner} ({os.environ.get('SIGNOFF_PROCESS', '?')}, {os.environ.get('SIGNOFF_VDD', '?')} V, "
            f"{os.environ.get('SIGNOFF_TEMP', '?')} C)")


def prepare(bench):
    """The bench's header, merged cells, folder, supply, trim codes and drawn capacitors."""
    try:
        header, cells, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"{bench}: {missing} is not set; run this bench through signoff")
    for needed in (ROOT / "build/controller.spice", ROOT / "build/controller.vvp"):
        if not needed.exists():
            sys.exit(f"{bench}: {needed} is missing; run make build first")
    if not re.search(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0\s*$", header.read_text()):
        sys.exit(f"{bench}: the header does not set MC_MM_SWITCH=0, and the model's block runs are without mismatch")
    cells_text = netlist.read(cells)
    # no mismatch here, so the drawn bank's unit devices run as one device a group, as in the converter runs
    merged = folder / "cells_merged.spice"
    merged.write_text("* the bench's netlist with parallel equal MOSFETs merged, written by "
                      "python/jerrail/model.py\n" + netlist.merge_parallel(cells_text))
    capacitors = converter.capacitors_of(cells_text)

    # trim at 27 C and 1.8 V on this process corner, codes only, as the converter benches do
    from jerrail.trim import trim_codes
    from jerrail.trim.session import PARKED
    trim_header = folder / "trim_header.spice"
    trim_header.write_text(converter.header_at(header.read_text(), converter.TRIM_AT["temp"], converter.TRIM_AT["vdd"]))
    codes = trim_codes(trim_header, [merged, ROOT / "spice/jerrail.spice", PARKED])
    return header, merged, folder, vdd, codes, capacitors


def fit_corner(bench, header, cells, folder, vdd, codes, capacitors):
    """Every block run of the corner and the parameter file; the fit and its notes."""
    started = clock.time()
    work = folder / "fit"
    work.mkdir(exist_ok=True)
    fitter = fit.Fit(header, cells, work, vdd, codes, capacitors)
    fitter.power()
    fitter.bank()
    fitter.pair_change()
    fitter.sink()
    fitter.controller(ROOT / "build/controller.spice")
    params = folder / "params.txt"
    code_text = ", ".join(f"{name} {codes[name]:+d}" for name in fit.COMPARATORS)
    fit.write_parameters(params, fitter.values,
                         f"generated by python/jerrail/fit.py in the {bench} bench (python -m jerrail.model {bench}) "
                         f"from block runs at {corner_line()}, trim codes {code_text}")
    print(f"fit: {clock.time() - started:.0f} s for the block runs in turn, in {work}")
    return fitter, params


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def full_rate(values, ratio, load):
    """The model's output firing every cycle: its Thevenin equation."""
    r_out = math.hypot(values[f"r_ssl_{ratio}"], values[f"r_fsl_{ratio}"])
    return values[f"v_open_{ratio}"] - load * r_out


def fitted_figures(fitter):
    values = fitter.values
    figures = {
        "v_open_half_v": values["v_open_half"], "r_out_half_ohm": fitter.notes["r_out_half_ohm"],
        "r_ssl_half_ohm": values["r_ssl_half"], "r_fsl_half_ohm": values["r_fsl_half"],
        "v_open_third_v": values["v_open_third"], "r_out_third_ohm": fitter.notes["r_out_third_ohm"],
        "vout_full_rate_half_v": full_rate(values, "half", COMPARED.load),
        "ph1_share_half": values["ph1_share_half"], "c_out_pf": 1e12 * values["c_out"],
        "c_fly_rest_half_pf": 1e12 * values["c_fly_rest_half"],
        "packet_charge_ratio_half": fitter.notes["packet_charge_ratio_half"],
        "q_drive_half_pc": 1e12 * values["q_drive_half"], "i_bank_half_ua": 1e6 * values["i_bank_half"],
        "i_controller_ua": 1e6 * values["i_controller"], "g_sink_us": 1e6 * values["g_sink"],
    }
    for name in ("half_low", "half_high"):
        figures[f"{name}_trip_v"] = values[f"{name}_trip_v"]
    # the comparators' answers to the 300 uA skip ramp, against what the fitted integrator gives
    for name, value in fitter.notes.items():
        if name.startswith("ramp_half"):
            figures[name] = value
    return figures


def cpu_seconds():
    """CPU time of this process and of the simulations it waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def model_case(params, folder, case=COMPARED):
    return run_model(params, "half" if case.half else "third", 1e6 * case.load, case.preset, case.settle, case.cycles,
                     trace=folder / "model_trace.txt", log=folder / "model_run.log")


def bench(name):
    header, cells, folder, vdd, codes, capacitors = prepare(name)
    print("trim codes: " + ", ".join(f"{comparator} {codes[comparator]:+d}" for comparator in fit.COMPARATORS))
    fitter, params = fit_corner(name, header, cells, folder, vdd, codes, capacitors)
    model = model_case(params, folder)
    figures = fitted_figures(fitter) | {
        "vout_model_v": model["vout_mean_v"], "ripple_model_mv": model["ripple_mv"],
        "skipped_model_pct": model["skipped_pct"], "density_end_model": model["density_end"],
        "efficiency_model_pct": model["efficiency_pct"]}
    if name == "model":
        started = clock.time()
        top = ROOT / "spice/jerrail.spice"
        cosim = [header, cells, top, ROOT / "spice/controller_cosim.spice"]
        decks = {"converter": converter.deck(COMPARED, codes, cosim, COMPARED.stop + 5e-9)}
        runs = converter.simulate(decks, folder, SETTINGS + COSIM_SETTINGS)
        print(f"ngspice: {clock.time() - started:.0f} s for the transistor converter")
        transistor = converter.figures(COMPARED, runs["converter"], vdd, capacitors)
        figures |= {"vout_transistor_v": transistor["vout_mean_v"], "ripple_transistor_mv": transistor["ripple_mv"],
                    "skipped_transistor_pct": transistor["skipped_pct"],
                    "density_end_transistor": transistor["density_end"],
                    "vout_error_mv": 1e3 * abs(model["vout_mean_v"] - transistor["vout_mean_v"])}
    print_figures(figures)
    print(f"CPU time of the bench: {cpu_seconds():.0f} s")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("model", "model_fit"))
    args = parser.parse_args(argv)
    try:
        return bench(args.bench)
    except (fit.FitError, ModelError, converter.BenchError) as error:
        print(f"{args.bench} failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
