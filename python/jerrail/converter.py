"""Whole-converter transient benches, run by signoff as command benches."""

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
from jerrail.trim.ngspice import SETTINGS

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 50e-9
FIRST_EDGE = 25e-9
RESET_RELEASE = 40e-9
SETTLE_CYCLES = 100
SHORT_SETTLE_CYCLES = 40  # half and no-load, where N settles within 30 cycles (see CASES)
MEASURE_CYCLES = 200
WAKE_IDLE_CYCLES = 60
RATIO_DOWN_CYCLES = 130  # 20 before the change and 5.5 us after it, past the 5 us limit
TAIL_CYCLES = 20  # the last 1 us of a ratio_down case, where the sink must be off and the input at no-load level
RATIO_DOWN_BURST_CYCLES = 350  # ratio_down_10: whole burst periods after the landing (see CASES)
BURST_GAP = 8 * PERIOD  # a frame with no fire ends a burst
COMPARATORS = ("half_low", "half_high", "third_low", "third_high")
# reset_ph1: rst_n falls 11 ns after a clock edge, inside the Ph1 pulse that the edge starts while
# vout climbs and every cycle fires, stays low for two clock edges and is released a quarter
# period after the second, as the start-up reset is released between edges
RESET_INTO = 11e-9
RESET_CYCLES = 2
TRIM_AT = {"temp": 27, "vdd": 1.8}


class BenchError(RuntimeError):
    pass


# Window bounds of each ratio (True: 1/2), from the specification's output limits
WINDOWS = {True: (0.765, 0.795), False: (0.505, 0.535)}


@dataclass
class Case:
    name: str
    half: bool              # ratio at the start, True for 1/2
    load: float             # current sink in the measured window
    preset: float           # vout and the top plates at time 0
    settle: int = SETTLE_CYCLES
    cycles: int = MEASURE_CYCLES
    mode_change: int = 0    # clock edge after which mode selects the other ratio, 0 for none
    stress: bool = False
    resistor: float = 0.0
    idle_load: float | None = None  # load before the window, which then steps to `load`
    en_low: tuple[int, int] | None = None  # en falls a quarter period after the first edge, rises after the second
    reset_edge: int = 0     # clock edge whose Ph1 pulse rst_n falls into (RESET_INTO after it), 0 for none
    tail_bursts: int = 0    # whole burst periods of the input current after a change, 0 for the last 1 us
    end_cycle: int = 0      # cycle from the start at which vout_end is read, 0 for the case's end
    release: float = RESET_RELEASE  # start-up reset released, between clock edges
    supply_ramp: float = 0.0  # vin ramps from 0 over this time from time 0, 0 for a steady vin

    @property
    def reset_fall(self):
        return FIRST_EDGE + self.reset_edge * PERIOD + RESET_INTO

    @property
    def reset_release(self):
        return FIRST_EDGE + (self.reset_edge + RESET_CYCLES) * PERIOD + PERIOD / 4

    @property
    def start(self):
        return FIRST_EDGE + self.settle * PERIOD

    @property
    def stop(self):
        return self.start + self.cycles * PERIOD

    @property
    def end(self):
        return self.start + (self.end_cycle or self.cycles) * PERIOD


