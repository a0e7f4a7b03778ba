# --------------------------------------------------------------------------
# test_dickson.py    steady-state model against hand calculations
# --------------------------------------------------------------------------

import dataclasses
import json

import pytest

from cacboost import devices, dickson
from cacboost.devices import ModelError

# --------------------------------------------------------------------------
# Hand-calculation point
# --------------------------------------------------------------------------

# Alpha, the switch drop and zero-time edges are given, so no device figure
# enters the figures below.
POINT = dickson.Pump(stages=3, capacitance=2e-12, frequency=5e6, vdd=3.0, load=10e-6,
                     alpha=0.95, switch_drop=0.05, edge=0.0)

# C + C_s = C / alpha = 2.105263 pF, so C_s = 0.105263 pF
NODE      = 2e-12 / 0.95
PARASITIC = NODE - 2e-12

TOLERANCE = 1e-6


def close(value, expected, tolerance=TOLERANCE):
    return abs(value - expected) <= tolerance * abs(expected)


# --------------------------------------------------------------------------
# Output, output resistance, input current, efficiency
# --------------------------------------------------------------------------

def test_cross_output_hand_calculation():
    # Each stage adds alpha VDD - V_sw - I / (2 f C'):
    # 0.95 x 3.0 - 0.05 - 10 uA / (2 x 5 MHz x 2.105263 pF) = 2.85 - 0.05 - 0.475 = 2.325 V
    # VOUT = 3.0 + 3 x 2.325 = 9.975 V. A factor of 2 in the droop moves it
    # by 1.4 V, and a droop added instead of taken moves it by 2.85 V.
    assert close(dickson.output_voltage(POINT), 9.975)


def test_classic_output_hand_calculation():
    # A classic chain loses a diode drop on every diode and one cap transfer
    # a period: VOUT = VDD - V_d + N (alpha VDD - V_d - I / (f C'))
    # = 3.0 - 0.7 + 3 x (2.85 - 0.7 - 10 uA / (5 MHz x 2.105263 pF))
    # = 2.3 + 3 x (2.15 - 0.95) = 5.9 V
    classic = dataclasses.replace(POINT, kind="classic", switch_drop=0.7)
    assert close(dickson.output_voltage(classic), 5.9)


def test_output_resistance_hand_calculation():
    # With a fixed switch drop, R_out = N / (2 f C') for two branches a stage
    # = 3 / (2 x 5 MHz x 2.105263 pF) = 142.5 kOhm, and N / (f C') = 285 kOhm
    # for a classic chain
    assert close(dickson.output_resistance(POINT), 142.5e3, 1e-4)
    classic = dataclasses.replace(POINT, kind="classic", switch_drop=0.7)
    assert close(dickson.output_resistance(classic), 285e3, 1e-4)


def test_input_current_hand_calculation():
    # (N+1) I_out = 4 x 10 uA = 40 uA
    # parasitics: 2 N f (C_s + C_b) VDD = 6 x 5 MHz x (0.105263 + 0.1) pF x 3.0 V
    #           = 18.474 uA, since each phase rises once a period on N capacitors
    # quiescent 5 uA, no reversion with zero-time edges
    # I_in = 40 + 18.474 + 5 = 63.474 uA
    point = dataclasses.replace(POINT, bottom=0.1e-12, quiescent=5e-6)
    expected = 4 * 10e-6 + 6 * 5e6 * (PARASITIC + 0.1e-12) * 3.0 + 5e-6
    assert abs(expected - 63.474e-6) < 1e-9
    current = dickson.input_current(point)
    assert close(current, expected), (
        f"input current {current * 1e6:.3f} uA against the (N+1) hand calculation "
        f"{expected * 1e6:.3f} uA")


def test_classic_input_current_hand_calculation():
    # A classic stage has one capacitor, so N f C_s VDD of parasitics:
    # 40 uA + 3 x 5 MHz x 0.105263 pF x 3.0 V = 40 + 4.737 = 44.737 uA
    classic = dataclasses.replace(POINT, kind="classic", switch_drop=0.7)
    current = dickson.input_current(classic)
    assert close(current, 40e-6 + 3 * 5e6 * PARASITIC * 3.0), (
        f"input current {current * 1e6:.3f} uA against the (N+1) hand calculation")


