# --------------------------------------------------------------------------
# optimise.py    least-area pump sizing over the specification corners
# --------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import math
import os

from cacboost import boost, devices, dickson, parts, resistors
from cacboost.devices import ModelError

LENGTH = devices.LENGTH

# Manufacturing grid of a drawn width, um
GRID   = 0.005

# Stage capacitance searched for the headroom, F at tt
CAPACITANCE_RANGE = (0.2e-12, 20e-12)

# Stage capacitance at which the bleeder's scaling with 1 / C is taken, F
REFERENCE_CAPACITANCE = 1e-12

# Lowest clock that the regulation search tries, Hz
LOWEST_CLOCK = 1e3

# The peak search runs this many transitions, then the chosen clock is
# checked on the whole boost
PEAK_TRANSITIONS = 64

# Candidates evaluated in full before the search gives up
EVALUATION_LIMIT = 2000

# Step down of the boost clock while the whole boost breaks a row
CLOCK_STEP = 1.03

BISECTIONS = 40

# Rounds of the precharge level's fixed point, which contracts by about 0.15 a round
PRECHARGE_ROUNDS = 20


class SizingError(ValueError):
    """No design of the search space meets the specification."""


# --------------------------------------------------------------------------
# Worst corner
# --------------------------------------------------------------------------

def worst(values, sense):
    """The worst of {corner: value}: the least for "min" rows, the greatest for "max".

    Returns (value, corner). Ties go to the corner named first.
    """
    if sense not in ("min", "max"):
        raise ModelError(f"sense must be min or max, not {sense!r}")
    if not values:
        raise ModelError("no corner figures to pick the worst from")
    pick = None
    for corner, value in values.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise ModelError(f"corner {corner}: figure {value!r} is not a number")
        if (pick is None or (sense == "min" and value < pick[0])
                or (sense == "max" and value > pick[0])):
            pick = (value, corner)
    return pick


# --------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Design:
    stages:             int
    capacitance:        float   # F at tt, one branch
    nmos_width:         float   # um
    pmos_width:         float   # um
    run_frequency:      float   # Hz at the slowest oscillator corner
    output_capacitance: float   # F at tt
    bleeder:            float   # ohm, each half of a series stage pair
    interleaved:        bool = False
    divider:            float = 9e6   # ohm, feedback divider from VOUT to VSS

    @property
    def halves(self):
        return 2 if self.interleaved else 1


@dataclasses.dataclass(frozen=True)
class Corner:
    name:       str
    process:    object
    vdd:        float
    swing:      float
    strength:   float   # oscillator clock per unit W/L of its PMOS, Hz
    resistance: float   # res_xhigh_po at the corner's passives and temperature over nominal


def corner_table(spec):
    table = {}
    for name in spec.corners:
        process = devices.process(name)
        vdd = process.vdd
        strength = parts.oscillator_frequency(1.0, process, vdd, spec.timing_capacitance,
                                              spec.hysteresis_share)
        sheet = process.resistor_scale
        factor = sheet * resistors.temperature_factor(process.temperature,
                                                      sheet * resistors.SHEET)
        table[name] = Corner(name, process, vdd, min(vdd, spec.driver_rail), strength, factor)
    return table


def slowest(corners):
    return min(corners.values(), key=lambda corner: corner.strength)


def fastest(corners):
    return max(corners.values(), key=lambda corner: corner.strength)


def pump(design, spec, corner, frequency, load):
    """The model pump of one half (or the whole) at a corner.

    The bleeders, the divider and the tap string carry the kit's body
    temperature terms, which ngspice leaves out; their capacitance is the
    extracted one and does not move with temperature.
    """
    halves = design.halves
    capacitance = design.capacitance / halves
    factor = corner.resistance
    plates = parts.plate_parasitics(capacitance, True, spec.stage_units)
    return dickson.Pump(stages=design.stages, capacitance=capacitance,
                        frequency=frequency, vdd=corner.vdd, load=load / halves,
                        swing=corner.swing, edge=spec.edge,
                        output_capacitance=design.output_capacitance / halves,
                        divider=design.divider * halves * factor, wells="fixed",
                        corner=corner.name, nmos_width=design.nmos_width / halves,
                        pmos_width=design.pmos_width / halves, length=LENGTH,
                        top=plates[0], bottom=plates[1],
                        bleeder=design.bleeder * factor,
                        bleeder_capacitance=bleeder_capacitance(design),
                        bled_from=1 if spec.first_stage_series else 2,
                        string=spec.string_resistance * halves * factor,
                        string_stage=string_stage(spec) - 1)


def bleeder_capacitance(design):
    """Extracted capacitance of one bleeder half to the substrate, F."""
    return resistors.capacitance(resistors.drawn_length(design.bleeder))


def clock_at(frequency, reference, corner):
    """The oscillator's clock at `corner` for `frequency` at `reference`."""
    return frequency * corner.strength / reference.strength


# --------------------------------------------------------------------------
# Steady state
# --------------------------------------------------------------------------

