# --------------------------------------------------------------------------
# temperature.py    res_xhigh_po bodies restored to the corner temperature
# --------------------------------------------------------------------------

import dataclasses
import pathlib
import re

from cacboost import resistors
from cacboost.devices import ModelError
from cacboost.schematic import NetlistError

# ngspice applies no temperature coefficient to the res_xhigh_po body, whose
# resistance is an expression of its terminal voltages, so a plain run reads
# the 25 C body at every corner. The variant copy of a netlist lengthens or
# shortens each body by the kit's factor instead. The heads are plain
# resistors whose own tc1 and tc2 ngspice does apply, so they keep their
# length's share and are not scaled a second time.
#
# Scaling the length also scales the model's area capacitance, over l plus
# 2.08 um, by nearly the same factor, which the silicon does not do. It is
# the smallest variant that moves the resistance alone.

# Instance models, the kit's fixed widths and the generic cell with w=
MODEL      = re.compile(r"sky130_fd_pr__res_xhigh_po(?:_(\d)p(\d\d))?", re.I)
KIT_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
PARAMETER  = re.compile(r"(?<![\w.])([lw])\s*=\s*(\S+)", re.I)

# Sheet of each passive corner, parameters_res_{nom,high,low}.spice with
# corner_factor 1. The body's tc1 follows it.
SHEETS = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}

# A restored run is made where the factor moves the body by more than this;
# at tt's 27 C it is 0.995
RESTORE_LEAST = 0.01


# --------------------------------------------------------------------------
# Corner factor
# --------------------------------------------------------------------------

def corner_factor(corner):
    """Body resistance at the corner's temperature over that at 25 C."""
    temperature = getattr(corner, "temp", None)
    if temperature is None:
        raise NetlistError(f"corner {corner!r} carries no temperature")
    passives = getattr(corner, "res", "nom")
    if passives not in SHEETS:
        raise NetlistError(f"corner {corner!r}: res {passives!r} is not one of "
                           f"{', '.join(SHEETS)}")
    try:
        return resistors.temperature_factor(temperature, SHEETS[passives])
    except ModelError as error:
        raise NetlistError(f"corner {corner!r}: {error}") from None


def restorable(corner):
    """Whether the corner is hot or cold enough for a restored run."""
    return abs(corner_factor(corner) - 1.0) > RESTORE_LEAST


# --------------------------------------------------------------------------
# Netlist copy
# --------------------------------------------------------------------------

def _logical_lines(text):
    """Groups of physical lines, each a line and its + continuations."""
    groups = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def _restored_line(line, factor, source):
    """One res_xhigh_po instance with its body scaled, or None for any other line."""
    code = line.split(";")[0]
    words = code.split()
    if not words or not words[0][:1].lower() == "x":
        return None
    models = [word for word in words[1:] if MODEL.fullmatch(word)]
    if not models:
        return None
    if len(models) > 1:
        raise NetlistError(f"{source}: two res_xhigh_po models on one line: {line.strip()}")
    model = MODEL.fullmatch(models[0])
    found = {}
    for match in PARAMETER.finditer(code):
        found.setdefault(match.group(1).lower(), []).append(match)
    for name, matches in found.items():
        if len(matches) > 1:
            raise NetlistError(f"{source}: {len(matches)} values of {name}= in {line.strip()}")

    # Width from the cell name, or from w= on the generic cell
    if model.group(1):
        width = float(f"{model.group(1)}.{model.group(2)}")
        if width not in KIT_WIDTHS or "w" in found:
            raise NetlistError(f"{source}: {models[0]} is not a fixed-width res_xhigh_po "
                               f"of the kit taking no w=, in {line.strip()}")
    else:
        try:
            width = float(found["w"][0].group(2))
            resistors.effective_width(width)
        except (KeyError, ValueError):
            raise NetlistError(f"{source}: the width of {words[0]} cannot be read from "
                               f"{line.strip()}") from None

    # Drawn length
    try:
        match = found["l"][0]
        length = float(match.group(2))
        resistors.resistance(length, width)
    except (KeyError, ValueError):
        raise NetlistError(f"{source}: the length of {words[0]} cannot be read from "
                           f"{line.strip()}") from None
    restored = resistors.LENGTH_LOSS + factor * (length - resistors.LENGTH_LOSS)
    return line[:match.start(2)] + f"{restored:.4f}" + line[match.end(2):]


def restored(text, corner, source="netlist"):
    """A copy of a netlist or deck with every res_xhigh_po body at the corner's temperature.

    `source` names the text in messages.
    """
    factor = corner_factor(corner)
    lines, count = [], 0
    for group in _logical_lines(text):
        if group[0].lstrip()[:1] in ("*", "."):
            lines += group
            continue
        joined = " ".join([group[0]] + [line.lstrip()[1:].strip() for line in group[1:]])
        scaled = _restored_line(joined, factor, source)
        if scaled is None:
            lines += group
        else:
            lines.append(scaled)
            count += 1
    if not count:
        raise NetlistError(f"{source}: no res_xhigh_po instance to restore")
    lines.append(f"* {count} res_xhigh_po bodies scaled by {factor:.4f} for "
                 f"{corner.temp:g} C by pumpbench.temperature")
    return "\n".join(lines) + "\n"


def restored_file(path, corner, folder):
    """Restored copy of the netlist at `path`, written into `folder` under its name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path} to restore")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / path.name
    if copy.resolve() == path.resolve():
        raise NetlistError(f"the restored copy of {path} would overwrite it")
    copy.write_text(restored(path.read_text(errors="replace"), corner, str(path)))
    return copy


# --------------------------------------------------------------------------
# Sequence bench
# --------------------------------------------------------------------------

def restored_bench(bench, netlist, folder):
    """A sequence bench and core netlist restored to the bench corner's temperature.

    The well-bias cell is restored with the core. The bench divider stands
    for the feedback divider, which is res_xhigh_po too, so it takes the
    same factor.
    """
    factor = corner_factor(bench.corner)
    core = restored_file(netlist, bench.corner, folder)
    changes = {"divider": bench.divider * factor}
    if bench.wells == "well_bias":
        changes["well_netlist"] = restored_file(bench.well_netlist, bench.corner, folder)
    return dataclasses.replace(bench, **changes), core
