# --------------------------------------------------------------------------
# pump_stage.py    layout of the cross-coupled Dickson stage
# --------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from cacboost import schematic

import guard_ring
import hv_nmos
import hv_pmos
import mim_cap
import tech
import vias

CELL  = "pump_stage"
PORTS = ["IN", "OUT", "CKA", "CKB", "A", "B", "MA", "MB", "PW", "NW", "VSS"]

NMOS = "nfet_g5v0d10v5"
PMOS = "pfet_g5v0d10v5"
LOWER_MIM = "cap_mim_m3_1"
UPPER_MIM = "cap_mim_m3_2"

# --------------------------------------------------------------------------
# Floor plan, um
# --------------------------------------------------------------------------

DEVICE_GAP      = 1.00   # between the two transistors of a pair
GUARD_CLEARANCE = 0.80   # tub or well hvi to its VSS ring
WELL_SPACING    = 4.50   # deep n-well to the PMOS n-well (nwell.7)
OUTER_CLEARANCE = 1.00   # contents to the outer VSS ring
PLATE_CLEARANCE = 1.00   # capacitor plates to the switch channel
PAD_CLEARANCE   = 0.80   # top-plate pad to the drops of the far bus

# The A and B buses run on met3 at the height of the top-plate pads, each
# inside its own pad, so each bus meets only its own capacitor.
BUS_WIDTH       = 0.60   # a via2 landing of 0.4 um by 0.6 um meets met3.6
BUS_GAP         = 0.30   # met3.2
BAND_CLEARANCE  = 1.00   # buses to the VSS rings of the switch groups

DROP_WIDTH      = 0.40   # met2 from a pin to its bus
DROP_SPACE      = 0.50   # between drops that do not line up
SLIDE_STEP      = 0.05
ROUTE_WIDTH     = 0.40   # met2 of IN, OUT and the wall tie
TIE_CLEARANCE   = 0.60   # wall tie line to the channel
GUARD_STRAP     = 0.50   # met1 from each VSS ring to the outer ring


class LayoutError(ValueError):
    """A netlist that this generator cannot draw."""


# --------------------------------------------------------------------------
# Netlist topology
# --------------------------------------------------------------------------

def topology(cell):
    """The devices of each stage node, checked against the stage topology.

    Returns a dict keyed "A" and "B" (the nodes pumped through CKA and CKB)
    with the node name and its NMOS, PMOS and MIM pair.
    """
    missing = [port for port in PORTS if port not in cell.ports]
    if missing:
        raise LayoutError(f"{cell.name} lacks the ports {' '.join(missing)}")
    counts = {model: len(cell.of_model(model)) for model in (NMOS, PMOS, LOWER_MIM, UPPER_MIM)}
    if any(count != 2 for count in counts.values()) or len(cell.devices) != 8:
        found = ", ".join(f"{count} {model}" for model, count in counts.items())
        raise LayoutError(f"{cell.name} must hold two of each device; it holds {found} "
                          f"and {len(cell.devices) - sum(counts.values())} others")
    for device in cell.devices:
        if device.count != 1:
            raise LayoutError(f"{device.name}: count {device.count}; draw each device "
                              f"as its own instance")

    result = {}
    for side, clock, middle in (("A", "CKA", "MA"), ("B", "CKB", "MB")):
        lower = [d for d in cell.of_model(LOWER_MIM) if d.nodes["c1"] == clock]
        if len(lower) != 1:
            raise LayoutError(f"{cell.name}: {len(lower)} {LOWER_MIM} on {clock}, one expected")
        lower = lower[0]
        if lower.nodes["c0"] != middle:
            raise LayoutError(f"{lower.name}: top plate on {lower.nodes['c0']}, not {middle}")
        upper = [d for d in cell.of_model(UPPER_MIM) if d.nodes["c1"] == middle]
        if len(upper) != 1:
            raise LayoutError(f"{cell.name}: {len(upper)} {UPPER_MIM} on {middle}, one expected")
        upper = upper[0]
        if (lower.w, lower.l) != (upper.w, upper.l):
            raise LayoutError(f"{lower.name} and {upper.name} share a footprint but differ "
                              f"in size ({lower.w} x {lower.l} and {upper.w} x {upper.l} um)")
        result[side] = {"node": upper.nodes["c0"], "lower": lower, "upper": upper}

    a, b = result["A"]["node"], result["B"]["node"]
    if (a, b) != ("A", "B"):
        raise LayoutError(f"{cell.name}: top plates on {a} and {b}, not on the ports A and B")
    for model, source, body in ((NMOS, "IN", "PW"), (PMOS, "OUT", "NW")):
        for side, node, other in (("A", a, b), ("B", b, a)):
            found = [d for d in cell.of_model(model)
                     if d.nodes == {"d": node, "g": other, "s": source, "b": body}]
            if len(found) != 1:
                raise LayoutError(f"{cell.name}: no {model} with d={node} g={other} "
                                  f"s={source} b={body}")
            result[side][model] = found[0]
    return result


