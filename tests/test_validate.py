# --------------------------------------------------------------------------
# test_validate.py    cacboost validate on ten generated pumps
# --------------------------------------------------------------------------

import contextlib
import dataclasses
import io
import json
import os
import stat

import pytest

from conftest import stand_in

from cacboost import boost, devices, dickson, netlists, resistors, validation
from cacboost.schematic import NetlistError


def validate(arguments):
    """Exit status and printed text of one cacboost validate."""
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        status = validation.main(["validate"] + arguments)
    return status, text.getvalue()


# --------------------------------------------------------------------------
# Full run
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def full_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("validate")
    status, text = validate(["--folder", str(folder)])
    record = folder / "validate.json"
    if not record.is_file():
        pytest.fail(f"cacboost validate wrote no {record}; it printed:\n{text}")
    return status, text, json.loads(record.read_text())


def test_eight_of_ten_pumps_within_tolerance(full_run):
    status, text, summary = full_run
    assert summary["count"] == len(validation.PUMPS)
    assert summary["passed"] >= 8 and status == 0, text


def test_every_pump_printed_with_its_figures(full_run):
    _, text, summary = full_run
    lines = text.splitlines()
    for generated in validation.PUMPS:
        start = next(k for k, line in enumerate(lines) if line.startswith(generated.name))
        for offset, figure in enumerate(validation.FIGURES, start=1):
            assert lines[start + offset].split()[0] == figure
    assert f"{summary['passed']} of 10 within 15 %" in text


@pytest.mark.parametrize("name", ["pump10", "pump05"])
def test_peak_against_ngspice_at_ten_and_at_two_megahertz(full_run, name):
    # pump10 puts its transitions one window apart, pump05 runs at 2 MHz
    _, _, summary = full_run
    pump = next(pump for pump in summary["pumps"] if pump["name"] == name)
    model, simulated = pump["model"]["peak_ma"], pump["ngspice"]["peak_ma"]
    assert abs(model / simulated - 1) <= validation.TOLERANCE, pump["summary"]


def test_every_miss_is_listed_in_pending(full_run, root):
    _, _, summary = full_run
    pending = (root / "signoff" / "pending").read_text().splitlines()
    listed = {line.split()[0] for line in pending if line.strip()}
    unlisted = [f"cacboost:misses:{pump['name']}    {pump['summary']}"
                for pump in summary["pumps"]
                if not pump["passed"] and f"cacboost:misses:{pump['name']}" not in listed]
    assert not unlisted, "misses not in signoff/pending:\n" + "\n".join(unlisted)


# --------------------------------------------------------------------------
# Pass rule
# --------------------------------------------------------------------------

@pytest.mark.parametrize("model, within", [
    (1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False),
])
def test_figure_just_inside_and_just_past_tolerance(model, within):
    assert validation.Comparison("vout_v", model, 1.0).within is within


FIGURES = {"vout_v": 10.0, "iin_a": 100e-6, "peak_ma": 1.0}


def outcome(ngspice=None, reasons=()):
    return validation.Outcome(validation.PUMPS[0], dict(FIGURES),
                              dict(FIGURES, **(ngspice or {})), reasons)


@pytest.mark.parametrize("figure", validation.FIGURES)
@pytest.mark.parametrize("share, passed", [
    (1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False),
])
def test_pump_passes_only_with_all_three_figures_within(figure, share, passed):
    # The model stands still and ngspice moves, so share is model over ngspice
    result = outcome({figure: FIGURES[figure] / share})
    assert result.passed is passed
    assert (figure in result.summary()) is not passed


def test_pump_with_a_failed_run_or_no_figure_misses():
    assert outcome().passed
    assert not outcome(reasons=("steady run: ngspice exited with 1",)).passed
    lacking = validation.Outcome(validation.PUMPS[0], dict(FIGURES),
                                 {"vout_v": 10.0, "iin_a": 100e-6})
    assert not lacking.passed


def test_eight_of_ten_is_the_least_that_passes():
    assert validation.required_passes(10) == 8
    assert validation.required_passes(1) == 1


# --------------------------------------------------------------------------
# Runs that cannot stand
# --------------------------------------------------------------------------

