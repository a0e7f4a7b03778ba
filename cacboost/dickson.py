# --------------------------------------------------------------------------
# dickson.py    steady-state model of a two-phase Dickson pump
# --------------------------------------------------------------------------

import dataclasses
import functools
import math

import numpy as np

from cacboost import devices
from cacboost.devices import ModelError

KINDS  = ("cross", "classic")
WELLS  = ("fixed", "switched")
DIODES = tuple(devices.DIODES)
BODIES = ("vss", "anode")


# --------------------------------------------------------------------------
# Design point
# --------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Pump:
    stages:             int
    capacitance:        float                 # F, one branch of a cross-coupled stage
    frequency:          float                 # Hz
    vdd:                float                 # V
    load:               float        = 0.0    # A
    kind:               str          = "cross"
    swing:              float | None = None   # V, clock amplitude; VDD when None
    edge:               float        = 3e-9   # s, full-swing ramp of a clock edge
    alpha:              float | None = None   # C / (C + C_s); from the switches when None
    switch_drop:        float | None = None   # V a stage or diode; from the devices when None
    quiescent:          float        = 0.0    # A
    bottom:             float        = 0.0    # F, bottom-plate parasitic of a stage capacitor
    output_capacitance: float        = 40e-12
    divider:            float | None = None   # ohm from the output to VSS
    wells:              str          = "fixed"
    corner:             str          = "tt"
    nmos_width:         float        = devices.NMOS_WIDTH
    pmos_width:         float        = devices.PMOS_WIDTH
    length:             float        = devices.LENGTH
    diode:              str          = devices.STAGE_DIODE
    diode_body:         str          = "vss"   # vss, or anode in an isolated p-well
    load_resistance:    float | None = None    # ohm from the output to VSS, a resistive load
    top:                float        = 0.0    # F, top-node parasitic besides the switches
    bleeder:            float | None = None   # ohm, each half of a stage pair's bleeder
    bleeder_capacitance: float       = 0.0    # F, one bleeder half to the substrate
    bled_from:          int          = 1      # first stage whose pair carries bleeders
    string:             float | None = None   # ohm, tap string from a stage output to VSS
    string_stage:       int          = 2      # stage whose output holds the string

    @property
    def clock(self):
        return self.vdd if self.swing is None else self.swing

    @property
    def half_period(self):
        return 0.5 / self.frequency


def check(pump):
    """Refuse a design point outside what the model covers, naming the field."""
    if isinstance(pump.stages, bool) or not isinstance(pump.stages, int) or pump.stages < 1:
        raise ModelError(f"stages must be a whole number of at least 1, not {pump.stages!r}")
    positive = {"capacitance": pump.capacitance, "frequency": pump.frequency,
                "vdd": pump.vdd, "clock swing": pump.clock,
                "output_capacitance": pump.output_capacitance,
                "nmos_width": pump.nmos_width, "pmos_width": pump.pmos_width,
                "length": pump.length}
    for name, value in positive.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ModelError(f"{name} must be a positive number, not {value!r}")
    if pump.divider is not None and not (isinstance(pump.divider, (int, float))
                                         and pump.divider > 0):
        raise ModelError(f"divider must be a positive resistance, not {pump.divider!r}")
    for name in ("load", "quiescent", "bottom", "edge", "top", "bleeder_capacitance"):
        value = getattr(pump, name)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ModelError(f"{name} must be zero or positive, not {value!r}")
    if pump.alpha is not None and not 0 < pump.alpha <= 1:
        raise ModelError(f"alpha must lie above 0 and at most 1, not {pump.alpha!r}")
    if pump.switch_drop is not None and not 0 <= pump.switch_drop < pump.clock:
        raise ModelError(f"switch_drop must lie from 0 V to below the clock swing, "
                         f"not {pump.switch_drop!r}")
    if pump.edge >= pump.half_period:
        raise ModelError(f"edge {pump.edge:g} s must be shorter than half the clock "
                         f"period, {pump.half_period:g} s")
    if pump.kind not in KINDS:
        raise ModelError(f"kind must be one of {', '.join(KINDS)}, not {pump.kind!r}")
    if pump.wells not in WELLS:
        raise ModelError(f"wells must be one of {', '.join(WELLS)}, not {pump.wells!r}")
    _check_load_resistance(pump)
    _check_resistive_loads(pump)
    _check_diode(pump)


