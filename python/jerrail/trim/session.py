"""Simulation tester: one libngspice session, one operating point per read."""

import glob
import os
import re
from pathlib import Path

from .ngspice import SETTINGS, Ngspice, NgspiceError
from .search import Refused, TrimError, trim_all
from .tester import COMPARATORS, Tester, TesterError, trim_pins

ROOT = Path(__file__).resolve().parents[3]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
KIT_CELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SUPPLY = 1.8
TEMPERATURE = 27
SOURCE_RESISTANCE = 1000.0

TRIM_PINS = [pin for name in COMPARATORS for pin in trim_pins(name, 0)]
TRIM_PINS.sort(key=lambda pin: (COMPARATORS.index(pin[5:].rsplit("_", 1)[0]),
                                "down" in pin, pin[-1]))

# Tops of the session. The whole macro is the normal case; the bank alone
# serves while the macro is not assembled.
MACRO_TOP = ("xjerrail vin 0 sense clk rst_n en mode below above " + " ".join(TRIM_PINS) + " jerrail",
             "rclk clk 0 1k", "rrst rst_n 0 1k", "ren en 0 1k")
BANK_TOP = ("xbank vin 0 sense mode below above " + " ".join(TRIM_PINS) + " comparator_bank",)


def session_deck(includes, top="jerrail"):
    """Deck text for a session: the includes (header first), then the tester's sources."""
    lines = ["jerrail trim session"]
    lines += [f".include {path}" for path in includes]
    lines += [f".temp {TEMPERATURE}", f"vvin vin 0 {SUPPLY}",
              "vsense sense_source 0 0.78", f"rsense sense_source sense {SOURCE_RESISTANCE:g}",
              f"vmode mode_source 0 {SUPPLY}", f"rmode mode_source mode {SOURCE_RESISTANCE:g}"]
    for pin in TRIM_PINS:
        lines.append(f"v{pin} {pin}_source 0 0")
        lines.append(f"r{pin} {pin}_source {pin} {SOURCE_RESISTANCE:g}")
    lines += list(MACRO_TOP if top == "jerrail" else BANK_TOP)
    # rshunt puts 1 pS from every node to ground (1.8 pA at most, far under any junction's leakage)
    # and gives the flying capacitors' plates, which only off switches hold in an operating point, a
    # path that Newton can see: at sf, sample 1, a die took 97 s with 0.58 s a read and 68 s with
    # 0.35 s a read, with the same codes, trips and untrimmed offsets to the printed 0.01 mV
    # (2026-12-23); at tt it changed nothing
    lines += [".option klu rshunt=1e12", ".end"]
    return lines


class SimulationTester(Tester):

    def __init__(self, deck_lines, ngspice=None):
        self.ngspice = ngspice or Ngspice.shared()
        for line in SETTINGS:
            self.ngspice.command(line)
        self.ngspice.load(deck_lines)

    def _alter(self, source, volts):
        self.ngspice.command(f"alter v{source} dc={volts:.6f}")

    def set_sense(self, volts):
        self._alter("sense", volts)

    def set_code(self, comparator, code):
        for pin, level in trim_pins(comparator, code).items():
            self._alter(pin, SUPPLY if level else 0.0)

    def set_mode(self, half):
        self._alter("mode", SUPPLY if half else 0.0)

    def read(self):
        try:
            lines = self.ngspice.command("op")
            self._check(lines, "operating point")
            supply = self.ngspice.value("vin")
            levels = [self.ngspice.value(name) for name in ("below", "above")]
            self.ngspice.command("destroy all")
        except NgspiceError as error:
            raise TesterError(str(error)) from error
        return _logic(levels[0], levels[1], supply)

    @staticmethod
    def _check(lines, what):
        text = "".join(lines).lower()
        # ngspice falls back to a transient operating point when op fails. A failed dynamic gmin
        # stepping that true gmin or source stepping then completes is a converged point.
        if re.search(r"(true gmin|source) stepping completed", text):
            text = re.sub(r"dynamic gmin stepping failed", "", text)
        if "transient op" in text or "failed" in text or re.search(r"\berror\b", text):
            raise TesterError(f"{what} failed: " + " | ".join(lines)[-400:])


def _logic(below, above, supply):
    answer = []
    for name, volts in (("below", below), ("above", above)):
        if volts > 0.8 * supply:
            answer.append(True)
        elif volts < 0.2 * supply:
            answer.append(False)
        else:
            raise TesterError(f"{name} at {volts:.3f} V is no logic level")
    return tuple(answer)


def kit_cells(paths, directory):
    """Copy only the kit standard cells that the given netlists use.

    The whole kit file takes over a minute to parse, so a standalone run
    includes this extract instead.
    """
    text = "\n".join(Path(path).read_text() for path in paths)
    wanted = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text))
    cells = {}
    for block in re.findall(r"^\.subckt .*?^\.ends.*?$", Path(KIT_CELLS).read_text(), re.M | re.S | re.I):
        cells[block.split()[1]] = block
    lines = []
    for name in sorted(wanted):
        if name not in cells:
            raise FileNotFoundError(f"kit cell {name} not in {KIT_CELLS}")
        lines.append(cells[name])
    path = Path(directory) / "kit_cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