def test_efficiency_hand_calculation():
    # 9.975 V x 10 uA / (3.0 V x 49.474 uA) = 0.67206
    assert close(dickson.efficiency(POINT), 9.975 * 10e-6 / (3.0 * 49.47368e-6), 1e-5)


def test_efficiency_meets_the_n_plus_1_bound():
    # Design review R12: with ideal stages the efficiency is VOUT / ((N+1) VDD).
    # At 3.6 V the load that leaves 9.0 V is 36 uA at 5 MHz on 2 pF
    # (3.6 + 3 x (3.6 - 36 uA / (2 x 5 MHz x 2 pF)) = 9.0 V), so the bound is
    # 9.0 / (4 x 3.6) = 62.5 %
    ideal = dickson.Pump(stages=3, capacitance=2e-12, frequency=5e6, vdd=3.6, load=36e-6,
                         alpha=1.0, switch_drop=0.0, edge=0.0)
    assert close(dickson.output_voltage(ideal), 9.0)
    assert close(dickson.efficiency(ideal), 0.625)


def test_divider_adds_to_the_load():
    # A 9 MOhm divider on 9.975 V draws 1.1083 uA more, which takes
    # 3 x 1.1083 uA / (2 x 5 MHz x 2.105263 pF) = 0.158 V off the output
    point = dataclasses.replace(POINT, divider=9e6)
    output = dickson.output_voltage(point)
    current = dickson.output_current(point)
    assert close(current, 10e-6 + output / 9e6)
    assert close(output, 3.0 + 3 * (2.85 - 0.05 - current / (2 * 5e6 * NODE)))
    assert 9.80 < output < 9.83


# --------------------------------------------------------------------------
# Reversion
# --------------------------------------------------------------------------

FIGURES = devices.Process("hand", 27.0, 3.0,
                          devices.Transistor(100e-6, 0.7, 0.4, 0.8),
                          devices.Transistor(30e-6, 0.8, 0.5, 0.8), 1e-15)


def test_threshold_body_effect_hand_calculation():
    # 0.7 + 0.4 x (sqrt(0.8 + 3.3) - sqrt(0.8)) = 0.7 + 0.4 x 1.130418 = 1.152167 V
    assert close(FIGURES.nmos.threshold_at(3.3), 1.152167, 1e-6)
    assert FIGURES.nmos.threshold_at(0.0) == 0.7


def test_reversion_charge_hand_calculation():
    # k_n = 100 uA/V2 x 8 / 0.5 = 1.6 mA/V2, k_p = 30 uA/V2 x 16 / 0.5 = 0.96 mA/V2
    # slew = alpha VDD / t_e = 3.0 V / 5 ns = 0.6 V/ns
    # at a 2.4 V stage gain with no body bias the overdrives are 1.7 V and 1.6 V:
    # (1.6m x 1.7^3 + 0.96m x 1.6^3) / (12 x 0.6e9) = 11.79296m / 7.2e9 = 1.637911 pC
    pump = dataclasses.replace(POINT, alpha=1.0, edge=5e-9)
    charge = dickson.reversion_charge(pump, 2.4, 0.0, 0.0, FIGURES)
    assert close(charge, 1.637911e-12, 1e-6)

    # Below both thresholds nothing returns
    assert dickson.reversion_charge(pump, 0.69, 0.0, 0.0, FIGURES) == 0.0

    # A longer edge returns more, a body bias less
    slower = dataclasses.replace(pump, edge=10e-9)
    assert close(dickson.reversion_charge(slower, 2.4, 0.0, 0.0, FIGURES), 2 * charge, 1e-9)
    assert dickson.reversion_charge(pump, 2.4, 3.0, 3.0, FIGURES) < charge


def test_reversion_lowers_the_output_and_raises_the_input_current():
    slow = dataclasses.replace(POINT, edge=5e-9)
    assert dickson.output_voltage(slow) < dickson.output_voltage(POINT)
    assert dickson.input_current(slow) > dickson.input_current(POINT)
    assert dickson.reversion_current(POINT) == 0.0


