"""Parameters of the real-number model, fitted from block runs at one corner."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from jerrail import measure, netlist, rawfile
from jerrail.converter import FIRST_EDGE, PERIOD, pin_order, simulate, trim_pins
from jerrail.trim.ngspice import SETTINGS

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
F_CLK = 1 / PERIOD
COMPARATORS = ("half_low", "half_high", "third_low", "third_high")
RATIOS = {"half": 1 / 2, "third": 1 / 3}
CENTRES = {"half": 0.78, "third": 0.52}
BOUNDS = {"half_low": 0.765, "half_high": 0.795, "third_low": 0.505, "third_high": 0.535}

# Open loop, firing every cycle, at no load and at each ratio's rated load: v_open is then the cell's
# own output at no load, and the line through both is exact where the model is compared (300 uA in
# the 1/2 ratio). The output bends over that range (at tt its slope is 310 ohm near no load and
# 269 ohm between 200 and 400 uA), and the line through the ends keeps the model's idle level.
OPEN_LOOP_LOADS = {"half": (0.0, 300e-6), "third": (0.0, 150e-6)}
OPEN_LOOP_CYCLES = 20
SETTLED_FROM = 5           # cycle means before this one still hold the flying capacitor's own start
SETTLED_WITHIN = 2e-3      # a run ends this close to its extrapolated answer, or runs again from it
OPEN_LOOP_ATTEMPTS = 3
CHARGE_CYCLES = 10         # the last cycles of each open-loop run, for the supply charge
GUESS_OHM = 300.0          # output impedance of the plan's budget, only for presets

# One fired cycle from rest: the request rises in the high half of cycle 2, after 100 ns of rest
PACKET_LOADS = {"half": 300e-6, "third": 150e-6}
PACKET_CYCLE = 2
PACKET_SLOPE = (40e-9, 120e-9)
PACKET_AFTER = 40e-9       # Ph2 charge sharing has ended this long after p2 rises
PACKET_STOP = 260e-9

# Comparators: steps of two overdrives each way through each trip, then ramps each way at three
# slopes from 0.025 mV/ns to the 300 uA skip slope (0.25 mV/ns), and t0 and area fitted to all ten
# answers of an edge together. A fit from the two steps alone answered the 0.25 mV/ns ramp 12 to 19%
# late (135.7 against 122 ns on half_low's assert at tt), and every slower ramp as late (design
# review, case N4). Holds are long enough for the slowest step answer (third_low took 309 ns at 5 mV
# at tt and 460 ns at ss_cold); a ramp's answer may come until the hold after the ramp ends. The
# trips come from a coarse DC sweep over the bounds and 50 mV either side, then a fine one around
# each trip.
OVERDRIVES = (5e-3, 15e-3)
RAMP_SLOPES = (0.025e6, 0.08e6, 0.25e6)   # V/s
HOLD = 600e-9
SETTLE_MARGIN = 100e-9     # an answer must leave this much of its hold for the comparator to settle
ANSWER_RESOLUTION = 2e-9   # the largest step of the bank's transient (benches/fit_bank_steps.sp)
EDGE = 1e-9
RAMP_SLOPE = 0.25e6        # the 300 uA skip slope, V/s
RAMP_SPAN = 15e-3
SWEEP_MARGIN = 0.05
SWEEP_STEP = 2e-3
FINE_SPAN = 2e-3
FINE_STEP = 0.1e-3

# Controller alone, free running at its reset density: one period of the accumulator (three cycles
# fired in four at N = 48). At tt the four cycles from edge 2 drew 7.70 uA and the frame of eight
# from edge 2 7.81 uA, 0.05% of the input current at 300 uA (2026-12-23).
CONTROLLER_FRAME = (2, 6)

# Sink: a conductance through the origin over the way down from the 1/2 to the 1/3 window
SINK_RANGE = (0.52, 0.80)

# Pair change: the mode pin moves once, from the pair that the operating point selects to the other
# one, which has stood parked (first stages low: `below` 0 and `above` 1) since the operating point.
# The sense node is held where a pin of the new pair must leave its parked level (under the trip of
# either of its comparators) at the levels where the converter meets that pair: the 1/3 pair on an
# entry to its ratio with vout just under its trips (5 and 15 mV), the 1/2 pair 15 mV under each trip
# and at the 1/3 ratio's centre, which a 1/3 to 1/2 change meets. At the 1/2 ratio's centre the 1/3
# pair's parked levels are its answer. The mux on the raw mode pin shows the new pair within 0.7 ns
# at tt, ss_cold and ff_hot (model_fit, 2026-12-24), so a pin still on the old pair's answer
# SWITCH_LIMIT after the mode pin is refused: the model switches pairs at once.
PARKED_LEVELS = {"half": ((("half_low", 15e-3), ("half_high", 15e-3)), CENTRES["third"]),
                 "third": ((("third_low", 5e-3), ("third_low", 15e-3), ("third_high", 5e-3), ("third_high", 15e-3)),
                           CENTRES["half"])}
PARKED_BEFORE = 100e-9     # the mode pin moves this long after the start
PARKED_HOLD = 1.2e-6       # third_low left its parked level in 361 ns at 5 mV at tt
PARKED_RESOLUTION = 0.5e-9  # the largest step of benches/fit_bank_switch.sp
SWITCH_LIMIT = 2e-9
PARKED = {"below": False, "above": True}

PARAMETERS = ("vin", "f_clk", "c_out", "c_fly_rest_half", "c_fly_rest_third", "v_open_half", "v_open_third",
              "r_ssl_half", "r_fsl_half", "r_ssl_third", "r_fsl_third", "ph1_share_half", "ph1_share_third",
              "q_drive_half", "q_drive_third", "i_bank_half", "i_bank_third", "i_controller", "g_sink") + tuple(
    f"{name}_{item}" for name in COMPARATORS
    for item in ("trip_v", "assert_t0_s", "assert_area_vs", "release_t0_s", "release_area_vs", "assert_exponent",
                 "release_exponent")) + tuple(
    f"{name}_{item}" for name in COMPARATORS for item in ("parked_t0_s", "parked_area_vs"))


class FitError(RuntimeError):
    pass


# Decks

def fill(template, **fields):
    """A template from benches/ with each @FIELD@ replaced; every field must be used, and none left."""
    path = BENCHES / template
    if not path.is_file():
        raise FitError(f"the deck template {path} is missing")
    text = path.read_text()
    for key, value in fields.items():
        marker = f"@{key.upper()}@"
        if marker not in text:
            raise FitError(f"{template} has no field {marker}")
        text = text.replace(marker, str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise FitError(f"{template}: fields left unfilled: {', '.join(left)}")
    return text


def with_includes(text, includes):
    """The deck with the includes after its title line."""
    title, _, body = text.partition("\n")
    return title + "\n" + "".join(f'.include "{path}"\n' for path in includes) + body


def vector(data, name, deck="run"):
    """A vector of a run, refused when missing or not finite."""
    if name not in data:
        raise FitError(f"{deck}: the run holds no vector {name}")
    values = numpy.asarray(data[name], dtype=float)
    if not len(values) or not numpy.all(numpy.isfinite(values)):
        raise FitError(f"{deck}: vector {name} is empty or holds a value that is not finite")
    return values


def read_run(path):
    """A raw file of a block run, refused when missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"the block run {path} is missing")
    try:
        return rawfile.read(path)
    except rawfile.RawFileError as error:
        raise FitError(str(error)) from None