PARKED = ROOT / "spice" / "controller_parked.spice"


# The bank as drawn: make layout writes its extraction here (Magic, capacitance only)
EXTRACTED_BANK = ROOT / "build" / "extracted" / "comparator_bank.spice"
BANK_LAYOUT_SCRIPT = ROOT / "layout" / "comparator_bank.py"


def extracted_bank():
    """The extracted bank if make layout has written one since the layout script last changed, else None."""
    if EXTRACTED_BANK.exists() and EXTRACTED_BANK.stat().st_mtime >= BANK_LAYOUT_SCRIPT.stat().st_mtime:
        return EXTRACTED_BANK
    return None


def project_netlist(directory):
    """The project's cells and the kit cells they use, for runs outside signoff, with the bank's
    extraction in place of its schematic once make layout has written it.

    The session parks the controller (spice/controller_parked.spice): the trim reads the bank with
    rst_n and en low and the clock held, when the controller only holds its reset outputs.
    """
    bank = extracted_bank()
    paths = sorted(path for path in glob.glob(str(ROOT / "spice" / "*.spice"))
                   if Path(path).name != "controller_cosim.spice"
                   and not (bank and Path(path).name == "comparator_bank.spice"))
    if bank:
        paths.append(str(bank))
    return [kit_cells(paths, directory)] + paths


def macro_ready():
    return (ROOT / "spice" / "jerrail.spice").exists() and PARKED.exists()


def standalone_header(directory, sample=None, skew=None):
    """Write a model header like the one signoff supplies, and return its path."""
    process = skew or "tt"
    section = process if sample is None else f"{process}_mm"
    lines = ["* trim header", f".lib {KIT_LIBRARY} {section}"]
    if sample is not None:
        lines.append(f".option seed={int(sample)}")
    lines += [f".temp {TEMPERATURE}", f".param vdd={SUPPLY}"]
    path = Path(directory) / "trim_header.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


SKEWS = ("sf", "fs")


class HeaderError(ValueError):
    """The model header cannot be turned into a skewed corner."""


def skew_header(text, skew):
    """Turn a flattened typical header (section tt or tt_mm) into the skewed one.

    The kit's sf_mm and fs_mm sections differ from tt_mm in exactly the FET
    parameter file and the two legacy corner includes, so each of those must
    appear on exactly one line.
    """
    if skew not in SKEWS:
        raise HeaderError(f"unknown skew {skew!r}, expected one of {', '.join(SKEWS)}")
    replacements = [("parameters_fet_tt.spice", f"parameters_fet_{skew}.spice"),
                    ("corners/tt.spice", f"corners/{skew}.spice"),
                    ("corners/tt/", f"corners/{skew}/")]
    lines = text.splitlines()
    for old, new in replacements:
        hits = [index for index, line in enumerate(lines) if old in line]
        if len(hits) != 1:
            raise HeaderError(f"header holds {len(hits)} lines with {old!r}, expected exactly one")
        index = hits[0]
        if not lines[index].lstrip().lower().startswith(".include"):
            raise HeaderError(f"{old!r} is not on an .include line: {lines[index]!r}")
        if lines[index].count(old) != 1:
            raise HeaderError(f"{old!r} appears twice on one line: {lines[index]!r}")
        lines[index] = lines[index].replace(old, new)
    return "\n".join(lines) + "\n"


def trim_codes(header_text_or_path, include_paths):
    """Run the trim at 27 C and 1.8 V and return the signed codes by comparator (codes only: the
    untrimmed trips and the final measure are left out, as they change no code)."""
    header = str(header_text_or_path)
    if "\n" in header or not os.path.exists(header):
        directory = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "trim"))
        directory.mkdir(parents=True, exist_ok=True)
        path = directory / "trim_header_given.spice"
        path.write_text(header if header.endswith("\n") else header + "\n")
        header = str(path)
    includes = [header] + [str(path) for path in include_paths]
    if not any(Path(path).name == "jerrail.spice" for path in include_paths):
        raise TrimError("the trim runs on the whole macro, and spice/jerrail.spice is not among the includes")
    if not any(Path(path).name == "controller_parked.spice" for path in include_paths):
        raise TrimError("the trim session parks the controller, and spice/controller_parked.spice is not among the includes")
    tester = SimulationTester(session_deck(includes, "jerrail"))
    try:
        results = trim_all(tester, measure=False)
    except Refused as refusal:
        # A refused die still has its nearest codes, and a converter bench runs with them
        print(f"trim refused the die ({refusal})")
        results = refusal.results
    return {name: result.code for name, result in results.items()}
