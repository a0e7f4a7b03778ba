# --------------------------------------------------------------------------
# test_stage_bench.py    stage chain testbench against the Dickson relation
# --------------------------------------------------------------------------

import pytest

from cacboost import netlists

# --------------------------------------------------------------------------
# Bench point
# --------------------------------------------------------------------------

VDD       = 3.3
STAGES    = 3
FREQUENCY = 8e6
LOAD      = 20e-6
STOP      = 16e-6
WINDOWS   = ((12e-6, 14e-6), (14e-6, 16e-6))

# The block's clock has 5 ns edges. The Dickson relation has no term for the
# charge that flows back through the cross-coupled pair while an edge is under
# way, and at 5 ns that loss takes the chain about 0.85 V below the relation.
# That case stays in as a listed miss; the same chain with 1 ns edges shows the
# relation itself.
EDGE       = 5e-9
SHORT_EDGE = 1e-9

# Half the smallest shift that a factor of 2 in the droop term gives
# (3 x 0.53 V / 2 = 0.80 V); a swapped sense moves the output by 3.2 V
TOLERANCE = 0.4

SHARE_TOLERANCE  = 0.2
SETTLE_TOLERANCE = 0.03


# --------------------------------------------------------------------------
# Kit figures used by the hand calculation
# --------------------------------------------------------------------------

EPSILON_OXIDE = 3.9 * 8.854e-12

# Gate oxide and gate overlap, from the nhv_model and phv_model cards of
# continuous/models_fet.spice (toxe, cgso = cgdo)
NMOS_OXIDE   = 11.60e-9
PMOS_OXIDE   = 11.75e-9
NMOS_OVERLAP = 2.755e-10
PMOS_OVERLAP = 1.942e-10

# Zero-bias drain junction per area and per perimeter at tt, from the same
# cards (cjs, cjsws) with sw_nsd_pw_cj and sw_psd_nw_cj of
# continuous/parameters_fet_tt.spice. Zero bias gives the upper bound.
NMOS_JUNCTION_AREA      = 8.31e-4
NMOS_JUNCTION_PERIMETER = 8.64e-11
PMOS_JUNCTION_AREA      = 7.41e-4
PMOS_JUNCTION_PERIMETER = 1.00e-10

# Saturation current and threshold at W/L = 7/0.5, tt, from the parameter
# tables of the 5.0V/10.5V NMOS and PMOS FET pages (IDSNS50H, VTXNS50H,
# IDSPS50H, VTXPS50H). The table gives no bias, so a gate drive of 5 V,
# the device rating, is assumed for the square-law fit.
NMOS_SATURATION = 12.1e-3
NMOS_THRESHOLD  = 0.822
PMOS_SATURATION = 7.02e-3
PMOS_THRESHOLD  = 0.956
TABLE_RATIO     = 7 / 0.5
TABLE_DRIVE     = 5.0


def _drain_extent(device):
    """Drain area (m2) and perimeter (m) as the schematic's ad and pd give them."""
    width   = device.w
    fingers = device.nf
    drains  = (fingers + 1) // 2
    area      = drains * width / fingers * 0.29
    perimeter = 2 * drains * (width / fingers + 0.29)
    return area * 1e-12, perimeter * 1e-6


def _gate(device, oxide, overlap):
    width  = device.w * 1e-6
    length = device.l * 1e-6
    return EPSILON_OXIDE / oxide * width * length + 2 * overlap * width


def _on_resistance(device, saturation, threshold):
    # Square-law gain from the table point, then triode at a VDD gate drive
    gain = 2 * saturation / (TABLE_RATIO * (TABLE_DRIVE - threshold) ** 2)
    ratio = device.w / device.l
    return 1.0 / (gain * ratio * (VDD - threshold))


