"""Whole-converter transient benches (half, third, noload), run by signoff as command benches."""

import argparse
import os
import re
import subprocess
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy

from jerrail import measure, netlist, rawfile

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 50e-9
FIRST_EDGE = 25e-9
RESET_RELEASE = 40e-9
SETTLE_CYCLES = 100
MEASURE_CYCLES = 200
COMPARATORS = ("half_low", "half_high", "third_low", "third_high")
TRIM_AT = {"temp": 27, "vdd": 1.8}


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    half: bool
    load: float
    preset: float


CASES = {
    "half": [Case("half", True, 300e-6, 0.78)],
    "third": [Case("third", False, 150e-6, 0.52)],
    "noload": [Case("noload_half", True, 0.0, 0.78), Case("noload_third", False, 0.0, 0.52)],
}


def trim_pins(codes):
    """Pin levels for signed codes: k > 0 enables up legs k, k < 0 enables down legs -k."""
    levels = {}
    for comparator in COMPARATORS:
        code = codes[comparator]
        if not -15 <= code <= 15 or int(code) != code:
            raise BenchError(f"trim code {code} of {comparator} is outside -15 to +15")
        for direction, value in (("up", max(code, 0)), ("down", max(-code, 0))):
            for bit in range(4):
                levels[f"trim_{comparator}_{direction}{bit}"] = bool(value >> bit & 1)
    return levels


def pin_order():
    return [f"trim_{comparator}_{direction}{bit}" for comparator in COMPARATORS for direction in ("up", "down") for bit in range(4)]


def header_at(text, temp, vdd):
    """The corner's header with its temperature and supply replaced, for the trim at 27 C and 1.8 V."""
    text, temps = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp}", text)
    text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
    if temps != 1 or supplies != 1:
        raise BenchError(f"the header holds {temps} .temp and {supplies} vdd lines, not one of each")
    return text