CASES = {
    # N settles by cycle 30 at every corner from its reset of 48 (48 to 50, 58 and 49), and over the
    # clean-clone run of 3713459 (2026-12-23) a window from cycle 40 read the same mean within 0.1 mV
    # and ripple within 0.25 mV as one from cycle 100, so half settles for 40 cycles
    "half": [Case("half", True, 300e-6, 0.78, settle=SHORT_SETTLE_CYCLES)],
    "third": [Case("third", False, 150e-6, 0.52)],
    # at no load nothing fires after the first cycles: in the clean-clone run of 3713459 the blocks'
    # input current and vout over windows from cycle 40, 60 and 100 agreed to the printed digit
    # (7.961 and 5.575 uA, 822.13 and 554.34 mV, no cycle fired), so no-load settles for 40 cycles
    "noload": [Case("noload_half", True, 0.0, 0.78, settle=SHORT_SETTLE_CYCLES),
               Case("noload_third", False, 0.0, 0.52, settle=SHORT_SETTLE_CYCLES)],
    # start-up from an empty output, a 1/3 to 1/2 ratio change after 20 cycles, and the start-up
    # with rst_n falling inside the Ph1 pulse of edge 20 (design review, case M2) in the 1/3 ratio,
    # where the reset's move of the mode sample to 1/2 reaches the select (case N5)
    # a resistor takes 300 uA at 0.78 V (200 uA at 0.52 V) and, unlike a current sink, stops at 0 V;
    # at ss_cold, the slowest corner, vout reached the window by cycle 37 from 0 V and by cycle 52
    # after the change, so at edge 20 of the start-up every cycle still fires (in the 1/3 ratio too:
    # reset_ph1 fired at edges 18 to 20 at every corner, 2026-12-24)
    "startup": [Case("startup", True, 0.0, 0.0, settle=0, cycles=60, stress=True, resistor=2.6e3),
                Case("ratio_change", False, 0.0, 0.52, settle=0, cycles=60, mode_change=20, stress=True, resistor=2.6e3),
                Case("reset_ph1", False, 0.0, 0.0, settle=0, cycles=60, stress=True, resistor=2.6e3, reset_edge=20)],
    # start-up from an empty output with vin ramped and the reset held to 0.5 us, into 2.6 kohm,
    # measured from 4 us on, where a start-up once left the loop in a limit cycle across the window
    # that the runs from a preset do not reach (design notes, Controller)
    "startup_load": [Case("startup_load", True, 0.0, 0.0, settle=80, cycles=200, resistor=2.6e3,
                          release=500e-9, supply_ramp=50e-9)],
    # light loads, where the loop must walk N away from its reset value of 48; a bench each, so
    # that no bench runs much longer than half
    "light_half_30": [Case("light_half_30", True, 30e-6, 0.78)],
    "light_half_100": [Case("light_half_100", True, 100e-6, 0.78)],
    "light_third_50": [Case("light_third_50", False, 50e-6, 0.52)],
    # no load until the idle state is reached, then 300 uA for the 200 measured cycles
    "wake": [Case("wake", True, 300e-6, 0.78, settle=WAKE_IDLE_CYCLES, idle_load=0.0)],
    # 1/2 to 1/3 at light load: the rail must come down into the 1/3 window, and the sink that brings
    # it down must be off again by the last 1 us; ratio_down_en changes the ratio while en is low
    # (design review, Review of the corners and the drawn bank, cases M1 and M3)
    # At 10 uA the loop fires bursts of two or three cycles after the change, so its input current
    # is averaged over whole burst periods (design notes, Benches, "Input current over whole
    # bursts"). On transistors (2026-12-24) the landing began at cycle 55 to 57 and the next bursts
    # at 115 to 120, then every 41 to 62 cycles, so 350 cycles hold 4 to 5 whole periods after
    # the landing where 3 are asked; the model's slowest train (ss_cold, 60 to 76 cycles) fits 3.
    # Its end output is still read 5.5 us after the change.
    "ratio_down": [Case("ratio_down_0", True, 0.0, 0.78, settle=0, cycles=RATIO_DOWN_CYCLES, mode_change=20, stress=True),
                   Case("ratio_down_10", True, 10e-6, 0.78, settle=0, cycles=RATIO_DOWN_BURST_CYCLES, mode_change=20,
                        stress=True, tail_bursts=3, end_cycle=RATIO_DOWN_CYCLES),
                   Case("ratio_down_en", True, 0.0, 0.78, settle=0, cycles=RATIO_DOWN_CYCLES, mode_change=20,
                        stress=True, en_low=(19, 40))],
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


def transient(stop):
    """The solver settings and transient of the converter decks (benches/converter/*.sp), which
    write them out; deck() holds each deck's lines to these.
    Converter runs, with the controller as events in Icarus (spice/controller_cosim.spice): the analog
    blocks alone set the step. ngspice's own step control with a 1 ns largest step matched a run with the
    controller's transistors within 0.5 mV of vout over 20 cycles, with the same cycles fired.
    Three quarters of a run is device evaluation, so KLU, bypass (devices whose terminals did not
    move are not evaluated again) and a relative tolerance of 2e-3 in place of 1e-3 pay most. On the
    same deck and trim (half at tt, 2026-12-22), ngspice took 1352 s with none of them, 893 s with KLU
    and bypass and 561 s with all three; the mean output was 0.7891 V in all three, the ripple 16.51,
    16.48 and 16.46 mV, the blocks' input current 186.91, 186.90 and 187.03 uA, and all three fired
    the same 300 cycles."""
    return [".option klu bypass=1 reltol=2e-3", f".tran 1n {stop:g}"]


def stress_transient(stop):
    """The same for the cases with stress rows, which judge the peak voltage of any time point. The
    trapezoidal rule rings on a driver node whose edge is shorter than the step: at ff_hot a NAND
    output of the switch drivers read 40 to 60 mV past its rail for one point after another, where
    a run at a 20 ps largest step and reltol 1e-4 had it smooth (2026-12-23). xmu=0.4 damps that
    ringing. On the first 0.47, 1.2 and 1.57 us of ratio_change, ratio_down_0 and startup at ff_hot
    the largest device voltage read 1.9379, 1.9254 and 1.9315 V against 1.9455, 1.9254 and 1.9243 V
    in that reference, where xmu=0.5 read 1.9388, 1.9357 and 1.9539 V, at the same cost. The peak
    that it reads low (ratio_change, Sw2's lead) is an edge that the step does not resolve, not
    ringing."""
    return [".option klu bypass=1 reltol=2e-3 xmu=0.4", f".tran 1n {stop:g}"]


def transistor_transient(stop):
    """The controller alone on its transistors (benches/converter/controller_alone.sp). A kit flop's
    internal nodes hold less charge than the
    default chgtol of 10 fC, so ngspice's step control ignores them and a master latch can collapse at
    a clock edge; chgtol is tightened. A 0.25 ns step cap matched a 20 ps reference run. KLU cut the
    run at tt from 212 to 157 s with its charge a cycle within 0.6% (364.2 against 362.5 fC
    free-running, 472.6 against 475.5 fC skipping, 2026-12-22); bypass as well took 128 s but moved
    the skipping charge by 1.6%, and is left out. A 0.5 ns cap kept the charge within 0.5% and the
    same fired shares (393.9 against 392.7 fC free-running, 486.9 against 489.5 fC skipping, at tt
    with the merged bank, 2026-12-23) in 145 s against 186 s, and is used. That agreement does not
    hold in general: with the source times written as 24.5n in place of 2.45e-08 (the plain deck),
    the same 0.5 ns run read 398.5 and 506.0 fC, a 0.1 ns cap read 382.8 and 468.6 fC with either
    way of writing them (340 s a run), and a 0.05 ns cap 378.9 and 465.3 fC, so at 0.5 ns the
    charge reads 3 to 9% high. The error
    overstates the no-load current and understates the efficiency (by about 0.75 and 0.3 uA at
    tt), and is listed as controller_charge_step in signoff/pending."""
    return [".option chgtol=1e-16 klu", f".tran 0.5n {stop:g} 0 0.5n"]


# Each case is a plain ngspice deck under benches/converter, named as the case. Python fills in only
# what the run decides: the includes (the corner's header and netlist come from signoff), the trim
# pins from the codes found, and for the stress cases the power devices' nodes to save.
DECKS = ROOT / "benches/converter"


def _spice_number(word):
    return netlist._number(word.replace("{", "").replace("}", ""))


def fill(name, includes, codes=None, stress_nodes=()):
    """The deck benches/converter/NAME.sp with its *@include, *@trim and *@stress lines filled."""
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise BenchError(f"there is no deck {path.relative_to(ROOT)}")
    text = path.read_text()
    fills = {"*@include": [f'.include "{included}"' for included in includes]}
    if codes is not None:
        fills["*@trim"] = [f"r{pin} {pin} {'vin' if level else '0'} 10k" for pin, level in trim_pins(codes).items()]
    if stress_nodes:
        vectors = [f"v({node})" for node in stress_nodes]
        fills["*@stress"] = [".save " + " ".join(vectors[:6])] + ["+ " + " ".join(vectors[index:index + 6])
                                                                  for index in range(6, len(vectors), 6)]
    lines = text.splitlines()
    marks = [line.strip() for line in lines if line.startswith("*@")]
    for mark in marks:
        if mark not in fills:
            raise BenchError(f"{path.name}: {mark} has nothing to fill it (codes or stress nodes missing)")
    for mark in fills:
        if marks.count(mark) != 1:
            raise BenchError(f"{path.name}: {marks.count(mark)} {mark} lines, not one")
    out = []
    for line in lines:
        out.extend(fills.get(line.strip(), [line]) if line.startswith("*@") else [line])
    return "\n".join(out) + "\n"


def tran_stop(text):
    """The stop time of a deck's .tran line."""
    found = re.findall(r"(?im)^\.tran\s+(\S+)\s+(\S+)", text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} .tran lines in the deck, not one")
    return _spice_number(found[0][1])


def deck_saves(name):
    """The vectors that the deck benches/converter/NAME.sp saves on its own .save lines."""
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise BenchError(f"there is no deck {path.relative_to(ROOT)}")
    cards = []
    for line in path.read_text().splitlines()[1:]:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line)
    return {word.lower() for card in cards if card.split()[0].lower() == ".save" for word in card.split()[1:]}