def _check_resistive_loads(pump):
    for name in ("bleeder", "string"):
        value = getattr(pump, name)
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                  or not math.isfinite(value) or value <= 0):
            raise ModelError(f"{name} must be a positive, finite resistance in ohm, "
                             f"not {value!r}")
    for name, least in (("bled_from", 1), ("string_stage", 1)):
        value = getattr(pump, name)
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise ModelError(f"{name} must be a whole number of at least {least}, "
                             f"not {value!r}")
    if pump.string is not None and pump.string_stage >= pump.stages:
        raise ModelError(f"string_stage {pump.string_stage} must name a stage before the "
                         f"last of {pump.stages}")
    if (pump.bleeder is not None or pump.bleeder_capacitance > 0) and pump.kind != "cross":
        raise ModelError("bleeders sit across the capacitor pairs of a cross-coupled pump; "
                         "a classic pump takes none")


def _check_load_resistance(pump):
    value = pump.load_resistance
    if value is None:
        return
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not math.isfinite(value) or value <= 0):
        raise ModelError(f"load_resistance must be a positive, finite resistance in ohm, "
                         f"not {value!r}")


def _check_diode(pump):
    if not isinstance(pump.diode, str) or pump.diode not in DIODES:
        raise ModelError(f"diode must be one of {', '.join(DIODES)}, not {pump.diode!r}")
    if not isinstance(pump.diode_body, str) or pump.diode_body not in BODIES:
        raise ModelError(f"diode_body must be one of {', '.join(BODIES)}, "
                         f"not {pump.diode_body!r}")
    if pump.kind != "classic":
        if (pump.diode, pump.diode_body) != (devices.STAGE_DIODE, "vss"):
            raise ModelError(f"diode and diode_body describe the diodes of a classic chain; "
                             f"a {pump.kind} pump takes neither")
        return

    # A classic chain's diode keeps the least drawn size of its device
    least_width, least_length = devices.DIODES[pump.diode]
    if pump.length < least_length - 1e-9:
        raise ModelError(f"length {pump.length:g} um is below the least {least_length:g} um "
                         f"of the diode {pump.diode}")
    if pump.nmos_width < least_width - 1e-9:
        raise ModelError(f"nmos_width {pump.nmos_width:g} um is below the least "
                         f"{least_width:g} um of the diode {pump.diode}")


# --------------------------------------------------------------------------
# Stage parts
# --------------------------------------------------------------------------

def process(pump):
    return devices.process(pump.corner)


def stage_capacitance(pump, figures=None):
    """Stage capacitor at the corner; the pump gives it at tt, F."""
    figures = figures or process(pump)
    return pump.capacitance * figures.capacitance_scale


def output_capacitance(pump, figures=None):
    figures = figures or process(pump)
    return pump.output_capacitance * figures.capacitance_scale


def top_parasitic(pump, figures=None):
    """Parasitic capacitance C_s of a stage top node to AC ground, F."""
    figures = figures or process(pump)
    if pump.alpha is not None:
        return stage_capacitance(pump, figures) * (1.0 - pump.alpha) / pump.alpha
    # A cross-coupled top node carries one NMOS and one PMOS as gate and as
    # drain. A classic node carries the gate and drain of one diode and the
    # source of the one before, taken as two NMOS widths.
    if pump.kind == "cross":
        width = pump.nmos_width + pump.pmos_width
    else:
        width = 2 * pump.nmos_width
    return figures.top_per_width * width + pump.top + bleeder_share(pump)


def bleeder_share(pump):
    """Bleeder capacitance on each of a stage capacitor's two plates, F.

    The kit puts half of a bleeder's capacitance at each end. Across a
    series pair the top half carries one end on the top node and one on the
    middle node, the bottom half one on the middle node and one on the
    phase; the middle node's part splits equally between the two plates. So
    each plate carries one half's capacitance. Where only the later stages
    are bled, their share is spread over every stage.
    """
    bled = max(pump.stages - pump.bled_from + 1, 0)
    return pump.bleeder_capacitance * bled / pump.stages


def bottom_parasitic(pump):
    """Parasitic of a stage capacitor's phase plate, with its bleeders, F."""
    return pump.bottom + bleeder_share(pump)


