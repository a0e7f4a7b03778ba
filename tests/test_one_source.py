# --------------------------------------------------------------------------
# test_one_source.py    drawn core devices against the sizing
# --------------------------------------------------------------------------

import math
import shutil
import types
from dataclasses import dataclass

import pytest

import pump_sizing
from cacboost import netlists, resistors, schematic
from cacboost.schematic import NetlistError
from conftest import ROOT

SIZING   = pump_sizing.SIZING
NETLISTS = ROOT / "build" / "xschem"

# Parts the sizing sets that are not drawn yet, so not compared here: the
# feedback divider (divider_r), the regulator's T1 to T4 (t1_w, t1_l, t2_w,
# t2_l), its oscillator capacitor C2 (osc_cap) and the clock driver
# (driver_nmos_w, driver_pmos_w, driver_taper, vdrv_decap). The first_mim_*
# keys are left out too, since one pump_stage cell serves all three stages.
KEYS = ("stages", "halves", "nmos_w", "pmos_w", "switch_l", "stage_cap",
        "stage_mim_units", "stage_mim_side", "out_cap", "out_mim_units", "out_mim_side",
        "bleeder_r", "bleeder_l", "tap_string_r", "pw2_tap_ratio", "pw3_tap_ratio")

NMOS      = "nfet_g5v0d10v5"
PMOS      = "pfet_g5v0d10v5"
LOWER_MIM = "cap_mim_m3_1"
UPPER_MIM = "cap_mim_m3_2"
RESISTOR  = "res_xhigh_po_0p35"

STAGE_PORTS = netlists.STAGE_PORTS
CORE_PORTS  = ("VDD", "VSS", "PH1", "PH2", "VOUT", "VMID", "OUT1", "OUT2",
               "A1", "B1", "A2", "B2", "A3", "B3",
               "PW1", "PW2", "PW3", "NW1", "NW2", "NW3")
BIAS_PORTS  = ("VDD", "VSS", "EN", "VREF", "VDRV", "OUT1", "OUT2", "VOUT", "VMID",
               "A2", "B2", "A3", "B3", "PW2", "PW3", "NW1", "NW2", "NW3", "WELLS_OK")

# Drawing grids of the generators: switch sizes on the kit's 5 nm, plate
# sides on cacboost.netlists' 0.01 um, bleeder lengths on 0.01 um
SIZE_GRID   = 0.005
PLATE_GRID  = netlists.PLATE_GRID
FINGER      = 4.0
BLEEDER_OHM = resistors.SHEET * resistors.LENGTH_GRID / 2 / resistors.effective_width()

# The tap string takes up to three segments an instance, so it holds two
# heads an instance rather than two a segment, about 1.1 kOhm in 21 MOhm
STRING_SHARE = 1e-4
RATIO_SHARE  = 1e-4

HALVES_A_BRANCH = 2
BRANCHES        = "AB"


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

@dataclass
class Row:
    part:      str
    drawn:     float
    sized:     float
    tolerance: float

    @property
    def holds(self):
        return abs(self.drawn - self.sized) <= self.tolerance + 1e-12 * abs(self.sized)

    def __str__(self):
        return f"{self.part}: drawn {self.drawn:.6g}, sized {self.sized:.6g} " \
               f"(within {self.tolerance:.3g})"


def sized(path=SIZING):
    return pump_sizing.load(path, KEYS)


def flat(folder, cell, ports):
    return schematic.flatten_cell(folder / f"{cell}.spice", cell, "xtop",
                                  {port: port.lower() for port in ports})


def plate_capacitance(width, length):
    return netlists.mim_capacitance(types.SimpleNamespace(w=width, l=length))


def series(first, second):
    return 1 / (1 / first + 1 / second)


def grid_share(side):
    """Largest relative capacitance change of a plate side rounded to the grid."""
    return PLATE_GRID / (side + netlists.MIM_EDGE_GROWTH)


def switch_rows(name, devices, model, width, length):
    found = [device for device in devices if device.model == model]
    rows = [Row(f"{name} {model} count", len(found), 2, 0)]
    for device in found:
        label = f"{name} {device.path}"
        rows += [Row(f"{label} W", device.number("w"), width, SIZE_GRID / 2),
                 Row(f"{label} L", device.number("l"), length, SIZE_GRID / 2),
                 Row(f"{label} nf", device.whole("nf"),
                     max(1, math.ceil(width / FINGER - 1e-9)), 0),
                 Row(f"{label} instances", device.count, 1, 0)]
    return rows


