# --------------------------------------------------------------------------
# tech.py    SKY130 layer numbers for the layout generators
# --------------------------------------------------------------------------

import klayout.db as db

# --------------------------------------------------------------------------
# Drawing layers (GDS layer, datatype)
# --------------------------------------------------------------------------

DRAWING = {
    "dnwell":      (64, 18),
    "nwell":       (64, 20),
    "diff":        (65, 20),
    "tap":         (65, 44),
    "poly":        (66, 20),
    "licon":       (66, 44),
    "npc":         (95, 20),
    "nsdm":        (93, 44),
    "psdm":        (94, 20),
    "hvi":         (75, 20),
    "li1":         (67, 20),
    "mcon":        (67, 44),
    "met1":        (68, 20),
    "via":         (68, 44),
    "met2":        (69, 20),
    "via2":        (69, 44),
    "met3":        (70, 20),
    "via3":        (70, 44),
    "met4":        (71, 20),
    "via4":        (71, 44),
    "met5":        (72, 20),
    "capm":        (89, 44),
    "cap2m":       (97, 44),
    "boundary":    (235, 4),
}

# --------------------------------------------------------------------------
# Label and pin layers of the routing layers
# --------------------------------------------------------------------------

LABEL = {
    "li1":  (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

PIN = {
    "li1":  (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
    "met5": (72, 16),
}

# Drawing grid of the kit, in um
GRID = 0.005

# --------------------------------------------------------------------------
# Margins shared by the primitives, um
# --------------------------------------------------------------------------

IMPLANT_MARGIN = 0.125   # nsd.5a, psd.5a
HVI_MARGIN     = 0.18    # hvdifftap.22


def layer(layout, name):
    """Index of a drawing layer in a layout."""
    return layout.layer(*DRAWING[name])


def label_layer(layout, name):
    return layout.layer(*LABEL[name])


def pin_layer(layout, name):
    return layout.layer(*PIN[name])


def snap(value):
    """Round a length in um to the kit's drawing grid."""
    return round(value / GRID) * GRID


def draw(cell, name, shape):
    """Insert a box or polygon on a drawing layer of the cell's layout."""
    cell.shapes(layer(cell.layout(), name)).insert(shape)


def box(x1, y1, x2, y2):
    """A box in um, snapped to the grid."""
    return db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