# --------------------------------------------------------------------------
# Drawing helpers
# --------------------------------------------------------------------------


def place(parent, child, trans):
    parent.insert(db.DCellInstArray(child.cell_index(), trans))


def moved(ports, trans):
    """Port boxes of a placed cell, in the parent's um."""
    return {name: [(layer, trans * box) for layer, box in boxes] for name, boxes in ports.items()}


def side_of(ports, which):
    """The met1 side of a ring port facing north, south, east or west.

    The lying sides of a ring run over its corners, so the outermost box on
    the east, say, is the narrowest of those that reach furthest east.
    """
    boxes = [box for layer, box in ports]
    pick = {
        "north": lambda box: (round(box.top, 4), -box.height()),
        "south": lambda box: (round(-box.bottom, 4), -box.height()),
        "east":  lambda box: (round(box.right, 4), -box.width()),
        "west":  lambda box: (round(-box.left, 4), -box.width()),
    }[which]
    return max(boxes, key=pick)


def label(cell, layer, box, text):
    centre = box.center()
    cell.shapes(tech.label_layer(cell.layout(), layer)).insert(
        db.DText(text, db.DTrans(db.DVector(tech.snap(centre.x), tech.snap(centre.y)))))


def hull(*boxes):
    return vias.union(boxes)


# --------------------------------------------------------------------------
# Switches
# --------------------------------------------------------------------------

def pair(layout, parent, devices, make, prefix, mirror):
    """Place the A and B transistors of one type side by side.

    With mirror the cells are flipped about x, so the gate pads and drain
    straps face south. The source straps are joined on met1. Returns the
    placed ports keyed by side, and the joined source strap.
    """
    cache = {}
    placed = {}
    left = 0.0
    for side in ("A", "B"):
        device = devices[side]
        key = (device.w, device.l, device.nf)
        if key not in cache:
            name = f"{prefix}_w{device.w:g}_l{device.l:g}_nf{device.nf}".replace(".", "p")
            cache[key] = make(layout, name, device.w, device.l, device.nf)
        cell, ports = cache[key]
        outline = cell.dbbox()
        if mirror:
            trans = db.DTrans(db.DTrans.M0, db.DVector(left - outline.left, 0))
        else:
            trans = db.DTrans(db.DVector(left - outline.left, 0))
        place(parent, cell, trans)
        placed[side] = moved(ports, trans)
        left += outline.width() + DEVICE_GAP

    strap = hull(placed["A"]["s"][0][1], placed["B"]["s"][0][1])
    tech.draw(parent, "met1", strap)
    return placed, strap


def nmos_group(layout, stage):
    """NMOS pair in its isolated p-well and VSS ring, pins facing south."""
    cell = layout.create_cell(CELL + "_nmos")
    placed, strap = pair(layout, cell, {s: stage[s][NMOS] for s in stage},
                         hv_nmos.transistor, "hv_nmos", mirror=True)
    tub, tub_ports = hv_nmos.isolated_well(layout, CELL + "_tub", cell.dbbox())
    place(cell, tub, db.DTrans())
    guard, guard_ports = guard_ring.tap_ring(
        layout, CELL + "_tub_guard", vias.grow(tub.dbbox(), GUARD_CLEARANCE), kind="p")
    place(cell, guard, db.DTrans())
    ports = {"source": [("met1", strap)], "body": tub_ports["body"],
             "wall": tub_ports["wall"], "guard": guard_ports["tie"]}
    return cell, placed, ports, tub_ports["deep"][0][1]


