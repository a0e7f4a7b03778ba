# --------------------------------------------------------------------------
# test_optimise.py    least-area sizing of the default specification
# --------------------------------------------------------------------------

import dataclasses
import math

import pytest

from cacboost import boost, dickson, optimise, parts, report, specification
from cacboost.devices import ModelError


@pytest.fixture(scope="module")
def spec():
    return specification.load()


@pytest.fixture(scope="module")
def corners(spec):
    return optimise.corner_table(spec)


@pytest.fixture(scope="module")
def sizing(default_sizing):
    return default_sizing


# --------------------------------------------------------------------------
# Worst corner
# --------------------------------------------------------------------------

@pytest.mark.parametrize("values, sense, expected", [
    ({"a": 1.0, "b": 2.0}, "min", (1.0, "a")),
    ({"a": 2.0, "b": 1.0}, "min", (1.0, "b")),
    ({"a": 1.0, "b": 2.0}, "max", (2.0, "b")),
    ({"a": 2.0, "b": 1.0}, "max", (2.0, "a")),
    ({"a": -3.0, "b": -1.0, "c": -2.0}, "min", (-3.0, "a")),
    ({"a": -3.0, "b": -1.0, "c": -2.0}, "max", (-1.0, "b")),
])
def test_worst_picks_by_sense(values, sense, expected):
    assert optimise.worst(values, sense) == expected


@pytest.mark.parametrize("values, sense, message", [
    ({}, "min", "no corner figures"),
    ({"a": math.nan}, "max", "not a number"),
    ({"a": "1.0"}, "max", "not a number"),
    ({"a": 1.0}, "least", "sense"),
])
def test_worst_refuses_bad_input(values, sense, message):
    with pytest.raises(ModelError, match=message):
        optimise.worst(values, sense)


def test_oscillator_corners_run_slow_hot_and_fast_cold(corners):
    # The PMOS current over C2 and VDD is least at ss_hot_3v0 and greatest at
    # ff_cold_3v6, the corners that the plan pairs with the boost time and peak
    assert optimise.slowest(corners).name == "ss_hot_3v0"
    assert optimise.fastest(corners).name == "ff_cold_3v6"


# --------------------------------------------------------------------------
# Default sizing
# --------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss misses:pw2_tap_window: at the start of the boost the "
                          "stage-2 nodes of the sized core fall below VSS, so no tap ratio "
                          "keeps PW2 below them")
def test_every_row_is_met(sizing):
    missed = [row.name for row in sizing.rows + sizing.constraints
              if not row.met and not row.stretch]
    assert not missed


def test_sizing_is_repeatable(spec, sizing):
    assert optimise.size(spec).parameters == sizing.parameters


def test_binding_output_capacitor_hand_calculation(spec, sizing, corners):
    # The output capacitor is held by vout_min. At the worst corner the
    # lowest output is the set point less the set-point budget, half the
    # ripple I / (2 f C_out) at the regulated clock, and the undershoot,
    # the lower trip plus I / C_out over the comparator delay and half a
    # run period.
    row = next(row for row in sizing.rows if row.name == "vout_min")
    figures = sizing.evaluation.corners[row.corner]
    design = sizing.evaluation.design
    scale = corners[row.corner].process.capacitance_scale
    output = design.output_capacitance * scale
    ripple = 20e-6 / (2 * figures["load_clock"] * output)
    undershoot = 0.075 + 20e-6 / output * (100e-9 + 0.5 / figures["run_clock"])
    assert row.value == pytest.approx(9.0 - 0.10 - ripple / 2 - undershoot, abs=1e-9)
    assert row.value >= 8.6

    # One search step smaller breaks the row at the same corner
    smaller = max(value for value in spec.output_capacitances
                  if value < design.output_capacitance)
    trial = dataclasses.replace(design, output_capacitance=smaller)
    trial = dataclasses.replace(trial, bleeder=optimise.least_bleeder(trial, spec, corners))
    result = optimise.evaluate(trial, spec, corners)
    assert "lowest output" in result.failure


