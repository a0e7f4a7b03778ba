# --------------------------------------------------------------------------
# test_parts.py    area, oscillator, driver and decay against hand work
# --------------------------------------------------------------------------

import math

import numpy as np
import pytest

from cacboost import netlists, parts
from cacboost.devices import ModelError, Process, Transistor

# A device and a corner with round figures, so the hand values below need
# no fitted figure
DEVICE  = Transistor(gain=100e-6, threshold=0.8, body=0.4, potential=0.8)
PMOS    = Transistor(gain=20e-6, threshold=0.8, body=0.4, potential=0.8)
CORNER  = Process("hand", 27.0, 3.0, DEVICE, PMOS, 1.25e-15, 1.0)


# --------------------------------------------------------------------------
# Capacitors and resistors
# --------------------------------------------------------------------------

def test_series_stage_capacitor_has_the_schematic_plate():
    # 2.495 pF as a series pair puts 4.99 pF on each layer:
    # sqrt(4.99 pF / 2 fF/um2) - 0.15 = 49.95 - 0.15 = 49.80 um, the plate of
    # xschem/pump_stage.sch
    units, side, _ = parts.capacitor_footprint(2.495e-12, series=True)
    assert units == 1
    assert side == pytest.approx(49.80, abs=0.005)


def test_parallel_stage_capacitor_is_a_quarter_of_the_series_area():
    # Layers in parallel hold 1.2475 pF each: sqrt(623.75) - 0.15 = 24.825 um
    units, side, _ = parts.capacitor_footprint(2.495e-12, series=False)
    assert units == 1
    assert side == pytest.approx(24.825, abs=0.005)


def test_output_capacitor_splits_into_units():
    # 25 pF in series is 50 pF a layer; a unit holds at most 2 fF x 50.15^2 =
    # 5.03 pF, so ten units of 5 pF, sqrt(2500) - 0.15 = 49.85 um a side
    units, side, _ = parts.capacitor_footprint(25e-12, series=True)
    assert units == 10
    assert side == pytest.approx(49.85, abs=0.005)


def test_capacitor_refuses_no_capacitance():
    with pytest.raises(ModelError, match="positive"):
        parts.capacitor_footprint(0.0, series=True)


def test_resistor_area_hand_calculation():
    # 20 MOhm at 2 kOhm/sq over the kit's 0.2712 um effective width of a
    # 0.35 um resistor, less 224 ohm of heads: 2711.5 um in 28 segments of
    # 96.84 um, each 0.83 um of pitch and 4.6 um of heads longer
    length = (20e6 - 2 * 188.2 / (0.271152 + 1.41)) * 0.271152 / 2000 + 0.0592
    assert length == pytest.approx(2711.5, abs=0.1)
    assert parts.resistor_area(20e6) == pytest.approx(
        28 * 0.83 * (round(length, 2) / 28 + 4.6), rel=1e-9)


def test_resistor_refuses_negative():
    with pytest.raises(ModelError, match="positive"):
        parts.resistor_area(-1.0)


def test_stage_area_against_the_drawn_cell(root, stage_netlist):
    # Finding R11: the area model at one point against the drawn pump_stage.
    # The drawn cell's capacitors are series pairs, as the model is told.
    klayout = pytest.importorskip("klayout.db", reason="klayout.db is needed")
    gds = root / "build" / "gds" / "pump_stage.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; make builds it")
    layout = klayout.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    drawn = box.width() * box.height()

    stage = netlists.read_stage(stage_netlist)
    model = parts.stage_area(netlists.pair_capacitance(stage, "A"), True,
                             stage.device("MN1").w, stage.device("MP1").w,
                             stage.device("MN1").l, units=1)
    assert model == pytest.approx(drawn, rel=0.05), f"model {model:.0f} um2, drawn {drawn:.0f} um2"


# --------------------------------------------------------------------------
# Bracketing
# --------------------------------------------------------------------------

def test_bracket_closes_on_a_rising_test():
    low, high = parts.bracket(lambda value: value >= 10.0, 1.0, 100.0, 1.001)
    assert low < 10.0 <= high and high / low < 1.001


def test_bracket_closes_on_a_falling_test():
    low, high = parts.bracket(lambda value: value <= 10.0, 1.0, 100.0, 1.001)
    assert low <= 10.0 < high and high / low < 1.001


