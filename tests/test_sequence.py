# --------------------------------------------------------------------------
# test_sequence.py    pump core from power-up through boost, run and off
# --------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import pathlib

import pytest

from conftest import exported

from cacboost import netlists, resistors
from pumpbench import sequence
from cacboost.schematic import NetlistError

# Corners run in CI; benches/pump_core_sequence.py runs all six
CORNERS = ("tt", "ss_cold_3v0", "ff_hot_3v6")
CLASSES = ("body", "gate", "drain_source", "junction", "mim", "resistor")

# Boost time row of the lock
BOOST_TIME = 500e-6

# Classes an option does not hold, each a listed miss in signoff/pending
MISSES = {
    ("fixed", "body"):     "listed miss misses:core_body_fixed_ties: the stage-2 p-well on "
                           "VDD sits over its deep n-well on VOUT at power-up, and the PMOS "
                           "bodies lag their n-wells on the first edges of the boost and "
                           "behind the stage-3 selector",
    ("selectors", "body"): "listed miss misses:core_body_selectors: each selector is a "
                           "threshold late, on the first edges of the boost and on the edges "
                           "of the run",
    ("well_bias", "body"): "listed miss misses:core_body_well_bias: the n-well selectors of "
                           "the well-bias cell pick among next-stage nodes that are not yet "
                           "in order on the first edges of the boost, and the cell's own GUP "
                           "selector lags in the run",
}

# R14 limit on the stage-3 gates in the off mode, below the 5.5 V rating
OFF_GATE_LIMIT = 5.0


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