def deck(case, codes, includes, stop, stress_nodes=()):
    """The case's deck, filled; its transient must stop where the case's window asks. A stress node
    that the deck saves already is not saved twice."""
    own = deck_saves(case.name)
    nodes = [node for node in stress_nodes if node not in ("0", "vin") and f"v({node})" not in own]
    text = fill(case.name, includes, codes, nodes if case.stress else ())
    if abs(tran_stop(text) - stop) > 1e-12:
        raise BenchError(f"benches/converter/{case.name}.sp stops at {tran_stop(text):g} s, and the case at {stop:g} s")
    return text


# What every converter deck saves on its own .save line; the stress nodes add to it
STANDARD_SAVES = ("v(vout)", "v(clk)", "v(below)", "v(above)", "v(xdut.ph1_req)",
                  *(f"v(xdut.density{bit})" for bit in range(6)),
                  "v(xdut.xpower.a1)", "v(xdut.xpower.b1)", "v(xdut.xpower.a2)", "v(xdut.xpower.b2)")


# Controller alone on its transistors, for its supply current: a free-running window at the reset
# density N = 48 (no sample forces a cycle, three in four fire), then a window with `above` held high
# (every sample forces a skip). Edge k of the clock is at FIRST_EDGE + k PERIOD; each window runs from
# its first to its last edge. A forced sample moves the frame balance and a free one the accumulator,
# and at tt a forced skip cost 476 fC against 363 fC for a free cycle, so the charge follows the
# share of forced samples rather than the share of fired cycles.
# Both windows are one 8-cycle frame long, so each holds one frame end.
CHARGE_FREE = (2, 10)
CHARGE_SKIP = (12, 20)
ABOVE_FROM = 10


def controller_deck(includes):
    """The controller's transistors alone, fed as in the macro, with the top level's wire loads."""
    text = fill("controller_alone", includes)
    stop = FIRST_EDGE + CHARGE_SKIP[1] * PERIOD + 1e-9
    if abs(tran_stop(text) - stop) > 1e-12:
        raise BenchError(f"controller_alone.sp stops at {tran_stop(text):g} s, and its windows need {stop:g} s")
    return text


def forced_share(time, clock, below, above, start, stop, vdd):
    """Share of the clock edges in a window whose sample forces the cycle (below or above high)."""
    edges = measure.rising_edges(time, clock, vdd / 2, start - PERIOD / 4, stop - PERIOD / 4)
    if not len(edges):
        raise BenchError("no clock edge in the window")
    forced = (measure.sample(time, below, edges, vdd / 2, "below")
              | measure.sample(time, above, edges, vdd / 2, "above"))
    return float(forced.sum()) / len(edges)


def controller_charge(data, vdd):
    """Supply charge per cycle, forced share and fired share of the free-running and the skipping window."""
    windows = {}
    for name, (first, last) in (("free", CHARGE_FREE), ("skip", CHARGE_SKIP)):
        start, stop = FIRST_EDGE + first * PERIOD, FIRST_EDGE + last * PERIOD
        cycles = last - first
        charge = measure.integral(data["time"], -data["i(vsupply)"], start, stop, f"controller current, {name}")
        fired = measure.count_pulses(data["time"], data["v(ph1_req)"], vdd / 2, start - PERIOD / 4,
                                     stop - PERIOD / 4, f"controller ph1_req, {name}")
        forced = forced_share(data["time"], data["v(clk)"], data["v(below)"], data["v(above)"], start, stop, vdd)
        windows[name] = (charge / cycles, forced, fired / cycles)
    return windows


