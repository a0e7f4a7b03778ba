# --------------------------------------------------------------------------
# soa.py    safe-operating figure of a cell in an ngspice testbench
# --------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

from cacboost.netlists import SimulationError
from cacboost.schematic import GROUND_NAMES, MODEL_PREFIX, NetlistError, flatten_cell

CLASSES = ("body", "gate", "drain_source", "junction", "mim", "resistor")

# Bench node of the p-substrate unless the caller names another
SUBSTRATE = "0"


# --------------------------------------------------------------------------
# Ratings
# --------------------------------------------------------------------------

NMOS_PAGE = "5.0V/10.5V NMOS FET, Operating Voltages where SPICE models are valid"
PMOS_PAGE = "5.0V/10.5V PMOS FET, Operating Voltages where SPICE models are valid"
MIM_PAGE  = "MiM capacitors, Operating Voltages where SPICE models are valid"
RES_PAGE  = "P- poly precision resistors, Operating ranges where SPICE models are valid"
HV_PAGE   = "High Voltage Methodology, Junction Leakage/breakdown"

# The kit gives only the reverse limit of a well junction. Its forward end
# is held at 0 V by the plan's rule that every body stays reverse biased.
WELL_RULE = "cacboost architecture, 1.2 Wells and body ties"


@dataclass(frozen=True)
class Rating:
    model:        str
    pair:         str
    rating_class: str
    voltage:      str
    low:          float
    high:         float
    source:       str

    @property
    def forward_end(self):
        """The end of a body range past which the junction conducts."""
        if self.rating_class != "body":
            return None
        return "high" if self.high == 0.0 else "low"


# A pair V_X_Y is V(X) - V(Y). The source of the body pair is the lower
# diffusion of an NMOS and the higher of a PMOS at each instant, so the
# device's drawn source and drain never decide it. The gate is scored to both
# diffusions. The pseudo devices nwell, pwell and deep_nwell are scored once a
# well. The body pin of res_xhigh_po has no rating on its page and is not
# scored.
INF = math.inf
RATINGS = (
    #      model                pair         class           voltage          low    high  source
    Rating("nfet_g5v0d10v5",    "V_BS",      "body",         "b - min(d, s)", -5.5,  0.0,  NMOS_PAGE),
    Rating("nfet_g5v0d10v5",    "V_GS",      "gate",         "g - s",         -5.5,  5.5,  NMOS_PAGE),
    Rating("nfet_g5v0d10v5",    "V_GD",      "gate",         "g - d",         -5.5,  5.5,  NMOS_PAGE),
    Rating("nfet_g5v0d10v5",    "V_DS",      "drain_source", "d - s",         -11.0, 11.0, NMOS_PAGE),
    Rating("nfet_g5v0d10v5",    "V_DB",      "junction",     "max(d, s) - b", -INF,  11.0, HV_PAGE),
    Rating("pfet_g5v0d10v5",    "V_BS",      "body",         "b - max(d, s)", 0.0,   5.5,  PMOS_PAGE),
    Rating("pfet_g5v0d10v5",    "V_GS",      "gate",         "g - s",         -5.5,  5.5,  PMOS_PAGE),
    Rating("pfet_g5v0d10v5",    "V_GD",      "gate",         "g - d",         -5.5,  5.5,  PMOS_PAGE),
    Rating("pfet_g5v0d10v5",    "V_DS",      "drain_source", "d - s",         -11.0, 11.0, PMOS_PAGE),
    Rating("pfet_g5v0d10v5",    "V_BD",      "junction",     "b - min(d, s)", -INF,  11.0, HV_PAGE),
    Rating("nwell",             "V_SUB_NW",  "body",         "sub - nw",      -INF,  0.0,  WELL_RULE),
    Rating("nwell",             "V_NW_SUB",  "junction",     "nw - sub",      -INF,  11.0, HV_PAGE),
    Rating("pwell",             "V_PW_DNW",  "body",         "pw - dnw",      -INF,  0.0,  WELL_RULE),
    Rating("pwell",             "V_DNW_PW",  "junction",     "dnw - pw",      -INF,  11.0, HV_PAGE),
    Rating("deep_nwell",        "V_SUB_DNW", "body",         "sub - dnw",     -INF,  0.0,  WELL_RULE),
    Rating("deep_nwell",        "V_DNW_SUB", "junction",     "dnw - sub",     -INF,  11.0, HV_PAGE),
    Rating("cap_mim_m3_1",      "V_C0_C1",   "mim",          "c0 - c1",       -5.0,  5.0,  MIM_PAGE),
    Rating("cap_mim_m3_2",      "V_C0_C1",   "mim",          "c0 - c1",       -5.0,  5.0,  MIM_PAGE),
    Rating("res_xhigh_po_0p35", "V_R0_R1",   "resistor",     "r0 - r1",       -5.0,  5.0,  RES_PAGE),
)

