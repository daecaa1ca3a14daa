"""gm/ID, switch resistance and inverter delay tables from ngspice sweeps of the kit devices."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
TEMPERATURES = (0, 27, 85)
DEVICES = {
    "nfet_01v8": (0.15, 0.5, 1.0, 2.0),
    "nfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0),
    "pfet_01v8": (0.15, 0.5, 1.0, 2.0),
}
DRAIN_VOLTS = (0.1, 0.9)
GATE_STEP = 0.025
FANOUTS = (1, 2, 3, 4, 6, 8)
SUPPLY = 1.8


class SweepError(RuntimeError):
    pass


def junctions(width):
    """Drain or source area and perimeter of a one-finger device, with the kit's 0.29 um diffusion extension."""
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def run_deck(text, folder):
    deck = Path(folder) / "sweep.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=600)
    log = done.stdout + done.stderr
    if done.returncode != 0 or "rror" in log.replace("errorlevel", ""):
        raise SweepError(f"ngspice failed on {deck}:\n{log[-2000:]}")
    return log


def read_columns(path, count):
    """wrdata writes a scale column before every vector; keep the first scale and the vectors."""
    rows = numpy.loadtxt(path, ndmin=2)
    if rows.shape[1] != 2 * count:
        raise SweepError(f"{path}: expected {2 * count} columns, found {rows.shape[1]}")
    return rows[:, 0], [rows[:, 2 * index + 1] for index in range(count)]


def gmid_table(device, temperature, folder):
    pmos = device.startswith("pfet")
    inner = f"@m.xm1.msky130_fd_pr__{device}"
    vectors = [f"{inner}[{name}]" for name in ("id", "gm", "gds", "cgg", "vth")]
    rows = []
    for length in DEVICES[device]:
        for drain in DRAIN_VOLTS:
            # PMOS: source and body at the supply, so the sweep runs in source-referred terms
            if pmos:
                circuit = (f"xm1 d g s s sky130_fd_pr__{device} w=1 l={length} {junctions(1)}\n"
                           f"vs s 0 {SUPPLY}\nvg s g 0\nvd s d {drain}\n")
            else:
                circuit = (f"xm1 d g 0 0 sky130_fd_pr__{device} w=1 l={length} {junctions(1)}\n"
                           f"vg g 0 0\nvd d 0 {drain}\n")
            output = Path(folder) / "gmid.txt"
            deck = (f"* gm/ID sweep\n.lib {KIT_LIB} tt\n.temp {temperature}\n{circuit}"
                    f".control\nset num_threads=1\nsave {' '.join(vectors)}\n"
                    f"dc vg 0 {SUPPLY} {GATE_STEP}\nwrdata {output} {' '.join(vectors)}\n.endc\n.end\n")
            run_deck(deck, folder)
            gate, (current, gm, gds, cgg, vth) = read_columns(output, len(vectors))
            current = numpy.abs(current)
            with numpy.errstate(divide="ignore", invalid="ignore"):
                gm_id = numpy.where(current > 1e-12, gm / current, numpy.nan)
                gds_id = numpy.where(current > 1e-12, gds / current, numpy.nan)
            for index in range(len(gate)):
                rows.append([length, drain, round(gate[index], 4), current[index] * 1e6, gm_id[index], gds_id[index],
                             abs(cgg[index]) * 1e15, abs(vth[index])])
    return ["l_um", "vds_v", "vgs_v", "id_ua_per_um", "gm_id_per_v", "gds_id_per_v", "cgg_ff_per_um", "vth_v"], rows


def ron_table(device, temperature, folder):
    pmos = device.startswith("pfet")
    length = DEVICES[device][0]
    # Gate fully on, 20 mV across the switch, source swept over the rail
    if pmos:
        circuit = (f"xm1 d 0 s b sky130_fd_pr__{device} w=1 l={length} {junctions(1)}\n"
                   f"vb b 0 {SUPPLY}\nvs s 0 0\nvd s d 0.02\n")
    else:
        circuit = (f"xm1 d g s 0 sky130_fd_pr__{device} w=1 l={length} {junctions(1)}\n"
                   f"vg g 0 {SUPPLY}\nvs s 0 0\nvd d s 0.02\n")
    output = Path(folder) / "ron.txt"
    deck = (f"* switch resistance\n.lib {KIT_LIB} tt\n.temp {temperature}\n{circuit}"
            f".control\nset num_threads=1\nsave i(vd)\ndc vs 0 {SUPPLY - 0.05} {GATE_STEP}\nwrdata {output} i(vd)\n.endc\n.end\n")
    run_deck(deck, folder)
    source, (current,) = read_columns(output, 1)
    rows = [[round(volts, 4), 0.02 / abs(amps) if abs(amps) > 1e-12 else numpy.inf] for volts, amps in zip(source, current)]
    return ["vs_v", "ron_ohm_um"], rows


def delay_table(temperature, folder):
    """Kit-device inverter (Wn = 1 um, Wp = 2 um, L = 0.15 um) driven by its twin, loaded by FANOUT copies."""
    cell = (".subckt inverter in out vdd\n"
            f"xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 {junctions(2)}\n"
            f"xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 {junctions(1)}\n.ends\n")
    rows = []
    output = Path(folder) / "delay.txt"
    for fanout in FANOUTS:
        loads = "".join(f"xload{index} out load{index} vdd inverter\n" for index in range(fanout))
        deck = (f"* inverter delay\n.lib {KIT_LIB} tt\n.temp {temperature}\n{cell}"
                f"vdd vdd 0 {SUPPLY}\nvin src 0 pulse(0 {SUPPLY} 1n 0.1n 0.1n 4n 10n)\n"
                f"xdrive src in vdd inverter\nxdut in out vdd inverter\n{loads}"
                f".control\nset num_threads=1\ntran 2p 10n\n"
                f"meas tran fall trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1\n"
                f"meas tran rise trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1\n"
                f"echo delay $&fall $&rise > {output}\n.endc\n.end\n")
        run_deck(deck, folder)
        words = output.read_text().split()
        if len(words) != 3 or words[0] != "delay":
            raise SweepError(f"delay measure failed at fanout {fanout}: {words}")
        fall, rise = float(words[1]), float(words[2])
        rows.append([fanout, round((fall + rise) / 2 * 1e12, 2), round(fall * 1e12, 2), round(rise * 1e12, 2)])
    return ["fanout", "tpd_ps", "tphl_ps", "tplh_ps"], rows


def write(path, header, rows):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(header)
        for row in rows:
            table.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        for temperature in TEMPERATURES:
            for device in DEVICES:
                write(out / f"gmid_{device}_{temperature}C.csv", *gmid_table(device, temperature, folder))
                write(out / f"ron_{device}_{temperature}C.csv", *ron_table(device, temperature, folder))
            write(out / f"delay_inv_{temperature}C.csv", *delay_table(temperature, folder))
            print(f"tables at {temperature} C written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
