# --------------------------------------------------------------------------
# test_soa.py    safe-operating figure: reader, margins and an ngspice point
# --------------------------------------------------------------------------

import math

import pytest

from cacboost import soa
from cacboost.netlists import Corner, Deck, SimulationError, deck_head, run_deck
from cacboost.schematic import NetlistError, flatten_cell

TWO_PORTS = {"A": "a", "B": "b", "IN": "vin", "OUT": "vout", "PW": "pw", "NW": "nw"}
TWO_WELLS = {"pw": "vout"}
RUN       = soa.Window("run", 0.0, 20e-9)
CLOCKED   = soa.Window("clocked", 0.0, 20e-9, period=5e-9)
STOP      = 20e-9


def two_probe(cases, windows=(RUN,), netlist="soa_two.spice", ports=TWO_PORTS,
              wells=TWO_WELLS):
    return soa.probe(cases / netlist, "soa_two", "xcore", ports, windows, wells=wells)


def safe_level(pair):
    """A level well inside the pair's range."""
    low, high = pair.rating.low, pair.rating.high
    if math.isfinite(low) and math.isfinite(high):
        return (low + high) / 2
    return high - 3.0


def log_text(probe, extremes=None, charges=None, spans=None, stop=STOP):
    """ngspice output of a run with every pair at a safe level except those given.

    `extremes` maps (device, pair) to (lowest, highest) in every window,
    `charges` maps a device to its forward charge over each window.
    """
    extremes = extremes or {}
    charges = charges or {}
    spans = spans or {}
    lines = ["Note: Simulation executed from .control section", f"soa_stop = {stop:e}"]
    for name, measure in probe.measures.items():
        if measure.kind in ("from", "to"):
            window = probe.windows[measure.window]
            begin, end = spans.get(window.name, (window.begin, window.end))
            value = begin if measure.kind == "from" else end
            lines.append(f"{name} = {value:e}")
        elif measure.kind == "pair":
            pair = probe.pairs[measure.item]
            level = safe_level(pair)
            lowest, highest = extremes.get((pair.device, pair.name), (level, level))
            value = lowest if measure.extreme == "min" else highest
            lines.append(f"{name:<20}=  {value:e} at=  {1.5e-08:e}")
        elif measure.kind == "charge":
            device = probe.junctions[measure.item].path
            lines.append(f"{name:<20}=  {charges.get(device, 0.0):e} from=  0 to=  {stop:e}")
    return "\n".join(lines) + "\n"


def figures_of(tmp_path, probe, text):
    log = tmp_path / "bench.log"
    log.write_text(text)
    return soa.read_figures(probe, log)


# --------------------------------------------------------------------------
# Rating table
# --------------------------------------------------------------------------

def test_ratings_name_pages_and_classes():
    for rating in soa.RATINGS:
        assert rating.rating_class in soa.CLASSES
        assert rating.low < rating.high
        assert ", " in rating.source and ".rst" not in rating.source
    assert set(soa.CLASSES) == {"body", "gate", "drain_source", "junction", "mim", "resistor"}


# --------------------------------------------------------------------------
# Hierarchical reader
# --------------------------------------------------------------------------

def test_cell_is_flattened_with_ngspice_names(cases):
    ports = dict(ND="nd", NG="ng", NS="ns", PW="pw", PD="pd", PG="pg", PS="ps",
                 NW="nw", T="t", Z="z", Y="y", VSS="0")
    devices = {device.path: device for device in
               flatten_cell(cases / "soa_point.spice", "soa_point", "XDUT", ports)}
    assert list(devices) == ["xdut.x1.xmn1", "xdut.x1.xmp1", "xdut.x1.xc1",
                             "xdut.x1.xr1", "xdut.xr2"]
    assert devices["xdut.x1.xmn1"].nodes == {"d": "nd", "g": "ng", "s": "ns", "b": "pw"}
    assert devices["xdut.x1.xc1"].nodes == {"c0": "t", "c1": "xdut.x1.mid"}
    assert devices["xdut.x1.xr1"].nodes == {"r0": "xdut.x1.mid", "r1": "z", "b": "0"}
    assert devices["xdut.x1.xr1"].model == "res_xhigh_po_0p35"