def crossings(time, values, level, rising):
    """Times at which a waveform crosses a level in one direction, interpolated."""
    above = values > level
    index = numpy.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


# Power path, firing every cycle

def cycle_bounds(count):
    """Start and end of each cycle, a quarter period before its clock edge, where the cell rests in Ph2."""
    return [(FIRST_EDGE + (k - 0.25) * PERIOD, FIRST_EDGE + (k + 0.75) * PERIOD) for k in range(count)]


def cycle_means(time, vout, count):
    return numpy.array([measure.mean(time, vout, start, stop, "vout") for start, stop in cycle_bounds(count)])


def steady_value(means, first=SETTLED_FROM):
    """The value that cycle means approach, m_k = v + a rho^k, fitted over a grid of rho, and how far
    the last mean still is from it.

    A run preset near its answer has almost no decay left, and then rho does not matter."""
    values = numpy.asarray(means[first:], dtype=float)
    if len(values) < 6 or not numpy.all(numpy.isfinite(values)):
        raise FitError("too few finite cycle means to find the settled output")
    steps = numpy.arange(len(values))
    best = None
    for rho in numpy.linspace(0.3, 0.98, 137):
        basis = numpy.column_stack([numpy.ones(len(values)), rho ** steps])
        solution, *_ = numpy.linalg.lstsq(basis, values, rcond=None)
        error = float(numpy.sqrt(numpy.mean((basis @ solution - values) ** 2)))
        if best is None or error < best[0]:
            best = (error, float(solution[0]), float(solution[1]), float(rho))
    error, settled, amplitude, rho = best
    if error > 0.2e-3:
        raise FitError(f"the cycle means do not settle geometrically (rms misfit {1e3 * error:.3f} mV)")
    return settled, abs(amplitude) * rho ** (len(values) - 1)


def thevenin(points):
    """v_open and R_out from settled outputs at two loads [(load A, vout V), ...]."""
    (first_load, first_v), (second_load, second_v) = sorted(points)
    if not second_load > first_load:
        raise FitError("the open-loop loads must differ")
    resistance = (first_v - second_v) / (second_load - first_load)
    if not resistance > 0:
        raise FitError(f"the output rises with load ({first_v:.4f} V at {1e6 * first_load:.0f} uA, "
                       f"{second_v:.4f} V at {1e6 * second_load:.0f} uA)")
    return first_v + first_load * resistance, resistance


def ideal_period(ratio, state, load, vin, capacitors, frequency=F_CLK):
    """One clock period of the cell with ideal switches that settle completely at the start of each
    phase, connected as the switch table has them, under a steady load. state holds the flying
    capacitors' voltages and vout; the period's end state and vout at both ends of both phases.

    In Ph1 the flying capacitors sit in series between vin and vout (C1 alone in the 1/2 ratio, C1
    and C2 in the 1/3 ratio), so their voltages and vout's add up to vin; in Ph2 each sits across
    the output. The load drains whatever capacitance vout sees in each phase."""
    flying = ["c1"] if ratio == "half" else ["c1", "c2"]
    c_out = capacitors["cout"]
    series = 1 / sum(1 / capacitors[name] for name in flying)
    rest = c_out + sum(capacitors[name] for name in flying)
    half = 1 / (2 * frequency)
    *volts, vout = state
    # Ph1: one charge through the series chain and Cout closes the loop to vin
    charge = (vin - vout - sum(volts)) / (1 / c_out + 1 / series)
    vout += charge / c_out
    volts = [volt + charge / capacitors[name] for volt, name in zip(volts, flying)]
    levels = [vout]
    drop = load * half / (c_out + series)
    vout -= drop
    volts = [volt + series * drop / capacitors[name] for volt, name in zip(volts, flying)]
    levels.append(vout)
    # Ph2: every capacitor across the output
    vout = (c_out * vout + sum(capacitors[name] * volt for volt, name in zip(volts, flying))) / rest
    levels.append(vout)
    vout -= load * half / rest
    levels.append(vout)
    return numpy.array([vout] * len(flying) + [vout]), levels


def ideal_cell_output(ratio, load, vin, capacitors, frequency=F_CLK):
    """Mean output of the ideal cell in its periodic steady state. A period is an affine map of the
    state, x' = A x + b, so the steady state solves (1 - A) x = b."""
    size = 2 if ratio == "half" else 3
    offset, _ = ideal_period(ratio, numpy.zeros(size), load, vin, capacitors, frequency)
    matrix = numpy.column_stack([ideal_period(ratio, column, load, vin, capacitors, frequency)[0] - offset
                                 for column in numpy.eye(size)])
    steady = numpy.linalg.solve(numpy.eye(size) - matrix, offset)
    _, levels = ideal_period(ratio, steady, load, vin, capacitors, frequency)
    return sum(levels) / 4