# Kit MOS whose junction currents are saved, by the name of the device
# inside the kit subcircuit
JUNCTION_DEVICES = {
    "nfet_g5v0d10v5": "msky130_fd_pr__nfet_g5v0d10v5",
    "pfet_g5v0d10v5": "msky130_fd_pr__pfet_g5v0d10v5",
}

WELL_MODELS = ("nwell", "pwell", "deep_nwell")


def ratings_of(model):
    return tuple(rating for rating in RATINGS if rating.model == model)


# --------------------------------------------------------------------------
# Pairs and windows
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Pair:
    device: str
    rating: Rating
    nodes:  dict

    @property
    def model(self):
        return self.rating.model

    @property
    def name(self):
        return self.rating.pair

    @property
    def rating_class(self):
        return self.rating.rating_class

    @property
    def extremes(self):
        """The extremes that bound the margin, min for a finite low end, max for a high."""
        return tuple(extreme for extreme, end in (("min", self.rating.low), ("max", self.rating.high))
                     if math.isfinite(end))

    def margin(self, lowest, highest):
        """Distance of the extremes from the nearer end, negative outside, and
        the extreme that sets it."""
        distances = []
        if math.isfinite(self.rating.low):
            distances.append((lowest - self.rating.low, "min"))
        if math.isfinite(self.rating.high):
            distances.append((self.rating.high - highest, "max"))
        return min(distances, key=lambda entry: entry[0])

    def forward(self, lowest, highest):
        """Forward voltage of a body pair, negative while reverse biased, and
        the extreme that sets it."""
        if self.rating.forward_end == "high":
            return highest - self.rating.high, "max"
        return self.rating.low - lowest, "min"


@dataclass(frozen=True)
class Window:
    name:   str
    begin:  float | str
    end:    float | str
    period: float | None = None


VARIABLE = re.compile(r"^\$&([a-z_][a-z0-9_]*)$", re.I)
NODE     = re.compile(r"^[a-z0-9_][a-z0-9_.]*$")
TERM     = re.compile(r"^(min|max)\((\w+), (\w+)\)$|^(\w+)$")


def _check_window(window):
    if not isinstance(window.name, str) or not window.name.strip():
        raise ValueError(f"window {window!r} has no name")
    for end in (window.begin, window.end):
        if isinstance(end, str):
            if not VARIABLE.match(end):
                raise ValueError(f"window {window.name}: {end!r} is neither a number nor "
                                 f"an ngspice vector written as $&name")
        elif not (isinstance(end, (int, float)) and math.isfinite(end) and end >= 0):
            raise ValueError(f"window {window.name}: {end!r} is not a time of 0 s or later")
    if (not isinstance(window.begin, str) and not isinstance(window.end, str)
            and not window.begin < window.end):
        raise ValueError(f"window {window.name} ends at {window.end!r}, "
                         f"not after its begin {window.begin!r}")
    if window.period is not None and not (isinstance(window.period, (int, float))
                                          and window.period > 0):
        raise ValueError(f"window {window.name}: period {window.period!r} is not positive")


def pairs_of(devices, wells=None, substrate=SUBSTRATE, netlist="netlist"):
    """Rated pairs of flattened kit devices and of the wells they sit in."""
    def bench_node(name):
        name = str(name).lower()
        return "0" if name in GROUND_NAMES else name

    wells = {bench_node(well): bench_node(deep) for well, deep in (wells or {}).items()}
    substrate = bench_node(substrate)
    pairs = []
    nwells, pwells = {}, {}

    for device in devices:
        rows = ratings_of(device.model)
        if not rows:
            raise NetlistError(f"{netlist}: no rating for {MODEL_PREFIX}{device.model} "
                               f"(instance {device.path}, {device.where})")
        pairs += [Pair(device.path, rating, device.nodes) for rating in rows]
        if device.model == "pfet_g5v0d10v5":
            nwells.setdefault(device.nodes["b"], device)
        elif device.model == "nfet_g5v0d10v5" and device.nodes["b"] != substrate:
            pwells.setdefault(device.nodes["b"], device)

    # Isolated p-wells and their deep n-wells
    for well, device in pwells.items():
        if well not in wells:
            raise NetlistError(f"{netlist}: {device.path} sits in the isolated p-well {well} "
                               f"and no deep n-well is given for it")
    unused = [well for well in wells if well not in pwells]
    if unused:
        raise NetlistError(f"{netlist}: no NMOS sits in the p-well {', '.join(unused)} "
                           f"given a deep n-well")
    deep_nwells = dict.fromkeys(wells[well] for well in pwells)

    # Wells, once each
    for well in nwells:
        pairs += [Pair(well, rating, {"nw": well, "sub": substrate})
                  for rating in ratings_of("nwell")]
    for well in pwells:
        pairs += [Pair(well, rating, {"pw": well, "dnw": wells[well]})
                  for rating in ratings_of("pwell")]
    for deep in deep_nwells:
        pairs += [Pair(deep, rating, {"dnw": deep, "sub": substrate})
                  for rating in ratings_of("deep_nwell")]
    return tuple(pairs)


