# --------------------------------------------------------------------------
# schematic.py    reads devices and sizes from xschem SPICE netlists
# --------------------------------------------------------------------------

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    """A schematic netlist that the layout generators cannot use."""


# --------------------------------------------------------------------------
# Kit devices and their least drawn sizes
# --------------------------------------------------------------------------

# Least channel width per finger is difftap.2 (0.42 um) and least thick-oxide
# gate length is hvpoly.13 (0.5 um); MIM plates are at least capm.1 and
# cap2m.1 wide (1.0 um), periphery rules of the kit.
DEVICES = {
    "sky130": {
        "nfet_g5v0d10v5": {"terminals": ("d", "g", "s", "b"), "min_w": 0.42, "min_l": 0.5},
        "pfet_g5v0d10v5": {"terminals": ("d", "g", "s", "b"), "min_w": 0.42, "min_l": 0.5},
        "cap_mim_m3_1":   {"terminals": ("c0", "c1"),         "min_w": 1.0,  "min_l": 1.0},
        "cap_mim_m3_2":   {"terminals": ("c0", "c1"),         "min_w": 1.0,  "min_l": 1.0},
    },
}

MODEL_PREFIX = "sky130_fd_pr__"


@dataclass
class Device:
    name:   str
    model:  str
    nodes:  dict
    w:      float
    l:      float
    nf:     int = 1
    count:  int = 1
    params: dict = field(default_factory=dict)

    @property
    def finger_w(self):
        return self.w / self.nf


@dataclass
class Cell:
    name:    str
    ports:   list
    devices: list = field(default_factory=list)

    def device(self, name):
        for found in self.devices:
            if found.name == name:
                return found
        raise NetlistError(f"cell {self.name} has no device {name}")

    def of_model(self, model):
        return [found for found in self.devices if found.model == model]


