# --------------------------------------------------------------------------
# test_well_charge.py    forward charge of the well junctions and NPN shadows
# --------------------------------------------------------------------------

import re

import klayout.db as db
import pytest

import hv_nmos
from cacboost import parts, resistors, schematic, soa
from cacboost.netlists import ROOT, Corner, Deck, deck_head, run_deck
from pumpbench import junctions, sequence
from pumpbench.junctions import ForwardCharge, JunctionError

CORNER    = Corner("tt", 3.3, 27)
JUNCTIONS = ROOT / "build" / "junctions" / "pump_core_junctions.spice"

# Forward hold of a junction and of an NPN shadow
FORWARD    = 0.7       # V
HOLD_START = 1e-6      # s
HOLD       = 2e-6      # s
EDGE       = 1e-9      # s
STOP       = 6e-6      # s
MAX_STEP   = 10e-9     # s


def junction_file():
    if not JUNCTIONS.is_file():
        pytest.fail(f"{JUNCTIONS} is missing; make junctions writes it from the drawn stage")
    return JUNCTIONS


def drawn_p_well():
    """Area in um2 and perimeter in um of the stage-1 p-well in the junction file."""
    text = junction_file().read_text()
    sizes = []
    for name in ("DPWB1", "DPWS1"):
        match = re.search(rf"^{name}\s.*\sarea=(\S+)", text, re.M)
        if not match:
            pytest.fail(f"{JUNCTIONS} holds no {name}")
        sizes.append(float(match.group(1)))
    return tuple(sizes)


def window_lines(windows):
    """The soa window variables that the charge lines read."""
    lines = []
    for index, window in enumerate(windows):
        lines += [f"let soa_from{index} = {window.begin:g}",
                  f"let soa_to{index} = {window.end:g}"]
    return lines


def lengths(windows):
    return {window.name: window.end - window.begin for window in windows}


def hold(rest, forward):
    """PWL from rest to forward for HOLD from HOLD_START, then back."""
    end = HOLD_START + EDGE + HOLD
    return (f"PWL(0 {rest:g} {HOLD_START:g} {rest:g} {HOLD_START + EDGE:g} {forward:g} "
            f"{end:g} {forward:g} {end + EDGE:g} {rest:g})")


# --------------------------------------------------------------------------
# Well junctions held forward
# --------------------------------------------------------------------------

# Stage 1 holds its p-well 0.7 V above its deep n-well from 1 us to 3 us and
# 1 V below it otherwise. Every other junction is reverse biased. The
# n-well of stage 2 swings 2 V down and back inside the reverse window, so
# that window also carries the displacement current of a reverse junction,
# which must not count as forward charge.
DEEP_WELL = 1.0
LEVELS = {
    "pw1": hold(0.0, DEEP_WELL + FORWARD),
    "pw2": "0",
    "pw3": "0",
    "dn1": f"{DEEP_WELL:g}",
    "dn2": "3.3",
    "dn3": "3.3",
    "nw1": "3.3",
    "nw2": "PWL(0 3.3 4.5u 3.3 4.501u 1.3 5u 1.3 5.001u 3.3)",
    "nw3": "3.3",
}
JUNCTION_WINDOWS = (soa.Window("forward", 0.5e-6, 4e-6),
                    soa.Window("reverse", 4e-6,   STOP))
DIODES = junctions.diode_names()


@pytest.fixture(scope="module")
def core_charges(tmp_path_factory):
    lines = deck_head("pump core junctions, stage 1 p-well held forward", CORNER)
    lines += [f".include {junction_file()}"]
    lines += [f"V{node.upper()} {node} 0 {level}" for node, level in LEVELS.items()]
    lines += ["XJUNCTIONS " + " ".join(LEVELS) + f" 0 {junctions.CORE_CELL}"]

    charge, names = junctions.charge_lines("xjunctions", JUNCTION_WINDOWS, DIODES)
    lines += [".control",
              *junctions.charge_save_lines("xjunctions", DIODES),
              f"tran 1n {STOP:g} 0 {MAX_STEP:g}",
              *window_lines(JUNCTION_WINDOWS),
              *charge,
              ".endc", ".end"]
    figures = run_deck(Deck("\n".join(lines) + "\n", tuple(names)),
                       tmp_path_factory.mktemp("core_charges"))
    return junctions.read_charges(figures, JUNCTION_WINDOWS, lengths(JUNCTION_WINDOWS), DIODES)


