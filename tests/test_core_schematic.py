# --------------------------------------------------------------------------
# test_core_schematic.py    exported pump_core and output_cap netlists
# --------------------------------------------------------------------------

import importlib.util
import json
import shlex
import subprocess

import pytest

import pump_sizing
from cacboost import netlists, resistors
from conftest import ROOT

CORE_NETLIST   = ROOT / "build" / "xschem" / "pump_core.spice"
OUTPUT_NETLIST = ROOT / "build" / "xschem" / "output_cap.spice"
GENERATOR      = ROOT / "xschem" / "pump_core.py"
GENERATORS     = {"pump_core":  ("pump_core.sch", "pump_core.sym"),
                  "pump_stage": ("pump_stage.sch",),
                  "output_cap": ("output_cap.sch",)}

CORE_PORTS = ["VDD", "VSS", "PH1", "PH2", "VOUT", "VMID", "OUT1", "OUT2",
              "A1", "B1", "A2", "B2", "A3", "B3",
              "PW1", "PW2", "PW3", "NW1", "NW2", "NW3"]
OWN_CELLS  = ("pump_core", "pump_stage", "output_cap")

BLEEDER_MODEL = "sky130_fd_pr__res_xhigh_po_0p35"
UPPER_MIM     = "sky130_fd_pr__cap_mim_m3_2"
LOWER_MIM     = "sky130_fd_pr__cap_mim_m3_1"



# --------------------------------------------------------------------------
# Netlist reading
# --------------------------------------------------------------------------