# --------------------------------------------------------------------------
# Parsing
# --------------------------------------------------------------------------

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def _logical_lines(text):
    """Join continuation lines and drop comments, keeping line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def _split_parameters(words, where):
    """Positional words and key=value parameters; quoted values keep their spaces."""
    text = " ".join(words)
    positional = []
    parameters = {}
    for match in re.finditer(r"(\S+?)=('[^']*'|\"[^\"]*\"|\S+)|(\S+)", text):
        if match.group(3) is not None:
            if parameters:
                raise NetlistError(f"{where}: node {match.group(3)} after the parameters")
            positional.append(match.group(3))
        else:
            parameters[match.group(1).lower()] = match.group(2)
    return positional, parameters


def _number(parameters, key, where, default=None):
    if key not in parameters:
        if default is None:
            raise NetlistError(f"{where}: no {key.upper()} given")
        return default
    value = parameters[key].strip("'\"")
    if not NUMBER.match(value):
        raise NetlistError(f"{where}: {key.upper()}={parameters[key]} is not a plain number")
    return float(value)


def _whole(parameters, key, where):
    value = _number(parameters, key, where, default=1.0)
    if value != int(value) or value < 1:
        raise NetlistError(f"{where}: {key.upper()}={parameters[key]} is not a whole count of at least 1")
    return int(value)


def _count(parameters, where, instance):
    """Instance count from m, mult and MF, which xschem writes alike."""
    counts = {_whole(parameters, key, where) for key in ("m", "mult", "mf") if key in parameters}
    if len(counts) > 1:
        raise NetlistError(f"{where}: instance {instance} gives different counts in m, mult and MF")
    return counts.pop() if counts else 1


def _device(number, line, kit):
    where = f"line {number}"
    words = line.split()
    name = words[0][1:]
    positional, parameters = _split_parameters(words[1:], where)
    if not positional:
        raise NetlistError(f"{where}: instance {words[0]} has no model")
    full_model = positional[-1]
    nodes = positional[:-1]
    if not full_model.startswith(MODEL_PREFIX):
        raise NetlistError(f"{where}: unknown device {full_model} (instance {words[0]})")
    model = full_model[len(MODEL_PREFIX):]
    known = DEVICES[kit]
    if model not in known:
        raise NetlistError(f"{where}: unknown device {full_model} (instance {words[0]})")
    rules = known[model]
    if len(nodes) != len(rules["terminals"]):
        raise NetlistError(f"{where}: {model} needs {len(rules['terminals'])} nodes, "
                           f"instance {words[0]} has {len(nodes)}")

    w = _number(parameters, "w", where)
    l = _number(parameters, "l", where)
    nf = _whole(parameters, "nf", where)
    count = _count(parameters, where, words[0])

    if w / nf < rules["min_w"] - 1e-9:
        raise NetlistError(f"{where}: {words[0]} width {w / nf:g} um per finger is below "
                           f"the kit minimum {rules['min_w']:g} um for {model}")
    if l < rules["min_l"] - 1e-9:
        raise NetlistError(f"{where}: {words[0]} length {l:g} um is below "
                           f"the kit minimum {rules['min_l']:g} um for {model}")

    return Device(name=name, model=model, nodes=dict(zip(rules["terminals"], nodes)),
                  w=w, l=l, nf=nf, count=count, params=parameters)


def read_cell(path, cell, kit="sky130"):
    """The subcircuit `cell` of an xschem netlist, with its ports and kit devices."""
    if kit not in DEVICES:
        raise NetlistError(f"unknown kit {kit}; the readers know {', '.join(sorted(DEVICES))}")
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no schematic netlist at {path}; run make to export it from xschem")
    text = path.read_text(errors="replace")

    found = None
    for number, line in _logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            if found is not None and found.name == cell:
                raise NetlistError(f"{path}:{number}: .subckt {words[1]} inside {cell}")
            if words[1] == cell:
                found = Cell(name=cell, ports=words[2:])
            continue
        if lowered.startswith(".ends"):
            if found is not None:
                break
            continue
        if found is None or line.startswith("."):
            continue
        if line[0] in "xX":
            try:
                found.devices.append(_device(number, line, kit))
            except NetlistError as error:
                raise NetlistError(f"{path}: {error}") from None
        else:
            raise NetlistError(f"{path}:{number}: element {line.split()[0]} is not a kit device instance")
    else:
        if found is not None:
            raise NetlistError(f"{path}: .subckt {cell} has no .ends")

    if found is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    if not found.devices:
        raise NetlistError(f"{path}: .subckt {cell} holds no device")
    return found


# --------------------------------------------------------------------------
# Flattened cell
# --------------------------------------------------------------------------

# Terminal order of each kit family as the xschem symbols write it. The
# res_xhigh_po symbol writes its pins P, M and B, which the kit model names
# r0, r1 and its body.
KIT_TERMINALS = (
    (re.compile(r"^[np]fet_"),   ("d", "g", "s", "b")),
    (re.compile(r"^cap_mim_"),   ("c0", "c1")),
    (re.compile(r"^res_\w+_po"), ("r0", "r1", "b")),
    (re.compile(r"^diode_"),     ("a", "k")),
)

# ngspice keeps 0 and gnd global inside every subcircuit
GROUND_NAMES = ("0", "gnd")


@dataclass(frozen=True)
class KitDevice:
    path:       str
    model:      str
    nodes:      dict
    count:      int
    where:      str
    parameters: tuple = ()    # (key, value) as the instance line writes them

    def number(self, key, default=None):
        """A plain-number parameter of the instance line."""
        return _number(dict(self.parameters), key.lower(), self.where, default)

    def whole(self, key):
        """A whole-count parameter, 1 when not given."""
        return _whole(dict(self.parameters), key.lower(), self.where)

    def text(self, key):
        """A parameter as written, quotes and all, or None."""
        return dict(self.parameters).get(key.lower())


@dataclass
class _Definition:
    name:   str
    ports:  list
    lines:  list
    number: int


def _terminals(model, count):
    for pattern, terminals in KIT_TERMINALS:
        if pattern.match(model) and len(terminals) == count:
            return terminals
    return tuple(str(index) for index in range(1, count + 1))


def _definitions(path, text):
    """Every .subckt of a netlist by lower-case name, and the .global nets."""
    definitions = {}
    global_nets = set()
    current = None
    for number, line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".global":
            global_nets.update(word.lower() for word in words[1:])
            continue
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt {words[1]} inside {current.name}")
            ports = []
            for word in words[2:]:
                if "=" in word:
                    break
                ports.append(word)
            current = _Definition(words[1], ports, [], number)
            if words[1].lower() in definitions:
                raise NetlistError(f"{path}:{number}: .subckt {words[1]} is defined twice")
            definitions[words[1].lower()] = current
            continue
        if keyword.startswith(".ends"):
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends outside a .subckt")
            current = None
            continue
        if current is not None:
            current.lines.append((number, line))
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return definitions, global_nets


def _expand(netlist, definitions, global_nets, definition, prefix, nodes, count, within, devices):
    """Append the kit devices of one subcircuit instance, recursing into subcircuits."""

    def bench_node(name):
        name = name.lower()
        if name in GROUND_NAMES:
            return "0"
        if name in global_nets:
            return name
        return nodes.get(name, f"{prefix}.{name}")

    for number, line in definition.lines:
        where = f"{netlist}:{number}"
        words = line.split()
        if line.startswith("."):
            if words[0].lower() == ".param":
                continue
            raise NetlistError(f"{where}: {words[0]} inside .subckt {definition.name} "
                               f"is not read by the flattener")
        if line[0] not in "xXdD":
            raise NetlistError(f"{where}: element {words[0]} in .subckt {definition.name} "
                               f"is an ideal element, not a kit device instance")

        positional, parameters = _split_parameters(words[1:], where)
        if not positional:
            raise NetlistError(f"{where}: instance {words[0]} has no model")
        model = positional[-1]
        terminals = positional[:-1]
        path = f"{prefix}.{words[0].lower()}"
        total = count * _count(parameters, where, words[0])

        # Subcircuit of this file
        if line[0] in "xX" and model.lower() in definitions:
            child = definitions[model.lower()]
            if child.name.lower() in within:
                raise NetlistError(f"{where}: .subckt {child.name} instantiates itself "
                                   f"through {' '.join(within)}")
            if len(terminals) != len(child.ports):
                raise NetlistError(f"{where}: instance {words[0]} gives {len(terminals)} nodes, "
                                   f".subckt {child.name} has {len(child.ports)} ports")
            mapping = {port.lower(): bench_node(node)
                       for port, node in zip(child.ports, terminals)}
            _expand(netlist, definitions, global_nets, child, path, mapping, total,
                    within + (child.name.lower(),), devices)
            continue

        # Kit device
        if not model.lower().startswith(MODEL_PREFIX):
            kind = "element" if line[0] in "dD" else "device"
            raise NetlistError(f"{where}: unknown {kind} {model} (instance {words[0]}), "
                               f"neither a .subckt of this file nor a kit device")
        short = model.lower()[len(MODEL_PREFIX):]
        names = _terminals(short, len(terminals))
        devices.append(KitDevice(path=path, model=short,
                                 nodes={name: bench_node(node) for name, node in zip(names, terminals)},
                                 count=total, where=where,
                                 parameters=tuple(parameters.items())))


def flatten_cell(path, cell, instance, ports):
    """Kit devices of `cell` with ngspice's flattened names and bench nodes.

    `instance` is the testbench's instance name of the cell and `ports` maps
    every port of the cell to its testbench node.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no schematic netlist at {path}; run make to export it from xschem")
    definitions, global_nets = _definitions(path, path.read_text(errors="replace"))
    if cell.lower() not in definitions:
        raise NetlistError(f"{path}: no .subckt {cell}")
    definition = definitions[cell.lower()]

    # Port mapping
    given = {str(port).lower(): str(node).lower() for port, node in ports.items()}
    cell_ports = [port.lower() for port in definition.ports]
    missing = [port for port in definition.ports if port.lower() not in given]
    if missing:
        raise NetlistError(f"{path}: no testbench node given for port {', '.join(missing)} "
                           f"of {cell}")
    unknown = [port for port in ports if str(port).lower() not in cell_ports]
    if unknown:
        raise NetlistError(f"{path}: {cell} has no port {', '.join(map(str, unknown))}")
    nodes = {port: "0" if node in GROUND_NAMES else node for port, node in given.items()}

    devices = []
    _expand(path, definitions, global_nets, definition, instance.lower(), nodes, 1,
            (cell.lower(),), devices)
    if not devices:
        raise NetlistError(f"{path}: .subckt {cell} holds no device")
    return tuple(devices)


if __name__ == "__main__":
    for device in read_cell(sys.argv[1], sys.argv[2]).devices:
        print(device.name, device.model, device.nodes, device.w, device.l, device.nf, device.count)
