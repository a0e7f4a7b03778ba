# --------------------------------------------------------------------------
# test_junctions.py    well junctions read from the drawn stage
# --------------------------------------------------------------------------

import math

import klayout.db as db
import pytest

import hv_nmos
import pump_stage
import tech
from cacboost import schematic
from cacboost.netlists import Corner, Deck, SimulationError, deck_head, run_deck
from pumpbench import junctions
from pumpbench.junctions import JunctionError, Outline, StageWells

KIT = {
    # name     kit subcircuit                                    js           jsw
    "pw2dn":  ("sky130_fd_pr__model__parasitic__diode_pw2dn",    1.4693e-17,  7.41e-18),
    "ps2dn":  ("sky130_fd_pr__model__parasitic__diode_ps2dn",    6.1049e-17,  8.1115e-16),
    "nw2ps":  ("sky130_fd_pr__model__parasitic__diode_pd2nw",    4.21e-18,    4.94e-18),
}
EMISSION = 1.0791

# Junction sizes of the model equivalence decks, area um2 and perimeter um,
# those of the stage as first drawn with 8 um and 16 um switches
DRAWN = {"pw2dn": (86.3744, 37.2), "ps2dn": (156.1344, 50.0), "nw2ps": (106.3392, 42.16)}


# --------------------------------------------------------------------------
# Layouts
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def stage_gds(tmp_path_factory, stage_netlist):
    layout = db.Layout()
    layout.dbu = 0.001
    pump_stage.build(layout, schematic.read_cell(stage_netlist, "pump_stage"))
    path = tmp_path_factory.mktemp("stage") / "pump_stage.gds"
    layout.write(str(path))
    return path


