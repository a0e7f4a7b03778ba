# --------------------------------------------------------------------------
# test_resistors.py    res_xhigh_po lengths and temperature factor
# --------------------------------------------------------------------------

import math

import pytest

from conftest import figures_with

from cacboost import netlists, resistors
from cacboost.devices import ModelError

MODEL = "sky130_fd_pr__res_xhigh_po_0p35"

# One bleeder half and one tap-string segment of well_bias attempt 3
BLEEDER = 12.5e6
SEGMENT = 21e6 / 9

BAD_NUMBERS = [None, "100", math.nan, 0, -1.0, True]


# --------------------------------------------------------------------------
# Hand values at 0.35 um
# --------------------------------------------------------------------------

# weff = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)           = 0.271152 um
# heads = 2 * 188.2 / (0.271152 + 1.41)                   = 223.894 ohm
# 100 um: 2000 * (100 - 0.0592) / 0.271152 + 223.894      = 737,380.9 ohm
# 12.5 MOhm: (12.5e6 - 223.894) * 0.271152 / 2000 + 0.0592 = 1694.7288 um
def test_effective_width_and_heads_by_hand():
    assert resistors.effective_width() == pytest.approx(0.271152, rel=1e-9)
    assert resistors.heads() == pytest.approx(223.894, rel=1e-5)


def test_resistance_of_a_length_by_hand():
    assert resistors.resistance(100.0) == pytest.approx(737380.9, rel=1e-6)


def test_length_of_a_resistance_by_hand():
    assert resistors.drawn_length(BLEEDER) == pytest.approx(1694.73, abs=1e-9)


def test_length_lies_on_the_grid_and_returns_its_resistance():
    length = resistors.drawn_length(SEGMENT)
    assert length * 100 == pytest.approx(round(length * 100), abs=1e-6)
    assert resistors.resistance(length) == pytest.approx(SEGMENT, abs=2000 * 0.005 / 0.271152)


def test_wider_cell_has_no_crowding_loss():
    # 1.41 um: weff = 1.41 - 0.056, heads = 376.4 / (1.354 + 1.41)
    assert resistors.effective_width(1.41) == pytest.approx(1.354, rel=1e-9)
    assert resistors.heads(1.41) == pytest.approx(376.4 / 2.764, rel=1e-9)


# The sky130A model card gives 0.271 um by the same equation; 2,000 ohm a
# square at the drawn 0.35 um would read 13.6 MOhm for 10.54 MOhm written
def test_drawn_width_would_miss_by_the_width_ratio():
    length = resistors.drawn_length(10.54e6)
    assert resistors.resistance(length) * 0.35 / 0.271152 == pytest.approx(13.6e6, rel=0.01)


def test_capacitance_by_hand():
    # Model: 0.271152 um by (100 + 2.08) um at 1.06e-16 F/um2 = 2.934 fF;
    # extraction adds 2 * 100 um at 55e-18 F/um = 11 fF
    assert resistors.capacitance(100.0, extracted=False) == pytest.approx(2.934e-15, rel=1e-3)
    assert resistors.capacitance(100.0) == pytest.approx(13.934e-15, rel=1e-3)


# --------------------------------------------------------------------------
# Temperature factor
# --------------------------------------------------------------------------

# tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3, tc2 = 2.7e-6, tnom 25 C
# 125 C: 1 - 2.47e-3 * 100 + 2.7e-6 * 100^2 = 0.780
# -40 C: 1 + 2.47e-3 * 65 + 2.7e-6 * 65^2   = 1.1719575
def test_temperature_factor_hot_by_hand():
    assert resistors.temperature_factor(125.0) == pytest.approx(0.780, rel=1e-9)


def test_temperature_factor_cold_by_hand():
    assert resistors.temperature_factor(-40.0) == pytest.approx(1.1719575, rel=1e-9)


def test_temperature_factor_is_one_at_the_model_temperature():
    assert resistors.temperature_factor(25) == 1.0


# res high: tc1 = -1.47e-3 - 5e-7 * 2300 = -2.62e-3, so 1 - 0.262 + 0.027
def test_temperature_factor_follows_the_corner_sheet():
    assert resistors.temperature_factor(125.0, 2300.0) == pytest.approx(0.765, rel=1e-9)
    assert resistors.temperature_factor(125.0, 1700.0) == pytest.approx(0.795, rel=1e-9)


# Zero and negative temperatures in C are real corners and are accepted
@pytest.mark.parametrize("temperature", [0, -40.0])
def test_temperature_factor_takes_zero_and_negative_temperatures(temperature):
    assert resistors.temperature_factor(temperature) > 1.0