def pair_rows(name, devices, top, bottom, units, side, capacitance):
    """A series MIM pair from `top` to `bottom`: its units, plates and capacitance."""
    upper = [device for device in devices
             if device.model == UPPER_MIM and device.nodes["c0"] == top]
    rows = [Row(f"{name} {UPPER_MIM} on {top}", len(upper), 1, 0)]
    if len(upper) != 1:
        return rows
    upper = upper[0]
    lower = [device for device in devices if device.model == LOWER_MIM
             and device.nodes["c0"] == upper.nodes["c1"] and device.nodes["c1"] == bottom]
    rows.append(Row(f"{name} {LOWER_MIM} from {upper.nodes['c1']} to {bottom}",
                    len(lower), 1, 0))
    if len(lower) != 1:
        return rows
    lower = lower[0]

    layers = []
    for device in (upper, lower):
        width, length = device.number("w"), device.number("l")
        label = f"{name} {device.path}"
        rows += [Row(f"{label} W", width, side, PLATE_GRID / 2),
                 Row(f"{label} L", length, side, PLATE_GRID / 2),
                 Row(f"{label} units", device.count, units, 0)]
        layers.append(device.count * plate_capacitance(width, length))
    rows.append(Row(f"{name} series capacitance", series(*layers), capacitance,
                    capacitance * grid_share(side)))
    return rows


def stage_rows(name, devices, nets, values):
    rows = switch_rows(name, devices, NMOS, values["nmos_w"], values["switch_l"])
    rows += switch_rows(name, devices, PMOS, values["pmos_w"], values["switch_l"])
    for branch in BRANCHES:
        rows += pair_rows(f"{name} branch {branch}", devices, nets[branch],
                          nets["CK" + branch], values["stage_mim_units"],
                          values["stage_mim_side"], values["stage_cap"])
    return rows


def stages(folder, values):
    """The stage cell alone and each stage of the core."""
    own = {port: port.lower() for port in STAGE_PORTS}
    rows = stage_rows("pump_stage", flat(folder, "pump_stage", STAGE_PORTS), own, values)
    core = flat(folder, "pump_core", CORE_PORTS)
    instances = {device.path.split(".")[1] for device in core if device.model == NMOS}
    rows.append(Row("pump_core stages", len(instances), values["stages"], 0))
    for k in range(1, int(values["stages"]) + 1):
        prefix = f"xtop.x{k}."
        inside = [device for device in core if device.path.startswith(prefix)]
        clocks = ("ph1", "ph2") if k % 2 else ("ph2", "ph1")
        nets = {"A": f"a{k}", "B": f"b{k}", "CKA": clocks[0], "CKB": clocks[1]}
        rows += stage_rows(f"stage {k}", inside, nets, values)
    return rows


def output(folder, values):
    rows = pair_rows("output_cap", flat(folder, "output_cap", ("TOP", "MID", "BOT")),
                     "top", "bot", values["out_mim_units"], values["out_mim_side"],
                     values["out_cap"])
    core = flat(folder, "pump_core", CORE_PORTS)
    inside = [device for device in core if device.path.startswith("xtop.xout.")]
    rows += pair_rows("pump_core output", inside, "vout", "vss", values["out_mim_units"],
                      values["out_mim_side"], values["out_cap"])
    return rows


def bleeder_lengths(folder):
    """Drawn length of every bleeder half of the core, by instance."""
    core = flat(folder, "pump_core", CORE_PORTS)
    return {device.path: device for device in core
            if device.model == RESISTOR and device.path.count(".") == 1}


def bleeders(folder, values):
    found = bleeder_lengths(folder)
    length = resistors.drawn_length(values["bleeder_r"])
    rows = [Row("bleeder halves", len(found),
                values["stages"] * len(BRANCHES) * HALVES_A_BRANCH, 0)]
    for path, device in sorted(found.items()):
        drawn = device.number("l")
        rows += [Row(f"{path} L", drawn, length, 1e-6),
                 Row(f"{path} resistance", resistors.resistance(drawn), values["bleeder_r"],
                     BLEEDER_OHM),
                 Row(f"{path} instances", device.count, 1, 0)]

    # Two halves across each branch of each stage, one on the top plate
    for k in range(1, int(values["stages"]) + 1):
        for branch in BRANCHES:
            node = f"{branch.lower()}{k}"
            touching = [device for device in found.values() if node in device.nodes.values()]
            middle = [device for device in found.values()
                      if f"xtop.m{node}" in device.nodes.values()]
            rows += [Row(f"bleeders on {node.upper()}", len(touching), 1, 0),
                     Row(f"bleeders on M{node.upper()}", len(middle), HALVES_A_BRANCH, 0)]
    return rows