def test_counts_are_read(cases):
    devices = {device.path: device for device in
               flatten_cell(cases / "soa_two.spice", "soa_two", "xcore", TWO_PORTS)}
    assert devices["xcore.xmp1"].count == 2
    assert devices["xcore.xmn1"].count == 1


def test_wells_are_scored_once(cases):
    probe = two_probe(cases)
    wells = [(pair.device, pair.name) for pair in probe.pairs if pair.model in soa.WELL_MODELS]
    assert wells == [("nw", "V_SUB_NW"), ("nw", "V_NW_SUB"), ("pw", "V_PW_DNW"),
                     ("pw", "V_DNW_PW"), ("vout", "V_SUB_DNW"), ("vout", "V_DNW_SUB")]
    assert "save all" in probe.save_lines
    assert any("@m.xcore.xmp2.msky130_fd_pr__pfet_g5v0d10v5[ibd]" in line
               for line in probe.save_lines)


# --------------------------------------------------------------------------
# Limits of each class
# --------------------------------------------------------------------------

LIMIT_CASES = [
    # device        pair        lowest   highest  class            margin
    ("xcore.xmn1", "V_BS",      -1.0,    0.001,   "body",          -0.001),
    ("xcore.xmn1", "V_BS",      -1.0,    -0.001,  "body",          0.001),
    ("xcore.xmp1", "V_BS",      -0.001,  1.0,     "body",          -0.001),
    ("xcore.xmp1", "V_BS",      0.001,   1.0,     "body",          0.001),
    ("pw",         "V_PW_DNW",  None,    0.001,   "body",          -0.001),
    ("xcore.xmn1", "V_GS",      -1.0,    5.501,   "gate",          -0.001),
    ("xcore.xmn1", "V_GS",      -1.0,    5.499,   "gate",          0.001),
    ("xcore.xmp2", "V_GD",      -5.501,  1.0,     "gate",          -0.001),
    ("xcore.xmp2", "V_GD",      -5.499,  1.0,     "gate",          0.001),
    ("xcore.xmn2", "V_DS",      -1.0,    11.001,  "drain_source",  -0.001),
    ("xcore.xmn2", "V_DS",      -1.0,    10.999,  "drain_source",  0.001),
    ("xcore.xc1",  "V_C0_C1",   -5.001,  1.0,     "mim",           -0.001),
    ("xcore.xc2",  "V_C0_C1",   -1.0,    4.999,   "mim",           0.001),
    ("xcore.xr1",  "V_R0_R1",   -1.0,    5.001,   "resistor",      -0.001),
    ("xcore.xr1",  "V_R0_R1",   -4.999,  1.0,     "resistor",      0.001),
    ("xcore.xmn1", "V_DB",      None,    11.001,  "junction",      -0.001),
    ("xcore.xmn1", "V_DB",      None,    10.999,  "junction",      0.001),
    ("xcore.xmp1", "V_BD",      None,    11.001,  "junction",      -0.001),
    ("nw",         "V_NW_SUB",  None,    11.001,  "junction",      -0.001),
    ("vout",       "V_DNW_SUB", None,    10.999,  "junction",      0.001),
]


@pytest.mark.parametrize("device, pair, lowest, highest, group, margin", LIMIT_CASES)
def test_margin_at_each_limit(cases, tmp_path, device, pair, lowest, highest, group, margin):
    probe = two_probe(cases)
    figures = figures_of(tmp_path, probe,
                         log_text(probe, {(device, pair): (lowest, highest)}))["run"]
    least = figures.classes[group]
    assert least.value == pytest.approx(margin, abs=1e-9)
    assert (least.device, least.pair) == (device, pair)
    assert figures.soa_margin_v == pytest.approx(margin, abs=1e-9)
    assert (figures.worst.device, figures.worst.pair) == (device, pair)


def test_gate_is_scored_to_both_diffusions(cases, tmp_path):
    probe = two_probe(cases)
    text = log_text(probe, {("xcore.xmn1", "V_GD"): (-1.0, 5.6),
                            ("xcore.xmn1", "V_GS"): (-1.0, 1.0)})
    gate = figures_of(tmp_path, probe, text)["run"].classes["gate"]
    assert gate.value == pytest.approx(-0.1, abs=1e-9)
    assert (gate.device, gate.pair, gate.seen) == ("xcore.xmn1", "V_GD", 5.6)


