# --------------------------------------------------------------------------
# test_well_bias.py    body bias of the fixed well ties from rest
# --------------------------------------------------------------------------

import pytest

from cacboost import netlists

# --------------------------------------------------------------------------
# Rest and boost
# --------------------------------------------------------------------------

# EN low holds both phases low, so the chain starts from its operating
# point at rest with no initial conditions. The clock starts at 1 us at the
# boost-phase frequency of the plan's peak budget (transitions 250 ns apart).
VDD         = 3.3
FREQUENCY   = 2e6
CLOCK_START = 1e-6
STOP        = 21e-6
REST        = ("rest",  0.0,         0.99e-6)
BOOST       = ("boost", CLOCK_START, STOP)

# Body to source, with sign, as the 5.0V/10.5V NMOS and PMOS FET pages rate it
NMOS_RANGE = (-5.5, 0.0)
PMOS_RANGE = (0.0, 5.5)


@pytest.fixture(scope="module")
def boost(tmp_path_factory):
    bench = netlists.StageBench(corner=netlists.Corner("tt", VDD, 27),
                                frequency=FREQUENCY, load=0.0, start="rest",
                                clock_start=CLOCK_START, stop=STOP,
                                output_windows=((0.0, 0.9e-6), (STOP - 2e-6, STOP)),
                                body_windows=(REST, BOOST))
    deck = netlists.stage_bench(bench)
    return deck, netlists.run_deck(deck, tmp_path_factory.mktemp("well_bias"))


def test_chain_rests_and_boosts(boost):
    _, figures = boost
    assert figures["out3_mean_0"] < VDD
    assert figures["out3_mean_1"] > 2 * VDD


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss misses:fixed_well_ties (issue 6 case 1): the "
                          "one-stage-away ties forward-bias stage bodies at rest "
                          "and during the boost")
def test_fixed_ties_hold_body_rating(boost):
    deck, figures = boost
    outside = []
    for label, kind, *_ in deck.devices:
        low, high = NMOS_RANGE if kind == "n" else PMOS_RANGE
        for window, *_ in (REST, BOOST):
            least = figures[f"vbs_{label}_{window}_min"]
            most  = figures[f"vbs_{label}_{window}_max"]
            if least < low or most > high:
                outside.append(f"{label} {window} {least:+.3f} to {most:+.3f} V")
    assert not outside, "V_BS outside the rating: " + "; ".join(outside)