# --------------------------------------------------------------------------
# Well-bias tap string
# --------------------------------------------------------------------------

def ends(device):
    return device.nodes["r0"], device.nodes["r1"]


def tap_string(devices, top="out2"):
    """The resistor string from `top`: its nodes in order and each node's share.

    The share is the resistance below the node over the whole string, the
    fraction of the top voltage a node holds with the bottom switched to VSS.
    """
    string = [device for device in devices if device.model == RESISTOR]
    nodes, drops, used = [top], [], set()
    while True:
        onward = [device for device in string
                  if device.path not in used and nodes[-1] in ends(device)]
        if not onward:
            break
        if len(onward) > 1:
            raise NetlistError(f"the string from {top} branches at {nodes[-1]}")
        device = onward[0]
        used.add(device.path)
        first, second = ends(device)
        nodes.append(second if first == nodes[-1] else first)
        drops.append(resistors.resistance(device.number("l")) * device.count)
        if nodes[-1] in nodes[:-1]:
            raise NetlistError(f"the string from {top} runs round a loop at {nodes[-1]}")
    if not drops:
        raise NetlistError(f"no res_xhigh_po string starts at {top}")
    total = sum(drops)
    below = [total - sum(drops[:index]) for index in range(len(nodes))]
    return total, {node: share / total for node, share in zip(nodes, below)}


def switched_tap(devices, well, shares, ports):
    """String nodes that reach `well` through MOS channels only, not through a port."""
    channels = [(device.nodes["d"], device.nodes["s"]) for device in devices
                if device.model in (NMOS, PMOS)]
    reached, frontier, seen = set(), [well], {well}
    while frontier:
        node = frontier.pop()
        for drain, source in channels:
            if node not in (drain, source):
                continue
            other = source if node == drain else drain
            if other in seen:
                continue
            seen.add(other)
            if other in shares:
                reached.add(other)
            elif other not in ports:
                frontier.append(other)
    return reached


def taps(folder, values):
    devices = flat(folder, "well_bias", BIAS_PORTS)
    total, shares = tap_string(devices)
    rows = [Row("tap string from OUT2", total, values["tap_string_r"],
                values["tap_string_r"] * STRING_SHARE)]
    rows.append(Row("PW3 on the tap string", "pw3" in shares, True, 0))
    if "pw3" in shares:
        rows.append(Row("PW3 tap ratio", shares["pw3"], values["pw3_tap_ratio"], RATIO_SHARE))
    ports = {port.lower() for port in BIAS_PORTS}
    reached = switched_tap(devices, "pw2", shares, ports)
    rows.append(Row("string nodes switched onto PW2", len(reached), 1, 0))
    if len(reached) == 1:
        rows.append(Row("PW2 tap ratio", shares[reached.pop()], values["pw2_tap_ratio"],
                        RATIO_SHARE))
    return rows


PARTS = {"stages": stages, "output": output, "bleeders": bleeders, "taps": taps}


def misses(part, folder=NETLISTS, values=None):
    return [str(row) for row in PARTS[part](folder, values or sized()) if not row.holds]


# --------------------------------------------------------------------------
# Drawn core against the sizing
# --------------------------------------------------------------------------

@pytest.mark.parametrize("part", PARTS)
def test_drawn_part_follows_the_sizing(part):
    found = misses(part)
    assert not found, "\n".join(found)


def test_sizing_bleeder_length_is_the_drawn_length():
    values = sized()
    found = bleeder_lengths(NETLISTS)
    assert found, "no bleeder in the core"
    for path, device in found.items():
        drawn = device.number("l")
        assert drawn == pytest.approx(values["bleeder_l"], abs=resistors.LENGTH_GRID), (
            f"{path}: drawn L {drawn:.2f} um, sizing bleeder_l {values['bleeder_l']:.2f} um")


