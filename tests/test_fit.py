import math

import numpy
import pytest

from jerrail import fit, model
from jerrail.converter import FIRST_EDGE, PERIOD
from jerrail.fit import FitError

VDD = 1.8


def write_raw(path, vectors):
    """A binary raw file as ngspice writes it, first vector the scale."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = numpy.column_stack([numpy.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body.tobytes())
    return path


def open_loop_waveform(settled, start, cycles=fit.OPEN_LOOP_CYCLES, rho=0.88, ripple=3e-3):
    """vout firing every cycle: cycle means decaying geometrically to `settled`, with a sawtooth ripple."""
    time = numpy.arange(0, FIRST_EDGE + cycles * PERIOD, 0.1e-9)
    cycle = (time - FIRST_EDGE + PERIOD / 4) / PERIOD
    level = settled + (start - settled) * rho ** numpy.clip(cycle, 0, None)
    saw = ripple * ((cycle % 1) - 0.5)
    return time, level + saw


def test_open_loop_gives_v_open_and_r_out(tmp_path):
    v_open, r_out = 0.8960, 282.0
    points = []
    for load, start in ((0.0, 0.900), (300e-6, 0.806)):
        time, vout = open_loop_waveform(v_open - load * r_out, start)
        data = fit.read_run(write_raw(tmp_path / f"open_{load:g}.raw", {"time": time, "v(vout)": vout}))
        means = fit.cycle_means(fit.vector(data, "time"), fit.vector(data, "v(vout)"), fit.OPEN_LOOP_CYCLES - 1)
        settled, left = fit.steady_value(means)
        assert left < fit.SETTLED_WITHIN
        points.append((load, settled))
    found_open, found_r = fit.thevenin(points)
    assert found_open == pytest.approx(v_open, rel=0.02)
    assert found_r == pytest.approx(r_out, rel=0.02)
    # the loads in either order
    assert fit.thevenin(points[::-1]) == pytest.approx((found_open, found_r))


def test_steady_value_of_a_run_still_far_from_settled():
    settled, left = fit.steady_value(0.80 + 0.05 * 0.9 ** numpy.arange(19))
    assert settled == pytest.approx(0.80, abs=1e-5)
    assert left == pytest.approx(0.05 * 0.9 ** 18, rel=0.02)
    with pytest.raises(FitError, match="geometrically"):
        fit.steady_value(0.80 + 0.01 * (numpy.arange(19) % 2))


def test_an_output_that_rises_with_load_is_refused():
    with pytest.raises(FitError, match="rises with load"):
        fit.thevenin([(0.0, 0.80), (300e-6, 0.85)])


def test_slow_switching_limit():
    # with a far larger output capacitor, the charge multipliers of the switch table: 1/(4 C f) and 2/(9 C f)
    large = {"cout": 1e-5, "c1": 45e-12, "c2": 45e-12}
    assert fit.slow_switching_impedance("half", large, 1.8) == pytest.approx(1 / (4 * 45e-12 * 20e6), rel=1e-3)
    assert fit.slow_switching_impedance("third", large, 1.8) == pytest.approx(2 / (9 * 45e-12 * 20e6), rel=1e-3)
    assert fit.ideal_cell_output("half", 0.0, 1.8, large) == pytest.approx(0.9)
    assert fit.ideal_cell_output("third", 0.0, 1.8, large) == pytest.approx(0.6)
    # the drawn cell: in the 1/2 ratio it comes to Cout/(Cout + C1) of the charge-multiplier result
    drawn = {"cout": 1.189e-9, "c1": 45.45e-12, "c2": 45.45e-12}
    expected = 1.189e-9 / (1.189e-9 + 45.45e-12) / (4 * 45.45e-12 * 20e6)
    assert fit.slow_switching_impedance("half", drawn, 1.8) == pytest.approx(expected, rel=1e-3)
    assert fit.ideal_cell_output("half", 300e-6, 1.8, drawn) == pytest.approx(0.9 - 300e-6 * expected, rel=1e-4)


def test_impedance_split():
    assert fit.fast_switching_impedance(500.0, 300.0) == pytest.approx(400.0)
    with pytest.raises(FitError, match="slow-switching limit"):
        fit.fast_switching_impedance(268.8, 275.0)


def packet_waveform(c_rest=1.235e-9, c_out=1.19e-9, load=300e-6, first=10e-12, second=11e-12, start=0.805):
    """One fired cycle from rest: the load's slope, Ph1 from 125 to 150 ns on c_out, Ph2 from 152.5 ns."""
    time = numpy.arange(0, 260e-9, 0.1e-9)
    phase1, phase2, settle = 125e-9, 152.5e-9, 155e-9
    vout = numpy.empty_like(time)
    level = start
    for index, moment in enumerate(time):
        if index:
            step = moment - time[index - 1]
            if phase1 <= moment < phase2:
                level += (first / (phase2 - phase1) * step - load * step) / c_out
            elif phase2 <= moment < settle:
                level += (second / (settle - phase2) * step - load * step) / c_rest
            else:
                level -= load * step / c_rest
        vout[index] = level
    p1 = numpy.where((time > phase1) & (time < phase2 - 2.5e-9), VDD, 0.0)
    p2 = numpy.where((time > phase1 - 2.5e-9) & (time < phase2), 0.0, VDD)
    return time, vout, p1, p2


