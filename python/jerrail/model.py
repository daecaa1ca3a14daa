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

# The transistor converter beside the model (benches/converter/model.sp): one run from a 0.78 V preset
# and reset, 1/2 ratio, through a load profile of (clock cycle, load uA), each load from a quarter
# period after its cycle's edge, as the model's +profile applies it. Three windows are compared:
# 300 uA with N settled by cycle 30 at every corner (the half bench's note), where neither
# comparator acts; the return of 300 uA after 60 cycles of idle, as in the wake bench; and the step
# to 30 uA, where N walks down and the window forces a share of the cycles (design review, case N1).
PROFILE = ((0, 300.0), (140, 0.0), (200, 300.0), (300, 30.0))
COMPARED = Case("model", True, 300e-6, 0.78, settle=40, cycles=100)
WINDOWS = {"": COMPARED,
           "wake_": Case("model", True, 300e-6, 0.78, settle=200, cycles=100),
           "light_": Case("model", True, 30e-6, 0.78, settle=300, cycles=150)}
RUN_STOP = max(case.stop for case in WINDOWS.values()) + 5e-9

# Allowances of the model against the transistors inside a window (rows model_*): ripple within
# 10 mV or 20% of the transistors' ripple, whichever is larger
RIPPLE_ALLOWANCE_MV = 10.0
RIPPLE_ALLOWANCE_SHARE = 0.2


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
    # the fitted integrators' answers to ramps of 0.025 to 0.25 mV/ns against the bank's, worst of
    # every comparator and edge
    errors = [value for name, value in fitter.notes.items() if name.startswith("ramp_error_")]
    if len(errors) != 2 * len(fit.COMPARATORS):
        raise ModelError(f"{len(errors)} ramp comparisons in the fit, not {2 * len(fit.COMPARATORS)}")
    figures["ramp_fit_error_pct"] = max(errors)
    # and the 1/2 pair's answers to the 300 uA skip ramp, the bank's and the fit's
    figures |= {name: value for name, value in fitter.notes.items() if re.fullmatch(r"ramp_half_\w+_ns", name)}
    return figures


def cpu_seconds():
    """CPU time of this process and of the simulations it waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def write_profile(path, profile=PROFILE, mode="half"):
    """The load profile as model/model_run.sv reads it: `cycle load_ua mode en rst_n` a line."""
    Path(path).write_text("".join(f"{cycle} {load:g} {mode} 1 1\n" for cycle, load in profile))
    return path


def profile_loads(text, profile=PROFILE):
    """The load of a plain deck (its iload card, a pwl) checked against the profile: each change a
    quarter period after its cycle's edge, in 1 ns."""
    cards = [line for line in text.splitlines() if line.lower().startswith("iload")]
    if len(cards) != 1:
        raise ModelError(f"{len(cards)} iload cards in the deck, not one")
    words = " ".join(cards[0].split()[3:]).lower().replace("pwl(", "").replace(")", "").split()
    if len(words) % 2 or not words:
        raise ModelError(f"the iload card is not a pwl of time and value pairs: {cards[0]}")
    points = [(netlist._number(time), netlist._number(value)) for time, value in zip(words[0::2], words[1::2])]
    expected = [(0.0, 1e-6 * profile[0][1])]
    for (_, before), (cycle, after) in zip(profile, profile[1:]):
        change = converter.FIRST_EDGE + cycle * converter.PERIOD + converter.PERIOD / 4
        expected += [(change, 1e-6 * before), (change + 1e-9, 1e-6 * after)]
    if len(points) != len(expected) or any(abs(t - u) > 1e-12 or abs(a - b) > 1e-12
                                           for (t, a), (u, b) in zip(points, expected)):
        raise ModelError(f"the deck's load {cards[0]} is not the profile {profile}")
    return points