# --------------------------------------------------------------------------
# Control lines
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Measure:
    kind:    str
    item:    int
    window:  int
    extreme: str = ""


@dataclass(frozen=True)
class Probe:
    netlist:       Path
    devices:       tuple
    pairs:         tuple
    junctions:     tuple
    windows:       tuple
    save_lines:    tuple
    control_lines: tuple
    measures:      dict


def _voltage(node):
    if node == "0":
        return "0"
    if not NODE.match(node):
        raise NetlistError(f"node {node} cannot be written in an ngspice expression")
    return f"v({node})"


def _expression(pair):
    """ngspice expression of a pair's signed voltage, elementwise."""
    terms = []
    for text in pair.rating.voltage.split(" - "):
        match = TERM.match(text)
        if match.group(4):
            terms.append(_voltage(pair.nodes[match.group(4)]))
            continue
        a = _voltage(pair.nodes[match.group(2)])
        b = _voltage(pair.nodes[match.group(3)])
        sign = "-" if match.group(1) == "min" else "+"
        terms.append(f"(({a})+({b}){sign}abs(({a})-({b})))/2")
    expression = f"({terms[0]}) - ({terms[1]})"

    # A pair with both ends on ground gives a scalar, on which meas prints
    # 0 without complaint, so it is kept as a vector on the time axis
    if "v(" not in expression:
        expression += " + 0*time"
    return expression


def _junction_vectors(device):
    inner = f"@m.{device.path}.{JUNCTION_DEVICES[device.model]}"
    return f"{inner}[ibs]", f"{inner}[ibd]"


def _window_value(end):
    if isinstance(end, str):
        return VARIABLE.match(end).group(1).lower()
    return repr(float(end))


def probe(netlist, cell, instance, ports, windows, wells=None, substrate=SUBSTRATE, others=()):
    """Pairs, save lines and control lines of the SOA figure of one cell.

    `others` holds more cells of the same bench as (netlist, cell, instance,
    ports), scored together with the first.
    """
    netlist = Path(netlist)
    devices = flatten_cell(netlist, cell, instance, ports)
    for other in others:
        devices += flatten_cell(Path(other[0]), *other[1:])
    pairs = pairs_of(devices, wells, substrate, netlist)
    junctions = tuple(device for device in devices if device.model in JUNCTION_DEVICES)

    windows = tuple(windows)
    if not windows:
        raise ValueError("the SOA figure needs at least one window")
    for window in windows:
        _check_window(window)
    names = [window.name for window in windows]
    if len(set(names)) != len(names):
        raise ValueError(f"window names repeat: {', '.join(names)}")

    # Saved vectors
    # Device currents are kept only if saved before the tran, and a save of
    # them alone would drop the node voltages
    save_lines = ["save all"]
    for device in junctions:
        save_lines.append("save " + " ".join(_junction_vectors(device)))

    # Window ends and the end of the run
    # ngspice substitutes $&name with six significant digits, which moves a
    # window end by at most 0.5 ns on a 400 us run. The ends are printed in
    # full for the check against the end of the run.
    lines = ["* SOA figure, cacboost.soa", "let soa_stop = vecmax(time)", "print soa_stop"]
    measures = {"soa_stop": Measure("stop", 0, -1)}
    for index, window in enumerate(windows):
        lines += [f"let soa_from{index} = {_window_value(window.begin)}",
                  f"let soa_to{index} = {_window_value(window.end)}",
                  f"print soa_from{index}",
                  f"print soa_to{index}"]
        measures[f"soa_from{index}"] = Measure("from", 0, index)
        measures[f"soa_to{index}"] = Measure("to", 0, index)

    # Pair extremes
    # Each pair vector is dropped after its measures, which keeps a run of
    # some 250 pairs at one vector's memory
    for item, pair in enumerate(pairs):
        vector = f"soa{item}"
        lines.append(f"let {vector} = {_expression(pair)}")
        for index in range(len(windows)):
            for extreme in pair.extremes:
                name = f"soa{item}_{index}_{extreme}"
                lines.append(f"meas tran {name} {extreme} {vector} "
                             f"from=$&soa_from{index} to=$&soa_to{index}")
                measures[name] = Measure("pair", item, index, extreme)
        lines.append(f"unlet {vector}")

    # Forward junction charge
    # BSIM4 gives ibs and ibd positive for a forward junction in both NMOS
    # and PMOS, so the forward part is the positive part of each
    for item, device in enumerate(junctions):
        vector = f"soaq{item}"
        parts = [f"(abs({current})+{current})/2" for current in _junction_vectors(device)]
        lines.append(f"let {vector} = {' + '.join(parts)}")
        for index in range(len(windows)):
            name = f"soaq{item}_{index}"
            lines.append(f"meas tran {name} integ {vector} "
                         f"from=$&soa_from{index} to=$&soa_to{index}")
            measures[name] = Measure("charge", item, index)
        lines.append(f"unlet {vector}")

    return Probe(netlist=netlist, devices=devices, pairs=pairs, junctions=junctions,
                 windows=windows, save_lines=tuple(save_lines), control_lines=tuple(lines),
                 measures=measures)