@pytest.fixture(scope="session")
def sequences(core_netlist, tmp_path_factory):
    """Every option at the CI corners, two runs at a time, one thread each."""
    corners = netlists.lock_corners()
    folder = tmp_path_factory.mktemp("sequence")
    cell = exported("well_bias")
    jobs = {(wells, name): sequence.SequenceBench(corner=corners[name], wells=wells,
                                                  well_netlist=cell)
            for wells in sequence.WELL_OPTIONS for name in CORNERS}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {key: pool.submit(sequence.run, bench, folder / f"{key[0]}_{key[1]}",
                                    core_netlist)
                   for key, bench in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def _cases(with_classes=False):
    cases = []
    for wells in sequence.WELL_OPTIONS:
        for corner in CORNERS:
            if not with_classes:
                cases.append(pytest.param(wells, corner, id=f"{wells}-{corner}"))
                continue
            for klass in CLASSES:
                marks = ()
                if (wells, klass) in MISSES:
                    marks = pytest.mark.xfail(strict=True, raises=AssertionError,
                                              reason=MISSES[(wells, klass)])
                cases.append(pytest.param(wells, corner, klass, marks=marks,
                                          id=f"{wells}-{corner}-{klass}"))
    return cases


# --------------------------------------------------------------------------
# Boost and regulation
# --------------------------------------------------------------------------

@pytest.mark.parametrize("wells, corner", _cases())
def test_output_reaches_set_point(sequences, wells, corner):
    result = sequences[(wells, corner)]
    bench = result.bench
    boost = result.figures["boost_end"] - bench.clock_start
    assert 0 < boost <= bench.boost_allowance
    assert 0 < result.figures["t90"] < min(boost, BOOST_TIME)
    assert result.figures["vout_settled"] >= bench.set_point


@pytest.mark.parametrize("wells, corner", _cases())
def test_output_decays_when_off(sequences, wells, corner):
    result = sequences[(wells, corner)]
    assert result.figures["vout_end_off"] < 0.5 * result.figures["vout_end_step"]


# --------------------------------------------------------------------------
# Safe operating area
# --------------------------------------------------------------------------

@pytest.mark.parametrize("wells, corner, klass", _cases(with_classes=True))
def test_option_holds_class(sequences, wells, corner, klass):
    result = sequences[(wells, corner)]
    outside = []
    for mode in result.bench.modes:
        least = result.safety[mode].classes[klass]
        if least.value < 0:
            outside.append(f"{mode} {least.value:+.3f} V at {least.device} {least.pair}")
    assert not outside, f"{klass} outside its rating: " + "; ".join(outside)


@pytest.mark.parametrize("wells", ["fixed", "well_bias"])
@pytest.mark.parametrize("corner", CORNERS)
def test_off_state_gates_hold(sequences, wells, corner):
    result = sequences[(wells, corner)]
    assert result.figures["gate3_off"] <= OFF_GATE_LIMIT


# --------------------------------------------------------------------------
# Well-bias cell
# --------------------------------------------------------------------------

# The cell's rail comparator trips at VDRV * 4/9 = VREF, and the bench
# ramps VDRV from 0 V at EN over RAIL_RAMP
RAIL_GOOD = 2.7


@pytest.mark.parametrize("corner", CORNERS)
def test_wells_phase_ends_after_the_rail_is_good(sequences, corner):
    result = sequences[("well_bias", corner)]
    bench = result.bench
    length = result.figures["wells_end"] - bench.clock_start
    rail = min(length / sequence.RAIL_RAMP, 1.0) * bench.amplitude
    assert RAIL_GOOD * 0.98 <= rail
    assert length < sequence.RAIL_RAMP + 2e-6
    assert result.figures["t90"] > length


# The taps are res_xhigh_po strings to VSS, switched on with EN. In run the
# bypasses are off, so each output feeds only its string, and OUT1 none
# where both p-wells share one string from OUT2.
def tap_strings(well_bias):
    options = well_bias.ATTEMPT[well_bias.CHOSEN]
    if options["shared_taps"]:
        return {"out1": None, "out2": well_bias.SHARED_TAPS["segments"]}
    return {"out1": sum(well_bias.TAPS["PW2"]), "out2": sum(well_bias.TAPS["PW3"])}


def test_tap_current_matches_the_tap_resistance(sequences):
    import well_bias
    result = sequences[("well_bias", "tt")]
    segment = resistors.resistance(
        well_bias.segment_length(well_bias.ATTEMPT[well_bias.CHOSEN]["tap"]))
    for node, segments in tap_strings(well_bias).items():
        measured = result.figures[f"i{node}_well_run"]
        if segments is None:
            assert abs(measured) < 5e-9
            continue
        expected = result.figures[f"{node}_avg_run"] / (segments * segment)
        assert measured == pytest.approx(expected, rel=0.05)


def test_forward_charge_is_counted_per_period(sequences):
    result = sequences[("well_bias", "tt")]
    for mode in ("boost", "run", "step"):
        assert result.safety[mode].charge.per_period
        assert result.well_charge[mode].value >= 0
        assert result.npn_charge[mode].value >= 0


# --------------------------------------------------------------------------
# Figures against a second reading
# --------------------------------------------------------------------------

# The off-mode stage-3 gate figure and the stage-3 node peak come from the
# testbench's own control lines. The SOA figure reads the same voltages
# through other pairs: the gate class of the stage-3 devices, and with the
# envelope the n-well of stage 3, which sits 10 mV above the node peak.
@pytest.mark.parametrize("corner", CORNERS)
def test_stage3_gate_figure_matches_the_gate_class(sequences, corner):
    result = sequences[("fixed", corner)]
    stresses = [5.5 - margin.value for margin in result.safety["off"].margins
                if margin.device.startswith("xcore.x3.") and margin.rating_class == "gate"]
    assert len(stresses) == 8
    assert result.figures["gate3_off"] == pytest.approx(max(stresses), abs=1e-3)


def test_node_peak_matches_the_envelope_well(sequences):
    result = sequences[("envelope", "tt")]
    well = next(margin for margin in result.safety["run"].margins
                if margin.device == "nw3" and margin.pair == "V_NW_SUB")
    peak = max(result.figures["stage3_high_run"], result.figures["vout_max_run"])
    assert peak + sequence.ENVELOPE_OFFSET == pytest.approx(11.0 - well.value, abs=1e-3)


# --------------------------------------------------------------------------
# Restart near regulation
# --------------------------------------------------------------------------

# The case of misses:zero_load_lock on the whole core with 3 ns edges: tt,
# 3.3 V, zero load, 8 MHz, the clock at VDD, fixed ties, started by .ic at
# the chain's Dickson levels. Normal operation is each stage node swinging
# by the clock within 0.3 V and falling at most 0.5 V below its input.
RESTART_LEVELS = (6.563, 9.827, 13.090)
SWING_BAND     = 0.3
UNDERSHOOT     = 0.5


def test_restart_near_regulation_runs_normally(core_netlist, tmp_path):
    bench = sequence.RestartBench(corner=netlists.Corner("tt", 3.3, 27),
                                  levels=RESTART_LEVELS)
    deck = sequence.restart_deck(bench, tmp_path, core_netlist)
    figures = netlists.run_deck(deck, tmp_path)
    misses = []
    for k in range(1, sequence.STAGES + 1):
        stage_input = bench.corner.vdd if k == 1 else figures[f"stage{k}_in_avg"]
        for branch in ("a", "b"):
            low = figures[f"stage{k}_{branch}_min"]
            swing = figures[f"stage{k}_{branch}_max"] - low
            if abs(swing - bench.amplitude) > SWING_BAND:
                misses.append(f"stage {k} {branch} swing {swing:.2f} V")
            if not stage_input - UNDERSHOOT <= low <= stage_input:
                misses.append(f"stage {k} {branch} low {low:.2f} V, input {stage_input:.2f} V")
    assert not misses, "abnormal state: " + "; ".join(misses)


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ({"wells": "tied"},                       "wells 'tied' is not one of"),
    ({"swing": 4.0},                          "swing 4.0 V must lie above 0 and at most VDD"),
    ({"edge": 40e-9},                         "edges do not fit"),
    ({"run_time": 0.0},                       "run_time must be positive"),
    ({"clock_start": 5e-6},                   "the clock must start after the supply ramp"),
    ({"corner": netlists.Corner("nokit")},    "process 'nokit' is not one of"),
    ({"max_step": 0.0},                       "max_step must be positive"),
    ({"junctions": pathlib.Path("/nonexistent/junctions.spice")}, "no junction file at"),
    ({"wells": "well_bias", "well_netlist": pathlib.Path("/nonexistent/well_bias.spice")},
     "no well_bias netlist at"),
])
def test_bad_bench_is_refused(core_netlist, tmp_path, change, message):
    bench = dataclasses.replace(sequence.SequenceBench(), **change)
    with pytest.raises(NetlistError, match=message):
        sequence.sequence_deck(bench, tmp_path, core_netlist)


def test_missing_core_netlist_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="no pump_core netlist at .*pump_core.spice"):
        sequence.sequence_deck(sequence.SequenceBench(), tmp_path, tmp_path / "pump_core.spice")


def test_core_with_other_ports_is_refused(core_netlist, tmp_path):
    text = core_netlist.read_text().replace("VOUT VMID", "VMID VOUT", 1)
    changed = tmp_path / "pump_core.spice"
    changed.write_text(text)
    with pytest.raises(NetlistError, match=r"pump_core\.spice: pump_core ports are"):
        sequence.sequence_deck(sequence.SequenceBench(), tmp_path, changed)