def controller_current(windows, forced):
    """Mean supply current at a share of forced samples, on the line through the two windows."""
    (free_charge, free_forced, _), (skip_charge, skip_forced, _) = windows["free"], windows["skip"]
    if not skip_forced - free_forced > 0.5:
        raise BenchError(f"the controller windows had {free_forced:.2f} and {skip_forced:.2f} of their samples "
                         "forced, too close to tell the charge of a forced cycle")
    if free_charge <= 0 or skip_charge <= 0:
        raise BenchError("the controller drew no charge in a window")
    slope = (skip_charge - free_charge) / (skip_forced - free_forced)
    return (free_charge + slope * (forced - free_forced)) / PERIOD


# The bank alone draws a steady current: ten cycles, the last four measured
BANK_STOP = FIRST_EDGE + 10 * PERIOD
BANK_WINDOW = 4 * PERIOD


def bank_deck(case, codes, includes):
    """The comparator bank alone at the no-load bench's preset, for its share of the no-load current."""
    if not (case.half and case.preset == 0.78):
        raise BenchError("bank_alone.sp holds the bank at 0.78 V in the 1/2 ratio only")
    text = fill("bank_alone", includes, codes)
    if abs(tran_stop(text) - BANK_STOP) > 1e-12:
        raise BenchError(f"bank_alone.sp stops at {tran_stop(text):g} s, and the measure needs {BANK_STOP:g} s")
    return text


# Icarus cannot step back when ngspice rejects a time point after the logic has run to it, so an
# event can land up to the size of that step early or late. Half a nanosecond is 1% of the clock
# period and about two gate delays of the kit cells; ngspice's rejected steps stay well under it.
LARGEST_REVERSAL = 0.5e-9


def cosim_reversals(text):
    """Count and largest size of the steps back in time that the Icarus shim reported."""
    found = re.findall(r"time reversal \(([^()]*)->([^()]*)\) in Icarus Shim VPI", text)
    sizes = []
    for before, after in found:
        try:
            sizes.append(float(before) - float(after))
        except ValueError:
            raise BenchError(f"unreadable time reversal ({before}->{after})") from None
    if any(size < 0 for size in sizes):
        raise BenchError("a time reversal that goes forward")
    if len(sizes) != text.count("time reversal"):
        raise BenchError("a time reversal message in an unknown form")
    return len(sizes), max(sizes, default=0.0)


def _die_with_parent():
    """Kill ngspice when this bench dies, so that a bench stopped at its time limit leaves no run
    holding a core (Linux prctl PR_SET_PDEATHSIG)."""
    import ctypes
    import signal
    ctypes.CDLL(None, use_errno=True).prctl(1, int(signal.SIGKILL))


# ngspice cuts the truncation tolerance trtol from 7 to 1 in any deck with XSPICE devices, which
# the co-simulated controller is, unless xtrtol says otherwise, and the converter's steps are then
# set by that limit. On the first 30 cycles of half at tt (2026-12-23, trim codes 0, parallel units
# merged) trtol 1 took 8782 time points (2256 rejected, 119 s), trtol 3 5080 (898, 64 s) and trtol 7
# 3100 (203, 47 s); against a run at trtol 1, reltol 1e-3 and a 0.2 ns largest step, the output's
# mean moved by 0.33 mV at trtol 3 and 0.83 mV at 7, with the same 23 cycles fired. On the whole half
# bench at tt against the clean-clone run of 1d9ff35 (trtol 1, units apart), trtol 3 gave a mean of
# 0.79087 against 0.79098 V, a ripple of 16.34 against 16.23 mV and the same 234 cycles fired (the
# efficiency 66.37 against 66.74%, from 0.55% more block input current); trtol 7 moved the mean by
# 1.04 mV, past the 1 mV that a change of solver settings may move it, so trtol 3 is kept.
# The benches with stress rows keep trtol 1: in the clean-clone run of 3713459 (2026-12-23) trtol 3
# put g3 at 1.967 V for a time point in start-up at ff_hot (vin 1.85 V), so the peak across Sw3
# read 1.987 V, where trtol 1 and a reference at trtol 1, reltol 1e-3 and a 0.1 ns largest step
# both read 1.922 V with the same 52 cycles fired: a peak over vin on a driver node is a step
# error, and these rows judge the peak.
COSIM_SETTINGS = ("set xtrtol=3",)


def simulate(decks, folder, settings=SETTINGS):
    """Run each named deck in turn in one ngspice process of one thread, and read their raw files."""
    folder = Path(folder)
    # ngspice reads .spiceinit from its working folder
    (folder / ".spiceinit").write_text("\n".join(settings) + "\n")
    link = folder / "controller.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build/controller.vvp")
    results = {}
    for name, text in decks.items():
        path, raw, log = (folder / f"{name}{suffix}" for suffix in (".sp", ".raw", ".log"))
        path.write_text(text)
        with open(log, "w") as stream:
            code = subprocess.run(["ngspice", "-b", "-r", str(raw), str(path)], stdout=stream,
                                  stderr=subprocess.STDOUT, cwd=folder, preexec_fn=_die_with_parent).returncode
        text = log.read_text(errors="replace")
        count, largest = cosim_reversals(text)
        if count:
            print(f"{name}: Icarus stepped back {count} times, at most {1e12 * largest:.0f} ps")
        if largest > LARGEST_REVERSAL:
            raise BenchError(f"ngspice stepped back {1e9 * largest:.3f} ns behind the logic on {name}; see {log}")
        text = re.sub(r"Error: time reversal \([^()]*\) in Icarus Shim VPI!", "", text)
        if code != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", text):
            raise BenchError(f"ngspice failed on {name}; see {log}")
        if not raw.exists():
            raise BenchError(f"ngspice wrote no {raw}; see {log}")
        results[name] = rawfile.read(raw)
    return results


