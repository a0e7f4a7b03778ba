# --------------------------------------------------------------------------
# test_cli.py    cacboost model on the command line
# --------------------------------------------------------------------------

import json
import subprocess
import sys

import pytest

from cacboost import cli, dickson

POINT = ["model", "--stages", "3", "--cap", "2p", "--freq", "5meg", "--load", "10u",
         "--vdd", "3.0", "--alpha", "0.95", "--switch-drop", "50m", "--edge", "0"]


# --------------------------------------------------------------------------
# Values
# --------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("2.5p", 2.5e-12), ("10meg", 10e6), ("20u", 20e-6), ("3.3", 3.3),
    ("1e-12", 1e-12), ("4.7K", 4.7e3), ("50m", 50e-3), (".5n", 0.5e-9),
])
def test_spice_suffixes(text, value):
    assert cli.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["2.5pF", "10MHz", "3x", "", "p", "1..2", "--"])
def test_unknown_suffix_or_garbled_number_is_refused(text):
    with pytest.raises(Exception, match="suffix|not a number"):
        cli.spice_number(text)


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def test_json_figures_follow_the_model(capsys):
    assert cli.main(POINT + ["--json"]) == 0
    figures = json.loads(capsys.readouterr().out)
    assert set(figures) == set(cli.FIGURES)
    # Hand calculation of tests/test_dickson.py
    assert figures["vout_v"] == pytest.approx(9.975, rel=1e-6)
    assert figures["rout_ohm"] == pytest.approx(142.5e3, rel=1e-4)


def test_text_figures_name_every_figure(capsys):
    assert cli.main(POINT) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split("=")[0].strip() for line in lines] == list(cli.FIGURES)


def test_boost_frequency_moves_only_the_boost(capsys):
    cli.main(POINT + ["--json"])
    plain = json.loads(capsys.readouterr().out)
    cli.main(POINT + ["--json", "--boost-freq", "12meg"])
    capped = json.loads(capsys.readouterr().out)
    assert capped["vout_v"] == plain["vout_v"]
    assert capped["peak_ma"] > plain["peak_ma"]


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

def _replaced(option, value):
    arguments = list(POINT)
    arguments[arguments.index(option) + 1] = value
    return arguments


@pytest.mark.parametrize("arguments, message", [
    (_replaced("--cap", "2pF"),        "unknown suffix"),
    (_replaced("--stages", "3.5"),     "whole number"),
    (POINT[:3] + POINT[5:],            "required: --cap"),
])
def test_bad_option_exits_with_a_message(capsys, arguments, message):
    with pytest.raises(SystemExit) as stop:
        cli.main(arguments)
    assert stop.value.code != 0
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("option, value, message", [
    ("--cap",    "-2p",  "capacitance"),
    ("--cap",    "0",    "capacitance"),
    ("--freq",   "0",    "frequency"),
    ("--vdd",    "-3",   "vdd"),
    ("--load",   "-1u",  "load"),
    ("--stages", "0",    "stages"),
])
def test_negative_or_zero_value_exits_with_a_message(capsys, option, value, message):
    arguments = [argument for argument in POINT]
    index = arguments.index(option)
    arguments[index:index + 2] = [f"{option}={value}"]
    assert cli.main(arguments) == 2
    assert message in capsys.readouterr().err


