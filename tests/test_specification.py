# --------------------------------------------------------------------------
# test_specification.py    sizing specification and its errors
# --------------------------------------------------------------------------

import tomllib

import pytest

from cacboost import specification
from cacboost.specification import SpecificationError

DEFAULT = specification.DEFAULT.read_text()


def edited(old, new):
    assert old in DEFAULT, f"{old!r} is not in the default specification"
    return DEFAULT.replace(old, new, 1)


# --------------------------------------------------------------------------
# Default against the lock
# --------------------------------------------------------------------------

# Row of signoff/pump.limits.toml behind each default limit, with its scale
LOCK_ROWS = {
    "vout_min":              ("vout_min", "min", 1.0),
    "vout_max":              ("vout_max", "max", 1.0),
    "vout_boost_max":        ("vout_boost_max", "max", 1.0),
    "boost_peak_current":    ("peak_limit", "max", 1e-3),
    "boost_time":            ("time_limit", "max", 1e-6),
    "noload_supply_current": ("noload_limit", "max", 1e-6),
    "efficiency":            ("efficiency_limit", "min", 1e-2),
    "area":                  ("area_limit", "max", 1.0),
    "ripple":                ("ripple_limit", "max", 1e-3),
}


def test_default_limits_are_the_lock_rows(root):
    lock = tomllib.loads((root / "signoff" / "pump.limits.toml").read_text())
    rows = {row["name"]: row for row in lock["spec"]}
    spec = specification.load()
    for row, (field, sense, scale) in LOCK_ROWS.items():
        assert getattr(spec, field) == pytest.approx(rows[row][sense] * scale, rel=1e-12), row


def test_default_corners_are_the_lock_corners(root):
    lock = tomllib.loads((root / "signoff" / "pump.limits.toml").read_text())
    assert specification.load().corners == tuple(corner["name"] for corner in lock["corner"])


def test_default_reads_in_si_units():
    spec = specification.load()
    assert spec.load == pytest.approx(20e-6)
    assert spec.edge == pytest.approx(3e-9)
    assert spec.dividers == pytest.approx((9e6, 12e6, 15e6))
    assert spec.frequency_range == pytest.approx((1e6, 16e6))
    assert "default" in spec.source


def test_default_taps_are_the_drawn_string():
    # xschem/well_bias.py draws both p-wells on one string from OUT2
    import well_bias
    options = well_bias.ATTEMPT[well_bias.CHOSEN]
    shared = well_bias.SHARED_TAPS
    spec = specification.load()
    assert options["shared_taps"]
    assert spec.string_segments == shared["segments"]
    assert spec.tap_segments == (shared["PW2"], shared["PW3"])
    assert spec.string_resistance == pytest.approx(shared["segments"] * options["tap"],
                                                   rel=1e-12)