def open_output(design, spec, corner, frequency, load):
    try:
        return dickson.output_voltage(pump(design, spec, corner, frequency, load),
                                      corner.process)
    except ModelError:
        # A load beyond what the pump delivers leaves no output above VDD
        return corner.vdd


def regulated_clock(design, spec, corner, load, highest):
    """Clock at which the output sits at the set point with `load`, Hz."""
    def reaches(frequency):
        return open_output(design, spec, corner, frequency, load) >= spec.setpoint

    if not reaches(highest):
        return None
    if reaches(LOWEST_CLOCK):
        return LOWEST_CLOCK
    return parts.bracket(reaches, LOWEST_CLOCK, highest, 1.0005, BISECTIONS)[1]


def supply_current(design, spec, corner, frequency, load, driver_charge):
    """The chain with its bleeders and tap string, the quiescent and the driver, A."""
    model = pump(design, spec, corner, frequency, load)
    chain = dickson.input_current(model, corner.process) * design.halves
    return chain + spec.run_quiescent + 2 * frequency * driver_charge


# --------------------------------------------------------------------------
# Clock driver
# --------------------------------------------------------------------------

def phase_load(design, spec, corner):
    """Capacitance on one phase output, F.

    A stage capacitor of every stage with its plate and bleeder parasitics;
    the top node's parasitic sits in series with the capacitor and is taken
    whole, which errs high.
    """
    model = pump(design, spec, corner, 1e6, 0.0)
    each = (dickson.stage_capacitance(model, corner.process)
            + dickson.bottom_parasitic(model))
    return design.stages * each


def driver_sizes(design, spec, corners):
    """Last-inverter NMOS and PMOS widths that meet the edge at every corner, um."""
    # A 3 ns ramp of the bench clock rises from 10 % to 90 % in 80 % of it
    edge = 0.8 * spec.edge
    nmos = max(parts.driver_width(phase_load(design, spec, corner), edge, corner.process.nmos,
                                  corner.swing, LENGTH) for corner in corners.values())
    pmos = max(parts.driver_width(phase_load(design, spec, corner), edge, corner.process.pmos,
                                  corner.swing, LENGTH) for corner in corners.values())

    # Widths go up to the kit's 5 nm grid, as drawn; the exact width would
    # meet the edge only to the last bit of its rounding
    return (math.ceil(nmos / GRID - 1e-9) * GRID, math.ceil(pmos / GRID - 1e-9) * GRID)


def driver_charge(design, nmos, pmos, corner):
    """Charge of all chains of one transition, C."""
    return design.halves * parts.driver_charge(nmos + pmos, corner.process.driver_per_width,
                                               corner.swing)


# --------------------------------------------------------------------------
# Bleeders
# --------------------------------------------------------------------------

def decay_start(design, spec, corner):
    """VOUT and the last stage's input when the clocks stop at the highest output."""
    output = spec.vout_max
    node = corner.vdd + (design.stages - 1) * (output - corner.vdd) / design.stages
    return output, node


def least_bleeder(design, spec, corners):
    """Least bleeder half at 25 C that holds R14 at every corner's temperature, ohm."""
    need = 0.0
    for corner in corners.values():
        output, node = decay_start(design, spec, corner)
        scale = corner.process.capacitance_scale
        factor = corner.resistance
        need = max(need, parts.least_bleeder(
            spec.gate_off_max, design.capacitance * scale,
            design.output_capacitance * scale, design.divider * factor, output, node)
            / factor)
    return need


def gate_off(design, spec, corner):
    # The tap string is switched off with EN, so it draws nothing from the
    # stage outputs in off and does not enter the decay
    output, node = decay_start(design, spec, corner)
    scale = corner.process.capacitance_scale
    factor = corner.resistance
    return parts.off_decay(design.bleeder * factor, design.capacitance * scale,
                           design.output_capacitance * scale, design.divider * factor,
                           output, node).worst()[0]


# --------------------------------------------------------------------------
# P-well taps
# --------------------------------------------------------------------------

def string_stage(spec):
    """Stage whose input holds the top of the tap string, the last stage tapped."""
    return len(spec.tap_segments) + 1


def tap_stages(spec):
    """Stages whose p-well sits on the tap string; stage 1 is on VSS."""
    return range(2, string_stage(spec) + 1)


def tap_ratio(spec, stage):
    """Share of the string top at the tap of `stage`, as the string is drawn."""
    return spec.tap_segments[stage - 2] / spec.string_segments


def check_served(design, spec):
    served = string_stage(spec)
    if design.stages != served:
        raise ModelError(f"taps of the well-bias cell serve {served} stages, "
                         f"not {design.stages}")


def tap_dips(spec, corner, stage):
    """Dip of the stage's nodes below its input, by end of the boost, V."""
    found = {}
    for end, table, wording in (("start", spec.tap_dips_start, "at the start of the boost"),
                                ("end",   spec.tap_dips_run,   "in regulation")):
        values = dict(table).get(corner.name)
        if values is None:
            raise ModelError(f"corner {corner.name}: no dip {wording} is given for the "
                             f"p-well taps")
        if not 0 <= stage - 2 < len(values):
            raise ModelError(f"corner {corner.name}: no dip {wording} is given for "
                             f"PW{stage}")
        found[end] = values[stage - 2]
    return found


