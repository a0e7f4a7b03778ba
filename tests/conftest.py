# --------------------------------------------------------------------------
# conftest.py    shared paths for the cacboost tests
# --------------------------------------------------------------------------

import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# The package of this tree comes first, ahead of an installed one, so that a
# copy with a planted fault tests its own code
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "layout"))
sys.path.insert(2, str(ROOT / "benches"))
sys.path.insert(3, str(ROOT / "xschem"))


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


def exported(cell):
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make check exports it from xschem first")
    return path


@pytest.fixture(scope="session")
def stage_netlist():
    return exported("pump_stage")


@pytest.fixture(scope="session")
def core_netlist():
    return exported("pump_core")


@pytest.fixture(scope="session")
def default_sizing():
    from cacboost import optimise, specification
    return optimise.size(specification.load())


def stand_in(tmp_path, printed):
    """An ngspice on PATH that prints `printed` for every deck and runs nothing."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    lines = "".join(f"{name} = {value}\n" for name, value in printed.items())
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{lines}END\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def figures_with(tmp_path, key, value):
    """A copy of the device figures with tt's `key` set to `value`, or left out for None."""
    import json
    from cacboost import devices
    table = json.loads(devices.FIGURES.read_text())
    entry = table["corners"]["tt"]
    if value is None:
        del entry[key]
    else:
        entry[key] = value
    path = tmp_path / "device_figures.json"
    path.write_text(json.dumps(table))
    return path