def deck(case, codes, includes, stop):
    levels = trim_pins(codes)
    lines = [f"* jerrail {case.name} converter bench"]
    lines += [f'.include "{path}"' for path in includes]
    lines += [
        "vsupply vin 0 {vdd}",
        "vclock clock_source 0 pulse(0 {vdd} %g 1n 1n %g %g)" % (FIRST_EDGE - 0.5e-9, PERIOD / 2 - 1e-9, PERIOD),
        "rclock clock_source clk 100",
        "vreset reset_source 0 pwl(0 0 %g 0 %g {vdd})" % (RESET_RELEASE - 0.5e-9, RESET_RELEASE + 0.5e-9),
        "rreset reset_source rst_n 1k",
        "renable vin en 1k",
        f"rmode mode {'vin' if case.half else '0'} 1k",
    ]
    lines += [f"r{pin} {pin} {'vin' if level else '0'} 10k" for pin, level in levels.items()]
    if case.load:
        lines.append(f"iload vout 0 {case.load:g}")
    lines += [f"xdut vin 0 vout clk rst_n en mode below above {' '.join(pin_order())} jerrail"]
    plates = {"vout": case.preset, "xdut.xpower.a1": case.preset, "xdut.xpower.b1": 0,
              "xdut.xpower.a2": case.preset, "xdut.xpower.b2": 0}
    lines.append(".ic " + " ".join(f"v({node})={volts:g}" for node, volts in plates.items()))
    saved = ["vout", "clk", "below", "above", "xdut.ph1_req", *(f"xdut.density{bit}" for bit in range(6)),
             *(node for node in plates if node != "vout")]
    lines.append(".save " + " ".join(f"v({node})" for node in saved) + " i(vsupply)")
    lines.append(f".tran 0.1n {stop:g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def simulate(text, folder, name):
    path = Path(folder) / f"{name}.sp"
    raw = Path(folder) / f"{name}.raw"
    path.write_text(text)
    started = clock.process_time()
    done = subprocess.run(["ngspice", "-b", "-r", str(raw), str(path)], capture_output=True, text=True, cwd=folder)
    log = Path(folder) / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", done.stdout + done.stderr):
        raise BenchError(f"ngspice failed on {path}; see {log}")
    if not raw.exists():
        raise BenchError(f"ngspice wrote no {raw}; see {log}")
    return rawfile.read(raw), log


def figures(case, data, vdd, capacitors):
    start = FIRST_EDGE + SETTLE_CYCLES * PERIOD
    stop = start + MEASURE_CYCLES * PERIOD
    time, vout = data["time"], data["v(vout)"]
    threshold = vdd / 2
    edges = measure.rising_edges(time, data["v(clk)"], threshold, start - PERIOD / 4, stop - PERIOD / 4)
    if len(edges) != MEASURE_CYCLES:
        raise BenchError(f"{len(edges)} clock edges in the window, not {MEASURE_CYCLES}")
    below = measure.sample(time, data["v(below)"], edges, threshold, "below")
    above = measure.sample(time, data["v(above)"], edges, threshold, "above")
    fired = measure.count_pulses(time, data["v(xdut.ph1_req)"], threshold, start, stop, "ph1_req")
    density = [measure.word(measure.sample(time, data[f"v(xdut.density{bit})"], [moment], threshold, "density")[0]
                            for bit in range(6)) for moment in (start, stop)]
    iin = -data["i(vsupply)"]
    result = {
        "vout_mean_v": measure.mean(time, vout, start, stop, "vout"),
        "ripple_mv": 1e3 * measure.ripple(time, vout, start, stop, "vout"),
        "iin_ua": 1e6 * measure.mean(time, iin, start, stop, "input current"),
        "skipped_pct": 100 * (1 - fired / MEASURE_CYCLES),
        "below_count": int(below.sum()),
        "above_count": int(above.sum()),
        "density_start": density[0],
        "density_end": density[1],
        "density_change": abs(density[1] - density[0]),
    }
    if case.load:
        stored = [(capacitors["cout"], vout),
                  (capacitors["c1"], data["v(xdut.xpower.a1)"] - data["v(xdut.xpower.b1)"])]
        if not case.half:
            stored.append((capacitors["c2"], data["v(xdut.xpower.a2)"] - data["v(xdut.xpower.b2)"]))
        result["efficiency_pct"] = measure.efficiency(time, numpy.full_like(time, vdd), iin, vout,
                                                      numpy.full_like(time, case.load), start, stop, stored)
    return result


def capacitors_of(text):
    found = netlist.mim_capacitors(text, "power_cell")
    return {"cout": netlist.capacitance_between(found, "vout", "vss"),
            "c1": netlist.capacitance_between(found, "a1", "b1"),
            "c2": netlist.capacitance_between(found, "a2", "b2")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(CASES))
    args = parser.parse_args(argv)
    try:
        header, cells, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"{args.bench}: {missing} is not set; run this bench through signoff")
    controller = ROOT / "build/controller.spice"
    if not controller.exists():
        sys.exit(f"{args.bench}: {controller} is missing; run make build first")
    includes = [cells, ROOT / "spice/jerrail.spice", controller]
    capacitors = capacitors_of(netlist.read(cells))

    # trim at 27 C and 1.8 V on this process corner, as the tester would
    from jerrail.trim import trim_codes
    trim_header = folder / "trim_header.spice"
    trim_header.write_text(header_at(header.read_text(), TRIM_AT["temp"], TRIM_AT["vdd"]))
    codes = trim_codes(trim_header, includes)
    print("trim codes: " + ", ".join(f"{name} {codes[name]:+d}" for name in COMPARATORS))

    stop = FIRST_EDGE + (SETTLE_CYCLES + MEASURE_CYCLES) * PERIOD + 5e-9
    for case in CASES[args.bench]:
        started = clock.time()
        data, _ = simulate(deck(case, codes, [header, *includes], stop), folder, case.name)
        result = figures(case, data, vdd, capacitors)
        print(f"run {case.name}: {clock.time() - started:.0f} s of ngspice")
        if args.bench == "noload":
            print(f"iin_ua = {result['iin_ua']:.4g}")
            print(f"vout_{'half' if case.half else 'third'}_v = {result['vout_mean_v']:.5g}")
            print(f"skipped_pct = {result['skipped_pct']:.4g}")
        else:
            for name, value in result.items():
                print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
