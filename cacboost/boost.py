# --------------------------------------------------------------------------
# boost.py    supply peak and boost time of a zero-load boost
# --------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

from cacboost import dickson
from cacboost.devices import ModelError

# Averaging window of the boost_peak_current row
WINDOW = 50e-9

# The boost ends at 90 % of the settled output (boost_time row)
SETTLED_SHARE = 0.9

# Guard on the transition count of one boost
TRANSITION_LIMIT = 200_000


# --------------------------------------------------------------------------
# Windows
# --------------------------------------------------------------------------

def transitions_per_window(frequency, window=WINDOW):
    """Most phase transitions, 1 / (2 f) apart, that one window can hold."""
    if not frequency > 0 or not window > 0:
        raise ModelError("frequency and window must be positive")
    # The small offset keeps a window of exactly k spacings at k + 1
    return math.floor(2 * frequency * window * (1 + 1e-12)) + 1


def window_peak(charges, count):
    """Largest sum of `count` consecutive transition charges, and where it starts."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ModelError(f"a window holds a whole number of transitions, not {count!r}")
    values = np.asarray(charges, dtype=float)
    if values.ndim != 1:
        raise ModelError("transition charges must be one flat sequence")
    if len(values) < count:
        raise ModelError(f"{len(values)} transition charges are fewer than the "
                         f"{count} that one window holds")
    if not np.all(np.isfinite(values)):
        raise ModelError("a transition charge is not a finite number")
    sums = np.convolve(values, np.ones(count), mode="valid")
    start = int(np.argmax(sums))
    return float(sums[start]), start


# --------------------------------------------------------------------------
# Stage-transfer model of the boost
# --------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Boost:
    charges:  tuple   # supply charge of each transition, C
    outputs:  tuple   # output after each transition, V
    settled:  float   # zero-load output of the steady-state model, V
    t90:      float   # s from the first edge
    peak:     float   # A, largest window mean with the quiescent current
    start:    int     # first transition of the peak window


def _divider_drain(pump, output_capacitance):
    """Share of the output that the divider and a load resistance take in one half period."""
    conductance = 0.0
    for resistance in (pump.divider, pump.load_resistance):
        if resistance is not None:
            conductance += 1.0 / resistance
    return pump.half_period * conductance / output_capacitance


def _cross_transitions(pump, figures):
    """Supply charge and output after each transition of a cross-coupled chain."""
    stages = pump.stages
    swing = pump.clock
    vdd = pump.vdd
    capacitance = dickson.node_capacitance(pump, figures)
    alpha = dickson.alpha(pump, figures)
    rise = alpha * swing
    parasitic = (dickson.top_parasitic(pump, figures) + pump.bottom) * swing
    output_capacitance = dickson.output_capacitance(pump, figures)
    series = capacitance * output_capacitance / (capacitance + output_capacitance)
    nmos, pmos = figures.nmos, figures.pmos
    fixed = pump.wells == "fixed"
    drain = _divider_drain(pump, output_capacitance)
    strength_n, strength_p = dickson.reversion_strengths(pump, figures)
    reverting = strength_n > 0 or strength_p > 0

    # Every top node, stage output and the output start precharged to VDD,
    # with both phases low. nodes[phase][k] is the node of stage k on that
    # phase, whichever of A and B it is.
    nodes = [[vdd] * stages, [vdd] * stages]
    outputs = [vdd] * stages
    output = vdd

    for transition in range(TRANSITION_LIMIT):
        high = nodes[transition % 2]
        low = nodes[1 - transition % 2]

        # Reversion during the edge, from each stage output to its input
        if transition and reverting:
            inputs = [vdd] + outputs[:-1]
            gains = [outputs[k] - inputs[k] for k in range(stages)]
            for k in range(stages):
                reverse_n, reverse_p = dickson.body_biases(pump, gains, k)
                overdrive_n = gains[k] - nmos.threshold_at(reverse_n)
                overdrive_p = gains[k] - pmos.threshold_at(reverse_p)
                charge = (strength_n * max(overdrive_n, 0.0) ** 3
                          + strength_p * max(overdrive_p, 0.0) ** 3)
                if charge == 0:
                    continue
                low[k] += charge / capacitance
                if k + 1 < stages:
                    high[k + 1] -= charge / capacitance
                else:
                    output -= charge / output_capacitance

        # Edge
        for k in range(stages):
            high[k] += rise
            if transition:
                low[k] -= rise
        supply = stages * parasitic
        start = high[:]

        # Refill of stage 1 from VDD, its NMOS gated by the stage's high node
        source = low[0]
        reverse = source if fixed else 0.0
        ceiling = min(vdd, high[0] - nmos.threshold_at(reverse))
        if ceiling > source:
            supply += capacitance * (ceiling - source)
            low[0] = ceiling

        # Transfers, input to output: the PMOS stops a threshold above the
        # stage's low node, the next NMOS a threshold below its own high node
        for k in range(stages):
            well = (outputs[k + 1] if k + 1 < stages else high[k]) if fixed else high[k]
            floor = low[k] + pmos.threshold_at(well - high[k])
            if k + 1 < stages:
                sink = low[k + 1]
                if fixed:
                    body = vdd if k == 0 else outputs[k - 1]
                    reverse = sink - body
                else:
                    reverse = 0.0
                ceiling = high[k + 1] - nmos.threshold_at(reverse)
                moved = min(capacitance * (high[k] - sink) / 2,
                            capacitance * (high[k] - floor),
                            capacitance * (ceiling - sink))
                if moved > 0:
                    high[k] -= moved / capacitance
                    low[k + 1] = sink + moved / capacitance
                outputs[k] = low[k + 1]
            else:
                moved = min(series * (high[k] - output), capacitance * (high[k] - floor))
                if moved > 0:
                    high[k] -= moved / capacitance
                    output += moved / output_capacitance
                outputs[k] = output
        # The bottom plate carries alpha of what leaves its top node
        supply += sum(start[k] - high[k] for k in range(stages)) * capacitance * alpha
        output -= drain * output
        yield supply, output


def _classic_transitions(pump, figures):
    """Supply charge and output after each transition of a classic diode chain."""
    stages = pump.stages
    vdd = pump.vdd
    capacitance = dickson.node_capacitance(pump, figures)
    alpha = dickson.alpha(pump, figures)
    rise = alpha * pump.clock
    parasitic = (dickson.top_parasitic(pump, figures) + pump.bottom) * pump.clock
    output_capacitance = dickson.output_capacitance(pump, figures)
    series = capacitance * output_capacitance / (capacitance + output_capacitance)
    drain = _divider_drain(pump, output_capacitance)

    # Node k sits on phase 1 when k is even (counted from 0)
    nodes = [vdd] * stages
    output = vdd
    for transition in range(TRANSITION_LIMIT):
        phase = transition % 2
        supply = 0.0
        for k in range(stages):
            if k % 2 == phase:
                nodes[k] += rise
                supply += parasitic
            elif transition:
                nodes[k] -= rise

        # Diodes conduct from each high node into the low node after it
        if phase == 1:
            ceiling = vdd - dickson.diode_drop(pump, nodes[0], figures)
            if ceiling > nodes[0]:
                supply += capacitance * (ceiling - nodes[0])
                nodes[0] = ceiling
        for k in range(stages):
            if k % 2 != phase:
                continue
            if k + 1 < stages:
                gap = nodes[k] - nodes[k + 1] - dickson.diode_drop(pump, nodes[k + 1], figures)
                moved = capacitance * gap / 2
                if moved > 0:
                    nodes[k] -= moved / capacitance
                    nodes[k + 1] += moved / capacitance
                    supply += moved * alpha
            else:
                gap = nodes[k] - output - dickson.diode_drop(pump, output, figures)
                moved = series * gap
                if moved > 0:
                    nodes[k] -= moved / capacitance
                    output += moved / output_capacitance
                    supply += moved * alpha
        output -= drain * output
        yield supply, output


def transitions(pump, figures=None):
    """Supply charge and output after each transition of a zero-load boost."""
    dickson.check(pump)
    figures = figures or dickson.process(pump)
    unloaded = dataclasses.replace(pump, load=0.0)
    if unloaded.kind == "cross":
        return _cross_transitions(unloaded, figures)
    return _classic_transitions(unloaded, figures)


def until(pump, target, figures=None, limit=TRANSITION_LIMIT):
    """Transition charges and outputs of a boost up to the first output at `target`."""
    charges, levels = [], []
    for supply, output in transitions(pump, figures):
        charges.append(supply)
        levels.append(output)
        if output >= target:
            return charges, levels
        if len(levels) >= limit:
            break
    raise ModelError(f"the boost did not reach {target:.3f} V in {len(levels)} transitions")


def boost(pump, figures=None):
    """Zero-load boost from a precharged chain at the pump's frequency."""
    dickson.check(pump)
    figures = figures or dickson.process(pump)
    unloaded = dataclasses.replace(pump, load=0.0)
    settled = dickson.output_voltage(unloaded, figures)
    charges, levels = until(unloaded, SETTLED_SHARE * settled, figures)

    count = transitions_per_window(pump.frequency)
    # A boost shorter than one window still fills it with what it has
    padded = list(charges) + [0.0] * max(0, count - len(charges))
    charge, start = window_peak(padded, count)
    # The transfer that crosses the target follows its edge within about
    # an edge time
    t90 = (len(levels) - 1) * unloaded.half_period + unloaded.edge
    return Boost(tuple(charges), tuple(levels), settled, t90,
                 charge / WINDOW + pump.quiescent, start)


def peak_current(pump, figures=None):
    return boost(pump, figures).peak


def boost_time(pump, figures=None):
    return boost(pump, figures).t90