# --------------------------------------------------------------------------
# Reading the printed figures
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Margin:
    value:        float
    device:       str
    model:        str
    pair:         str
    rating_class: str
    seen:         float
    time:         float | None
    window:       str


@dataclass(frozen=True)
class Charge:
    value:      float
    per_period: bool
    device:     str | None
    share:      float
    window:     str


@dataclass(frozen=True)
class Figures:
    window:         str
    soa_margin_v:   float
    worst:          Margin
    classes:        dict
    forward_bias_v: float | None
    forward:        Margin | None
    charge:         Charge
    margins:        tuple


LINE   = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S*)(.*)$", re.I)
AT     = re.compile(r"^\s*at\s*=\s*(\S+)", re.I)
FAILED = re.compile(r"\bfailed\b", re.I)
ERROR  = re.compile(r"^\s*error\b", re.I)
NAME   = re.compile(r"\bsoa[a-z0-9_]*", re.I)

# Relative slack on a window end against the end of the run, for the
# seven digits that print gives
END_SLACK = 1e-6


def _printed(probe, log):
    """Value and time of every expected measure, each printed exactly once."""
    path = Path(log)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SimulationError(f"cannot read the ngspice log {path}: {error}") from None

    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        named = [name.lower() for name in NAME.findall(line) if name.lower() in probe.measures]
        if ERROR.match(line) or (named and FAILED.search(line)):
            raise SimulationError(f"{path}:{number}: ngspice reported {line.strip()!r}")
        match = LINE.match(line)
        if not match or match.group(1).lower() not in probe.measures:
            continue
        name = match.group(1).lower()
        if name in found:
            raise SimulationError(f"{path}:{number}: measure {name} printed a second time")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{path}:{number}: measure {name} printed as "
                                  f"{line.strip()!r}, not a number") from None
        time = None
        if probe.measures[name].extreme:
            at = AT.match(match.group(3))
            try:
                time = float(at.group(1)) if at else None
            except ValueError:
                time = None
            if time is None:
                raise SimulationError(f"{path}:{number}: measure {name} printed without a "
                                      f"time, {line.strip()!r}")
        if not math.isfinite(value):
            raise SimulationError(f"{path}:{number}: measure {name} printed as {value}")
        found[name] = (value, time)

    missing = [name for name in probe.measures if name not in found]
    if missing:
        raise SimulationError(f"{path}: {len(missing)} SOA measures not printed, "
                              f"first {missing[0]}")
    return found


def _window_span(probe, found, index, log):
    """Begin and end of a window as the run printed them, checked against the run."""
    window = probe.windows[index]
    begin = found[f"soa_from{index}"][0]
    end = found[f"soa_to{index}"][0]
    stop = found["soa_stop"][0]

    # meas prints 0 for a window reversed or past the run instead of failing
    if not 0 <= begin < end:
        raise SimulationError(f"{log}: window {window.name} runs from {begin:g} s "
                              f"to {end:g} s")
    if end > stop * (1 + END_SLACK):
        raise SimulationError(f"{log}: window {window.name} ends at {end:g} s, "
                              f"after the run's end at {stop:g} s")
    return begin, end


def _least(margins):
    least = None
    for margin in margins:
        if least is None or margin.value < least.value:
            least = margin
    return least