# --------------------------------------------------------------------------
# Oscillator
# --------------------------------------------------------------------------

def test_oscillator_hand_calculation():
    # W/L 0.5 at 3.0 V: I = 0.5 x 20 uA/V2 x 0.5 x 2.2^2 = 24.2 uA; C2 1 pF
    # across a third of 3.0 V: f = 24.2 uA / (2 x 1 pF x 1.0 V) = 12.1 MHz
    frequency = parts.oscillator_frequency(0.5, CORNER, 3.0, 1e-12, 1 / 3)
    assert frequency == pytest.approx(12.1e6, rel=1e-9)
    assert parts.oscillator_aspect(12.1e6, CORNER, 3.0, 1e-12, 1 / 3) == pytest.approx(0.5)


def test_oscillator_slows_with_more_capacitance():
    heavy = Process("heavy", 27.0, 3.0, DEVICE, PMOS, 1.25e-15, 1.1)
    assert (parts.oscillator_frequency(0.5, heavy, 3.0, 1e-12, 1 / 3)
            == pytest.approx(12.1e6 / 1.1, rel=1e-9))


def test_oscillator_refuses_no_drive():
    with pytest.raises(ModelError, match="below the threshold"):
        parts.oscillator_frequency(0.5, CORNER, 0.7, 1e-12, 1 / 3)


# --------------------------------------------------------------------------
# Clock driver
# --------------------------------------------------------------------------

def test_edge_factor_hand_calculation():
    # 3.0 V swing, 0.8 V threshold: (2 / 2.2) x ((0.8 - 0.3) / 2.2
    # + 0.5 ln((57 - 16) / 3)) = 0.90909 x (0.22727 + 1.30748) = 1.39523
    assert parts.edge_factor(3.0, 0.8) == pytest.approx(1.39523, rel=1e-5)


def test_edge_against_a_second_integration():
    # The square-law discharge of 7.5 pF by W/L 40 from 90 % to 10 % of
    # 3.0 V, integrated step by step, against the closed form
    load, aspect, swing = 7.5e-12, 40.0, 3.0
    beta = DEVICE.gain * aspect
    overdrive = swing - DEVICE.threshold
    voltages = np.linspace(0.1 * swing, 0.9 * swing, 200001)
    currents = np.where(voltages >= overdrive, 0.5 * beta * overdrive ** 2,
                        beta * (overdrive * voltages - voltages ** 2 / 2))
    integrated = load * np.trapezoid(1 / currents, voltages)
    closed = parts.edge_time(load, aspect * 0.5, DEVICE, swing, 0.5)
    assert closed == pytest.approx(integrated, rel=1e-3)


def test_driver_width_meets_its_edge_exactly():
    width = parts.driver_width(7.5e-12, 2.4e-9, DEVICE, 3.0, 0.5)
    assert parts.edge_time(7.5e-12, width, DEVICE, 3.0, 0.5) == pytest.approx(2.4e-9)
    # 1.39523 x 7.5 pF x 0.5 um / (100 uA/V2 x 2.4 ns) = 21.80 um
    assert width == pytest.approx(21.80, rel=1e-3)


def test_driver_charge_hand_calculation():
    # 100 um of last inverter at 3.3 fF/um: 100 x 3.3 fF x 3.0 V = 0.99 pC
    assert parts.driver_charge(100.0, 3.3e-15, 3.0) == pytest.approx(0.99e-12)


@pytest.mark.parametrize("per_width", [0.0, -3.3e-15, math.nan, CORNER.driver_per_width])
def test_driver_charge_refuses_an_unfitted_figure(per_width):
    # A Process built without the figure carries NaN
    with pytest.raises(ModelError, match="device_fit"):
        parts.driver_charge(100.0, per_width, 3.0)


def test_driver_charge_takes_the_least_positive_figure():
    assert parts.driver_charge(100.0, 1e-30, 3.0) == pytest.approx(3e-28)


def test_edge_refuses_a_swing_without_drive():
    with pytest.raises(ModelError, match="no drive"):
        parts.edge_factor(0.85, 0.8)


# --------------------------------------------------------------------------
# Off-state decay
# --------------------------------------------------------------------------