# --------------------------------------------------------------------------
# Diode device and body
# --------------------------------------------------------------------------

# A 1.8 V diode of made-up figures beside the hand figures' NMOS
THIN = devices.Transistor(200e-6, 0.55, 0.4, 0.8)
LOW  = devices.Transistor(200e-6, 0.35, 0.4, 0.8)
DIODE_FIGURES = dataclasses.replace(FIGURES, diodes=(("nfet_01v8", THIN),
                                                     ("nfet_01v8_lvt", LOW)))

# The classic hand point with its drop from the figures, zero-time edges
DIODE_POINT = dataclasses.replace(POINT, kind="classic", switch_drop=None)


def test_diode_drop_hand_calculation():
    # residual C' / (k t) = 2.105263 pF / (100 uA/V2 x 8 / 0.5 x 100 ns) = 13.158 mV
    # body on VSS, source at 3.0 V: 0.7 + 0.4 x (sqrt(3.8) - sqrt(0.8)) + 0.013158
    #                             = 0.7 + 0.421973 + 0.013158 = 1.135131 V
    # body on the anode: the drop forward-biases the body past 0.4 V, where
    # the figures hold it, so 0.7 + 0.4 x (sqrt(0.4) - sqrt(0.8)) + 0.013158
    #                    = 0.7 - 0.104789 + 0.013158 = 0.608369 V at any source
    vss = dickson.diode_drop(DIODE_POINT, 3.0, DIODE_FIGURES)
    assert close(vss, 1.135131, 1e-6)
    anode = dataclasses.replace(DIODE_POINT, diode_body="anode")
    for source in (0.0, 3.0, 9.0):
        assert close(dickson.diode_drop(anode, source, DIODE_FIGURES), 0.608369, 1e-6)


def test_diode_drop_takes_the_figures_of_its_device():
    # nfet_01v8: residual 2.105263 pF / (200 uA/V2 x 16 x 100 ns) = 6.579 mV
    # body on the anode: 0.55 - 0.104789 + 0.006579 = 0.451790 V
    # nfet_01v8_lvt: the drop stays below 0.4 V, so d = 0.35 + 0.4 x
    # (sqrt(0.8 - d) - sqrt(0.8)) + 0.006579; with x = sqrt(0.8 - d),
    # x^2 + 0.4 x - 0.801192 = 0 gives x = 0.717165 and d = 0.285674 V
    thin = dataclasses.replace(DIODE_POINT, diode="nfet_01v8", diode_body="anode")
    assert close(dickson.diode_drop(thin, 5.0, DIODE_FIGURES), 0.451790, 1e-5)
    low = dataclasses.replace(thin, diode="nfet_01v8_lvt")
    assert close(dickson.diode_drop(low, 5.0, DIODE_FIGURES), 0.285674, 1e-5)


def test_diode_without_figures_is_an_error():
    thin = dataclasses.replace(DIODE_POINT, diode="nfet_01v8")
    with pytest.raises(ModelError, match="no figures for the diode 'nfet_01v8'.*device_fit"):
        dickson.output_voltage(thin, FIGURES)


# Three stages at 8 MHz with the 3.0 V driver clock on the committed tt figures
CHAIN = dickson.Pump(stages=3, capacitance=2.5e-12, frequency=8e6, vdd=3.3, load=10e-6,
                     kind="classic", swing=3.0, divider=9e6)


@pytest.mark.parametrize("diode", dickson.DIODES)
def test_body_on_the_anode_raises_the_output(diode):
    # On VSS each threshold grows with its diode's cathode level, on the
    # anode every diode drops the same, so the gap between the two grows
    # with the stage count. The anode chain steps evenly, the VSS chain by
    # less at every stage.
    gaps = []
    for stages in (2, 4):
        vss = dataclasses.replace(CHAIN, stages=stages, diode=diode)
        anode = dataclasses.replace(vss, diode_body="anode")
        gaps.append(dickson.output_voltage(anode) - dickson.output_voltage(vss))
        anode_steps = _steps(anode)
        vss_steps = _steps(vss)
        assert max(anode_steps) - min(anode_steps) < 1e-6
        assert all(later < earlier for earlier, later in zip(vss_steps, vss_steps[1:]))
        assert min(anode_steps) > max(vss_steps)
    assert 0 < gaps[0] < gaps[1], (f"anode less VSS output {gaps[0]:.3f} V at 2 stages, "
                                   f"{gaps[1]:.3f} V at 4")


