# --------------------------------------------------------------------------
# specification.py    sizing specification read from TOML
# --------------------------------------------------------------------------

import dataclasses
import math
import pathlib
import tomllib

from cacboost import devices

DEFAULT = pathlib.Path(__file__).with_name("specification.toml")


class SpecificationError(ValueError):
    """A specification that is missing, malformed or out of range, by field."""


# --------------------------------------------------------------------------
# Fields
# --------------------------------------------------------------------------

# Section, key, attribute, scale to SI, and the test each value must meet
NUMBER, WHOLE, FLAG, NAMES, NUMBERS, WHOLES = "number", "whole", "flag", "names", "numbers", "wholes"
BY_CORNER = "by corner"

FIELDS = (
    ("block",       "setpoint_v",            "setpoint",             1.0,    NUMBER, "positive"),
    ("block",       "load_ua",               "load",                 1e-6,   NUMBER, "positive"),
    ("block",       "driver_rail_v",         "driver_rail",          1.0,    NUMBER, "positive"),
    ("block",       "edge_ns",               "edge",                 1e-9,   NUMBER, "positive"),
    ("block",       "interleaved",           "interleaved",          None,   FLAG,   None),
    ("block",       "first_stage_series",    "first_stage_series",   None,   FLAG,   None),
    ("block",       "corners",               "corners",              None,   NAMES,  None),
    ("limits",      "vout_min_v",            "vout_min",             1.0,    NUMBER, "positive"),
    ("limits",      "vout_max_v",            "vout_max",             1.0,    NUMBER, "positive"),
    ("limits",      "vout_boost_max_v",      "vout_boost_max",       1.0,    NUMBER, "positive"),
    ("limits",      "boost_peak_ma",         "peak_limit",           1e-3,   NUMBER, "positive"),
    ("limits",      "boost_time_us",         "time_limit",           1e-6,   NUMBER, "positive"),
    ("limits",      "noload_supply_ua",      "noload_limit",         1e-6,   NUMBER, "positive"),
    ("limits",      "efficiency_pct",        "efficiency_limit",     1e-2,   NUMBER, "percent"),
    ("limits",      "area_um2",              "area_limit",           1.0,    NUMBER, "positive"),
    ("limits",      "ripple_mv",             "ripple_limit",         1e-3,   NUMBER, "positive"),
    ("margins",     "output_share",          "output_share",         1.0,    NUMBER, "share"),
    ("margins",     "supply_share",          "supply_share",         1.0,    NUMBER, "share"),
    ("margins",     "peak_share",            "peak_share",           1.0,    NUMBER, "share"),
    ("margins",     "time_share",            "time_share",           1.0,    NUMBER, "share"),
    ("margins",     "setpoint_v",            "setpoint_error",       1.0,    NUMBER, "zero"),
    ("margins",     "boost_duration_share",  "boost_duration_share", 1.0,    NUMBER, "share"),
    ("allowances",  "boost_quiescent_ua",    "boost_quiescent",      1e-6,   NUMBER, "zero"),
    ("allowances",  "run_quiescent_ua",      "run_quiescent",        1e-6,   NUMBER, "zero"),
    ("allowances",  "lower_trip_v",          "lower_trip",           1.0,    NUMBER, "zero"),
    ("allowances",  "upper_trip_v",          "upper_trip",           1.0,    NUMBER, "zero"),
    ("allowances",  "comparator_delay_ns",   "comparator_delay",     1e-9,   NUMBER, "zero"),
    ("allowances",  "gate_off_max_v",        "gate_off_max",         1.0,    NUMBER, "positive"),
    ("allowances",  "driver_charge_max_pc",  "driver_charge_max",    1e-12,  NUMBER, "positive"),
    ("allowances",  "rail_droop_v",          "rail_droop",           1.0,    NUMBER, "positive"),
    ("allowances",  "well_bias_area_um2",    "well_bias_area",       1.0,    NUMBER, "zero"),
    ("allowances",  "other_area_um2",        "other_area",           1.0,    NUMBER, "zero"),
    ("allowances",  "routing_share",         "routing_share",        1.0,    NUMBER, "share"),
    ("taps",        "resistance_mohm",       "string_resistance",    1e6,    NUMBER, "positive"),
    ("taps",        "segments",              "string_segments",      None,   WHOLE, "positive"),
    ("taps",        "tap_segments",          "tap_segments",         None,   WHOLES, "positive"),
    ("taps",        "body_max_v",            "tap_body_max",         1.0,    NUMBER, "positive"),
    ("taps",        "dip_start_v",           "tap_dips_start",       1.0,    BY_CORNER, "zero"),
    ("taps",        "dip_run_v",             "tap_dips_run",         1.0,    BY_CORNER, "zero"),
    ("taps",        "current_max_ua",        "tap_current_max",      1e-6,   NUMBER, "positive"),
    ("oscillator",  "timing_capacitance_pf", "timing_capacitance",   1e-12,  NUMBER, "positive"),
    ("oscillator",  "hysteresis_share",      "hysteresis_share",     1.0,    NUMBER, "share"),
    ("oscillator",  "length_um",             "oscillator_length",    1.0,    NUMBER, "positive"),
    ("search",      "stages",                "stages",               None,   WHOLES, "positive"),
    ("search",      "nmos_width_um",         "nmos_widths",          1.0,    NUMBERS, "positive"),
    ("search",      "pmos_ratio",            "pmos_ratio",           1.0,    NUMBER, "positive"),
    ("search",      "capacitance_steps",     "capacitance_steps",    1.0,    NUMBERS, "one"),
    ("search",      "stage_units",           "stage_units",          None,   WHOLE,  "positive"),
    ("search",      "output_capacitance_pf", "output_capacitances",  1e-12,  NUMBERS, "positive"),
    ("search",      "divider_mohm",          "dividers",             1e6,    NUMBERS, "positive"),
    ("search",      "run_frequency_mhz",     "run_frequencies",      1e6,    NUMBERS, "positive"),
    ("search",      "frequency_range_mhz",   "frequency_range",      1e6,    NUMBERS, "positive"),
)