def figures(case, data, vdd, capacitors, charge=None):
    """Figures of a run. The controller runs as events, so its current comes from its transistors
    alone at the same corner (charge, from controller_charge) at the run's share of forced samples. Without
    charge, the input current is that of the blocks alone and there is no efficiency."""
    start, stop = case.start, case.stop
    time, vout = data["time"], data["v(vout)"]
    threshold = vdd / 2
    edges = measure.rising_edges(time, data["v(clk)"], threshold, start - PERIOD / 4, stop - PERIOD / 4)
    if len(edges) != case.cycles:
        raise BenchError(f"{len(edges)} clock edges in the window, not {case.cycles}")
    below = measure.sample(time, data["v(below)"], edges, threshold, "below")
    above = measure.sample(time, data["v(above)"], edges, threshold, "above")
    fired = measure.count_pulses(time, data["v(xdut.ph1_req)"], threshold, start, stop, "ph1_req")
    density = [measure.word(measure.sample(time, data[f"v(xdut.density{bit})"], [moment], threshold, "density")[0]
                            for bit in range(6)) for moment in (start, stop)]
    iin = -data["i(vsupply)"]
    blocks = measure.mean(time, iin, start, stop, "input current")
    result = {
        "vout_mean_v": measure.mean(time, vout, start, stop, "vout"),
        "ripple_mv": 1e3 * measure.ripple(time, vout, start, stop, "vout"),
        "iin_blocks_ua": 1e6 * blocks,
        "skipped_pct": 100 * (1 - fired / case.cycles),
        "forced_pct": 100 * float((below | above).sum()) / case.cycles,
        "below_count": int(below.sum()),
        "above_count": int(above.sum()),
        "density_start": density[0],
        "density_end": density[1],
        "density_change": abs(density[1] - density[0]),
    }
    if charge is None:
        return result
    controller = controller_current(charge, float((below | above).sum()) / case.cycles)
    iin = iin + controller
    result["controller_ua"] = 1e6 * controller
    result["iin_ua"] = 1e6 * (blocks + controller)
    if case.load:
        stored = [(capacitors["cout"], vout),
                  (capacitors["c1"], data["v(xdut.xpower.a1)"] - data["v(xdut.xpower.b1)"])]
        if not case.half:
            stored.append((capacitors["c2"], data["v(xdut.xpower.a2)"] - data["v(xdut.xpower.b2)"]))
        result["efficiency_pct"] = measure.efficiency(time, numpy.full_like(time, vdd), iin, vout,
                                                      numpy.full_like(time, case.load), start, stop, stored)
    return result


DENSITY = tuple(f"v(xdut.density{bit})" for bit in range(6))


def density_range(case, data, vdd):
    """Least and greatest density code N over the window, read at each of its clock edges and at its
    end, where density_end is read."""
    missing = [name for name in ("time", "v(clk)", *DENSITY) if name not in data]
    if missing:
        raise BenchError(f"the run saved no {', '.join(missing)}, which the density range reads")
    time = data["time"]
    edges = measure.rising_edges(time, data["v(clk)"], vdd / 2, case.start - PERIOD / 4, case.stop - PERIOD / 4)
    if len(edges) != case.cycles:
        raise BenchError(f"{len(edges)} clock edges in the window, not {case.cycles}")
    moments = [*edges, case.stop]
    levels = [measure.sample(time, data[name], moments, vdd / 2, "density") for name in DENSITY]
    codes = [measure.word(bits) for bits in zip(*levels)]
    return min(codes), max(codes)


def tail(case, data, vdd, charge):
    """Figures of a ratio_down case after its change: the share of its last TAIL_CYCLES cycles (its
    last 1 us) in which the sink gate was high at any time inside the cycle, and the mean input
    current, the blocks' from the vin source plus the controller's at the share of forced samples
    over the same span (charge, from controller_charge). That span is the last 1 us, in which no
    cycle may fire, because a plain mean over a fired cycle reads where it lands; or, where the
    case asks for it, whole burst periods (burst_span). With the figures comes the span: its first
    and last cycle, its burst periods (0 for the last 1 us) and the cycles at which the bursts after
    the sink's last cycle begin."""
    time = data["time"]
    start = case.stop - TAIL_CYCLES * PERIOD
    edges = measure.rising_edges(time, data["v(clk)"], vdd / 2, start - PERIOD / 4, case.stop - PERIOD / 4)
    if len(edges) != TAIL_CYCLES:
        raise BenchError(f"{len(edges)} clock edges in the last {TAIL_CYCLES} cycles, not {TAIL_CYCLES}")
    sink = data["v(xdut.sink_en)"]
    # each cycle runs from its edge to the next, the last one for a period (the decks run 5 ns on)
    bounds = list(edges[1:]) + [edges[-1] + PERIOD]
    on = sum(measure.peak(time, sink, first, last, "sink_en") > vdd / 2 for first, last in zip(edges, bounds))
    request = data["v(xdut.ph1_req)"]
    fires = measure.rising_edges(time, request, vdd / 2, time[0], time[-1], "ph1_req")
    iin = -data["i(vsupply)"]
    if case.tail_bursts:
        blocks, first, last, periods, bursts = burst_span(case, data, fires, vdd)
        edges = measure.rising_edges(time, data["v(clk)"], vdd / 2, first, last)
        if len(edges) != round((last - first) / PERIOD):
            raise BenchError(f"{len(edges)} clock edges in {1e9 * (last - first):.1f} ns of whole burst periods")
    else:
        fired = len(fires[(fires >= start - PERIOD / 4) & (fires <= case.stop)])
        if fired or measure.value_at(time, request, start - PERIOD / 4, "ph1_req") > vdd / 2:
            raise BenchError(f"{case.name}: a cycle fired in the last 1 us, where a plain mean reads where it lands")
        blocks, first, last, periods, bursts = measure.mean(time, iin, start, case.stop, "input current"), start, case.stop, 0, []
    below = measure.sample(time, data["v(below)"], edges, vdd / 2, "below")
    above = measure.sample(time, data["v(above)"], edges, vdd / 2, "above")
    controller = controller_current(charge, float((below | above).sum()) / len(edges))
    return ({"sink_share_pct": 100 * on / TAIL_CYCLES, "iin_ua": 1e6 * (blocks + controller)},
            {"first": cycle_of(first), "last": cycle_of(last), "periods": periods,
             "bursts": [cycle_of(moment) for moment in bursts]})


