# --------------------------------------------------------------------------
# test_layout.py    pump_stage layout generator against its netlist
# --------------------------------------------------------------------------

import os
import subprocess
import sys

import klayout.db as db
import pytest

import tech
from cacboost import schematic

PORTS = ["IN", "OUT", "CKA", "CKB", "A", "B", "MA", "MB", "PW", "NW", "VSS"]


def generate(root, netlist, out, *extra):
    return subprocess.run(
        [sys.executable, str(root / "layout" / "pump_stage.py"),
         "--netlist", str(netlist), "--out", str(out), *extra],
        capture_output=True, text=True, timeout=120,
        env=dict(os.environ, PYTHONPATH=str(root)))


def area(cell, layout, *names):
    """Area in um2 of the overlap of drawing layers, flattened."""
    region = None
    for name in names:
        shapes = db.Region(cell.begin_shapes_rec(tech.layer(layout, name)))
        region = shapes if region is None else region & shapes
    return region.merged().area() * layout.dbu ** 2


@pytest.fixture(scope="module")
def stage_layout(tmp_path_factory):
    from conftest import ROOT
    netlist = ROOT / "build" / "xschem" / "pump_stage.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; make check exports it from xschem first")
    out = tmp_path_factory.mktemp("layout") / "pump_stage.gds"
    run = generate(ROOT, netlist, out)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(out))
    return layout


# --------------------------------------------------------------------------
# Connectivity
# --------------------------------------------------------------------------

METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]

# A via3 on capm and a via4 on cap2m reach the top plate of a MIM, not the
# metal under it, so those vias are split from the plain ones.
JOINS = [("ntap", "licon"), ("ptap", "licon"), ("licon", "li1"), ("li1", "mcon"),
         ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"),
         ("via2", "met3"), ("met3", "via3_metal"), ("via3_metal", "met4"),
         ("capm", "via3_plate"), ("via3_plate", "met4"), ("met4", "via4_metal"),
         ("via4_metal", "met5"), ("cap2m", "via4_plate"), ("via4_plate", "met5")]


def flat_copy(layout):
    """A flattened copy of the pump_stage cell, to probe or to edit."""
    source = layout.cell("pump_stage")
    if source is None:
        raise ValueError("the layout holds no pump_stage cell")
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell("pump_stage")
    top.copy_tree(source)
    top.flatten(True)
    return flat, top


def flat_region(layout, top, name):
    return db.Region(top.begin_shapes_rec(tech.layer(layout, name)))


def wall_nets(layout):
    """Port labels on the net of the n+ taps in the deep n-well wall.

    The NMOS tub is the only place where an n+ tap meets deep n-well. Fails
    on a layout without those taps, with a port unlabelled, or with the
    taps split over more than one net.
    """
    flat, top = flat_copy(layout)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    layers = {name: l2n.make_layer(tech.layer(flat, name), name)
              for name in ["dnwell", "tap", "nsdm", "psdm", "licon", "mcon", "via", "via2",
                           "via3", "via4", "capm", "cap2m"] + METALS}
    derived = {"ntap":       layers["tap"] & layers["nsdm"],
               "ptap":       layers["tap"] & layers["psdm"],
               "via3_metal": layers["via3"] - layers["capm"],
               "via3_plate": layers["via3"] & layers["capm"],
               "via4_metal": layers["via4"] - layers["cap2m"],
               "via4_plate": layers["via4"] & layers["cap2m"]}
    for name, region in derived.items():
        l2n.register(region, name)
    layers.update(derived)
    for name in ["ntap", "ptap", "capm", "cap2m"] + METALS:
        l2n.connect(layers[name])
    for lower, upper in JOINS:
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    # Labelled nets
    labels = {}
    for metal in METALS:
        for shape in top.shapes(tech.label_layer(flat, metal)).each():
            if shape.is_text():
                net = l2n.probe_net(layers[metal], shape.text.trans.disp.to_dtype(flat.dbu))
                if net is not None:
                    labels[shape.text.string] = net.cluster_id
    unlabelled = [port for port in PORTS if port not in labels]
    if unlabelled:
        raise ValueError(f"ports without a label on metal: {' '.join(unlabelled)}")

    # Net of the wall taps
    wall = layers["ntap"].interacting(layers["dnwell"])
    if wall.is_empty():
        raise ValueError("no n+ tap lies in deep n-well")
    circuit = l2n.netlist().circuit_by_name("pump_stage")
    nets = {net.cluster_id for net in circuit.each_net()
            if not l2n.shapes_of_net(net, layers["ntap"], True).interacting(wall).is_empty()}
    if len(nets) != 1:
        raise ValueError(f"the wall taps lie on {len(nets)} nets")
    return sorted(port for port, net in labels.items() if net in nets)


