# --------------------------------------------------------------------------
# vias.py    SKY130 contact and via arrays, and via stacks
# --------------------------------------------------------------------------

import math
from dataclasses import dataclass

import tech

# --------------------------------------------------------------------------
# Kit rules
# --------------------------------------------------------------------------

# Routing layers from the bottom up
ROUTING = ["li1", "met1", "met2", "met3", "met4", "met5"]

# Layers below li1 that a licon lands on; the caller draws them
CONTACTED = ["poly", "diff", "tap"]


@dataclass(frozen=True)
class Cut:
    name:        str
    size:        float    # square cut edge
    space:       float    # cut to cut
    below:       float    # enclosure by the lower layer on every side
    below_end:   float    # enclosure by the lower layer on two opposite sides
    above:       float    # enclosure by the upper layer on every side
    above_end:   float    # enclosure by the upper layer on two opposite sides


# The end values meet the kit's rules on two adjacent edges (li.5, m1.5,
# via.5a, m2.5, via2.5, via3.5) by applying them on both ends of one axis,
# which is also what Magic's directional surround rules ask for.
CUTS = {
    ("poly", "li1"):  Cut("licon", 0.17, 0.17, 0.05,  0.08,  0.0,   0.08),
    ("diff", "li1"):  Cut("licon", 0.17, 0.17, 0.04,  0.06,  0.0,   0.08),
    ("tap",  "li1"):  Cut("licon", 0.17, 0.17, 0.0,   0.12,  0.0,   0.08),
    ("li1",  "met1"): Cut("mcon",  0.17, 0.19, 0.0,   0.0,   0.03,  0.06),
    ("met1", "met2"): Cut("via",   0.15, 0.17, 0.055, 0.085, 0.055, 0.085),
    ("met2", "met3"): Cut("via2",  0.20, 0.20, 0.04,  0.085, 0.065, 0.065),
    ("met3", "met4"): Cut("via3",  0.20, 0.20, 0.06,  0.09,  0.065, 0.065),
    ("met4", "met5"): Cut("via4",  0.80, 0.80, 0.19,  0.19,  0.31,  0.31),
}

# Minimum width and area of each routing layer, um and um2
MINIMUM = {
    "li1":  (0.17, 0.0561),
    "met1": (0.14, 0.083),
    "met2": (0.14, 0.0676),
    "met3": (0.30, 0.24),
    "met4": (0.30, 0.24),
    "met5": (1.60, 4.0),
}

# Enclosure of a poly licon by npc (licon.15)
NPC_ENCLOSURE = 0.10


# --------------------------------------------------------------------------
# Geometry helpers
# --------------------------------------------------------------------------

def floor_grid(value):
    return math.floor(value / tech.GRID + 1e-6) * tech.GRID


def ceil_grid(value):
    return math.ceil(value / tech.GRID - 1e-6) * tech.GRID


def grow(box, dx, dy=None):
    """A box enlarged by dx on the left and right and dy at the bottom and top."""
    dy = dx if dy is None else dy
    return tech.box(box.left - dx, box.bottom - dy, box.right + dx, box.top + dy)


def union(boxes):
    boxes = list(boxes)
    result = boxes[0].dup()
    for item in boxes[1:]:
        result += item
    return result


def fit_minimum(layer, box):
    """Grow a metal box about its centre until it meets the layer's width and area."""
    width, area = MINIMUM[layer]
    x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top

    if x2 - x1 < width:
        extra = (width - (x2 - x1)) / 2
        x1, x2 = floor_grid(x1 - extra), ceil_grid(x2 + extra)
    if y2 - y1 < width:
        extra = (width - (y2 - y1)) / 2
        y1, y2 = floor_grid(y1 - extra), ceil_grid(y2 + extra)

    # Lengthen the longer side so the shape keeps the direction of the route
    if (x2 - x1) * (y2 - y1) < area - 1e-9:
        if x2 - x1 >= y2 - y1:
            extra = (area / (y2 - y1) - (x2 - x1)) / 2
            x1, x2 = floor_grid(x1 - extra), ceil_grid(x2 + extra)
        else:
            extra = (area / (x2 - x1) - (y2 - y1)) / 2
            y1, y2 = floor_grid(y1 - extra), ceil_grid(y2 + extra)
    return tech.box(x1, y1, x2, y2)