def alpha(pump, figures=None):
    if pump.alpha is not None:
        return pump.alpha
    figures = figures or process(pump)
    capacitance = stage_capacitance(pump, figures)
    return capacitance / (capacitance + top_parasitic(pump, figures))


def node_capacitance(pump, figures=None):
    """C + C_s, the capacitance that a transferred charge sees."""
    figures = figures or process(pump)
    return stage_capacitance(pump, figures) + top_parasitic(pump, figures)


def switch_strengths(pump, figures=None):
    """k W / L of the stage NMOS and PMOS, A/V2."""
    figures = figures or process(pump)
    return (figures.nmos.gain * pump.nmos_width / pump.length,
            figures.pmos.gain * pump.pmos_width / pump.length)


# --------------------------------------------------------------------------
# Transfer through a switch pair
# --------------------------------------------------------------------------

# Subthreshold slope factor of the smooth device law
SLOPE = 1.3

# Gauss-Legendre nodes and weights on 0 to 1
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(10)
GAUSS = tuple(zip((0.5 * (_NODES + 1)).tolist(), (0.5 * _WEIGHTS).tolist()))


def tail_voltage(figures):
    """n kT / q at the corner's temperature, V."""
    return SLOPE * 8.617333262e-5 * (figures.temperature + 273.15)


def _soft(voltage, tail):
    """Overdrive carried smoothly into weak inversion, V."""
    x = voltage / (2 * tail)
    if x > 30:
        return voltage
    return 2 * tail * math.log1p(math.exp(x))


def switch_current(gap, overdrive, strength, tail):
    """Current of a switch with `gap` across it and `overdrive` at its source, A.

    The smooth square law gives the triode law while the overdrive at the
    drain end is positive, saturation once it is negative, and a
    weak-inversion tail below threshold.
    """
    near = _soft(overdrive, tail)
    far = _soft(overdrive - gap, tail)
    return 0.5 * strength * (near * near - far * far)


def transfer_time(end, swing, overdrive, slope, strength, capacitance, tail):
    """Time for a transfer's gap to close from end + swing to `end` V, s.

    The overdrive is the one at the end and grows by `slope` for each volt
    of gap above it. The gap is integrated on a logarithmic scale, where
    the time per step stays smooth as the gap closes.
    """
    if not end > 0:
        return math.inf
    ratio = math.log1p(swing / end)
    total = 0.0
    for node, weight in GAUSS:
        gap = end * math.exp(ratio * node)
        current = switch_current(gap, overdrive + slope * (gap - end), strength, tail)
        if current <= 0:
            return math.inf
        total += weight * gap / current
    return capacitance * ratio * total


def end_gap(time, swing, overdrive, slope, strength, capacitance, tail, guess=None):
    """Gap a transfer leaves when it moves its charge in `time`, V.

    `overdrive` gives the end overdrive for an end gap, which may lower the
    threshold as the gap widens. None when no gap would do, since even in
    saturation the switch passes too little before its drive falls to the
    end overdrive. The time falls as the gap grows; regula falsi on the
    logarithm of the gap, bracketed near `guess` where one is given.
    """
    def excess(log_gap):
        gap = math.exp(log_gap)
        taken = transfer_time(gap, swing, overdrive(gap), slope, strength, capacitance, tail)
        return math.log(taken / time) if taken > 0 else -math.inf

    if not swing > 0:
        return GAP_LEAST
    least, most = math.log(GAP_LEAST), math.log(GAP_LIMIT)
    if guess is not None and GAP_LEAST < guess < GAP_LIMIT:
        low, high = max(math.log(guess) - 1.0, least), min(math.log(guess) + 1.0, most)
    else:
        low, high = least, most
    excess_low, excess_high = excess(low), excess(high)
    if excess_high > 0 and high < most:
        high, excess_high = most, excess(most)
    if excess_high > 0:
        return None
    if excess_low <= 0 and low > least:
        low, excess_low = least, excess(least)
    if excess_low <= 0:
        return GAP_LEAST

    side = 0
    for _ in range(60):
        middle = (low * excess_high - high * excess_low) / (excess_high - excess_low)
        value = excess(middle)
        if abs(value) < 1e-4 or high - low < 1e-6:
            break
        if value > 0:
            low, excess_low = middle, value
            if side == 1:
                excess_high /= 2
            side = 1
        else:
            high, excess_high = middle, value
            if side == -1:
                excess_low /= 2
            side = -1
    return math.exp(middle)