def cycle_of(moment):
    """The clock cycle in which a moment lies, counted from edge 0, a quarter period early."""
    return int(numpy.floor((moment - FIRST_EDGE + PERIOD / 4) / PERIOD + 1e-6))


def burst_span(case, data, fires, vdd):
    """Mean input current of the blocks over whole burst periods after a ratio change down: from the
    start of the second burst that begins after the sink stops to the start of the last one in the
    run, at least case.tail_bursts periods. The first is the landing on the new window, which can
    begin in the cycle in which the sink's gate falls (at tt on transistors the loop fired at the
    edge of that cycle), so a burst counts from a period before the sink's last high sample.
    Each end lies a quarter period before the fire that starts its burst, in a cycle's low half.
    Returns the mean, the span's ends, its count of periods and the starts of the bursts after the sink."""
    time = data["time"]
    high = numpy.nonzero(numpy.asarray(data["v(xdut.sink_en)"]) > vdd / 2)[0]
    if not len(high):
        raise BenchError(f"{case.name}: the sink never ran, so there is no landing burst to leave out")
    stopped = time[high[-1]]
    starts = measure.burst_starts(fires, BURST_GAP, "ph1_req")
    after = starts[starts > stopped - PERIOD]
    if len(after) < 2:
        raise BenchError(f"{case.name}: {len(after)} bursts begin after the sink's last cycle at "
                         f"{1e9 * stopped:.0f} ns, and the landing and the bursts after it are needed")
    mean, first, last, periods = measure.burst_mean(time, -data["i(vsupply)"], fires, after[1] - PERIOD / 4, case.stop,
                                                    BURST_GAP, case.tail_bursts, PERIOD / 4, "input current")
    return mean, first, last, periods, after


def settle_time(data, case):
    """Time from the start, or from the ratio change, until vout first enters the new ratio's window,
    from below or from above, whichever side it starts on."""
    low, high = WINDOWS[case.half != bool(case.mode_change)]
    begin = FIRST_EDGE + case.mode_change * PERIOD if case.mode_change else 0.0
    time, vout = data["time"], data["v(vout)"]
    if measure.value_at(time, vout, begin, "vout") < low:
        inside = numpy.nonzero((time >= begin) & (vout >= low))[0]
    else:
        inside = numpy.nonzero((time >= begin) & (vout <= high))[0]
    if not len(inside):
        return numpy.nan
    return float(time[inside[0]] - begin)


def release_time(data, case, vdd):
    """Time from a ratio change down to the first clock edge at which the comparators no longer see
    vout above the new window: the moment the controller stops its sink and the loop takes over.
    Samples count only once `above` has been seen high, because the first ones after the change still
    come from the old pair through the comparators' lag. The window is the comparators', which at a
    hot corner sits above the bounds that the trim set at 27 C, so vout may stop short of 0.535 V."""
    begin = FIRST_EDGE + case.mode_change * PERIOD
    edges = measure.rising_edges(data["time"], data["v(clk)"], vdd / 2, begin, case.stop)
    above = measure.sample(data["time"], data["v(above)"], edges, vdd / 2, "above")
    seen = False
    for edge, high in zip(edges, above):
        if high:
            seen = True
        elif seen:
            return float(edge - begin)
    return numpy.nan


# The power path: the power cell (its eight switches and the output sink) and the switch drivers
# that swing the switches' gates, each as (subcircuit, its instance in jerrail). Every device is a
# 1.8 V device with the same 1.95 V limit across any two of its terminals, so one figure judges them
# all, and the run's log names the device, the terminals and the time of the largest voltage of
# each group (switches, sink, drivers).
POWER_PATH = (("power_cell", "xpower"), ("switch_drivers", "xdrivers"))
SINK = "xpower.xsink"
TERMINALS = ("drain", "gate", "source", "bulk")
TERMINAL_PAIRS = ((0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3))


def device_group(name):
    """The group of a power-path device, by its name from power_devices."""
    if name == SINK:
        return "sink"
    return "switches" if name.startswith("xpower.") else "drivers"