def test_bleeder_holds_the_gates_hand_calculation(spec, sizing, corners):
    # Finding R14: with the clocks off from 9.4 V, VOUT decays through the
    # divider over the output pair and the last stage's nodes through the
    # bleeders; their gap on the stage-3 gates stays within 5.0 V
    # At ss_cold_3v0 the high resistors' 2300 ohm/sq and their body terms
    # at -40 C, tc1 = -1.47e-3 - 5e-7 x 2300, move both resistors alike
    design = sizing.evaluation.design
    corner = corners["ss_cold_3v0"]
    scale = corner.process.capacitance_scale
    factor = 1.15 * (1 + (-1.47e-3 - 5e-7 * 2300) * -65 + 2.7e-6 * 65 ** 2)
    assert corner.resistance == pytest.approx(factor, rel=1e-5)
    node = 3.0 + 2 * (9.4 - 3.0) / 3
    output_constant = design.divider * factor * design.output_capacitance * scale
    node_constant = 2 * design.bleeder * factor * design.capacitance * scale
    times = [step * 1e-7 for step in range(20000)]
    gap = max(9.4 * math.exp(-time / output_constant) - node * math.exp(-time / node_constant)
              for time in times)
    assert gap == pytest.approx(sizing.evaluation.corners[corner.name]["gate_off"], abs=1e-4)
    assert gap <= 5.0


def test_boost_clock_sets_the_oscillator(spec, sizing, corners):
    # T1 and T4 at their W/L give f_boost at the fastest corner
    fast = optimise.fastest(corners)
    parameters = sizing.parameters
    frequency = parts.oscillator_frequency(parameters["t1_w"] / parameters["t1_l"],
                                           fast.process, fast.vdd, spec.timing_capacitance,
                                           spec.hysteresis_share)
    assert frequency == pytest.approx(parameters["f_boost"], rel=1e-9)
    # All four give f_run at the slowest corner
    slow = optimise.slowest(corners)
    aspect = (parameters["t1_w"] + parameters["t2_w"]) / parameters["t1_l"]
    frequency = parts.oscillator_frequency(aspect, slow.process, slow.vdd,
                                           spec.timing_capacitance, spec.hysteresis_share)
    assert frequency == pytest.approx(parameters["f_run"], rel=1e-9)


def test_boost_clock_is_the_fastest_that_keeps_the_rows(spec, sizing, corners):
    design = sizing.evaluation.design
    chosen = sizing.evaluation.boost_clock
    high = spec.frequency_range[1]
    if chosen >= high * (1 - 1e-9):
        pytest.skip("the boost clock sits at the top of the validated range")
    faster = dataclasses.replace(spec, frequency_range=(spec.frequency_range[0], chosen * 1.1))
    # Above the chosen clock the peak margin or the overshoot breaks
    reference = optimise.fastest(corners)
    bound = spec.peak_limit / (1 + spec.peak_share)
    highest = spec.vout_boost_max - spec.setpoint - spec.setpoint_error
    figures = [optimise.boost_figures(design, faster, corner,
                                      optimise.clock_at(chosen * 1.1, reference, corner))
               for corner in corners.values()]
    assert (max(entry["peak"] for entry in figures) > bound
            or max(entry["overshoot"] for entry in figures) > highest)


# --------------------------------------------------------------------------
# Constraints just past their limits
# --------------------------------------------------------------------------

@pytest.mark.parametrize("field, sense, message", [
    ("area_limit",    "max", "area"),
    ("vout_min",      "min", "lowest output"),
    ("noload_limit",  "max", "no-load supply"),
])
def test_row_just_past_its_limit_fails(spec, sizing, corners, field, sense, message):
    evaluation = sizing.evaluation
    if field == "area_limit":
        value = evaluation.area["total"]
        bound = value
    elif field == "vout_min":
        value = min(figures["vout_low"] for figures in evaluation.corners.values())
        bound = value
    else:
        value = max(figures["noload_supply"] for figures in evaluation.corners.values())
        bound = value * (1 + spec.supply_share)
    step = 1e-6 * abs(bound)
    past = bound + step if sense == "min" else bound - step
    inside = bound - step if sense == "min" else bound + step
    tight = dataclasses.replace(spec, **{field: past})
    loose = dataclasses.replace(spec, **{field: inside})
    assert message in optimise.evaluate(evaluation.design, tight, corners).failure
    assert optimise.evaluate(evaluation.design, loose, corners).feasible