# Gaps searched for the end of a transfer, V
GAP_LEAST = 1e-9
GAP_LIMIT = 20.0


def reversion_strengths(pump, figures=None):
    """k / (12 slew) of the NMOS and PMOS, so that each returns strength x V_ov^3."""
    if pump.kind != "cross" or pump.edge == 0:
        return 0.0, 0.0
    figures = figures or process(pump)
    slew = alpha(pump, figures) * pump.clock / pump.edge
    return (figures.nmos.gain * pump.nmos_width / pump.length / (12 * slew),
            figures.pmos.gain * pump.pmos_width / pump.length / (12 * slew))


def reversion_charge(pump, gain, nmos_reverse, pmos_reverse, figures=None):
    """Charge that one edge returns from a stage's output to its input, C.

    While the phases cross, each switch is gated by the opposite node, so
    the PMOS of the falling node and the NMOS of the rising node turn off
    only once the opposite node has moved a threshold. A square-law device
    ramped at the node's slew passes k V_ov^3 / (12 slew) in that time.
    """
    figures = figures or process(pump)
    strength_n, strength_p = reversion_strengths(pump, figures)
    nmos = max(gain - figures.nmos.threshold_at(nmos_reverse), 0.0)
    pmos = max(gain - figures.pmos.threshold_at(pmos_reverse), 0.0)
    return strength_n * nmos ** 3 + strength_p * pmos ** 3


def body_biases(pump, gains, k):
    """Reverse body bias of the NMOS and PMOS of stage k (from 0) with the wells."""
    if pump.wells == "switched":
        return 0.0, 0.0
    # Wells one stage away: p-well on the input of stage k-1 (VSS for the
    # first stage), n-well on the output of stage k+1 (switched on the last)
    nmos = pump.vdd if k == 0 else gains[k - 1]
    pmos = gains[k + 1] if k + 1 < len(gains) else 0.0
    return nmos, pmos


# --------------------------------------------------------------------------
# Steady state
# --------------------------------------------------------------------------

# Body-bias coupling between neighbouring stages converges in a few rounds
ROUNDS     = 120
CONVERGED  = 1e-7
LEAST_RELAXATION = 1 / 16   # shortest step of the gains against a swing


def _transfers(pump, gains, figures):
    """Threshold, strength, series capacitance and gap slope of each transfer.

    Transfer 0 refills stage 1 from VDD through its NMOS; transfer k moves
    charge from stage k through its PMOS and the next stage's NMOS; the
    last passes the PMOS of the last stage into the output capacitor. The
    drive of a stage falls by twice the charge moved over C', so a gap that
    closes from one side only closes more slowly than the drive falls. A
    threshold is given as a function of the transfer's end gap.
    """
    node = node_capacitance(pump, figures)
    output = output_capacitance(pump, figures)
    nmos, pmos = switch_strengths(pump, figures)
    stages = pump.stages
    transfers = []
    for k in range(stages + 1):
        if k == 0:
            # The NMOS source is the refilled node, a gap below VDD
            if pump.wells == "fixed":
                def refill(gap):
                    return figures.nmos.threshold_at(pump.vdd - gap)
            else:
                refill = _constant(figures.nmos.threshold_at(0.0))
            transfers.append((refill, nmos, node, 2.0))
            continue
        pmos_reverse = body_biases(pump, gains, k - 1)[1]
        threshold = figures.pmos.threshold_at(pmos_reverse)
        if k == stages:
            series = node * output / (node + output)
            transfers.append((_constant(threshold), pmos, series, 2 * series / node))
            continue
        nmos_reverse = body_biases(pump, gains, k)[0]
        threshold = max(threshold, figures.nmos.threshold_at(nmos_reverse))
        transfers.append((_constant(threshold), nmos * pmos / (nmos + pmos), node / 2, 1.0))
    return transfers


def _constant(value):
    return lambda gap: value


