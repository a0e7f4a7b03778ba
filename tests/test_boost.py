# --------------------------------------------------------------------------
# test_boost.py    boost peak window and boost time against hand figures
# --------------------------------------------------------------------------

import dataclasses
import math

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
# Transfer trajectory
# --------------------------------------------------------------------------

@pytest.mark.parametrize("gap, bend, left", [
    # Triode: 1 / S = e^1 / 1 V + (e^1 - 1) / 2 V = 3.5774 / V
    (1.0,  1.0,  1 / (math.e + (math.e - 1) / 2)),
    # Edge of triode: 1 / S = 1 / 2 V + 0.5 / V
    (2.0,  0.0,  1.0),
    # Saturated: S = 0.5 V + 1 / (1 / 2 V + 0.5 / V)
    (2.5,  -0.5, 1.5),
])
def test_gap_after_ten_nanoseconds_hand_calculation(gap, bend, left):
    # rate 1e8 / (V s) for 10 ns, so rate x t = 1 / V
    assert boost.gap_after(gap, bend, 1e8, 10e-9) == pytest.approx(left, rel=1e-12)
    assert float(boost.remaining_gap(gap, bend, 1e8, 10e-9)) == pytest.approx(left,
                                                                               rel=1e-12)


def test_single_exponential_transfer_hand_calculation():
    # A 1 mV gap under a 1 V bend decays as e^(-t / tau) with
    # tau = 1 / (rate x 1 V) = 20 ns, to within 0.05 %. Scaled to end with
    # its 1 us conduction time, the first 50 ns pass
    # (1 - e^-2.5) / (1 - e^-50) = 91.79 % of 10 pC, a mean of 183.6 uA.
    transfer = boost.Transfer(10e-12, 1e-3, 1.0, 1 / 20e-9)
    steps = [boost.Transition(10e-12, 0.0, 0.0, (transfer,))]
    charge, start = boost.pulse_peak(steps, 1e-6, 0.0)
    expected = 10e-12 * (1 - math.exp(-2.5)) / (1 - math.exp(-50.0))
    assert abs(expected / 50e-9 - 183.6e-6) < 0.1e-6
    assert charge == pytest.approx(expected, rel=0.02)
    assert start == 0


def exponential(charge, tau=20e-9):
    transfer = boost.Transfer(charge, 1e-3, 1.0, 1 / tau)
    return boost.Transition(charge, 0.0, 0.0, (transfer,))


@pytest.mark.parametrize("charges, start", [
    ((1e-12, 5e-12, 2e-12), 1),
    ((2e-12, 5e-12, 1e-12), 1),
    ((5e-12, 1e-12, 2e-12), 0),
    ((2e-12, 1e-12, 5e-12), 2),
])
def test_largest_pulse_window_in_either_order(charges, start):
    # 1 MHz, so each window holds one pulse and its 91.79 %
    steps = [exponential(charge) for charge in charges]
    charge, found = boost.pulse_peak(steps, 0.5e-6, 0.0)
    assert found == start
    assert charge == pytest.approx(5e-12 * (1 - math.exp(-2.5)), rel=0.02)


@pytest.mark.parametrize("steps, message", [
    ([],                                                           "no transitions"),
    ([boost.Transition(float("nan"), 0.0, 0.0, ())],               "finite"),
    ([boost.Transition(1e-12, 0.0, 0.0,
                       (boost.Transfer(float("inf"), 1.0, 0.0, 1e8),))], "finite"),
])
def test_bad_pulse_train_is_an_error(steps, message):
    with pytest.raises(ModelError, match=message):
        boost.pulse_peak(steps, 0.5e-6, 0.0)


def test_pulse_train_needs_a_positive_half_period():
    with pytest.raises(ModelError, match="half period"):
        boost.pulse_peak([exponential(1e-12)], 0.0, 0.0)


# --------------------------------------------------------------------------
# Peak against the clock
# --------------------------------------------------------------------------

# Four stages of 6 pF with the kit figures at tt, from a 3.0 V clock
SLOW_PUMP = dickson.Pump(stages=4, capacitance=6e-12, frequency=2e6, vdd=3.3, swing=3.0,
                         divider=9e6)


def test_halving_the_clock_halves_the_period_mean_and_keeps_the_window_peak():
    # Below 10 MHz a transfer ends well inside 50 ns, so the window holds
    # one transition at either clock, and its charge barely moves
    fast = boost.boost(SLOW_PUMP)
    slow = boost.boost(dataclasses.replace(SLOW_PUMP, frequency=1e6))
    assert slow.period < 0.6 * fast.period
    assert slow.peak == pytest.approx(fast.peak, rel=0.05)


def test_window_peak_lies_between_the_period_mean_and_the_whole_transition():
    result = boost.boost(SLOW_PUMP)
    largest = max(result.charges)
    assert result.period < result.peak <= largest / 50e-9 * (1 + 1e-9)


def test_a_transfer_cut_by_its_conduction_time_moves_less():
    # At 20 MHz the pair transfers of the first transitions cannot close
    # their gaps in 23.5 ns, so less charge moves than at 2 MHz
    fast = next(boost.transitions(dataclasses.replace(SLOW_PUMP, frequency=20e6)))
    slow = next(boost.transitions(SLOW_PUMP))
    assert fast.supply < slow.supply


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