def test_packet_reads_back_share_and_rest_capacitance():
    time, vout, p1, p2 = packet_waveform()
    shot = fit.packet(time, vout, p1, p2, 300e-6, VDD, fire_after=100e-9)
    assert shot.c_rest == pytest.approx(1.235e-9, rel=0.02)
    first, second = shot.charges(1.19e-9)
    assert first == pytest.approx(10e-12, rel=0.02)
    assert second == pytest.approx(11e-12, rel=0.02)
    assert shot.ph1_share(1.19e-9) == pytest.approx(10 / 21, rel=0.02)


def test_packet_with_the_phases_swapped_is_refused():
    time, vout, p1, p2 = packet_waveform()
    with pytest.raises(FitError):
        fit.packet(time, vout, p2, p1, 300e-6, VDD, fire_after=100e-9)


def test_packet_refuses_an_output_that_does_not_fall_at_rest():
    time, vout, p1, p2 = packet_waveform(load=-300e-6)
    with pytest.raises(FitError, match="does not fall"):
        fit.packet(time, vout, p1, p2, -300e-6, VDD, fire_after=100e-9)


def test_drive_charge_beyond_the_ratio():
    cycles = fit.OPEN_LOOP_CYCLES - 1
    time = numpy.arange(0, FIRST_EDGE + cycles * PERIOD, 0.1e-9)
    vout = numpy.full_like(time, 0.81)
    load, extra = 300e-6, 2e-12
    # the cell draws M q a cycle and the drivers the extra charge, both as steady currents
    cell = numpy.full_like(time, -0.5 * load)
    drive = numpy.full_like(time, -extra / PERIOD)
    found = fit.drive_charge(time, vout, cell, drive, load, "half", 1.235e-9, cycles)
    assert found == pytest.approx(extra, rel=0.02)
    assert fit.drive_charge(time, vout, cell, drive, load, "third", 1.235e-9, cycles) == pytest.approx(
        extra + (0.5 - 1 / 3) * load * PERIOD, rel=0.02)


def integrator_answers(t0, area, exponent=1.0):
    stimuli = [("step", volts) for volts in fit.OVERDRIVES] + [("ramp", slope) for slope in fit.RAMP_SLOPES]
    return {stimulus: fit.stimulus_answer(t0, area, stimulus, exponent) for stimulus in stimuli}