def grid_worst(decay):
    times = np.linspace(0, 10 * max(decay.output_constant, decay.node_constant), 400001)
    gaps = (decay.output * np.exp(-times / decay.output_constant)
            - decay.node * np.exp(-times / decay.node_constant))
    return gaps.max()


def test_decay_of_finding_r14():
    # 10 MOhm halves on 2.5 pF give 2 x 10 MOhm x 2.5 pF = 50 us; the output
    # decays with 9 MOhm x 40 pF = 360 us. From 9.0 V and 7.2 V the gap
    # peaks near 5.84 V, which finding R14 saw as 5.6 V to 6.2 V
    decay = parts.off_decay(10e6, 2.5e-12, 40e-12, 9e6, 9.0, 7.2)
    assert decay.node_constant == pytest.approx(50e-6)
    assert decay.output_constant == pytest.approx(360e-6)
    worst, when = decay.worst()
    assert worst == pytest.approx(grid_worst(decay), abs=1e-6)
    assert worst == pytest.approx(5.84, abs=0.01)
    assert when > 0


def test_decay_worst_at_start_when_the_nodes_are_slower():
    # The nodes decaying slower than the output keep the largest gap at 0
    decay = parts.off_decay(200e6, 2.5e-12, 40e-12, 9e6, 9.0, 7.2)
    worst, when = decay.worst()
    assert (worst, when) == (pytest.approx(1.8), 0.0)
    assert worst == pytest.approx(grid_worst(decay), abs=1e-6)


def test_least_bleeder_is_just_enough():
    least = parts.least_bleeder(5.0, 2.5e-12, 40e-12, 9e6, 9.4, 7.27)
    below = parts.off_decay(least * 0.99, 2.5e-12, 40e-12, 9e6, 9.4, 7.27).worst()[0]
    at = parts.off_decay(least, 2.5e-12, 40e-12, 9e6, 9.4, 7.27).worst()[0]
    assert below > 5.0 >= at


def test_decay_refuses_no_capacitance():
    with pytest.raises(ModelError, match="capacitance"):
        parts.off_decay(10e6, 0.0, 40e-12, 9e6, 9.0, 7.2)


def test_least_bleeder_refuses_an_unreachable_limit():
    # A start gap above the limit holds at t = 0 whatever the bleeder
    with pytest.raises(ModelError, match="no bleeder"):
        parts.least_bleeder(1.0, 2.5e-12, 40e-12, 9e6, 9.4, 7.27)


# --------------------------------------------------------------------------
# P-well taps
# --------------------------------------------------------------------------

def test_tap_body_just_inside_and_past_the_rating():
    # PW3 on its own stage input of 7.4 V needs r >= 1 - 5.5 / 7.4
    least = 1 - 5.5 / 7.4
    assert parts.tap_body(7.4, 7.4, least * (1 + 1e-6)) < 5.5
    assert parts.tap_body(7.4, 7.4, least * (1 - 1e-6)) > 5.5
    assert parts.tap_window([(7.4, 7.4)], 0.0, 5.5)[0] == pytest.approx(least, rel=1e-12)

    # PW2 under a 6.0 V input on a string from 8.0 V needs r >= 0.5 / 8.0
    assert parts.tap_body(6.0, 8.0, 0.0625 * (1 + 1e-6)) < 5.5
    assert parts.tap_body(6.0, 8.0, 0.0625 * (1 - 1e-6)) > 5.5
    assert parts.tap_window([(6.0, 8.0)], 0.0, 5.5)[0] == pytest.approx(0.0625, rel=1e-12)


def test_tap_forward_just_inside_and_past_the_dip():
    # Nodes 1.3 V below a 2.0 V input, string from the same node: the p-well
    # stays below them up to r = 0.7 / 2.0 = 0.35
    assert parts.tap_forward(2.0, 2.0, 0.35 * (1 - 1e-6), 1.3) < 0
    assert parts.tap_forward(2.0, 2.0, 0.35 * (1 + 1e-6), 1.3) > 0
    assert parts.tap_window([(2.0, 2.0)], 1.3, 5.5)[1] == pytest.approx(0.35, rel=1e-12)

    # Nodes 0.5 V below a 5.0 V input, string from 7.0 V: up to r = 4.5 / 7.0
    assert parts.tap_forward(5.0, 7.0, 4.5 / 7.0 * (1 - 1e-6), 0.5) < 0
    assert parts.tap_forward(5.0, 7.0, 4.5 / 7.0 * (1 + 1e-6), 0.5) > 0


