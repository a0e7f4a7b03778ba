# --------------------------------------------------------------------------
# test_hv_spacing.py    own HV spacing deck on pump_stage and on cases
# --------------------------------------------------------------------------

import sys

import klayout.db as db
import pytest

import tech
from conftest import ROOT

sys.path.insert(0, str(ROOT / "rules"))
import check  # noqa: E402

SPACING = 0.43


def spacing_case(folder, gap, device):
    """An HV n-well and, gap um to its right, a p+ tap or an n+ HV diffusion."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("spacing_case")
    top.shapes(tech.layer(layout, "nwell")).insert(tech.box(0, 0, 2, 2))
    top.shapes(tech.layer(layout, "hvi")).insert(tech.box(-1, -1, 2 + gap + 3, 3))
    shape = tech.box(2 + gap, 0.5, 2 + gap + 1, 1.5)
    if device == "p_tap":
        top.shapes(tech.layer(layout, "tap")).insert(shape)
        top.shapes(tech.layer(layout, "psdm")).insert(shape)
    else:
        top.shapes(tech.layer(layout, "diff")).insert(shape)
        top.shapes(tech.layer(layout, "nsdm")).insert(shape)
    path = folder / f"{device}_{gap:.3f}.gds"
    layout.write(str(path))
    return path


# --------------------------------------------------------------------------
# The drawn stage
# --------------------------------------------------------------------------

def test_stage_is_clean(root):
    gds = root / "build" / "gds" / "pump_stage.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; make builds it")
    assert check.run("hv_spacing", gds, "pump_stage") == {"hvdifftap.18": 0, "hvdifftap.20": 0}


# --------------------------------------------------------------------------
# Limits
# --------------------------------------------------------------------------

@pytest.mark.parametrize("device, rule", [("p_tap", "hvdifftap.20"), ("n_diff", "hvdifftap.18")])
def test_spacing_just_under_the_limit_is_caught(tmp_path, device, rule):
    counts = check.run("hv_spacing", spacing_case(tmp_path, SPACING - 0.01, device), "spacing_case")
    assert counts[rule] == 1
    assert sum(counts.values()) == 1


@pytest.mark.parametrize("device", ["p_tap", "n_diff"])
def test_spacing_at_the_limit_passes(tmp_path, device):
    counts = check.run("hv_spacing", spacing_case(tmp_path, SPACING, device), "spacing_case")
    assert sum(counts.values()) == 0


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    with pytest.raises(check.RuleError, match="no layout"):
        check.run("hv_spacing", tmp_path / "absent.gds", "pump_stage")


def test_garbled_layout_fails(tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"not a stream file" * 10)
    with pytest.raises(check.RuleError, match="exited"):
        check.run("hv_spacing", garbage, "pump_stage")


def test_report_without_a_rule_section_fails(tmp_path):
    report = tmp_path / "short.lyrdb"
    report.write_text("<?xml version='1.0'?><report-database><categories>"
                      "<category><name>hvdifftap.20</name></category>"
                      "</categories><items/></report-database>")
    with pytest.raises(check.RuleError, match="no section for hvdifftap.18"):
        check.markers(report, check.DECKS["hv_spacing"])


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "garbled.lyrdb"
    report.write_text("<report-database><categories>")
    with pytest.raises(check.RuleError, match="not readable"):
        check.markers(report, check.DECKS["hv_spacing"])
