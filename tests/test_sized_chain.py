# --------------------------------------------------------------------------
# test_sized_chain.py    driven testbench, clock search and efficiency
# --------------------------------------------------------------------------

import dataclasses
import math
import os
import stat

import pytest

from conftest import stand_in

from cacboost import netlists, validation
from cacboost.schematic import NetlistError
from pumpbench import driven

# --------------------------------------------------------------------------
# Driver chain
# --------------------------------------------------------------------------

def test_chain_tapers_down_to_the_least_width():
    # 25.805 / 16 = 1.6128 goes down to the grid; 25.805 / 64 = 0.403 um is
    # below the least 0.42 um, so the chain has three inverters
    assert driven.inverter_widths(25.805, 88.0) == [(1.61, 5.5), (6.45, 22.0), (25.805, 88.0)]


@pytest.mark.parametrize("nmos, count", [(16 * 0.42, 3), (16 * 0.42 - 0.001, 2)])
def test_first_inverter_at_the_least_width_and_just_below(nmos, count):
    widths = driven.inverter_widths(nmos, 4 * nmos)
    assert len(widths) == count
    assert min(widths[0]) >= driven.LEAST_WIDTH


@pytest.mark.parametrize("nmos, pmos", [(25.805, 6.4), (6.4, 25.805)])
def test_narrower_device_sets_the_count_in_either_order(nmos, pmos):
    # 6.4 / 16 = 0.4 um is below the least, so two inverters either way
    widths = driven.inverter_widths(nmos, pmos)
    assert len(widths) == 2 and widths[-1] == (nmos, pmos)


@pytest.mark.parametrize("nmos, pmos, taper, message", [
    (None,  88.0,  4.0, "finite number"),
    ("25",  88.0,  4.0, "finite number"),
    (math.nan, 88.0, 4.0, "finite number"),
    (25.0,  0.419, 4.0, "at least"),
    (25.0,  88.0,  1.0, "above 1"),
])
def test_driver_refuses_what_the_kit_cannot_draw(nmos, pmos, taper, message):
    with pytest.raises(NetlistError, match=message):
        driven.inverter_widths(nmos, pmos, taper)


def test_driver_cell_has_its_inverters_and_the_last_gate():
    text, count = driven.driver_cell(25.805, 88.0)
    lines = text.splitlines()
    assert count == 3
    assert ".subckt phase_driver IN OUT GATE VDRV VSS" in lines
    assert sum(line.startswith("XN") for line in lines) == 3
    assert sum(line.startswith("XP") for line in lines) == 3
    last = next(line for line in lines if line.startswith("XP3 "))
    assert last.split()[1:5] == ["OUT", "N2", "VDRV", "VDRV"] and "W=88 " in last
    assert "VGATE GATE N2 0" in lines
    assert " m=" not in text.lower()


# --------------------------------------------------------------------------
# Driven deck
# --------------------------------------------------------------------------

PUMP = validation.Generated("driven", 3, 2.4e-12, 4e6, 20e-6, 4.0, 8.0, 25e-12)


def test_phase_sources_become_driver_inputs(tmp_path):
    case = validation.steady_setup(PUMP, tmp_path, "tt")
    deck = driven.driven_deck(case, 25.805, 88.0)
    lines = deck.text.splitlines()
    assert not any(line.startswith("VPHASE") for line in lines)

    # Three inverters invert, so each input starts at the other level
    sources = {line.split()[0]: line for line in lines if line.startswith(("VIN", "VDRV "))}
    assert "PULSE(3 0 " in sources["VIN1"] and "PULSE(0 3 " in sources["VIN2"]
    assert sources["VDRV"].split()[-1] == "3"
    assert "VSENSE1 drv1 phase1 0" in lines
    assert {"ivdd", "irail", "ipull", "vbleed_a3", "vbleed_b1"} <= set(deck.measures)


def test_rail_follows_a_supply_below_three_volts(tmp_path, monkeypatch):
    monkeypatch.setattr(validation, "DRIVER_RAIL", 2.5)
    case = validation.steady_setup(PUMP, tmp_path, "tt")
    lines = driven.driven_deck(case, 25.805, 88.0).text.splitlines()
    assert next(line for line in lines if line.startswith("VDRV ")).split()[-1] == "2.5"


