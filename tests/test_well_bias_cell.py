# --------------------------------------------------------------------------
# test_well_bias_cell.py    wells-phase thresholds and attempts of well_bias
# --------------------------------------------------------------------------

import re
import subprocess
import sys

import pytest

from conftest import ROOT, exported

from cacboost.netlists import Corner, Deck, deck_head, run_deck

GENERATOR = ROOT / "xschem" / "well_bias.py"
PORTS     = ("VDD", "VSS", "EN", "VREF", "VDRV", "OUT1", "OUT2", "VOUT", "VMID",
             "A2", "B2", "A3", "B3", "PW2", "PW3", "NW1", "NW2", "NW3", "WELLS_OK")

VDD      = 3.3
VREF     = 1.2
CORNER   = Corner("tt", VDD, 27)
ASSERTED = VDD / 2

# Thresholds from the resistor ratios: the rail tap is 4 of 9 segments of
# VDRV, the reference tap 5 of 8 segments of VREF
RAIL_TRIP = VREF * 9 / 4      # 2.700 V
MID_TRIP  = VREF * 5 / 8      # 0.750 V
TOLERANCE = 0.02
MARGIN    = 0.03

# EN rises at 5 us. A largest step of 100 ns follows the 3 mV/us ramps in
# steps of 0.3 mV.
EN_RISE  = "PWL(0 0 5u 0 5.01u 3.3)"
MAX_STEP = 100e-9


def cell_netlist():
    path = exported("well_bias")
    text = path.read_text(errors="replace")
    match = re.search(r"^\.subckt\s+well_bias\s+(.*)$", text, re.M | re.I)
    if not match or tuple(match.group(1).split()) != PORTS:
        pytest.fail(f"{path}: well_bias ports are not {' '.join(PORTS)}")
    return path


def instance(case, enable, drive, middle):
    """One well_bias cell with its own EN, VDRV and VMID.

    The stage nodes and n-wells sit quietly on VDD. Each cell has its own
    p-well and WELLS_OK nodes, so the p-wells hang on their taps alone.
    """
    nodes = {port: "vdd" for port in PORTS}
    nodes.update({"VSS": "0", "VREF": "vref", "EN": f"en_{case}", "VDRV": f"vdrv_{case}",
                  "VMID": f"vmid_{case}", "PW2": f"pw2_{case}", "PW3": f"pw3_{case}",
                  "WELLS_OK": f"ok_{case}"})
    return [f"VEN_{case:<12} en_{case:<12} 0 {enable}",
            f"VDRV_{case:<12} vdrv_{case:<12} 0 {drive}",
            f"VMID_{case:<12} vmid_{case:<12} 0 {middle}",
            f"X{case} {' '.join(nodes[port] for port in PORTS)} well_bias"]


def deck(title, cases, stop, measures):
    lines = deck_head(title, CORNER)
    lines += [f".include {cell_netlist()}",
              f"VSUPPLY    vdd  0 {VDD:g}",
              f"VREFERENCE vref 0 {VREF:g}"]
    for case, (enable, drive, middle) in cases.items():
        lines += instance(case, enable, drive, middle)
    lines += [".control",
              f"tran 10n {stop:g} 0 {MAX_STEP:g}",
              *(line for line, _ in measures),
              ".endc", ".end"]
    return Deck("\n".join(lines) + "\n", tuple(name for _, name in measures))


# --------------------------------------------------------------------------
# Thresholds on slow ramps
# --------------------------------------------------------------------------

# The rail rises to 2.4 V after EN and then ramps to 3.0 V over 200 us with
# VMID at 2 V. VMID ramps from 0.5 V to 1.0 V over 200 us with the rail at
# 3.0 V.
RAMPS = {
    "rail": (EN_RISE, "PWL(0 0 6u 0 10u 2.4 210u 3.0)", "2.0"),
    "mid":  (EN_RISE, "3.0",                            "PWL(0 0.5 10u 0.5 210u 1.0)"),
}
RAMP_STOP = 220e-6


@pytest.fixture(scope="module")
def ramps(tmp_path_factory):
    measures = [(f"meas tran rail_trip find v(vdrv_rail) when v(ok_rail)={ASSERTED:g} rise=1",
                 "rail_trip"),
                (f"meas tran mid_trip find v(vmid_mid) when v(ok_mid)={ASSERTED:g} rise=1",
                 "mid_trip"),
                ("meas tran rail_before find v(ok_rail) at=10u", "rail_before"),
                ("meas tran mid_before find v(ok_mid) at=10u", "mid_before")]
    return run_deck(deck("well_bias thresholds on slow ramps", RAMPS, RAMP_STOP, measures),
                    tmp_path_factory.mktemp("well_bias_ramps"))


def test_wells_ok_low_before_the_ramps(ramps):
    assert ramps["rail_before"] < 0.1 * VDD
    assert ramps["mid_before"] < 0.1 * VDD


def test_rail_trips_where_four_ninths_of_vdrv_reach_vref(ramps):
    assert ramps["rail_trip"] == pytest.approx(RAIL_TRIP, rel=TOLERANCE)


def test_precharge_trips_at_five_eighths_of_vref(ramps):
    assert ramps["mid_trip"] == pytest.approx(MID_TRIP, rel=TOLERANCE)


# --------------------------------------------------------------------------
# Static levels on either side
# --------------------------------------------------------------------------