# --------------------------------------------------------------------------
# Cut arrays
# --------------------------------------------------------------------------

def positions(low, high, size, space):
    """Left edges of as many cuts as fit in [low, high], centred on the grid.

    A span too short for one cut still gets one, centred, and the metals
    around it grow on that axis.
    """
    count = max(1, int(math.floor((high - low + space) / (size + space) + 1e-6)))
    span = count * size + (count - 1) * space
    start = floor_grid(low + (high - low - span) / 2)
    return [tech.snap(start + index * (size + space)) for index in range(count)]


def cut_array(cell, name, region, size, space):
    """Draw a cut array filling a region; returns the cut boxes."""
    cuts = []
    for x in positions(region.left, region.right, size, space):
        for y in positions(region.bottom, region.top, size, space):
            cut = tech.box(x, y, x + size, y + size)
            tech.draw(cell, name, cut)
            cuts.append(cut)
    return cuts


def cut_region(cut, box):
    """The part of a box where cuts may sit, with the end enclosure along the longer axis."""
    side = max(cut.below, cut.above)
    end = max(cut.below_end, cut.above_end)
    if box.width() >= box.height():
        return grow(box, -end, -side)
    return grow(box, -side, -end)


def enclosures(cut, cuts, box):
    """Lower and upper layer boxes that just enclose an array of cuts placed in a box."""
    extent = union(cuts)
    along_x = box.width() >= box.height()
    lower_x, lower_y = (cut.below_end, cut.below) if along_x else (cut.below, cut.below_end)
    upper_x, upper_y = (cut.above_end, cut.above) if along_x else (cut.above, cut.above_end)
    return grow(extent, lower_x, lower_y), grow(extent, upper_x, upper_y)


# --------------------------------------------------------------------------
# Vias and stacks
# --------------------------------------------------------------------------

def via(cell, lower, upper, box):
    """Fill a box in um with cuts between two adjacent layers.

    Both metals cover the box and are grown where one cut needs more room or
    the layer's minimum width and area ask for it. For a licon the box is the
    caller's poly, diff or tap shape, which is not drawn here; li1 then only
    encloses the cuts, and a poly licon gets its npc. Returns the drawn box
    of each layer.
    """
    if (lower, upper) not in CUTS:
        raise ValueError(f"no single cut joins {lower} and {upper}")
    cut = CUTS[(lower, upper)]
    box = tech.box(box.left, box.bottom, box.right, box.top)

    cuts = cut_array(cell, cut.name, cut_region(cut, box), cut.size, cut.space)
    lower_box, upper_box = enclosures(cut, cuts, box)
    drawn = {}
    if lower in CONTACTED:
        if not lower_box.inside(box):
            raise ValueError(f"{lower} box {box} is too small for one licon")
        if lower == "poly":
            tech.draw(cell, "npc", grow(union(cuts), NPC_ENCLOSURE))
    else:
        drawn[lower] = fit_minimum(lower, box + lower_box)
        tech.draw(cell, lower, drawn[lower])
        upper_box += box
    drawn[upper] = fit_minimum(upper, upper_box)
    tech.draw(cell, upper, drawn[upper])
    return drawn


def stack(cell, lower, upper, box):
    """Vias from one routing layer to another through every layer between.

    Each metal is drawn once, as the smallest box that holds the cuts above
    and below it, so the stack has no notches. Returns the drawn box of each
    layer.
    """
    for name in (lower, upper):
        if name not in ROUTING:
            raise ValueError(f"{name} is not one of {', '.join(ROUTING)}")
    bottom, top = ROUTING.index(lower), ROUTING.index(upper)
    if bottom >= top:
        raise ValueError(f"a stack runs upwards, not from {lower} to {upper}")
    box = tech.box(box.left, box.bottom, box.right, box.top)
    layers = ROUTING[bottom:top + 1]

    # Cuts of every level first, metals after
    needed = {name: [box] for name in layers}
    for below, above in zip(layers, layers[1:]):
        cut = CUTS[(below, above)]
        cuts = cut_array(cell, cut.name, cut_region(cut, box), cut.size, cut.space)
        lower_box, upper_box = enclosures(cut, cuts, box)
        needed[below].append(lower_box)
        needed[above].append(upper_box)

    drawn = {}
    for name in layers:
        drawn[name] = fit_minimum(name, union(needed[name]))
        tech.draw(cell, name, drawn[name])
    return drawn
