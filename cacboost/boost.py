# --------------------------------------------------------------------------
# boost.py    supply peak and boost time of a zero-load boost
# --------------------------------------------------------------------------

import dataclasses
import math
from typing import NamedTuple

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
# Current pulse of a transition
# --------------------------------------------------------------------------

class Transfer(NamedTuple):
    charge: float   # C at the supply pin
    gap:    float   # V across the switches as the transfer starts
    bend:   float   # V, end overdrive less the end gap
    rate:   float   # switch strength over the series capacitance, 1/(V s); inf at once


class Transition(NamedTuple):
    supply:    float   # C at the supply pin, edge and transfers together
    output:    float   # V after the transition
    edge:      float   # C drawn evenly over the edge
    transfers: tuple   # Transfer


def remaining_gap(gap, bend, rate, time):
    """Gap of a transfer `time` after it starts, V.

    The overdrive falls volt for volt with the gap, so it is bend + gap at
    the source. With bend at or above zero the switch stays in triode,
    dS/dt = -rate S (bend + S / 2); below zero it saturates,
    dS/dt = -rate (bend + S)^2 / 2. Both have closed forms.
    """
    gap, bend, rate, time = np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                                  for value in (gap, bend, rate, time)))
    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        growth = np.minimum(bend * rate * time, 700.0)
        spread = np.where(bend > 0, np.expm1(growth) / np.where(bend > 0, 2 * bend, 1.0),
                          rate * time / 2)
        triode = 1.0 / (np.exp(growth) / gap + spread)
        drive = gap + bend
        saturated = -bend + 1.0 / (1.0 / np.where(drive > 0, drive, 1.0) + rate * time / 2)
    return np.where(bend >= 0, triode, np.where(drive > 0, saturated, gap))


def gap_after(gap, bend, rate, time):
    """remaining_gap of one transfer, in plain floats for the boost loop, V."""
    if bend >= 0:
        growth = min(bend * rate * time, 700.0)
        spread = math.expm1(growth) / (2 * bend) if bend > 0 else rate * time / 2
        return 1.0 / (math.exp(growth) / gap + spread)
    drive = gap + bend
    if drive <= 0:
        return gap
    return -bend + 1.0 / (1.0 / drive + rate * time / 2)


def _timed(moved, capacitance, gap, bend, rate, conduction):
    """Charge a transfer passes within its conduction time, at most `moved`, C."""
    if not math.isfinite(rate) or not gap > 0:
        return moved
    return min(moved, capacitance * (gap - gap_after(gap, bend, rate, conduction)))


def _share(gap, bend, rate, final, time, conduction):
    """Share of a transfer passed by `time`, given what it passes in all, `final` V."""
    at_once = ~np.isfinite(rate) | ~(final > 1e-12 * np.maximum(gap, 1e-30))
    safe = np.where(at_once, 1.0, rate)
    clipped = np.clip(time, 0.0, conduction)
    share = (gap - remaining_gap(gap, bend, safe, clipped)) / np.where(at_once, 1.0, final)
    share = np.clip(np.nan_to_num(share, nan=1.0), 0.0, 1.0)
    return np.where(at_once, (time > 0).astype(float), share)


def _finals(gap, bend, rate, conduction):
    """Gap each transfer closes by the end of its conduction time, V."""
    at_once = ~np.isfinite(rate) | ~(gap > 0)
    safe = np.where(at_once, 1.0, rate)
    closed = gap - remaining_gap(np.where(gap > 0, gap, 1.0), bend, safe, conduction)
    return np.where(at_once, np.inf, closed)


# --------------------------------------------------------------------------
# Largest window of the pulse train
# --------------------------------------------------------------------------

# Window starts first tried at every pulse, the pulses whose windows there
# hold most, the starts tried around each of those, and the golden-section
# steps that refine the best few of them
SURVEY     = (-0.5, 0.0)
CANDIDATES = 6
STARTS     = 17
REFINED    = 3
REFINEMENT = 14