@pytest.fixture(scope="module")
def kit_p_well_current(tmp_path_factory):
    # Read the kit diode's own id, not the source current. Its rs of 900e-12
    # ohm over the area makes a node of about 1e-11 ohm, which quantises the
    # source current at this level.
    subcircuit = junctions.JUNCTIONS[0][1]
    probe = f"@d.xkit.d{subcircuit}[id]"
    area, perimeter = drawn_p_well()
    lines = deck_head("kit p-well junction at the forward hold", CORNER)
    lines += [f"VFORWARD anode 0 {FORWARD:g}",
              f"XKIT anode 0 {subcircuit} area={area} perim={perimeter}",
              ".control", f"save {probe}", "op",
              f"let kit_current = {probe}", "print kit_current", ".endc", ".end"]
    figures = run_deck(Deck("\n".join(lines) + "\n", ("kit_current",)),
                       tmp_path_factory.mktemp("kit_p_well"))
    return figures["kit_current"]


def test_forward_window_reports_charge(core_charges):
    assert core_charges["forward"].value > 0


def test_forward_diode_is_named_largest(core_charges):
    assert core_charges["forward"].largest == "pw2dn of 1 (dpwb1)"


def test_reverse_window_reports_no_charge(core_charges):
    assert core_charges["reverse"] == ForwardCharge(0.0, None, 0.0)


def test_forward_charge_matches_kit_current_over_the_hold(core_charges, kit_p_well_current):
    assert kit_p_well_current > 1e-6
    expected = kit_p_well_current * HOLD
    assert core_charges["forward"].value == pytest.approx(expected, rel=0.05)


# --------------------------------------------------------------------------
# Readers on given figures
# --------------------------------------------------------------------------

# Two junctions and two emitters, each read as one window of 1 us
TWO_DIODES    = [(1, "pw2dn", "dpwb1"), (2, "ps2dn", "ddnb2")]
TWO_AREAS     = {("pw1", "a1"): 1.16, ("pw1", "vddcore"): 4.64}
SINGLE        = soa.Window("single", 0.0, 1e-6)
SINGLE_LENGTH = {"single": 1e-6}


def read_junctions(values, windows=(SINGLE,), spans=SINGLE_LENGTH):
    figures = {f"wellq{item}_0": value for item, value in enumerate(values)}
    return junctions.read_charges(figures, windows, spans, TWO_DIODES)


def read_shadows(values, windows=(SINGLE,), spans=SINGLE_LENGTH):
    figures = {f"npnq{item}_0": value for item, value in enumerate(values)}
    return junctions.read_npn(figures, TWO_AREAS, windows, spans)


def refusal(call):
    """The error a call raised, None when it returned.

    Any error is returned, so that one of the wrong kind fails the test's
    assertion instead of escaping from the call.
    """
    try:
        call()
    except Exception as error:  # noqa: BLE001
        return error
    return None


READERS = [pytest.param(read_junctions, id="read_charges"),
           pytest.param(read_shadows, id="read_npn")]


@pytest.mark.parametrize("read", READERS)
def test_missing_measure_fails(read):
    error = refusal(lambda: read([2e-12]))
    assert isinstance(error, JunctionError), error
    assert "was not printed" in str(error)


@pytest.mark.parametrize("read", READERS)
def test_negative_charge_fails(read):
    error = refusal(lambda: read([2e-12, -1e-15]))
    assert isinstance(error, JunctionError), error
    assert "negative" in str(error)


@pytest.mark.parametrize("period", [None, 0.5e-6], ids=["unclocked", "clocked"])
@pytest.mark.parametrize("read", READERS)
def test_window_of_no_length_fails(read, period):
    window = soa.Window("single", 0.0, 1e-6, period)
    error = refusal(lambda: read([2e-12, 1e-12], (window,), {"single": 0.0}))
    assert isinstance(error, JunctionError), error
    assert "no length" in str(error)


