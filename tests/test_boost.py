# --------------------------------------------------------------------------
# test_boost.py    boost peak window and boost time against hand figures
# --------------------------------------------------------------------------

import dataclasses

import pytest

from cacboost import boost, dickson
from cacboost.devices import ModelError

# --------------------------------------------------------------------------
# Transitions in a window
# --------------------------------------------------------------------------

@pytest.mark.parametrize("frequency, count", [
    (2e6,    1),    # 2 x 2 MHz x 50 ns = 0.2
    (9.99e6, 1),    # 0.999, just inside one transition
    (10e6,   2),    # transitions exactly one window apart fit twice
    (12e6,   2),    # 1.2
    (20e6,   3),    # 2.0
])
def test_transitions_per_window(frequency, count):
    assert boost.transitions_per_window(frequency) == count


def test_window_of_no_frequency_is_an_error():
    with pytest.raises(ModelError):
        boost.transitions_per_window(0.0)


# --------------------------------------------------------------------------
# Largest window
# --------------------------------------------------------------------------

@pytest.mark.parametrize("charges, count, charge, start", [
    ((1.0, 5.0, 2.0),      1, 5.0, 1),
    ((2.0, 5.0, 1.0),      1, 5.0, 1),
    ((1.0, 5.0, 2.0),      2, 7.0, 1),
    ((2.0, 5.0, 1.0),      2, 7.0, 0),
    ((3.0, 1.0, 1.0, 4.0), 2, 5.0, 2),
    ((4.0, 1.0, 1.0, 3.0), 2, 5.0, 0),
    ((4.0, 1.0, 1.0, 3.0), 3, 6.0, 0),
    ((3.0, 1.0, 1.0, 4.0), 3, 6.0, 1),
])
def test_largest_window_in_either_order(charges, count, charge, start):
    assert boost.window_peak(charges, count) == (charge, start)


@pytest.mark.parametrize("charges, count, message", [
    ((1.0, 2.0),          0,    "whole number"),
    ((1.0, 2.0),          1.5,  "whole number"),
    ((1.0, 2.0),          3,    "fewer"),
    ((1.0, float("nan")), 1,    "finite"),
    (((1.0, 2.0), (3.0, 4.0)), 1, "flat"),
])
def test_bad_window_input_is_an_error(charges, count, message):
    with pytest.raises(ModelError, match=message):
        boost.window_peak(charges, count)


# --------------------------------------------------------------------------
# Stage-transfer model of one doubler stage
# --------------------------------------------------------------------------

# One cross-coupled stage into an output capacitor equal to C' = C / alpha,
# with zero-time edges, so that every transfer halves the gap to the top
# node and no threshold of the kit figures binds.
DOUBLER = dickson.Pump(stages=1, capacitance=2e-12, frequency=1e6, vdd=3.0, alpha=0.9,
                       switch_drop=0.0, edge=0.0, output_capacitance=2e-12 / 0.9)

NODE      = 2e-12 / 0.9          # C' = 2.2222 pF
PARASITIC = NODE - 2e-12         # C_s = 0.2222 pF
RISE      = 0.9 * 3.0            # alpha VDD = 2.7 V


def test_doubler_transition_charges_hand_calculation():
    # Transition 1: the phase-1 node rises 2.7 V and shares with the output,
    # which rises by half of it, 1.35 V to 4.35 V. The driver carries
    # C_s VDD + alpha C' x 1.35 V = 0.6667 + 2.7 = 3.3667 pC.
    # Transition 2: that node falls to 1.65 V and VDD refills it by
    # C' x 1.35 V = 3.0 pC; the phase-2 node rises to 5.7 V and shares with
    # the output at 4.35 V, moving C' x 0.675 V; the driver carries
    # 0.6667 + 0.9 x 1.5 = 2.0167 pC. Together 5.0167 pC.
    result = boost.boost(DOUBLER)
    first = PARASITIC * 3.0 + 0.9 * NODE * RISE / 2
    second = PARASITIC * 3.0 + NODE * RISE / 2 + 0.9 * NODE * RISE / 4
    assert abs(first - 3.3667e-12) < 1e-16 and abs(second - 5.0167e-12) < 1e-16
    assert result.charges[0] == pytest.approx(first, rel=1e-9)
    assert result.charges[1] == pytest.approx(second, rel=1e-9)
    assert result.outputs[:3] == pytest.approx((4.35, 5.025, 5.3625), rel=1e-9)


def test_doubler_peak_hand_calculation():
    # At 1 MHz a window holds one transition, the second, so the peak is
    # 5.0167 pC / 50 ns = 100.33 uA, plus a 7 uA quiescent current
    point = dataclasses.replace(DOUBLER, quiescent=7e-6)
    result = boost.boost(point)
    assert result.start == 1
    assert result.peak == pytest.approx(5.0167e-12 / 50e-9 + 7e-6, rel=1e-4)


def test_doubler_boost_time_hand_calculation():
    # Settled at VDD + alpha VDD = 5.7 V; 90 % is 5.13 V, which the third
    # transfer passes (5.3625 V), one microsecond after the first edge
    result = boost.boost(DOUBLER)
    assert result.settled == pytest.approx(5.7, rel=1e-9)
    assert result.t90 == pytest.approx(1.0e-6, rel=1e-9)


def test_faster_clock_raises_the_peak():
    # Past 10 MHz a window holds two transitions
    slow = boost.boost(dataclasses.replace(DOUBLER, frequency=8e6))
    fast = boost.boost(dataclasses.replace(DOUBLER, frequency=12e6))
    assert fast.peak > 1.5 * slow.peak


def test_boost_refuses_a_bad_design_point():
    with pytest.raises(ModelError, match="capacitance"):
        boost.boost(dataclasses.replace(DOUBLER, capacitance=-1e-12))


# --------------------------------------------------------------------------
# Load resistance in the boost
# --------------------------------------------------------------------------

def test_load_resistance_drains_the_output_hand_calculation():
    # A 10 MOhm load takes 0.5 us / (10 MOhm x 2.2222 pF) = 2.25 % of the
    # output each half period, so the first transfer's 4.35 V leaves 4.252125 V
    result = boost.boost(dataclasses.replace(DOUBLER, load_resistance=10e6))
    assert result.outputs[0] == pytest.approx(4.35 * (1 - 0.0225), rel=1e-9)


@pytest.mark.parametrize("kind", ["cross", "classic"])
def test_load_resistance_drains_like_the_divider(kind):
    # 20 MOhm of divider beside 20 MOhm of load resistance is 10 MOhm of divider
    point = dataclasses.replace(DOUBLER, kind=kind, switch_drop=0.3 if kind == "classic" else 0.0)
    both = boost.boost(dataclasses.replace(point, divider=20e6, load_resistance=20e6))
    single = boost.boost(dataclasses.replace(point, divider=10e6))
    assert both.outputs == pytest.approx(single.outputs, rel=1e-12)
    assert both.settled == pytest.approx(single.settled, rel=1e-6)
    assert both.settled < boost.boost(point).settled