class _Train:
    """Pulses of every train in time order, their transfers padded to one width."""

    def __init__(self, transitions, half_period, edge, offsets):
        rows = sorted(((index * half_period + offset, index, transition)
                       for offset in offsets for index, transition in enumerate(transitions)),
                      key=lambda row: row[0])
        width = max(1, max(len(transition.transfers) for transition in transitions))
        count = len(rows)

        # One empty pulse at the end pads the bands
        self.times = np.zeros(count + 1)
        self.indices = np.zeros(count + 1, dtype=int)
        self.edges = np.zeros(count + 1)
        self.charges = np.zeros((count + 1, width))
        self.gaps = np.ones((count + 1, width))
        self.bends = np.zeros((count + 1, width))
        self.rates = np.full((count + 1, width), np.inf)
        for row, (time, index, transition) in enumerate(rows):
            self.times[row] = time
            self.indices[row] = index
            self.edges[row] = transition.edge
            for column, transfer in enumerate(transition.transfers):
                self.charges[row, column] = transfer.charge
                self.gaps[row, column] = transfer.gap
                self.bends[row, column] = transfer.bend
                self.rates[row, column] = transfer.rate
        self.count = count
        self.edge = edge
        self.conduction = half_period - edge / 2
        self.finals = _finals(self.gaps, self.bends, self.rates, self.conduction)

    def bands(self, reach_before, reach_after):
        """Pulses from `reach_before` before to `reach_after` after each pulse."""
        times = self.times[:self.count]
        lower = np.searchsorted(times, times - reach_before, side="right")
        upper = np.searchsorted(times, times + reach_after, side="left")
        width = int(np.max(upper - lower))
        band = lower[:, None] + np.arange(width)[None, :]
        return np.where(band < upper[:, None], band, self.count)

    def within(self, band, begin, window):
        """Charge inside windows from `begin` (rows, starts) over the band's pulses, C."""
        end = begin + window
        times = self.times[band][:, None, :]
        if self.edge > 0:
            spread = (np.clip((end[:, :, None] - times) / self.edge, 0, 1)
                      - np.clip((begin[:, :, None] - times) / self.edge, 0, 1))
        else:
            spread = ((end[:, :, None] > times).astype(float)
                      - (begin[:, :, None] > times).astype(float))
        total = np.einsum("rsb,rb->rs", spread, self.edges[band])

        onset = times[..., None] + self.edge / 2
        parameters = [table[band][:, None, :, :] for table in
                      (self.gaps, self.bends, self.rates, self.finals)]
        shares = (_share(*parameters, end[:, :, None, None] - onset, self.conduction)
                  - _share(*parameters, begin[:, :, None, None] - onset, self.conduction))
        return total + np.einsum("rsbt,rbt->rs", shares, self.charges[band])


def pulse_peak(transitions, half_period, edge, offsets=(0.0,), window=WINDOW):
    """Largest charge in one window of the supply current pulse train, C.

    Each transition draws its edge charge evenly over the edge and its
    transfers from mid-edge on. `offsets` place further equal pulse trains,
    such as a second half pump a quarter period behind. Returns the charge
    and the index of the transition whose start the window lies nearest.
    """
    if not transitions:
        raise ModelError("a boost of no transitions has no peak")
    if not half_period > 0 or not window > 0 or not edge >= 0:
        raise ModelError("half period and window must be positive, the edge not negative")
    for transition in transitions:
        values = [transition.supply, transition.edge]
        values += [transfer.charge for transfer in transition.transfers]
        if not all(math.isfinite(value) for value in values):
            raise ModelError("a transition charge is not a finite number")

    train = _Train(transitions, half_period, edge, offsets)
    band = train.bands(window + half_period + edge, half_period + window)
    times = train.times[:train.count]

    # Survey of every pulse at a few starts, in units of the window
    survey = times[:, None] + np.array(SURVEY)[None, :] * window + edge / 2
    rows = np.argsort(-train.within(band, survey, window).max(axis=1),
                      kind="stable")[:CANDIDATES]

    # Starts from a window before each candidate to a half period after it;
    # a pulse lasts at most its half period and edge
    lead = min(half_period, window)
    offsets_tried = np.concatenate((np.linspace(-window, 0.0, STARTS),
                                    np.linspace(0.0, lead, STARTS)[1:], [edge / 2, edge]))
    begins = times[rows, None] + offsets_tried[None, :]
    values = train.within(band[rows], begins, window)

    # Golden section around the best few starts, side by side
    flat = np.argsort(-values, axis=None, kind="stable")[:REFINED]
    picked, columns = np.unravel_index(flat, values.shape)
    best, where = float(values.flat[flat[0]]), int(rows[picked[0]])
    step = offsets_tried[1] - offsets_tried[0]
    low = begins[picked, columns] - step
    high = begins[picked, columns] + step
    refined = band[rows[picked]]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(REFINEMENT):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        pair = train.within(refined, np.stack((first, second), axis=1), window)
        keep_low = pair[:, 0] >= pair[:, 1]
        high = np.where(keep_low, second, high)
        low = np.where(keep_low, low, first)
        top = np.unravel_index(int(np.argmax(pair)), pair.shape)
        if pair[top] > best:
            best, where = float(pair[top]), int(rows[picked[top[0]]])
    return best, int(train.indices[where])