LARGEST = {read_junctions: ("pw2dn of 1 (dpwb1)", "ps2dn of 2 (ddnb2)"),
           read_shadows:   ("emitter on a1 in pw1", "emitter on vddcore in pw1")}


@pytest.mark.parametrize("values, pick", [((3e-12, 1e-12), 0), ((1e-12, 3e-12), 1)],
                         ids=["first", "second"])
@pytest.mark.parametrize("read", READERS)
def test_largest_is_picked_in_either_order(read, values, pick):
    charge = read(list(values))["single"]
    assert charge.value == pytest.approx(4e-12)
    assert charge.largest == LARGEST[read][pick]
    assert charge.share == pytest.approx(0.75)


@pytest.mark.parametrize("read", READERS)
def test_clocked_window_reports_charge_per_period(read):
    window = soa.Window("single", 0.0, 20e-6, period=0.5e-6)
    charge = read([2e-12, 6e-12], (window,), {"single": 20e-6})["single"]
    assert charge.value == pytest.approx(8e-12 * 0.5e-6 / 20e-6)
    assert charge.share == pytest.approx(0.75)


@pytest.mark.parametrize("read", READERS)
def test_all_zero_window_names_no_diode(read):
    assert read([0.0, 0.0])["single"] == ForwardCharge(0.0, None, 0.0)


# --------------------------------------------------------------------------
# NPN shadows of the core
# --------------------------------------------------------------------------

def diffusion_areas(width, fingers):
    """Drain and source area of one NMOS by the kit's formulas, um2."""
    drain = int((fingers + 1) / 2) * width / fingers * 0.29
    source = int((fingers + 2) / 2) * width / fingers * 0.29
    return drain, source


def test_diffusion_areas_by_hand():
    # 8 um in two fingers: one drain and two sources of 4 um x 0.29 um;
    # 4 um in one finger: one of each
    assert diffusion_areas(8.0, 2) == pytest.approx((1.16, 2.32))
    assert diffusion_areas(4.0, 1) == pytest.approx((1.16, 1.16))


def test_core_emitters_match_the_hand_areas(core_netlist, stage_netlist):
    # Two NMOS a stage, drains on A and B, sources on the stage input
    nmos = schematic.read_cell(stage_netlist, "pump_stage").device("MN1")
    drain, source = diffusion_areas(nmos.w, nmos.nf)
    connections = sequence.core_connections(sequence.SequenceBench(wells="selectors"))
    found = junctions.emitters(core_netlist, "pump_core", "xcore", connections)
    expected = {}
    for k in range(1, sequence.STAGES + 1):
        nodes = sequence.stage_nodes(k)
        expected[(nodes["PW"], nodes["A"])] = drain
        expected[(nodes["PW"], nodes["B"])] = drain
        expected[(nodes["PW"], nodes["IN"])] = 2 * source
    assert set(found) == set(expected)
    for node, area in expected.items():
        assert found[node] == pytest.approx(area, rel=0.01), node


# The emitter sits at 1 V and the collector at 4.7 V. The base rests on the
# emitter, holds 0.7 V above it from 1 us to 3 us with the collector 3 V
# above the base, and steps 0.5 V below it at 4.5 us.
EMITTER     = 1.0
COLLECTOR   = EMITTER + FORWARD + 3.0
SHADOW_AREA = 2 * diffusion_areas(8.0, 2)[1]
SHADOW_WINDOWS = (soa.Window("forward", 0.5e-6, 3.5e-6),
                  soa.Window("zero",    3.5e-6, 4.5e-6),
                  soa.Window("reverse", 4.7e-6, STOP))
BASE = (f"PWL(0 {EMITTER:g} {HOLD_START:g} {EMITTER:g} {HOLD_START + EDGE:g} "
        f"{EMITTER + FORWARD:g} {HOLD_START + EDGE + HOLD:g} {EMITTER + FORWARD:g} "
        f"{HOLD_START + 2 * EDGE + HOLD:g} {EMITTER:g} 4.5u {EMITTER:g} "
        f"{4.5e-6 + EDGE:g} {EMITTER - 0.5:g})")