RAIL_INSIDE = RAIL_TRIP * (1 - MARGIN)
RAIL_PAST   = RAIL_TRIP * (1 + MARGIN)
MID_INSIDE  = MID_TRIP * (1 - MARGIN)
MID_PAST    = MID_TRIP * (1 + MARGIN)

# Each case holds its levels from the start and raises EN at 5 us, except
# where noted. rail_late brings the rail up after EN, as the bench does.
# latch drops the rail below its threshold at 20 us, after WELLS_OK is
# asserted, and takes EN low at 30 us.
STATICS = {
    "rail_inside": (EN_RISE, f"{RAIL_INSIDE:.4f}", "2.0"),
    "rail_late":   (EN_RISE, f"PWL(0 0 6u 0 10u {RAIL_INSIDE:.4f})", "2.0"),
    "rail_past":   (EN_RISE, f"{RAIL_PAST:.4f}", "2.0"),
    "mid_inside":  (EN_RISE, "3.0", f"{MID_INSIDE:.4f}"),
    "mid_past":    (EN_RISE, "3.0", f"{MID_PAST:.4f}"),
    "disabled":    ("0",     "3.0", "2.0"),
    "latch":       ("PWL(0 0 5u 0 5.01u 3.3 30u 3.3 30.01u 0)",
                    "PWL(0 0 6u 0 10u 3.0 20u 3.0 21u 2.4)", "2.0"),
}
STATIC_STOP = 40e-6
SETTLED     = 28e-6
RESET       = 38e-6


@pytest.fixture(scope="module")
def statics(tmp_path_factory):
    # A measure named like a node hides the node from later v() reads, so the
    # figures carry their own prefix
    measures = [(f"meas tran settled_{case} find v(ok_{case}) at={SETTLED:g}",
                 f"settled_{case}") for case in STATICS]
    measures.append((f"meas tran reset_latch find v(ok_latch) at={RESET:g}", "reset_latch"))
    return run_deck(deck("well_bias at static levels", STATICS, STATIC_STOP, measures),
                    tmp_path_factory.mktemp("well_bias_statics"))


@pytest.mark.parametrize("case", ["rail_inside", "rail_late", "mid_inside", "disabled"])
def test_wells_ok_stays_low(statics, case):
    assert statics[f"settled_{case}"] < 0.1 * VDD


@pytest.mark.parametrize("case", ["rail_past", "mid_past"])
def test_wells_ok_asserts_past_the_threshold(statics, case):
    assert statics[f"settled_{case}"] > 0.9 * VDD


def test_wells_ok_is_latched_and_reset_by_en(statics):
    assert statics["settled_latch"] > 0.9 * VDD
    assert statics["reset_latch"] < 0.1 * VDD


# --------------------------------------------------------------------------
# Attempt generator
# --------------------------------------------------------------------------

# Devices of each attempt, counted from the generator's parts, with up to
# three segments a resistor instance. Attempt 1 holds 67: the precharge 15
# (GUP pair, OUT1 bypass, two in series on six nodes), the p-well taps 8
# (three resistors and a switch each), the n-well selectors 6 and the wells
# phase 38 (bias 3, rail divider 5, reference divider 4, two comparators of
# 9, NAND 6, output inverter 2). Attempt 2 holds 94: the VMID pair of GUP
# and the n-well bypasses add 7, the second tap switches 2, and the latch
# 20 (FOUND and ENB inverters, three NOR, the SENSE inverter, two comparator
# resets) takes the place of the output inverter. Attempt 3 hangs both
# p-wells on one string from OUT2, four resistors and one switch pair in
# place of six and two, and two NMOS in series that let PW2 go with EN low,
# so it holds 2 fewer.
DEVICES = {1: 67, 2: 94, 3: 92}
REPORT  = re.compile(r"attempt (\d+), (\d+) devices, segments L = ([\d.]+) um and ([\d.]+) um")


def generate(attempt, out):
    return subprocess.run([sys.executable, str(GENERATOR), "--attempt", str(attempt),
                           "--out", str(out)],
                          capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def attempts(tmp_path_factory):
    """Printed report and schematic of each attempt, written to a scratch folder."""
    found = {}
    for attempt in DEVICES:
        out = tmp_path_factory.mktemp(f"attempt{attempt}")
        result = generate(attempt, out)
        if result.returncode != 0:
            pytest.fail(f"attempt {attempt} failed: {result.stderr.strip()}")
        found[attempt] = (result.stdout, (out / "well_bias.sch").read_text())
    return found


@pytest.mark.parametrize("attempt", [0, 4])
def test_unknown_attempt_is_refused(tmp_path, attempt):
    result = generate(attempt, tmp_path)
    assert result.returncode != 0
    assert f"--attempt {attempt} is not one of 1, 2, 3" in result.stderr
    assert not (tmp_path / "well_bias.sch").exists()


@pytest.mark.parametrize("attempt", sorted(DEVICES))
def test_printed_count_matches_the_schematic(attempts, attempt):
    report, schematic = attempts[attempt]
    match = REPORT.search(report)
    assert match, report
    assert int(match.group(1)) == attempt
    placed = sum(1 for line in schematic.splitlines() if line.startswith("C {sky130_fd_pr/"))
    assert int(match.group(2)) == placed == DEVICES[attempt]


def test_attempt3_has_longer_tap_segments(attempts):
    second = REPORT.search(attempts[2][0])
    third = REPORT.search(attempts[3][0])
    assert float(third.group(3)) > float(second.group(3))
    assert third.group(4) == second.group(4)