def stage_input(design, vdd, output, stage):
    """Input of `stage` with the droop shared equally by the stages, V."""
    return vdd + (stage - 1) * (output - vdd) / design.stages


def precharged_input(corner):
    """A stage input precharged through an NMOS from VDD: VDD less its threshold, V."""
    level = corner.vdd
    # The bypass's source is also its reverse body bias, so the level is a
    # fixed point
    for _ in range(PRECHARGE_ROUNDS):
        level = corner.vdd - corner.process.nmos.threshold_at(level)
    if not level > 0:
        raise ModelError(f"corner {corner.name}: the precharge leaves no stage input "
                         f"above 0 V")
    return level


def tap_supply(design, spec, corner):
    """Supply current that the tap string costs while EN is high, A."""
    check_served(design, spec)
    top = string_stage(spec)
    level = stage_input(design, corner.vdd, spec.setpoint, top)
    # The string hangs on the output of stage top - 1, which costs top times
    # over at the supply, as a bleeder does
    return top * parts.string_current(level, spec.string_resistance * corner.resistance)


def tap_points(design, spec, corner, figures, stage):
    """Stage input and string top at the start of the boost and in regulation.

    The precharge brings every stage input to one level at the start. In
    regulation the pair is taken at the lowest and at the highest output.
    """
    top = string_stage(spec)
    start = precharged_input(corner)
    highest = max(figures["vout_high"],
                  spec.setpoint + spec.setpoint_error + figures["overshoot"])

    def at(output):
        return (stage_input(design, corner.vdd, output, stage),
                stage_input(design, corner.vdd, output, top))

    return {"start": [(start, start)],
            "end":   [at(figures["vout_low"]), at(highest)]}


def tap_figures(design, spec, corners, figures):
    """Drawn ratio, window and body and forward figures by corner of each tap.

    The ratios are those of the drawn string and are checked, not chosen.
    The window holds the ratios that meet both limits at every corner at
    both ends of the boost.
    """
    check_served(design, spec)
    found = {}
    for stage in tap_stages(spec):
        ratio = tap_ratio(spec, stage)
        windows, body, forward = [], {}, {}
        for name, corner in corners.items():
            points = tap_points(design, spec, corner, figures[name], stage)
            dips = tap_dips(spec, corner, stage)
            windows += [parts.tap_window(points[end], dips[end], spec.tap_body_max)
                        for end in points]
            body[name] = max(parts.tap_body(node, top, ratio)
                             for end in points for node, top in points[end])
            forward[name] = max(parts.tap_forward(node, top, ratio, dips[end])
                                for end in points for node, top in points[end])
        found[stage] = {"ratio":   ratio,
                        "window":  parts.common_window(windows),
                        "body":    body,
                        "forward": forward}
    return found


# --------------------------------------------------------------------------
# Area
# --------------------------------------------------------------------------

def stage_pairs(design, spec):
    """Whether each stage's capacitor is a series pair, from stage 1.

    Stage 1 sees VDD only and may stack its MIM layers in parallel; with
    first_stage_series it is the same series pair as the others, so that
    one stage cell serves every stage.
    """
    return [spec.first_stage_series or k > 1 for k in range(1, design.stages + 1)]


def area(design, spec, driver):
    """Area of every part, um2, by part."""
    halves = design.halves
    capacitance = design.capacitance / halves
    nmos, pmos = design.nmos_width / halves, design.pmos_width / halves

    series = stage_pairs(design, spec)
    units = spec.stage_units
    stages = halves * sum(parts.stage_area(capacitance, pair, nmos, pmos, LENGTH, units)
                          for pair in series)
    stage_plates = halves * sum(2 * parts.capacitor_footprint(capacitance, pair, units)[2]
                                for pair in series)
    output = parts.capacitor_footprint(design.output_capacitance, True)[2]
    bleeders = halves * sum(series) * 4 * parts.resistor_area(design.bleeder)
    divider = parts.resistor_area(design.divider)

    # One well-bias cell serves both halves, so its string counts once; its
    # allowance holds the ring
    taps = parts.resistor_area(spec.string_resistance)
    drivers = 2 * halves * parts.driver_area(driver["nmos"] + driver["pmos"])

    # The decoupling sits under the MIM arrays as far as they reach
    decoupling = driver["decoupling"] / parts.MOS_CAPACITANCE
    beyond = max(0.0, decoupling - stage_plates - output)

    rings = parts.ring_area(output) + parts.ring_area(bleeders + divider)
    contents = (stages + output + bleeders + divider + taps + drivers + beyond
                + spec.well_bias_area + spec.other_area + rings)
    routing = spec.routing_share * contents
    outer = parts.ring_area(contents + routing)
    return {
        "stages":     stages,
        "output_cap": output,
        "bleeders":   bleeders,
        "divider":    divider,
        "taps":       taps,
        "drivers":    drivers,
        "decoupling": beyond,
        "well_bias":  spec.well_bias_area,
        "other":      spec.other_area,
        "rings":      rings + outer,
        "routing":    routing,
        "total":      contents + routing + outer,
    }