def _steps(pump):
    levels = dickson.steady(pump, pump.load, dickson.process(pump)).levels
    return [high - low for low, high in zip(levels, levels[1:])]


# --------------------------------------------------------------------------
# Load resistance
# --------------------------------------------------------------------------

@pytest.mark.parametrize("pump", [
    CHAIN,
    dataclasses.replace(CHAIN, diode="nfet_01v8", diode_body="anode"),
    dataclasses.replace(CHAIN, diode="nfet_01v8_lvt", load=20e-6),
    POINT,
    dataclasses.replace(POINT, load=30e-6),
], ids=["g5v0d10v5-vss", "01v8-anode", "01v8_lvt-vss-20u", "cross-10u", "cross-30u"])
def test_load_resistance_equal_to_a_current_load(pump):
    # Hand check: at the output V that the current load I leaves, R = V / I
    # draws the same I, so the output stays within 0.1 %
    output = dickson.output_voltage(pump)
    resistive = dataclasses.replace(pump, load=0.0, load_resistance=output / pump.load)
    assert dickson.output_voltage(resistive) == pytest.approx(output, rel=1e-3)
    assert dickson.output_current(resistive) == pytest.approx(dickson.output_current(pump),
                                                              rel=1e-3)


def test_load_resistance_below_the_output_resistance_of_a_classic_chain():
    # The classic hand point at 20 uA: 2.3 + 3 x (2.15 - 20 uA / (5 MHz x
    # 2.105263 pF)) = 2.3 + 3 x 0.25 = 3.05 V, so R = 3.05 V / 20 uA =
    # 152.5 kOhm, about half the chain's 285 kOhm output resistance, where
    # a plain fixed point on the output diverges
    classic = dataclasses.replace(POINT, kind="classic", switch_drop=0.7, load=0.0,
                                  load_resistance=152.5e3)
    assert close(dickson.output_voltage(classic), 3.05, 1e-6)


def test_heavy_load_resistance_on_a_cross_coupled_chain():
    # 3 + 3 x (2.8 - 34 uA / (2 x 5 MHz x 2.105263 pF)) = 6.555 V at 34 uA,
    # so R = 6.555 V / 34 uA = 192.79 kOhm
    resistive = dataclasses.replace(POINT, load=0.0, load_resistance=6.555 / 34e-6)
    assert close(dickson.output_voltage(resistive), 6.555, 1e-6)


def test_load_resistance_adds_to_the_divider():
    # 9 MOhm and 1 MOhm in parallel are 0.9 MOhm
    both = dataclasses.replace(POINT, divider=9e6, load_resistance=1e6)
    single = dataclasses.replace(POINT, divider=0.9e6)
    assert close(dickson.output_voltage(both), dickson.output_voltage(single))
    assert close(dickson.divider_current(both, 9.0), 9.0 / 9e6 + 9.0 / 1e6)


# --------------------------------------------------------------------------
# Limits of the model
# --------------------------------------------------------------------------

def test_load_just_inside_and_past_what_a_stage_delivers():
    # With alpha 1 and no drop a stage delivers at most 2 f C VDD
    # = 2 x 5 MHz x 2 pF x 3.0 V = 60 uA
    ideal = dataclasses.replace(POINT, alpha=1.0, switch_drop=0.0)
    assert dickson.output_voltage(dataclasses.replace(ideal, load=59.9e-6)) > 3.0
    with pytest.raises(ModelError, match="exceeds"):
        dickson.output_voltage(dataclasses.replace(ideal, load=60.1e-6))