@pytest.fixture(scope="module")
def shadow_charges(tmp_path_factory):
    areas = {("base", "emitter"): SHADOW_AREA}
    shadow, saves, control, names = junctions.npn_lines(areas, {"base": "collector"},
                                                        SHADOW_WINDOWS)
    lines = deck_head("NPN shadow held forward", CORNER)
    lines += [f"VEMITTER   emitter   0 {EMITTER:g}",
              f"VCOLLECTOR collector 0 {COLLECTOR:g}",
              f"VBASE      base      0 {BASE}",
              *shadow,
              ".control", *saves,
              f"tran 1n {STOP:g} 0 {MAX_STEP:g}",
              *window_lines(SHADOW_WINDOWS),
              *control,
              ".endc", ".end"]
    figures = run_deck(Deck("\n".join(lines) + "\n", tuple(names)),
                       tmp_path_factory.mktemp("shadow"))
    return junctions.read_npn(figures, areas, SHADOW_WINDOWS, lengths(SHADOW_WINDOWS))


@pytest.fixture(scope="module")
def kit_collector_current(tmp_path_factory):
    """Collector current of the kit NPN at the hold, scaled by m and by one."""
    device = junctions.NPN_MODEL
    probe = f"@q.x{{}}.q{device.lower()}[ic]"
    lines = deck_head("kit NPN at the forward hold", CORNER)
    lines += [f"VBASE      base      0 {FORWARD:g}",
              f"VCOLLECTOR collector 0 {FORWARD + 3.0:g}",
              f"XSCALED collector base 0 0 {device} m={SHADOW_AREA / junctions.NPN_EMITTER:.6g}",
              f"XUNIT   collector base 0 0 {device}",
              ".control",
              f"save {probe.format('scaled')} {probe.format('unit')}", "op",
              f"let scaled = {probe.format('scaled')}",
              f"let unit = {probe.format('unit')}",
              "print scaled unit", ".endc", ".end"]
    return run_deck(Deck("\n".join(lines) + "\n", ("scaled", "unit")),
                    tmp_path_factory.mktemp("kit_npn"))


def test_kit_npn_scales_with_m(kit_collector_current):
    scaled, unit = kit_collector_current["scaled"], kit_collector_current["unit"]
    assert unit > 0
    assert scaled == pytest.approx(unit * SHADOW_AREA, rel=0.01)


def test_forward_shadow_matches_kit_current_over_the_hold(shadow_charges,
                                                          kit_collector_current):
    expected = kit_collector_current["scaled"] * HOLD
    assert shadow_charges["forward"].value == pytest.approx(expected, rel=0.05)
    assert shadow_charges["forward"].largest == "emitter on emitter in base"


@pytest.mark.parametrize("window", ["zero", "reverse"])
def test_shadow_without_forward_base_reports_near_zero(shadow_charges, window):
    assert shadow_charges[window].value < 1e-4 * shadow_charges["forward"].value


def test_p_well_without_deep_well_fails():
    with pytest.raises(JunctionError, match="p-well pw2 has no deep n-well"):
        junctions.npn_lines({("pw2", "a2"): 1.16}, {"pw1": "nw1"}, SHADOW_WINDOWS)


# --------------------------------------------------------------------------
# Provisional area and junctions of an undrawn cell
# --------------------------------------------------------------------------

CELL = "provisional_cell"

# Bleeder segment of L 100 um: weff = 0.35 - 0.056 - 0.0672 x 0.34 = 0.2712 um,
# heads 2 x 188.2 / (0.2712 + 1.41) = 223.9 ohm, so 2000 x 99.94 / 0.2712 +
# 223.9 = 737.38 kOhm. Drawn as it is, one segment of 100 um:
# (0.35 + 0.48) x (100 + 2 x 2.30) = 86.82 um2.
SEGMENT_LENGTH = 100.0      # um
SEGMENT_OHMS   = 737.38e3   # ohm
SEGMENT_AREA   = 86.818     # um2


