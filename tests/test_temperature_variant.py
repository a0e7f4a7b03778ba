# --------------------------------------------------------------------------
# test_temperature_variant.py    res_xhigh_po bodies at the corner temperature
# --------------------------------------------------------------------------

import dataclasses
import math
import re
import types

import pytest

from cacboost import netlists, resistors
from cacboost.schematic import NetlistError
from pumpbench import sequence, temperature

import pump_core_sequence

HOT    = netlists.Corner("tt", 3.3, 125.0)
COLD   = netlists.Corner("tt", 3.3, -40.0)
TT     = netlists.Corner("tt", 3.3, 27.0)
MODEL  = "sky130_fd_pr__res_xhigh_po_0p35"
LENGTH = 1694.73

# Body lengths by hand: 0.0592 + factor * (1694.73 - 0.0592)
HOT_LENGTH  = 0.0592 + 0.780 * 1694.6708         # 1321.9024 um
COLD_LENGTH = 0.0592 + 1.1719575 * 1694.6708     # 1986.0817 um


def length_of(line):
    return float(re.search(r"\b[lL]=(\S+)", line).group(1))


# --------------------------------------------------------------------------
# Netlist copy
# --------------------------------------------------------------------------

CELL = f"""** sch_path: bleeders.sch
.subckt bleeders A B VSS
*.PININFO A:B B:B VSS:B
XR1 A M VSS {MODEL} L={LENGTH} mult=2 m=1
XR2 M B VSS sky130_fd_pr__res_xhigh_po_0p69 l=100.0 mult=1 m=1
XR3 B VSS VSS sky130_fd_pr__res_xhigh_po
+ w=0.35 L=50 mult=1
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
.ends
"""


def test_hot_copy_scales_each_body_by_hand():
    lines = temperature.restored(CELL, HOT).splitlines()
    assert length_of(lines[3]) == pytest.approx(HOT_LENGTH, abs=1e-4)
    assert length_of(lines[4]) == pytest.approx(0.0592 + 0.78 * (100.0 - 0.0592), abs=1e-4)
    assert length_of(lines[5]) == pytest.approx(0.0592 + 0.78 * (50.0 - 0.0592), abs=1e-4)


def test_cold_copy_scales_each_body_by_hand():
    lines = temperature.restored(CELL, COLD).splitlines()
    assert length_of(lines[3]) == pytest.approx(COLD_LENGTH, abs=1e-4)


def test_copy_keeps_mult_and_every_other_line():
    original = CELL.splitlines()
    lines = temperature.restored(CELL, HOT).splitlines()
    assert lines[3].endswith("mult=2 m=1") and lines[3].startswith(f"XR1 A M VSS {MODEL} L=")
    assert "mult=1" in lines[4] and " l=" in lines[4]
    assert lines[5].startswith("XR3 B VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 L=")
    for index in (0, 1, 2, 7, 8):
        assert lines[index - (1 if index > 6 else 0)] == original[index]
    assert lines[-1].startswith("* 3 res_xhigh_po bodies scaled by 0.7800 for 125 C")


# The body alone moves; at 125 C it is 0.78 of its length's share
def test_copy_scales_the_body_and_keeps_the_heads():
    line = temperature.restored(CELL, HOT).splitlines()[3]
    heads = resistors.heads()
    body = resistors.resistance(LENGTH) - heads
    assert resistors.resistance(length_of(line)) - heads == pytest.approx(0.78 * body,
                                                                           rel=1e-7)


def test_passive_corner_sets_the_factor():
    corner = netlists.Corner("ss", 3.0, 125.0, "high", "low")
    assert temperature.corner_factor(corner) == pytest.approx(0.765, rel=1e-9)
    corner = netlists.Corner("ff", 3.6, -40.0, "low", "high")
    # 1 + 2.32e-3 * 65 + 2.7e-6 * 65^2
    assert temperature.corner_factor(corner) == pytest.approx(1.1622075, rel=1e-9)


def test_corner_without_a_temperature_fails():
    with pytest.raises(NetlistError, match="no temperature"):
        temperature.restored(CELL, dataclasses.replace(HOT, temp=None))


def test_corner_with_a_garbled_temperature_fails():
    with pytest.raises(NetlistError, match="temperature"):
        temperature.restored(CELL, dataclasses.replace(HOT, temp=float("nan")))


def test_corner_with_unknown_passives_fails():
    with pytest.raises(NetlistError, match="res 'nokit'"):
        temperature.corner_factor(dataclasses.replace(HOT, res="nokit"))


@pytest.mark.parametrize("length", ["L=abc", "L={1694.73}", "L=1694.73u", "L=nan", "L=0.05",
                                    "", "L=1 L=2"])