def hand_output(stage):
    """VOUT = VDD + N (alpha VDD - V_sw - I_out / (2 f C))."""
    nmos = stage.device("MN2")
    pmos = stage.device("MP2")

    # Stage capacitance
    # Series pair cap_mim_m3_1 under cap_mim_m3_2, from the drawn W and L
    # and the kit's nominal 2 fF/um2 with 0.15 um edge growth (2.495 pF)
    capacitance = netlists.pair_capacitance(stage, "A")

    # Top-node parasitic
    # Node A is the gate of MN2 and MP2 and the drain of MN1 and MP1
    nmos_area, nmos_perimeter = _drain_extent(stage.device("MN1"))
    pmos_area, pmos_perimeter = _drain_extent(stage.device("MP1"))
    parasitic = (_gate(nmos, NMOS_OXIDE, NMOS_OVERLAP)
                 + _gate(pmos, PMOS_OXIDE, PMOS_OVERLAP)
                 + NMOS_JUNCTION_AREA * nmos_area
                 + NMOS_JUNCTION_PERIMETER * nmos_perimeter
                 + PMOS_JUNCTION_AREA * pmos_area
                 + PMOS_JUNCTION_PERIMETER * pmos_perimeter)
    alpha = capacitance / (capacitance + parasitic)

    # Switch drop
    # In each half period one NMOS and one PMOS of a stage carry the
    # branch current, which equals the output current
    switch = (_on_resistance(nmos, NMOS_SATURATION, NMOS_THRESHOLD)
              + _on_resistance(pmos, PMOS_SATURATION, PMOS_THRESHOLD))

    # Output current
    # Load plus the divider stand-in on the output pair, VOUT / (2 x 4.5 MOhm),
    # so the relation is solved for VOUT in closed form
    divider = 2 * netlists.StageBench().divider
    droop_per_amp = 1.0 / (2 * FREQUENCY * capacitance)
    gain = alpha * VDD - LOAD * (switch + droop_per_amp)
    slope = STAGES * (switch + droop_per_amp) / divider
    vout = (VDD + STAGES * gain) / (1 + slope)
    return vout, {"capacitance": capacitance, "parasitic": parasitic,
                  "alpha": alpha, "switch": switch,
                  "droop": (LOAD + vout / divider) * droop_per_amp}


# --------------------------------------------------------------------------
# One run of the three-stage chain at tt, 3.3 V, 20 uA, 8 MHz
# --------------------------------------------------------------------------

def run_chain(folder, edge):
    bench = netlists.StageBench(stages=STAGES, corner=netlists.Corner("tt", VDD, 27),
                                frequency=FREQUENCY, edge=edge, load=LOAD,
                                stop=STOP, output_windows=WINDOWS,
                                start_values=True)
    deck = netlists.stage_bench(bench)
    figures = netlists.run_deck(deck, folder)
    return netlists.read_stage(), deck, figures


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    return run_chain(tmp_path_factory.mktemp("stage_bench"), EDGE)


@pytest.fixture(scope="module")
def short_edge_chain(tmp_path_factory):
    return run_chain(tmp_path_factory.mktemp("stage_bench_short_edges"), SHORT_EDGE)


def check_dickson(run):
    stage, _, figures = run
    early = figures[f"out{STAGES}_mean_0"]
    late  = figures[f"out{STAGES}_mean_1"]
    assert abs(late - early) < SETTLE_TOLERANCE, "output not settled"

    expected, terms = hand_output(stage)
    assert 0.95 < terms["alpha"] < 1.0
    assert abs(late - expected) < TOLERANCE, (
        f"simulated {late:.3f} V against {expected:.3f} V from the relation "
        f"(alpha {terms['alpha']:.3f}, V_sw {terms['switch'] * LOAD * 1e3:.1f} mV, "
        f"droop {terms['droop']:.3f} V per stage)")


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss misses:dickson_5ns_edges: reversion through the "
                          "cross-coupled pair during 5 ns edges, not in the Dickson relation")
def test_output_follows_dickson_relation(chain):
    check_dickson(chain)


def test_output_follows_dickson_relation_with_short_edges(short_edge_chain):
    check_dickson(short_edge_chain)


def test_middle_nodes_start_at_share(chain):
    stage, deck, figures = chain

    def start(node):
        return figures["start_" + node.replace(".", "_")]

    pairs = [("vout", "mout", "0", 0.5)]
    for nodes in deck.stages:
        for branch in "AB":
            top    = stage.device(f"C{branch}2")
            bottom = stage.device(f"C{branch}1")
            share  = netlists.mim_capacitance(top) / (netlists.mim_capacitance(top)
                                                      + netlists.mim_capacitance(bottom))
            pairs.append((nodes[branch], nodes["M" + branch], nodes["CK" + branch], share))

    for top, middle, bottom, share in pairs:
        low = 0.0 if bottom == "0" else start(bottom)
        target = low + (start(top) - low) * share
        assert abs(start(middle) - target) < SHARE_TOLERANCE, (
            f"{middle} starts at {start(middle):.3f} V, its share is {target:.3f} V")