def test_peak_limit_just_past_the_lowest_clock_fails(spec, sizing, corners):
    design = sizing.evaluation.design
    reference = optimise.fastest(corners)
    low = spec.frequency_range[0] * reference.strength / optimise.slowest(corners).strength
    peak = max(optimise.boost_peak(design, spec, corner, optimise.clock_at(low, reference, corner),
                                   optimise.PEAK_TRANSITIONS)
               for corner in corners.values())
    past = dataclasses.replace(spec, peak_limit=peak * (1 + spec.peak_share) * 0.999)
    inside = dataclasses.replace(spec, peak_limit=peak * (1 + spec.peak_share) * 1.001)
    assert optimise.boost_clock(design, past, corners) is None
    assert optimise.boost_clock(design, inside, corners) is not None


def test_unreachable_specification_names_the_rejections(spec):
    tight = dataclasses.replace(spec, area_limit=40000.0)
    with pytest.raises(optimise.SizingError, match="no design of .* meets"):
        optimise.size(tight)


# --------------------------------------------------------------------------
# Interleaved option
# --------------------------------------------------------------------------

def instant(charge):
    """A transition whose one transfer passes `charge` at mid-edge."""
    return boost.Transition(charge, 0.0, 0.0, (boost.Transfer(charge, 1.0, 0.0, math.inf),))


def test_interleaved_window_hand_calculation(spec):
    # Half-pump charges 1, 2 and 3 pC passing at once, at 6 MHz. Alone, the
    # transitions are 83.3 ns apart and a 50 ns window holds one:
    # 3 pC / 50 ns = 60 uA. The second half a quarter period later puts
    # them 41.7 ns apart, so a window holds two: 3 + 3 pC / 50 ns = 120 uA.
    # Each adds the 50 uA boost allowance.
    steps = [instant(1e-12), instant(2e-12), instant(3e-12)]
    single = optimise.Design(3, 2.5e-12, 8, 16, 8e6, 25e-12, 10e6, interleaved=False)
    double = dataclasses.replace(single, interleaved=True)
    assert optimise.window_peak(single, spec, steps, 6e6) == pytest.approx(110e-6)
    assert optimise.window_peak(double, spec, steps, 6e6) == pytest.approx(170e-6)


def test_interleaved_window_against_a_direct_sum(spec):
    # Near-exponential transfers of 2, 3 and 1 pC with a 20 ns time
    # constant (gap 1 mV, bend 1 V, so rate = 1 / (20 ns x 1 V)). The
    # direct sum adds each exponential, scaled to end with its conduction
    # time, over a 0.1 ns grid of window starts.
    tau = 20e-9
    charges = (2e-12, 3e-12, 1e-12)
    steps = [boost.Transition(charge, 0.0, 0.0,
                              (boost.Transfer(charge, 1e-3, 1.0, 1 / tau),))
             for charge in charges]
    design = optimise.Design(3, 2.5e-12, 8, 16, 8e6, 25e-12, 10e6, interleaved=True)
    frequency = 8e6
    half = 0.5 / frequency
    conduction = half - spec.edge / 2
    begins = [index * half + offset + spec.edge / 2
              for offset in (0.0, half / 2) for index in range(len(charges))]
    weights = list(charges) * 2

    def passed(time):
        time = min(max(time, 0.0), conduction)
        return (1 - math.exp(-time / tau)) / (1 - math.exp(-conduction / tau))

    best = max(sum(weight * (passed(start + 50e-9 - begin) - passed(start - begin))
                   for weight, begin in zip(weights, begins))
               for start in (step * 0.1e-9 for step in range(-500, 4000)))
    expected = best / 50e-9 + spec.boost_quiescent
    assert optimise.window_peak(design, spec, steps, frequency) == pytest.approx(expected,
                                                                                 rel=2e-3)