def driver_figures(design, spec, corners):
    """Driver widths, and the VDRV decoupling that holds the rail's droop, F."""
    nmos, pmos = driver_sizes(design, spec, corners)
    decoupling = max((phase_load(design, spec, corner) * corner.swing
                      + driver_charge(design, nmos, pmos, corner) / design.halves)
                     / spec.rail_droop for corner in corners.values())
    return {"nmos": nmos, "pmos": pmos, "decoupling": decoupling}


# --------------------------------------------------------------------------
# Boost
# --------------------------------------------------------------------------

def boost_transitions(design, spec, corner, frequency, limit=boost.TRANSITION_LIMIT):
    """Transitions of the boost, with their pulses, up to the set point."""
    model = pump(design, spec, corner, frequency, 0.0)
    steps = []
    for step in boost.transitions(model, corner.process):
        steps.append(step)
        if step.output >= spec.setpoint or len(steps) >= limit:
            break
    if len(steps) >= boost.TRANSITION_LIMIT:
        raise ModelError(f"corner {corner.name}: the boost did not reach the set point")
    return steps


def window_peak(design, spec, steps, frequency):
    """Largest 50 ns mean of the supply pin with the boost quiescent current, A.

    The second half pump of the interleaved option runs a quarter period
    behind the first, so its equal pulses fall between the first's.
    """
    half = 0.5 / frequency
    offsets = (0.0, half / 2) if design.interleaved else (0.0,)
    charge, _ = boost.pulse_peak(steps, half, spec.edge, offsets)
    return charge / boost.WINDOW + spec.boost_quiescent


def boost_peak(design, spec, corner, frequency, limit=boost.TRANSITION_LIMIT):
    return window_peak(design, spec, boost_transitions(design, spec, corner, frequency, limit),
                       frequency)


def boost_clock(design, spec, corners):
    """Fastest boost clock at the fastest corner that keeps the peak margin and
    the boost overshoot, Hz, or None."""
    reference = fastest(corners)
    bound = spec.peak_limit / (1 + spec.peak_share)
    low, high = spec.frequency_range

    def peak(frequency, limit=PEAK_TRANSITIONS):
        return max(boost_peak(design, spec, corner, clock_at(frequency, reference, corner), limit)
                   for corner in corners.values())

    # The slowest corner's clock must stay inside the validated range
    low = max(low, low * reference.strength / slowest(corners).strength)
    if peak(low) > bound:
        return None
    if peak(high) <= bound:
        chosen = high
    else:
        chosen = parts.bracket(lambda frequency: peak(frequency) <= bound, low, high,
                               1.002, BISECTIONS)[0]

    # The whole boost: a later window may be higher, and more packets pass
    # the upper comparator at a faster clock
    highest = spec.vout_boost_max - spec.setpoint - spec.setpoint_error
    while chosen >= low * (1 - 1e-9):
        figures = [boost_figures(design, spec, corner, clock_at(chosen, reference, corner))
                   for corner in corners.values()]
        if (max(entry["peak"] for entry in figures) <= bound
                and max(entry["overshoot"] for entry in figures) <= highest):
            return chosen
        chosen /= CLOCK_STEP
    return None


def boost_figures(design, spec, corner, frequency):
    """Peak, time to 90 % of the set point, time to the set point and overshoot."""
    steps = boost_transitions(design, spec, corner, frequency)
    outputs = [step.output for step in steps]
    half = 0.5 / frequency
    crossing = next(index for index, level in enumerate(outputs)
                    if level >= 0.9 * spec.setpoint)
    packet = outputs[-1] - (outputs[-2] if len(outputs) > 1 else corner.vdd)
    if design.interleaved:
        packet /= 2
    # Transitions that follow before the upper comparator stops the clock
    late = 1 + math.floor(design.halves * 2 * frequency * spec.comparator_delay)
    return {
        "peak":      window_peak(design, spec, steps, frequency),
        "t90":       crossing * half + spec.edge,
        "setpoint":  (len(outputs) - 1) * half + spec.edge,
        "overshoot": spec.upper_trip + late * packet,
    }


# --------------------------------------------------------------------------
# Evaluation
# --------------------------------------------------------------------------

@dataclasses.dataclass
class Evaluation:
    design:       Design
    area:         dict
    driver:       dict
    corners:      dict = dataclasses.field(default_factory=dict)
    boost_clock:  float | None = None
    taps:         dict = dataclasses.field(default_factory=dict)
    failure:      str = ""

    @property
    def feasible(self):
        return not self.failure


def _fail(evaluation, text):
    evaluation.failure = text
    return evaluation


