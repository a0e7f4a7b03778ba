# --------------------------------------------------------------------------
# test_sizing_ngspice.py    the default sizing against ngspice
# --------------------------------------------------------------------------

import concurrent.futures

import pytest

from cacboost import optimise, validation
from pumpbench import driven

# The sized chain (its stage capacitance, switch widths, output capacitor and
# kit bleeders) is generated with kit devices and run with the block's clock:
# at tt at 20 uA on the clock that the sizing says regulates 9.0 V, and in a
# zero-load boost at the boost clock of tt; at zero load either side of the
# sizing's no-load clock; and on a transistor driver at the load.

# The no-load clock is run at tt and at ff_hot_3v0, where the chain fell
# furthest short of the set point at the sizing's clock: 7.95 V against
# 8.34 V to 8.69 V at the other lock corners, from
# `python3 benches/sized_chain.py corners` on the model without bleeders.
NOLOAD_CORNERS = ("tt", "ff_hot_3v0")
CLOCK_SHARE    = validation.TOLERANCE

# The efficiency is taken where the driver rail and VDD are highest
EFFICIENCY_CORNER  = "ff_hot_3v6"
EFFICIENCY_SHARE   = validation.TOLERANCE
SEARCH_TOLERANCE   = 0.02   # V from the set point that ends the clock search
SEARCH_RUNS        = 5

# The driven chain's current against the same chain on the phase sources
CHAIN_SHARE        = 0.05

# Mean across a top bleeder half against half the stage's pair voltage
BLEEDER_SHARE      = 0.05


@pytest.fixture(scope="module")
def outcomes(default_sizing, tmp_path_factory):
    figures = default_sizing.evaluation.corners["tt"]
    pumps = [driven.sized_pump(default_sizing, "sized_load", figures["load_clock"],
                               default_sizing.spec.load, "tt"),
             driven.sized_pump(default_sizing, "sized_boost", figures["boost_clock"], 0.0,
                               "tt")]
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


# --------------------------------------------------------------------------
# No-load clock
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def noload(default_sizing, tmp_path_factory):
    """Settled output at zero load at 0.85 and 1.15 times the sizing's clock."""
    folder = tmp_path_factory.mktemp("noload")
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for corner in NOLOAD_CORNERS:
            clock = default_sizing.evaluation.corners[corner]["noload_clock"]
            for share in (1 - CLOCK_SHARE, 1 + CLOCK_SHARE):
                generated = driven.sized_pump(default_sizing, f"noload_{corner}_{share:g}",
                                              clock * share, 0.0, corner)
                jobs[corner, share] = pool.submit(driven.steady_output, generated,
                                                  folder / generated.name, corner)
        return {key: job.result()[0] for key, job in jobs.items()}


@pytest.mark.parametrize("corner", NOLOAD_CORNERS)
def test_noload_clock_within_the_share(default_sizing, noload, corner):
    # The output rises with the clock, so the clock that holds the set point
    # lies between the two runs when their outputs lie either side of it
    setpoint = default_sizing.spec.setpoint
    clock = default_sizing.evaluation.corners[corner]["noload_clock"]
    low, high = noload[corner, 1 - CLOCK_SHARE], noload[corner, 1 + CLOCK_SHARE]
    print(f"{corner}: sizing no-load clock {clock * 1e-3:.2f} kHz; ngspice gives "
          f"{low:.4f} V at {1 - CLOCK_SHARE:g} times it and {high:.4f} V at "
          f"{1 + CLOCK_SHARE:g} times")
    assert driven.bracketing(low, high, setpoint), \
        f"{corner}: {low:.4f} V and {high:.4f} V do not bracket {setpoint:g} V"


# --------------------------------------------------------------------------
# Efficiency on a transistor driver
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def driven_search(default_sizing, tmp_path_factory):
    """Runs of the clock search at the load on the driver, and the parts at the set point."""
    spec, driver = default_sizing.spec, default_sizing.evaluation.driver
    folder = tmp_path_factory.mktemp("driven")

    def output_at(frequency):
        generated = driven.sized_pump(default_sizing, f"load_{frequency:.0f}", frequency,
                                      spec.load, EFFICIENCY_CORNER)
        return driven.driven_run(generated, folder / generated.name, EFFICIENCY_CORNER,
                                 driver["nmos"], driver["pmos"])

    start = default_sizing.evaluation.corners[EFFICIENCY_CORNER]["load_clock"]
    clock, samples = driven.regulated_clock(output_at, start, spec.setpoint,
                                            SEARCH_TOLERANCE, SEARCH_RUNS)
    found = driven.measured_parts(default_sizing, EFFICIENCY_CORNER, samples)
    return clock, samples, found, folder


def test_efficiency_on_the_transistor_driver(default_sizing, driven_search):
    _, samples, found, _ = driven_search
    for frequency, output, _ in samples:
        print(f"{EFFICIENCY_CORNER}: {frequency * 1e-6:.4f} MHz  {output:.4f} V")
    print("\n".join(driven.split_lines(default_sizing, EFFICIENCY_CORNER, found)))
    result = driven.driven_efficiency(default_sizing, EFFICIENCY_CORNER, found)
    sized = default_sizing.evaluation.corners[EFFICIENCY_CORNER]["efficiency"]
    assert driven.within(result, sized, EFFICIENCY_SHARE), \
        f"ngspice {result * 100:.2f} % against the sizing's {sized * 100:.2f} %"


def test_driven_chain_current_matches_the_phase_sources(default_sizing, driven_search):
    # The same chain at the last clock of the search on the bench's phase
    # sources, whose supply current counts the phases while pulled up
    clock, samples, _, folder = driven_search
    result = samples[-1][2]
    generated = driven.sized_pump(default_sizing, "phase_sources", clock,
                                  default_sizing.spec.load, EFFICIENCY_CORNER)
    _, current = driven.steady_output(generated, folder / generated.name, EFFICIENCY_CORNER)
    print(f"{EFFICIENCY_CORNER}: chain {result.chain * 1e6:.2f} uA on the driver, "
          f"{current * 1e6:.2f} uA on the phase sources at {clock * 1e-6:.4f} MHz")
    assert result.chain == pytest.approx(current, rel=CHAIN_SHARE)


def test_bleeder_voltage_matches_the_stage_levels(default_sizing, driven_search):
    # Each stage's top node sits midway between its input and output, its
    # phase at half the swing; a top bleeder half takes half the difference
    spec = default_sizing.spec
    result = driven_search[1][-1][2]
    corner = optimise.corner_table(spec)[EFFICIENCY_CORNER]
    inputs = (corner.vdd,) + result.outputs[:-1]
    for k, (low, high, half) in enumerate(zip(inputs, result.outputs, result.halves),
                                          start=1):
        hand = ((low + high) / 2 - corner.swing / 2) / 2
        assert half == pytest.approx(hand, rel=BLEEDER_SHARE), f"stage {k}"