def test_load_just_inside_and_past_what_a_classic_chain_delivers():
    # With alpha 1 the output 3.0 - 0.7 + 3 x (3.0 - 0.7 - I / (5 MHz x 2 pF))
    # stays above VDD while I < 10 uA/V x (2.3 - 0.7 / 3) = 20.667 uA
    classic = dataclasses.replace(POINT, kind="classic", alpha=1.0, switch_drop=0.7)
    assert dickson.output_voltage(dataclasses.replace(classic, load=20.6e-6)) > 3.0
    with pytest.raises(ModelError, match="below VDD"):
        dickson.output_voltage(dataclasses.replace(classic, load=20.7e-6))


@pytest.mark.parametrize("field, inside, past, message", [
    ("stages",      1,       0,        "stages"),
    ("capacitance", 1e-15,   0.0,      "capacitance"),
    ("frequency",   1e3,     -1e3,     "frequency"),
    ("vdd",         0.5,     0.0,      "vdd"),
    ("load",        0.0,     -1e-12,   "load"),
    ("quiescent",   0.0,     -1e-12,   "quiescent"),
    ("bottom",      0.0,     -1e-18,   "bottom"),
    ("alpha",       1.0,     1.000001, "alpha"),
    ("alpha",       1e-3,    0.0,      "alpha"),
    ("switch_drop", 0.0,     -1e-6,    "switch_drop"),
    ("switch_drop", 2.99,    3.0,      "switch_drop"),
    ("edge",        99.9e-9, 100e-9,   "edge"),
    ("divider",     1.0,     0.0,      "divider"),
    ("output_capacitance", 1e-15, 0.0, "output_capacitance"),
    ("swing",       0.1,     0.0,      "clock swing"),
    ("nmos_width",  0.42,    0.0,      "nmos_width"),
    ("pmos_width",  0.42,    -1.0,     "pmos_width"),
    ("length",      0.5,     0.0,      "length"),
    ("load_resistance", 1.0, 0.0,      "load_resistance"),
    ("load_resistance", 1.0, -1.0,     "load_resistance"),
])
def test_field_just_inside_and_past_its_limit(field, inside, past, message):
    # The edge limit is half the 5 MHz period, 100 ns
    dickson.check(dataclasses.replace(POINT, **{field: inside}))
    with pytest.raises(ModelError, match=message):
        dickson.check(dataclasses.replace(POINT, **{field: past}))


@pytest.mark.parametrize("field, value, message", [
    ("stages", 2.5,      "stages"),
    ("stages", True,     "stages"),
    ("kind",   "triple", "kind"),
    ("wells",  "floating", "wells"),
    ("capacitance", float("nan"), "capacitance"),
    ("load",   "20u",    "load"),
    ("load_resistance", float("nan"), "load_resistance must be a positive, finite"),
    ("load_resistance", float("inf"), "load_resistance must be a positive, finite"),
    ("load_resistance", "300k",       "load_resistance must be a positive, finite"),
    ("load_resistance", True,         "load_resistance must be a positive, finite"),
    ("diode",      "nfet_01v9", "diode must be one of nfet_g5v0d10v5, nfet_01v8, nfet_01v8_lvt"),
    ("diode",      None,        "diode must be one of nfet_g5v0d10v5, nfet_01v8, nfet_01v8_lvt"),
    ("diode_body", "well",      "diode_body must be one of vss, anode"),
    ("diode_body", "VSS",       "diode_body must be one of vss, anode"),
])
def test_garbled_field_is_an_error(field, value, message):
    with pytest.raises(ModelError, match=message):
        dickson.output_voltage(dataclasses.replace(POINT, **{field: value}))


@pytest.mark.parametrize("diode, inside, past", [
    ("nfet_g5v0d10v5", 0.5,  0.49),
    ("nfet_01v8",      0.15, 0.14),
    ("nfet_01v8_lvt",  0.35, 0.34),
])
def test_diode_length_just_inside_and_past_the_least(diode, inside, past):
    classic = dataclasses.replace(POINT, kind="classic", diode=diode)
    dickson.check(dataclasses.replace(classic, length=inside))
    with pytest.raises(ModelError, match=f"length {past:g} um is below the least {inside:g} "
                                         f"um of the diode {diode}"):
        dickson.check(dataclasses.replace(classic, length=past))