def evaluate(design, spec, corners, driver=None):
    """Every figure of a design at every corner, stopping at the first broken row."""
    driver = driver or driver_figures(design, spec, corners)
    evaluation = Evaluation(design, area(design, spec, driver), driver)
    try:
        check_served(design, spec)
    except ModelError as error:
        return _fail(evaluation, str(error))
    if evaluation.area["total"] > spec.area_limit:
        return _fail(evaluation, f"area {evaluation.area['total']:.0f} um2")
    reference = slowest(corners)
    low, high = spec.frequency_range

    for corner in corners.values():
        figures = evaluation.corners.setdefault(corner.name, {})
        run = clock_at(design.run_frequency, reference, corner)
        if not low <= run <= high:
            return _fail(evaluation, f"{corner.name}: run clock {run / 1e6:.2f} MHz "
                                     f"outside the validated range")
        charge = driver_charge(design, driver["nmos"], driver["pmos"], corner)
        ripple_run = spec.load / (2 * design.halves * run * design.output_capacitance
                                  * corner.process.capacitance_scale)
        figures.update(run_clock=run, driver_charge=charge,
                       gate_off=gate_off(design, spec, corner))
        if charge > spec.driver_charge_max:
            return _fail(evaluation, f"{corner.name}: driver charge {charge * 1e12:.2f} pC")

        # Headroom at the run clock
        output = open_output(design, spec, corner, run, spec.load)
        need = (spec.setpoint + spec.setpoint_error + ripple_run / 2) * (1 + spec.output_share)
        figures["open_output"] = output
        figures["headroom_need"] = need
        if output < need:
            return _fail(evaluation, f"{corner.name}: open-loop output {output:.3f} V "
                                     f"below {need:.3f} V")

        # Regulation at the load
        clock = regulated_clock(design, spec, corner, spec.load, run)
        capacitance = design.output_capacitance * corner.process.capacitance_scale
        ripple = spec.load / (2 * design.halves * clock * capacitance)
        undershoot = spec.lower_trip + spec.load / capacitance * (spec.comparator_delay
                                                                  + 0.5 / run)
        supply = supply_current(design, spec, corner, clock, spec.load, charge)
        efficiency = spec.setpoint * spec.load / (corner.vdd * supply)
        figures.update(load_clock=clock, ripple=ripple, undershoot=undershoot,
                       load_supply=supply, efficiency=efficiency,
                       vout_low=spec.setpoint - spec.setpoint_error - ripple / 2 - undershoot,
                       vout_high=spec.setpoint + spec.setpoint_error + ripple / 2
                       + spec.upper_trip)
        if figures["vout_low"] < spec.vout_min:
            return _fail(evaluation, f"{corner.name}: lowest output {figures['vout_low']:.3f} V")
        if figures["vout_high"] > spec.vout_max:
            return _fail(evaluation, f"{corner.name}: highest output {figures['vout_high']:.3f} V")
        if efficiency < spec.efficiency_limit * (1 + spec.supply_share):
            return _fail(evaluation, f"{corner.name}: efficiency {efficiency * 100:.1f} %")
        ratings = dickson.rating_warnings(pump(design, spec, corner, clock, spec.load),
                                          corner.process, figures["vout_high"])
        if ratings:
            return _fail(evaluation, f"{corner.name}: {ratings[0]}")

        # Regulation at zero load
        idle = regulated_clock(design, spec, corner, 0.0, run)
        noload = supply_current(design, spec, corner, idle, 0.0, charge)
        figures.update(noload_clock=idle, noload_supply=noload)
        if noload * (1 + spec.supply_share) > spec.noload_limit:
            return _fail(evaluation, f"{corner.name}: no-load supply {noload * 1e6:.1f} uA")

    # Boost
    chosen = boost_clock(design, spec, corners)
    if chosen is None:
        return _fail(evaluation, "no boost clock in range keeps the peak margin")
    evaluation.boost_clock = chosen
    reference = fastest(corners)
    for corner in corners.values():
        figures = evaluation.corners[corner.name]
        frequency = clock_at(chosen, reference, corner)
        figures["boost_clock"] = frequency
        figures.update(boost_figures(design, spec, corner, frequency))
        if figures["t90"] * (1 + spec.time_share) > spec.time_limit:
            return _fail(evaluation, f"{corner.name}: boost time {figures['t90'] * 1e6:.0f} us")
        if spec.setpoint + spec.setpoint_error + figures["overshoot"] > spec.vout_boost_max:
            return _fail(evaluation, f"{corner.name}: boost overshoot "
                                     f"{figures['overshoot']:.3f} V")
        ratings = dickson.rating_warnings(pump(design, spec, corner, frequency, 0.0),
                                          corner.process,
                                          spec.setpoint + spec.setpoint_error
                                          + figures["overshoot"])
        if ratings:
            return _fail(evaluation, f"{corner.name}: boost, {ratings[0]}")

    # P-well taps at both ends of the boost. The drawn ratios are fixed by the
    # string, so a ratio outside its window shows as a missed row and does
    # not reject the point.
    try:
        evaluation.taps = tap_figures(design, spec, corners, evaluation.corners)
    except ModelError as error:
        return _fail(evaluation, str(error))
    found = evaluation.taps.values()
    for name, figures in evaluation.corners.items():
        figures.update(
            tap_current=tap_supply(design, spec, corners[name]),
            tap_body=max((tap["body"][name] for tap in found), default=math.nan),
            tap_forward=max((tap["forward"][name] for tap in found), default=math.nan))
    return evaluation