# --------------------------------------------------------------------------
# A changed or missing netlist fails
# --------------------------------------------------------------------------

@pytest.fixture
def copied(tmp_path):
    for cell in ("pump_stage", "output_cap", "pump_core", "well_bias"):
        source = NETLISTS / f"{cell}.spice"
        if not source.is_file():
            pytest.fail(f"{source} is missing; make netlists exports it from xschem")
        shutil.copy(source, tmp_path)
    return tmp_path


def change(path, instance, keys, value):
    """Set parameters of one instance line; `value` maps the old number to the new."""
    lines = path.read_text().splitlines()
    changed = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] != [instance]:
            continue
        for position, word in enumerate(words):
            name, _, old = word.partition("=")
            if name.lower() in [key.lower() for key in keys.split()]:
                words[position] = f"{name}={value(float(old)):.4f}"
                changed += 1
        lines[index] = " ".join(words)
        break
    assert changed == len(keys.split()), f"{path}: no {keys} on {instance}"
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("cell, instance, key, part, expected", [
    ("pump_core",  "XMN1",    "W", "stages",   "stage 1 xtop.x1.xmn1 W"),
    ("pump_stage", "XMP2",    "L", "stages",   "pump_stage xtop.xmp2 L"),
    ("pump_core",  "XCB1",    "W", "stages",   "stage 1 branch B xtop.x1.xcb1 W"),
    ("output_cap", "XC2",     "L", "output",   "output_cap xtop.xc2 L"),
    ("pump_core",  "XRBOTA2", "L", "bleeders", "xtop.xrbota2 L"),
])
def test_a_device_one_step_off_fails(copied, cell, instance, key, part, expected):
    # One step of 0.01 um, past the half grid step that each row allows
    assert not misses(part, copied)
    change(copied / f"{cell}.spice", instance, key, lambda old: old + 0.01)
    found = misses(part, copied)
    assert any(row.startswith(expected) for row in found), "\n".join(found) or "no miss"


def test_changed_finger_count_and_units_fail(copied):
    change(copied / "pump_stage.spice", "XMP1", "nf", lambda old: old - 1)
    change(copied / "output_cap.spice", "XC1", "MF m", lambda old: old - 1)
    stage_found = misses("stages", copied)
    output_found = misses("output", copied)
    assert any(row.startswith("pump_stage xtop.xmp1 nf") for row in stage_found)
    assert any(row.startswith("output_cap xtop.xc1 units") for row in output_found)
    assert any(row.startswith("output_cap series capacitance") for row in output_found)


@pytest.mark.parametrize("offset, holds", [(0.1, True), (0.5, False)])
def test_tap_segment_just_inside_and_just_past(copied, offset, holds):
    # 0.1 um more of the bottom segment adds 0.74 kOhm, within the 2.1 kOhm
    # and 1e-4 of ratio allowed; 0.5 um adds 3.7 kOhm and 1.6e-4 of ratio
    change(copied / "well_bias.spice", "XRTPWC1", "L", lambda old: old + offset)
    found = misses("taps", copied)
    assert (not found) == holds, "\n".join(found)
    if not holds:
        assert any(row.startswith("PW2 tap ratio") for row in found)


def test_a_doubled_tap_segment_fails(copied):
    change(copied / "well_bias.spice", "XRTPWC1", "L", lambda old: 2 * old)
    found = misses("taps", copied)
    assert any(row.startswith("tap string from OUT2") for row in found)
    assert any(row.startswith("PW2 tap ratio") for row in found)


@pytest.mark.parametrize("cell, part", [("pump_stage", "stages"), ("output_cap", "output"),
                                        ("pump_core", "bleeders"), ("well_bias", "taps")])
def test_a_missing_netlist_fails(copied, cell, part):
    (copied / f"{cell}.spice").unlink()
    with pytest.raises(NetlistError, match=f"no schematic netlist at .*{cell}.spice"):
        misses(part, copied)


def test_a_sizing_without_a_key_fails(tmp_path):
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is missing; make sizing writes it")
    broken = tmp_path / "pump_params.json"
    broken.write_text(SIZING.read_text().replace('"pw3_tap_ratio"', '"pw3_ratio"', 1))
    with pytest.raises(pump_sizing.SizingError, match="no pw3_tap_ratio"):
        sized(broken)