def _cross_gains(pump, load, figures):
    """Gain of each stage with `load` and the divider current drawn.

    In steady state the branch that rises starts alpha V_clk + dV above the
    other and ends alpha V_clk - dV above it, with dV the charge moved over
    C'. Each transfer leaves the gap at which its switches move that charge
    within the half period, and a stage gains the end drive less its gap.
    The body bias of the thresholds is taken at the gains without the gaps,
    which keeps the solve from feeding a starved transfer's gap back into
    its neighbours' thresholds; the refill from VDD takes its own gap.
    """
    capacitance = node_capacitance(pump, figures)
    ideal = alpha(pump, figures) * pump.clock
    fixed_drop = pump.switch_drop
    tail = tail_voltage(figures)
    conduction = pump.half_period - pump.edge / 2

    strength_n, strength_p = reversion_strengths(pump, figures)

    # The resistances draw least at VDD and most at the unloaded output
    least = load + divider_current(pump, pump.vdd)
    most = load + divider_current(pump, pump.vdd + pump.stages * ideal)
    low, high = least, most
    current = least
    previous = None
    gains = [max(ideal - current / (2 * pump.frequency * capacitance), 0.0)] * pump.stages
    guesses = [None] * (pump.stages + 1)
    relaxation, last_step = 1.0, None
    for _ in range(ROUNDS):
        # Bleeders and the tap string draw from the inner stages, at the
        # levels of the last round
        bleeders, string = resistive_loads(pump, gains)
        drawn = list(bleeders)
        if pump.string is not None:
            drawn[pump.string_stage - 1] += string
        passing = [current + sum(drawn[k:]) for k in range(pump.stages)]
        transfers = [through / (2 * pump.frequency) for through in passing]

        # Charge of each stage with its reversion
        moved, reverted = [], []
        for k in range(pump.stages):
            nmos, pmos = body_biases(pump, gains, k)
            a = max(gains[k] - figures.nmos.threshold_at(nmos), 0.0)
            b = max(gains[k] - figures.pmos.threshold_at(pmos), 0.0)
            reverted.append(strength_n * a ** 3 + strength_p * b ** 3)
            moved.append(transfers[k] + reverted[k])
        # The last transfer carries the output current alone
        last = current / (2 * pump.frequency) + reverted[-1]
        droops = [ideal - charge / capacitance for charge in moved]

        starved = None
        if fixed_drop is not None:
            if min(droops) - fixed_drop <= 0:
                starved = (f"an output current of {current:g} A exceeds what a stage "
                           f"delivers at {pump.frequency:g} Hz")
            else:
                updated = _held_gains(pump, gains, droops, [fixed_drop] * pump.stages,
                                      transfers, ideal, capacitance, figures)
        else:
            # Gap left by each transfer
            gaps = []
            for k, (threshold, strength, series, slope) in enumerate(
                    _transfers(pump, [max(droop, 0.0) for droop in droops], figures)):
                charge = moved[k] if k < pump.stages else last
                drive = droops[min(k, pump.stages - 1)]
                gap = end_gap(conduction, charge / series,
                              lambda gap: drive - threshold(gap), slope, strength, series,
                              tail, guesses[k])
                if gap is None:
                    starved = (f"an output current of {current:g} A exceeds what a "
                               f"stage delivers at {pump.frequency:g} Hz: the drive "
                               f"left at the end of a half period, {drive:.3g} V, "
                               f"passes too little above the "
                               f"{threshold(GAP_LIMIT):.3g} V threshold")
                    break
                gaps.append(gap)
            if starved is None:
                guesses = gaps
                losses = gaps[:pump.stages]
                losses[-1] += gaps[-1]
                updated = _held_gains(pump, gains, droops, losses, transfers, ideal,
                                      capacitance, figures)

        # A starved chain at the least current is refused; at a larger
        # trial current it only bounds the search from above
        if starved is not None:
            # Reversion taken at gains still too high may starve a chain that
            # delivers, so the gains are halved while any reversion is left
            if max(reverted) > 1e-9 * transfers[-1]:
                gains = [gain / 2 for gain in gains]
                continue
            if current <= least * (1 + 1e-12):
                raise ModelError(starved)
            high, previous = current, None
            current = 0.5 * (low + current)
            continue

        # Secant on the current the resistances draw, kept inside its
        # bracket. A plain fixed point contracts slowly, or not at all, once
        # the load resistance nears the chain's output resistance.
        residual = load + divider_current(pump, max(pump.vdd + sum(updated), 0.0)) - current
        if residual >= 0:
            low = current
        else:
            high = current
        trial = current + residual
        if previous is not None and residual != previous[1]:
            trial = current - residual * (current - previous[0]) / (residual - previous[1])
        if not low <= trial <= high:
            if high - low < abs(residual):
                # A bound set while the gains still moved no longer holds
                # the root, so that side opens again for a plain step
                if residual > 0:
                    high = most
                else:
                    low = least
                trial = min(max(current + residual, low), high)
            else:
                trial = 0.5 * (low + high)
        previous = (current, residual)

        change = max(abs(new - old) for new, old in zip(updated, gains))
        step = [new - old for new, old in zip(updated, gains)]
        if last_step is not None and sum(a * b for a, b in zip(step, last_step)) < 0:
            # Near starvation the gaps turn steeply with the thresholds of
            # the last round's body bias, and the gains swing between two
            # states; a shorter step settles them
            relaxation = max(relaxation / 2, LEAST_RELAXATION)
        else:
            relaxation = min(relaxation * 1.25, 1.0)
        last_step = step
        gains = [old + relaxation * move for old, move in zip(gains, step)]
        if change < CONVERGED and abs(residual) / (2 * pump.frequency * capacitance) < CONVERGED:
            break
        current = trial
    else:
        raise ModelError(f"the steady state did not settle in {ROUNDS} rounds at "
                         f"{pump.frequency:g} Hz and {current:g} A")
    return gains, current


