# --------------------------------------------------------------------------
# guard_ring.py    closed tap rings with li1 and met1 straps
# --------------------------------------------------------------------------

import fingers
import tech
import vias

# --------------------------------------------------------------------------
# Drawn dimensions, um
# --------------------------------------------------------------------------

# A licon in the middle of the tap with 0.12 um of tap on both sides meets
# licon.7 in either direction.
TAP_WIDTH      = 0.41
WELL_MARGIN    = 0.40    # hvdifftap.19 asks 0.33

# Cuts of the upright sides keep this far from the corners, so that they
# clear the cuts of the lying sides by licon.2 and ct.2.
CORNER_CLEARANCE = 0.05


def sides(inner, width):
    """Four boxes of a ring of the given width around an inner box.

    The lying sides run over the corners; the upright sides fit between.
    """
    outer = vias.grow(inner, width)
    return {
        "south": tech.box(outer.left, outer.bottom, outer.right, inner.bottom),
        "north": tech.box(outer.left, inner.top, outer.right, outer.top),
        "west":  tech.box(outer.left, inner.bottom, inner.left, inner.top),
        "east":  tech.box(inner.right, inner.bottom, outer.right, inner.top),
    }


def ring(cell, name, inner, width):
    for side in sides(inner, width).values():
        tech.draw(cell, name, side)


# --------------------------------------------------------------------------
# Tap ring
# --------------------------------------------------------------------------

def tap_ring(layout, name, inner, kind="p", hv=False, well=False):
    """A closed tap ring around an inner box, strapped on li1 and met1.

    kind "p" is a p+ tap in psdm and "n" an n+ tap in nsdm. With well an
    n-well ring covers the tap, and with hv an hvi ring covers the whole.
    Returns the cell and its port: the four met1 sides.

    Magic reads each cell of a GDS file on its own, so the markers that
    decide how it sees the tap (n-well, hvi) are drawn in this cell even
    where the cell above covers the area too.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"{name}: tap kind {kind}, not p or n")
    implant = "psdm" if kind == "p" else "nsdm"
    inner = tech.box(inner.left, inner.bottom, inner.right, inner.top)

    cell = layout.create_cell(name)
    tap_sides = sides(inner, TAP_WIDTH)
    ring(cell, "tap", inner, TAP_WIDTH)
    ring(cell, "li1", inner, TAP_WIDTH)
    ring(cell, "met1", inner, TAP_WIDTH)

    # Contacts along each side
    for facing, side in tap_sides.items():
        if facing in ("west", "east"):
            side = tech.box(side.left, side.bottom + CORNER_CLEARANCE,
                            side.right, side.top - CORNER_CLEARANCE)
        fingers.contacts(cell, "tap", "li1", side)
        fingers.contacts(cell, "li1", "met1", side)

    # Implant and thick oxide
    ring(cell, implant, vias.grow(inner, -tech.IMPLANT_MARGIN), TAP_WIDTH + 2 * tech.IMPLANT_MARGIN)
    margin = tech.IMPLANT_MARGIN
    if well:
        ring(cell, "nwell", vias.grow(inner, -WELL_MARGIN), TAP_WIDTH + 2 * WELL_MARGIN)
        margin = WELL_MARGIN
    if hv:
        margin += tech.HVI_MARGIN
        ring(cell, "hvi", vias.grow(inner, -margin), TAP_WIDTH + 2 * margin)

    ports = {"tie": [("met1", side) for side in tap_sides.values()]}
    return cell, ports


def well_ring(layout, name, inner, width, hv=True):
    """An n-well ring of the given width with an n+ tap ring in its middle.

    Used as the wall of a deep n-well tub. Returns the cell and its port:
    the four met1 sides of the tap ring.
    """
    least = TAP_WIDTH + 2 * WELL_MARGIN
    if width < least - 1e-9:
        raise ValueError(f"{name}: n-well ring {width} um wide, {least} um needed")
    inner = tech.box(inner.left, inner.bottom, inner.right, inner.top)
    offset = tech.snap((width - TAP_WIDTH) / 2)

    cell, ports = tap_ring(layout, name, vias.grow(inner, offset), kind="n")
    ring(cell, "nwell", inner, width)
    if hv:
        ring(cell, "hvi", vias.grow(inner, -tech.HVI_MARGIN), width + 2 * tech.HVI_MARGIN)
    return cell, ports