def slow_switching_impedance(ratio, capacitors, vin, frequency=F_CLK, load=100e-6):
    """R_SSL: the ideal cell's fall of mean output with load. With Cout far larger than the flying
    capacitors it is the charge-multiplier result, 1/(4 C1 f) in the 1/2 ratio and 2/(9 C f) with
    C1 = C2 = C in the 1/3 ratio; the drawn Cout of 26 times C1 takes about 4% off either."""
    return (ideal_cell_output(ratio, 0.0, vin, capacitors, frequency)
            - ideal_cell_output(ratio, load, vin, capacitors, frequency)) / load


def fast_switching_impedance(r_out, r_ssl):
    """R_FSL = sqrt(R_out^2 - R_SSL^2); an output impedance under the slow-switching limit is refused,
    because the capacitors then deliver more than their charge multipliers allow."""
    if not r_out > 0 or not r_ssl > 0:
        raise FitError(f"impedances must be positive (R_out {r_out:.4g}, R_SSL {r_ssl:.4g} ohm)")
    if r_out < r_ssl:
        raise FitError(f"R_out {r_out:.1f} ohm is under the slow-switching limit {r_ssl:.1f} ohm, "
                       "so no R_FSL gives it")
    return math.sqrt(r_out ** 2 - r_ssl ** 2)


def supply_charge(time, current, bounds, name):
    """Charge drawn from a supply (its branch current is negative when it delivers) in each cycle."""
    return numpy.array([measure.integral(time, -current, start, stop, name) for start, stop in bounds])


def drive_charge(time, vout, cell, drive, load, ratio, c_rest, count, last=CHARGE_CYCLES):
    """Charge per fired cycle from the cell's and the drivers' supplies beyond M*q, over the last cycles
    of an open-loop run; q counts the load's charge and the change of charge on the resting output."""
    bounds = cycle_bounds(count)[-last:]
    cell_charge = supply_charge(time, cell, bounds, "cell supply")
    drive_charge_ = supply_charge(time, drive, bounds, "driver supply")
    rest = numpy.array([[measure.value_at(time, vout, start), measure.value_at(time, vout, stop)] for start, stop in bounds])
    delivered = load * PERIOD + c_rest * (rest[:, 1] - rest[:, 0])
    return float(numpy.mean(cell_charge + drive_charge_ - RATIOS[ratio] * delivered))


# Power path, one fired cycle

@dataclass
class Packet:
    """Rest capacitance at vout, and each phase's rise of vout and length, of one fired cycle."""
    load: float
    c_rest: float
    ph1_rise: float
    ph1_time: float
    ph2_rise: float
    ph2_time: float
    v_before: float        # vout as Ph1 starts

    def charges(self, c_out):
        """Charge of Ph1 and of Ph2: in Ph1 the output node is c_out alone, as the model has it, and in
        Ph2 it is the rest capacitance, so each phase's charge is its capacitance times the rise plus
        what the load took meanwhile."""
        first = c_out * self.ph1_rise + self.load * self.ph1_time
        second = self.c_rest * self.ph2_rise + self.load * self.ph2_time
        if not (first > 0 and second > 0):
            raise FitError(f"a phase of the fired cycle delivered no charge (Ph1 {first:.3g} C, Ph2 {second:.3g} C)")
        return first, second

    def ph1_share(self, c_out):
        first, second = self.charges(c_out)
        return first / (first + second)


def packet(time, vout, p1, p2, load, vdd, slope_window=PACKET_SLOPE, fire_after=PACKET_SLOPE[1], after=PACKET_AFTER):
    """One fired cycle from rest: the rest capacitance from the load's slope before the fire, then
    the rise of vout over Ph1 (p1 rising to p2 rising) and over Ph2 until its charge sharing is over."""
    time, vout = numpy.asarray(time, dtype=float), numpy.asarray(vout, dtype=float)
    inside = (time >= slope_window[0]) & (time <= slope_window[1])
    if inside.sum() < 3:
        raise FitError("too few points before the fired cycle to read the rest slope")
    slope = numpy.polyfit(time[inside], vout[inside], 1)[0]
    if not slope < 0:
        raise FitError(f"vout does not fall under its load at rest (slope {slope:.4g} V/s)")
    starts = [moment for moment in crossings(time, p1, vdd / 2, True) if moment > fire_after]
    if len(starts) != 1:
        raise FitError(f"{len(starts)} Ph1 pulses after the rest, not one")
    phase1 = starts[0]
    phase2 = [moment for moment in crossings(time, p2, vdd / 2, True) if moment > phase1]
    if not phase2:
        raise FitError("Ph2 does not return after the fired cycle")
    phase2 = phase2[0]
    settled = phase2 + after
    if settled > time[-1]:
        raise FitError("the run ends before the fired cycle's Ph2 has settled")
    before, middle, end = (measure.value_at(time, vout, moment) for moment in (phase1, phase2, settled))
    return Packet(load, load / -slope, middle - before, phase2 - phase1, end - middle, settled - phase2, before)


# Comparators

def trip(sense, output, vdd, rising, name):
    """Sense voltage at which a DC sweep's output crosses half the supply, exactly once."""
    found = crossings(numpy.asarray(sense, dtype=float), numpy.asarray(output, dtype=float), vdd / 2, rising)
    if len(found) != 1:
        raise FitError(f"{name}: {len(found)} crossings of half the supply in the sweep, not one")
    return float(found[0])


def window_current(sense, current, low, high):
    """Mean supply current over the sweep points inside the window (current of the supply's branch)."""
    sense, current = numpy.asarray(sense, dtype=float), numpy.asarray(current, dtype=float)
    inside = (sense > low) & (sense < high)
    if inside.sum() < 3:
        raise FitError("fewer than three sweep points inside the window")
    value = float(numpy.mean(-current[inside]))
    if not value > 0:
        raise FitError(f"the bank draws {value:.3g} A inside its window")
    return value


def integrator(first, second, resolution=0.0):
    """t0 and area of a delayed integrator from two steps [(overdrive V, answer s), ...]: t = t0 + area/V.

    Answers are read to `resolution` (the transient's largest step). Two answers closer than that
    give no area, and the comparator answers in t0 whatever the overdrive; an answer that grows
    with overdrive by more than that, or a t0 under zero by more than that, is refused."""
    (small, slow), (large, fast) = sorted([first, second])
    if not large > small > 0:
        raise FitError("two different positive overdrives are needed")
    if slow - fast < -resolution:
        raise FitError(f"the answer does not shorten with overdrive ({1e9 * slow:.2f} ns at {1e3 * small:.1f} mV, "
                       f"{1e9 * fast:.2f} ns at {1e3 * large:.1f} mV)")
    if slow - fast <= resolution:
        return (slow + fast) / 2, 0.0
    area = (slow - fast) / (1 / small - 1 / large)
    t0 = slow - area / small
    if t0 < -resolution:
        raise FitError(f"the answers fit t0 + area/V only with a negative t0 ({1e9 * t0:.2f} ns)")
    return max(t0, 0.0), area