def pmos_group(layout, stage):
    """PMOS pair in its n-well and VSS ring, pins facing north."""
    cell = layout.create_cell(CELL + "_pmos")
    placed, strap = pair(layout, cell, {s: stage[s][PMOS] for s in stage},
                         hv_pmos.transistor, "hv_pmos", mirror=False)
    well, well_ports = hv_pmos.well(layout, CELL + "_well", cell.dbbox())
    place(cell, well, db.DTrans())
    guard, guard_ports = guard_ring.tap_ring(
        layout, CELL + "_well_guard", vias.grow(well.dbbox(), GUARD_CLEARANCE), kind="p")
    place(cell, guard, db.DTrans())
    ports = {"source": [("met1", strap)], "tie": well_ports["tie"], "guard": guard_ports["tie"]}
    return cell, placed, ports, well_ports["well"][0][1]


def drops(placed, device_of, buses):
    """Met2 drop of every gate pad and drain strap to its bus, before drawing."""
    result = []
    for side in ("A", "B"):
        device = device_of[side]
        for pin in ("g", "d"):
            pin_box = placed[side][pin][0][1]
            net = device.nodes[pin]
            bus = buses[net]
            drop = tech.box(pin_box.left, min(pin_box.bottom, bus.bottom),
                            pin_box.left + DROP_WIDTH, max(pin_box.top, bus.top))
            result.append((net, pin_box, drop))
    return result


def plate_outline(mim):
    """The met4 plate of a placed-at-origin capacitor footprint, the largest plate."""
    capm, cap2m = mim["plates"]
    return vias.grow(capm + cap2m, mim_cap.PLATE_ENCLOSURE)


def clear_of(first, second):
    """True if no drop of one group comes within DROP_SPACE of the other's.

    Drops of one net either line up exactly, and then share their via2, or
    keep the same distance, so that no via2 crowds another.
    """
    for net_one, _, one in first:
        for net_two, _, two in second:
            if net_one == net_two and (one.left, one.right) == (two.left, two.right):
                continue
            gap_x = max(two.left - one.right, one.left - two.right)
            gap_y = max(two.bottom - one.top, one.bottom - two.top)
            if gap_x < DROP_SPACE - 1e-9 and gap_y < BUS_GAP - 1e-9:
                return False
    return True


# --------------------------------------------------------------------------
# Stage
# --------------------------------------------------------------------------