def stress(data, devices):
    """Lowest and highest switch node, and the largest voltage across any two terminals (drain,
    gate, source, bulk) of any device of the power path; with it, for each group of devices, the
    largest voltage as (volts, device, terminals, time)."""
    time = numpy.asarray(data["time"], dtype=float)
    cache = {}

    def volts(node):
        if node == "0":
            return numpy.zeros_like(time)
        if node not in cache:
            if f"v({node})" not in data:
                raise BenchError(f"the run saved no v({node}), which the stress search reads")
            values = numpy.asarray(data[f"v({node})"], dtype=float)
            if values.shape != time.shape or not numpy.all(numpy.isfinite(values)):
                raise BenchError(f"v({node}) is garbled: another length than time, or a value that is not finite")
            cache[node] = values
        return cache[node]

    plates = ["xdut.xpower.a1", "xdut.xpower.b1", "xdut.xpower.a2", "xdut.xpower.b2", "vout"]
    lowest = min(float(volts(node).min()) for node in plates)
    over = max(float((volts(node) - volts("vin")).max()) for node in plates)
    if not devices:
        raise BenchError("no power-path device to judge")
    worst = {}
    for name, terminals in devices:
        if len(terminals) != 4:
            raise BenchError(f"{name} has {len(terminals)} terminals, not drain, gate, source and bulk")
        for first, second in TERMINAL_PAIRS:
            across = numpy.abs(volts(terminals[first]) - volts(terminals[second]))
            index = int(across.argmax())
            group = device_group(name)
            if group not in worst or across[index] > worst[group][0]:
                worst[group] = (float(across[index]), name, f"{TERMINALS[first]}-{TERMINALS[second]}", float(time[index]))
    largest = max(found[0] for found in worst.values())
    return {"node_min_v": lowest, "node_over_vin_v": over, "device_vmax_v": largest}, worst


def power_devices(cells_text, top_text):
    """Every MOSFET of the power path as (name, (drain, gate, source, bulk)), its terminals named as
    the bench's vectors: vin, 0, vout, xdut.NET for another net of jerrail, xdut.INSTANCE.NODE inside
    a cell."""
    outside = {"vin": "vin", "vss": "0", "vout": "vout"}
    devices = []
    for cell, name in POWER_PATH:
        ports, _ = netlist.subcircuit(cells_text, cell)
        nets = netlist.instance(top_text, "jerrail", name)
        if len(nets) != len(ports):
            raise BenchError(f"the {cell} instance in jerrail has another port count than its subcircuit")
        mapping = {port: outside.get(net, f"xdut.{net}") for port, net in zip(ports, nets)}
        found = netlist.mosfets(cells_text, cell, named=True)
        if not found:
            raise BenchError(f"{cell} holds no MOSFET")
        devices += [(f"{name}.{device}", tuple(mapping.get(node, f"xdut.{name}.{node}") for node in terminals))
                    for device, terminals in found]
    if SINK not in [name for name, _ in devices]:
        raise BenchError(f"there is no output sink {SINK} in the power path")
    return devices


def reset_into_pulse(data, case, vdd):
    """Time from the last rise of ph1_req before rst_n falls to that fall, for a case whose reset
    falls inside a Ph1 pulse; the fall must be the case's one, within a nanosecond."""
    time = data["time"]
    falls = measure.falling_edges(time, data["v(rst_n)"], vdd / 2, case.release + PERIOD / 4, time[-1], "rst_n")
    if len(falls) != 1:
        raise BenchError(f"rst_n fell {len(falls)} times after its release at start-up, not once")
    if abs(falls[0] - case.reset_fall) > 1e-9:
        raise BenchError(f"rst_n fell at {1e9 * falls[0]:.2f} ns, and the case has it at {1e9 * case.reset_fall:.2f} ns")
    rises = measure.rising_edges(time, data["v(xdut.ph1_req)"], vdd / 2, time[0], falls[0], "ph1_req")
    if not len(rises):
        raise BenchError("ph1_req never rose before rst_n fell")
    return float(falls[0] - rises[-1])


def select_changes_in_ph1(data, vdd):
    """Times at which half_sel changed while ph1_req was high, over the whole run. A pulse counts from
    a quarter period before its rise, so that a change made by the clock edge that starts the pulse
    counts even where it leads the pulse; a change at an edge that starts no pulse lies half a
    period or more from any pulse and does not count."""
    time = data["time"]
    select, request = data["v(xdut.half_sel)"], data["v(xdut.ph1_req)"]
    threshold = vdd / 2
    changes = numpy.sort(numpy.concatenate([
        measure.rising_edges(time, select, threshold, time[0], time[-1], "half_sel"),
        measure.falling_edges(time, select, threshold, time[0], time[-1], "half_sel")]))
    rises = measure.rising_edges(time, request, threshold, time[0], time[-1], "ph1_req")
    falls = measure.falling_edges(time, request, threshold, time[0], time[-1], "ph1_req")
    pulses = []
    for rise in rises:
        after = falls[falls > rise]
        pulses.append((rise - PERIOD / 4, after[0] if len(after) else time[-1]))
    # a pulse already high at the start of the run
    if len(falls) and (not len(rises) or falls[0] < rises[0]):
        pulses.append((time[0], falls[0]))
    return [float(change) for change in changes if any(low <= change <= high for low, high in pulses)]