def ramp_answer(t0, area, slope, exponent=1.0):
    """Answer of the delayed integrator to a ramp through its trip: the integral of the overdrive to
    the power p, (S t)^p, reaches the area when S^p t^(p+1) / (p+1) = area."""
    return t0 + ((exponent + 1) * area / slope ** exponent) ** (1 / (exponent + 1))


def stimulus_answer(t0, area, stimulus, exponent=1.0):
    """The integrator's answer to ("step", overdrive V) or ("ramp", slope V/s)."""
    kind, size = stimulus
    if kind == "step":
        return t0 + area / size ** exponent
    if kind == "ramp":
        return ramp_answer(t0, area, size, exponent)
    raise FitError(f"unknown stimulus {kind!r}")


# The bank's answers do not follow a plain integrator of the overdrive (p = 1). Fitted to steps and
# ramps together at p = 1, seven of the eight edges missed a ramp by more than 10% at tt (9.2 to
# 13.8%, the slowest ramp late) while the 5 mV step came 8 to 20% early; on four of those edges a
# trial fit found p of 0.40 to 0.55 with every answer within 7% (block runs of the model bench at
# tt, 2026-12-24). So p is fitted too, over this range.
EXPONENTS = numpy.round(numpy.arange(0.25, 1.5001, 0.01), 2)


def integrator_fit(measured, resolution=0.0):
    """t0, area and exponent p of a delayed integrator fitted to answers of steps and ramps together,
    {("step", V) or ("ramp", S): answer s}:
        the pin answers t0 after  integral |v - trip|^p dt  reaches the area,
        step V: t = t0 + area / V^p,   ramp S: t = t0 + ((p+1) area / S^p)^(1/(p+1))
    Each answer counts by its relative error, so a 30 ns step answer weighs as much as a 400 ns
    slow-ramp one: minimise sum ((t0 + h_i - t_i) / t_i)^2. For a given area and p the best t0 is a
    weighted mean (held at 0 or more), so area and p are searched on grids, each refined around its
    best. An answer that does not shorten as the stimulus grows, beyond the resolution, is refused."""
    steps = sorted((size, answer) for (kind, size), answer in measured.items() if kind == "step")
    ramps = sorted((size, answer) for (kind, size), answer in measured.items() if kind == "ramp")
    if len(steps) + len(ramps) != len(measured) or len(measured) < 3 or not steps or not ramps:
        raise FitError("the fit needs at least three answers, steps and ramps, each a step or a ramp")
    if any(size <= 0 or not answer > 0 for size, answer in steps + ramps):
        raise FitError("overdrives, slopes and answers must be positive")
    for name, group in (("overdrive", steps), ("slope", ramps)):
        for (small, slow), (large, fast) in zip(group, group[1:]):
            if slow - fast < -resolution:
                raise FitError(f"the answer does not shorten with {name} ({1e9 * slow:.2f} ns, then "
                               f"{1e9 * fast:.2f} ns)")
    answers = numpy.array([answer for _, answer in steps + ramps])
    weights = 1 / answers ** 2
    volts = numpy.array([size for size, _ in steps])
    slopes = numpy.array([size for size, _ in ramps])

    def costs(areas, exponent):
        """Cost and best t0 for each area (rows) at one exponent."""
        areas = numpy.asarray(areas, dtype=float)[:, None]
        shape = numpy.hstack([areas / volts ** exponent,
                              ((exponent + 1) * areas / slopes ** exponent) ** (1 / (exponent + 1))])
        t0 = numpy.maximum(numpy.sum(weights * (answers - shape), axis=1) / numpy.sum(weights), 0.0)
        return numpy.sum(weights * (t0[:, None] + shape - answers) ** 2, axis=1), t0

    grid = numpy.concatenate([[0.0], numpy.geomspace(1e-16, 1e-5, 1101)])

    def best_area(exponent):
        """(cost, area, t0) at one exponent: the grid, then a finer one around its best."""
        cost, _ = costs(grid, exponent)
        index = int(numpy.argmin(cost))
        fine = numpy.linspace(grid[max(index - 1, 0)], grid[min(index + 1, len(grid) - 1)], 201)
        cost, t0 = costs(fine, exponent)
        index = int(numpy.argmin(cost))
        return float(cost[index]), float(fine[index]), float(t0[index])

    # the exponent on its grid, then to a twentieth of its step around the best
    coarse = min(EXPONENTS, key=lambda exponent: best_area(exponent)[0])
    step = EXPONENTS[1] - EXPONENTS[0]
    exponent = min(numpy.linspace(max(coarse - step, EXPONENTS[0]), min(coarse + step, EXPONENTS[-1]), 41),
                   key=lambda exponent: best_area(exponent)[0])
    _, area, t0 = best_area(exponent)
    return t0, area, float(exponent)


def ramp_error_pct(measured, t0, area, exponent=1.0):
    """Largest distance of the integrator's ramp answers from the measured ones, in percent of each."""
    ramps = [(stimulus, answer) for stimulus, answer in measured.items() if stimulus[0] == "ramp"]
    if not ramps:
        raise FitError("no ramp answer to compare")
    return max(100 * abs(stimulus_answer(t0, area, stimulus, exponent) - answer) / answer
               for stimulus, answer in ramps)


@dataclass
class Schedule:
    """A piecewise-linear sense waveform and the trip crossings to be timed in it."""
    points: list = field(default_factory=list)
    events: list = field(default_factory=list)   # see step_schedule

    def hold(self, volts, duration):
        if not self.points:
            self.points.append((0.0, volts))
        elif self.points[-1][1] != volts:
            self.points.append((self.points[-1][0] + EDGE, volts))
        self.points.append((self.points[-1][0] + duration, volts))

    def pwl(self):
        return "pwl(" + " ".join(f"{moment:.6g} {volts:.6f}" for moment, volts in self.points) + ")"