def test_tap_forward_hand_calculation():
    # PW2 at 1/7 of OUT2 with OUT1 = OUT2 = 2.054 V and a 1.82 V dip:
    # 0.29343 - 0.234 = 0.05943 V forward
    assert parts.tap_forward(2.054, 2.054, 1 / 7, 1.82) == pytest.approx(0.059429, abs=1e-6)


@pytest.mark.parametrize("points", [
    [(4.97, 6.93), (5.47, 7.43)],
    [(5.47, 7.43), (4.97, 6.93)],
])
def test_tap_window_takes_the_worst_point_in_either_order(points):
    # Body: (4.97 - 5.5) / 6.93 < 0 and (5.47 - 5.5) / 7.43 < 0, so 0. Dip
    # 0.53 V: (4.97 - 0.53) / 6.93 = 0.64069 and (5.47 - 0.53) / 7.43 =
    # 0.66487, the least 0.64069
    low, high = parts.tap_window(points, 0.53, 5.5)
    assert low == 0.0
    assert high == pytest.approx(4.44 / 6.93, rel=1e-12)


@pytest.mark.parametrize("points", [
    [(7.2, 7.2), (7.43, 7.43)],
    [(7.43, 7.43), (7.2, 7.2)],
])
def test_tap_window_body_at_the_highest_point_in_either_order(points):
    # 1 - 5.5 / 7.2 = 0.23611 and 1 - 5.5 / 7.43 = 0.25976, the greatest
    low, _ = parts.tap_window(points, 0.5, 5.5)
    assert low == pytest.approx(1 - 5.5 / 7.43, rel=1e-12)


@pytest.mark.parametrize("windows", [
    [(0.26, 0.37), (0.0, 0.36), (0.1, 0.5)],
    [(0.1, 0.5), (0.0, 0.36), (0.26, 0.37)],
])
def test_common_window_in_either_order(windows):
    assert parts.common_window(windows) == (0.26, 0.36)


def test_common_window_just_inside_and_past_empty():
    low, high = parts.common_window([(0.3, 0.5), (0.0, 0.3 + 1e-9)])
    assert low < high
    low, high = parts.common_window([(0.3, 0.5), (0.0, 0.3 - 1e-9)])
    assert low > high


def test_string_current_hand_calculation():
    # 7.2 V across 21 MOhm
    assert parts.string_current(7.2, 21e6) == pytest.approx(0.342857e-6, rel=1e-6)


@pytest.mark.parametrize("call, message", [
    (lambda: parts.string_current(7.2, -21e6), "tap string resistance must be a positive"),
    (lambda: parts.string_current(7.2, 0.0), "tap string resistance must be a positive"),
    (lambda: parts.string_current(-7.2, 21e6), "string top must be a positive"),
    (lambda: parts.tap_body(5.4, 7.2, 1.2), "between 0 and 1"),
    (lambda: parts.tap_body(5.4, 7.2, -0.1), "between 0 and 1"),
    (lambda: parts.tap_body(5.4, 7.2, 0.0), "between 0 and 1"),
    (lambda: parts.tap_body(5.4, -7.2, 0.2), "string top must be a positive"),
    (lambda: parts.tap_forward(2.0, 2.0, 1.0, 1.3), "between 0 and 1"),
    (lambda: parts.tap_forward(2.0, 2.0, 0.3, -1.3), "dip below the stage input"),
    (lambda: parts.tap_forward(2.0, 2.0, 0.3, "1.3"), "dip below the stage input"),
    (lambda: parts.tap_window([(2.0, 7.2)], 1.3, -5.5), "body rating must be a positive"),
    (lambda: parts.tap_window([(0.0, 7.2)], 1.3, 5.5), "stage input must be a positive"),
    (lambda: parts.tap_window([], 1.3, 5.5), "at least one stage input"),
    (lambda: parts.common_window([]), "no tap window"),
])
def test_tap_refuses_bad_input(call, message):
    with pytest.raises(ModelError, match=message):
        call()
