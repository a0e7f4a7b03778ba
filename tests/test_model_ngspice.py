# --------------------------------------------------------------------------
# test_model_ngspice.py    cacboost model against ngspice on kit devices
# --------------------------------------------------------------------------

import json

import pytest

from cacboost import device_fit, devices, validation
from cacboost.schematic import NetlistError

# --------------------------------------------------------------------------
# Comparison at tt
# --------------------------------------------------------------------------

# Three stages at 3.3 V, 20 uA and 8 MHz with the block's clock
# (complementary, no gap, 5 ns edges), and a zero-load boost at 2 MHz from a
# precharged chain. The cross-coupled chain is pump_stage from its
# schematic; the classic chain has diode-connected kit NMOS with their
# bodies on VSS.


@pytest.fixture(scope="module")
def cross(tmp_path_factory, stage_netlist):
    rows = validation.compare("cross", tmp_path_factory.mktemp("cross"))
    return {row.figure: row for row in rows}


@pytest.fixture(scope="module")
def classic(tmp_path_factory):
    rows = validation.compare("classic", tmp_path_factory.mktemp("classic"))
    return {row.figure: row for row in rows}


def check(rows, figure):
    row = rows[figure]
    assert row.within, f"{row.line()}; the limit is {validation.TOLERANCE * 100:.0f} %"


@pytest.mark.parametrize("figure", ["vout_v", "iin_a", "peak_ma", "t90_us"])
def test_cross_coupled_chain(cross, figure):
    check(cross, figure)


@pytest.mark.parametrize("figure", ["vout_v", "iin_a", "peak_ma", "t90_us"])
def test_classic_chain(classic, figure):
    check(classic, figure)


def test_comparison_refuses_an_unknown_case(tmp_path):
    with pytest.raises(NetlistError, match="no validation case"):
        validation.compare("triple", tmp_path)


def test_comparison_refuses_an_unknown_corner(tmp_path):
    with pytest.raises(NetlistError, match="nokit"):
        validation.compare("cross", tmp_path, corner="nokit")


# --------------------------------------------------------------------------
# Committed device figures
# --------------------------------------------------------------------------

def test_committed_figures_match_a_fresh_fit(tmp_path):
    # The figures file is written by python3 -m cacboost.device_fit; a fit
    # of tt now must give the committed tt figures within 1 %
    out = tmp_path / "figures.json"
    assert device_fit.main(["--corner", "tt", "--out", str(out),
                            "--runs", str(tmp_path / "runs")]) == 0
    fresh = devices.process("tt", out)
    committed = devices.process("tt")
    for kind in ("nmos", "pmos"):
        for field in ("gain", "threshold", "body"):
            assert getattr(getattr(fresh, kind), field) == pytest.approx(
                getattr(getattr(committed, kind), field), rel=0.01), f"{kind} {field}"
    assert fresh.top_per_width == pytest.approx(committed.top_per_width, rel=0.01)
    assert fresh.driver_per_width == pytest.approx(committed.driver_per_width, rel=0.01)
    assert fresh.capacitance_scale == pytest.approx(1.0, rel=1e-9)
    assert "cacboost.device_fit" in json.loads(out.read_text())["generated_by"]
