# --------------------------------------------------------------------------
# test_stage_extracted.py    extracted stage chain against the schematic
# --------------------------------------------------------------------------

import pytest

from cacboost import netlists
from conftest import ROOT

EXTRACTED = ROOT / "build" / "extracted" / "pump_stage.spice"

LOAD      = 20e-6
FREQUENCY = 8e6
STOP      = 16e-6
WINDOWS   = ((12e-6, 14e-6), (14e-6, 16e-6))

# Expected shift of the settled output, estimated at tt from the extraction:
# the wiring across each MIM half (212 fF and 173 fF) adds 3.9 % to the
# 2.495 pF pair, lowering the 0.533 V droop of each stage by 21 mV (+62 mV
# over three stages); about 20 fF of wiring on each top node lowers alpha
# from 0.980 to 0.972 (-77 mV over three stages at 3.3 V). Net about -15 mV.
# The bound is ten times that, and still catches a stage capacitance off by a
# factor of 2, which moves the output by 0.8 V.
BOUND = 0.15

SETTLE_TOLERANCE = 0.03


def settled_output(folder, corner, cells):
    bench = netlists.StageBench(corner=corner, frequency=FREQUENCY, load=LOAD,
                                stop=STOP, output_windows=WINDOWS, start_values=True)
    figures = netlists.run_deck(netlists.stage_bench(bench, cells=cells), folder)
    early, late = figures["out3_mean_0"], figures["out3_mean_1"]
    assert abs(late - early) < SETTLE_TOLERANCE, f"output not settled at {corner}"
    return late


@pytest.mark.parametrize("name", list(netlists.lock_corners()))
def test_extracted_chain_follows_schematic(tmp_path, name):
    corner = netlists.lock_corners()[name]
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; make extracted writes it")
    schematic = settled_output(tmp_path / "schematic", corner, None)
    extracted = settled_output(tmp_path / "extracted", corner, EXTRACTED)
    assert abs(extracted - schematic) < BOUND, (
        f"extracted {extracted:.3f} V against schematic {schematic:.3f} V")


def test_missing_extraction_is_an_error(tmp_path):
    with pytest.raises(netlists.NetlistError, match="no cell netlist"):
        netlists.stage_bench(netlists.StageBench(), cells=tmp_path / "pump_stage.spice")


def test_lock_corners_are_read(tmp_path):
    corners = netlists.lock_corners()
    assert list(corners) == ["tt", "ss_cold_3v0", "ss_hot_3v0", "ff_cold_3v6", "ff_hot_3v6",
                             "ff_hot_3v0"]
    assert corners["ss_hot_3v0"] == netlists.Corner("ss", 3.0, 125, "high", "low")
    assert corners["ff_hot_3v0"] == netlists.Corner("ff", 3.0, 125, "low", "low")


def test_garbled_limits_are_an_error(tmp_path):
    limits = tmp_path / "pump.limits.toml"
    limits.write_text("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\n")
    with pytest.raises(netlists.NetlistError, match="lacks 'vdd'"):
        netlists.lock_corners(limits)
    limits.write_text("[[corner]\n")
    with pytest.raises(netlists.NetlistError, match="cannot read"):
        netlists.lock_corners(limits)
