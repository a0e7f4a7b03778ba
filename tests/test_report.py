# --------------------------------------------------------------------------
# test_report.py    sizing report, figure table and parameter files
# --------------------------------------------------------------------------

import json
import re

import pandas
import pytest

from cacboost import cli, optimise, report, specification


@pytest.fixture(scope="module")
def sizing(default_sizing):
    return default_sizing


@pytest.fixture(scope="module")
def written(sizing, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing")
    report.write(sizing, folder)
    return folder


def test_four_files_are_written(written):
    assert sorted(path.name for path in written.iterdir()) == sorted(report.FILES)


def test_table_has_a_row_per_corner(written, sizing):
    table = pandas.read_csv(written / "corners.csv")
    assert list(table["corner"]) == list(specification.load().corners)
    assert table.loc[table["corner"] == "tt", "peak_ma"].iloc[0] == pytest.approx(
        sizing.evaluation.corners["tt"]["peak"] * 1e3, rel=1e-5)


def test_spice_parameters_match_the_json(written):
    text = (written / "pump_params.spice").read_text()
    found = {}
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        match = re.fullmatch(r"\.param (\w+)\s+= (\S+)", line)
        assert match, f"unparsed line {line!r}"
        found[match.group(1)] = float(match.group(2))
    table = json.loads((written / "pump_params.json").read_text())
    assert set(found) == set(table["parameters"])
    for name, value in table["parameters"].items():
        assert found[name] == pytest.approx(value, rel=1e-5), name
    assert "cacboost size" in table["generated_by"]
    assert text.startswith("* pump_params.spice    written by cacboost size")


def test_report_names_every_row(written, sizing):
    text = (written / "report.rst").read_text()
    for row in sizing.rows + sizing.constraints:
        assert f"   * - {row.name}\n" in text
    for number in ("1. Design", "2. Specification rows", "3. Figures per corner", "4. Area",
                   "5. Other arrangement", "6. Basis"):
        assert number in text


def test_failed_write_leaves_no_file(sizing, tmp_path, monkeypatch):
    def broken(_):
        raise RuntimeError("planted in the test")
    monkeypatch.setattr(report, "json_text", broken)
    with pytest.raises(RuntimeError):
        report.write(sizing, tmp_path / "out")
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())


# --------------------------------------------------------------------------
# cacboost size
# --------------------------------------------------------------------------

def test_size_writes_the_files(tmp_path, capsys):
    assert cli.main(["size", "--out", str(tmp_path / "sizing")]) == 0
    assert sorted(path.name for path in (tmp_path / "sizing").iterdir()) == sorted(report.FILES)
    assert "wrote" in capsys.readouterr().out


@pytest.mark.parametrize("old, new, status, message", [
    ("divider_mohm        = [9.0,", "divider_mohm        = [\"9meg\",", 2,
     "search.divider_mohm"),
    ("area_um2            = 120000.0\n", "", 2, "limits.area_um2: field missing"),
    ("area_um2            = 120000.0", "area_um2            = 40000.0", 1, "no design"),
])
def test_size_of_a_bad_specification_writes_nothing(tmp_path, capsys, old, new, status,
                                                     message):
    # A mistyped field, a missing one, and limits that no design meets
    text = specification.DEFAULT.read_text()
    assert old in text
    path = tmp_path / "specification.toml"
    path.write_text(text.replace(old, new))
    assert cli.main(["size", "--spec", str(path), "--out", str(tmp_path / "sizing")]) == status
    assert message in capsys.readouterr().err
    assert not (tmp_path / "sizing").exists()
