# --------------------------------------------------------------------------
# parts.py    area, oscillator, driver, off-state and well-tap models
# --------------------------------------------------------------------------

import dataclasses
import math

from cacboost import resistors
from cacboost.devices import ModelError

# --------------------------------------------------------------------------
# Kit figures
# --------------------------------------------------------------------------

# MIM density and edge growth of the kit model, per layer (netlists.py)
MIM_AREA_CAPACITANCE = 2.0e-15     # F/um2
MIM_EDGE_GROWTH      = 0.15        # um

# MIM plate parasitics of the extracted pump_stage at 48.49 um plates, per
# um2 of one plate: the met3 bottom plate and its pad to VSS, 16.8 aF/um2,
# and the top node's wiring beyond the devices, 7.7 aF/um2, each with half
# of the middle node's 3.3 aF/um2 to VSS. The bottom figure holds an edge
# part, so it holds only near that plate size; at the sizing's 59.63 um
# plates the extraction gives 16.0 and 6.5 aF/um2, so these err high.
MIM_BOTTOM_PER_AREA  = 18.4e-18    # F/um2
MIM_TOP_PER_AREA     = 9.3e-18     # F/um2

# res_xhigh_po at its narrowest fixed width
RESISTOR_WIDTH       = resistors.WIDTH   # um (rpm.1b)
RESISTOR_SPACING     = 0.48        # um, poly.9
RESISTOR_HEAD        = 2.30        # um a segment end, slot licon of 2.0 um (licon.1c)
RESISTOR_SEGMENT     = 100.0       # um, longest body of one segment

# Thick-oxide MOS capacitance of the VDRV decoupling (plan 5.2)
MOS_CAPACITANCE      = 3.0e-15     # F/um2

# --------------------------------------------------------------------------
# Floor plan, um
# --------------------------------------------------------------------------

# From layout/pump_stage.py and its drawn cell: MIM units of at most 50 um
# a side, each with its plate enclosure, via strip and pads; a switch channel
# between the two branches; an outer VSS ring
UNIT_SIDE            = 50.0
PLATE_ENCLOSURE      = 0.14        # capm.3, both sides
VIA_STRIP            = 0.48        # cap2m shifted off the via3 strip
UNIT_MARGIN          = 1.00        # each side of a unit, MIM to MIM and to the channel
PAD_ZONE             = 3.50        # pads north and south of a unit
FINGER_WIDTH         = 4.0         # widest finger of a stage switch
FINGER_SPACE         = 0.31        # diffusion beyond the gate, per finger pitch
DEVICE_GAP           = 2.00        # between the two switches of a pair
NMOS_GROUP_MARGIN    = 10.0        # isolated p-well, deep n-well wall and rings, across x
PMOS_GROUP_MARGIN    = 6.4         # n-well, ties and ring, across x
GROUP_HEIGHT_MARGIN  = 11.0        # rings above and below the fingers
CHANNEL_MARGIN       = 3.3         # buses and drops beside the switch groups
OUTER_RING           = 1.535       # outer VSS ring beyond the contents, each side
RING_WIDTH           = 1.5         # a VSS ring and its clearance around an array

# Clock driver chains
TAPER                = 4.0
DRIVER_AREA_PER_WIDTH = 1.0        # um2 a um of device width, fingers at 4 um
DRIVER_GROUP_AREA    = 150.0       # wells and rings of one chain


# --------------------------------------------------------------------------
# Capacitors
# --------------------------------------------------------------------------

def plate_area(capacitance, units=None):
    """Units and unit side of one MIM layer of `capacitance`, (count, um).

    By default the layer is an array of units of at most UNIT_SIDE; with
    `units` it is that many equal units of whatever side it takes.
    """
    if not capacitance > 0:
        raise ModelError(f"a MIM capacitance must be positive, not {capacitance!r}")
    if units is None:
        units = math.ceil(capacitance / (MIM_AREA_CAPACITANCE
                                         * (UNIT_SIDE + MIM_EDGE_GROWTH) ** 2) - 1e-9)
    elif isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ModelError(f"a MIM unit count must be a whole number of at least 1, "
                         f"not {units!r}")
    side = math.sqrt(capacitance / units / MIM_AREA_CAPACITANCE) - MIM_EDGE_GROWTH
    return units, side