# --------------------------------------------------------------------------
# Errors name the field
# --------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, field", [
    ("setpoint_v          = 9.0", "", "block.setpoint_v: field missing"),
    ("[oscillator]", "[oscillators]", "oscillators: unknown section"),
    ("load_ua             = 20.0", "load_ua = \"20u\"", "block.load_ua: expected a number"),
    ("load_ua             = 20.0", "load_ua = -20.0", "block.load_ua: -20.0 is not above 0"),
    ("load_ua             = 20.0", "load_ua = 0.0", "block.load_ua: 0.0 is not above 0"),
    ("load_ua             = 20.0", "load_ua = 20.0\nload_ma = 1.0", "block.load_ma: unknown field"),
    ("interleaved         = false", "interleaved = 0", "block.interleaved: expected true or false"),
    ("stages              = [2, 3, 4, 5]", "stages = [2, 3.5]", r"search.stages\[1\]"),
    ("stages              = [2, 3, 4, 5]", "stages = []", "search.stages: expected a list"),
    ("peak_share          = 0.15", "peak_share = 1.0", "margins.peak_share: 1.0 is not from 0"),
    ("efficiency_pct      = 25.0", "efficiency_pct = 100.0", "limits.efficiency_pct"),
    ("setpoint_v          = 9.0", "setpoint_v = 9.5", "block.setpoint_v: must lie between"),
    ("frequency_range_mhz = [1.0, 16.0]", "frequency_range_mhz = [16.0, 1.0]",
     "search.frequency_range_mhz: expected two rising"),
    ('"ff_hot_3v0"]', '"nokit"]', "block.corners: 'nokit' has no device figures"),
    ('"ff_hot_3v0"]', '"tt"]', "block.corners: a corner is named twice"),
    ("resistance_mohm     = 21.0", "", "taps.resistance_mohm: field missing"),
    ("resistance_mohm     = 21.0", "resistance_mohm = -21.0",
     "taps.resistance_mohm: -21.0 is not above 0"),
    ("resistance_mohm     = 21.0", "resistance_mohm = [21.0]",
     "taps.resistance_mohm: expected a number"),
    ("segments            = 9\n", "", "taps.segments: field missing"),
    ("tap_segments        = [1, 3]", "", "taps.tap_segments: field missing"),
    ("tap_segments        = [1, 3]", "tap_segments = [1, 9]",
     "taps.tap_segments: 9 is not below taps.segments, 9"),
    ("tap_segments        = [1, 3]", "tap_segments = [0, 3]",
     "taps.tap_segments: 0 is not above 0"),
    ("tap_segments        = [1, 3]", "tap_segments = [1, 2.5]",
     r"taps.tap_segments\[1\]: expected a whole number"),
    ("tt                  = [2.05, 1.00]\n", "",
     "taps.dip_start_v: no entry for corner 'tt'"),
    ("tt                  = [2.05, 1.00]", "tt = [2.05, -1.00]",
     "taps.dip_start_v.tt: -1.0 is not 0 or above"),
    ("tt                  = [2.05, 1.00]", "tt = \"2.05\"",
     "taps.dip_start_v.tt: expected a list"),
    ("tt                  = [2.05, 1.00]", "tt = [2.05]",
     "taps.dip_start_v.tt: expected 2 dips, one a tap, found 1"),
    ("tt                  = [0.62, 0.58]", "tt = [0.62, 0.58, 0.48]",
     "taps.dip_run_v.tt: expected 2 dips, one a tap, found 3"),
    ("[taps.dip_run_v]", "[taps.dip_run]", "taps.dip_run: unknown field"),
    ("first_stage_series  = true", "", "block.first_stage_series: field missing"),
    ("first_stage_series  = true", "first_stage_series = 1",
     "block.first_stage_series: expected true or false"),
    ("stage_units         = 1", "stage_units = 0", "search.stage_units: 0 is not above 0"),
    ("stage_units         = 1", "stage_units = 1.5", "search.stage_units: expected a whole"),
    ("divider_mohm        = [9.0, 12.0, 15.0]", "divider_mohm = []",
     "search.divider_mohm: expected a list"),
    ("divider_mohm        = [9.0, 12.0, 15.0]", "divider_mohm = [9.0, -12.0]",
     "search.divider_mohm: -12.0 is not above 0"),
])
def test_bad_field_is_named(old, new, field):
    with pytest.raises(SpecificationError, match=field):
        specification.parse(edited(old, new))


def test_garbled_file_fails():
    with pytest.raises(SpecificationError, match="not valid TOML"):
        specification.parse(DEFAULT.replace("[limits]", "[limits"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpecificationError, match="cannot read"):
        specification.load(tmp_path / "absent.toml")


def test_section_that_is_not_a_table_fails():
    with pytest.raises(SpecificationError, match="block: expected a table of fields"):
        specification.parse("block = 3\n")


def test_missing_section_is_named():
    text = DEFAULT[:DEFAULT.index("[oscillator]")] + DEFAULT[DEFAULT.index("[search]"):]
    with pytest.raises(SpecificationError, match="oscillator: section missing"):
        specification.parse(text)


# --------------------------------------------------------------------------
# Corner choice of the command lines
# --------------------------------------------------------------------------

def test_chosen_corners_default_to_the_lock():
    from cacboost import netlists
    assert list(netlists.chosen_corners()) == list(netlists.lock_corners())
    assert list(netlists.chosen_corners(["ff_hot_3v0", "tt"])) == ["ff_hot_3v0", "tt"]


def test_unknown_corner_is_refused():
    from cacboost import netlists
    with pytest.raises(netlists.NetlistError, match="no lock corner nokit; the lock has tt"):
        netlists.chosen_corners(["tt", "nokit"])