def step_schedule(low_name, high_name, low, high):
    """Assert and release steps of both comparators of a pair at each overdrive, then ramps through
    each trip, down and up, at each slope. `below` asserts under the low trip and `above` over the
    high one. Each event is (comparator, edge, stimulus, crossing time, output, rising, last answer
    time)."""
    schedule = Schedule()
    for overdrive in OVERDRIVES:
        for name, centre, output, asserting_up in ((high_name, high, "above", True), (low_name, low, "below", False)):
            start, other = (centre - overdrive, centre + overdrive) if asserting_up else (centre + overdrive, centre - overdrive)
            schedule.hold(start, HOLD)
            for edge, target in (("assert", other), ("release", start)):
                crossing = schedule.points[-1][0] + EDGE / 2
                rising = edge == "assert"
                schedule.events.append((name, edge, ("step", overdrive), crossing, output, rising,
                                        crossing + HOLD - SETTLE_MARGIN))
                schedule.hold(target, HOLD)
    for slope in RAMP_SLOPES:
        for name, centre, output, asserting_up in ((high_name, high, "above", True), (low_name, low, "below", False)):
            # down through the trip, then up: a high comparator releases, then asserts
            for going_up in (False, True):
                start, end = (centre - RAMP_SPAN, centre + RAMP_SPAN) if going_up else (centre + RAMP_SPAN, centre - RAMP_SPAN)
                edge = "assert" if going_up == asserting_up else "release"
                schedule.hold(start, HOLD)
                begin = schedule.points[-1][0]
                schedule.points.append((begin + 2 * RAMP_SPAN / slope, end))
                schedule.events.append((name, edge, ("ramp", slope), begin + RAMP_SPAN / slope, output, edge == "assert",
                                        begin + 2 * RAMP_SPAN / slope + HOLD - SETTLE_MARGIN))
                schedule.hold(end, HOLD)
    return schedule


def answers(time, outputs, schedule, vdd):
    """Answer time of each timed crossing: from the crossing to the output's first change after it."""
    found = {}
    for name, edge, stimulus, crossing, output, rising, deadline in schedule.events:
        changes = [moment for moment in crossings(time, outputs[output], vdd / 2, rising) if moment > crossing - EDGE]
        if not changes or changes[0] > deadline:
            kind, size = stimulus
            what = f"{1e3 * size:.1f} mV step" if kind == "step" else f"{1e-6 * size:.3f} mV/ns ramp"
            raise FitError(f"{name} did not {edge} within {1e9 * (deadline - crossing):.0f} ns of its crossing ({what})")
        found[(name, edge, stimulus)] = float(changes[0] - crossing)
    return found


# Sink

def sink_conductance(volts, current, span=SINK_RANGE):
    volts, current = numpy.asarray(volts, dtype=float), numpy.abs(numpy.asarray(current, dtype=float))
    inside = (volts >= span[0] - 1e-6) & (volts <= span[1] + 1e-6)
    if inside.sum() < 3:
        raise FitError("fewer than three sink points in its range")
    value = float(numpy.sum(current[inside] * volts[inside]) / numpy.sum(volts[inside] ** 2))
    if not value > 0:
        raise FitError("the sink draws no current")
    return value


# Pair change

@dataclass
class PairRun:
    """A run of benches/fit_bank_switch.sp: the pair that the mode pin selects, the sense level, each
    pin's level on the old pair and on the new one there, and the comparators whose answers out of
    the parked state it gives to the fit (the others' answers are printed against the fit)."""
    name: str
    pair: str
    sense: float
    old: dict
    new: dict
    fits: tuple = ()


def pair_levels(trips, pair, sense):
    """below and above of a pair answering a sense level, from its trips."""
    return {"below": sense < trips[f"{pair}_low"], "above": sense > trips[f"{pair}_high"]}


def pair_change_runs(trips, levels=PARKED_LEVELS):
    """For each pair, the mode pin's move to it with the sense at each of its levels: under a trip
    by an overdrive, which fits that comparator, and at the other ratio's centre, which fits each
    comparator that leaves its parked level there."""
    runs = []
    for pair, other in (("half", "third"), ("third", "half")):
        under, centre = levels[pair]
        for comparator, overdrive in under:
            sense = trips[comparator] - overdrive
            runs.append(PairRun(f"bank_switch_{comparator}_{1e3 * overdrive:.0f}mv", pair, sense,
                                pair_levels(trips, other, sense), pair_levels(trips, pair, sense), (comparator,)))
        new = pair_levels(trips, pair, centre)
        fits = tuple(f"{pair}_{side}" for side, output in (("low", "below"), ("high", "above"))
                     if new[output] != PARKED[output])
        runs.append(PairRun(f"bank_switch_{pair}_at_{1e3 * centre:.0f}mv", pair, centre,
                            pair_levels(trips, other, centre), new, fits))
    return runs


def pin_moves(time, pin, edge, old, parked, new, vdd, hold=PARKED_HOLD, name="pin"):
    """Times after the mode pin's edge at which a pin leaves the old pair's answer for the new pair's
    parked level, and leaves that for the new pair's answer; None for a move between equal levels.
    A pin off the old answer before the edge, off the new one at the end, or crossing half the
    supply any other way is refused, and so is one still on the old answer SWITCH_LIMIT after the
    edge."""
    time, pin = numpy.asarray(time, dtype=float), numpy.asarray(pin, dtype=float)
    if not (time[0] < edge - EDGE and edge + hold <= time[-1]):
        raise FitError(f"{name}: the run does not hold the mode pin's edge and {1e9 * hold:.0f} ns after it")
    threshold = vdd / 2
    before = float(numpy.interp(edge - EDGE, time, pin)) > threshold
    end = float(numpy.interp(edge + hold, time, pin)) > threshold
    if before != old or end != new:
        raise FitError(f"{name}: {'high' if before else 'low'} before the mode pin and {'high' if end else 'low'} "
                       f"{1e9 * hold:.0f} ns after it, where the old pair answers {'high' if old else 'low'} "
                       f"and the new one {'high' if new else 'low'}")
    found = sorted([(moment, True) for moment in crossings(time, pin, threshold, True)]
                   + [(moment, False) for moment in crossings(time, pin, threshold, False)])
    found = [(moment - edge, rising) for moment, rising in found if edge - EDGE < moment <= edge + hold]
    stages = [(stage, after) for stage, before_level, after in (("switch", old, parked), ("answer", parked, new))
              if before_level != after]
    if [rising for _, rising in found] != [after for _, after in stages]:
        raise FitError(f"{name}: crossings after the mode pin {', '.join(f'{1e9 * moment:.1f} ns' for moment, _ in found) or 'none'}, "
                       f"where the move {' then '.join(stage for stage, _ in stages) or 'none'} was expected")
    moves = {"switch": None, "answer": None}
    for (stage, _), (moment, _) in zip(stages, found):
        moves[stage] = moment
    if moves["switch"] is not None and moves["switch"] > SWITCH_LIMIT:
        raise FitError(f"{name}: the pin held the old pair's answer for {1e9 * moves['switch']:.1f} ns after the mode pin, "
                       f"more than {1e9 * SWITCH_LIMIT:.0f} ns; the model switches pairs at once")
    return moves["switch"], moves["answer"]