# --------------------------------------------------------------------------
# Ratings of the stage devices
# --------------------------------------------------------------------------

@pytest.mark.parametrize("rating, name", [("JUNCTION_RATING", "junction"),
                                          ("GATE_RATING", "gate")])
def test_design_past_a_rating_is_rejected(spec, corners, sizing, monkeypatch, rating, name):
    # The sized design holds its outputs below 9.4 V and its switch gates
    # near 3 V; with each rating lowered to 3.0 V it no longer fits
    monkeypatch.setattr(dickson, rating, 3.0)
    evaluation = optimise.evaluate(sizing.evaluation.design, spec, corners)
    assert not evaluation.feasible
    assert f"{name} rating" in evaluation.failure


def test_sized_design_within_the_ratings(spec, corners, sizing):
    assert optimise.evaluate(sizing.evaluation.design, spec, corners).feasible


def test_other_arrangement_is_reported(sizing):
    # Sized like the chosen one; where none of its points meets the
    # specification, the report names what rejected them
    assert sizing.other_search is not None
    if sizing.alternative is not None:
        assert sizing.alternative.evaluation.design.interleaved != \
            sizing.evaluation.design.interleaved
        return
    assert sizing.other_search.best is None
    text = report.report_text(sizing)
    assert "No design of the other arrangement" in text
    for reason in sizing.other_search.rejections:
        assert f"on {reason}" in text


# --------------------------------------------------------------------------
# P-well taps
# --------------------------------------------------------------------------

def test_tap_string_current_and_area_hand_calculation(spec, corners):
    # Three stages at ff_cold_3v6 regulated at 9.0 V: OUT2 = 3.6 + 2 x 5.4 / 3
    # = 7.2 V on 21 MOhm, at the low resistors' 1700 ohm/sq and their body
    # terms at -40 C a factor of 0.98788, costing 3 times over: 1.041195 uA
    design = optimise.Design(3, 2.5e-12, 4, 8, 8e6, 25e-12, 10.5e6)
    corner = corners["ff_cold_3v6"]
    factor = 0.85 * (1 + (-1.47e-3 - 5e-7 * 1700) * -65 + 2.7e-6 * 65 ** 2)
    assert factor == pytest.approx(0.98788, abs=1e-5)
    assert optimise.tap_supply(design, spec, corner) == pytest.approx(
        3 * 7.2 / (21e6 * factor), rel=1e-5)
    assert optimise.tap_supply(design, spec, corner) == pytest.approx(1.041195e-6, abs=1e-11)

    # It loads the chain at OUT2, three times over at the supply, at the
    # model's own OUT2
    model = optimise.pump(design, spec, corner, 1e6, 0.0)
    state = dickson.steady(model, 0.0, corner.process)
    assert state.string == pytest.approx((3.6 + sum(state.levels[:2])) / (21e6 * factor),
                                         rel=1e-9)
    bleeders = sum((k + 1) * current for k, current in enumerate(state.bleeders))
    assert dickson.resistive_current(model, corner.process) == pytest.approx(
        bleeders + 3 * state.string, rel=1e-12)
    assert dickson.input_current(model, corner.process) < optimise.supply_current(
        design, spec, corner, 1e6, 0.0, 0.0)

    # 21 MOhm over the kit's 0.2712 um effective width, less 224 ohm of
    # heads: 2847.0 um in 29 segments, each 0.83 um of pitch and 4.6 um of
    # heads beyond its body
    area = optimise.area(design, spec, optimise.driver_figures(design, spec, corners))
    assert area["taps"] == pytest.approx(0.83 * (2847.0 + 29 * 4.6), rel=1e-4)
    assert sum(value for part, value in area.items() if part != "total") == \
        pytest.approx(area["total"], rel=1e-12)