def plate_parasitics(capacitance, series, units=None):
    """Top-node and phase-plate parasitics of one stage capacitor, (F, F)."""
    units, side = plate_area(2 * capacitance if series else capacitance / 2, units)
    plate = units * side * side
    return plate * MIM_TOP_PER_AREA, plate * MIM_BOTTOM_PER_AREA


def unit_footprint(side):
    """Width and height of one MIM unit with its margins, um."""
    width = side + VIA_STRIP + 2 * PLATE_ENCLOSURE + 2 * UNIT_MARGIN
    height = side + 2 * PLATE_ENCLOSURE + 2 * UNIT_MARGIN + PAD_ZONE
    return width, height


def capacitor_footprint(capacitance, series, units=None):
    """Units, unit side and footprint of a stacked MIM capacitor, um2.

    A series pair stacks cap_mim_m3_1 under cap_mim_m3_2, each twice the
    capacitance; a parallel pair stacks two layers of half each.
    """
    layer = 2 * capacitance if series else capacitance / 2
    units, side = plate_area(layer, units)
    width, height = unit_footprint(side)
    return units, side, units * width * height


# --------------------------------------------------------------------------
# Stage
# --------------------------------------------------------------------------

def _fingers(width):
    return max(1, math.ceil(width / FINGER_WIDTH - 1e-9))


def pair_extent(width, length):
    """Extent across the gates of one switch drawn in fingers, um."""
    return _fingers(width) * (length + FINGER_SPACE) + FINGER_SPACE


def switch_channel(nmos_width, pmos_width, length):
    """Width and height of the switch channel of one stage, um."""
    nmos = 2 * pair_extent(nmos_width, length) + DEVICE_GAP + NMOS_GROUP_MARGIN
    pmos = 2 * pair_extent(pmos_width, length) + DEVICE_GAP + PMOS_GROUP_MARGIN
    height = (min(nmos_width, FINGER_WIDTH) + min(pmos_width, FINGER_WIDTH)
              + 2 * GROUP_HEIGHT_MARGIN)
    return max(nmos, pmos) + CHANNEL_MARGIN, height


def stage_area(capacitance, series, nmos_width, pmos_width, length, units=None):
    """One stage: its two branch capacitors in a row beside the channel, um2."""
    units, side, _ = capacitor_footprint(capacitance, series, units)
    unit_width, unit_height = unit_footprint(side)
    channel_width, channel_height = switch_channel(nmos_width, pmos_width, length)
    # The units of each branch stack north of one another
    height = max(units * unit_height, channel_height)
    width = 2 * unit_width + channel_width
    return (width + 2 * OUTER_RING) * (height + 2 * OUTER_RING)


# --------------------------------------------------------------------------
# Resistors
# --------------------------------------------------------------------------

def resistor_area(resistance):
    """res_xhigh_po of `resistance` in segments inside one rpm region, um2."""
    if not resistance > 0:
        raise ModelError(f"a resistance must be positive, not {resistance!r}")
    length = resistors.drawn_length(resistance)
    segments = max(1, math.ceil(length / RESISTOR_SEGMENT - 1e-9))
    body = length / segments
    return segments * (RESISTOR_WIDTH + RESISTOR_SPACING) * (body + 2 * RESISTOR_HEAD)


def ring_area(area):
    """A VSS ring around a square array of `area`, um2."""
    side = math.sqrt(area)
    return 4 * (side + RING_WIDTH) * RING_WIDTH


# --------------------------------------------------------------------------
# Oscillator
# --------------------------------------------------------------------------