def write_gds(path, shapes, cell="pump_stage"):
    """A GDS file of one cell holding boxes (left, bottom, right, top, um) by layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, boxes in shapes.items():
        for box in boxes:
            tech.draw(top, name, db.DBox(*box))
    layout.write(str(path))
    return path


def wall(left, bottom, right, top, outside=0.5, inside=1.1):
    """n-well ring over the edge of a deep n-well box."""
    outer = (left - outside, bottom - outside, right + outside, top + outside)
    return [(outer[0], outer[1], outer[2], bottom + inside),
            (outer[0], top - inside, outer[2], outer[3]),
            (outer[0], bottom + inside, left + inside, top - inside),
            (right - inside, bottom + inside, outer[2], top - inside)]


TUB_CASE = {"dnwell": [(0, 0, 10, 10)], "nwell": wall(0, 0, 10, 10) + [(20, 0, 25, 4)]}


# --------------------------------------------------------------------------
# Well reader
# --------------------------------------------------------------------------

# Hand measure of the drawn stage from the generators' dimensions, um, for
# switches of nf fingers of f um by L um.
# A switch cell runs across x from the gate pad at -(0.20 + 0.40) = -0.60 to
#   the end of its diffusion, (nf + 1) x 0.31 + nf x L, plus the hvi margin
#   of 0.18 (NMOS) or the finger n-well margin of 0.40 (PMOS). Across y it
#   runs from the source strap at -(0.30 + 0.32) = -0.62 to the drain strap
#   at f + 0.80 + 0.32. A pair is two cells with 1.00 between them.
# Tub: p-well = NMOS pair + 2 x (0.50 body clearance + 0.41 tap + 0.70 wall
#   clearance) each way. The deep n-well reaches 1.60 - 0.50 = 1.10 further
#   and the wall 0.50 beyond it.
# n-well = PMOS pair + 2 x (0.50 tie clearance + 0.41 tap + 0.40 margin).
# At 4 um NMOS in one finger and 8 um PMOS in two, L 0.5 um: the NMOS cell
#   is 0.60 + 1.12 + 0.18 = 1.90 by 5.74, the pair 4.80 wide, the p-well
#   8.02 x 8.96 = 71.86 um2 with 33.96 um of perimeter, the deep n-well
#   10.22 x 11.16 = 114.06 um2 and 42.76 um, the tub 11.22 x 12.16 =
#   136.44 um2 and 46.76 um. The PMOS cell is 0.60 + 1.93 + 0.40 = 2.93 by
#   5.74, the pair 6.86 wide, the n-well 9.48 x 8.36 = 79.25 um2 and
#   35.68 um. make junctions gave the same four from the drawn stage.
def rectangle(width, height):
    return width * height, 2 * (width + height)


def hand_measure(netlist):
    cell = schematic.read_cell(netlist, "pump_stage")
    pairs = {}
    for model, margin in (("nfet_g5v0d10v5", 0.18), ("pfet_g5v0d10v5", 0.40)):
        devices = cell.of_model(model)
        assert len({(device.w, device.l, device.nf) for device in devices}) == 1, model
        device = devices[0]
        width = 0.60 + (device.nf + 1) * 0.31 + device.nf * device.l + margin
        height = 0.62 + device.finger_w + 0.80 + 0.32
        pairs[model] = (2 * width + 1.00, height)
    nmos_width, nmos_height = pairs["nfet_g5v0d10v5"]
    pmos_width, pmos_height = pairs["pfet_g5v0d10v5"]
    tub_margin, well_margin = 2 * (0.50 + 0.41 + 0.70), 2 * (0.50 + 0.41 + 0.40)
    p_well = (nmos_width + tub_margin, nmos_height + tub_margin)
    deep = (p_well[0] + 2 * 1.10, p_well[1] + 2 * 1.10)
    return {
        "deep":   rectangle(*deep),
        "p_well": rectangle(*p_well),
        "tub":    rectangle(deep[0] + 2 * 0.50, deep[1] + 2 * 0.50),
        "n_well": rectangle(pmos_width + well_margin, pmos_height + well_margin),
    }


def test_hand_measure_at_the_sizing_switches(tmp_path):
    netlist = tmp_path / "pump_stage.spice"
    mos = ("sky130_fd_pr__{kind}fet_g5v0d10v5 W={width} L=0.5 nf={fingers}")
    netlist.write_text("\n".join([
        ".subckt pump_stage IN OUT CKA CKB A B MA MB PW NW VSS",
        "XMN1 A B IN PW " + mos.format(kind="n", width=4, fingers=1),
        "XMN2 B A IN PW " + mos.format(kind="n", width=4, fingers=1),
        "XMP1 A B OUT NW " + mos.format(kind="p", width=8, fingers=2),
        "XMP2 B A OUT NW " + mos.format(kind="p", width=8, fingers=2),
        ".ends"]) + "\n")
    found = hand_measure(netlist)
    assert found["p_well"] == pytest.approx((8.02 * 8.96, 33.96))
    assert found["deep"] == pytest.approx((10.22 * 11.16, 42.76))
    assert found["tub"] == pytest.approx((11.22 * 12.16, 46.76))
    assert found["n_well"] == pytest.approx((9.48 * 8.36, 35.68))


def test_drawn_wells_match_the_hand_measure(stage_gds, stage_netlist):
    wells = junctions.stage_wells(stage_gds)
    for name, (area, perimeter) in hand_measure(stage_netlist).items():
        found = getattr(wells, name)
        assert found.area == pytest.approx(area, rel=0.01), name
        assert found.perimeter == pytest.approx(perimeter, rel=0.01), name
    assert len(wells.n_wells) == 1
    assert not wells.provisional


def test_one_tub_and_one_well_are_read(tmp_path):
    wells = junctions.stage_wells(write_gds(tmp_path / "case.gds", TUB_CASE))
    assert wells.deep == Outline(100.0, 40.0)
    assert wells.p_well == Outline(60.84, 31.2)          # 7.8 um square
    assert wells.tub == Outline(121.0, 44.0)
    assert wells.n_wells == (Outline(20.0, 18.0),)


@pytest.mark.parametrize("extra", [[(20, 0, 25, 4), (30, 0, 33, 2)],
                                   [(30, 0, 33, 2), (20, 0, 25, 4)]])
def test_pmos_wells_are_summed_in_either_order(tmp_path, extra):
    case = {"dnwell": TUB_CASE["dnwell"], "nwell": wall(0, 0, 10, 10) + extra}
    wells = junctions.stage_wells(write_gds(tmp_path / "case.gds", case))
    assert wells.n_wells == (Outline(20.0, 18.0), Outline(6.0, 10.0))
    assert wells.n_well == Outline(26.0, 28.0)


BAD_LAYOUTS = [
    ({"nwell": [(20, 0, 25, 4)]},                                      "no deep n-well"),
    ({"dnwell": [(0, 0, 10, 10), (40, 0, 50, 10)],
      "nwell": wall(0, 0, 10, 10) + [(20, 0, 25, 4)]},                 "2 deep n-wells"),
    ({"dnwell": [(0, 0, 10, 10)], "nwell": wall(0, 0, 10, 10)},        "no PMOS n-well"),
    ({"dnwell": [(0, 0, 10, 10)], "nwell": [(-1, -1, 11, 11), (20, 0, 25, 4)]},
                                                                       "no isolated p-well"),
]


@pytest.mark.parametrize("shapes, message", BAD_LAYOUTS)
def test_bad_layouts_fail(tmp_path, shapes, message):
    with pytest.raises(JunctionError, match=message):
        junctions.stage_wells(write_gds(tmp_path / "case.gds", shapes))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(JunctionError, match="no GDS file"):
        junctions.stage_wells(tmp_path / "absent.gds")


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(JunctionError, match="cannot read"):
        junctions.stage_wells(path)


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "case.gds", TUB_CASE, cell="other")
    with pytest.raises(JunctionError, match="no cell pump_stage"):
        junctions.stage_wells(path)


# --------------------------------------------------------------------------
# Model text
# --------------------------------------------------------------------------

def kit_text():
    return junctions.kit_library().read_text()


def edited_kit(tmp_path, subcircuit, old, new):
    """A copy of the kit file with one text of one subcircuit replaced."""
    text = kit_text()
    start = text.index(f".subckt  {subcircuit} ")
    end = text.index(".ends", start)
    assert old in text[start:end], (subcircuit, old)
    library = tmp_path / "models_diodes.spice"
    library.write_text(text[:start] + text[start:end].replace(old, new, 1) + text[end:])
    return library


def test_model_text_opens_with_its_origin():
    text = junctions.junction_models()
    head = text.splitlines()[:3]
    assert all(line.startswith("*") for line in head)
    assert "generated" in head[0] and str(junctions.kit_library()) in head[1]
    for name in KIT:
        for part in ("bottom", "side"):
            assert f".model junction_{name}_{part} d" in text
    assert "rs" not in {line.split()[1] for line in text.splitlines() if line.startswith("+")}


def test_sidewall_temperature_follows_ns(tmp_path):
    library = edited_kit(tmp_path, KIT["pw2dn"][0], "+ eg = 1.17", "+ eg = 1.17\n+ ns = 2.0")
    models = junctions.junction_models(library)
    side = models[models.index(".model junction_pw2dn_side"):]
    assert f"+ eg    = {1.17 * EMISSION / 2.0:.12g}\n" in side
    assert f"+ xti   = {3.0 * EMISSION / 2.0:.12g}\n" in side


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(JunctionError, match="cannot read"):
        junctions.junction_models(tmp_path / "models_diodes.spice")


def test_kit_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(JunctionError, match="PDK_ROOT"):
        junctions.junction_models()


GARBLED = [
    # junction  text               replaced by                        message
    ("ps2dn",   ".subckt  sky130_fd_pr__model__parasitic__diode_ps2dn ",
                ".subckt  sky130_fd_pr__model__parasitic__diode_ps2dx ", "no subcircuit"),
    ("pw2dn",   "+ jsw = 7.41e-018\n",   "",                              "lacks jsw"),
    ("nw2ps",   "+ eg = 1.17",           "+ eg = {1.17*x}",               "not a plain number"),
    ("nw2ps",   "+ cjsw = {",            "+ cjsw {",                      "not key = value"),
    ("nw2ps",   "+ mjsw = 0.2433",       "+ mjsw = 0.2433\n+ mjsw = 0.3", "mjsw twice"),
]


@pytest.mark.parametrize("junction, old, new, message", GARBLED)
def test_garbled_card_fails(tmp_path, junction, old, new, message):
    library = edited_kit(tmp_path, KIT[junction][0], old, new)
    with pytest.raises(JunctionError, match=message):
        junctions.junction_models(library)


# --------------------------------------------------------------------------
# Models against the kit in ngspice
# --------------------------------------------------------------------------

CURRENT_BIAS     = (-1.0, 0.3, 0.5, 0.65)
CAPACITANCE_BIAS = (0.0, -1.0)


@pytest.mark.parametrize("temperature", [-40.0, 27.0, 125.0])
def test_split_models_match_the_kit(tmp_path, temperature):
    # gmin is set near zero, since the split junction would carry it twice
    lines = deck_head(f"junctions against the kit at {temperature:g} C",
                      Corner(temp=temperature))
    lines += [".option gmin=1e-30", junctions.junction_models()]
    saves, currents, capacitances = [], [], []
    for name, (subcircuit, _, _) in KIT.items():
        area, perimeter = DRAWN[name]
        for index, bias in enumerate(sorted(set(CURRENT_BIAS + CAPACITANCE_BIAS))):
            for kind in ("kit", "split"):
                node = f"{kind}_{name}_{index}"
                lines.append(f"V{node} {node} 0 DC {bias} AC 1")
                if kind == "kit":
                    lines.append(f"X{node} {node} 0 {subcircuit} area={area} perim={perimeter}")
                    probes = [f"@d.x{node}.d{subcircuit}[id]"]
                else:
                    lines += [f"DB{node} {node} 0 junction_{name}_bottom area={area}",
                              f"DS{node} {node} 0 junction_{name}_side area={perimeter}"]
                    probes = [f"@db{node}[id]", f"@ds{node}[id]"]
                if bias in CURRENT_BIAS:
                    saves += probes
                    currents.append((f"i_{node}", " + ".join(probes)))
                if bias in CAPACITANCE_BIAS:
                    capacitances.append((f"c_{node}", f"imag(-i(v{node})) / (2 * pi * 1e6)"))

    lines += [".control", "save " + " ".join(saves), "op"]
    lines += [f"let {name} = {value}" for name, value in currents]
    lines += ["print " + " ".join(name for name, _ in currents), "save all", "ac lin 1 1e6 1e6"]
    lines += [f"let {name} = {value}" for name, value in capacitances]
    lines += ["print " + " ".join(name for name, _ in capacitances), ".endc", ".end"]
    measures = tuple(name for name, _ in currents + capacitances)
    figures = run_deck(Deck("\n".join(lines) + "\n", measures), tmp_path)

    for name in measures:
        if "_kit_" not in name:
            continue
        kit, split = figures[name], figures[name.replace("_kit_", "_split_")]
        assert kit != 0.0, name
        assert split == pytest.approx(kit, rel=1e-3), name


def ramp_deck(junction_lines):
    lines = deck_head("junction on a ramp through 1 kOhm", Corner())
    lines += [junctions.junction_models(),
              "VRAMP drive 0 PWL(0 0 1u 0.7)",
              "RSERIES drive anode 1k"]
    lines += junction_lines
    lines += [".tran 1n 2u", ".meas tran anode_end find v(anode) at=2u", ".end"]
    return Deck("\n".join(lines) + "\n", ("anode_end",))


def test_split_junction_runs_a_forward_ramp(tmp_path):
    area, perimeter = DRAWN["pw2dn"]
    figures = run_deck(ramp_deck([f"DBOTTOM anode 0 junction_pw2dn_bottom area={area}",
                                  f"DSIDE anode 0 junction_pw2dn_side area={perimeter}"]),
                       tmp_path)
    assert 0.55 < figures["anode_end"] < 0.7


def test_kit_subcircuit_stalls_on_the_same_ramp(tmp_path):
    # The case the split models exist for. Should a later ngspice run it,
    # this test fails and the kit subcircuits may take the split's place.
    area, perimeter = DRAWN["pw2dn"]
    deck = ramp_deck([f"XKIT anode 0 {KIT['pw2dn'][0]} area={area} perim={perimeter}"])
    with pytest.raises(SimulationError):
        run_deck(deck, tmp_path)
    assert "timestep too small" in (tmp_path / "bench.log").read_text().lower()


def hand_current(name, size, volts, kelvin):
    """Ideal diode current of a junction of (area, perimeter) at the card's tref, A."""
    _, js, jsw = KIT[name]
    area, perimeter = size
    thermal = 1.380649e-23 * kelvin / 1.602176634e-19
    return (js * area + jsw * perimeter) * math.expm1(volts / (EMISSION * thermal))


