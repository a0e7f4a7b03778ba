# --------------------------------------------------------------------------
# hv_nmos.py    nfet_g5v0d10v5 fingers and their isolated p-well tub
# --------------------------------------------------------------------------

import klayout.db as db

import fingers
import guard_ring
import tech
import vias

# --------------------------------------------------------------------------
# Tub dimensions, um
# --------------------------------------------------------------------------

BODY_CLEARANCE  = 0.50   # devices to the p+ body ring, above hvdifftap.15b
WALL_CLEARANCE  = 0.70   # p+ body ring to the n-well wall, above hvdifftap.20

# The n-well wall overlaps the deep n-well edge by 0.5 um outside and 1.1 um
# inside, against the 0.4 um and 1.03 um of nwell.5 and nwell.6.
WALL_OUTSIDE    = 0.50
WALL_INSIDE     = 1.10
WALL_WIDTH      = WALL_OUTSIDE + WALL_INSIDE
TUB_HVI_MARGIN  = 0.20


def transistor(layout, name, w, l, nf):
    """nfet_g5v0d10v5 of total width w, length l and nf fingers, in nsdm.

    The body is the p-well the caller places it in. Ports g, s and d on met1.
    """
    return fingers.finger_array(layout, name, w, l, nf, "nsdm")


def isolated_well(layout, name, inner):
    """Isolated p-well around an inner box: p+ body ring, deep n-well, n-well wall.

    The inner box holds the devices with their implants. Returns the cell and
    its ports: "body" (the p+ ring) and "wall" (the n+ ring of the n-well
    wall), each the four met1 sides, and "deep", the deep n-well outline.
    """
    inner = tech.box(inner.left, inner.bottom, inner.right, inner.top)
    cell = layout.create_cell(name)

    # p+ body ring
    body_inner = vias.grow(inner, BODY_CLEARANCE)
    body, body_ports = guard_ring.tap_ring(layout, name + "_body", body_inner, kind="p", hv=True)
    cell.insert(db.DCellInstArray(body.cell_index(), db.DTrans()))

    # n-well wall and deep n-well
    wall_inner = vias.grow(body_inner, guard_ring.TAP_WIDTH + WALL_CLEARANCE)
    wall, wall_ports = guard_ring.well_ring(layout, name + "_wall", wall_inner, WALL_WIDTH, hv=True)
    cell.insert(db.DCellInstArray(wall.cell_index(), db.DTrans()))
    wall_outer = vias.grow(wall_inner, WALL_WIDTH)
    deep = vias.grow(wall_outer, -WALL_OUTSIDE)
    tech.draw(cell, "dnwell", deep)

    # Thick oxide over the whole tub
    tech.draw(cell, "hvi", vias.grow(wall_outer, TUB_HVI_MARGIN))

    ports = {"body": body_ports["tie"], "wall": wall_ports["tie"], "deep": [("dnwell", deep)]}
    return cell, ports