def test_deck_without_both_phase_sources_is_refused(tmp_path, monkeypatch):
    case = validation.steady_setup(PUMP, tmp_path, "tt")
    original = netlists._clock_lines
    monkeypatch.setattr(netlists, "_clock_lines",
                        lambda bench: [line for line in original(bench)
                                       if not line.startswith("VPHASE2")])
    with pytest.raises(NetlistError, match="phase sources"):
        driven.driven_deck(case, 25.805, 88.0)


# Figures a driven run of the three-stage pump prints, read by a stand-in
PRINTED = dict({f"out{k}_mean_{window}": level for k, level in ((1, 5.4), (2, 7.2), (3, 9.0))
                for window in (0, 1)},
               ivdd=-22.5e-6, irail=-91.5e-6, ipull=70.5e-6,
               **{f"vbleed_{branch}{k}": 0.5 * k for k in (1, 2, 3) for branch in "ab"})


def test_driven_run_reads_its_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", stand_in(tmp_path, PRINTED))
    result = driven.driven_run(PUMP, tmp_path / "run", "tt", 25.805, 88.0)
    assert (result.output, result.vdd_pin, result.rail) == (9.0, 22.5e-6, 91.5e-6)
    assert result.chain == pytest.approx(93e-6) and result.driver == pytest.approx(21e-6)

    # The stand-in bleeders of 50 MOhm: two halves of k x 0.5 V a stage
    assert result.bleeders == pytest.approx([k * 1.0 / 50e6 for k in (1, 2, 3)])
    assert result.bleeder_cost == pytest.approx((1 + 4 + 9) / 50e6)


@pytest.mark.parametrize("change", [{"ipull": None}, {"irail": "9.1.5e-05"},
                                    {"out3_mean_0": 8.9}])
def test_driven_run_with_a_missing_or_garbled_figure_fails(tmp_path, monkeypatch, change):
    printed = {name: value for name, value in dict(PRINTED, **change).items()
               if value is not None}
    monkeypatch.setenv("PATH", stand_in(tmp_path, printed))
    with pytest.raises((netlists.SimulationError, validation.RunError)):
        driven.driven_run(PUMP, tmp_path / "run", "tt", 25.805, 88.0)


# --------------------------------------------------------------------------
# Bracket and share
# --------------------------------------------------------------------------

@pytest.mark.parametrize("low, high, expected", [
    (8.9,       9.1,       True),
    (9.0,       9.0,       True),
    (9.000001,  9.1,       False),
    (8.9,       8.999999,  False),
])
def test_bracket_just_inside_and_just_past(low, high, expected):
    assert driven.bracketing(low, high, 9.0) is expected


@pytest.mark.parametrize("low, high", [(9.1, 8.9), (None, 9.1), (8.9, "9.1"),
                                       (math.nan, 9.1), (8.9, math.inf), (True, 9.1)])
def test_bracket_refuses_a_falling_or_garbled_output(low, high):
    with pytest.raises(driven.SearchError):
        driven.bracketing(low, high, 9.0)


@pytest.mark.parametrize("value, expected", [
    (0.85 * 0.4,  True), (1.15 * 0.4,  True),
    (0.8499 * 0.4, False), (1.1501 * 0.4, False),
])
def test_share_just_inside_and_just_past(value, expected):
    assert driven.within(value, 0.4, 0.15) is expected


@pytest.mark.parametrize("value, reference, share", [
    (None, 0.4, 0.15), (0.4, math.nan, 0.15), (0.4, 0.0, 0.15), (0.4, 0.4, -0.1),
    (0.4, "0.4", 0.15)])
def test_share_refuses_garbled_figures(value, reference, share):
    with pytest.raises(driven.SearchError):
        driven.within(value, reference, share)


# --------------------------------------------------------------------------
# Efficiency
# --------------------------------------------------------------------------

def test_efficiency_by_hand():
    # 9 V x 20 uA = 180 uW over 3.6 V x 100 uA = 360 uW
    currents = {"chain": 60e-6, "driver": 20e-6, "quiescent": 18e-6, "taps": 2e-6}
    assert driven.efficiency(9.0, 20e-6, 3.6, currents) == pytest.approx(0.5)


@pytest.mark.parametrize("change", [{"driver": None}, {"driver": math.nan},
                                    {"chain": "60e-6"}, {"chain": -100e-6}])