# pump01 has two stages; these are the figures its steady and boost runs print
PRINTED = {"out1_mean_0": "5.6", "out2_mean_0": "7.86", "out1_mean_1": "5.6",
           "out2_mean_1": "7.86", "iin": "3.48e-05", "idd_peak": "9.8e-04",
           "idd_peak_tail": "1.0e-04"}


@pytest.mark.parametrize("change, reason", [
    ({"out2_mean_1": "7.8.6"},                           "printed as"),
    ({"iin": None},                                      "not printed"),
    ({"idd_peak": "failed"},                             "not printed"),
    ({"out2_mean_0": "7.70"},                            "not settled"),
    ({"idd_peak_tail": "9.8e-04"},                       "not contained"),
])
def test_run_that_cannot_stand_fails_the_pump(tmp_path, monkeypatch, change, reason):
    printed = {name: value for name, value in dict(PRINTED, **change).items()
               if value is not None}
    monkeypatch.setenv("PATH", stand_in(tmp_path, printed))
    status, text = validate(["--only", "pump01", "--folder", str(tmp_path / "runs")])
    assert status == 1
    assert "0 of 1 within 15 %" in text
    assert "miss pump01: " in text and reason in text


def test_settled_stand_in_passes(tmp_path, monkeypatch):
    # The stand-in itself passes once its figures are those of the model
    case = validation.setup(validation.PUMPS[0], tmp_path / "setup")
    figures = validation.model_figures(case.model)
    printed = dict(PRINTED, out2_mean_0=repr(figures["vout_v"]),
                   out2_mean_1=repr(figures["vout_v"]), iin=repr(figures["iin_a"]),
                   idd_peak=repr(figures["peak_ma"] * 1e-3))
    monkeypatch.setenv("PATH", stand_in(tmp_path, printed))
    status, text = validate(["--only", "pump01", "--folder", str(tmp_path / "runs")])
    assert status == 0, text
    assert "1 of 1 within 15 %" in text


# --------------------------------------------------------------------------
# Pumps the model refuses
# --------------------------------------------------------------------------

# Every stage output of a chain of up to five stages at the same level, so
# that one stand-in serves all the pumps
LEVELS = dict(PRINTED, **{f"out{k}_mean_{window}": "7.86"
                          for k in range(1, 6) for window in (0, 1)})
MATCHED = {"vout_v": 7.86, "iin_a": 3.48e-05, "peak_ma": 0.98}


@pytest.mark.parametrize("where", ["figures", "setup"])
def test_refused_pump_is_printed_and_counted_as_a_miss(tmp_path, monkeypatch, where):
    refused = validation.PUMPS[2]
    message = "a refusal planted by the test"
    original = validation.setup

    def figures(pump):
        if (pump.stages, pump.frequency, pump.load) == (refused.stages, refused.frequency,
                                                        refused.load):
            raise validation.ModelError(message)
        return dict(MATCHED)

    def setup(generated, folder, *arguments, **options):
        if generated.name == refused.name:
            raise validation.ModelError(message)
        return original(generated, folder, *arguments, **options)

    monkeypatch.setattr(validation, "model_figures", figures)
    if where == "setup":
        monkeypatch.setattr(validation, "setup", setup)
    monkeypatch.setenv("PATH", stand_in(tmp_path, LEVELS))
    status, text = validate(["--folder", str(tmp_path / "runs")])

    # Nine of ten still pass, so the count alone sets the exit
    assert status == 0, text
    assert "9 of 10 within 15 %" in text
    assert f"miss {refused.name}: model: {message}" in text
    lines = text.splitlines()
    for generated in validation.PUMPS:
        assert any(line.startswith(generated.name + " ") for line in lines), generated.name
    record = json.loads((tmp_path / "runs" / "validate.json").read_text())
    row = next(pump for pump in record["pumps"] if pump["name"] == refused.name)
    assert not row["passed"] and row["summary"] == f"model: {message}"


# --------------------------------------------------------------------------
# Extra pumps
# --------------------------------------------------------------------------

def matched_except_extras(pump):
    """Model figures that match the stand-in for the ten and miss it for the extras."""
    drawn = {(generated.stages, generated.frequency, generated.load)
             for generated in validation.EXTRA}
    share = 2.0 if (pump.stages, pump.frequency, pump.load) in drawn else 1.0
    return {name: value * share for name, value in MATCHED.items()}


