# --------------------------------------------------------------------------
# pump_sizing.py    sizing values for the schematic generators
# --------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent

# The generators run as scripts, and this tree's cacboost must come ahead
# of any installed copy
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cacboost import netlists  # noqa: E402

SIZING = ROOT / "build" / "sizing" / "pump_params.json"

# What the drawn core holds: three stages, one pump without halves, and
# one pump_stage cell for every stage
STAGES = 3
HALVES = 1
STAGE_MIM_UNITS = 1

# MIM plate sides go to the grid of cacboost.netlists.plate_side
PLATE_GRID  = netlists.PLATE_GRID
PLATE_LEAST = netlists.PLATE_LEAST


class SizingError(ValueError):
    """A sizing file that the generators cannot draw."""


# --------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------

def shown(path):
    """A path as the schematic text names it, from the tree's root if inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def load(path, keys):
    """The sizing parameters `keys` of a pump_params.json, each a finite number."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sizing at {path}; make sizing writes it")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not JSON ({error})") from None
    parameters = table.get("parameters") if isinstance(table, dict) else None
    if not isinstance(parameters, dict):
        raise SizingError(f"{path}: no parameters table")

    values = {}
    for key in keys:
        if key not in parameters:
            raise SizingError(f"{path}: no {key} in the parameters")
        value = parameters[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise SizingError(f"{path}: {key} is {value!r}, not a number")
        values[key] = value
    return values


def whole(values, key, path):
    """A count of the sizing, at least 1."""
    value = values[key]
    if value != int(value) or value < 1:
        raise SizingError(f"{path}: {key} is {value!r}, not a whole count of at least 1")
    return int(value)


def check_core(values, path):
    """Refuse a sizing of another stage count or of pump halves."""
    for key, drawn in (("stages", STAGES), ("halves", HALVES)):
        if values[key] != drawn:
            raise SizingError(f"{path}: {key} is {values[key]!r}; the drawn core has "
                              f"{drawn}, so it cannot follow this sizing")


def plate_side(side, key, path):
    """A MIM plate side of the sizing on the plate grid, um."""
    drawn = round(side / PLATE_GRID) * PLATE_GRID
    if drawn < PLATE_LEAST:
        raise SizingError(f"{path}: {key} is {side!r} um, below the least plate of "
                          f"{PLATE_LEAST:g} um")
    return drawn


def fail(script, error):
    """Report a refused sizing the way the generators' command lines do."""
    print(f"{script}: error: {error}", file=sys.stderr)
    return 1


def generate(argv, script, cell, sizes, schematic, summary):
    """Command line of a cell generator: read the sizing, write the schematic."""
    parser = argparse.ArgumentParser(description=f"Write the {cell} schematic from the sizing.")
    parser.add_argument("--sizing", default=str(SIZING), help="pump_params.json of cacboost size")
    parser.add_argument("--out", default=str(HERE), help="folder to write into")
    arguments = parser.parse_args(argv)

    try:
        drawn = sizes(arguments.sizing)
    except SizingError as error:
        return fail(script, error)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{cell}.sch").write_text(schematic(drawn, shown(arguments.sizing)))
    print(f"{cell}.py: {summary(drawn)}")
    return 0