def oscillator_current(frequency, timing_capacitance, swing):
    """Current that charges and discharges C2 across `swing` at `frequency`, A."""
    return 2 * timing_capacitance * swing * frequency


def saturation_current(transistor, aspect, drive):
    """Square-law current of a saturated device of W/L `aspect`, A."""
    overdrive = drive - transistor.threshold
    if overdrive <= 0:
        raise ModelError(f"a drive of {drive:g} V is below the threshold "
                         f"{transistor.threshold:g} V")
    return 0.5 * transistor.gain * aspect * overdrive ** 2


def oscillator_aspect(frequency, process, vdd, timing_capacitance, hysteresis_share):
    """W/L of the PMOS that sets `frequency` with its gate at VSS."""
    capacitance = timing_capacitance * process.capacitance_scale
    current = oscillator_current(frequency, capacitance, hysteresis_share * vdd)
    return current / saturation_current(process.pmos, 1.0, vdd)


def oscillator_frequency(aspect, process, vdd, timing_capacitance, hysteresis_share):
    """Clock of a PMOS of W/L `aspect` with its gate at VSS, Hz."""
    capacitance = timing_capacitance * process.capacitance_scale
    current = saturation_current(process.pmos, aspect, vdd)
    return current / (2 * capacitance * hysteresis_share * vdd)


# --------------------------------------------------------------------------
# Clock driver
# --------------------------------------------------------------------------

def edge_factor(swing, threshold):
    """Step-input 90 % to 10 % edge of a square-law device, in C / (k W/L).

    The device runs saturated until the output has fallen a threshold
    below the swing, then in triode down to a tenth of the swing.
    """
    overdrive = swing - threshold
    if overdrive <= 0.1 * swing:
        raise ModelError(f"a swing of {swing:g} V leaves no drive above {threshold:g} V")
    return (2 / overdrive) * ((threshold - 0.1 * swing) / overdrive
                              + 0.5 * math.log((19 * swing - 20 * threshold) / swing))


def driver_width(load, edge, transistor, swing, length):
    """Least width that moves `load` through 10 % to 90 % within `edge`, um."""
    return edge_factor(swing, transistor.threshold) * load * length / (transistor.gain * edge)


def edge_time(load, width, transistor, swing, length):
    return edge_factor(swing, transistor.threshold) * load * length / (transistor.gain * width)


def driver_charge(width, per_width, swing):
    """Charge that both chains draw from VDRV on one transition, C.

    `per_width` is the corner's fitted driver_per_width: the charge of both
    chains beyond the phase load's C x V, per um of last-inverter NMOS and
    PMOS width and per volt of swing, with every node and the crowbar.
    """
    if not per_width > 0:
        raise ModelError(f"the driver charge per width must be positive, not {per_width!r}; "
                         f"python3 -m cacboost.device_fit fits it")
    return width * per_width * swing


def driver_area(width):
    """One tapered chain whose last inverter has `width` of NMOS and PMOS, um2."""
    return width * TAPER / (TAPER - 1) * DRIVER_AREA_PER_WIDTH + DRIVER_GROUP_AREA


# --------------------------------------------------------------------------
# Output decay with the clocks stopped
# --------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Decay:
    output:  float   # V at the start
    node:    float   # V of the last stage's input at the start
    output_constant: float   # s
    node_constant:   float   # s

    def gap(self, time):
        return (self.output * math.exp(-time / self.output_constant)
                - self.node * math.exp(-time / self.node_constant))

    def worst(self):
        """Largest output-to-node gap, on the gates of the last stage, and when."""
        times = [0.0]
        rate_output = self.output / self.output_constant
        rate_node = self.node / self.node_constant
        spread = 1 / self.node_constant - 1 / self.output_constant
        if spread > 0 and rate_node > rate_output:
            times.append(math.log(rate_node / rate_output) / spread)
        return max((self.gap(time), time) for time in times)