def period_peak(transitions):
    """Largest charge that one clock period draws, two transitions, C."""
    supplies = [transition.supply for transition in transitions]
    if len(supplies) < 2:
        return sum(supplies)
    return max(first + second for first, second in zip(supplies, supplies[1:]))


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
    start:    int     # transition nearest the start of the peak window
    period:   float   # A, largest one-period mean with the quiescent current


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
    parasitic = (dickson.top_parasitic(pump, figures) + dickson.bottom_parasitic(pump)) * swing
    output_capacitance = dickson.output_capacitance(pump, figures)
    series = capacitance * output_capacitance / (capacitance + output_capacitance)
    nmos, pmos = figures.nmos, figures.pmos

    # Switch strengths over the capacitance each transfer charges; the
    # transfers of a fixed switch drop pass at once
    strength_n, strength_p = dickson.switch_strengths(pump, figures)
    conduction = pump.half_period - pump.edge / 2
    if pump.switch_drop is None:
        refill_rate = strength_n / capacitance
        pair_rate = strength_n * strength_p / (strength_n + strength_p) / (capacitance / 2)
        last_rate = strength_p / series
    else:
        refill_rate = pair_rate = last_rate = math.inf
    fixed = pump.wells == "fixed"
    drain = _divider_drain(pump, output_capacitance)
    reversion_n, reversion_p = dickson.reversion_strengths(pump, figures)
    reverting = reversion_n > 0 or reversion_p > 0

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
                charge = (reversion_n * max(overdrive_n, 0.0) ** 3
                          + reversion_p * max(overdrive_p, 0.0) ** 3)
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
        edge_charge = stages * parasitic
        supply = edge_charge
        pulses = []

        # Refill of stage 1 from VDD, its NMOS gated by the stage's high node
        source = low[0]
        reverse = source if fixed else 0.0
        ceiling = min(vdd, high[0] - nmos.threshold_at(reverse))
        if ceiling > source:
            bend = high[0] - nmos.threshold_at(reverse) - ceiling - (vdd - ceiling)
            moved = _timed(capacitance * (ceiling - source), capacitance, vdd - source, bend,
                           refill_rate, conduction)
            supply += moved
            low[0] = source + moved / capacitance
            pulses.append(Transfer(moved, vdd - source, bend, refill_rate))

        # Transfers, input to output: the PMOS stops a threshold above the
        # stage's low node, the next NMOS a threshold below its own high node.
        # The bottom plate carries alpha of what leaves its top node.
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
                    gap = high[k] - sink
                    end = gap - 2 * moved / capacitance
                    drive = min(high[k] - moved / capacitance - floor,
                                ceiling - sink - moved / capacitance)
                    moved = _timed(moved, capacitance / 2, gap, drive - end, pair_rate,
                                   conduction)
                    high[k] -= moved / capacitance
                    low[k + 1] = sink + moved / capacitance
                    supply += alpha * moved
                    pulses.append(Transfer(alpha * moved, gap, drive - end, pair_rate))
                outputs[k] = low[k + 1]
            else:
                moved = min(series * (high[k] - output), capacitance * (high[k] - floor))
                if moved > 0:
                    gap = high[k] - output
                    bend = output + moved / output_capacitance - floor
                    moved = _timed(moved, series, gap, bend, last_rate, conduction)
                    high[k] -= moved / capacitance
                    output += moved / output_capacitance
                    supply += alpha * moved
                    pulses.append(Transfer(alpha * moved, gap, bend, last_rate))
                outputs[k] = output
        output -= drain * output
        yield Transition(supply, output, edge_charge, tuple(pulses))