def resistive_loads(pump, gains):
    """Current of each stage's bleeders and of the tap string at the gains, A.

    A bleeder pair runs from a top node to its phase. The top node averages
    the stage's input and output, and the phase half the swing, so the two
    branches of a stage draw (V_in + V_out - V_clk) / 2R together.
    """
    bleeders = [0.0] * pump.stages
    level = pump.vdd
    levels = [level]
    for k, gain in enumerate(gains):
        if pump.bleeder is not None and k + 1 >= pump.bled_from:
            bleeders[k] = max(2 * level + gain - pump.clock, 0.0) / (2 * pump.bleeder)
        level += gain
        levels.append(level)
    string = 0.0
    if pump.string is not None:
        string = max(levels[pump.string_stage], 0.0) / pump.string
    return bleeders, string


def _held_gains(pump, gains, droops, losses, transfers, ideal, capacitance, figures):
    """Stage gains with the transfer gaps held, V.

    Newton on gain - ideal + (transfer + reversion) / C + gap, since the
    reversion grows as the cube of the gain.
    """
    strength_n, strength_p = reversion_strengths(pump, figures)
    updated = []
    for k in range(pump.stages):
        nmos, pmos = body_biases(pump, gains, k)
        threshold_n = figures.nmos.threshold_at(nmos)
        threshold_p = figures.pmos.threshold_at(pmos)
        gain = droops[k] - losses[k]
        for _ in range(ROUNDS):
            a = max(gain - threshold_n, 0.0)
            b = max(gain - threshold_p, 0.0)
            reversion = strength_n * a ** 3 + strength_p * b ** 3
            slope = 1.0 + 3 * (strength_n * a * a + strength_p * b * b) / capacitance
            balance = gain - ideal + (transfers[k] + reversion) / capacitance + losses[k]
            step = balance / slope
            gain -= step
            if abs(step) < CONVERGED / 10:
                break
        updated.append(gain)
    return updated


def diode_drop(pump, source, figures=None):
    """Drop of a classic stage's diode whose source sits at `source`, V.

    At the end of a transfer the square-law current still left leaves
    C / (k t) above the threshold. With the body on VSS the threshold grows
    with the source voltage. With the body on the anode the body sits the
    drop itself above the source, a forward bias the same at every stage.
    """
    if pump.switch_drop is not None:
        return pump.switch_drop
    figures = figures or process(pump)
    diode = figures.diode(pump.diode)
    strength = diode.gain * pump.nmos_width / pump.length
    conduction = pump.half_period - pump.edge
    residual = node_capacitance(pump, figures) / (strength * conduction)
    if pump.diode_body == "anode":
        return _anode_drop(diode, residual)
    return diode.threshold_at(source) + residual


@functools.lru_cache(maxsize=256)
def _anode_drop(diode, residual):
    """Drop d = V_t(-d) + residual of a diode whose body is on its anode, V."""
    # The threshold falls by at most 0.8 gamma a volt of drop, about a third
    # for the fitted devices, so the fixed point is unique and the
    # iteration contracts
    drop = diode.threshold + residual
    for _ in range(ROUNDS):
        updated = diode.threshold_at(-drop) + residual
        if abs(updated - drop) < CONVERGED / 10:
            break
        drop = updated
    return updated