# --------------------------------------------------------------------------
# Drawn cell
# --------------------------------------------------------------------------

def test_ports_are_labelled_on_metal(stage_layout):
    top = stage_layout.cell("pump_stage")
    assert top is not None
    found = {}
    for metal in tech.LABEL:
        label_index = tech.label_layer(stage_layout, metal)
        metal_shapes = db.Region(top.begin_shapes_rec(tech.layer(stage_layout, metal)))
        for shape in top.shapes(label_index).each():
            if shape.is_text():
                point = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1,
                                         shape.text.x + 1, shape.text.y + 1))
                found[shape.text.string] = not (point & metal_shapes).is_empty()
    assert sorted(found) == sorted(PORTS)
    assert all(found.values()), found


def drawn_sizes(netlist):
    """Gate area of the switches and plate area of each MIM layer in the netlist, um2."""
    cell = schematic.read_cell(netlist, "pump_stage")
    gates = sum(device.w * device.l for device in cell.devices
                if device.model.endswith("fet_g5v0d10v5"))
    plates = {model: sum(device.w * device.l for device in cell.of_model(model))
              for model in ("cap_mim_m3_1", "cap_mim_m3_2")}
    return gates, plates


def test_gate_and_plate_areas_follow_the_netlist(stage_layout, stage_netlist):
    top = stage_layout.cell("pump_stage")
    gates, plates = drawn_sizes(stage_netlist)
    assert area(top, stage_layout, "poly", "diff") == pytest.approx(gates, rel=1e-3)
    assert area(top, stage_layout, "capm") == pytest.approx(plates["cap_mim_m3_1"], rel=1e-3)
    assert area(top, stage_layout, "cap2m") == pytest.approx(plates["cap_mim_m3_2"], rel=1e-3)


def test_changed_width_reaches_the_layout(root, stage_netlist, tmp_path):
    # Each NMOS 2 um wider in the same fingers
    cell = schematic.read_cell(stage_netlist, "pump_stage")
    nmos = cell.device("MN1")
    old, new = f"W={nmos.w:g} nf={nmos.nf}", f"W={nmos.w + 2:g} nf={nmos.nf}"
    lines = [line.replace(old, new) if line.startswith("XMN") else line
             for line in stage_netlist.read_text().splitlines()]
    wider = tmp_path / "pump_stage.spice"
    wider.write_text("\n".join(lines) + "\n")
    gates, _ = drawn_sizes(wider)
    assert gates == pytest.approx(drawn_sizes(stage_netlist)[0] + 2 * 2 * nmos.l)
    out = tmp_path / "pump_stage.gds"
    run = generate(root, wider, out)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(out))
    assert area(layout.cell("pump_stage"), layout, "poly", "diff") == pytest.approx(gates, rel=1e-3)


# --------------------------------------------------------------------------
# Deep n-well tie
# --------------------------------------------------------------------------

TIE_WIDTH = 400   # dbu, met2 of a rerouted tie


def cut_from_nw(layout, top):
    """Remove the vias that join met2 to the PMOS n-well ties."""
    ntap = flat_region(layout, top, "tap") & flat_region(layout, top, "nsdm")
    ties = flat_region(layout, top, "met1").interacting(
        ntap.not_interacting(flat_region(layout, top, "dnwell")))
    shapes = top.shapes(tech.layer(layout, "via"))
    cut = [shape for shape in shapes.each()
           if not db.Region(shape.polygon).interacting(ties).is_empty()]
    assert cut, "no via on the PMOS n-well ties"
    for shape in cut:
        shapes.erase(shape)