def test_extras_run_beside_the_ten_and_are_not_counted(tmp_path, monkeypatch):
    monkeypatch.setattr(validation, "model_figures", matched_except_extras)
    monkeypatch.setenv("PATH", stand_in(tmp_path, LEVELS))
    status, text = validate(["--folder", str(tmp_path / "runs")])
    assert status == 0, text
    assert "10 of 10 within 15 %" in text
    assert "extra 0 of 4 within 15 %, not counted" in text
    lines = text.splitlines()
    for generated in validation.EXTRA:
        head = next(line for line in lines if line.startswith(generated.name + " "))
        assert head.endswith("MISS  extra")
        assert f"miss {generated.name} (extra): vout_v model" in text
    record = json.loads((tmp_path / "runs" / "validate.json").read_text())
    assert (record["passed"], record["count"]) == (10, 10)
    assert (record["extra_passed"], record["extra_count"]) == (0, 4)
    extras = [pump["name"] for pump in record["pumps"] if pump["extra"]]
    assert extras == [generated.name for generated in validation.EXTRA]


def test_one_extra_runs_alone(tmp_path, monkeypatch):
    monkeypatch.setattr(validation, "model_figures", matched_except_extras)
    monkeypatch.setenv("PATH", stand_in(tmp_path, LEVELS))
    status, text = validate(["--only", "draw02", "--folder", str(tmp_path / "runs")])
    assert status == 0, text
    assert "0 of 0 within 15 %" in text
    assert "extra 0 of 1 within 15 %, not counted" in text
    assert "miss draw02 (extra): " in text
    assert not any(line.startswith("pump") for line in text.splitlines())


def test_extras_are_named_and_apart_from_the_ten():
    assert [pump.name for pump in validation.EXTRA] == ["draw02", "draw03", "draw05",
                                                         "draw08"]
    assert not {pump.name for pump in validation.EXTRA} & {pump.name
                                                           for pump in validation.PUMPS}


# --------------------------------------------------------------------------
# Record
# --------------------------------------------------------------------------

def test_record_is_written_whole_or_not_at_all(tmp_path, monkeypatch):
    folder = tmp_path / "runs"
    folder.mkdir()
    record = folder / "validate.json"
    record.write_text("old\n")

    def broken(summary, stream, **options):
        stream.write('{"passed": ')
        raise RuntimeError("stopped while writing")

    monkeypatch.setattr(json, "dump", broken)
    monkeypatch.setenv("PATH", stand_in(tmp_path, PRINTED))
    with pytest.raises(RuntimeError, match="stopped while writing"):
        validate(["--only", "pump01", "--folder", str(folder)])
    assert record.read_text() == "old\n"
    assert sorted(path.name for path in folder.iterdir()) == ["pump01", "validate.json"]


# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

@pytest.mark.parametrize("corner, temperature, supply, swing, process", [
    ("ff_cold_3v6", "-40", "3.6", "3", "ff"),     # lock corner
    ("ss_hot_3v0",  "125", "3",   "3", "ss"),     # lock corner
    ("ff_cold_3v0", "-40", "3",   "3", "ff"),     # characterisation corner
    ("ss_hot_3v6",  "125", "3.6", "3", "ss"),     # characterisation corner
])
def test_corner_reaches_the_decks_and_the_model(tmp_path, monkeypatch, corner, temperature,
                                                supply, swing, process):
    monkeypatch.setenv("PATH", stand_in(tmp_path, PRINTED))
    folder = tmp_path / "runs"
    status, text = validate(["--only", "pump01", "--corner", corner, "--folder", str(folder)])
    assert status in (0, 1), text
    assert f"of 1 within 15 % at {corner}," in text
    for run in ("steady", "boost"):
        deck = (folder / "pump01" / run / "bench.sp").read_text().splitlines()
        assert f".temp {temperature}" in deck
        assert f"VDD     vdd    0  {supply}" in deck
        assert any(line.startswith(f"VPHASE1 phase1 0  PULSE(0 {swing} ") for line in deck)
        assert any(line.endswith(f"parameters_fet_{process}.spice") for line in deck)
    record = json.loads((folder / "validate.json").read_text())
    assert record["corner"] == corner
    assert record["kit_corner"]["vdd"] == pytest.approx(float(supply))

    model = validation.setup(validation.PUMPS[0], tmp_path / "setup", corner).model
    assert (model.corner, model.vdd, model.clock) == (corner, float(supply), float(swing))