def test_integrator_answers_by_hand():
    # p = 1: a 5 mV step in 0.7 mV us / 5 mV, a ramp in sqrt(2 area / S)
    assert fit.stimulus_answer(50e-9, 0.7e-9, ("step", 5e-3)) == pytest.approx(190e-9)
    assert fit.ramp_answer(50e-9, 0.7e-9, 0.25e6) == pytest.approx(50e-9 + math.sqrt(2 * 0.7e-9 / 0.25e6))
    # p = 0.5: a step in area / sqrt(V), a ramp in (1.5 area / sqrt(S))^(2/3)
    assert fit.stimulus_answer(0.0, 1e-8, ("step", 4e-3), 0.5) == pytest.approx(1e-8 / 0.0632455532)
    assert fit.ramp_answer(0.0, 1e-8, 0.25e6, 0.5) == pytest.approx((1.5e-8 / 500) ** (2 / 3))
    with pytest.raises(FitError, match="unknown"):
        fit.stimulus_answer(0.0, 1e-8, ("pulse", 1e-3))


@pytest.mark.parametrize("t0, area, exponent", [(50e-9, 0.7e-9, 1.0), (10e-9, 1.2e-8, 0.5), (30e-9, 3e-9, 0.75)])
def test_integrator_reads_back_t0_area_and_exponent(t0, area, exponent):
    measured = integrator_answers(t0, area, exponent)
    found = fit.integrator_fit(measured)
    assert found == pytest.approx((t0, area, exponent), rel=0.03)
    assert fit.integrator_fit(dict(reversed(list(measured.items())))) == pytest.approx(found)
    assert fit.ramp_error_pct(measured, *found) < 0.5


def test_ramp_error_takes_the_worst_ramp_either_way():
    t0, area = 60e-9, 0.7e-9
    exact = integrator_answers(t0, area)
    assert fit.ramp_error_pct(exact, t0, area) == pytest.approx(0.0, abs=1e-9)
    for worst, other in ((("ramp", 0.025e6), ("ramp", 0.25e6)), (("ramp", 0.25e6), ("ramp", 0.025e6))):
        measured = dict(exact)
        measured[worst] *= 1.2
        measured[other] *= 0.95
        assert fit.ramp_error_pct(measured, t0, area) == pytest.approx(100 * 0.2 / 1.2, rel=1e-6)
    # a fit twice as slow reads 100% off
    assert fit.ramp_error_pct(exact, 2 * t0, 4 * area) == pytest.approx(100.0, rel=1e-6)
    with pytest.raises(FitError, match="no ramp"):
        fit.ramp_error_pct({("step", 5e-3): 80e-9}, t0, area)


def test_integrator_refuses_an_answer_that_slows():
    ramps = {("ramp", 0.025e6): 300e-9, ("ramp", 0.25e6): 120e-9}
    with pytest.raises(FitError, match="shorten with overdrive"):
        fit.integrator_fit({("step", 5e-3): 100e-9, ("step", 15e-3): 200e-9} | ramps)
    with pytest.raises(FitError, match="shorten with slope"):
        fit.integrator_fit({("step", 5e-3): 100e-9, ("ramp", 0.025e6): 100e-9, ("ramp", 0.25e6): 300e-9})
    with pytest.raises(FitError, match="shorten"):
        fit.integrator_fit({("step", 5e-3): 100e-9, ("step", 15e-3): 103e-9} | ramps, resolution=2e-9)
    with pytest.raises(FitError, match="three answers"):
        fit.integrator_fit({("step", 5e-3): 100e-9, ("step", 15e-3): 80e-9})
    with pytest.raises(FitError, match="three answers"):
        fit.integrator_fit(ramps | {("ramp", 0.08e6): 200e-9})
    with pytest.raises(FitError):
        fit.integrator_fit({("step", 5e-3): 100e-9, ("pulse", 15e-3): 50e-9} | ramps)


