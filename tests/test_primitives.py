# --------------------------------------------------------------------------
# test_primitives.py    MOS, tub and ring primitives drawn on their own
# --------------------------------------------------------------------------

import klayout.db as db
import pytest

import guard_ring
import hv_nmos
import hv_pmos
import tech


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(tech.layer(layout, name))).merged()


def um(box):
    """A um box as a database-unit region."""
    return db.Region(box.to_itype(0.001))


def assert_ports_on_metal(cell, ports):
    for name, boxes in ports.items():
        for layer, box in boxes:
            if layer not in tech.LABEL:
                continue
            assert (um(box) - region(cell, layer)).is_empty(), f"port {name} off {layer}"


# --------------------------------------------------------------------------
# Transistors
# --------------------------------------------------------------------------

@pytest.mark.parametrize("make, implant", [
    (hv_nmos.transistor, "nsdm"),
    (hv_pmos.transistor, "psdm"),
])
@pytest.mark.parametrize("w, l, nf", [(8, 0.5, 2), (16, 0.5, 4), (3, 1.0, 1)])
def test_gate_area_and_ports(make, implant, w, l, nf):
    layout = new_layout()
    cell, ports = make(layout, "device", w, l, nf)
    gates = region(cell, "poly") & region(cell, "diff")
    assert gates.count() == nf
    assert gates.area() * 1e-6 == pytest.approx(w * l, rel=1e-3)
    assert (region(cell, "diff") - region(cell, implant)).is_empty()
    assert (region(cell, "diff") - region(cell, "hvi")).is_empty()
    assert sorted(ports) == ["d", "g", "s"]
    assert_ports_on_metal(cell, ports)


def test_narrow_finger_is_refused():
    with pytest.raises(ValueError, match="below 0.42 um"):
        hv_nmos.transistor(new_layout(), "device", 1.0, 0.5, 3)


def test_uneven_split_stays_within_a_percent():
    layout = new_layout()
    cell, _ = hv_nmos.transistor(layout, "device", 1.3, 0.6, 3)
    gates = region(cell, "poly") & region(cell, "diff")
    assert gates.area() * 1e-6 == pytest.approx(1.3 * 0.6, rel=0.01)


def test_short_gate_is_refused():
    with pytest.raises(ValueError, match="hvpoly.13"):
        hv_pmos.transistor(new_layout(), "device", 4.0, 0.35, 1)


# --------------------------------------------------------------------------
# Rings and wells
# --------------------------------------------------------------------------

@pytest.mark.parametrize("kind, implant", [("p", "psdm"), ("n", "nsdm")])
def test_tap_ring_is_closed_around_its_box(kind, implant):
    layout = new_layout()
    inner = tech.box(0, 0, 10, 6)
    cell, ports = guard_ring.tap_ring(layout, "ring", inner, kind=kind)
    tap = region(cell, "tap")
    assert tap.count() == 1
    assert tap.holes().count() == 1
    assert (um(inner) - tap.holes()).is_empty()
    assert (tap - region(cell, implant)).is_empty()
    assert not region(cell, "licon").is_empty()
    assert len(ports["tie"]) == 4
    assert_ports_on_metal(cell, ports)


def test_tub_walls_its_deep_nwell():
    layout = new_layout()
    device, _ = hv_nmos.transistor(layout, "device", 8, 0.5, 2)
    tub, ports = hv_nmos.isolated_well(layout, "tub", device.dbbox())
    deep = region(tub, "dnwell")
    nwell = region(tub, "nwell")
    assert deep.count() == 1
    # nwell.5 and nwell.6 of the kit's rules, 0.4 um outside and 1.03 um inside
    band = deep.sized(400) - deep.sized(-1030)
    assert (band - nwell).is_empty()
    assert (um(device.dbbox()) - nwell.holes()).is_empty()
    assert sorted(ports) == ["body", "deep", "wall"]
    assert_ports_on_metal(tub, ports)


def test_pmos_well_holds_its_tie_ring():
    layout = new_layout()
    device, _ = hv_pmos.transistor(layout, "device", 16, 0.5, 4)
    well, ports = hv_pmos.well(layout, "well", device.dbbox())
    nwell = region(well, "nwell")
    assert nwell.count() == 1
    assert (region(well, "tap") - nwell).is_empty()
    assert (region(well, "nwell") - region(well, "hvi")).is_empty()
    assert_ports_on_metal(well, ports)
