# --------------------------------------------------------------------------
# test_schematic.py    schematic netlist reader
# --------------------------------------------------------------------------

import math

import pytest

import pump_sizing
from cacboost import schematic
from cacboost.schematic import NetlistError, read_cell


# --------------------------------------------------------------------------
# The exported pump_stage
# --------------------------------------------------------------------------

def test_stage_sizes(stage_netlist):
    cell = read_cell(stage_netlist, "pump_stage")
    assert cell.ports == ["IN", "OUT", "CKA", "CKB", "A", "B", "MA", "MB", "PW", "NW", "VSS"]

    # The switches are those of the sizing, in fingers of at most 4 um
    sized = pump_sizing.load(pump_sizing.SIZING, ("nmos_w", "pmos_w", "switch_l"))
    nmos = cell.of_model("nfet_g5v0d10v5")
    pmos = cell.of_model("pfet_g5v0d10v5")
    for devices, width in ((nmos, sized["nmos_w"]), (pmos, sized["pmos_w"])):
        fingers = math.ceil(width / 4.0 - 1e-9)
        assert [(m.w, m.l, m.nf) for m in devices] == \
            [(pytest.approx(width, abs=0.0025), pytest.approx(sized["switch_l"]), fingers)] * 2
    assert cell.device("MN1").nodes == {"d": "A", "g": "B", "s": "IN", "b": "PW"}
    assert cell.device("MP2").nodes == {"d": "B", "g": "A", "s": "OUT", "b": "NW"}

    # Series pair per branch, top plate first
    assert cell.device("CA1").nodes == {"c0": "MA", "c1": "CKA"}
    assert cell.device("CA2").nodes == {"c0": "A", "c1": "MA"}
    assert cell.device("CB1").nodes == {"c0": "MB", "c1": "CKB"}
    assert cell.device("CB2").nodes == {"c0": "B", "c1": "MB"}


def test_least_sizes_are_accepted(cases):
    cell = read_cell(cases / "stage_least_finger.spice", "pump_stage")
    assert cell.device("MN1").finger_w == pytest.approx(0.42)


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("stage_unknown_device.spice", "unknown device sky130_fd_pr__nfet_01v8"),
    ("stage_narrow_finger.spice",  "0.41 um per finger is below the kit minimum 0.42"),
    ("stage_short_gate.spice",     "length 0.49 um is below the kit minimum 0.5"),
    ("stage_small_plate.spice",    "width 0.99 um per finger is below the kit minimum 1"),
    ("stage_garbled_width.spice",  "W=8u0 is not a plain number"),
    ("stage_cut_off.spice",        "has no .ends"),
])
def test_bad_netlist_is_refused(cases, case, message):
    with pytest.raises(NetlistError, match=message.replace(".", r"\.")):
        read_cell(cases / case, "pump_stage")


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="no schematic netlist"):
        read_cell(tmp_path / "pump_stage.spice", "pump_stage")


def test_missing_cell_is_refused(stage_netlist):
    with pytest.raises(NetlistError, match="no .subckt charge_pump"):
        read_cell(stage_netlist, "charge_pump")


def test_unknown_kit_is_refused(stage_netlist):
    with pytest.raises(NetlistError, match="unknown kit nokit"):
        read_cell(stage_netlist, "pump_stage", kit="nokit")


def test_binary_file_is_refused(tmp_path):
    garbage = tmp_path / "pump_stage.spice"
    garbage.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(NetlistError):
        read_cell(garbage, "pump_stage")


def test_kit_table_names_this_kit_only():
    assert list(schematic.DEVICES) == ["sky130"]