def compare(model, transistor):
    """The model against the transistors over one window: mean (mV), ripple (mV, and in units of its
    allowance), forced share (points of percent) and final N, each as a distance."""
    for name in ("vout_mean_v", "ripple_mv", "forced_pct", "density_end"):
        for side, figures in (("model", model), ("transistor", transistor)):
            if name not in figures or not math.isfinite(figures[name]):
                raise ModelError(f"the {side} run gave no {name}")
    ripple = abs(model["ripple_mv"] - transistor["ripple_mv"])
    allowance = max(RIPPLE_ALLOWANCE_MV, RIPPLE_ALLOWANCE_SHARE * transistor["ripple_mv"])
    return {"vout_error_mv": 1e3 * abs(model["vout_mean_v"] - transistor["vout_mean_v"]),
            "ripple_error_mv": ripple,
            "ripple_error_ratio": ripple / allowance,
            "forced_error_pts": abs(model["forced_pct"] - transistor["forced_pct"]),
            "density_end_error": abs(model["density_end"] - transistor["density_end"])}


def model_windows(params, folder):
    """The model through the profile, once for each window; its figures by window prefix."""
    profile = write_profile(folder / "profile.txt")
    found = {}
    for prefix, case in WINDOWS.items():
        name = prefix or "compared_"
        found[prefix] = run_model(params, "half", 1e6 * case.load, case.preset, case.settle, case.cycles,
                                  profile=profile, trace=folder / f"model_{name}trace.txt",
                                  log=folder / f"model_{name}run.log")
    return found


def bench(name):
    header, cells, folder, vdd, codes, capacitors = prepare(name)
    print("trim codes: " + ", ".join(f"{comparator} {codes[comparator]:+d}" for comparator in fit.COMPARATORS))
    fitter, params = fit_corner(name, header, cells, folder, vdd, codes, capacitors)
    models = model_windows(params, folder)
    model = models[""]
    figures = fitted_figures(fitter) | {
        "vout_model_v": model["vout_mean_v"], "ripple_model_mv": model["ripple_mv"],
        "skipped_model_pct": model["skipped_pct"], "density_end_model": model["density_end"],
        "efficiency_model_pct": model["efficiency_pct"]}
    unheld = None
    if name == "model_fit":
        # a committed file that cannot be compared leaves the figure out, so that its row fails,
        # and the bench exits 1 after the rest of its figures, so that make model-params can still
        # take the fresh file
        committed = ROOT / "model" / f"params_fitted_{os.environ.get('SIGNOFF_CORNER', '')}.txt"
        try:
            drift, worst = fit.parameter_drift(fit.read_parameters(params), fit.read_parameters(committed))
            print(f"fresh fit against {committed.relative_to(ROOT)}: largest difference {drift:.3g}% ({worst})")
            figures["params_drift_pct"] = drift
        except fit.FitError as error:
            unheld = error
            print(f"fresh fit against {committed.relative_to(ROOT)}: cannot compare: {error}")
    if name == "model":
        started = clock.time()
        top = ROOT / "spice/jerrail.spice"
        cosim = [header, cells, top, ROOT / "spice/controller_cosim.spice"]
        decks = {"converter": converter.deck(COMPARED, codes, cosim, RUN_STOP)}
        profile_loads(decks["converter"])
        runs = converter.simulate(decks, folder, SETTINGS + COSIM_SETTINGS)
        print(f"ngspice: {clock.time() - started:.0f} s for the transistor converter")
        for prefix, case in WINDOWS.items():
            transistor = converter.figures(case, runs["converter"], vdd, capacitors)
            if prefix:
                figures |= {f"{prefix}{key}_{side}": value
                            for side, found in (("model", models[prefix]), ("transistor", transistor))
                            for key, value in found.items()
                            if key in ("vout_mean_v", "ripple_mv", "forced_pct", "density_end")}
            else:
                figures |= {"vout_transistor_v": transistor["vout_mean_v"], "ripple_transistor_mv": transistor["ripple_mv"],
                            "skipped_transistor_pct": transistor["skipped_pct"],
                            "density_end_transistor": transistor["density_end"]}
            figures |= {f"{prefix}{key}": value for key, value in compare(models[prefix], transistor).items()}
    print_figures(figures)
    print(f"CPU time of the bench: {cpu_seconds():.0f} s")
    if unheld:
        print(f"{name} failed: the committed parameter file cannot be compared: {unheld}", file=sys.stderr)
        return 1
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