def test_junction_file_conducts_forward(tmp_path, stage_gds, stage_netlist):
    # At the cards' tref of 30 C the saturation currents are the cards' own.
    # Stage 1 holds its p-well, stage 2 its tub and stage 3 its n-well 0.7 V
    # forward; every other junction is at 0 V.
    path = tmp_path / "pump_core_junctions.spice"
    junctions.write_junction_file(path, stage_gds)
    volts = {"pw1": 0.7, "pw2": -0.7, "pw3": 0.0, "dn1": 0.0, "dn2": -0.7, "dn3": 0.0,
             "nw1": 0.0, "nw2": 0.0, "nw3": -0.7}
    lines = deck_head("pump core junctions held forward", Corner(temp=30.0))
    lines += [".option gmin=1e-30", f".include {path}"]
    lines += [f"V{node.upper()} {node} 0 {level}" for node, level in volts.items()]
    lines += ["XJUNCTIONS " + " ".join(volts) + " 0 pump_core_junctions",
              ".control", "op",
              "let p_well = -i(vpw1)", "let tub = i(vdn2)", "let n_well = i(vnw3)",
              "print p_well tub n_well", ".endc", ".end"]
    figures = run_deck(Deck("\n".join(lines) + "\n", ("p_well", "tub", "n_well")), tmp_path)

    kelvin = 30.0 + 273.15
    hand = hand_measure(stage_netlist)
    for figure, name in (("p_well", "pw2dn"), ("tub", "ps2dn"), ("n_well", "nw2ps")):
        expected = hand_current(name, hand[figure], 0.7, kelvin)
        assert figures[figure] > 1e-6, figure
        assert figures[figure] == pytest.approx(expected, rel=0.01), figure