# --------------------------------------------------------------------------
# Worst of unequal values, in both orders
# --------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, worst", [(0.010, 0.020, "xcore.xmn2"),
                                                  (0.020, 0.010, "xcore.xmn1")])
def test_worst_body_names_its_device(cases, tmp_path, first, second, worst):
    probe = two_probe(cases)
    text = log_text(probe, {("xcore.xmn1", "V_BS"): (-1.0, first),
                            ("xcore.xmn2", "V_BS"): (-1.0, second)})
    figures = figures_of(tmp_path, probe, text)["run"]
    assert figures.soa_margin_v == pytest.approx(-0.020, abs=1e-9)
    assert figures.worst.device == worst
    assert figures.classes["body"].device == worst
    assert figures.forward_bias_v == pytest.approx(0.020, abs=1e-9)
    assert figures.forward.device == worst


@pytest.mark.parametrize("first, second, largest", [(1e-15, 3e-15, "xcore.xmn2"),
                                                    (3e-15, 1e-15, "xcore.xmn1")])
def test_largest_charge_names_its_device(cases, tmp_path, first, second, largest):
    probe = two_probe(cases, windows=(CLOCKED,))
    text = log_text(probe, charges={"xcore.xmn1": first, "xcore.xmn2": second})
    charge = figures_of(tmp_path, probe, text)["clocked"].charge

    # 4 fC over a 20 ns window of 5 ns periods
    assert charge.value == pytest.approx(1e-15, rel=1e-9)
    assert charge.per_period
    assert charge.device == largest
    assert charge.share == pytest.approx(0.75)


def test_all_bodies_reverse_give_negative_forward_bias(cases, tmp_path):
    probe = two_probe(cases)
    figures = figures_of(tmp_path, probe, log_text(probe))["run"]

    # Safe levels: NMOS V_BS -2.75 V, PMOS V_BS 2.75 V, well pairs -3.0 V
    assert figures.forward_bias_v == pytest.approx(-2.75)
    assert figures.charge.device is None and figures.charge.value == 0.0


@pytest.mark.parametrize("boost, run, window", [(0.3, 0.1, "run"), (0.1, 0.3, "boost")])
def test_combined_windows_keep_the_least(cases, tmp_path, boost, run, window):
    windows = (soa.Window("boost", 0.0, 10e-9), soa.Window("run", 10e-9, 20e-9))
    probe = two_probe(cases, windows=windows)
    figures = {}
    for name, margin in (("boost", boost), ("run", run)):
        text = log_text(probe, {("xcore.xc1", "V_C0_C1"): (-1.0, 5.0 - margin)})
        figures[name] = figures_of(tmp_path, probe, text)[name]
    together = soa.combine(figures)
    assert together.soa_margin_v == pytest.approx(0.1, abs=1e-9)
    assert together.worst.window == window
    assert together.classes["mim"].window == window


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

@pytest.mark.parametrize("netlist, message", [
    ("soa_unknown_device.spice", r"soa_unknown_device\.spice:4: unknown device level_shifter "
                                 r"\(instance XU1\)"),
    ("soa_unrated.spice",        r"no rating for sky130_fd_pr__nfet_01v8 \(instance xcore\.xmn1"),
    ("soa_ideal.spice",          r"soa_ideal\.spice:7: element R1 in \.subckt soa_leaf is an "
                                 r"ideal element"),
])
def test_bad_netlist_is_refused(cases, netlist, message):
    with pytest.raises(NetlistError, match=message):
        two_probe(cases, netlist=netlist)


def test_missing_port_is_refused(cases):
    ports = {port: node for port, node in TWO_PORTS.items() if port != "NW"}
    with pytest.raises(NetlistError, match="no testbench node given for port NW of soa_two"):
        two_probe(cases, ports=ports)


def test_isolated_well_without_deep_nwell_is_refused(cases):
    with pytest.raises(NetlistError, match="isolated p-well pw and no deep n-well"):
        two_probe(cases, wells={})


def test_reversed_window_is_refused(cases):
    with pytest.raises(ValueError, match="not after its begin"):
        two_probe(cases, windows=(soa.Window("run", 20e-9, 10e-9),))