def test_comparison_takes_a_characterisation_corner(stage_netlist):
    for case in validation.CASES.values():
        pump, decks, _ = case("ss_cold_3v6")
        assert (pump.corner, pump.vdd) == ("ss_cold_3v6", 3.6)
        for deck in decks:
            assert ".temp -40" in deck.text.splitlines()


@pytest.mark.parametrize("corner", ["ff_warm_3v0", "nokit", "sf_room_3v3"])
def test_unknown_corner_is_refused(tmp_path, capsys, corner):
    status = validation.main(["validate", "--corner", corner, "--folder", str(tmp_path)])
    assert status == 2
    error = capsys.readouterr().err
    assert f"corner {corner!r}" in error and "lock corners are tt" in error
    assert not any(tmp_path.iterdir())


# --------------------------------------------------------------------------
# Usage
# --------------------------------------------------------------------------

def test_unknown_pump_is_refused(tmp_path, capsys):
    status = validation.main(["validate", "--only", "pump01", "--only", "pump11",
                              "--folder", str(tmp_path)])
    assert status == 2
    assert "pump11" in capsys.readouterr().err


def test_missing_ngspice_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert validation.main(["validate", "--folder", str(tmp_path)]) == 2
    assert "ngspice not found" in capsys.readouterr().err


@pytest.mark.parametrize("jobs", ["0", "two"])
def test_bad_worker_count_is_refused(jobs, capsys):
    with pytest.raises(SystemExit) as stop:
        validation.main(["validate", "--jobs", jobs])
    assert stop.value.code == 2
    assert "--jobs" in capsys.readouterr().err


# --------------------------------------------------------------------------
# Generated stage cell
# --------------------------------------------------------------------------

@pytest.mark.parametrize("capacitance", [1e-12, 2.5e-12, 4.7e-12, 8e-12])
@pytest.mark.parametrize("nmos, pmos, length", [(8.0, 16.0, 0.5), (3.0, 10.0, 0.6)])
def test_generated_cell_reads_back(tmp_path, capacitance, nmos, pmos, length):
    path = tmp_path / "pump_stage.spice"
    path.write_text(netlists.stage_cell(capacitance, nmos, pmos, length))
    assert "generated" in path.read_text().splitlines()[0]
    stage = netlists.read_stage(path)
    for branch in "AB":
        drawn = netlists.pair_capacitance(stage, branch)
        assert drawn == pytest.approx(capacitance, rel=0.005)
    for name, width in (("MN1", nmos), ("MN2", nmos), ("MP1", pmos), ("MP2", pmos)):
        device = stage.device(name)
        assert (device.w, device.l) == (pytest.approx(width), pytest.approx(length))
        assert device.finger_w <= netlists.FINGER_WIDTH


def test_generated_cell_matches_the_schematic_sizes(stage_netlist):
    schematic = netlists.read_stage(stage_netlist)
    capacitance = netlists.pair_capacitance(schematic, "A")
    text = netlists.stage_cell(capacitance, schematic.device("MN1").w,
                               schematic.device("MP1").w, schematic.device("MN1").l)
    for name in ("MN1", "MP1"):
        device = schematic.device(name)
        assert f"W={device.w:g} nf={device.nf}" in text


@pytest.mark.parametrize("capacitance, nmos, message", [
    (0.0,     8.0,  "positive"),
    (0.5e-15, 8.0,  "least"),
    (2e-12,   0.3,  "least finger width"),
])
def test_generated_cell_refuses_what_the_kit_cannot_draw(capacitance, nmos, message):
    with pytest.raises(NetlistError, match=message):
        netlists.stage_cell(capacitance, nmos)


def test_clock_swing_sets_the_phase_level():
    lock = netlists.lock_corners()["tt"]
    driven = netlists.stage_bench(netlists.StageBench(corner=lock, swing=3.0)).text
    assert "VDD     vdd    0  3.3" in driven
    assert "VPHASE1 phase1 0  PULSE(0 3 " in driven
    plain = netlists.stage_bench(netlists.StageBench(corner=lock)).text
    assert "VPHASE1 phase1 0  PULSE(0 3.3 " in plain


# --------------------------------------------------------------------------
# Pump list
# --------------------------------------------------------------------------