def _classic_levels(pump, load, figures):
    """Low level of each stage node and the output of a classic chain."""
    capacitance = node_capacitance(pump, figures)
    step = alpha(pump, figures) * pump.clock - load / (pump.frequency * capacitance)
    levels = []
    for k in range(pump.stages + 1):
        # Each diode charges the next node to the level before it less its
        # drop, whose threshold grows with the node's own level when the
        # body is on VSS
        high = levels[-1] + step if levels else pump.vdd
        level = high
        for _ in range(ROUNDS):
            updated = high - diode_drop(pump, max(level, 0.0), figures)
            if abs(updated - level) < CONVERGED:
                break
            level = updated
        if updated <= (levels[-1] if levels else 0.0):
            raise ModelError(f"a load of {load:g} A exceeds what the classic chain "
                             f"delivers at {pump.frequency:g} Hz")
        levels.append(updated)
    return levels


def divider_current(pump, output):
    """Current of the divider and the load resistance at `output`, A."""
    current = 0.0
    for resistance in (pump.divider, pump.load_resistance):
        if resistance is not None:
            current += output / resistance
    return current


def _classic_steady(pump, load, figures):
    """Node levels and output current with `load` drawn besides the resistances."""
    def excess(output):
        # Chain output less the output assumed, and the levels; the excess
        # falls as the assumed output rises. None past what the chain delivers.
        try:
            levels = _classic_levels(pump, load + divider_current(pump, output), figures)
        except ModelError:
            return None, None
        return levels[-1] - output, levels

    # At VDD the resistances draw least
    current = load + divider_current(pump, pump.vdd)
    levels = _classic_levels(pump, current, figures)
    if levels[-1] <= pump.vdd:
        raise ModelError(f"a load of {current:g} A takes the classic chain below VDD")
    if pump.divider is None and pump.load_resistance is None:
        return levels, current

    # Regula falsi between VDD and the output at the current drawn at VDD.
    # A plain fixed point diverges once the load resistance falls below the
    # chain's output resistance.
    low, low_excess = pump.vdd, levels[-1] - pump.vdd
    high = levels[-1]
    high_excess, high_levels = excess(high)
    if high_excess is not None and abs(high_excess) < CONVERGED:
        return high_levels, load + divider_current(pump, high)
    side = 0
    for _ in range(4 * ROUNDS):
        if high_excess is None:
            trial = 0.5 * (low + high)
        else:
            trial = high - high_excess * (high - low) / (high_excess - low_excess)
        trial_excess, trial_levels = excess(trial)
        if trial_excess is not None and abs(trial_excess) < CONVERGED:
            return trial_levels, load + divider_current(pump, trial)
        if trial_excess is None or trial_excess < 0:
            high, high_excess, high_levels = trial, trial_excess, trial_levels
            # Illinois step: halve the end that has stayed
            if side == -1:
                low_excess /= 2
            side = -1
        else:
            low, low_excess = trial, trial_excess
            if side == 1 and high_excess is not None:
                high_excess /= 2
            side = 1
    raise ModelError(f"no steady state of the classic chain found between {low:g} V and "
                     f"{high:g} V")


@dataclasses.dataclass(frozen=True)
class Steady:
    output:   float         # V
    current:  float         # A through the chain, load and divider together
    levels:   tuple         # stage gains (cross) or node levels (classic), V
    bleeders: tuple = ()    # A drawn by each stage's bleeders
    string:   float = 0.0   # A drawn by the tap string


@functools.lru_cache(maxsize=4096)
def steady(pump, load, figures):
    """Steady state with `load` drawn besides the divider."""
    if pump.kind == "cross":
        gains, current = _cross_gains(pump, load, figures)
        bleeders, string = resistive_loads(pump, gains)
        return Steady(pump.vdd + sum(gains), current, tuple(gains), tuple(bleeders), string)
    levels, current = _classic_steady(pump, load, figures)
    return Steady(levels[-1], current, tuple(levels))


def output_at(pump, load, figures=None):
    return steady(pump, load, figures or process(pump)).output


def output_current(pump, figures=None):
    """Load and divider current together, A."""
    check(pump)
    return steady(pump, pump.load, figures or process(pump)).current


def output_voltage(pump, figures=None):
    check(pump)
    return output_at(pump, pump.load, figures)