def select_moves(data, vdd, since=None):
    """Times at which half_sel changed, either way, from `since` (the run's start if None) to its end."""
    time = data["time"]
    since = time[0] if since is None else since
    return [float(moment) for moment in measure.changes(time, data["v(xdut.half_sel)"], vdd / 2, since, time[-1],
                                                         "half_sel")]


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
    for needed in (controller, ROOT / "build/controller.vvp"):
        if not needed.exists():
            sys.exit(f"{args.bench}: {needed} is missing; run make build first")
    top = ROOT / "spice/jerrail.spice"
    cells_text = netlist.read(cells)
    # every run here is at a process corner, without mismatch, so the drawn bank's unit devices
    # can run as one device a group (netlist.merge_parallel): 757 devices become 599, and the first
    # 30 cycles of half at tt took 119 s in place of 147 s with the output within 0.34 mV and the
    # same 23 cycles fired (2026-12-23, trtol 1 in both)
    if not re.search(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0\s*$", header.read_text()):
        sys.exit(f"{args.bench}: the header does not set MC_MM_SWITCH=0, and the converter benches run without mismatch")
    merged = folder / "cells_merged.spice"
    merged.write_text("* the bench's netlist with parallel equal MOSFETs merged, written by "
                      "python/jerrail/converter.py\n" + netlist.merge_parallel(cells_text))
    cells = merged
    capacitors = capacitors_of(cells_text)
    devices = power_devices(cells_text, netlist.read(top))

    # trim at 27 C and 1.8 V on this process corner, as the tester would, with the controller parked
    from jerrail.trim import trim_codes
    from jerrail.trim.session import PARKED
    trim_header = folder / "trim_header.spice"
    trim_header.write_text(header_at(header.read_text(), TRIM_AT["temp"], TRIM_AT["vdd"]))
    codes = trim_codes(trim_header, [cells, top, PARKED])
    print("trim codes: " + ", ".join(f"{name} {codes[name]:+d}" for name in COMPARATORS))

    started = clock.time()
    decks = {}
    # the efficiency (1/2 ratio), the no-load current and the input current after a ratio change
    # down need the controller's own current
    needs_charge = args.bench in ("half", "noload", "ratio_down")
    if needs_charge:
        decks["controller"] = controller_deck([header, cells, controller])
    cosim = [header, cells, top, ROOT / "spice/controller_cosim.spice"]
    for case in CASES[args.bench]:
        nodes = sorted({node for _, terminals in devices for node in terminals}) if case.stress else ()
        decks[case.name] = deck(case, codes, cosim, case.stop + 5e-9, nodes)
    if args.bench == "noload":
        decks["bank"] = bank_deck(CASES["noload"][0], codes, [header, cells])
    stressed = any(case.stress for case in CASES[args.bench])
    runs = simulate(decks, folder, SETTINGS + (() if stressed else COSIM_SETTINGS))
    print(f"ngspice: {clock.time() - started:.0f} s for {len(decks)} runs in turn")
    charge = controller_charge(runs["controller"], vdd) if needs_charge else None
    if charge:
        for name, (per_cycle, forced, fired) in charge.items():
            print(f"controller {name} window: {1e15 * per_cycle:.1f} fC a cycle, {100 * forced:.0f}% of samples "
                  f"forced, {100 * fired:.0f}% fired")
    if "bank" in runs:
        data = runs["bank"]
        bank = measure.mean(data["time"], -data["i(vsupply)"], BANK_STOP - BANK_WINDOW, BANK_STOP, "bank")
        print(f"bank_ua = {1e6 * bank:.4g}")
    cases = CASES[args.bench]
    for case in cases:
        data = runs[case.name]
        result = figures(case, data, vdd, capacitors, charge)
        if case.stress:
            peaks, worst = stress(data, devices)
            print(f"{case.name}: largest device voltage by group: " + "; ".join(
                f"{group} {volts:.4f} V ({name} {pair} at {1e9 * moment:.2f} ns)"
                for group, (volts, name, pair, moment) in sorted(worst.items())))
            result = peaks | {"vout_end_v": measure.value_at(data["time"], data["v(vout)"], case.end),
                              "settle_ns": 1e9 * settle_time(data, case),
                              "forced_pct": result["forced_pct"]}
            if case.mode_change and case.half:
                result["window_ns"] = 1e9 * release_time(data, case, vdd)
            if case.reset_edge:
                changes = select_changes_in_ph1(data, vdd)
                print(f"{case.name}: half_sel changed inside Ph1 at "
                      + (", ".join(f"{1e9 * moment:.2f} ns" for moment in changes) or "no time"))
                print(f"{case.name}: half_sel changed at "
                      + (", ".join(f"{1e9 * moment:.2f} ns" for moment in select_moves(data, vdd)) or "no time"))
                # counted from the case's reset: at the first edge, under the start-up reset, the
                # select leaves its initial 0 V for the 1/2 level in either ratio
                moves = select_moves(data, vdd, case.reset_fall)
                result["into_pulse_ns"] = 1e9 * reset_into_pulse(data, case, vdd)
                result["select_in_ph1"] = len(changes)
                result["select_moves"] = len(moves)
        if args.bench == "ratio_down":
            found, span = tail(case, data, vdd, charge)
            print(f"{case.name}: input current over cycles {span['first']} to {span['last']}, "
                  + (f"{span['periods']} whole burst periods; bursts after the sink begin at cycles "
                     + ", ".join(str(cycle) for cycle in span["bursts"]) if span["periods"] else "no cycle fired"))
            result |= found
        if args.bench == "startup_load":
            result["density_min"], result["density_max"] = density_range(case, data, vdd)
        if args.bench == "noload":
            print(f"iin_ua = {result['iin_ua']:.4g}")
            print(f"controller_ua = {result['controller_ua']:.4g}")
            print(f"vout_{'half' if case.half else 'third'}_v = {result['vout_mean_v']:.5g}")
            print(f"skipped_pct = {result['skipped_pct']:.4g}")
            print(f"forced_pct = {result['forced_pct']:.4g}")
            continue
        # one case prints plain names, several print each under its case's name
        prefix = f"{case.name}_" if len(cases) > 1 or case.stress else ""
        for name, value in result.items():
            print(f"{prefix}{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