def test_unknown_corner_exits_with_a_message(capsys):
    assert cli.main(["model", "--stages", "3", "--cap", "2p", "--freq", "5meg",
                     "--load", "10u", "--vdd", "3", "--corner", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


# --------------------------------------------------------------------------
# Described classic chains and resistive loads
# --------------------------------------------------------------------------

CLASSIC = ["model", "--stages", "3", "--cap", "2.5p", "--freq", "8meg", "--vdd", "3.3",
           "--swing", "3.0", "--kind", "classic"]


def test_described_classic_chain_follows_the_model(capsys):
    assert cli.main(CLASSIC + ["--load", "20u", "--diode", "nfet_01v8_lvt",
                               "--diode-body", "anode", "--json"]) == 0
    figures = json.loads(capsys.readouterr().out)
    pump = dickson.Pump(stages=3, capacitance=2.5e-12, frequency=8e6, vdd=3.3, swing=3.0,
                        load=20e-6, kind="classic", diode="nfet_01v8_lvt", diode_body="anode")
    assert figures["vout_v"] == pytest.approx(dickson.output_voltage(pump), rel=1e-12)


def test_load_resistance_alone_sets_a_zero_load_current(capsys):
    assert cli.main(CLASSIC + ["--load-res", "300k", "--json"]) == 0
    figures = json.loads(capsys.readouterr().out)
    pump = dickson.Pump(stages=3, capacitance=2.5e-12, frequency=8e6, vdd=3.3, swing=3.0,
                        kind="classic", load_resistance=300e3)
    assert figures["vout_v"] == pytest.approx(dickson.output_voltage(pump), rel=1e-12)
    assert figures["iin_a"] == pytest.approx(dickson.input_current(pump), rel=1e-12)


@pytest.mark.parametrize("arguments, message", [
    (CLASSIC + ["--load", "20u", "--diode", "nfet_01v9"],
     "diode must be one of nfet_g5v0d10v5, nfet_01v8, nfet_01v8_lvt, not 'nfet_01v9'"),
    (CLASSIC + ["--load-res=-300k"], "load_resistance must be a positive, finite"),
    (CLASSIC + ["--load-res", "0"],  "load_resistance must be a positive, finite"),
    (CLASSIC + ["--load", "20u", "--load-res", "0"], "load_resistance must be a positive"),
    (POINT + ["--diode", "nfet_01v8"], "--diode applies to the diodes of a classic chain "
                                       "only; --kind cross has none"),
    (POINT + ["--diode-body", "anode", "--diode", "nfet_01v8"],
     "--diode and --diode-body apply to the diodes of a classic chain only"),
    (CLASSIC, "--load is required unless --load-res"),
])
def test_described_pump_refused_with_a_message(capsys, arguments, message):
    assert cli.main(arguments) == 2
    printed = capsys.readouterr()
    assert message in printed.err
    assert printed.out == ""


@pytest.mark.parametrize("arguments, message", [
    (CLASSIC + ["--load", "20u", "--diode-body", "well"],
     "argument --diode-body: invalid choice: 'well' (choose from 'vss', 'anode')"),
    (CLASSIC + ["--load-res", "nan"], "argument --load-res: 'nan' is not a number"),
])
def test_described_pump_option_refused_by_the_parser(capsys, arguments, message):
    with pytest.raises(SystemExit) as stop:
        cli.main(arguments)
    assert stop.value.code == 2
    printed = capsys.readouterr()
    assert message in printed.err
    assert printed.out == ""


# --------------------------------------------------------------------------
# Ratings and refused pumps
# --------------------------------------------------------------------------

@pytest.mark.parametrize("vdd, warned", [("2.59", False), ("2.61", True)])
def test_rating_warning_printed_beside_the_figures(capsys, vdd, warned):
    # At zero load the hand point settles at VDD + 8.4 V
    arguments = _replaced("--vdd", vdd)
    arguments[arguments.index("--load") + 1] = "0"
    assert cli.main(arguments + ["--swing", "3.0", "--json"]) == 0
    printed = capsys.readouterr()
    assert set(json.loads(printed.out)) == set(cli.FIGURES)
    assert ("warning: the output node reaches" in printed.err) is warned
    assert ("11.0 V junction rating" in printed.err) is warned


def test_refused_pump_exits_with_the_model_message(capsys):
    # 70 uA at 5 MHz moves 7 pC a half period, 3.3 V on 2.1 pF, past the
    # 2.85 V a stage has
    assert cli.main(_replaced("--load", "70u")) == 2
    printed = capsys.readouterr()
    assert "exceeds what a stage delivers" in printed.err
    assert printed.out == ""


@pytest.mark.parametrize("text", ["[limits\nboost_peak_ma = 1.0\n", ""])
def test_size_with_a_garbled_specification_writes_nothing(tmp_path, capsys, text):
    spec = tmp_path / "garbled.toml"
    spec.write_text(text)
    out = tmp_path / "out"
    assert cli.main(["size", "--spec", str(spec), "--out", str(out)]) != 0
    assert capsys.readouterr().err
    assert not out.exists() or not any(out.iterdir())


def test_installed_command_exits_non_zero_on_bad_input(root):
    result = subprocess.run([sys.executable, "-m", "cacboost"] + _replaced("--load", "20x"),
                            cwd=root, capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown suffix" in result.stderr
    result = subprocess.run([sys.executable, "-m", "cacboost"] + POINT, cwd=root,
                            capture_output=True, text=True)
    assert result.returncode == 0 and "vout_v" in result.stdout
