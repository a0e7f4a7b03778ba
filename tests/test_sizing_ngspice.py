# --------------------------------------------------------------------------
# test_sizing_ngspice.py    the default sizing at tt against ngspice
# --------------------------------------------------------------------------

import pytest

from cacboost import validation

# The sized chain (its stage capacitance, switch widths and output
# capacitor) is generated with kit devices and run with the block's clock
# at tt: at 20 uA on the clock that the sizing says regulates 9.0 V, and in
# a zero-load boost at the boost clock of tt.


@pytest.fixture(scope="module")
def outcomes(default_sizing, tmp_path_factory):
    design = default_sizing.evaluation.design
    figures = default_sizing.evaluation.corners["tt"]
    common = dict(stages=design.stages, capacitance=design.capacitance,
                  nmos_width=design.nmos_width, pmos_width=design.pmos_width,
                  output_capacitance=design.output_capacitance)
    pumps = [validation.Generated("sized_load", frequency=figures["load_clock"],
                                  load=default_sizing.spec.load, **common),
             validation.Generated("sized_boost", frequency=figures["boost_clock"],
                                  load=0.0, **common)]
    if design.interleaved:
        pytest.fail("the default sizing is interleaved; this bench runs one chain")
    folder = tmp_path_factory.mktemp("sizing")
    return {outcome.generated.name: outcome
            for outcome in validation.validate(pumps, folder, jobs=2)}


def test_regulated_clock_gives_the_set_point(default_sizing, outcomes):
    outcome = outcomes["sized_load"]
    assert not outcome.reasons, outcome.reasons
    spec = default_sizing.spec
    output = outcome.ngspice["vout_v"]
    assert output == pytest.approx(spec.setpoint, rel=spec.output_share), \
        f"{output:.3f} V at the regulated clock"


def test_supply_current_at_the_load(default_sizing, outcomes):
    outcome = outcomes["sized_load"]
    spec = default_sizing.spec
    assert outcome.model["iin_a"] == pytest.approx(outcome.ngspice["iin_a"],
                                                   rel=spec.supply_share)


def test_boost_peak_inside_the_sizing_margin(default_sizing, outcomes):
    # The sizing's peak at tt less the boost allowance is the chain's; the
    # simulated chain must not exceed it by more than the peak share
    outcome = outcomes["sized_boost"]
    assert not outcome.reasons, outcome.reasons
    spec = default_sizing.spec
    sized = default_sizing.evaluation.corners["tt"]["peak"] - spec.boost_quiescent
    simulated = outcome.ngspice["peak_ma"] * 1e-3
    assert simulated <= sized * (1 + spec.peak_share)
    assert sized == pytest.approx(simulated, rel=validation.TOLERANCE)