def test_tap_ratios_are_those_of_the_drawn_string(spec):
    assert optimise.string_stage(spec) == 3
    assert list(optimise.tap_stages(spec)) == [2, 3]
    assert optimise.tap_ratio(spec, 2) == pytest.approx(1 / 9, rel=1e-12)
    assert optimise.tap_ratio(spec, 3) == pytest.approx(3 / 9, rel=1e-12)
    assert optimise.tap_dips(spec, optimise.corner_table(spec)["tt"], 2) == \
        {"start": 2.05, "end": 0.62}


def test_stage_count_the_cell_does_not_serve_is_rejected(spec, corners):
    design = optimise.Design(4, 2.5e-12, 4, 8, 8e6, 25e-12, 10.5e6)
    assert optimise.evaluate(design, spec, corners).failure == \
        "taps of the well-bias cell serve 3 stages, not 4"
    with pytest.raises(ModelError, match="serve 3 stages, not 4"):
        optimise.tap_supply(design, spec, corners["tt"])


def test_taps_do_not_enter_the_off_decay(spec, sizing, corners):
    # R14 with the cell: the string is switched off with EN
    design = sizing.evaluation.design
    other = dataclasses.replace(spec, string_resistance=1e3)
    for corner in corners.values():
        assert optimise.gate_off(design, other, corner) == optimise.gate_off(design, spec,
                                                                             corner)


def test_tap_rows_of_the_default_sizing_hand_calculation(spec, sizing, corners):
    rows = {row.name: row for row in sizing.constraints}
    assert sizing.parameters["tap_string_r"] == 21e6
    assert sizing.parameters["pw2_tap_ratio"] == pytest.approx(1 / 9, rel=1e-12)
    assert sizing.parameters["pw3_tap_ratio"] == pytest.approx(3 / 9, rel=1e-12)

    # PW2 at the start of the boost at ff_hot_3v0: OUT1 and OUT2 both at the
    # precharge level P, so the p-well sits P / 9 against nodes 2.32 V below
    # P, which lies below VSS, so no ratio holds it
    level = optimise.precharged_input(corners["ff_hot_3v0"])
    forward = rows["pw2_tap_forward"]
    assert forward.corner == "ff_hot_3v0"
    assert forward.value == pytest.approx(level / 9 - (level - 2.32), abs=1e-12)
    # The window's greatest ratio is the least over the corners, at
    # ss_hot_3v0, whose nodes fall 2.20 V below its lower precharge
    hot = optimise.precharged_input(corners["ss_hot_3v0"])
    assert sizing.evaluation.taps[2]["window"][1] == pytest.approx(1 - 2.20 / hot,
                                                                    rel=1e-12)
    assert sizing.evaluation.taps[2]["window"][1] < 0 and not forward.met

    # PW3 body in regulation at ff_cold_3v6: 6/9 of OUT2 at the highest output
    figures = sizing.evaluation.corners["ff_cold_3v6"]
    highest = max(figures["vout_high"], 9.0 + 0.10 + figures["overshoot"])
    body = rows["pw3_tap_body"]
    assert body.corner == "ff_cold_3v6"
    assert body.value == pytest.approx(6 / 9 * (3.6 + 2 * (highest - 3.6) / 3), abs=1e-12)

    # Each row reports its state against its limit, met or not
    for name in ("pw2_tap_body", "pw2_tap_forward", "pw3_tap_body", "pw3_tap_forward"):
        assert rows[name].met == (rows[name].value <= rows[name].limit)
    # Most at ff_hot_3v6: the low resistors at 125 C, 0.85 x 0.795
    factor = 0.85 * (1 + (-1.47e-3 - 5e-7 * 1700) * 100 + 2.7e-6 * 100 ** 2)
    assert rows["tap_current"].corner == "ff_hot_3v6"
    assert rows["tap_current"].value == pytest.approx(3 * 7.2 / (21e6 * factor), rel=1e-5)


def _with_dip(spec, table, corner, stage, value):
    found = {name: list(values) for name, values in getattr(spec, table)}
    found[corner][stage - 2] = value
    return dataclasses.replace(spec, **{table: tuple((name, tuple(values))
                                                     for name, values in found.items())})


def _tap_rows(design, spec, corners):
    evaluation = optimise.evaluate(design, spec, corners)
    assert evaluation.feasible, evaluation.failure
    return evaluation, {row.name: row for row in optimise.constraints_of(evaluation, spec,
                                                                         corners)}