# --------------------------------------------------------------------------
# Search
# --------------------------------------------------------------------------

def headroom_met(design, spec, corners):
    reference = slowest(corners)
    need = (spec.setpoint + spec.setpoint_error) * (1 + spec.output_share)
    return all(open_output(design, spec, corner,
                           clock_at(design.run_frequency, reference, corner),
                           spec.load) >= need
               for corner in corners.values())


def bleeder_product(design, spec, corners):
    """Least bleeder half times the stage capacitance, ohm F.

    The last stage's nodes decay with 2 R C against VOUT's fixed decay, so
    the least bleeder that holds R14 scales as 1 / C.
    """
    trial = dataclasses.replace(design, capacitance=REFERENCE_CAPACITANCE)
    return least_bleeder(trial, spec, corners) * REFERENCE_CAPACITANCE


def least_capacitance(design, spec, corners, product=None):
    """Least stage capacitance with the headroom at every corner, F, or None.

    With `product` each trial carries its own least bleeder, whose current
    and capacitance load the stages.
    """
    def meets(capacitance):
        bleeder = design.bleeder if product is None else product / capacitance
        return headroom_met(dataclasses.replace(design, capacitance=capacitance,
                                                bleeder=bleeder), spec, corners)

    low, high = CAPACITANCE_RANGE
    if not meets(high):
        return None
    return parts.bracket(meets, low, high, 1.005, BISECTIONS)[1]


def candidates(spec, corners, interleaved):
    """Every design of the search grid, with its area, least area first."""
    reference = slowest(corners)
    low, high = spec.frequency_range
    found = []
    for stages in spec.stages:
        # The well-bias cell has taps for one stage count only
        if stages != string_stage(spec):
            continue
        for nmos in spec.nmos_widths:
            for run in spec.run_frequencies:
                if not all(low <= clock_at(run, reference, corner) <= high
                           for corner in corners.values()):
                    continue
                for output in spec.output_capacitances:
                    base = Design(stages, CAPACITANCE_RANGE[1], nmos, nmos * spec.pmos_ratio,
                                  run, output, 1e6, interleaved)
                    products = {}
                    for divider in spec.dividers:
                        try:
                            products[divider] = bleeder_product(
                                dataclasses.replace(base, divider=divider), spec, corners)
                        except ModelError:
                            continue
                    if not products:
                        continue

                    # The longest bleeder, with the slowest divider, loads the
                    # stages most at the run clock, so its least capacitance
                    # serves every divider; the evaluation checks each
                    divider = max(products, key=products.get)
                    least = least_capacitance(dataclasses.replace(base, divider=divider),
                                              spec, corners, products[divider])
                    if least is None:
                        continue
                    for divider, product in products.items():
                        for step in spec.capacitance_steps:
                            capacitance = least * step
                            design = dataclasses.replace(base, capacitance=capacitance,
                                                         bleeder=product / capacitance,
                                                         divider=divider)
                            driver = driver_figures(design, spec, corners)
                            found.append((area(design, spec, driver)["total"], design,
                                          driver))
    # Ties in area go to the fewer stages, then the narrower switches
    found.sort(key=lambda entry: (entry[0], entry[1].stages, entry[1].nmos_width,
                                  entry[1].capacitance, entry[1].output_capacitance))
    return found


@dataclasses.dataclass
class Search:
    best:        Evaluation | None
    evaluated:   int
    candidates:  int
    rejections:  dict


def search(spec, interleaved=False):
    """The least-area design that meets every constraint, or SizingError."""
    corners = corner_table(spec)
    found = candidates(spec, corners, interleaved)
    rejections = {}
    for index, (_, design, driver) in enumerate(found[:EVALUATION_LIMIT]):
        evaluation = evaluate(design, spec, corners, driver)
        if evaluation.feasible:
            return Search(evaluation, index + 1, len(found), rejections)
        reason = evaluation.failure.split(":")[-1].strip().split(" ")[0]
        rejections[reason] = rejections.get(reason, 0) + 1
    return Search(None, min(len(found), EVALUATION_LIMIT), len(found), rejections)


# --------------------------------------------------------------------------
# Sizing
# --------------------------------------------------------------------------

@dataclasses.dataclass
class Row:
    name:     str
    sense:    str     # "min" or "max"
    limit:    float
    value:    float   # worst predicted
    corner:   str
    bound:    float   # limit with the model margin
    unit:     str
    scale:    float   # SI to the printed unit
    stretch:  bool = False

    @property
    def margin(self):
        return self.value - self.limit if self.sense == "min" else self.limit - self.value

    @property
    def met(self):
        return self.value >= self.bound if self.sense == "min" else self.value <= self.bound


@dataclasses.dataclass
class Sizing:
    spec:         object
    evaluation:   Evaluation
    parameters:   dict
    rows:         list
    constraints:  list
    neighbours:   dict
    search:       Search
    alternative:  object = None
    other_search: Search | None = None