def test_garbled_length_fails(length):
    text = f".subckt one A B VSS\nXR1 A B VSS {MODEL} {length} mult=1 m=1\n.ends\n"
    with pytest.raises(NetlistError, match="length|values of l="):
        temperature.restored(text, HOT, "one.spice")


@pytest.mark.parametrize("line, message", [
    ("XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p50 L=10 mult=1", "not a fixed-width"),
    ("XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 L=10", "not a fixed-width"),
    ("XR1 A B VSS sky130_fd_pr__res_xhigh_po L=10", "width"),
    ("XR1 A B VSS sky130_fd_pr__res_xhigh_po w=0.2 L=10", "width"),
])
def test_unreadable_width_fails(line, message):
    with pytest.raises(NetlistError, match=message):
        temperature.restored(f"{line}\n", HOT)


def test_netlist_without_res_xhigh_po_fails():
    text = ".subckt none A B\nXM1 A B A A sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\n"
    with pytest.raises(NetlistError, match="none.spice: no res_xhigh_po"):
        temperature.restored(text, HOT, "none.spice")


def test_comment_naming_the_model_is_not_an_instance():
    text = f"* {MODEL} L=10\nR1 a b 1k\n"
    with pytest.raises(NetlistError, match="no res_xhigh_po"):
        temperature.restored(text, HOT)


# --------------------------------------------------------------------------
# Hot and cold corners
# --------------------------------------------------------------------------

def test_tt_is_neither_hot_nor_cold():
    assert not temperature.restorable(TT)
    assert temperature.restorable(HOT) and temperature.restorable(COLD)


# 29 C gives 0.9902 and 30 C gives 0.9877, either side of the 1 % step
def test_restored_run_starts_just_past_one_percent():
    assert not temperature.restorable(dataclasses.replace(TT, temp=29.0))
    assert temperature.restorable(dataclasses.replace(TT, temp=30.0))


def test_lock_corners_restored_are_the_hot_and_cold_ones():
    lock = netlists.lock_corners()
    assert [name for name, corner in lock.items() if temperature.restorable(corner)] == [
        "ss_cold_3v0", "ss_hot_3v0", "ff_cold_3v6", "ff_hot_3v6", "ff_hot_3v0"]


# --------------------------------------------------------------------------
# Worst of a restored row
# --------------------------------------------------------------------------

def test_greatest_takes_the_restored_figure_either_way():
    assert pump_core_sequence.greatest({"a": 4.0, "b": 5.0}, {"b": 4.5}) == (4.5, "b")
    assert pump_core_sequence.greatest({"a": 5.0, "b": 4.0}, {"a": 3.0}) == (4.0, "b")
    assert pump_core_sequence.greatest({"a": 4.0, "b": 5.0}, {"a": 6.0}) == (6.0, "a")
    assert pump_core_sequence.greatest({"a": 5.0, "b": 4.0}, {}) == (5.0, "a")
    assert pump_core_sequence.greatest({"a": 4.0, "b": 5.0}, {}) == (5.0, "b")


def test_greatest_refuses_a_restored_corner_with_no_plain_run():
    with pytest.raises(ValueError, match="no plain run: c"):
        pump_core_sequence.greatest({"a": 4.0}, {"c": 4.5})
    with pytest.raises(ValueError, match="no plain"):
        pump_core_sequence.greatest({}, {})


# --------------------------------------------------------------------------
# Off-mode time constant
# --------------------------------------------------------------------------

def off_result(start, end, length=250e-6):
    figures = {"vout_end_step": start, "vout_end_off": end, "off_length": length}
    return types.SimpleNamespace(figures=figures)


# 9 V to 9/e V over 250 us is a 250 us time constant
def test_off_time_constant_by_hand():
    result = off_result(9.0, 9.0 / math.e)
    assert pump_core_sequence.off_time_constant(result) == pytest.approx(250e-6, rel=1e-9)


@pytest.mark.parametrize("start, end", [(9.0, 9.0), (4.0, 9.0), (9.0, 0.0), (9.0, -0.1)])
def test_off_time_constant_refuses_what_is_not_a_decay(start, end):
    with pytest.raises(ValueError, match="not a decay"):
        pump_core_sequence.off_time_constant(off_result(start, end))


# --------------------------------------------------------------------------
# ngspice
# --------------------------------------------------------------------------

def bleeder_resistance(corner, text, folder):
    lines = netlists.deck_head("one bleeder half", corner)
    lines += ["VTEST end 0 0.1", *text.splitlines(),
              ".control", "op", "let resistance = -v(end) / i(VTEST)", "print resistance",
              ".endc", ".end"]
    deck = netlists.Deck("\n".join(lines) + "\n", ("resistance",))
    return netlists.run_deck(deck, folder)["resistance"]