def _greatest(entries):
    greatest = None
    for entry in entries:
        if greatest is None or entry.value > greatest.value:
            greatest = entry
    return greatest


def read_figures(probe, log):
    """Figures of every window from the ngspice output of a run, by window name."""
    found = _printed(probe, log)
    figures = {}
    for index, window in enumerate(probe.windows):
        begin, end = _window_span(probe, found, index, log)

        # Pair margins and forward bias
        margins, forwards = [], []
        for item, pair in enumerate(probe.pairs):
            extremes = {extreme: found[f"soa{item}_{index}_{extreme}"]
                        for extreme in pair.extremes}
            lowest = extremes.get("min", (None, None))[0]
            highest = extremes.get("max", (None, None))[0]
            value, extreme = pair.margin(lowest, highest)
            margins.append(Margin(value, pair.device, pair.model, pair.name,
                                  pair.rating_class, *extremes[extreme], window.name))
            if pair.rating_class == "body":
                value, extreme = pair.forward(lowest, highest)
                forwards.append(Margin(value, pair.device, pair.model, pair.name,
                                       "body", *extremes[extreme], window.name))

        # Forward junction charge
        charges = [(found[f"soaq{item}_{index}"][0], device.path)
                   for item, device in enumerate(probe.junctions)]
        total = sum(charge for charge, _ in charges)
        device, share = None, 0.0
        if total > 0:
            largest, device = max(charges, key=lambda entry: entry[0])
            share = largest / total
        if window.period is not None:
            total = total / (end - begin) * window.period

        worst = _least(margins)
        forward = _greatest(forwards)
        figures[window.name] = Figures(
            window=window.name,
            soa_margin_v=worst.value,
            worst=worst,
            classes={name: _least(m for m in margins if m.rating_class == name)
                     for name in CLASSES},
            forward_bias_v=forward.value if forward else None,
            forward=forward,
            charge=Charge(total, window.period is not None, device, share, window.name),
            margins=tuple(margins))
    return figures


def combine(figures, name="all"):
    """Figures of several windows together, the least margin and the greatest
    forward bias and charge over them.

    The margins of the result keep the least margin of each pair over the
    windows. Charges per period and over a window are compared as printed.
    """
    figures = list(figures.values()) if isinstance(figures, dict) else list(figures)
    if not figures:
        raise ValueError("no window figures to combine")
    margins = []
    for column in zip(*(entry.margins for entry in figures)):
        margins.append(_least(column))
    worst = _least(entry.worst for entry in figures)
    forwards = [entry.forward for entry in figures if entry.forward is not None]
    forward = _greatest(forwards)
    return Figures(
        window=name,
        soa_margin_v=worst.value,
        worst=worst,
        classes={group: _least(entry.classes[group] for entry in figures
                               if entry.classes[group] is not None)
                 for group in CLASSES},
        forward_bias_v=forward.value if forward else None,
        forward=forward,
        charge=_greatest(entry.charge for entry in figures),
        margins=tuple(margins))


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

def _time_text(time):
    return "" if time is None else f" at {time * 1e6:.4g} us"


def _rows(figures):
    rows = []
    for entry in figures:
        listed = [("soa_margin_v", entry.worst)]
        listed += [(group, entry.classes[group]) for group in CLASSES]
        listed.append(("forward bias", entry.forward))
        for label, margin in listed:
            if margin is None:
                rows.append((entry.window, label, "", "no device", ""))
                continue
            rows.append((entry.window, label, f"{margin.value:+.3f} V", margin.device,
                         f"{margin.pair}{_time_text(margin.time)}"))
        charge = entry.charge
        unit = "C/period" if charge.per_period else "C"
        if charge.device is None:
            rows.append((entry.window, "forward charge", f"{charge.value:.3g} {unit}",
                         "no forward junction", ""))
        else:
            rows.append((entry.window, "forward charge", f"{charge.value:.3g} {unit}",
                         charge.device, f"{charge.share:.0%} of the charge"))
    return rows


def table(figures, style="text"):
    """A table of the figures of one run, a row for each window and figure."""
    figures = list(figures.values()) if isinstance(figures, dict) else list(figures)
    if style not in ("text", "rst"):
        raise ValueError(f"table style {style!r} is neither text nor rst")
    header = ("window", "figure", "value", "device", "pair or share")
    rows = [header] + _rows(figures)
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    if style == "text":
        return "\n".join([line(header), line(["-" * width for width in widths])]
                         + [line(row) for row in rows[1:]]) + "\n"
    rule = line(["=" * width for width in widths])
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows[1:]]
                     + [rule]) + "\n"