def test_efficiency_refuses_a_missing_or_garbled_current(change):
    currents = dict({"chain": 60e-6, "driver": 20e-6, "quiescent": 18e-6}, **change)
    with pytest.raises(driven.SearchError):
        driven.efficiency(9.0, 20e-6, 3.6, currents)


def test_efficiency_refuses_a_zero_supply():
    with pytest.raises(driven.SearchError):
        driven.efficiency(9.0, 20e-6, 0.0, {"chain": 60e-6})


def test_sizing_parts_add_up_to_its_supply(default_sizing):
    parts = driven.sizing_parts(default_sizing, "ff_hot_3v6")
    total = default_sizing.evaluation.corners["ff_hot_3v6"]["load_supply"]
    # The bleeders and the tap string are part of the chain's current and
    # are shown apart
    summed = sum(value for name, value in parts.items() if name not in ("bleeders", "taps"))
    assert summed == pytest.approx(total)
    assert abs(parts["other"]) <= 1e-3 * total
    assert 0 < parts["bleeders"] < parts["chain"]


# --------------------------------------------------------------------------
# Clock search
# --------------------------------------------------------------------------

@dataclasses.dataclass
class Output:
    output: float


def rising(frequency):
    """A stand-in chain: 10 V less a droop that falls with the clock."""
    return Output(10.0 * (1 - math.exp(-frequency / 1e6)))


def test_search_finds_the_clock_by_hand():
    # 10 (1 - exp(-f / 1 MHz)) = 9 at f = ln 10 MHz
    clock, samples = driven.regulated_clock(rising, 1.5e6, 9.0, 1e-4, 12)
    assert clock == pytest.approx(math.log(10) * 1e6, rel=1e-4)
    assert abs(samples[-1][1] - 9.0) <= 1e-4
    assert samples[0][0] == 1.5e6 and samples[1][0] == pytest.approx(1.5e6 * 1.15)


def test_search_steps_down_from_a_clock_above():
    clock, _ = driven.regulated_clock(rising, 4e6, 9.0, 1e-4, 12)
    assert clock == pytest.approx(math.log(10) * 1e6, rel=1e-4)


def test_search_just_within_and_past_its_run_count():
    _, samples = driven.regulated_clock(rising, 1.5e6, 9.0, 1e-4, 12)
    driven.regulated_clock(rising, 1.5e6, 9.0, 1e-4, len(samples))
    with pytest.raises(driven.SearchError, match="runs"):
        driven.regulated_clock(rising, 1.5e6, 9.0, 1e-4, len(samples) - 1)


@pytest.mark.parametrize("output_at, message", [
    (lambda frequency: Output(20.0 - rising(frequency).output), "falls"),
    (lambda frequency: Output(math.nan), "output of"),
    (lambda frequency: Output(None), "output of"),
])
def test_search_refuses_a_falling_or_garbled_output(output_at, message):
    with pytest.raises(driven.SearchError, match=message):
        driven.regulated_clock(output_at, 1.5e6, 9.0, 1e-4, 8)


@pytest.mark.parametrize("runs, tolerance, step", [(1, 0.01, 1.15), (2.5, 0.01, 1.15),
                                                   (4, 0.0, 1.15), (4, 0.01, 1.0)])
def test_search_refuses_garbled_settings(runs, tolerance, step):
    with pytest.raises(driven.SearchError):
        driven.regulated_clock(rising, 1.5e6, 9.0, tolerance, runs, step)


@pytest.mark.parametrize("order", [1, -1])
def test_figure_at_the_target_by_hand_in_either_order(order):
    # Runs at 8.9 V and 9.1 V carry 100 uA and 110 uA: 105 uA at 9.0 V; the
    # runs further out are not used
    samples = [(1e6, 8.5, 80e-6), (2e6, 8.9, 100e-6), (3e6, 9.1, 110e-6), (4e6, 9.6, 150e-6)]
    assert driven.at_target(samples[::order], 9.0) == pytest.approx(105e-6)


def test_figure_at_the_target_needs_a_bracket():
    with pytest.raises(driven.SearchError):
        driven.at_target([(1e6, 8.5, 1.0), (2e6, 8.9, 2.0)], 9.0)