def build(layout, cell_netlist):
    stage = topology(cell_netlist)
    node = {side: stage[side]["node"] for side in ("A", "B")}
    top = layout.create_cell(CELL)

    # Capacitor footprints with the top-plate pads facing the channel
    mims = {}
    for side, pads in (("A", {"top": "east", "middle": "north", "bottom": "west"}),
                       ("B", {"top": "west", "middle": "north", "bottom": "east"})):
        lower = stage[side]["lower"]
        cell, ports = mim_cap.mim_cap(layout, f"{CELL}_mim_{side.lower()}",
                                      lower.w, lower.l, mode="series", sides=pads)
        mims[side] = {"cell": cell, "ports": ports, "outline": cell.dbbox(),
                      "plates": mim_cap.plate_boxes(lower.w, lower.l)}

    # Switch groups, NMOS above the buses and PMOS below, in channel um
    # where y = 0 is the height of the top-plate pads
    nmos_cell, nmos, nmos_ports, deep = nmos_group(layout, stage)
    pmos_cell, pmos, pmos_ports, nwell = pmos_group(layout, stage)
    bus_a = tech.box(0, BUS_GAP / 2, 0, BUS_GAP / 2 + BUS_WIDTH)
    bus_b = tech.box(0, -BUS_GAP / 2 - BUS_WIDTH, 0, -BUS_GAP / 2)

    nmos_y = bus_a.top + BAND_CLEARANCE - nmos_cell.dbbox().bottom
    pmos_y = bus_b.bottom - BAND_CLEARANCE - pmos_cell.dbbox().top
    overlap = (deep.bottom + nmos_y) - (nwell.top + pmos_y) - WELL_SPACING
    if overlap < 0:
        nmos_y -= overlap
    nmos_trans = db.DTrans(db.DVector(tech.snap(-nmos_cell.dbbox().center().x), tech.snap(nmos_y)))
    nmos_placed = {side: moved(ports, nmos_trans) for side, ports in nmos.items()}
    buses = {node["A"]: bus_a, node["B"]: bus_b}
    nmos_drops = drops(nmos_placed, {s: stage[s][NMOS] for s in stage}, buses)

    # Slide the PMOS group to the narrowest channel where its drops clear
    # those of the NMOS group
    nmos_outline = nmos_trans * nmos_cell.dbbox()
    pmos_outline = pmos_cell.dbbox()
    best = None
    reach = int((nmos_outline.width() + pmos_outline.width()) / SLIDE_STEP)
    for step in range(-reach, reach + 1):
        x = tech.snap(nmos_outline.left - pmos_outline.left + step * SLIDE_STEP)
        trans = db.DTrans(db.DVector(x, tech.snap(pmos_y)))
        placed = {side: moved(ports, trans) for side, ports in pmos.items()}
        found = drops(placed, {s: stage[s][PMOS] for s in stage}, buses)
        if not clear_of(nmos_drops, found):
            continue
        width = (nmos_outline + trans * pmos_outline).width()
        if best is None or width < best[0] - 1e-9:
            best = (width, trans, found)
    if best is None:
        raise LayoutError("no place for the PMOS pair where its drops clear the NMOS drops")
    _, pmos_trans, pmos_drops = best

    channel = layout.create_cell(CELL + "_switches")
    place(channel, nmos_cell, nmos_trans)
    place(channel, pmos_cell, pmos_trans)
    nmos_ports = moved(nmos_ports, nmos_trans)
    pmos_ports = moved(pmos_ports, pmos_trans)

    # Channel and capacitors side by side. The switch groups may reach into
    # the pad margin of a footprint, under its top-plate pad, but every drop
    # keeps clear of the other pad so that neither bus meets it.
    contents = channel.dbbox()
    tie_x = tech.snap(contents.right + TIE_CLEARANCE)
    channel_right = tie_x + ROUTE_WIDTH + TIE_CLEARANCE
    drop_span = hull(*(drop for _, _, drop in nmos_drops + pmos_drops))
    plates = {side: plate_outline(mims[side]) for side in ("A", "B")}

    a_outline = mims["A"]["outline"]
    a_trans = db.DTrans(db.DVector(-a_outline.left, -a_outline.bottom))
    pad_a = a_trans * mims["A"]["ports"]["top"]
    channel_dx = tech.snap(max((a_trans * plates["A"]).right + PLATE_CLEARANCE - contents.left,
                               pad_a.right + PAD_CLEARANCE - drop_span.left))
    channel_dy = tech.snap(pad_a.center().y)
    channel_trans = db.DTrans(db.DVector(channel_dx, channel_dy))

    b_outline = mims["B"]["outline"]
    pad_b = mims["B"]["ports"]["top"]
    b_dx = tech.snap(max(channel_dx + channel_right + PLATE_CLEARANCE - plates["B"].left,
                         channel_dx + drop_span.right + PAD_CLEARANCE - pad_b.left))
    b_trans = db.DTrans(db.DVector(b_dx, -b_outline.bottom))
    place(top, mims["A"]["cell"], a_trans)
    place(top, mims["B"]["cell"], b_trans)
    place(top, channel, channel_trans)
    mim_ports = {"A": {name: a_trans * box for name, box in mims["A"]["ports"].items()},
                 "B": {name: b_trans * box for name, box in mims["B"]["ports"].items()}}

    def to_top(box):
        return channel_trans * box

    # Drops, buses and top-plate stacks
    spans = {node["A"]: [mim_ports["A"]["top"]], node["B"]: [mim_ports["B"]["top"]]}
    for net, pin_box, drop in nmos_drops + pmos_drops:
        pin_box, drop, bus = to_top(pin_box), to_top(drop), to_top(buses[net])
        vias.via(top, "met1", "met2", pin_box)
        tech.draw(top, "met2", drop)
        vias.via(top, "met2", "met3", tech.box(drop.left, bus.bottom, drop.right, bus.top))
        spans[net].append(drop)
    for side in ("A", "B"):
        vias.stack(top, "met3", "met5", mim_ports[side]["top"])
        bus = to_top(buses[node[side]])
        span = hull(*spans[node[side]])
        tech.draw(top, "met3", tech.box(span.left, bus.bottom, span.right, bus.top))

    # Deep n-well wall to NW, by a met2 line east of the channel. The deep
    # n-well must follow the n-well bias of the stage; on OUT it rose last,
    # below a p-well biased from elsewhere.
    wall_east = to_top(side_of(nmos_ports["wall"], "east"))
    ties_east = to_top(side_of(pmos_ports["tie"], "east"))
    tie = tech.box(channel_dx + tie_x, ties_east.center().y - ROUTE_WIDTH / 2,
                   channel_dx + tie_x + ROUTE_WIDTH, wall_east.center().y + ROUTE_WIDTH / 2)
    tech.draw(top, "met2", tie)
    for side, y in ((wall_east, tie.top - ROUTE_WIDTH), (ties_east, tie.bottom)):
        jog = tech.box(side.left, y, tie.right, y + ROUTE_WIDTH)
        tech.draw(top, "met2", jog)
        vias.via(top, "met1", "met2", tech.box(side.left, jog.bottom, side.right, jog.top))

    # Outer VSS ring
    outer, outer_ports = guard_ring.tap_ring(
        layout, CELL + "_guard", vias.grow(top.dbbox(), OUTER_CLEARANCE), kind="p")
    place(top, outer, db.DTrans())
    ring_north = side_of(outer_ports["tie"], "north")
    ring_south = side_of(outer_ports["tie"], "south")

    # IN north and OUT south across the outer ring on met2
    out_strap = to_top(pmos_ports["source"][0][1])
    for name, strap, edge in (("IN", to_top(nmos_ports["source"][0][1]), ring_north),
                              ("OUT", out_strap, ring_south)):
        middle = tech.snap(strap.center().x)
        stub = tech.box(middle - ROUTE_WIDTH / 2, strap.bottom, middle + ROUTE_WIDTH / 2, strap.top)
        vias.via(top, "met1", "met2", stub)
        route = hull(stub, tech.box(stub.left, edge.bottom, stub.right, edge.top))
        tech.draw(top, "met2", route)
        label(top, "met2", tech.box(route.left, edge.bottom, route.right, edge.top), name)

    # VSS rings joined to the outer ring on met1
    for ports, which, edge in ((nmos_ports, "north", ring_north), (pmos_ports, "south", ring_south)):
        guard = to_top(side_of(ports["guard"], which))
        x = tech.snap(guard.left + GUARD_STRAP)
        tech.draw(top, "met1", hull(tech.box(x, guard.bottom, x + GUARD_STRAP, guard.top),
                               tech.box(x, edge.bottom, x + GUARD_STRAP, edge.top)))

    # Port labels
    label(top, "met3", mim_ports["A"]["bottom"], "CKA")
    label(top, "met3", mim_ports["B"]["bottom"], "CKB")
    label(top, "met5", mim_ports["A"]["top"], "A")
    label(top, "met5", mim_ports["B"]["top"], "B")
    label(top, "met4", mim_ports["A"]["middle"], "MA")
    label(top, "met4", mim_ports["B"]["middle"], "MB")
    label(top, "met1", to_top(side_of(nmos_ports["body"], "west")), "PW")
    label(top, "met1", to_top(side_of(pmos_ports["tie"], "west")), "NW")
    label(top, "met1", side_of(outer_ports["tie"], "west"), "VSS")
    return top


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the pump_stage layout from its netlist.")
    parser.add_argument("--netlist", required=True, help="xschem netlist of pump_stage")
    parser.add_argument("--out", required=True, help="GDS file to write")
    parser.add_argument("--kit", default="sky130")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    try:
        cell_netlist = schematic.read_cell(arguments.netlist, CELL, kit=arguments.kit)
        layout = db.Layout()
        layout.dbu = 0.001
        build(layout, cell_netlist)
    except (schematic.NetlistError, ValueError) as error:
        print(f"pump_stage.py: error: {error}", file=sys.stderr)
        return 1

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