def test_pump_list_covers_the_design_space():
    pumps = validation.PUMPS
    assert [pump.name for pump in pumps] == [f"pump{k:02d}" for k in range(1, 11)]
    assert {pump.stages for pump in pumps} == {2, 3, 4, 5}
    ranges = {"capacitance": (1e-12, 8e-12), "frequency": (1e6, 16e6), "load": (0.0, 40e-6)}
    for field, (least, most) in ranges.items():
        values = [getattr(pump, field) for pump in pumps]
        assert min(values) == pytest.approx(least, abs=least * 1e-9)
        assert max(values) == pytest.approx(most)
    assert sum(pump.frequency >= 10e6 for pump in pumps) >= 2


def test_every_pump_delivers_its_load(tmp_path):
    for generated in validation.PUMPS:
        case = validation.setup(generated, tmp_path / generated.name)
        share = validation.delivered_share(case.model)
        assert share >= validation.DELIVERY_SHARE, f"{generated.name} keeps {share:.2f}"
        assert dickson.output_voltage(case.model) > case.model.vdd + 2.0


def test_run_lengths_follow_the_counts(tmp_path):
    for generated in validation.PUMPS:
        case = validation.setup(generated, tmp_path / generated.name)
        period = 1 / generated.frequency
        constant = validation.output_constant(generated.stages, case.model.capacitance,
                                              generated.frequency,
                                              case.model.output_capacitance)
        (begin, middle), (_, end) = case.windows
        assert begin >= validation.SETTLE_CONSTANTS * constant
        assert end - middle == pytest.approx(middle - begin)
        assert end - middle >= max(constant, validation.WINDOW_LEAST * period) * (1 - 1e-9)
        assert (end - middle) / period == pytest.approx(round((end - middle) / period))
        assert case.reach >= 4 * boost.transitions_per_window(generated.frequency)


# --------------------------------------------------------------------------
# Start of the steady run
# --------------------------------------------------------------------------

def start_conditions(case):
    line = next(line for line in case.steady.text.splitlines() if line.startswith(".ic "))
    return dict(entry[2:].split(")=") for entry in line.split()[1:])


def starts_from_the_model(generated, folder):
    """The steady run of `generated` starts from the model's stage outputs."""
    case = validation.setup(generated, folder)
    model = case.model
    gains = dickson.steady(model, model.load, dickson.process(model)).levels
    levels = [model.vdd + sum(gains[:k]) for k in range(1, generated.stages + 1)]
    assert case.start == pytest.approx(levels, abs=1e-12)

    # The deck carries them, and they are not the bench's own estimate
    written = start_conditions(case)
    for node, level in zip(("out1", "out2", "out3", "vout"), levels):
        assert written[node] == f"{level:.4f}"
    bench = netlists.StageBench(stages=generated.stages, corner=netlists.named_corner("tt"),
                                frequency=generated.frequency,
                                swing=validation.clock_swing(model.vdd), load=generated.load)
    estimate = netlists._estimated_outputs(bench, netlists.read_stage(folder /
                                                                      "pump_stage.spice"))
    assert abs(estimate[-1] - levels[-1]) > 0.05


@pytest.mark.xfail(strict=True, raises=validation.ModelError, reason=(
    "misses:model_start_draw05; the steady state refuses draw05 at 28.97 uA, where its end "
    "drive 0.869 V lies below the 0.942 V threshold, so this run starts from the bench estimate"))
def test_steady_run_starts_from_the_model_outputs(tmp_path):
    generated = next(pump for pump in validation.EXTRA if pump.name == "draw05")
    starts_from_the_model(generated, tmp_path)


def test_steady_run_starts_from_the_model_outputs_at_a_lighter_load(tmp_path):
    # draw05 at 20 uA, a load the model accepts
    draw05 = next(pump for pump in validation.EXTRA if pump.name == "draw05")
    starts_from_the_model(dataclasses.replace(draw05, name="draw05_20ua", load=20e-6), tmp_path)


def test_steady_run_takes_the_estimate_where_the_model_refuses(tmp_path):
    generated = next(pump for pump in validation.EXTRA if pump.name == "draw08")
    case = validation.setup(generated, tmp_path)
    with pytest.raises(validation.ModelError):
        dickson.output_voltage(case.model)
    assert case.start == ()
    assert set(start_conditions(case)) >= {"out1", "vout"}


# --------------------------------------------------------------------------
# Kit bleeders
# --------------------------------------------------------------------------

