# --------------------------------------------------------------------------
# test_driver_charge.py    fitted driver chain charge against ngspice and hand work
# --------------------------------------------------------------------------

import math

import pytest

from conftest import figures_with

from cacboost import device_fit, devices, netlists, parts
from cacboost.devices import ModelError

# A fixed chain for the checks: the last inverter and phase load at tt of an
# earlier default sizing, three stages of 2.366 pF
NMOS       = 25.805
PMOS       = 88.0
PHASE_LOAD = 3 * 2.3657e-12
SWING      = 3.0


# --------------------------------------------------------------------------
# Chain depth
# --------------------------------------------------------------------------

@pytest.mark.parametrize("nmos, depth", [(16.0, 3), (15.99, 2), (4.0, 2), (3.99, 1),
                                         (NMOS, 3)])
def test_chain_depth_follows_the_width(nmos, depth):
    widths = device_fit.chain_widths(nmos, 3.4 * nmos)
    assert len(widths) == depth
    assert widths[-1] == (nmos, 3.4 * nmos)
    assert widths[0][0] >= device_fit.CHAIN_FIRST or depth == 1


def test_chain_widths_taper_by_four():
    widths = device_fit.chain_widths(NMOS, PMOS)
    assert widths == [pytest.approx((NMOS / 16, PMOS / 16)),
                      pytest.approx((NMOS / 4, PMOS / 4)), (NMOS, PMOS)]


# --------------------------------------------------------------------------
# Charge from the rail current
# --------------------------------------------------------------------------

def _rail(monkeypatch, current):
    def run_deck(deck, folder=None):
        return {"rail": current}
    monkeypatch.setattr(netlists, "run_deck", run_deck)


def test_chain_charge_is_the_rail_charge_beyond_the_load(monkeypatch, tmp_path):
    # Two chains into 4.4 pF at 3 V and 8 MHz drawing 0.30 mA: 0.30 mA / 8 MHz / 2
    # = 18.75 pC a transition, less 13.2 pC of load, leaves 5.55 pC
    _rail(monkeypatch, -0.30e-3)
    charge = device_fit.chain_charge(netlists.Corner(), 3.0, 16.0, 54.4, 4.4e-12, tmp_path)
    assert charge == pytest.approx(5.55e-12)


def test_one_chain_counts_a_whole_period(monkeypatch, tmp_path):
    # 0.15 mA / 8 MHz = 18.75 pC, less 13.2 pC
    _rail(monkeypatch, -0.15e-3)
    charge = device_fit.chain_charge(netlists.Corner(), 3.0, 16.0, 54.4, 4.4e-12, tmp_path,
                                     chains=1)
    assert charge == pytest.approx(5.55e-12)


@pytest.mark.parametrize("current", [-2 * 4.4e-12 * 3.0 * 8e6, 0.30e-3])
def test_chain_charge_refuses_no_charge_beyond_the_load(monkeypatch, tmp_path, current):
    # Exactly the load's charge, and a rail that sinks current
    _rail(monkeypatch, current)
    with pytest.raises(netlists.SimulationError, match="no charge beyond"):
        device_fit.chain_charge(netlists.Corner(), 3.0, 16.0, 54.4, 4.4e-12, tmp_path)


def test_chain_charge_takes_a_charge_just_past_the_load(monkeypatch, tmp_path):
    _rail(monkeypatch, -2 * 4.4e-12 * 3.0 * 8e6 * 1.001)
    charge = device_fit.chain_charge(netlists.Corner(), 3.0, 16.0, 54.4, 4.4e-12, tmp_path)
    assert charge == pytest.approx(0.001 * 13.2e-12)


# --------------------------------------------------------------------------
# Fitted figure against a second simulation
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(netlists.lock_corners()))
def test_figure_matches_one_chain_of_the_sized_stage(tmp_path, name):
    # One chain of the sized last inverter, not the fit's 16 um pair, with
    # the corner's phase load; VDD at 3.3 V or 3.6 V leaves VDRV at 3.0 V
    process = devices.process(name)
    corner = netlists.named_corner(name)
    load = PHASE_LOAD * process.capacitance_scale
    run = device_fit.chain_charge(corner, SWING, NMOS, PMOS, load, tmp_path, chains=1)
    model = parts.driver_charge(NMOS + PMOS, process.driver_per_width, SWING)
    assert model == pytest.approx(run, rel=0.10), (
        f"model {model * 1e12:.3f} pC, ngspice {run * 1e12:.3f} pC")