def output_resistance(pump, figures=None):
    """Slope of the output against the load current at the design point, ohm."""
    check(pump)
    figures = figures or process(pump)
    step = max(1e-9, 1e-3 * pump.load)
    low = max(pump.load - step, 0.0)
    high = low + 2 * step
    return (output_at(pump, low, figures) - output_at(pump, high, figures)) / (high - low)


def reversion_current(pump, figures=None):
    """Mean current that the edges return from stage outputs to inputs, A."""
    if pump.kind != "cross" or pump.edge == 0:
        return 0.0
    figures = figures or process(pump)
    gains = steady(pump, pump.load, figures).levels
    total = 0.0
    for k, gain in enumerate(gains):
        nmos, pmos = body_biases(pump, gains, k)
        total += reversion_charge(pump, gain, nmos, pmos, figures)
    return 2 * pump.frequency * total


def parasitic_current(pump, figures=None):
    """Supply current that charges the stage parasitics on each rising edge, A."""
    figures = figures or process(pump)
    charge = (top_parasitic(pump, figures) + bottom_parasitic(pump)) * pump.clock
    # Every period each phase rises once; a cross-coupled stage has a
    # capacitor on each phase, a classic stage one
    rises = 2 * pump.stages if pump.kind == "cross" else pump.stages
    return rises * pump.frequency * charge


def resistive_current(pump, figures=None):
    """Supply current of the bleeders and the tap string, A.

    Charge drawn at stage k costs k times over at the supply, the refill
    from VDD and the k - 1 phases below it; charge drawn at the output of
    stage k costs k + 1 times.
    """
    figures = figures or process(pump)
    state = steady(pump, pump.load, figures)
    total = sum((k + 1) * current for k, current in enumerate(state.bleeders))
    return total + (pump.string_stage + 1) * state.string


def input_current(pump, figures=None):
    """Supply current: (N+1) I_out, the bleeders, parasitics, reversion and I_q, A."""
    check(pump)
    figures = figures or process(pump)
    transfer = (pump.stages + 1) * output_current(pump, figures)
    return (transfer + resistive_current(pump, figures) + parasitic_current(pump, figures)
            + reversion_current(pump, figures) + pump.quiescent)


def efficiency(pump, figures=None):
    """Output power over supply power."""
    figures = figures or process(pump)
    supply = input_current(pump, figures) * pump.vdd
    if supply == 0:
        return 0.0
    return output_voltage(pump, figures) * pump.load / supply


# --------------------------------------------------------------------------
# Ratings of the stage devices
# --------------------------------------------------------------------------

# g5v0d10v5 kit pages, "Operating Voltages where SPICE models are valid", and
# the high-voltage junctions (doc/pump_core.rst section 7)
JUNCTION_RATING = 11.0   # V, a node to the substrate through its well or drain
GATE_RATING     = 5.5    # V, gate to source of a switch


def gate_voltage(pump, figures=None):
    """Largest gate to source voltage of a stage switch, V.

    A cross-coupled switch sees the two branches of its stage, alpha V_clk
    plus the droop of the charge a half period moves; a diode sees its
    drop only.
    """
    figures = figures or process(pump)
    if pump.kind == "classic":
        return diode_drop(pump, pump.vdd, figures)
    return (alpha(pump, figures) * pump.clock + output_current(pump, figures)
            / (2 * pump.frequency * node_capacitance(pump, figures)))


def rating_warnings(pump, figures=None, highest=None):
    """Ratings of the stage devices that the pump's predicted nodes pass.

    `highest` is the highest output the pump is let reach; by default its
    zero-load output, which a boost without regulation settles to. The
    ratings are those of the g5v0d10v5 devices; a classic chain of 1.8 V
    diodes is held to the same figures, not to its own.
    """
    figures = figures or process(pump)
    if highest is None:
        highest = output_at(dataclasses.replace(pump, load=0.0), 0.0, figures)
    gate = gate_voltage(pump, figures)
    warnings = []
    if highest > JUNCTION_RATING:
        warnings.append(f"the output node reaches {highest:.3f} V, past the "
                        f"{JUNCTION_RATING:.1f} V junction rating of the stage devices")
    if gate > GATE_RATING:
        warnings.append(f"a stage switch sees {gate:.3f} V from gate to source, past the "
                        f"{GATE_RATING:.1f} V gate rating of the stage devices")
    return warnings