# The default sizing's bleeder half, near 11.1 MOhm: (11.12 MOhm less both
# heads of 224 ohm) x 0.2712 um / 2000 ohm + 0.059 um = 1507.7 um drawn
BLEEDER        = 11.12e6
BLEEDER_LENGTH = 1507.7
KIT_PUMP       = dataclasses.replace(validation.PUMPS[2], name="pump03_kit", bleeder=BLEEDER)


def kit_bench(tmp_path, **fields):
    cell = tmp_path / "pump_stage.spice"
    cell.write_text(netlists.stage_cell(2e-12))
    bench = netlists.StageBench(**dict(dict(bleeder=BLEEDER, bleeders="kit"), **fields))
    return netlists.stage_bench(bench, cell).text


def test_stand_ins_stay_by_default(tmp_path):
    case = validation.setup(validation.PUMPS[0], tmp_path)
    for deck in (case.steady, case.boost):
        assert "RTOPA1 a1 ma1 5e+07" in deck.text
        assert "res_xhigh_po" not in deck.text


def test_kit_bleeders_across_both_halves_of_every_stage(tmp_path):
    lines = [line.split() for line in kit_bench(tmp_path).splitlines()
             if "res_xhigh_po_0p35" in line]
    assert len(lines) == 4 * netlists.StageBench.stages
    assert lines[0][:4] == ["XRTOPA1", "a1", "ma1", "0"]
    assert lines[1][:4] == ["XRBOTA1", "ma1", "phase1", "0"]
    assert lines[-1][:4] == ["XRBOTB3", "mb3", "phase2", "0"]
    for line in lines:
        assert line[4] == "sky130_fd_pr__res_xhigh_po_0p35"
        assert float(line[5].removeprefix("L=")) == pytest.approx(BLEEDER_LENGTH, abs=0.1)
    assert not any(line.startswith(("RTOP", "RBOT")) for line in kit_bench(tmp_path)
                   .splitlines())


@pytest.mark.parametrize("fields, message", [
    ({"bleeder": -1.0},                          "resistance must be a number above"),
    ({"bleeder": "11e6"},                        "resistance must be a number above"),
    ({"bleeder": None},                          "resistance must be a number above"),
    ({"bleeder": resistors.heads()},             "resistance must be a number above"),
    ({"bleeders": "nokit"},                      "bleeders must be one of"),
    ({"bleeder": 0.0, "bleeders": "ideal"},      "positive, finite resistance"),
])
def test_garbled_bleeder_is_refused(tmp_path, fields, message):
    with pytest.raises(NetlistError, match=message):
        kit_bench(tmp_path, **fields)


def test_kit_bleeder_just_above_its_heads_is_drawn(tmp_path):
    assert "res_xhigh_po_0p35" in kit_bench(tmp_path, bleeder=resistors.heads() * 1.01)


def test_generated_pump_with_a_garbled_bleeder_is_refused(tmp_path):
    with pytest.raises(NetlistError):
        validation.setup(dataclasses.replace(KIT_PUMP, bleeder=-1.0), tmp_path)


# These need dickson.Pump with its bleeder fields
def test_generated_pump_carries_kit_bleeders_to_both_decks(tmp_path):
    case = validation.setup(KIT_PUMP, tmp_path)
    for deck in (case.steady, case.boost):
        assert deck.text.count("sky130_fd_pr__res_xhigh_po_0p35") == 4 * KIT_PUMP.stages


def test_model_takes_the_kit_bleeders(tmp_path):
    model = validation.setup(KIT_PUMP, tmp_path).model
    length = resistors.drawn_length(BLEEDER)
    # At tt's nominal sheet, as fitted
    assert model.bleeder == pytest.approx(BLEEDER * devices.process("tt").resistor_scale,
                                          rel=1e-12)
    assert model.bled_from == 1
    assert model.bleeder_capacitance == resistors.capacitance(length, extracted=False)
    # By hand, 0.2712 um x (1507.7 + 2.08) um x 0.106 fF/um2
    assert model.bleeder_capacitance == pytest.approx(43.4e-15, rel=0.01)


def test_model_without_kit_bleeders_has_none(tmp_path):
    model = validation.setup(validation.PUMPS[2], tmp_path).model
    assert model.bleeder is None and model.bleeder_capacitance == 0.0