# --------------------------------------------------------------------------
# Fitted figure against a hand calculation
# --------------------------------------------------------------------------

# Kit figures at tt (models_fet.spice, nhv_model and phv_model at L 0.5 um,
# with the tt parameters): oxide, drain junction by area and perimeter,
# and the overlap of the gate over source and drain, each side
EPSILON_OX = 3.9 * 8.854e-12 * 1e-6      # F/um
OXIDE      = {"n": 11.6e-3, "p": 11.75e-3}          # um
AREA       = {"n": 0.831e-15, "p": 0.7408e-15}      # F/um2
PERIMETER  = {"n": 0.0864e-15, "p": 0.1000e-15}     # F/um
OVERLAP    = {"n": 0.2755e-15, "p": 0.1942e-15}     # F/um


def _drain(kind, width):
    """Zero-bias drain junction of a device as netlists.mos_line draws it, F."""
    fingers = max(1, math.ceil(width / device_fit.CHAIN_FINGER - 1e-9))
    finger = width / fingers
    strips = (fingers + 1) // 2
    extent = netlists.DIFFUSION_EXTENT
    return (AREA[kind] * strips * finger * extent
            + PERIMETER[kind] * 2 * strips * (finger + extent))


def hand_charge(nmos, pmos, swing):
    """Charge of one chain's nodes over one period, which is the pair's a transition.

    Each node is charged once from the rail: the gates it drives (Cox W L
    and the overlap to the fixed source) and its drain junctions. A gate to
    drain overlap swings twice the swing between two nodes that move apart,
    so the rail charges it at both of its nodes, 2 C V each; the first
    gate's node is the bench clock, so the first overlap counts once.
    """
    total = 0.0
    for index, widths in enumerate(device_fit.chain_widths(nmos, pmos)):
        for kind, width in zip("np", widths):
            overlap = OVERLAP[kind] * width
            total += _drain(kind, width)
            if index == 0:
                total += 2 * overlap
                continue
            total += EPSILON_OX / OXIDE[kind] * width * devices.LENGTH + overlap + 4 * overlap
    return total * swing


def test_hand_calculation_of_the_sized_chain():
    # 25.805 / 88.0 um: gates 209.6 fF, overlaps 154.3 fF, junctions 33.2 fF
    assert hand_charge(NMOS, PMOS, SWING) == pytest.approx(1.191e-12, rel=0.01)


def test_figure_matches_the_hand_calculation():
    # The gate and overlap charge and the junctions against the fitted
    # figure at tt, which also holds the crowbar charge
    model = parts.driver_charge(NMOS + PMOS, devices.process("tt").driver_per_width, SWING)
    hand = hand_charge(NMOS, PMOS, SWING)
    assert model == pytest.approx(hand, rel=0.30), (
        f"model {model * 1e12:.3f} pC, hand {hand * 1e12:.3f} pC")


# --------------------------------------------------------------------------
# Figures file
# --------------------------------------------------------------------------

def test_committed_figures_hold_the_driver_charge_at_every_lock_corner():
    for name in netlists.lock_corners():
        assert devices.process(name).driver_per_width > 0, name


def _garbled(tmp_path, value):
    return figures_with(tmp_path, "driver_per_width", value)


@pytest.mark.parametrize("value, message", [
    (None,   "unreadable corner figures .*driver_per_width"),
    ("many", "unreadable corner figures"),
    ([],     "unreadable corner figures"),
    (0.0,    "driver_per_width .*must be positive"),
    (-3e-15, "driver_per_width .*must be positive"),
    ("nan",  "driver_per_width .*must be positive"),
])
def test_missing_or_garbled_figure_is_an_error(tmp_path, value, message):
    with pytest.raises(ModelError, match=message):
        devices.process("tt", _garbled(tmp_path, value))


def test_least_positive_figure_is_read(tmp_path):
    assert devices.process("tt", _garbled(tmp_path, 1e-30)).driver_per_width == 1e-30