def off_decay(bleeder, capacitance, output_capacitance, divider, output, node):
    """Decay of VOUT through the divider and of the last stage's nodes.

    Each half of a series stage pair (twice the branch capacitance) has a
    bleeder across it, so each top node decays with 2 R C; the output pair
    decays with the divider across its halves.
    """
    for name, value in (("bleeder", bleeder), ("capacitance", capacitance),
                        ("output capacitance", output_capacitance), ("divider", divider)):
        if not value > 0:
            raise ModelError(f"{name} must be positive, not {value!r}")
    return Decay(output, node, divider * output_capacitance, 2 * bleeder * capacitance)


def bracket(test, low, high, ratio, rounds=60):
    """Narrow [low, high], whose ends `test` tells apart, to `ratio`, geometrically."""
    low_side = test(low)
    for _ in range(rounds):
        middle = math.sqrt(low * high)
        if test(middle) == low_side:
            low = middle
        else:
            high = middle
        if high / low < ratio:
            break
    return low, high


def least_bleeder(limit, capacitance, output_capacitance, divider, output, node,
                  low=1e5, high=1e10):
    """Least bleeder half that holds the last stage's gates within `limit`, ohm."""
    def holds(bleeder):
        return off_decay(bleeder, capacitance, output_capacitance, divider, output,
                         node).worst()[0] <= limit

    if not holds(high):
        raise ModelError(f"no bleeder up to {high:g} ohm holds the gates within {limit:g} V")
    if holds(low):
        return low
    return bracket(holds, low, high, 1.001)[1]


# --------------------------------------------------------------------------
# P-well taps
# --------------------------------------------------------------------------

def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ModelError(f"{name} must be a positive number, not {value!r}")


def _ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not 0 < ratio < 1:
        raise ModelError(f"a tap ratio must lie between 0 and 1, not {ratio!r}")


def _dip(dip):
    if isinstance(dip, bool) or not isinstance(dip, (int, float)) or not dip >= 0:
        raise ModelError(f"a dip below the stage input must be 0 or more, not {dip!r}")


def tap_body(stage_input, string_top, ratio):
    """Reverse V_BS of a stage NMOS, V.

    The source sits at the stage input and the p-well on a tap at ratio x
    the string top, and the g5v0d10v5 rating holds the difference.
    """
    _positive("a stage input", stage_input)
    _positive("a string top", string_top)
    _ratio(ratio)
    return stage_input - ratio * string_top


def tap_forward(stage_input, string_top, ratio, dip):
    """P-well above the lowest n+ node of its stage, V; positive is forward."""
    _positive("a stage input", stage_input)
    _positive("a string top", string_top)
    _ratio(ratio)
    _dip(dip)
    return ratio * string_top - (stage_input - dip)


def tap_window(points, dip, body_max):
    """Ratios that hold a tap inside both limits at every point, (low, high).

    Each point is a stage input with the string top at the same moment. The
    body rating sets the least ratio and the dip the greatest. An empty
    window comes back with low above high.
    """
    if not points:
        raise ModelError("a tap window needs at least one stage input")
    for stage_input, string_top in points:
        _positive("a stage input", stage_input)
        _positive("a string top", string_top)
    _positive("the body rating", body_max)
    _dip(dip)
    low = max((stage_input - body_max) / string_top for stage_input, string_top in points)
    high = min((stage_input - dip) / string_top for stage_input, string_top in points)
    return max(0.0, low), min(1.0, high)


def common_window(windows):
    """The part of every window, (greatest low, least high); empty if low lies above high."""
    if not windows:
        raise ModelError("no tap window to take the common part of")
    return max(window[0] for window in windows), min(window[1] for window in windows)


def string_current(string_top, resistance):
    """Current of the tap string from its top while EN is high, A."""
    _positive("a string top", string_top)
    _positive("a tap string resistance", resistance)
    return string_top / resistance