def rows_of(evaluation, spec):
    """The specification rows: worst corner, limit and the bound with the model margin."""
    corners = evaluation.corners

    def pick(key, sense, transform=lambda value: value):
        return worst({name: transform(figures[key]) for name, figures in corners.items()}, sense)

    peak = pick("peak", "max")
    t90 = pick("t90", "max")
    noload = pick("noload_supply", "max")
    efficiency = pick("efficiency", "min")
    low = pick("vout_low", "min")
    high = pick("vout_high", "max")
    boost_high = pick("overshoot", "max",
                      lambda value: spec.setpoint + spec.setpoint_error + value)
    ripple = pick("ripple", "max")
    area_total = evaluation.area["total"]
    return [
        Row("vout_min", "min", spec.vout_min, *low, spec.vout_min, "V", 1.0),
        Row("vout_max", "max", spec.vout_max, *high, spec.vout_max, "V", 1.0),
        Row("vout_boost_max", "max", spec.vout_boost_max, *boost_high, spec.vout_boost_max,
            "V", 1.0),
        Row("boost_peak_current", "max", spec.peak_limit, *peak,
            spec.peak_limit / (1 + spec.peak_share), "mA", 1e3),
        Row("boost_time", "max", spec.time_limit, *t90,
            spec.time_limit / (1 + spec.time_share), "us", 1e6),
        Row("noload_supply_current", "max", spec.noload_limit, *noload,
            spec.noload_limit / (1 + spec.supply_share), "uA", 1e6),
        Row("efficiency", "min", spec.efficiency_limit, *efficiency,
            spec.efficiency_limit * (1 + spec.supply_share), "%", 1e2),
        Row("area", "max", spec.area_limit, area_total, "all", spec.area_limit, "um2", 1.0),
        Row("ripple", "max", spec.ripple_limit, *ripple, spec.ripple_limit, "mV", 1e3,
            stretch=True),
    ]


def constraints_of(evaluation, spec, corners):
    """Design constraints of the plan that are not specification rows."""
    design, driver = evaluation.design, evaluation.driver
    figures = evaluation.corners
    headroom = worst({name: values["open_output"] - values["headroom_need"]
                      for name, values in figures.items()}, "min")
    charge = worst({name: values["driver_charge"] for name, values in figures.items()}, "max")
    gate = worst({name: values["gate_off"] for name, values in figures.items()}, "max")
    edges = {}
    for corner in corners.values():
        load = phase_load(design, spec, corner)
        edges[corner.name] = max(
            parts.edge_time(load, driver["nmos"], corner.process.nmos, corner.swing, LENGTH),
            parts.edge_time(load, driver["pmos"], corner.process.pmos, corner.swing, LENGTH))
    edge = worst(edges, "max")
    rows = [
        Row("headroom", "min", 0.0, *headroom, 0.0, "V", 1.0),
        Row("driver_charge", "max", spec.driver_charge_max, *charge, spec.driver_charge_max,
            "pC", 1e12),
        Row("gate_off", "max", spec.gate_off_max, *gate, spec.gate_off_max, "V", 1.0),
        Row("edge_10_90", "max", 0.8 * spec.edge, *edge, 0.8 * spec.edge, "ns", 1e9),
    ]

    # P-well taps
    for stage, tap in evaluation.taps.items():
        rows += [Row(f"pw{stage}_tap_body", "max", spec.tap_body_max,
                     *worst(tap["body"], "max"), spec.tap_body_max, "V", 1.0),
                 Row(f"pw{stage}_tap_forward", "max", 0.0,
                     *worst(tap["forward"], "max"), 0.0, "V", 1.0)]
    current = worst({name: values["tap_current"] for name, values in figures.items()}, "max")
    rows.append(Row("tap_current", "max", spec.tap_current_max, *current,
                    spec.tap_current_max, "uA", 1e6))
    return rows