def test_answers_that_ignore_the_stimulus_give_no_area():
    measured = {stimulus: 200e-9 for stimulus in integrator_answers(60e-9, 0.7e-9)}
    t0, area, _ = fit.integrator_fit(measured, resolution=2e-9)
    assert t0 == pytest.approx(200e-9, rel=1e-3)
    assert area == 0.0


def comparator_outputs(schedule, trips, delays, time):
    """Pins that follow the sense waveform across each trip, after the delay given for a timed crossing
    and 50 ns for any other."""
    times, levels = zip(*schedule.points)
    sense = numpy.interp(time, times, levels)
    outputs = {}
    for output, trip_v in trips.items():
        level = numpy.where(sense < trip_v, VDD, 0.0) if output == "below" else numpy.where(sense > trip_v, VDD, 0.0)
        pin = numpy.full_like(time, level[0])
        for index in numpy.nonzero(numpy.diff(level))[0]:
            crossing = time[index]
            delay = next((delays[(name, edge, stimulus)] for name, edge, stimulus, moment, pin_name, *_ in schedule.events
                          if pin_name == output and abs(moment - crossing) < 1e-9), 50e-9)
            pin[time >= crossing + delay] = level[index + 1]
        outputs[output] = pin
    return outputs


def test_answers_of_a_pair():
    schedule = fit.step_schedule("half_low", "half_high", 0.766, 0.792)
    time = numpy.arange(0, schedule.points[-1][0], 0.05e-9)
    delays = {}
    for name, edge, stimulus, *_ in schedule.events:
        t0, area = (60e-9, 0.7e-9) if name == "half_high" else (50e-9, 0.3e-9)
        delays[(name, edge, stimulus)] = fit.stimulus_answer(t0, area, stimulus)
    found = fit.answers(time, comparator_outputs(schedule, {"below": 0.766, "above": 0.792}, delays, time),
                        schedule, VDD)
    for key, value in delays.items():
        assert found[key] == pytest.approx(value, abs=0.2e-9)
    measured = {stimulus: answer for (name, edge, stimulus), answer in found.items()
                if name == "half_high" and edge == "assert"}
    assert len(measured) == len(fit.OVERDRIVES) + len(fit.RAMP_SLOPES)
    assert fit.integrator_fit(measured) == pytest.approx((60e-9, 0.7e-9, 1.0), rel=0.02)


def test_a_comparator_that_never_answers_is_refused():
    schedule = fit.step_schedule("half_low", "half_high", 0.766, 0.792)
    time = numpy.arange(0, schedule.points[-1][0], 0.5e-9)
    outputs = {"below": numpy.zeros_like(time), "above": numpy.zeros_like(time)}
    with pytest.raises(FitError, match="did not"):
        fit.answers(time, outputs, schedule, VDD)


def test_trip_and_window_current():
    sense = numpy.arange(0.70, 0.86, 1e-4)
    below = numpy.where(sense < 0.7663, VDD, 0.0)
    above = numpy.where(sense > 0.7921, VDD, 0.0)
    assert fit.trip(sense, below, VDD, False, "half_low") == pytest.approx(0.7663, abs=1e-4)
    assert fit.trip(sense, above, VDD, True, "half_high") == pytest.approx(0.7921, abs=1e-4)
    # the wrong direction finds no crossing
    with pytest.raises(FitError, match="0 crossings"):
        fit.trip(sense, below, VDD, True, "half_low")
    current = numpy.where((sense > 0.7663) & (sense < 0.7921), -8e-6, -1e-6)
    assert fit.window_current(sense, current, 0.7663, 0.7921) == pytest.approx(8e-6)
    with pytest.raises(FitError):
        fit.window_current(sense, -current, 0.7663, 0.7921)


def test_sink_conductance():
    volts = numpy.arange(0.50, 0.821, 0.01)
    assert fit.sink_conductance(volts, -400e-6 * volts) == pytest.approx(400e-6, rel=0.02)