@pytest.fixture
def cell_netlist(cases):
    return cases / f"{CELL}.spice"


def test_resistor_area_matches_the_hand_figure(cell_netlist):
    resistance = resistors.resistance(SEGMENT_LENGTH)
    assert resistance == pytest.approx(SEGMENT_OHMS, rel=1e-4)
    area = junctions.provisional_area(cell_netlist, CELL)
    assert area.resistors == pytest.approx(parts.resistor_area(resistance), rel=1e-9)
    assert area.resistors == pytest.approx(SEGMENT_AREA, rel=1e-3)


def test_nmos_and_well_areas_are_the_drawn_ones(cell_netlist):
    layout = db.Layout()
    layout.dbu = 0.001
    nmos, _ = hv_nmos.transistor(layout, "nmos", 2.0, 0.5, 1)
    wells = junctions.provisional_wells(cell_netlist, CELL)
    area = junctions.provisional_area(cell_netlist, CELL)
    assert area.nmos == pytest.approx(nmos.dbbox().area(), rel=1e-9)
    assert area.n_wells == pytest.approx(wells.n_wells["na"].area, rel=1e-9)
    assert area.total == pytest.approx(area.resistors + area.nmos + area.n_wells)


BAD_CELLS = [
    ("XM1 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5",
     "XM1 OUT IN VSS PA sky130_fd_pr__nfet_g5v0d10v5",   "sits in an isolated p-well"),
    ("XR1 IN OUT VSS sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1",
     "XC1 IN OUT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1", "cap_mim_m3_1, which the estimate"),
]


@pytest.mark.parametrize("old, new, message", BAD_CELLS, ids=["isolated_nmos", "capacitor"])
def test_undrawn_device_fails(tmp_path, cell_netlist, old, new, message):
    text = cell_netlist.read_text()
    assert old in text
    path = tmp_path / f"{CELL}.spice"
    path.write_text(text.replace(old, new).replace("IN OUT NA VSS", "IN OUT NA PA VSS"))
    with pytest.raises(JunctionError, match=message):
        junctions.provisional_area(path, CELL)


def test_missing_cell_netlist_fails(tmp_path):
    with pytest.raises(JunctionError, match="cannot read .*absent.spice"):
        junctions.provisional_area(tmp_path / "absent.spice", CELL)


def test_provisional_lines_give_each_well_two_diodes(tmp_path, cell_netlist):
    second = "XM3 OUT IN NB NB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=2 m=1"
    path = tmp_path / f"{CELL}.spice"
    path.write_text(cell_netlist.read_text()
                    .replace(".ends", f"{second}\n.ends")
                    .replace("IN OUT NA VSS", "IN OUT NA NB VSS"))
    wells = junctions.provisional_wells(path, CELL)
    lines, diodes = junctions.provisional_lines("cell", wells)

    expected = []
    for index, net in enumerate(("na", "nb")):
        shape = wells.n_wells[net]
        expected += [f"dcellb{index} 0 {net} junction_nw2ps_bottom "
                     f"area={junctions.figure(shape.area)}",
                     f"dcells{index} 0 {net} junction_nw2ps_side "
                     f"area={junctions.figure(shape.perimeter)}"]
    assert [line for line in lines if not line.startswith("*")] == expected
    assert diodes == [("na", "nw2ps", "dcellb0"), ("na", "nw2ps", "dcells0"),
                      ("nb", "nw2ps", "dcellb1"), ("nb", "nw2ps", "dcells1")]
    assert wells.n_wells["nb"].area > wells.n_wells["na"].area


def test_provisional_lines_refuse_an_isolated_p_well(tmp_path, cell_netlist):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(cell_netlist.read_text()
                    .replace("XM1 OUT IN VSS VSS", "XM1 OUT IN VSS PA")
                    .replace("IN OUT NA VSS", "IN OUT NA PA VSS"))
    with pytest.raises(JunctionError, match="isolated p-wells pa need deep n-well nets"):
        junctions.provisional_lines("cell", junctions.provisional_wells(path, CELL))