def test_diode_width_just_inside_and_past_the_least():
    classic = dataclasses.replace(POINT, kind="classic", diode="nfet_01v8", length=0.15)
    dickson.check(dataclasses.replace(classic, nmos_width=0.42))
    with pytest.raises(ModelError, match="nmos_width 0.41 um is below the least 0.42 um"):
        dickson.check(dataclasses.replace(classic, nmos_width=0.41))


@pytest.mark.parametrize("field, value", [("diode", "nfet_01v8"), ("diode_body", "anode")])
def test_cross_coupled_pump_takes_no_diode(field, value):
    with pytest.raises(ModelError, match="describe the diodes of a classic chain"):
        dickson.check(dataclasses.replace(POINT, **{field: value}))


def test_unknown_corner_is_an_error():
    with pytest.raises(ModelError, match="nokit"):
        dickson.output_voltage(dataclasses.replace(POINT, alpha=None, corner="nokit"))


# --------------------------------------------------------------------------
# Device figures file
# --------------------------------------------------------------------------

def _figures_file(tmp_path, text):
    path = tmp_path / "device_figures.json"
    path.write_text(text)
    return path


def test_committed_figures_cover_the_lock_corners():
    from cacboost import netlists
    assert set(netlists.lock_corners()) <= set(devices.corners())


def test_committed_figures_hold_every_diode_at_the_lock_corners():
    from cacboost import netlists
    for corner in netlists.lock_corners():
        figures = devices.process(corner)
        assert figures.diode("nfet_g5v0d10v5") == figures.nmos
        for diode in ("nfet_01v8", "nfet_01v8_lvt"):
            assert figures.diode(diode) != figures.nmos, f"{corner} {diode}"


@pytest.mark.parametrize("text, message", [
    ("{not json", "not valid JSON"),
    ("[]", "no corner table"),
    ('{"corners": {}}', "no figures for corner 'tt'"),
    ('{"corners": {"tt": {"temperature": 27, "vdd": 3.3}}}', "top_per_width"),
    ('{"corners": {"tt": {"temperature": 27, "vdd": 3.3, "top_per_width": 1e-15,'
     ' "driver_per_width": 3e-15, "resistor_scale": 1.0, "capacitance_scale": 1.0, "nmos": {"gain": 1e-4},'
     ' "pmos": {}}}}', "nmos"),
    ('{"corners": {"tt": {"temperature": 27, "vdd": 3.3, "top_per_width": -1e-15,'
     ' "driver_per_width": 3e-15, "resistor_scale": 1.0, "capacitance_scale": 1.0}}}', "positive"),
    ('{"corners": {"tt": {"temperature": 27, "vdd": 3.3, "top_per_width": 1e-15,'
     ' "driver_per_width": 3e-15, "resistor_scale": 1.0, "capacitance_scale": 0}}}', "positive"),
])
def test_garbled_figures_are_an_error(tmp_path, text, message):
    with pytest.raises(ModelError, match=message):
        devices.process("tt", _figures_file(tmp_path, text))


@pytest.mark.parametrize("diodes, message", [
    ({"nfet_01v9": {}},                 "diodes holds nfet_01v9; it may hold nfet_01v8, nfet_01v8_lvt"),
    ({"nfet_g5v0d10v5": {}},            "diodes holds nfet_g5v0d10v5"),
    ({"nfet_01v8": {"gain": 1e-4}},     "diode nfet_01v8: unreadable"),
    ([],                                "not a table of devices"),
])
def test_garbled_diode_figures_are_an_error(tmp_path, diodes, message):
    entry = {"temperature": 27, "vdd": 3.3, "top_per_width": 1e-15, "driver_per_width": 3e-15,
             "resistor_scale": 1.0, "capacitance_scale": 1.0,
             "nmos": dataclasses.asdict(FIGURES.nmos), "pmos": dataclasses.asdict(FIGURES.pmos),
             "diodes": diodes}
    path = _figures_file(tmp_path, json.dumps({"corners": {"tt": entry}}))
    with pytest.raises(ModelError, match=message):
        devices.process("tt", path)


