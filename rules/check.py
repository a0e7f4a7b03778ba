# --------------------------------------------------------------------------
# check.py    runs the project's own KLayout rule decks
# --------------------------------------------------------------------------

import argparse
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

RULES = Path(__file__).resolve().parent

# Rules each deck must report, markers or not
DECKS = {
    "hv_spacing": ("hvdifftap.18", "hvdifftap.20"),
}

# Guard only; a deck on one cell takes seconds
RUN_TIMEOUT = 300


class RuleError(RuntimeError):
    """A rule deck that could not run or whose report cannot be read."""


def run(deck, gds, top_cell):
    """Markers of one deck on one cell, as a dict from rule to count."""
    if deck not in DECKS:
        raise RuleError(f"unknown rule deck {deck}")
    gds = Path(gds)
    if not gds.is_file():
        raise RuleError(f"no layout at {gds}")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise RuleError("klayout is not on PATH")

    with tempfile.TemporaryDirectory(prefix=f"{deck}-") as folder:
        report = Path(folder) / f"{deck}.lyrdb"
        command = [klayout, "-b", "-r", str(RULES / f"{deck}.drc"),
                   "-rd", f"input={gds}", "-rd", f"top_cell={top_cell}",
                   "-rd", f"report={report}"]
        try:
            result = subprocess.run(command, capture_output=True, text=True,
                                    timeout=RUN_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise RuleError(f"{deck} ran past {RUN_TIMEOUT} s on {gds}") from None
        if result.returncode != 0:
            raise RuleError(f"{deck} exited with {result.returncode} on {gds}: "
                            f"{(result.stderr or result.stdout).strip()[-400:]}")
        if not report.is_file():
            raise RuleError(f"{deck} wrote no report for {gds}")
        return markers(report, DECKS[deck])


def markers(report, rules):
    """Count the items of each rule in a KLayout report database."""
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise RuleError(f"report {report} is not readable: {error}") from None

    categories = {category.findtext("name") for category in root.iter("category")}
    missing = [rule for rule in rules if rule not in categories]
    if missing:
        raise RuleError(f"report {report} has no section for {', '.join(missing)}")

    counts = dict.fromkeys(rules, 0)
    for item in root.iter("item"):
        rule = (item.findtext("category") or "").strip("'\"")
        if rule not in counts:
            raise RuleError(f"report {report} has an item of unknown rule {rule!r}")
        counts[rule] += 1
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run an own rule deck on a cell.")
    parser.add_argument("deck", choices=sorted(DECKS))
    parser.add_argument("gds")
    parser.add_argument("top_cell")
    arguments = parser.parse_args(argv)
    try:
        counts = run(arguments.deck, arguments.gds, arguments.top_cell)
    except RuleError as error:
        print(f"check.py: error: {error}", file=sys.stderr)
        return 2
    for rule, count in counts.items():
        print(f"{rule:<16}{count} markers")
    return 1 if any(counts.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