# --------------------------------------------------------------------------
# Junction file
# --------------------------------------------------------------------------

UNEQUAL = StageWells(p_well=Outline(1.5, 2.5), tub=Outline(3.5, 4.5), deep=Outline(3.0, 4.0),
                     n_wells=(Outline(5.5, 6.5), Outline(0.25, 0.125)), source="case.gds")


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line.startswith("D")}


def test_subcircuit_places_each_junction_once_a_stage():
    text = junctions.junction_subcircuit("pump_core_junctions", UNEQUAL)
    assert (".subckt pump_core_junctions PW1 PW2 PW3 DN1 DN2 DN3 NW1 NW2 NW3 VSS"
            in text.splitlines())
    assert "case.gds" in text and "three stages are drawn alike" in text
    found = instances(text)
    assert len(found) == 18
    for k in (1, 2, 3):
        assert found[f"DPWB{k}"] == [f"PW{k}", f"DN{k}", "junction_pw2dn_bottom", "area=1.5"]
        assert found[f"DPWS{k}"] == [f"PW{k}", f"DN{k}", "junction_pw2dn_side", "area=2.5"]
        assert found[f"DDNB{k}"] == ["VSS", f"DN{k}", "junction_ps2dn_bottom", "area=3.5"]
        assert found[f"DDNS{k}"] == ["VSS", f"DN{k}", "junction_ps2dn_side", "area=4.5"]
        assert found[f"DNWB{k}"] == ["VSS", f"NW{k}", "junction_nw2ps_bottom", "area=5.75"]
        assert found[f"DNWS{k}"] == ["VSS", f"NW{k}", "junction_nw2ps_side", "area=6.625"]