def test_tap_body_rating_just_inside_and_past(spec, sizing, corners):
    # A missed tap row is reported, and the point stays feasible
    design = sizing.evaluation.design
    rating = max(sizing.evaluation.taps[3]["body"].values())
    _, past = _tap_rows(design, dataclasses.replace(spec, tap_body_max=rating * (1 - 1e-6)),
                        corners)
    _, inside = _tap_rows(design, dataclasses.replace(spec, tap_body_max=rating * (1 + 1e-6)),
                          corners)
    assert not past["pw3_tap_body"].met
    assert inside["pw3_tap_body"].met


def test_tap_dip_just_inside_and_past(spec, sizing, corners):
    # PW3 meets its nodes at the start of the boost at ss_hot_3v0 where the
    # dip is 6/9 of the precharge level
    design = sizing.evaluation.design
    limit = 6 / 9 * optimise.precharged_input(corners["ss_hot_3v0"])
    past = _with_dip(spec, "tap_dips_start", "ss_hot_3v0", 3, limit * (1 + 1e-6))
    inside = _with_dip(spec, "tap_dips_start", "ss_hot_3v0", 3, limit * (1 - 1e-6))
    evaluation, rows = _tap_rows(design, past, corners)
    assert not rows["pw3_tap_forward"].met
    assert evaluation.taps[3]["window"][1] < 3 / 9
    evaluation, rows = _tap_rows(design, inside, corners)
    assert rows["pw3_tap_forward"].met
    assert evaluation.taps[3]["window"][1] > 3 / 9


def test_pw2_dip_just_inside_and_past(spec, sizing, corners):
    # PW2 follows OUT2, so at the start of the boost it meets the stage-2
    # nodes where the dip is 8/9 of the precharge level. The other corners
    # are set well inside so that ss_hot_3v0 alone decides.
    design = sizing.evaluation.design
    limit = 8 / 9 * optimise.precharged_input(corners["ss_hot_3v0"])
    base = spec
    for name in corners:
        if name != "ss_hot_3v0":
            base = _with_dip(base, "tap_dips_start", name, 2, 1.0)
    _, past = _tap_rows(design, _with_dip(base, "tap_dips_start", "ss_hot_3v0", 2,
                                          limit * (1 + 1e-6)), corners)
    _, inside = _tap_rows(design, _with_dip(base, "tap_dips_start", "ss_hot_3v0", 2,
                                            limit * (1 - 1e-6)), corners)
    assert not past["pw2_tap_forward"].met and past["pw2_tap_forward"].corner == "ss_hot_3v0"
    assert inside["pw2_tap_forward"].met


def test_tap_current_just_inside_and_past(spec, sizing, corners):
    design = sizing.evaluation.design
    current = max(optimise.tap_supply(design, spec, corner) for corner in corners.values())
    _, past = _tap_rows(design, dataclasses.replace(spec, tap_current_max=current * (1 - 1e-6)),
                        corners)
    _, inside = _tap_rows(design, dataclasses.replace(spec,
                                                      tap_current_max=current * (1 + 1e-6)),
                          corners)
    assert not past["tap_current"].met
    assert inside["tap_current"].met


def test_tap_without_a_dip_for_a_corner_fails(spec, sizing, corners):
    missing = dataclasses.replace(spec, tap_dips_run=tuple(
        entry for entry in spec.tap_dips_run if entry[0] != "ff_hot_3v0"))
    with pytest.raises(ModelError, match="corner ff_hot_3v0: no dip in regulation"):
        optimise.tap_figures(sizing.evaluation.design, missing, corners,
                             sizing.evaluation.corners)
    short = dataclasses.replace(spec, tap_dips_start=tuple(
        (name, values[:1]) for name, values in spec.tap_dips_start))
    with pytest.raises(ModelError, match="no dip at the start of the boost is given for PW3"):
        optimise.tap_figures(sizing.evaluation.design, short, corners,
                             sizing.evaluation.corners)