# --------------------------------------------------------------------------
# Generator inputs
# --------------------------------------------------------------------------

def test_wells_tied_one_stage_away():
    deck = netlists.stage_bench(netlists.StageBench(stages=3))
    instances = {line.split()[0]: line.split()[1:-1]
                 for line in deck.text.splitlines() if line.startswith("X")}
    port = {name: index for index, name in enumerate(netlists.STAGE_PORTS)}

    expected = {"X1": ("vdd",  "out1", "phase1", "0",    "out2"),
                "X2": ("out1", "out2", "phase2", "vdd",  "vout"),
                "X3": ("out2", "vout", "phase1", "out1", "nw3")}
    for name, (stage_in, stage_out, clock, pwell, nwell) in expected.items():
        nodes = instances[name]
        assert nodes[port["IN"]]  == stage_in
        assert nodes[port["OUT"]] == stage_out
        assert nodes[port["CKA"]] == clock
        assert nodes[port["PW"]]  == pwell
        assert nodes[port["NW"]]  == nwell
        assert nodes[port["A"]]   == "a" + name[1]
        assert nodes[port["B"]]   == "b" + name[1]
    assert instances["XNWA3"][:3] == ["a3", "b3", "nw3"]
    assert instances["XNWB3"][:3] == ["b3", "a3", "nw3"]


def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(netlists.NetlistError, match="no schematic netlist"):
        netlists.stage_bench(netlists.StageBench(), netlist=tmp_path / "pump_stage.spice")


def _truncated(text):
    return text[:text.lower().index(".ends")]


def _wrong_ports(text):
    return text.replace(" MA MB PW NW VSS", " MA MB NW PW VSS", 1)


def _no_subcircuit(text):
    return text.replace(".subckt pump_stage", ".subckt pump_cell", 1)


@pytest.mark.parametrize("garble, message", [
    (_truncated,     "no .ends"),
    (_wrong_ports,   "ports"),
    (_no_subcircuit, "no .subckt pump_stage"),
    (lambda text: "", "no .subckt pump_stage"),
])
def test_garbled_netlist_is_an_error(tmp_path, garble, message):
    netlist = tmp_path / "pump_stage.spice"
    netlist.write_text(garble(netlists.STAGE_NETLIST.read_text()))
    with pytest.raises(netlists.NetlistError, match=message):
        netlists.stage_bench(netlists.StageBench(), netlist=netlist)


def test_binary_netlist_is_an_error(tmp_path):
    netlist = tmp_path / "pump_stage.spice"
    netlist.write_bytes(bytes(range(256)))
    with pytest.raises(netlists.NetlistError):
        netlists.stage_bench(netlists.StageBench(), netlist=netlist)


def test_unknown_kit_corner_is_an_error():
    with pytest.raises(netlists.NetlistError, match="process"):
        netlists.stage_bench(netlists.StageBench(corner=netlists.Corner("nokit")))


# --------------------------------------------------------------------------
# Runner failures
# --------------------------------------------------------------------------

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = netlists.Deck("* empty\n.end\n")
    with pytest.raises(netlists.SimulationError, match="not found"):
        netlists.run_deck(deck, tmp_path / "run")


def test_failed_run_fails(tmp_path):
    deck = netlists.Deck("* unknown cell\nV1 a 0 1\nX1 a 0 nocell\n"
                         ".tran 1n 10n\n.meas tran level find v(a) at=5n\n.end\n",
                         ("level",))
    with pytest.raises(netlists.SimulationError, match="exited"):
        netlists.run_deck(deck, tmp_path / "run")


def test_failed_measure_fails(tmp_path):
    deck = netlists.Deck("* measure past the end\nV1 a 0 1\nR1 a 0 1k\n"
                         ".tran 1n 10n\n.meas tran level find v(a) at=50n\n.end\n",
                         ("level",))
    with pytest.raises(netlists.SimulationError, match="measure"):
        netlists.run_deck(deck, tmp_path / "run")