def _classic_transitions(pump, figures):
    """Supply charge and output after each transition of a classic diode chain."""
    stages = pump.stages
    vdd = pump.vdd
    capacitance = dickson.node_capacitance(pump, figures)
    alpha = dickson.alpha(pump, figures)
    rise = alpha * pump.clock
    parasitic = (dickson.top_parasitic(pump, figures) + dickson.bottom_parasitic(pump)) * pump.clock
    output_capacitance = dickson.output_capacitance(pump, figures)
    series = capacitance * output_capacitance / (capacitance + output_capacitance)
    drain = _divider_drain(pump, output_capacitance)

    # A diode saturates, so each transfer bends at minus its drop
    if pump.switch_drop is None:
        strength = figures.diode(pump.diode).gain * pump.nmos_width / pump.length
        refill_rate = strength / capacitance
        pair_rate = strength / (capacitance / 2)
        last_rate = strength / series
    else:
        refill_rate = pair_rate = last_rate = math.inf

    # Node k sits on phase 1 when k is even (counted from 0)
    nodes = [vdd] * stages
    output = vdd
    for transition in range(TRANSITION_LIMIT):
        phase = transition % 2
        edge_charge = 0.0
        for k in range(stages):
            if k % 2 == phase:
                nodes[k] += rise
                edge_charge += parasitic
            elif transition:
                nodes[k] -= rise
        supply = edge_charge
        pulses = []

        # Diodes conduct from each high node into the low node after it
        if phase == 1:
            drop = dickson.diode_drop(pump, nodes[0], figures)
            ceiling = vdd - drop
            if ceiling > nodes[0]:
                supply += capacitance * (ceiling - nodes[0])
                pulses.append(Transfer(capacitance * (ceiling - nodes[0]), vdd - nodes[0],
                                       -drop, refill_rate))
                nodes[0] = ceiling
        for k in range(stages):
            if k % 2 != phase:
                continue
            if k + 1 < stages:
                drop = dickson.diode_drop(pump, nodes[k + 1], figures)
                gap = nodes[k] - nodes[k + 1] - drop
                moved = capacitance * gap / 2
                if moved > 0:
                    pulses.append(Transfer(moved * alpha, nodes[k] - nodes[k + 1], -drop,
                                           pair_rate))
                    nodes[k] -= moved / capacitance
                    nodes[k + 1] += moved / capacitance
                    supply += moved * alpha
            else:
                drop = dickson.diode_drop(pump, output, figures)
                gap = nodes[k] - output - drop
                moved = series * gap
                if moved > 0:
                    pulses.append(Transfer(moved * alpha, nodes[k] - output, -drop, last_rate))
                    nodes[k] -= moved / capacitance
                    output += moved / output_capacitance
                    supply += moved * alpha
        output -= drain * output
        yield Transition(supply, output, edge_charge, tuple(pulses))


def transitions(pump, figures=None):
    """Supply charge and output after each transition of a zero-load boost."""
    dickson.check(pump)
    figures = figures or dickson.process(pump)
    unloaded = dataclasses.replace(pump, load=0.0)
    if unloaded.kind == "cross":
        return _cross_transitions(unloaded, figures)
    return _classic_transitions(unloaded, figures)


def until(pump, target, figures=None, limit=TRANSITION_LIMIT):
    """Transitions of a boost up to the first output at `target`."""
    steps = []
    for step in transitions(pump, figures):
        steps.append(step)
        if step.output >= target:
            return steps
        if len(steps) >= limit:
            break
    raise ModelError(f"the boost did not reach {target:.3f} V in {len(steps)} transitions")


def boost(pump, figures=None):
    """Zero-load boost from a precharged chain at the pump's frequency."""
    dickson.check(pump)
    figures = figures or dickson.process(pump)
    unloaded = dataclasses.replace(pump, load=0.0)
    settled = dickson.output_voltage(unloaded, figures)
    steps = until(unloaded, SETTLED_SHARE * settled, figures)

    charge, start = pulse_peak(steps, unloaded.half_period, unloaded.edge)
    period = period_peak(steps)

    # The transfer that crosses the target follows its edge within about
    # an edge time
    t90 = (len(steps) - 1) * unloaded.half_period + unloaded.edge
    return Boost(tuple(step.supply for step in steps), tuple(step.output for step in steps),
                 settled, t90, charge / WINDOW + pump.quiescent, start,
                 period / (2 * unloaded.half_period) + pump.quiescent)


def peak_current(pump, figures=None):
    return boost(pump, figures).peak


def boost_time(pump, figures=None):
    return boost(pump, figures).t90
