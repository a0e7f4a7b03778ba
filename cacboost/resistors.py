# --------------------------------------------------------------------------
# resistors.py    res_xhigh_po lengths and temperature from the kit
# --------------------------------------------------------------------------

import math

from cacboost.devices import ModelError

# --------------------------------------------------------------------------
# Kit model
# --------------------------------------------------------------------------

# sky130_fd_pr__res_xhigh_po in libs.tech/combined/continuous, nominal
# passives and tt poly CD. The body is leff / weff squares of 2000 ohm with
# a current-crowding loss on widths under 0.69 um, and each end adds a head
# of 188.2 / (weff + 1.41) ohm. The voltage terms are left out; 10 V to
# 11 V above the body, ngspice gives 0.6 % less.
WIDTH          = 0.35      # um, res_xhigh_po_0p35, the narrowest fixed width
SHEET          = 2000.0    # ohm/sq, sw_sky130_fd_pr__res_xhigh_po_rs
LENGTH_LOSS    = 0.0592    # um, leff = l - 0.0592
WIDTH_LOSS     = 0.056     # um, weff = w - 0.056
CROWDING       = 0.0672    # times (0.69 um - w)
CROWDING_WIDTH = 0.69      # um
HEAD           = 188.2     # ohm um, over (weff + 1.41 um)
HEAD_WIDTH     = 1.41      # um
LENGTH_GRID    = 0.01      # um

# Body temperature terms of the model card, resbody. ngspice applies none
# of them, because the body is an expression of its terminal voltages, so
# the sizing and the temperature variant of the benches apply them here.
# The card's tc1 follows the sheet of the passive corner.
TC1_BASE       = -1.47e-3                   # 1/K
TC1_SHEET      = 5e-7                       # 1/K per ohm/sq
TC1            = TC1_BASE - TC1_SHEET * SHEET
TC2            = 2.7e-6                     # 1/K2
TNOM           = 25.0                       # C

# Capacitance to the substrate. The model puts cap_p2ps of weff by l + 2.08 um
# at its ends, half at each. Magic's extraction adds a fringe along each long
# edge of the body, which the model lacks.
AREA_CAPACITANCE = 1.06e-16   # F/um2, crpf_precision
HEAD_LENGTH      = 2.08       # um of poly in the model's area beyond l
EDGE_CAPACITANCE = 55e-18     # F/um of each long edge, Magic's extraction


def _check_width(width):
    # The crowding term is fitted down to the narrowest fixed width, and
    # under about 0.096 um it gives a negative effective width
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not width >= WIDTH:
        raise ModelError(f"a res_xhigh_po width must be a number of at least {WIDTH} um, "
                         f"the kit's narrowest, not {width!r}")


def effective_width(width=WIDTH):
    """Width the body equation divides by, um."""
    _check_width(width)
    return width - WIDTH_LOSS - CROWDING * max(CROWDING_WIDTH - width, 0.0)


def heads(width=WIDTH):
    """Both end heads together, ohm."""
    return 2 * HEAD / (effective_width(width) + HEAD_WIDTH)


def resistance(length, width=WIDTH):
    """Low-voltage resistance at 25 C of a drawn length, ohm."""
    if isinstance(length, bool) or not isinstance(length, (int, float)) \
            or not length > LENGTH_LOSS:
        raise ModelError(f"a res_xhigh_po length must be a number above {LENGTH_LOSS} um, "
                         f"not {length!r}")
    return SHEET * (length - LENGTH_LOSS) / effective_width(width) + heads(width)


def drawn_length(value, width=WIDTH):
    """Drawn length that gives `value` ohm at 25 C, on the length grid, um."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not value > heads(width):
        raise ModelError(f"a res_xhigh_po resistance must be a number above its heads, "
                         f"{heads(width):.1f} ohm, not {value!r}")
    length = (value - heads(width)) * effective_width(width) / SHEET + LENGTH_LOSS
    return round(length / LENGTH_GRID) * LENGTH_GRID


def temperature_factor(temperature, sheet=SHEET):
    """Body resistance at `temperature` C over that at 25 C, from tc1 and tc2.

    `sheet` is the body's ohm/sq at the passive corner, which sets tc1.
    """
    if isinstance(temperature, bool) or not isinstance(temperature, (int, float)) \
            or not math.isfinite(temperature):
        raise ModelError(f"a temperature must be a finite number in C, not {temperature!r}")
    if isinstance(sheet, bool) or not isinstance(sheet, (int, float)) \
            or not math.isfinite(sheet) or not sheet > 0:
        raise ModelError(f"a sheet resistance must be a positive number in ohm/sq, "
                         f"not {sheet!r}")
    rise = temperature - TNOM
    return 1.0 + (TC1_BASE - TC1_SHEET * sheet) * rise + TC2 * rise * rise


def capacitance(length, width=WIDTH, extracted=True):
    """Capacitance of one resistor to the substrate, both ends together, F.

    With `extracted` the fringe of both long edges is added to the model's
    area term, as Magic's extraction gives it.
    """
    resistance(length, width)
    area = effective_width(width) * (length + HEAD_LENGTH) * AREA_CAPACITANCE
    edges = 2 * length * EDGE_CAPACITANCE if extracted else 0.0
    return area + edges