def test_subcircuit_keeps_the_digits():
    wells = StageWells(Outline(86.374412, 37.2), Outline(156.1344, 50.0), Outline(1.0, 4.0),
                       (Outline(106.3392, 42.16),), "case.gds")
    found = instances(junctions.junction_subcircuit("pump_core_junctions", wells))
    assert found["DPWB1"][-1] == "area=86.374412"


def test_subcircuit_needs_a_stage():
    with pytest.raises(JunctionError, match="at least one stage"):
        junctions.junction_subcircuit("pump_core_junctions", UNEQUAL, stages=0)


def test_command_line_writes_the_file(tmp_path, stage_gds, stage_netlist, capsys):
    out = tmp_path / "junctions" / "pump_core_junctions.spice"
    assert junctions.main(["--gds", str(stage_gds), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* pump_core_junctions.spice")
    assert ".model junction_nw2ps_side d" in text and ".ends pump_core_junctions" in text
    area = junctions.stage_wells(stage_gds).p_well.area
    assert area == pytest.approx(hand_measure(stage_netlist)["p_well"][0], rel=0.01)
    assert f"DPWB1   PW1  DN1  junction_pw2dn_bottom area={area:.10g}" in text
    assert f"{area:.4f}" in capsys.readouterr().out


@pytest.mark.parametrize("arguments", [[], ["--gds", "stage.gds"],
                                       ["--gds", "stage.gds", "--out", "j.spice", "--stages"]])
def test_command_line_refuses_bad_arguments(arguments, capsys):
    with pytest.raises(SystemExit) as stop:
        junctions.main(arguments)
    assert stop.value.code == 2
    assert "error" in capsys.readouterr().err


def test_command_line_reports_a_missing_gds(tmp_path, capsys):
    out = tmp_path / "pump_core_junctions.spice"
    assert junctions.main(["--gds", str(tmp_path / "absent.gds"), "--out", str(out)]) == 1
    assert "no GDS file" in capsys.readouterr().err
    assert not out.exists()


# --------------------------------------------------------------------------
# Provisional wells
# --------------------------------------------------------------------------

def test_provisional_stage_matches_the_drawn_stage(stage_netlist, stage_gds):
    drawn = junctions.stage_wells(stage_gds)
    estimate = junctions.provisional_wells(stage_netlist, "pump_stage")
    assert estimate.provisional
    assert list(estimate.tubs) == ["pw"] and list(estimate.n_wells) == ["nw"]
    assert estimate.tubs["pw"].p_well == drawn.p_well
    assert estimate.tubs["pw"].tub == drawn.tub
    assert estimate.tubs["pw"].deep == drawn.deep
    assert estimate.n_wells["nw"] == drawn.n_well


TRIAL = """\
* trial cell for the provisional wells
.subckt trial IN OUT PA NA VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
{first}
{second}
XM4 OUT IN NA NA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 m=2
XR1 IN OUT VSS sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1
.ends
"""
WIDE   = "XM2 OUT IN VSS PA sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=2 m=1"
NARROW = "XM3 OUT IN VSS PA sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1"


def device_box(w, l, nf):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, _ = hv_nmos.transistor(layout, "device", w, l, nf)
    return cell.dbbox()


@pytest.mark.parametrize("first, second", [(WIDE, NARROW), (NARROW, WIDE)])
def test_devices_of_one_well_share_one_tub(tmp_path, first, second):
    path = tmp_path / "trial.spice"
    path.write_text(TRIAL.format(first=first, second=second))
    estimate = junctions.provisional_wells(path, "trial")
    assert list(estimate.tubs) == ["pa"] and list(estimate.n_wells) == ["na"]

    # The p-well reaches 0.50 + 0.41 + 0.70 um beyond the row of devices
    wide, narrow = device_box(8, 0.5, 2), device_box(2, 0.5, 1)
    width = wide.width() + narrow.width() + pump_stage.DEVICE_GAP + 2 * 1.61
    height = (max(wide.top, narrow.top) - min(wide.bottom, narrow.bottom)) + 2 * 1.61
    assert estimate.tubs["pa"].p_well.area == pytest.approx(width * height, abs=1e-6)
    assert estimate.tubs["pa"].p_well.perimeter == pytest.approx(2 * (width + height), abs=1e-6)


def test_device_count_draws_each_device(tmp_path):
    doubled = tmp_path / "doubled.spice"
    doubled.write_text(TRIAL.format(first=WIDE, second=""))
    twice = tmp_path / "twice.spice"
    twice.write_text(TRIAL.format(first=WIDE, second="").replace(
        "W=4 nf=1 m=2", "W=4 nf=1 m=1\nXM5 OUT IN NA NA sky130_fd_pr__pfet_g5v0d10v5 "
        "L=0.5 W=4 nf=1 m=1"))
    assert (junctions.provisional_wells(doubled, "trial").n_wells
            == junctions.provisional_wells(twice, "trial").n_wells)


BAD_NETLISTS = [
    (WIDE.replace("W=8", "W={width}"), "not a plain number"),
    (WIDE.replace("nfet_g5v0d10v5", "nfet_01v8"), "nfet_01v8"),
]


@pytest.mark.parametrize("line, message", BAD_NETLISTS)
def test_bad_netlists_fail(tmp_path, line, message):
    path = tmp_path / "trial.spice"
    path.write_text(TRIAL.format(first=line, second=""))
    with pytest.raises(JunctionError, match=message):
        junctions.provisional_wells(path, "trial")


def test_cell_without_wells_fails(tmp_path):
    path = tmp_path / "trial.spice"
    path.write_text(".subckt bare A VSS\n"
                    "XM1 A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1\n"
                    ".ends\n")
    with pytest.raises(JunctionError, match="no isolated p-well and no PMOS n-well"):
        junctions.provisional_wells(path, "bare")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(JunctionError, match="trial.spice"):
        junctions.provisional_wells(tmp_path / "trial.spice", "trial")


def test_missing_cell_in_netlist_fails(tmp_path):
    path = tmp_path / "trial.spice"
    path.write_text(TRIAL.format(first=WIDE, second=""))
    with pytest.raises(JunctionError, match="no .subckt other"):
        junctions.provisional_wells(path, "other")