def test_missing_figures_are_an_error(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        devices.process("tt", tmp_path / "absent.json")


def test_figures_file_read_back(tmp_path):
    entry = {"temperature": 27, "vdd": 3.3, "top_per_width": 1e-15, "driver_per_width": 3e-15,
             "resistor_scale": 1.0, "capacitance_scale": 1.1,
             "nmos": dataclasses.asdict(FIGURES.nmos), "pmos": dataclasses.asdict(FIGURES.pmos)}
    path = _figures_file(tmp_path, json.dumps({"corners": {"tt": entry}}))
    read = devices.process("tt", path)
    assert read.nmos == FIGURES.nmos and read.pmos == FIGURES.pmos
    assert read.capacitance_scale == 1.1
    assert read.driver_per_width == 3e-15
    assert read.diodes == ()


def test_diode_figures_read_back_at_a_characterisation_corner(tmp_path):
    # ff_cold_3v0 is not in the file and takes the figures of ff_cold_3v6
    entry = {"temperature": -40, "vdd": 3.6, "top_per_width": 1e-15, "driver_per_width": 3e-15,
             "resistor_scale": 1.0, "capacitance_scale": 1.1,
             "nmos": dataclasses.asdict(FIGURES.nmos), "pmos": dataclasses.asdict(FIGURES.pmos),
             "diodes": {"nfet_01v8_lvt": dataclasses.asdict(LOW),
                        "nfet_01v8": dataclasses.asdict(THIN)}}
    path = _figures_file(tmp_path, json.dumps({"corners": {"ff_cold_3v6": entry}}))
    read = devices.process("ff_cold_3v0", path)
    assert read.vdd == 3.0
    assert read.diodes == (("nfet_01v8", THIN), ("nfet_01v8_lvt", LOW))
    assert read.diode("nfet_01v8_lvt") == LOW
    assert read.diode("nfet_g5v0d10v5") == FIGURES.nmos


def test_corner_capacitance_scales_the_stage_capacitor():
    # A corner whose MIM is 10 % above tt: the droop becomes
    # 10 uA / (2 x 5 MHz x 2.105263 pF x 1.1) = 0.431818 V a stage, so
    # VOUT = 3.0 + 3 x (2.85 - 0.05 - 0.431818) = 10.104545 V
    high = dataclasses.replace(FIGURES, capacitance_scale=1.1)
    assert close(dickson.output_voltage(POINT, high), 10.104545)


# --------------------------------------------------------------------------
# Ratings of the stage devices
# --------------------------------------------------------------------------

# At zero load the hand point settles at VDD + 3 x (0.95 x 3.0 V - 0.05 V),
# VDD + 8.4 V, from a 3.0 V clock
RATED = dataclasses.replace(POINT, load=0.0, swing=3.0)


@pytest.mark.parametrize("vdd, warned", [(2.59, False), (2.61, True)])
def test_junction_warning_just_under_and_just_over_the_rating(vdd, warned):
    pump = dataclasses.replace(RATED, vdd=vdd)
    assert close(dickson.output_voltage(pump), vdd + 8.4)
    warnings = dickson.rating_warnings(pump)
    assert any("11.0 V junction rating" in warning for warning in warnings) is warned


@pytest.mark.parametrize("swing, warned", [(5.28, False), (5.30, True)])
def test_gate_warning_just_under_and_just_over_the_rating(swing, warned):
    # 0.95 x swing + 10 uA / (2 x 5 MHz x 2.105263 pF), that is
    # 5.016 + 0.475 = 5.491 V and 5.035 + 0.475 = 5.510 V
    pump = dataclasses.replace(POINT, swing=swing)
    expected = 0.95 * swing + 10e-6 / (2 * 5e6 * NODE)
    assert close(dickson.gate_voltage(pump), expected)
    warnings = dickson.rating_warnings(pump)
    assert any("5.5 V gate rating" in warning for warning in warnings) is warned


def test_highest_output_given_replaces_the_zero_load_output():
    pump = dataclasses.replace(RATED, vdd=2.61)
    assert dickson.rating_warnings(pump, highest=9.4) == []
