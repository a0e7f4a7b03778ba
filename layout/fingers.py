# --------------------------------------------------------------------------
# fingers.py    thick-oxide MOS finger array with strapped terminals
# --------------------------------------------------------------------------

from cacboost import schematic

import tech
import vias

# --------------------------------------------------------------------------
# Drawn dimensions, um
# --------------------------------------------------------------------------

# A diffusion strip between gates holds one licon column 0.07 um from each
# gate, above the 0.055 um of licon.11.
SOURCE_DRAIN   = 0.31
POLY_ENDCAP    = 0.15    # poly.8 asks 0.13

# Least sizes of the kit's thick-oxide devices, as the schematic reader holds them
LEAST_LENGTH   = schematic.DEVICES["sky130"]["nfet_g5v0d10v5"]["min_l"]
LEAST_FINGER   = schematic.DEVICES["sky130"]["nfet_g5v0d10v5"]["min_w"]

# Gate heads sit above the diffusion; the poly licon is 0.33 um from it,
# above the 0.235 um that licon.9 asks of a p+ diffusion.
HEAD_GAP       = 0.25
HEAD_HEIGHT    = 0.33

# Gate pad on met1, left of the diffusion
PAD_WIDTH      = 0.40
PAD_GAP        = 0.20

# Source strap below, drain strap above
STRAP_HEIGHT   = 0.32
SOURCE_GAP     = 0.30
DRAIN_GAP      = 0.80

# Magic reads each GDS cell on its own and grows a p-well under any
# diffusion that has no n-well in the same cell, which then clashes with the
# n-well of the cell above. A p-channel cell therefore holds its own n-well.
WELL_MARGIN    = 0.40    # hvdifftap.17 asks 0.33

def contacts(cell, lower, upper, box):
    """Fill a box with licon or mcon cuts and cover it with the upper layer.

    The lower layer is the caller's shape. Raises if not one cut fits.
    """
    cut = vias.CUTS[(lower, upper)]
    cuts = vias.cut_array(cell, cut.name, vias.cut_region(cut, box), cut.size, cut.space)
    if not cuts:
        raise ValueError(f"{box} holds no {cut.name} from {lower} to {upper}")
    if lower == "poly":
        for single in cuts:
            tech.draw(cell, "npc", vias.grow(single, vias.NPC_ENCLOSURE))
    tech.draw(cell, upper, box)
    return cuts


# --------------------------------------------------------------------------
# Finger array
# --------------------------------------------------------------------------

def finger_array(layout, name, w, l, nf, implant, well=False):
    """Draw nf gates of l by w/nf on one diffusion, in hvi.

    Sources are the even diffusion strips and drains the odd ones. Each strip
    carries a licon and mcon column up to a met1 strip; sources join on a met1
    strap below the diffusion, drains on one above it, and the gates on an
    li1 bar over the heads that ends in a met1 pad left of the diffusion.
    With well the cell holds its own n-well over the diffusion. Returns the
    cell and its ports, each a list of (layer, box).
    """
    if nf < 1:
        raise ValueError(f"{name}: {nf} fingers")
    if l < LEAST_LENGTH - 1e-9:
        raise ValueError(f"{name}: gate length {l} um is below {LEAST_LENGTH} um (hvpoly.13)")
    # Snapping a finger of at least 0.42 um moves it by 0.6 % at most, inside
    # the 1 % that LVS allows on W.
    finger = tech.snap(w / nf)
    if finger < LEAST_FINGER - 1e-9:
        raise ValueError(f"{name}: finger width {finger} um is below {LEAST_FINGER} um")
    l = tech.snap(l)

    cell = layout.create_cell(name)
    pitch = SOURCE_DRAIN + l
    length = (nf + 1) * SOURCE_DRAIN + nf * l

    # Diffusion and gates
    diffusion = tech.box(0, 0, length, finger)
    tech.draw(cell, "diff", diffusion)
    gates = []
    for index in range(nf):
        left = SOURCE_DRAIN + index * pitch
        gate = tech.box(left, -POLY_ENDCAP, left + l, finger + HEAD_GAP + HEAD_HEIGHT)
        tech.draw(cell, "poly", gate)
        gates.append(gate)

    # Source and drain strips
    strips = []
    for index in range(nf + 1):
        left = index * pitch
        strip = tech.box(left, 0, left + SOURCE_DRAIN, finger)
        contacts(cell, "diff", "li1", strip)
        contacts(cell, "li1", "met1", strip)
        strips.append(strip)

    # Gate heads and li1 bar
    head_bottom = finger + HEAD_GAP
    head_top = head_bottom + HEAD_HEIGHT
    for gate in gates:
        contacts(cell, "poly", "li1", tech.box(gate.left, head_bottom, gate.right, head_top))
    pad = tech.box(-PAD_GAP - PAD_WIDTH, head_bottom, -PAD_GAP, head_top)
    tech.draw(cell, "li1", tech.box(pad.left, head_bottom, gates[-1].right, head_top))
    contacts(cell, "li1", "met1", pad)

    # Source strap
    sources = strips[0::2]
    source_top = -SOURCE_GAP
    source = tech.box(sources[0].left, source_top - STRAP_HEIGHT, sources[-1].right, source_top)
    tech.draw(cell, "met1", source)
    for strip in sources:
        tech.draw(cell, "met1", tech.box(strip.left, source.bottom, strip.right, strip.top))

    # Drain strap
    drains = strips[1::2]
    drain_bottom = finger + DRAIN_GAP
    drain = tech.box(drains[0].left, drain_bottom, drains[-1].right, drain_bottom + STRAP_HEIGHT)
    tech.draw(cell, "met1", drain)
    for strip in drains:
        tech.draw(cell, "met1", tech.box(strip.left, strip.bottom, strip.right, drain.top))

    # Implant and thick oxide
    tech.draw(cell, implant, vias.grow(diffusion, tech.IMPLANT_MARGIN))
    oxide = diffusion + tech.box(gates[0].left, gates[0].bottom, gates[-1].right, gates[-1].top)
    tech.draw(cell, "hvi", vias.grow(oxide, tech.HVI_MARGIN))
    if well:
        tech.draw(cell, "nwell", vias.grow(diffusion, WELL_MARGIN))

    ports = {
        "g": [("met1", pad)],
        "s": [("met1", source)],
        "d": [("met1", drain)],
    }
    return cell, ports