def parameters_of(evaluation, spec, corners):
    """Every value the schematics and benches read, in SI units."""
    design, driver = evaluation.design, evaluation.driver
    slow, fast = slowest(corners), fastest(corners)
    boost_aspect = parts.oscillator_aspect(evaluation.boost_clock, fast.process, fast.vdd,
                                           spec.timing_capacitance, spec.hysteresis_share)
    run_aspect = parts.oscillator_aspect(design.run_frequency, slow.process, slow.vdd,
                                         spec.timing_capacitance, spec.hysteresis_share)
    # T2 and T3 add the rest of the run clock to T1 and T4 at the slowest corner
    boost_slow = clock_at(evaluation.boost_clock, fast, slow)
    release_aspect = run_aspect * (1 - boost_slow / design.run_frequency)
    halves = design.halves
    series = parts.plate_area(2 * design.capacitance / halves, spec.stage_units)
    parallel = parts.plate_area(design.capacitance / halves / 2, spec.stage_units)
    output = parts.plate_area(2 * design.output_capacitance)
    first = {} if spec.first_stage_series else {"first_mim_units": parallel[0],
                                                "first_mim_side":  parallel[1]}
    setpoint_time = max(figures["setpoint"] for figures in evaluation.corners.values())
    parameters = {
        "stages":            design.stages,
        "halves":            halves,
        "stage_cap":         design.capacitance / halves,
        "stage_mim_units":   series[0],
        "stage_mim_side":    series[1],
        **first,
        "nmos_w":            design.nmos_width / halves,
        "pmos_w":            design.pmos_width / halves,
        "switch_l":          LENGTH,
        "out_cap":           design.output_capacitance,
        "out_mim_units":     output[0],
        "out_mim_side":      output[1],
        "bleeder_r":         design.bleeder,
        "bleeder_l":         resistors.drawn_length(design.bleeder),
        "divider_r":         design.divider,
        "divider_l":         resistors.drawn_length(design.divider),
        "f_run":             design.run_frequency,
        "f_boost":           evaluation.boost_clock,
        "t1_w":              boost_aspect * spec.oscillator_length,
        "t1_l":              spec.oscillator_length,
        "t2_w":              release_aspect * spec.oscillator_length,
        "t2_l":              spec.oscillator_length,
        "osc_cap":           spec.timing_capacitance,
        "driver_nmos_w":     driver["nmos"],
        "driver_pmos_w":     driver["pmos"],
        "driver_taper":      parts.TAPER,
        "vdrv_decap":        driver["decoupling"],
        "boost_duration":    setpoint_time * (1 + spec.boost_duration_share),
    }
    if evaluation.taps:
        parameters["tap_string_r"] = spec.string_resistance
    for stage, tap in evaluation.taps.items():
        parameters[f"pw{stage}_tap_ratio"] = tap["ratio"]
    return parameters


def neighbours_of(evaluation, spec, corners):
    """Why the next smaller value of each search variable fails."""
    design = evaluation.design
    found = {}

    def smaller(values, current):
        lower = [value for value in values if value < current * (1 - 1e-9)]
        return max(lower) if lower else None

    trials = {
        "output_capacitance": ("output_capacitance", "pF", 1e12,
                               smaller(spec.output_capacitances, design.output_capacitance)),
        "run_frequency": ("run_frequency", "MHz", 1e-6,
                          smaller(spec.run_frequencies, design.run_frequency)),
        "stages": ("stages", "stages", 1,
                   smaller(spec.stages, design.stages)),
    }
    for label, (field, unit, scale, value) in trials.items():
        if value is None:
            found[label] = "least value of the search"
            continue
        named = f"{value * scale:g} {unit}"
        trial = dataclasses.replace(design, **{field: value})
        if field == "stages":
            try:
                product = bleeder_product(trial, spec, corners)
            except ModelError as error:
                found[label] = f"{named}: {error}"
                continue
            least = least_capacitance(trial, spec, corners, product)
            if least is None:
                found[label] = (f"{named}: no stage capacitance up to "
                                f"{CAPACITANCE_RANGE[1] * 1e12:g} pF gives the headroom")
                continue
            trial = dataclasses.replace(trial, capacitance=max(least, design.capacitance))
        try:
            trial = dataclasses.replace(trial, bleeder=least_bleeder(trial, spec, corners))
            result = evaluate(trial, spec, corners)
        except ModelError as error:
            found[label] = f"{named}: {error}"
            continue
        found[label] = f"{named}: " + (result.failure or "meets every row with "
                                       f"{result.area['total']:.0f} um2")
    # The stage capacitance is a multiple of the least that gives the headroom
    least = least_capacitance(design, spec, corners, bleeder_product(design, spec, corners))
    found["capacitance"] = (f"{least * 1e12:.3f} pF, the least with the headroom, "
                            f"times {design.capacitance / least:.3g}")
    return found


def searches(spec):
    """The chosen arrangement's search and the other's, side by side where two
    cores are free."""
    arrangements = (spec.interleaved, not spec.interleaved)
    if len(os.sched_getaffinity(0)) < 2:
        return tuple(search(spec, interleaved) for interleaved in arrangements)
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        return tuple(pool.map(search, (spec, spec), arrangements))


def size(spec):
    """The least-area sizing of the specification, and the other pump arrangement."""
    corners = corner_table(spec)
    chosen, other = searches(spec)
    if chosen.best is None:
        reasons = ", ".join(f"{count} on {reason}" for reason, count in
                            sorted(chosen.rejections.items(), key=lambda item: -item[1]))
        raise SizingError(f"no design of {chosen.candidates} meets the specification; "
                          f"{chosen.evaluated} evaluated, rejected {reasons}")
    evaluation = chosen.best
    return Sizing(spec, evaluation, parameters_of(evaluation, spec, corners),
                  rows_of(evaluation, spec), constraints_of(evaluation, spec, corners),
                  neighbours_of(evaluation, spec, corners), chosen,
                  other.best and Sizing(spec, other.best,
                                        parameters_of(other.best, spec, corners),
                                        rows_of(other.best, spec),
                                        constraints_of(other.best, spec, corners),
                                        {}, other),
                  other)