def parked_integrators(answers, resolution=PARKED_RESOLUTION):
    """parked_t0 and parked_area of each comparator from its answers out of the parked state at two
    overdrives {comparator: [(overdrive V, answer s), ...]}; any other count is refused."""
    fitted = {}
    for comparator in COMPARATORS:
        points = answers.get(comparator, [])
        if len(points) != 2:
            raise FitError(f"{comparator}: {len(points)} answers out of the parked state to fit, not two")
        fitted[comparator] = integrator(*points, resolution=resolution)
    return fitted


# Parameter file

def write_parameters(path, values, first_line):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise FitError(f"parameters not fitted: {', '.join(missing)}")
    bad = [name for name in PARAMETERS if not math.isfinite(values[name])]
    if bad:
        raise FitError(f"parameters not finite: {', '.join(bad)}")
    lines = [f"# {first_line}"] + [f"{name} {values[name]:.9g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def parameter_drift(fresh, committed):
    """Largest relative difference between two parameter sets, in percent of the larger magnitude of
    each pair (0 where both are 0), and the name it falls on."""
    missing = [name for name in PARAMETERS if name not in fresh or name not in committed]
    if missing:
        raise FitError(f"parameters missing from a set: {', '.join(missing)}")
    worst, name = 0.0, PARAMETERS[0]
    for key in PARAMETERS:
        scale = max(abs(fresh[key]), abs(committed[key]))
        difference = 100 * abs(fresh[key] - committed[key]) / scale if scale else 0.0
        if difference > worst:
            worst, name = difference, key
    return worst, name


def read_parameters(path):
    """{name: value} of a parameter file; every name once, nothing else, every value a finite number."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no parameter file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in PARAMETERS or words[0] in values:
            raise FitError(f"{path}:{number}: not a parameter line: {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise FitError(f"{path}:{number}: {words[1]!r} is not a number") from None
        if not math.isfinite(values[words[0]]):
            raise FitError(f"{path}:{number}: {words[0]} is not finite")
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise FitError(f"{path}: parameters missing: {', '.join(missing)}")
    return values


# Block runs

class Fit:
    """The block runs of one corner in one folder, in turn, and the parameters they give."""

    def __init__(self, header, cells, folder, vdd, codes, capacitors, log=print):
        self.header, self.cells, self.folder = (Path(path).resolve() for path in (header, cells, folder))
        self.vdd, self.codes, self.capacitors, self.log = vdd, codes, capacitors, log
        self.values = {"vin": vdd, "f_clk": F_CLK}
        self.notes = {}

    def run(self, decks):
        texts = {name: with_includes(text, [self.header, self.cells]) for name, text in decks.items()}
        return simulate(texts, self.folder, SETTINGS)

    # power path

    def power_deck(self, what, ratio, load, preset, request, stop, step):
        return fill("fit_power.sp", what=what, request=request, half_sel="{vdd}" if ratio == "half" else "0",
                    load=f"{load:g}", preset=f"{preset:.6f}", stop=f"{stop:g}", step=step)

    def open_loop(self, ratio, load, preset):
        """A run firing every cycle, again from its own extrapolated answer while it ends more than
        SETTLED_WITHIN from it (a preset far off, as a cell with an impedance far from the guess gives)."""
        name = f"open_loop_{ratio}_{1e6 * load:.0f}ua"
        request = f"pulse(0 {{vdd}} {FIRST_EDGE - 0.5e-9:g} 1n 1n {PERIOD / 2 - 1e-9:g} {PERIOD:g})"
        stop = FIRST_EDGE + (OPEN_LOOP_CYCLES - 0.25) * PERIOD + 1e-9
        for attempt in range(OPEN_LOOP_ATTEMPTS):
            deck = self.power_deck(f"firing every cycle, {ratio} ratio, {1e6 * load:.0f} uA", ratio, load, preset,
                                   request, stop, "1n")
            data = self.run({name: deck})[name]
            time, vout = vector(data, "time", name), vector(data, "v(vout)", name)
            settled, left = steady_value(cycle_means(time, vout, OPEN_LOOP_CYCLES - 1))
            if left <= SETTLED_WITHIN:
                return data, settled
            self.log(f"open loop {ratio} {1e6 * load:.0f} uA from {preset:.4f} V ends {1e3 * left:.2f} mV from "
                     f"{settled:.4f} V; again from there")
            preset = settled
        raise FitError(f"the open-loop run at {1e6 * load:.0f} uA in the {ratio} ratio did not settle in "
                       f"{OPEN_LOOP_ATTEMPTS} runs")

    def fire_once(self, ratio, load):
        name = f"packet_{ratio}"
        fire = FIRST_EDGE + PACKET_CYCLE * PERIOD
        request = f"pulse(0 {{vdd}} {fire - 0.5e-9:g} 1n 1n {PERIOD / 2 - 1e-9:g} 10u)"
        rest = self.capacitors["cout"] + self.capacitors["c1"] + (self.capacitors["c2"] if ratio == "third" else 0)
        preset = CENTRES[ratio] + load * fire / rest
        deck = self.power_deck(f"one fired cycle from rest, {ratio} ratio, {1e6 * load:.0f} uA", ratio, load, preset,
                               request, PACKET_STOP, "0.2n")
        data = self.run({name: deck})[name]
        return packet(vector(data, "time", name), vector(data, "v(vout)", name), vector(data, "v(p1)", name),
                      vector(data, "v(p2)", name), load, self.vdd, fire_after=fire - PERIOD / 4)

    def power(self):
        drawn = self.capacitors
        shots = {ratio: self.fire_once(ratio, PACKET_LOADS[ratio]) for ratio in ("half", "third")}
        # The MIM capacitors share one model, so the rest capacitance of the 1/2 ratio (Cout and C1)
        # splits as the drawn ones do at any corner.
        c_out = shots["half"].c_rest * drawn["cout"] / (drawn["cout"] + drawn["c1"])
        self.values["c_out"] = c_out
        for ratio, shot in shots.items():
            self.values[f"c_fly_rest_{ratio}"] = shot.c_rest - c_out
            self.values[f"ph1_share_{ratio}"] = shot.ph1_share(c_out)

            points, drives = [], []
            preset = RATIOS[ratio] * self.vdd - OPEN_LOOP_LOADS[ratio][0] * GUESS_OHM
            for index, load in enumerate(OPEN_LOOP_LOADS[ratio]):
                if index:
                    preset = points[-1][1] - (load - points[-1][0]) * GUESS_OHM
                data, settled = self.open_loop(ratio, load, preset)
                points.append((load, settled))
                name = f"open loop {ratio}"
                drives.append(drive_charge(vector(data, "time", name), vector(data, "v(vout)", name),
                                           vector(data, "i(vcell)", name), vector(data, "i(vdrive)", name),
                                           load, ratio, shot.c_rest, OPEN_LOOP_CYCLES - 1))
            v_open, r_out = thevenin(points)
            r_ssl = slow_switching_impedance(ratio, drawn, self.vdd)
            self.values.update({f"v_open_{ratio}": v_open, f"r_ssl_{ratio}": r_ssl,
                                f"r_fsl_{ratio}": fast_switching_impedance(r_out, r_ssl),
                                f"q_drive_{ratio}": float(numpy.mean(drives))})
            first, second = shot.charges(c_out)
            thevenin_charge = (v_open - shot.v_before) / (r_out * F_CLK)
            self.notes[f"r_out_{ratio}_ohm"] = r_out
            self.notes[f"packet_charge_ratio_{ratio}"] = (first + second) / thevenin_charge
            for (load, settled), drive in zip(points, drives):
                self.log(f"open loop {ratio} {1e6 * load:.0f} uA: settled {settled:.5f} V, "
                         f"{1e12 * drive:.3f} pC a cycle beyond M*q")
            self.log(f"packet {ratio}: rest {1e12 * shot.c_rest:.1f} pF, Ph1 {1e12 * first:.3f} pC, "
                     f"Ph2 {1e12 * second:.3f} pC from {shot.v_before:.4f} V, "
                     f"{(first + second) / thevenin_charge:.3f} of the Thevenin charge")

    # comparator bank

    def trim_lines(self):
        return "\n".join(f"r{pin} {pin} {'vin' if level else '0'} 10k" for pin, level in trim_pins(self.codes).items())

    def bank_sweep(self, name, pair, mode, start, stop, step):
        deck = fill("fit_bank_dc.sp", pair=pair, mode=mode, trim=self.trim_lines(), pins=" ".join(pin_order()),
                    start=f"{start:.5f}", stop=f"{stop:.5f}", step=f"{step:g}")
        data = self.run({name: deck})[name]
        return data, vector(data, "v(sense)", name)

    def bank(self):
        pairs = {"half": ("half_low", "half_high", "{vdd}"), "third": ("third_low", "third_high", "0")}
        trips = {}
        for pair, (low_name, high_name, mode) in pairs.items():
            name = f"bank_dc_{pair}"
            data, sense = self.bank_sweep(name, pair, mode, BOUNDS[low_name] - SWEEP_MARGIN,
                                          BOUNDS[high_name] + SWEEP_MARGIN, SWEEP_STEP)
            rough_low = trip(sense, vector(data, "v(below)", name), self.vdd, False, low_name)
            rough_high = trip(sense, vector(data, "v(above)", name), self.vdd, True, high_name)
            if not rough_high > rough_low:
                raise FitError(f"the {pair} pair's trips are crossed ({rough_low:.4f} and {rough_high:.4f} V)")
            self.values[f"i_bank_{pair}"] = window_current(sense, vector(data, "i(vbank)", name), rough_low, rough_high)
            for comparator, rough, output, rising in ((low_name, rough_low, "v(below)", False),
                                                      (high_name, rough_high, "v(above)", True)):
                name = f"bank_dc_{comparator}"
                data, sense = self.bank_sweep(name, pair, mode, rough - FINE_SPAN, rough + FINE_SPAN, FINE_STEP)
                trips[comparator] = trip(sense, vector(data, output, name), self.vdd, rising, comparator)
            low, high = trips[low_name], trips[high_name]

            schedule = step_schedule(low_name, high_name, low, high)
            name = f"bank_steps_{pair}"
            deck = fill("fit_bank_steps.sp", pair=pair, mode=mode, trim=self.trim_lines(), pins=" ".join(pin_order()),
                        sense=schedule.pwl(), stop=f"{schedule.points[-1][0]:g}")
            data = self.run({name: deck})[name]
            time = vector(data, "time", name)
            outputs = {output: vector(data, f"v({output})", name) for output in ("below", "above")}
            found = answers(time, outputs, schedule, self.vdd)
            for comparator in (low_name, high_name):
                self.values[f"{comparator}_trip_v"] = trips[comparator]
                for edge in ("assert", "release"):
                    measured = {stimulus: answer for (name_, edge_, stimulus), answer in found.items()
                                if name_ == comparator and edge_ == edge}
                    t0, area, exponent = integrator_fit(measured, resolution=ANSWER_RESOLUTION)
                    self.values[f"{comparator}_{edge}_t0_s"] = t0
                    self.values[f"{comparator}_{edge}_area_vs"] = area
                    self.values[f"{comparator}_{edge}_exponent"] = exponent
                    error = ramp_error_pct(measured, t0, area, exponent)
                    self.notes[f"ramp_error_{comparator}_{edge}_pct"] = error
                    self.notes[f"ramp_{comparator}_{edge}_ns"] = 1e9 * measured[("ramp", RAMP_SLOPE)]
                    self.notes[f"ramp_{comparator}_{edge}_fit_ns"] = 1e9 * ramp_answer(t0, area, RAMP_SLOPE, exponent)
                    self.log(f"{comparator} {edge}: t0 {1e9 * t0:.2f} ns, area {area:.4g} V^p s, p {exponent:.2f}; "
                             + ", ".join(f"{1e9 * answer:.1f} ({1e9 * stimulus_answer(t0, area, (kind, size), exponent):.1f}) ns at "
                                         + (f"{1e3 * size:.0f} mV" if kind == "step" else f"{1e-6 * size:.3f} mV/ns")
                                         for (kind, size), answer in sorted(measured.items()))
                             + f"; ramps within {error:.1f}% of the bank")
            self.log(f"{pair} pair: trips {low:.5f} and {high:.5f} V, "
                     f"{1e6 * self.values[f'i_bank_{pair}']:.3f} uA inside the window")

    # controller and sink

    def controller(self, netlist_path):
        first, last = CONTROLLER_FRAME
        name = "controller"
        deck = fill("fit_controller.sp", stop=f"{FIRST_EDGE + last * PERIOD + 1e-9:g}")
        texts = {name: with_includes(deck, [self.header, self.cells, Path(netlist_path).resolve()])}
        data = simulate(texts, self.folder, SETTINGS)[name]
        time = vector(data, "time", name)
        start, stop = FIRST_EDGE + first * PERIOD, FIRST_EDGE + last * PERIOD
        charge = measure.integral(time, -vector(data, "i(vsupply)", name), start, stop, "controller supply")
        fired = measure.count_pulses(time, vector(data, "v(ph1_req)", name), self.vdd / 2, start - PERIOD / 4,
                                     stop - PERIOD / 4, "ph1_req")
        if not charge > 0:
            raise FitError("the controller drew no charge")
        self.values["i_controller"] = charge / (stop - start)
        self.log(f"controller: {1e6 * self.values['i_controller']:.3f} uA free running, {fired} of "
                 f"{last - first} cycles fired")

    def sink(self):
        name = "sink"
        data = self.run({name: fill("fit_sink.sp", start=f"{SINK_RANGE[0]:g}", stop=f"{SINK_RANGE[1]:g}")})[name]
        self.values["g_sink"] = sink_conductance(vector(data, "v(vout)", name), vector(data, "i(vforce)", name))
        self.log(f"sink: {1e6 * self.values['g_sink']:.2f} uS")

    # comparator bank across a change of the mode pin

    def pair_change(self):
        """The bank's pins after the mode pin moves, with the sense held (benches/fit_bank_switch.sp),
        and each comparator's answer out of its parked state as a delayed integrator:
        t = parked_t0 + parked_area / overdrive. Needs the trips of bank()."""
        trips = {name: self.values[f"{name}_trip_v"] for name in COMPARATORS}
        runs = pair_change_runs(trips)
        modes = {"half": "{vdd}", "third": "0"}
        ratio = {"half": "1/2", "third": "1/3"}
        decks = {}
        for run in runs:
            other = "third" if run.pair == "half" else "half"
            mode = (f"pwl(0 {modes[other]} {PARKED_BEFORE:g} {modes[other]} {PARKED_BEFORE + EDGE:g} "
                    f"{modes[run.pair]})")
            decks[run.name] = fill("fit_bank_switch.sp", what=f"{ratio[other]} to {ratio[run.pair]} ratio, sense "
                                   f"{run.sense:.5f} V", sense=f"{run.sense:.6f}", mode=mode, trim=self.trim_lines(),
                                   pins=" ".join(pin_order()), stop=f"{PARKED_BEFORE + EDGE + PARKED_HOLD:g}")
        data = self.run(decks)
        placed, checks, switches = {}, [], []
        for run in runs:
            result = data[run.name]
            time = vector(result, "time", run.name)
            edges = crossings(time, vector(result, "v(mode)", run.name), self.vdd / 2, run.pair == "half")
            if len(edges) != 1:
                raise FitError(f"{run.name}: the mode pin crosses half the supply {len(edges)} times, not once")
            for output, side in (("below", "low"), ("above", "high")):
                switch, answer = pin_moves(time, vector(result, f"v({output})", run.name), edges[0], run.old[output],
                                           PARKED[output], run.new[output], self.vdd, name=f"{run.name} {output}")
                if switch is not None:
                    switches.append(switch)
                if answer is None:
                    continue
                comparator = f"{run.pair}_{side}"
                point = (trips[comparator] - run.sense, answer)
                if comparator in run.fits:
                    placed.setdefault(comparator, []).append(point)
                else:
                    checks.append((comparator, *point, run.name))
        if not switches:
            raise FitError("no run moved a pin from the old pair's answer, so the pair change went untimed")
        self.notes["pair_switch_ns"] = 1e9 * max(switches)
        self.log(f"pair change: the pins show the new pair {1e9 * min(switches):.2f} to {1e9 * max(switches):.2f} ns "
                 f"after the mode pin, over {len(switches)} moves")
        for comparator, (t0, area) in parked_integrators(placed).items():
            self.values[f"{comparator}_parked_t0_s"] = t0
            self.values[f"{comparator}_parked_area_vs"] = area
            self.log(f"{comparator} out of parked: " + ", ".join(
                f"{1e9 * answer:.1f} ns at {1e3 * overdrive:.1f} mV" for overdrive, answer in sorted(placed[comparator]))
                + f"; t0 {1e9 * t0:.2f} ns, area {1e12 * area:.1f} mV ns")
        for comparator, overdrive, answer, name in checks:
            predicted = (self.values[f"{comparator}_parked_t0_s"]
                         + self.values[f"{comparator}_parked_area_vs"] / overdrive)
            self.notes[f"parked_{comparator}_{1e3 * overdrive:.0f}mv_ns"] = 1e9 * answer
            self.notes[f"parked_{comparator}_{1e3 * overdrive:.0f}mv_fit_ns"] = 1e9 * predicted
            self.log(f"{comparator} out of parked at {1e3 * overdrive:.1f} mV ({name}): {1e9 * answer:.1f} ns, "
                     f"the fit gives {1e9 * predicted:.1f} ns")