@pytest.mark.parametrize("temperature", [None, "125", math.nan, math.inf, True])
def test_temperature_factor_refuses_a_bad_temperature(temperature):
    with pytest.raises(ModelError, match="temperature"):
        resistors.temperature_factor(temperature)


@pytest.mark.parametrize("sheet", BAD_NUMBERS)
def test_temperature_factor_refuses_a_bad_sheet(sheet):
    with pytest.raises(ModelError, match="sheet"):
        resistors.temperature_factor(125.0, sheet)


# --------------------------------------------------------------------------
# Refusals
# --------------------------------------------------------------------------

@pytest.mark.parametrize("length", BAD_NUMBERS)
def test_resistance_refuses_a_bad_length(length):
    with pytest.raises(ModelError, match="length"):
        resistors.resistance(length)


def test_resistance_takes_a_length_just_past_its_loss():
    with pytest.raises(ModelError, match="length"):
        resistors.resistance(resistors.LENGTH_LOSS)
    assert resistors.resistance(resistors.LENGTH_LOSS + 0.001) > resistors.heads()


@pytest.mark.parametrize("width", BAD_NUMBERS)
def test_effective_width_refuses_a_bad_width(width):
    with pytest.raises(ModelError, match="width"):
        resistors.effective_width(width)


def test_width_just_under_the_narrowest_cell_is_refused():
    with pytest.raises(ModelError, match="width"):
        resistors.resistance(100.0, 0.349)
    assert resistors.resistance(100.0, 0.35) > 0


@pytest.mark.parametrize("width", BAD_NUMBERS)
def test_length_and_resistance_refuse_a_bad_width(width):
    with pytest.raises(ModelError, match="width"):
        resistors.resistance(100.0, width)
    with pytest.raises(ModelError, match="width"):
        resistors.drawn_length(BLEEDER, width)


@pytest.mark.parametrize("value", BAD_NUMBERS)
def test_drawn_length_refuses_a_bad_resistance(value):
    with pytest.raises(ModelError, match="resistance"):
        resistors.drawn_length(value)


def test_drawn_length_takes_a_resistance_just_past_its_heads():
    with pytest.raises(ModelError, match="resistance"):
        resistors.drawn_length(resistors.heads())
    assert resistors.drawn_length(resistors.heads() + 1.0) > resistors.LENGTH_LOSS


# --------------------------------------------------------------------------
# ngspice
# --------------------------------------------------------------------------

# 0.1 V across each, far below the voltage terms of the body
def test_drawn_lengths_give_their_resistance_in_ngspice(tmp_path):
    values = {"bleeder": BLEEDER, "segment": SEGMENT}
    lines = netlists.deck_head("one bleeder half and one tap segment",
                               netlists.Corner("tt", 3.3, 27.0))
    for name, value in values.items():
        lines += [f"V{name} {name} 0 0.1",
                  f"XR{name} {name} 0 0 {MODEL} L={resistors.drawn_length(value):.2f} mult=1 m=1"]
    lines += [".control", "op"]
    for name in values:
        lines += [f"let {name}_ohm = -v({name}) / i(V{name})", f"print {name}_ohm"]
    lines += [".endc", ".end"]
    deck = netlists.Deck("\n".join(lines) + "\n", tuple(f"{name}_ohm" for name in values))
    figures = netlists.run_deck(deck, tmp_path)
    for name, value in values.items():
        assert figures[f"{name}_ohm"] == pytest.approx(value, rel=0.01), name


# --------------------------------------------------------------------------
# Corner sheet from the device fit
# --------------------------------------------------------------------------

def test_committed_sheet_follows_the_passive_corners():
    # The lock's slow corners take the high resistors, 2300 ohm/sq, and the
    # fast ones the low, 1700 ohm/sq (sky130 parameters_res_high and _low)
    from cacboost import devices
    for name, corner in netlists.lock_corners().items():
        expected = {"nom": 1.0, "high": 1.15, "low": 0.85}[corner.res]
        assert devices.process(name).resistor_scale == pytest.approx(expected, rel=1e-3), name


@pytest.mark.parametrize("value, message", [
    (None,  "unreadable corner figures .*resistor_scale"),
    ("two", "unreadable corner figures"),
    (0.0,   "resistor_scale must be positive"),
    (-1.0,  "resistor_scale must be positive"),
])
def test_missing_or_garbled_sheet_is_an_error(tmp_path, value, message):
    from cacboost import devices
    with pytest.raises(ModelError, match=message):
        devices.process("tt", figures_with(tmp_path, "resistor_scale", value))
