# --------------------------------------------------------------------------
# mim_cap.py    stacked MIM capacitor pair in one footprint
# --------------------------------------------------------------------------

import tech
import vias

# --------------------------------------------------------------------------
# Rules and clearances, um
# --------------------------------------------------------------------------

PLATE_ENCLOSURE   = 0.14    # met3 around capm, met4 around cap2m (capm.3, cap2m.3)
VIA3_IN_CAPM      = 0.14    # capm around via3 (capm.4)
VIA3_TO_CAP2M     = 0.14    # via3 cut to cap2m edge
VIA4_IN_CAP2M     = 0.31    # cap2m edge to via4 cut, so met5 over cap2m holds via4 (m5.3)
PLATE_CLEARANCE   = 1.40    # outer plate edge to a port pad
MINIMUM_PAD       = 2.00    # met5 area of a pad alone (m5.4)

# No via3 sits under cap2m. The via3 that joins capm to met4 runs in a strip
# of capm left bare by shifting cap2m east, and its cuts keep 0.14 um from
# cap2m, which is Magic's via3 to mimcap2 spacing of 0.08 um beyond the
# 0.06 um surround of a via3.
SHIFT = tech.snap(VIA3_IN_CAPM + vias.CUTS[("met3", "met4")].size + VIA3_TO_CAP2M)

# Layer of each port
PORT_LAYERS = {
    "bottom": "met3",
    "middle": "met4",
    "top":    "met5",
}

# Side of the footprint that each port pad sits on
SIDES = {
    "bottom": "south",
    "middle": "west",
    "top":    "north",
}

MODES = ("series", "parallel")


# --------------------------------------------------------------------------
# Pads
# --------------------------------------------------------------------------

def pad_beyond(side, plate, outline, size):
    """A pad clear of the outline on one side, centred on it, and its neck to a plate."""
    half = tech.snap(size / 2)
    x, y = tech.snap(outline.center().x), tech.snap(outline.center().y)
    if side == "west":
        edge = outline.left - PLATE_CLEARANCE
        pad = tech.box(edge - 2 * half, y - half, edge, y + half)
        neck = tech.box(pad.left, pad.bottom, plate.left, pad.top)
    elif side == "east":
        edge = outline.right + PLATE_CLEARANCE
        pad = tech.box(edge, y - half, edge + 2 * half, y + half)
        neck = tech.box(plate.right, pad.bottom, pad.right, pad.top)
    elif side == "south":
        edge = outline.bottom - PLATE_CLEARANCE
        pad = tech.box(x - half, edge - 2 * half, x + half, edge)
        neck = tech.box(pad.left, pad.bottom, pad.right, plate.bottom)
    elif side == "north":
        edge = outline.top + PLATE_CLEARANCE
        pad = tech.box(x - half, edge, x + half, edge + 2 * half)
        neck = tech.box(pad.left, plate.top, pad.right, pad.top)
    else:
        raise ValueError(f"side {side!r} is not west, east, south or north")
    return pad, neck


# --------------------------------------------------------------------------
# Footprint
# --------------------------------------------------------------------------

def mim_cap(layout, name, width, length, mode="series", pad=MINIMUM_PAD, sides=None):
    """Add a cell holding cap_mim_m3_1 under cap_mim_m3_2, each plate width x length.

    Width runs along x and length along y, for capm and cap2m alike, and
    Magic extracts them as w and l. In series mode met3 is the bottom node,
    met4 the middle node and met5 the top node. In parallel mode met3 and
    met5 are joined at the bottom pad and met4 is the other node. Sides
    moves pads from SIDES. Returns the cell and the pad boxes in um, keyed
    bottom (met3), middle (met4) and top (met5).

    The caller keeps nwell, diff, tap, poly, li1 and met1 out of the cell's
    box (capm.10) and keeps unrelated met3 and met4 1.34 um from capm and
    cap2m, which any via stack inside a pad already is.
    """
    if mode not in MODES:
        raise ValueError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    if pad < MINIMUM_PAD:
        raise ValueError(f"pad {pad} um is below {MINIMUM_PAD} um")
    smallest = tech.snap(pad + 2 * SHIFT)
    if width < smallest or length < smallest:
        raise ValueError(f"plate {width} x {length} um is below {smallest} um "
                         f"for a {pad} um pad")
    if abs(tech.snap(width) - width) > 1e-9 or abs(tech.snap(length) - length) > 1e-9:
        raise ValueError(f"plate {width} x {length} um is off the {tech.GRID} um grid")
    unknown = set(sides or {}) - set(SIDES)
    if unknown:
        raise ValueError(f"no port {', '.join(sorted(unknown))}")
    sides = {**SIDES, **(sides or {})}
    if mode == "parallel":
        sides["top"] = sides["bottom"]
    nodes = 2 if mode == "parallel" else 3
    if len(set(sides.values())) < nodes:
        raise ValueError(f"two nodes have pads on one side: {sides}")

    cell = layout.create_cell(name)

    # Lower capacitor, cap_mim_m3_1
    capm = tech.box(0, 0, width, length)
    bottom_plate = vias.grow(capm, PLATE_ENCLOSURE)
    tech.draw(cell, "capm", capm)
    tech.draw(cell, "met3", bottom_plate)

    # Upper capacitor, cap_mim_m3_2
    cap2m = tech.box(SHIFT, 0, SHIFT + width, length)
    middle_plate = vias.grow(capm + cap2m, PLATE_ENCLOSURE)
    tech.draw(cell, "cap2m", cap2m)
    tech.draw(cell, "met4", middle_plate)
    tech.draw(cell, "met5", cap2m)

    # capm to met4 along the bare strip
    via3 = vias.CUTS[("met3", "met4")]
    strip = tech.box(VIA3_IN_CAPM, VIA3_IN_CAPM,
                     VIA3_IN_CAPM + via3.size, length - VIA3_IN_CAPM)
    vias.cut_array(cell, "via3", strip, via3.size, via3.space)

    # cap2m to met5 over the whole plate
    via4 = vias.CUTS[("met4", "met5")]
    vias.cut_array(cell, "via4", vias.grow(cap2m, -VIA4_IN_CAP2M),
                   via4.size, via4.space)

    # Pads, all clear of the met4 plate
    plates = {"bottom": bottom_plate, "middle": middle_plate, "top": cap2m}
    ports = {}
    for port in ("bottom", "middle", "top"):
        ports[port], neck = pad_beyond(sides[port], plates[port], middle_plate, pad)
        tech.draw(cell, PORT_LAYERS[port], neck)

    # met3 joined to met5 at their shared pad
    if mode == "parallel":
        vias.stack(cell, "met3", "met5", ports["bottom"])

    return cell, ports


def plate_boxes(width, length):
    """The capm and cap2m rectangles of a footprint, in the cell's um."""
    return tech.box(0, 0, width, length), tech.box(SHIFT, 0, SHIFT + width, length)