def read_netlist(path):
    """Subcircuits of an xschem netlist as {name: (ports, elements)}.

    Each element is (name, nodes, model, parameters). A line that is not a
    comment, a subcircuit bound or an element inside one stops the test.
    """
    if not path.is_file():
        pytest.fail(f"{path} is missing; make netlists exports it from xschem")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            assert lines, f"{path}: continuation with no line before it"
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    current = None
    for line in lines:
        words = shlex.split(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            assert current is None, f"{path}: .subckt inside {current}"
            current = words[1]
            cells[current] = (words[2:], [])
        elif keyword == ".ends":
            assert current is not None, f"{path}: .ends outside a subcircuit"
            current = None
        elif current is not None and not keyword.startswith("."):
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            cells[current][1].append((words[0], plain[:-1], plain[-1], parameters))
        else:
            pytest.fail(f"{path}: line not read: {line}")
    assert current is None, f"{path}: {current} has no .ends"
    return cells


def elements(cell):
    return {name: (nodes, model, parameters) for name, nodes, model, parameters in cell[1]}


@pytest.fixture(scope="module")
def core():
    return read_netlist(CORE_NETLIST)


def load_generator(cell):
    # By path, since layout/pump_stage.py holds the module name pump_stage
    spec = importlib.util.spec_from_file_location(f"{cell}_generator",
                                                  ROOT / "xschem" / f"{cell}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def generator():
    return load_generator("pump_core")


def sizing_values(*keys):
    return pump_sizing.load(pump_sizing.SIZING, keys)


def stage_ports(core, instance):
    ports = core["pump_stage"][0]
    nodes, model, _ = elements(core["pump_core"])[instance]
    assert model == "pump_stage"
    assert len(nodes) == len(ports)
    return dict(zip(ports, nodes))


# --------------------------------------------------------------------------
# Cells and ports
# --------------------------------------------------------------------------

def test_core_holds_its_cells_and_ports(core):
    assert sorted(core) == sorted(OWN_CELLS)
    assert core["pump_core"][0] == CORE_PORTS
    assert tuple(core["pump_stage"][0]) == netlists.STAGE_PORTS
    assert core["output_cap"][0] == ["TOP", "MID", "BOT"]


def test_output_cap_netlist_matches_the_core_copy(core):
    alone = read_netlist(OUTPUT_NETLIST)
    assert alone == {"output_cap": core["output_cap"]}


def test_cells_hold_only_subcircuit_instances(core):
    for name, cell in core.items():
        others = [element[0] for element in cell[1] if not element[0].upper().startswith("X")]
        assert not others, f"{name} holds {', '.join(others)}"


def test_own_subcircuits_carry_no_multiplier(core):
    for name, cell in core.items():
        for element, _, model, parameters in cell[1]:
            if model in OWN_CELLS:
                assert not parameters, f"{name}: {element} has {parameters}"


# --------------------------------------------------------------------------
# Stage chain
# --------------------------------------------------------------------------

@pytest.mark.parametrize("instance, stage_in, stage_out, clock_a, clock_b", [
    ("x1", "VDD",  "OUT1", "PH1", "PH2"),
    ("x2", "OUT1", "OUT2", "PH2", "PH1"),
    ("x3", "OUT2", "VOUT", "PH1", "PH2"),
])
def test_stages_chain_on_alternate_phases(core, instance, stage_in, stage_out,
                                          clock_a, clock_b):
    k = instance[1]
    nets = stage_ports(core, instance)
    assert nets == {"IN": stage_in, "OUT": stage_out, "CKA": clock_a, "CKB": clock_b,
                    "A": f"A{k}", "B": f"B{k}", "MA": f"MA{k}", "MB": f"MB{k}",
                    "PW": f"PW{k}", "NW": f"NW{k}", "VSS": "VSS"}
    assert nets["MA"] not in CORE_PORTS and nets["MB"] not in CORE_PORTS


def test_stage_count(core):
    stages = [name for name, _, model, _ in core["pump_core"][1] if model == "pump_stage"]
    assert sorted(stages) == ["x1", "x2", "x3"]


# --------------------------------------------------------------------------
# Output capacitor
# --------------------------------------------------------------------------

def test_output_cap_connections(core):
    outputs = [(name, nodes) for name, nodes, model, _ in core["pump_core"][1]
               if model == "output_cap"]
    assert outputs == [("xout", ["VOUT", "VMID", "VSS"])]

    devices = elements(core["output_cap"])
    assert sorted(devices) == ["XC1", "XC2"]
    upper_nodes, upper_model, upper = devices["XC2"]
    lower_nodes, lower_model, lower = devices["XC1"]
    assert (upper_nodes, upper_model) == (["TOP", "MID"], UPPER_MIM)
    assert (lower_nodes, lower_model) == (["MID", "BOT"], LOWER_MIM)


def test_output_capacitance(core):
    values = sizing_values("out_cap", "out_mim_units", "out_mim_side")
    side = round(values["out_mim_side"] / netlists.PLATE_GRID) * netlists.PLATE_GRID
    halves = []
    for nodes, _, parameters in elements(core["output_cap"]).values():
        assert float(parameters["W"]) == pytest.approx(side)
        assert float(parameters["L"]) == pytest.approx(side)
        assert int(parameters["m"]) == values["out_mim_units"]
        grown = float(parameters["W"]) + netlists.MIM_EDGE_GROWTH
        halves.append(int(parameters["m"]) * netlists.MIM_AREA_CAPACITANCE * grown * grown)
    series = 1 / sum(1 / half for half in halves)
    share = netlists.PLATE_GRID / (side + netlists.MIM_EDGE_GROWTH)
    assert series == pytest.approx(values["out_cap"], rel=share)


# --------------------------------------------------------------------------
# Bleeders
# --------------------------------------------------------------------------

def bleeders(core):
    return {name: (nodes, parameters) for name, nodes, model, parameters
            in core["pump_core"][1] if model == BLEEDER_MODEL}


def test_twelve_bleeders_across_the_pair_halves(core):
    found = bleeders(core)
    assert len(found) == 12
    spans = sorted(tuple(sorted(nodes[:2])) for nodes, _ in found.values())
    expected = []
    for k in (1, 2, 3):
        nets = stage_ports(core, f"x{k}")
        for branch in "AB":
            middle = nets["M" + branch]
            expected += [tuple(sorted((nets[branch], middle))),
                         tuple(sorted((middle, nets["CK" + branch])))]
    assert spans == sorted(expected)


def test_bleeders_share_one_length_and_sit_on_vss(core, generator):
    found = bleeders(core)
    assert {nodes[2] for nodes, _ in found.values()} == {"VSS"}
    assert {len(nodes) for nodes, _ in found.values()} == {3}
    lengths = {float(parameters["L"]) for _, parameters in found.values()}
    assert len(lengths) == 1
    assert lengths.pop() == pytest.approx(generator.bleeder_length(generator.sizing()))


# --------------------------------------------------------------------------
# Generators
# --------------------------------------------------------------------------

def committed(name):
    """A schematic as the branch's last commit holds it."""
    found = subprocess.run(["git", "-C", str(ROOT), "show", f"HEAD:xschem/{name}"],
                           capture_output=True, text=True)
    if found.returncode:
        pytest.fail(f"git holds no committed xschem/{name}: {found.stderr.strip()}")
    return found.stdout


@pytest.mark.parametrize("cell", GENERATORS)
def test_committed_schematic_is_the_generator_output(cell, tmp_path):
    # make rewrites the working copies from the sizing, so the commit is
    # compared as well
    if not pump_sizing.SIZING.is_file():
        pytest.fail(f"{pump_sizing.SIZING} is missing; make sizing writes it")
    assert load_generator(cell).main(["--out", str(tmp_path)]) == 0
    for name in GENERATORS[cell]:
        written = (tmp_path / name).read_text()
        assert written == (ROOT / "xschem" / name).read_text(), (
            f"xschem/{name} is not what xschem/{cell}.py writes; run it")
        assert written == committed(name), (
            f"the committed xschem/{name} is not what xschem/{cell}.py writes from "
            f"the sizing; commit the generator output")


@pytest.mark.parametrize("cell", GENERATORS)
def test_schematic_names_its_generator_and_sizing(cell):
    text = (ROOT / "xschem" / GENERATORS[cell][0]).read_text()
    assert f"generated by xschem/{cell}.py from build/sizing/pump_params.json" in text


def changed_sizing(folder, key, value):
    table = json.loads(pump_sizing.SIZING.read_text()) if pump_sizing.SIZING.is_file() \
        else pytest.fail(f"{pump_sizing.SIZING} is missing; make sizing writes it")
    if value is None:
        del table["parameters"][key]
    else:
        table["parameters"][key] = value
    path = folder / "pump_params.json"
    path.write_text(json.dumps(table))
    return path


@pytest.mark.parametrize("cell", GENERATORS)
@pytest.mark.parametrize("key, value, message", [
    ("stages",          4,      "stages is 4; the drawn core has 3"),
    ("stages",          2,      "stages is 2; the drawn core has 3"),
    ("halves",          2,      "halves is 2; the drawn core has 1"),
    ("halves",          None,   "no halves in the parameters"),
    ("stages",          "3",    "stages is '3', not a number"),
    ("halves",          True,   "halves is True, not a number"),
])
def test_generator_refuses_a_core_it_cannot_draw(cell, key, value, message, tmp_path, capsys):
    sizing = changed_sizing(tmp_path, key, value)
    assert load_generator(cell).main(["--sizing", str(sizing), "--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert not list(tmp_path.glob("*.sch"))


@pytest.mark.parametrize("cell, key, value, message", [
    ("pump_stage", "stage_mim_units", 2,     "stage_mim_units is 2; pump_stage draws one"),
    ("pump_stage", "stage_mim_units", 1.5,   "stage_mim_units is 1.5, not a whole count"),
    ("pump_stage", "stage_mim_side",  None,  "no stage_mim_side in the parameters"),
    ("pump_stage", "nmos_w",          "4",   "nmos_w is '4', not a number"),
    ("pump_stage", "pmos_w",          0.0,   "pmos_w is 0.0 um, not a positive size"),
    ("pump_stage", "switch_l",        None,  "no switch_l in the parameters"),
    ("pump_stage", "stage_mim_side",  0.9,   "below the least plate of 1 um"),
    ("output_cap", "out_mim_units",   0,     "out_mim_units is 0, not a whole count"),
    ("output_cap", "out_mim_side",    "x",   "out_mim_side is 'x', not a number"),
    ("pump_core",  "bleeder_r",       None,  "no bleeder_r in the parameters"),
    ("pump_core",  "bleeder_r",       -1.0,  "bleeder_r is -1.0 ohm, not a positive resistance"),
    ("pump_core",  "bleeder_r",       100.0, "above its heads"),
])
def test_generator_refuses_sizes_it_cannot_draw(cell, key, value, message, tmp_path, capsys):
    sizing = changed_sizing(tmp_path, key, value)
    assert load_generator(cell).main(["--sizing", str(sizing), "--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert not list(tmp_path.glob("*.sch"))


def test_generators_refuse_a_missing_or_garbled_sizing(tmp_path, capsys):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"parameters": {"stages": 3,')
    for cell in GENERATORS:
        generator = load_generator(cell)
        assert generator.main(["--sizing", str(tmp_path / "none.json"),
                               "--out", str(tmp_path)]) == 1
        assert "no sizing at" in capsys.readouterr().err
        assert generator.main(["--sizing", str(garbled), "--out", str(tmp_path)]) == 1
        assert "not JSON" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.sch"))


def test_stage_fingers_are_at_most_four_um(tmp_path):
    stage = load_generator("pump_stage")
    for width, fingers in ((4.0, 1), (4.005, 2), (8.0, 2), (8.005, 3), (0.42, 1)):
        sizing = changed_sizing(tmp_path, "nmos_w", width)
        assert stage.sizes(sizing)["nmos"] == (width, fingers)


def test_bleeder_option_stands_in_for_the_sizing(generator, tmp_path):
    assert generator.main(["--sizing", str(tmp_path / "none.json"), "--out", str(tmp_path),
                           "--bleeder", "12.5e6"]) == 0
    text = (tmp_path / "pump_core.sch").read_text()
    assert "from --bleeder 1.25e+07" in text
    assert text.count(f"L={resistors.drawn_length(12.5e6):.2f}") == 12


# --------------------------------------------------------------------------
# ngspice
# --------------------------------------------------------------------------

def test_bleeder_length_gives_its_resistance(generator, tmp_path):
    resistance = generator.sizing()
    corner = netlists.Corner("tt", 3.3, 27.0)
    lines = netlists.deck_head("one bleeder half", corner)
    lines += ["VTEST end 0 1",
              f"XR1 end 0 0 {BLEEDER_MODEL} L={generator.bleeder_length(resistance):.2f} "
              f"mult=1 m=1",
              ".control", "op",
              "let resistance = -v(end) / i(VTEST)",
              "print resistance", ".endc", ".end"]
    figures = netlists.run_deck(netlists.Deck("\n".join(lines) + "\n", ("resistance",)),
                                tmp_path)
    assert figures["resistance"] == pytest.approx(resistance, rel=1e-3)


def test_core_reaches_an_operating_point(tmp_path):
    # Phases low, p-wells on VSS, n-wells on VDD and a divider stand-in on VMID
    if not CORE_NETLIST.is_file():
        pytest.fail(f"{CORE_NETLIST} is missing; make netlists exports it from xschem")
    corner = netlists.Corner("tt", 3.3, 27.0)
    lines = netlists.deck_head("pump_core at rest", corner)
    lines += [f".include {CORE_NETLIST}",
              "VDD     vdd  0    3.3",
              "VPH1    ph1  0    0",
              "VPH2    ph2  0    0",
              "RDIVTOP vout vmid 4.5e6",
              "RDIVBOT vmid 0    4.5e6",
              "XCORE vdd 0 ph1 ph2 vout vmid out1 out2 a1 b1 a2 b2 a3 b3 "
              "0 0 0 vdd vdd vdd pump_core",
              ".control", "op",
              "let output_level = v(vout)",
              "let stage_level = v(a1)",
              "print output_level stage_level", ".endc", ".end"]
    figures = netlists.run_deck(netlists.Deck("\n".join(lines) + "\n",
                                              ("output_level", "stage_level")), tmp_path)
    assert -0.1 < figures["output_level"] < 3.3
    assert abs(figures["stage_level"]) < 0.1