TESTS = {
    "positive": (lambda value: value > 0,       "above 0"),
    "zero":     (lambda value: value >= 0,      "0 or above"),
    "share":    (lambda value: 0 <= value < 1,  "from 0 to below 1"),
    "one":      (lambda value: value >= 1,      "1 or above"),
    "percent":  (lambda value: 0 < value < 100, "above 0 and below 100"),
}


# Every field in SI units under its attribute name, and the file it came from
Specification = dataclasses.make_dataclass(
    "Specification", [name for _, _, name, *_ in FIELDS] + ["source"], frozen=True)

# Named as this module's own, so that a sizing's worker processes can take it
Specification.__module__ = __name__


# --------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecificationError(f"{where}: expected a number, found {value!r}")
    return float(value)


def _whole(value, where):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SpecificationError(f"{where}: expected a whole number, found {value!r}")
    return value


def _field(table, section, key, scale, kind, test):
    where = f"{section}.{key}"
    if section not in table:
        raise SpecificationError(f"{section}: section missing")
    part = table[section]
    if not isinstance(part, dict):
        raise SpecificationError(f"{section}: expected a table of fields")
    if key not in part:
        raise SpecificationError(f"{where}: field missing")
    value = part[key]

    if kind == FLAG:
        if not isinstance(value, bool):
            raise SpecificationError(f"{where}: expected true or false, found {value!r}")
        return value
    if kind == NAMES:
        if (not isinstance(value, list) or not value
                or not all(isinstance(name, str) and name for name in value)):
            raise SpecificationError(f"{where}: expected a list of corner names")
        if len(set(value)) != len(value):
            raise SpecificationError(f"{where}: a corner is named twice")
        return tuple(value)

    if kind == BY_CORNER:
        # A table of number lists by corner name, kept as (name, values) pairs
        if not isinstance(value, dict) or not value:
            raise SpecificationError(f"{where}: expected a table of number lists by corner")
        return tuple((name, _field({section: {f"{key}.{name}": items}}, section,
                                   f"{key}.{name}", scale, NUMBERS, test))
                     for name, items in value.items())

    if kind in (NUMBERS, WHOLES):
        if not isinstance(value, list) or not value:
            raise SpecificationError(f"{where}: expected a list of numbers")
        read = _whole if kind == WHOLES else _number
        items = [read(item, f"{where}[{index}]") for index, item in enumerate(value)]
    else:
        items = [(_whole if kind == WHOLE else _number)(value, where)]
    check, wording = TESTS[test]
    for item in items:
        if not check(item):
            raise SpecificationError(f"{where}: {item!r} is not {wording}")
    if scale is not None:
        items = [item * scale for item in items]
    return tuple(items) if kind in (NUMBERS, WHOLES) else items[0]


def parse(text, source="specification"):
    """A Specification from TOML text, or SpecificationError naming the field."""
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecificationError(f"{source}: not valid TOML ({error})") from None

    known = {}
    for section, key, *_ in FIELDS:
        known.setdefault(section, set()).add(key)
    for section, part in table.items():
        if section not in known:
            raise SpecificationError(f"{section}: unknown section")
        for key in part if isinstance(part, dict) else ():
            if key not in known[section]:
                raise SpecificationError(f"{section}.{key}: unknown field")

    values = {}
    for section, key, name, scale, kind, test in FIELDS:
        values[name] = _field(table, section, key, scale, kind, test)
    _check_together(values)
    return Specification(**values, source=source)


def _check_together(values):
    if not values["vout_min"] < values["setpoint"] < values["vout_max"]:
        raise SpecificationError("block.setpoint_v: must lie between limits.vout_min_v "
                                 "and limits.vout_max_v")
    span = values["frequency_range"]
    if len(span) != 2 or not span[0] < span[1]:
        raise SpecificationError("search.frequency_range_mhz: expected two rising values")
    if values["edge"] * 4 >= 1 / span[1]:
        raise SpecificationError("block.edge_ns: the edges take over a quarter of the "
                                 "shortest clock period of search.frequency_range_mhz")
    known = devices.corners()
    for name in values["corners"]:
        if name not in known:
            raise SpecificationError(f"block.corners: {name!r} has no device figures; "
                                     f"the figures hold {', '.join(known)}")

    # Every tap lies inside its string
    segments = values["string_segments"]
    for count in values["tap_segments"]:
        if not count < segments:
            raise SpecificationError(f"taps.tap_segments: {count} is not below "
                                     f"taps.segments, {segments}")

    # One dip a tap for every corner
    taps = len(values["tap_segments"])
    for section, key, field, _, kind, _ in FIELDS:
        if kind != BY_CORNER:
            continue
        given = dict(values[field])
        for name in values["corners"]:
            if name not in given:
                raise SpecificationError(f"{section}.{key}: no entry for corner {name!r}")
        for name, dips in given.items():
            if len(dips) != taps:
                raise SpecificationError(f"{section}.{key}.{name}: expected {taps} dips, "
                                         f"one a tap, found {len(dips)}")


def load(path=None):
    """The specification at `path`, or the embedded default."""
    if path is None:
        return parse(DEFAULT.read_text(), "the embedded default specification")
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecificationError(f"{path}: cannot read ({error.strerror})") from None
    return parse(text, str(path))