def test_missing_or_garbled_runs_are_refused(tmp_path):
    with pytest.raises(FitError, match="missing"):
        fit.read_run(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(FitError):
        fit.read_run(garbled)
    data = fit.read_run(write_raw(tmp_path / "run.raw", {"time": [0.0, 1e-9, 2e-9], "v(vout)": [0.8, math.nan, 0.8]}))
    with pytest.raises(FitError, match="v\\(p1\\)"):
        fit.vector(data, "v(p1)")
    with pytest.raises(FitError, match="not finite"):
        fit.vector(data, "v(vout)")


def test_parameter_file_round_trip_and_refusals(tmp_path):
    values = {name: float(index + 1) for index, name in enumerate(fit.PARAMETERS)}
    path = tmp_path / "params.txt"
    fit.write_parameters(path, values, "generated by a test")
    assert path.read_text().startswith("# generated by a test\n")
    assert fit.read_parameters(path) == values
    with pytest.raises(FitError, match="not fitted"):
        fit.write_parameters(path, {name: 1.0 for name in fit.PARAMETERS[1:]}, "x")
    with pytest.raises(FitError, match="not finite"):
        fit.write_parameters(path, values | {"g_sink": math.nan}, "x")
    path.write_text(path.read_text().replace("g_sink 19", "g_sink nineteen"))
    with pytest.raises(FitError, match="not a number"):
        fit.read_parameters(path)
    path.write_text("vin 1.8\n")
    with pytest.raises(FitError, match="missing"):
        fit.read_parameters(path)


def test_template_fields_must_all_be_filled():
    with pytest.raises(FitError, match="unfilled"):
        fit.fill("fit_sink.sp", start="0.52")
    with pytest.raises(FitError, match="no field"):
        fit.fill("fit_sink.sp", start="0.52", stop="0.8", nothing="1")
    text = fit.fill("fit_sink.sp", start="0.52", stop="0.8")
    assert ".dc vforce 0.52 0.8 0.01" in text
    assert fit.with_includes(text, ["h.spice"]).splitlines()[1] == '.include "h.spice"'


def test_the_model_printout():
    text = "\n".join(f"{name} = {index}.5" for index, name in enumerate(model.PRINTED)) + "\nother = 3\n"
    assert model.parse_printed(text)["ripple_mv"] == 3.5
    with pytest.raises(model.ModelError, match="did not print"):
        model.parse_printed(text.replace("ripple_mv", "ripple"))
    with pytest.raises(model.ModelError, match="not a number"):
        model.parse_printed(text.replace("ripple_mv = 3.5", "ripple_mv = x"))
    with pytest.raises(model.ModelError):
        model.parse_printed(text.replace("ripple_mv = 3.5", "ripple_mv = nan"))
    with pytest.raises(model.ModelError, match="twice"):
        model.parse_printed(text + "ripple_mv = 1\n")


def test_parameter_drift_names_the_largest_difference_either_way():
    base = {name: 1.0 + index for index, name in enumerate(fit.PARAMETERS)}
    moved = dict(base, c_out=base["c_out"] * 0.97, g_sink=base["g_sink"] * 1.01)
    drift, name = fit.parameter_drift(moved, base)
    assert (name, drift) == ("c_out", pytest.approx(3.0, rel=1e-6))
    assert fit.parameter_drift(base, moved) == (pytest.approx(3.0, rel=1e-6), "c_out")
    # a factor of 2 reads as 50% of the larger
    assert fit.parameter_drift(dict(base, c_out=base["c_out"] / 2), base)[0] == pytest.approx(50.0)
    assert fit.parameter_drift(base, dict(base))[0] == 0.0
    zero = dict(base, i_controller=0.0)
    assert fit.parameter_drift(zero, dict(zero))[0] == 0.0
    assert fit.parameter_drift(zero, base)[0] == pytest.approx(100.0)
    with pytest.raises(FitError, match="missing"):
        fit.parameter_drift({name: value for name, value in base.items() if name != "c_out"}, base)


# Pair change

TRIPS = {"half_low": 0.7663, "half_high": 0.7921, "third_low": 0.5055, "third_high": 0.5346}
PARKED_CONSTANTS = {"half_low": (15e-9, 1.5e-9), "half_high": (43e-9, 1.7e-9),
                    "third_low": (119e-9, 1.2e-9), "third_high": (51e-9, 0.5e-9)}


def test_pair_change_runs():
    runs = {run.name: run for run in fit.pair_change_runs(TRIPS)}
    assert len(runs) == 8
    run = runs["bank_switch_half_low_15mv"]
    assert run.pair == "half" and run.sense == pytest.approx(0.7513) and run.fits == ("half_low",)
    assert run.old == {"below": False, "above": True} and run.new == {"below": True, "above": False}
    run = runs["bank_switch_third_high_5mv"]
    assert run.sense == pytest.approx(0.5296) and run.fits == ("third_high",)
    assert run.old == {"below": True, "above": False} and run.new == {"below": False, "above": False}
    # a 1/3 to 1/2 change meets the 1/2 pair at the 1/3 centre, where both leave their parked levels
    assert runs["bank_switch_half_at_520mv"].fits == ("half_low", "half_high")
    # at the 1/2 centre the 1/3 pair's parked levels are its answer, so nothing there is fitted
    assert runs["bank_switch_third_at_780mv"].fits == ()
    assert runs["bank_switch_third_at_780mv"].new == fit.PARKED


def pin_wave(time, edge, levels):
    """A pin at the first level, then each (delay after the edge, level) in turn."""
    pin = numpy.full_like(time, VDD if levels[0] else 0.0)
    for delay, level in levels[1:]:
        pin[time >= edge + delay] = VDD if level else 0.0
    return pin


def test_pin_moves_times_the_switch_and_the_answer():
    time = numpy.arange(0, 1.4e-6, 0.05e-9)
    edge = 100.5e-9
    # above on the 1/2 pair inside its window, parked high, then released by the 1/3 pair
    pin = pin_wave(time, edge, [False, (0.4e-9, True), (87e-9, False)])
    switch, answer = fit.pin_moves(time, pin, edge, False, True, False, VDD)
    assert switch == pytest.approx(0.4e-9, abs=0.06e-9)
    assert answer == pytest.approx(87e-9, abs=0.06e-9)
    # the parked level is the answer: a switch alone
    pin = pin_wave(time, edge, [False, (0.3e-9, True)])
    assert fit.pin_moves(time, pin, edge, False, True, True, VDD) == pytest.approx((0.3e-9, None), abs=0.06e-9)
    # the old answer equals the parked level: an answer alone
    pin = pin_wave(time, edge, [False, (21e-9, True)])
    switch, answer = fit.pin_moves(time, pin, edge, False, False, True, VDD)
    assert switch is None and answer == pytest.approx(21e-9, abs=0.06e-9)


def test_pin_moves_refusals():
    time = numpy.arange(0, 1.4e-6, 0.05e-9)
    edge = 100.5e-9
    # the old pair's answer held for 30 ns before the new pair shows
    pin = pin_wave(time, edge, [False, (30e-9, True), (90e-9, False)])
    with pytest.raises(FitError, match="held the old pair's answer"):
        fit.pin_moves(time, pin, edge, False, True, False, VDD)
    # the edges the other way round: low first, as a pin with its sense swapped would be
    pin = pin_wave(time, edge, [True, (0.4e-9, False), (87e-9, True)])
    with pytest.raises(FitError, match="before the mode pin"):
        fit.pin_moves(time, pin, edge, False, True, False, VDD)
    # never leaves its parked level
    pin = pin_wave(time, edge, [False, (0.4e-9, True)])
    with pytest.raises(FitError, match="after it"):
        fit.pin_moves(time, pin, edge, False, True, False, VDD)
    # a glitch beside the expected moves
    pin = pin_wave(time, edge, [False, (0.4e-9, True), (40e-9, False), (45e-9, True), (87e-9, False)])
    with pytest.raises(FitError, match="crossings after the mode pin"):
        fit.pin_moves(time, pin, edge, False, True, False, VDD)
    # a run too short for its hold
    with pytest.raises(FitError, match="does not hold"):
        fit.pin_moves(time[time < 1e-6], pin[time < 1e-6], edge, False, True, False, VDD)


def test_parked_integrators_read_back_and_refuse():
    answers = {name: [(volts, t0 + area / volts) for volts in (15e-3, TRIPS[name] - 0.52 if name.startswith("half")
                                                                 else 5e-3)]
               for name, (t0, area) in PARKED_CONSTANTS.items()}
    fitted = fit.parked_integrators(answers)
    for name, constants in PARKED_CONSTANTS.items():
        assert fitted[name] == pytest.approx(constants, rel=0.01)
    # the points in the other order
    swapped = fit.parked_integrators({name: points[::-1] for name, points in answers.items()})
    for name, constants in fitted.items():
        assert swapped[name] == pytest.approx(constants)
    with pytest.raises(FitError, match="third_low: 1 answers"):
        fit.parked_integrators(answers | {"third_low": answers["third_low"][:1]})
    with pytest.raises(FitError, match="shorten"):
        fit.parked_integrators(answers | {"third_high": [(5e-3, 50e-9), (15e-3, 90e-9)]})


class SyntheticBank:
    """Stands in for ngspice in Fit.run: each run of the pair change as a bank whose pins show the
    new pair 0.4 ns after the mode pin and leave their parked levels by PARKED_CONSTANTS."""

    def __init__(self, trips):
        self.runs = {run.name: run for run in fit.pair_change_runs(trips)}
        self.trips = trips

    def __call__(self, decks):
        results = {}
        time = numpy.arange(0, fit.PARKED_BEFORE + fit.EDGE + fit.PARKED_HOLD, 0.1e-9)
        for name, text in decks.items():
            run = self.runs[name]
            assert f"vsense sense_source 0 {run.sense:.6f}" in text
            edge = fit.PARKED_BEFORE + fit.EDGE / 2
            rising = run.pair == "half"
            mode = numpy.where(time < edge, 0.0 if rising else VDD, VDD if rising else 0.0)
            result = {"time": time, "v(mode)": mode}
            for output, side in (("below", "low"), ("above", "high")):
                levels = [run.old[output], (0.4e-9, fit.PARKED[output])]
                if run.new[output] != fit.PARKED[output]:
                    t0, area = PARKED_CONSTANTS[f"{run.pair}_{side}"]
                    levels.append((t0 + area / (self.trips[f"{run.pair}_{side}"] - run.sense), run.new[output]))
                result[f"v({output})"] = pin_wave(time, edge, levels)
            results[name] = result
        return results


def test_pair_change_fits_each_comparator(tmp_path):
    fitter = fit.Fit(tmp_path / "h.spice", tmp_path / "c.spice", tmp_path, VDD,
                     {name: 0 for name in fit.COMPARATORS}, {}, log=lambda text: None)
    fitter.values |= {f"{name}_trip_v": value for name, value in TRIPS.items()}
    fitter.run = SyntheticBank(TRIPS)
    fitter.pair_change()
    for name, (t0, area) in PARKED_CONSTANTS.items():
        assert fitter.values[f"{name}_parked_t0_s"] == pytest.approx(t0, abs=0.3e-9)
        assert fitter.values[f"{name}_parked_area_vs"] == pytest.approx(area, rel=0.01)
    assert fitter.notes["pair_switch_ns"] == pytest.approx(0.4, abs=0.1)
    # the 1/2 pair's high comparator 15 mV under the low trip is printed against the fit
    assert fitter.notes["parked_half_high_41mv_ns"] == pytest.approx(fitter.notes["parked_half_high_41mv_fit_ns"], rel=0.01)