BLEEDER_LINE = f"XR1 end 0 0 {MODEL} L={LENGTH} mult=1 m=1"


@pytest.mark.parametrize("corner, factor", [(HOT, 0.780), (COLD, 1.1719575)])
def test_restored_bleeder_reads_the_kit_factor(corner, factor, tmp_path):
    plain = bleeder_resistance(corner, BLEEDER_LINE, tmp_path / "plain")
    scaled = bleeder_resistance(corner, temperature.restored(BLEEDER_LINE, corner),
                                tmp_path / "restored")
    assert scaled / plain == pytest.approx(factor, rel=0.01)


def test_restored_bleeder_at_tt_stays_with_plain(tmp_path):
    plain = bleeder_resistance(TT, BLEEDER_LINE, tmp_path / "plain")
    scaled = bleeder_resistance(TT, temperature.restored(BLEEDER_LINE, TT), tmp_path / "restored")
    assert scaled == pytest.approx(plain, rel=0.01)


# The res high corner's sheet of temperature.SHEETS, read back from the kit
def test_res_high_sheet_matches_the_kit(tmp_path):
    corner = netlists.Corner("ss", 3.0, 25.0, "high", "low")
    high = bleeder_resistance(corner, BLEEDER_LINE, tmp_path / "high")
    nominal = bleeder_resistance(netlists.Corner("tt", 3.3, 25.0), BLEEDER_LINE, tmp_path / "nom")
    ratio = temperature.SHEETS["high"] / temperature.SHEETS["nom"]
    assert high / nominal == pytest.approx(ratio, rel=0.005)


# --------------------------------------------------------------------------
# Sequence option
# --------------------------------------------------------------------------

# Exports and decks only, no ngspice run; about 2 s
def test_bleeder_option_builds_the_restored_decks(tmp_path):
    runs, attempt = pump_core_sequence.bleeder_runs([12.5e6], ["tt", "ss_cold_3v0"], tmp_path,
                                                    restore=True)
    assert attempt == 3
    assert sorted(runs, key=str) == sorted([
        (12.5e6, "tt", "plain"), (12.5e6, "ss_cold_3v0", "plain"),
        (12.5e6, "ss_cold_3v0", "restored"), ("chosen", "tt", "plain"),
        ("chosen", "ss_cold_3v0", "plain"), ("chosen", "ss_cold_3v0", "restored")], key=str)
    factor = 1.1817075    # res high, tc1 -2.62e-3 at -40 C

    for label in (12.5e6, "chosen"):
        plain_bench, _, plain_core = runs[(label, "ss_cold_3v0", "plain")]
        bench, folder, core = runs[(label, "ss_cold_3v0", "restored")]
        deck = sequence.sequence_deck(bench, folder, core).text
        assert f".include {core.resolve()}" in deck
        assert f"RDIVTOP  vout vmid {4.5e6 * factor:.6g}" in deck
        plain_lengths = [length_of(line) for line in plain_core.read_text().splitlines()
                         if "res_xhigh_po_0p35" in line and line.startswith("X")]
        lengths = [length_of(line) for line in core.read_text().splitlines()
                   if "res_xhigh_po_0p35" in line and line.startswith("X")]
        assert len(lengths) == len(plain_lengths) == 12
        for plain, scaled in zip(plain_lengths, lengths):
            assert scaled == pytest.approx(0.0592 + factor * (plain - 0.0592), abs=1e-4)

    bench, folder, _ = runs[("chosen", "ss_cold_3v0", "restored")]
    assert bench.well_netlist == folder / "well_bias.spice"
    deck = sequence.sequence_deck(bench, folder, runs[("chosen", "ss_cold_3v0", "restored")][2])
    assert f".include {bench.well_netlist.resolve()}" in deck.text
    assert "bodies scaled by 1.1817 for -40 C" in bench.well_netlist.read_text()


def test_sequence_option_restores_only_hot_and_cold_corners(tmp_path):
    runs = pump_core_sequence.sequence_runs(tmp_path, corners=["tt", "ff_hot_3v6"],
                                            options=["fixed"], rail=False, restore=True)
    assert sorted(runs) == [("fixed", "ff_hot_3v6", "rail"), ("fixed", "ff_hot_3v6", "restored"),
                            ("fixed", "tt", "rail")]
    bench, folder, core = runs[("fixed", "ff_hot_3v6", "restored")]
    assert bench.divider == pytest.approx(9e6 * 0.795)
    assert core == folder / "pump_core.spice"
    assert "bodies scaled by 0.7950 for 125 C" in core.read_text()
