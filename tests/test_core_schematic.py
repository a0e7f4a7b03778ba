# --------------------------------------------------------------------------
# test_core_schematic.py    exported pump_core and output_cap netlists
# --------------------------------------------------------------------------

import importlib.util
import shlex

import pytest

from cacboost import netlists
from conftest import ROOT

CORE_NETLIST   = ROOT / "build" / "xschem" / "pump_core.spice"
OUTPUT_NETLIST = ROOT / "build" / "xschem" / "output_cap.spice"
GENERATOR      = ROOT / "xschem" / "pump_core.py"

CORE_PORTS = ["VDD", "VSS", "PH1", "PH2", "VOUT", "VMID", "OUT1", "OUT2",
              "A1", "B1", "A2", "B2", "A3", "B3",
              "PW1", "PW2", "PW3", "NW1", "NW2", "NW3"]
OWN_CELLS  = ("pump_core", "pump_stage", "output_cap")

BLEEDER_MODEL = "sky130_fd_pr__res_xhigh_po_0p35"
UPPER_MIM     = "sky130_fd_pr__cap_mim_m3_2"
LOWER_MIM     = "sky130_fd_pr__cap_mim_m3_1"

# Output capacitor, about 40 pF of 49.8 um units
UNIT_SIDE          = 49.8
UNITS              = 16
OUTPUT_CAPACITANCE = 40e-12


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


@pytest.fixture(scope="module")
def generator():
    spec = importlib.util.spec_from_file_location("pump_core_generator", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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
    halves = []
    for nodes, _, parameters in elements(core["output_cap"]).values():
        assert float(parameters["W"]) == UNIT_SIDE and float(parameters["L"]) == UNIT_SIDE
        assert int(parameters["m"]) == UNITS
        side = UNIT_SIDE + netlists.MIM_EDGE_GROWTH
        halves.append(UNITS * netlists.MIM_AREA_CAPACITANCE * side * side)
    series = 1 / sum(1 / half for half in halves)
    assert series == pytest.approx(OUTPUT_CAPACITANCE, rel=0.01)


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
    assert lengths.pop() == pytest.approx(generator.bleeder_length())


def test_committed_schematic_is_the_generator_output(generator, tmp_path):
    generator.main(["--out", str(tmp_path)])
    for name in ("pump_core.sch", "pump_core.sym"):
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), (
            f"xschem/{name} is not what xschem/pump_core.py writes; run it")


# --------------------------------------------------------------------------
# ngspice
# --------------------------------------------------------------------------

def test_bleeder_length_gives_its_resistance(generator, tmp_path):
    corner = netlists.Corner("tt", 3.3, 27.0)
    lines = netlists.deck_head("one bleeder half", corner)
    lines += ["VTEST end 0 1",
              f"XR1 end 0 0 {BLEEDER_MODEL} L={generator.bleeder_length():.2f} mult=1 m=1",
              ".control", "op",
              "let resistance = -v(end) / i(VTEST)",
              "print resistance", ".endc", ".end"]
    figures = netlists.run_deck(netlists.Deck("\n".join(lines) + "\n", ("resistance",)),
                                tmp_path)
    assert figures["resistance"] == pytest.approx(generator.BLEEDER, rel=1e-3)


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