def test_missing_measure_is_refused(cases, tmp_path):
    probe = two_probe(cases)
    text = "".join(line + "\n" for line in log_text(probe).splitlines()
                   if not line.startswith("soa7_0_max "))
    with pytest.raises(SimulationError, match=r"bench\.log: 1 SOA measures not printed, "
                                              r"first soa7_0_max"):
        figures_of(tmp_path, probe, text)


def test_garbled_measure_is_refused(cases, tmp_path):
    probe = two_probe(cases)
    text = log_text(probe).replace("soa3_0_min          =  ", "soa3_0_min          =  1.2.")
    with pytest.raises(SimulationError, match=r"bench\.log:\d+: measure soa3_0_min printed as"):
        figures_of(tmp_path, probe, text)


def test_failed_measure_is_refused(cases, tmp_path):
    probe = two_probe(cases)
    text = log_text(probe) + (" meas tran soa2_0_max max soa2 from=$&soa_from0 "
                              "to=$&soa_to0 failed!\n")
    with pytest.raises(SimulationError, match=r"bench\.log:\d+: ngspice reported .*failed"):
        figures_of(tmp_path, probe, text)


def test_repeated_measure_is_refused(cases, tmp_path):
    probe = two_probe(cases)
    text = log_text(probe)
    text += text.splitlines()[5] + "\n"
    with pytest.raises(SimulationError, match="printed a second time"):
        figures_of(tmp_path, probe, text)


def test_window_past_the_run_is_refused(cases, tmp_path):
    probe = two_probe(cases, windows=(soa.Window("run", 0.0, "$&run_end"),))
    text = log_text(probe, spans={"run": (0.0, 25e-9)})
    with pytest.raises(SimulationError, match="window run ends at 2.5e-08 s, after the run"):
        figures_of(tmp_path, probe, text)


def test_missing_log_is_refused(cases, tmp_path):
    with pytest.raises(SimulationError, match="cannot read the ngspice log"):
        soa.read_figures(two_probe(cases), tmp_path / "bench.log")


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

def test_table_lists_every_figure(cases, tmp_path):
    probe = two_probe(cases, windows=(RUN, CLOCKED))
    text = log_text(probe, {("xcore.xmn1", "V_BS"): (-1.0, 0.02)},
                    charges={"xcore.xmn1": 2e-15})
    figures = figures_of(tmp_path, probe, text)
    plain = soa.table(figures)
    assert "run      soa_margin_v    -0.020 V" in plain
    assert "clocked  forward charge  5e-16 C/period" in plain
    rst = soa.table(figures, style="rst").splitlines()
    assert rst[0] == rst[2] == rst[-1] and set(rst[0]) == {"=", " "}
    assert len(rst) == 4 + 2 * 9


# --------------------------------------------------------------------------
# One point run in ngspice
# --------------------------------------------------------------------------

POINT_PORTS = dict(ND="nd", NG="ng", NS="ns", PW="pw", PD="pd", PG="pg", PS="ps",
                   NW="nw", T="t", Z="z", Y="y", VSS="0")

# NMOS drain below its source, PMOS drain 0.75 V above its n-well, the MIM
# from T to the leaf's internal node, which XR1 holds at Z
POINT_VOLTS = dict(nd=1.0, ng=4.0, ns=3.0, pw=0.5, pd=7.0, pg=2.0, ps=6.0, nw=6.25,
                   t=5.3, z=1.0, y=4.5, dnw=6.0)

