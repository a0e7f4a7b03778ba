# --------------------------------------------------------------------------
# hv_pmos.py    pfet_g5v0d10v5 fingers and their n-well
# --------------------------------------------------------------------------

import klayout.db as db

import fingers
import guard_ring
import tech
import vias

# --------------------------------------------------------------------------
# Well dimensions, um
# --------------------------------------------------------------------------

TIE_CLEARANCE   = 0.50   # devices to the n+ tie ring
WELL_MARGIN     = 0.40   # n-well beyond the tie ring, above hvdifftap.19
WELL_HVI_MARGIN = 0.20


def transistor(layout, name, w, l, nf):
    """pfet_g5v0d10v5 of total width w, length l and nf fingers, in psdm.

    The body is the n-well the caller places it in. Ports g, s and d on met1.
    """
    return fingers.finger_array(layout, name, w, l, nf, "psdm", well=True)


def well(layout, name, inner):
    """n-well around an inner box, with a closed n+ tie ring inside its edge.

    Returns the cell and its ports: "tie", the four met1 sides of the ring,
    and "well", the n-well outline.
    """
    inner = tech.box(inner.left, inner.bottom, inner.right, inner.top)
    cell = layout.create_cell(name)

    tie_inner = vias.grow(inner, TIE_CLEARANCE)
    tie, tie_ports = guard_ring.tap_ring(layout, name + "_tie", tie_inner, kind="n", hv=True, well=True)
    cell.insert(db.DCellInstArray(tie.cell_index(), db.DTrans()))

    outline = vias.grow(tie_inner, guard_ring.TAP_WIDTH + WELL_MARGIN)
    tech.draw(cell, "nwell", outline)
    tech.draw(cell, "hvi", vias.grow(outline, WELL_HVI_MARGIN))
    return cell, {"tie": tie_ports["tie"], "well": [("nwell", outline)]}