def run_to_out(layout, top):
    """Join the met2 line of the wall tie to the OUT route below the PMOS group."""
    ntap = flat_region(layout, top, "tap") & flat_region(layout, top, "nsdm")
    wall = flat_region(layout, top, "met1").interacting(
        ntap.interacting(flat_region(layout, top, "dnwell")))
    met2 = flat_region(layout, top, "met2")
    line = met2.interacting(flat_region(layout, top, "via").interacting(wall)).bbox()
    out = [shape.text for shape in top.shapes(tech.label_layer(layout, "met2")).each()
           if shape.is_text() and shape.text.string == "OUT"]
    assert len(out) == 1
    point = out[0].trans.disp
    route = met2.interacting(db.Region(db.Box(point.x - 1, point.y - 1,
                                              point.x + 1, point.y + 1))).bbox()
    y = route.center().y
    shapes = top.shapes(tech.layer(layout, "met2"))
    shapes.insert(db.Box(route.left, y, line.right, y + TIE_WIDTH))
    shapes.insert(db.Box(line.right - TIE_WIDTH, y, line.right, line.bottom + TIE_WIDTH))


def test_deep_nwell_wall_is_tied_to_nw(stage_layout):
    assert wall_nets(stage_layout) == ["NW"]


@pytest.mark.parametrize("edits, expected", [
    ((cut_from_nw, run_to_out), ["OUT"]),
    ((run_to_out,),             ["NW", "OUT"]),
    ((cut_from_nw,),            []),
], ids=["moved_to_out", "shorted_to_out", "floating"])
def test_rerouted_wall_tie_is_caught(stage_layout, edits, expected):
    layout, top = flat_copy(stage_layout)
    for edit in edits:
        edit(layout, top)
    assert wall_nets(layout) == expected


def test_wall_check_needs_the_cell(stage_layout):
    layout, top = flat_copy(stage_layout)
    top.name = "other"
    with pytest.raises(ValueError, match="no pump_stage cell"):
        wall_nets(layout)


def test_wall_check_needs_the_deep_nwell(stage_layout):
    layout, top = flat_copy(stage_layout)
    top.shapes(tech.layer(layout, "dnwell")).clear()
    with pytest.raises(ValueError, match="no n. tap lies in deep n-well"):
        wall_nets(layout)


def test_wall_check_needs_one_net(stage_layout):
    layout, top = flat_copy(stage_layout)

    # Stray n+ tap in a free spot of the deep n-well
    taken = db.Region()
    for name in ("tap", "diff", "poly", "licon", "li1"):
        taken += flat_region(layout, top, name)
    free = (flat_region(layout, top, "dnwell") - taken.sized(100)).sized(-150)
    assert not free.is_empty()
    corner = next(next(free.each()).each_point_hull())
    stray = db.Box(corner.x - 100, corner.y - 100, corner.x + 100, corner.y + 100)
    top.shapes(tech.layer(layout, "tap")).insert(stray)
    top.shapes(tech.layer(layout, "nsdm")).insert(stray)
    with pytest.raises(ValueError, match="the wall taps lie on 2 nets"):
        wall_nets(layout)


def test_wall_check_needs_every_label(stage_layout):
    layout, top = flat_copy(stage_layout)
    texts = top.shapes(tech.label_layer(layout, "met1"))
    for shape in [shape for shape in texts.each() if shape.text.string == "NW"]:
        texts.erase(shape)
    with pytest.raises(ValueError, match="without a label on metal: NW"):
        wall_nets(layout)


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("stage_unknown_device.spice", "unknown device sky130_fd_pr__nfet_01v8"),
    ("stage_narrow_finger.spice",  "below the kit minimum"),
    ("stage_garbled_width.spice",  "is not a plain number"),
    ("stage_cut_off.spice",        "has no .ends"),
])
def test_bad_netlist_stops_the_generator(root, cases, tmp_path, case, message):
    out = tmp_path / "pump_stage.gds"
    run = generate(root, cases / case, out)
    assert run.returncode != 0
    assert message in run.stderr
    assert not out.exists()


def test_missing_netlist_stops_the_generator(root, tmp_path):
    out = tmp_path / "pump_stage.gds"
    run = generate(root, tmp_path / "absent.spice", out)
    assert run.returncode != 0
    assert "no schematic netlist" in run.stderr
    assert not out.exists()


def test_unknown_kit_stops_the_generator(root, stage_netlist, tmp_path):
    out = tmp_path / "pump_stage.gds"
    run = generate(root, stage_netlist, out, "--kit", "nokit")
    assert run.returncode != 0
    assert "unknown kit nokit" in run.stderr
    assert not out.exists()
