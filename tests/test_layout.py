# --------------------------------------------------------------------------
# test_layout.py    pump_stage layout generator against its netlist
# --------------------------------------------------------------------------

import os
import subprocess
import sys

import klayout.db as db
import pytest

import tech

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


def test_gate_and_plate_areas_follow_the_netlist(stage_layout):
    top = stage_layout.cell("pump_stage")
    # Two NMOS of 8 um x 0.5 um and two PMOS of 16 um x 0.5 um
    gates = area(top, stage_layout, "poly", "diff")
    assert gates == pytest.approx(2 * 8 * 0.5 + 2 * 16 * 0.5, rel=1e-3)
    # Two plates of 49.8 um x 49.8 um on each MIM layer
    assert area(top, stage_layout, "capm") == pytest.approx(2 * 49.8 * 49.8, rel=1e-3)
    assert area(top, stage_layout, "cap2m") == pytest.approx(2 * 49.8 * 49.8, rel=1e-3)


def test_changed_width_reaches_the_layout(root, stage_netlist, tmp_path):
    wider = tmp_path / "pump_stage.spice"
    wider.write_text(stage_netlist.read_text().replace("W=8 nf=2", "W=10 nf=2"))
    out = tmp_path / "pump_stage.gds"
    run = generate(root, wider, out)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(out))
    gates = area(layout.cell("pump_stage"), layout, "poly", "diff")
    assert gates == pytest.approx(2 * 10 * 0.5 + 2 * 16 * 0.5, rel=1e-3)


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