POINT_MARGINS = {
    ("xdut.x1.xmn1", "V_BS"):      0.5,     # 0.5 - min(1.0, 3.0) = -0.5 in -5.5 to 0
    ("xdut.x1.xmn1", "V_GS"):      4.5,     # 4.0 - 3.0 = 1.0
    ("xdut.x1.xmn1", "V_GD"):      2.5,     # 4.0 - 1.0 = 3.0
    ("xdut.x1.xmn1", "V_DS"):      9.0,     # 1.0 - 3.0 = -2.0
    ("xdut.x1.xmn1", "V_DB"):      8.5,     # max(1.0, 3.0) - 0.5 = 2.5
    ("xdut.x1.xmp1", "V_BS"):      -0.75,   # 6.25 - max(7.0, 6.0) = -0.75 in 0 to 5.5
    ("xdut.x1.xmp1", "V_GS"):      1.5,     # 2.0 - 6.0 = -4.0
    ("xdut.x1.xmp1", "V_GD"):      0.5,     # 2.0 - 7.0 = -5.0
    ("xdut.x1.xmp1", "V_DS"):      10.0,    # 7.0 - 6.0 = 1.0
    ("xdut.x1.xmp1", "V_BD"):      10.75,   # 6.25 - min(7.0, 6.0) = 0.25
    ("xdut.x1.xc1",  "V_C0_C1"):   0.7,     # 5.3 - 1.0 = 4.3
    ("xdut.x1.xr1",  "V_R0_R1"):   5.0,     # 1.0 - 1.0 = 0
    ("xdut.xr2",     "V_R0_R1"):   1.5,     # 1.0 - 4.5 = -3.5
    ("nw",           "V_SUB_NW"):  6.25,    # 0 - 6.25
    ("nw",           "V_NW_SUB"):  4.75,    # 6.25 - 0
    ("pw",           "V_PW_DNW"):  5.5,     # 0.5 - 6.0
    ("pw",           "V_DNW_PW"):  5.5,     # 6.0 - 0.5
    ("dnw",          "V_SUB_DNW"): 6.0,     # 0 - 6.0
    ("dnw",          "V_DNW_SUB"): 5.0,     # 6.0 - 0
}

POINT_CLASSES = {
    "body":         (-0.75, "xdut.x1.xmp1", "V_BS"),
    "gate":         (0.5,   "xdut.x1.xmp1", "V_GD"),
    "drain_source": (9.0,   "xdut.x1.xmn1", "V_DS"),
    "junction":     (4.75,  "nw",           "V_NW_SUB"),
    "mim":          (0.7,   "xdut.x1.xc1",  "V_C0_C1"),
    "resistor":     (1.5,   "xdut.xr2",     "V_R0_R1"),
}


def test_point_in_ngspice(cases, tmp_path):
    windows = (soa.Window("hold", 2e-9, "$&hold_end"),
               soa.Window("clocked", 0.0, 20e-9, period=5e-9))
    probe = soa.probe(cases / "soa_point.spice", "soa_point", "xdut", POINT_PORTS, windows,
                      wells={"pw": "dnw"})

    lines = deck_head("SOA point", Corner()) + [f".include {cases / 'soa_point.spice'}"]
    lines += [f"V{node.upper()} {node} 0 {volts}" for node, volts in POINT_VOLTS.items()]
    lines += ["xdut " + " ".join(POINT_PORTS.values()) + " soa_point",
              ".control", "set num_threads=1"]
    lines += list(probe.save_lines)
    lines += ["tran 1n 20n", "let hold_end = 18e-9",
              "meas tran i_nwell avg i(vnw) from=0 to=20n"]
    lines += list(probe.control_lines) + [".endc", ".end"]
    printed = run_deck(Deck("\n".join(lines) + "\n", ("i_nwell",)), folder=tmp_path)
    figures = soa.read_figures(probe, tmp_path / "bench.log")

    for name in ("hold", "clocked"):
        margins = {(m.device, m.pair): m.value for m in figures[name].margins}
        assert margins == pytest.approx(POINT_MARGINS, abs=1e-3)
        for group, (margin, device, pair) in POINT_CLASSES.items():
            least = figures[name].classes[group]
            assert (least.value, least.device, least.pair) == (
                pytest.approx(margin, abs=1e-3), device, pair)
        assert figures[name].soa_margin_v == pytest.approx(-0.75, abs=1e-3)
        assert figures[name].forward_bias_v == pytest.approx(0.75, abs=1e-3)
        assert figures[name].forward.device == "xdut.x1.xmp1"

    # The n-well source carries the forward drain current of XMP1, against
    # which the saved junction currents are checked for sign and scale
    clocked = figures["clocked"].charge
    assert clocked.device == "xdut.x1.xmp1" and clocked.share == pytest.approx(1.0)
    assert printed["i_nwell"] > 1e-10
    assert clocked.value == pytest.approx(printed["i_nwell"] * 5e-9, rel=0.01)
    assert figures["hold"].charge.value == pytest.approx(printed["i_nwell"] * 16e-9, rel=0.01)
