# --------------------------------------------------------------------------
# netlists.py    generated pump netlists and their ngspice testbenches
# --------------------------------------------------------------------------

import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import tomllib

from cacboost.schematic import NetlistError, read_cell

ROOT          = pathlib.Path(__file__).resolve().parent.parent
STAGE_NETLIST = ROOT / "build" / "xschem" / "pump_stage.spice"
STAGE_PORTS   = ("IN", "OUT", "CKA", "CKB", "MA", "MB", "PW", "NW", "VSS")
RUNS          = ROOT / "build" / "sim"
LIMITS        = ROOT / "signoff" / "pump.limits.toml"


# Averaging window of the boost peak row
PEAK_WINDOW = 50e-9

# Nominal MIM density and edge growth of the kit model (sw_cap_mim_ca,
# sw_cap_mim_dw in parameters_cap_nom.spice)
MIM_AREA_CAPACITANCE = 2.0e-15
MIM_EDGE_GROWTH      = 0.15

PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
PASSIVES     = ("nom", "low", "high")
WELL_SCHEMES = ("fixed", "switched")
STARTS       = ("regulation", "rest", "precharged")

# Auxiliary well switches, small against the stage devices, with the
# diffusion extent that the schematic uses for ad, as, pd and ps
AUXILIARY_WIDTH  = 1.0
AUXILIARY_LENGTH = 0.5
DIFFUSION_EXTENT = 0.29


class SimulationError(Exception):
    """An ngspice run that did not finish with every figure printed."""


# --------------------------------------------------------------------------
# Schematic netlist
# --------------------------------------------------------------------------

# Stage devices the bench and the hand calculations rely on
STAGE_DEVICES = (("MN1", "nfet_g5v0d10v5"), ("MN2", "nfet_g5v0d10v5"),
                 ("MP1", "pfet_g5v0d10v5"), ("MP2", "pfet_g5v0d10v5"),
                 ("CA1", "cap_mim_m3_1"),   ("CA2", "cap_mim_m3_2"),
                 ("CB1", "cap_mim_m3_1"),   ("CB2", "cap_mim_m3_2"))


def mim_capacitance(device):
    """Nominal capacitance of a kit MIM instance from its drawn W and L."""
    return (MIM_AREA_CAPACITANCE * (device.w + MIM_EDGE_GROWTH)
            * (device.l + MIM_EDGE_GROWTH))


def pair_capacitance(stage, branch):
    """Series capacitance of one stage capacitor (branch A or B)."""
    top    = stage.device(f"C{branch}2")
    bottom = stage.device(f"C{branch}1")
    return 1.0 / (1.0 / mim_capacitance(top) + 1.0 / mim_capacitance(bottom))


def read_stage(path=STAGE_NETLIST):
    """The pump_stage subcircuit written by xschem, checked for the bench."""
    stage = read_cell(path, "pump_stage")
    if tuple(stage.ports) != STAGE_PORTS:
        raise NetlistError(f"{path}: pump_stage ports are {' '.join(stage.ports)}, "
                           f"expected {' '.join(STAGE_PORTS)}")
    for name, model in STAGE_DEVICES:
        if stage.device(name).model != model:
            raise NetlistError(f"{path}: {name} is {stage.device(name).model}, "
                               f"expected {model}")
    return stage


# --------------------------------------------------------------------------
# Corners and kit models
# --------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    process: str   = "tt"
    vdd:     float = 3.3
    temp:    float = 27.0
    res:     str   = "nom"
    cap:     str   = "nom"

    def check(self):
        if self.process not in PROCESSES:
            raise NetlistError(f"process {self.process!r} is not one of "
                               f"{', '.join(PROCESSES)}")
        if self.res not in PASSIVES or self.cap not in PASSIVES:
            raise NetlistError(f"res and cap must be one of {', '.join(PASSIVES)}")
        if (self.res == "nom") != (self.cap == "nom"):
            raise NetlistError("the kit pairs res and cap corners: both nom, "
                               "or both low or high")


def lock_corners(path=LIMITS):
    """The corners of the locked specification, by name."""
    try:
        table = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NetlistError(f"cannot read the corners of {path}: {error}") from None
    corners = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "nom"), entry.get("cap", "nom"))
        except KeyError as error:
            raise NetlistError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from None
        corner.check()
        corners[entry["name"]] = corner
    if not corners:
        raise NetlistError(f"{path} names no corner")
    return corners


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NetlistError("PDK_ROOT is not set")
    combined = pathlib.Path(pdk) / "sky130A" / "libs.tech" / "combined"
    if not (combined / "sky130.lib.spice").is_file():
        raise NetlistError(f"kit library {combined / 'sky130.lib.spice'} not found")
    return combined


def _library_section(combined, name):
    """Lines of one section of the kit library, with absolute includes."""
    text = (combined / "sky130.lib.spice").read_text()
    match = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl\s+{name}\s*$", text,
                      re.M | re.S | re.I)
    if not match:
        raise NetlistError(f"kit library has no section {name}")
    lines = []
    for line in match.group(1).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip('"')
            line = f".include {combined / name}"
        lines.append(line)
    return lines


def model_lines(corner):
    """Model selection of a corner from the kit's combined library."""
    # A .lib line on sky130.lib.spice took about 4 s longer a run than the
    # same section's lines written out, with the same result, so the
    # section's lines are written out.
    corner.check()
    combined = kit_root()
    if corner.res == "nom":
        return _library_section(combined, corner.process)
    if corner.process == "tt":
        return _library_section(combined, corner.res[0] + corner.cap[0])

    # The library has no section for a fast or slow process with
    # non-nominal passives, so the process section takes the passive files
    # of the tt section that has them
    passives = _library_section(combined, corner.res[0] + corner.cap[0])
    lines = []
    for line in _library_section(combined, corner.process):
        if re.search(r"parameters_(res|cap)_nom|res_typical__cap_typical", line):
            continue
        lines.append(line)
        if "parameters_fet_" in line or "specialized_cells" in line:
            kind = "parameters_(res|cap)_" if "parameters_fet_" in line else "rescap/"
            lines += [entry for entry in passives if re.search(kind, entry)]
    return lines


def deck_head(title, corner):
    """Title, kit models and temperature of a deck at one corner."""
    return [f"* {title}"] + model_lines(corner) + [f".temp {corner.temp:g}"]


# --------------------------------------------------------------------------
# Stage chain testbench
# --------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class ClockedBench:
    stages:             int    = 3
    corner:             Corner = Corner()
    frequency:          float  = 8e6
    edge:               float  = 5e-9
    load:               float  = 20e-6
    output_capacitance: float  = 40e-12
    divider:            float  = 4.5e6
    start:              str    = "regulation"
    clock_start:        float  = 0.0
    stop:               float  = 12e-6
    output_windows:     tuple  = ()
    supply_window:      tuple  = ()
    peak:               bool   = False
    settle_window:      tuple  = ()
    record_step:        float  = 0.2e-9

    @property
    def period(self):
        return 1.0 / self.frequency

    def windows(self):
        return (list(self.output_windows) + [window for window in (self.supply_window,
                                                                     self.settle_window) if window])

    def check(self):
        self.corner.check()
        if self.stages < 1:
            raise NetlistError("a chain needs at least one stage")
        if self.start not in STARTS:
            raise NetlistError(f"start must be one of {', '.join(STARTS)}")
        if not 0 < 2 * self.edge < self.period:
            raise NetlistError("each clock edge must be shorter than half a period")
        if self.peak and self.stop - self.clock_start < PEAK_WINDOW:
            raise NetlistError(f"the boost from {self.clock_start:g} s to {self.stop:g} s is "
                               f"shorter than the {PEAK_WINDOW:g} s peak window")
        if not 0 < self.record_step <= PEAK_WINDOW / 10:
            raise NetlistError(f"record_step must lie above 0 and at most a tenth of the "
                               f"{PEAK_WINDOW:g} s window")
        for window in self.windows():
            if not 0 <= window[0] < window[1] <= self.stop:
                raise NetlistError(f"window {window} lies outside 0 to {self.stop}")


@dataclasses.dataclass(frozen=True)
class StageBench(ClockedBench):
    bleeder:            float  = 50e6
    wells:              str    = "fixed"
    start_outputs:      tuple  = ()
    body_windows:       tuple  = ()
    start_values:       bool   = False

    def windows(self):
        return super().windows() + [window[1:] for window in self.body_windows]

    def check(self):
        super().check()
        if self.wells not in WELL_SCHEMES:
            raise NetlistError(f"wells must be one of {', '.join(WELL_SCHEMES)}")
        if self.start_outputs and len(self.start_outputs) != self.stages:
            raise NetlistError("start_outputs needs one voltage per stage")
        if self.start != "regulation" and self.start_outputs:
            raise NetlistError(f"a start {self.start} takes no initial conditions")


@dataclasses.dataclass(frozen=True)
class Deck:
    text:     str
    measures: tuple = ()
    stages:   tuple = ()
    devices:  tuple = ()


def _stage_nodes(bench, k):
    """Bench nodes of stage k, counted from 1."""
    last = bench.stages
    nodes = {
        "IN":  "vdd" if k == 1 else f"out{k - 1}",
        "OUT": "vout" if k == last else f"out{k}",
        "CKA": "phase1" if k % 2 else "phase2",
        "CKB": "phase2" if k % 2 else "phase1",
        "MA":  f"ma{k}",
        "MB":  f"mb{k}",
        "VSS": "0",
        "A":   f"x{k}.a",
        "B":   f"x{k}.b",
    }
    if bench.wells == "switched":
        nodes["PW"] = f"pw{k}"
        nodes["NW"] = f"nw{k}"
    else:
        # Wells one stage away: p-well on the input of stage k-1, n-well on
        # the output of stage k+1, and the last n-well on its own switch
        nodes["PW"] = {1: "0", 2: "vdd"}.get(k, f"out{k - 2}")
        if k == last:
            nodes["NW"] = f"nw{k}"
        else:
            nodes["NW"] = "vout" if k + 1 == last else f"out{k + 1}"
    return nodes


def _estimated_outputs(bench, stage):
    """Stage outputs near regulation, for the initial conditions."""
    vdd = bench.corner.vdd
    capacitance = pair_capacitance(stage, "A")
    ideal = (bench.stages + 1) * vdd
    current = bench.load + ideal / (2 * bench.divider)
    droop = current / (2 * bench.frequency * capacitance)
    return tuple(vdd + k * (vdd - droop) for k in range(1, bench.stages + 1))


def mos_line(name, drain, gate, source, body, kind, width, length, fingers=1):
    """A g5v0d10v5 instance with the diffusion sizes that xschem writes for it."""
    model = "nfet" if kind == "n" else "pfet"
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    extent = DIFFUSION_EXTENT
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model}_g5v0d10v5 "
            f"L={length:g} W={width:g} nf={fingers} "
            f"ad={drains * finger * extent:.6g} as={sources * finger * extent:.6g} "
            f"pd={2 * drains * (finger + extent):.6g} ps={2 * sources * (finger + extent):.6g} "
            f"nrd={extent / width:.6g} nrs={extent / width:.6g}")


def _well_switches(bench, k, nodes):
    """Cross-coupled pairs that take a well to the higher or lower of A and B."""
    switches = []
    if bench.wells == "switched" or k == bench.stages:
        switches += [(f"nwa{k}", "p", nodes["A"], nodes["B"], nodes["NW"]),
                     (f"nwb{k}", "p", nodes["B"], nodes["A"], nodes["NW"])]
    if bench.wells == "switched":
        switches += [(f"pwa{k}", "n", nodes["A"], nodes["B"], nodes["PW"]),
                     (f"pwb{k}", "n", nodes["B"], nodes["A"], nodes["PW"])]
    return switches


def _body_devices(bench, stage_nodes):
    """Every MOS of the bench as (label, kind, drain, source, body)."""
    devices = []
    for k, nodes in enumerate(stage_nodes, start=1):
        devices += [(f"x{k}_mn1", "n", nodes["A"], nodes["IN"],  nodes["PW"]),
                    (f"x{k}_mn2", "n", nodes["B"], nodes["IN"],  nodes["PW"]),
                    (f"x{k}_mp1", "p", nodes["A"], nodes["OUT"], nodes["NW"]),
                    (f"x{k}_mp2", "p", nodes["B"], nodes["OUT"], nodes["NW"])]
        devices += [(label, kind, drain, well, well)
                    for label, kind, drain, _, well in _well_switches(bench, k, nodes)]
    return tuple(devices)


def _clock_lines(bench):
    # From rest both phases stay low until clock_start, and phase 2 first
    # rises half a period later. Near regulation phase 2 starts high.
    vdd = bench.corner.vdd
    period = bench.period
    start = bench.clock_start
    timing = (f"{bench.edge:.6g} {bench.edge:.6g} {period / 2 - bench.edge:.6g} "
              f"{period:.6g})")
    if bench.start == "regulation":
        phase2 = f"PULSE({vdd:g} 0 {start:.6g} {timing}"
    else:
        phase2 = f"PULSE(0 {vdd:g} {start + period / 2:.6g} {timing}"
    return [f"VDD     vdd    0  {vdd:g}",
            f"VPHASE1 phase1 0  PULSE(0 {vdd:g} {start:.6g} {timing}",
            f"VPHASE2 phase2 0  {phase2}"]


def _supply_lines(bench):
    return supply_lines(bench.period, bench.clock_start, bench.start == "regulation")


def supply_lines(period, start, regulation, pin="VDD"):
    """Supply current isup as the pin with CMOS drivers on VDD would carry it.

    A driver's pull-up carries its phase current, either way, from the start
    of each rising edge to the start of the next falling edge; the pull-down
    carries it to VSS the rest of the time. The indicators up1 and up2 mark
    the pull-up intervals of the sources VPHASE1 and VPHASE2. Phase 1 rises
    at `start`; phase 2 falls then near regulation, or rises half a period
    later from rest.
    """
    width = f"1e-12 1e-12 {period / 2 - 1e-12:.6g} {period:.6g})"
    if regulation:
        second = f"PULSE(1 0 {start:.6g} {width}"
    else:
        second = f"PULSE(0 1 {start + period / 2:.6g} {width}"
    drawn = f"-i({pin}) " if pin else ""
    return [f"VUP1    up1    0  PULSE(0 1 {start:.6g} {width}",
            f"VUP2    up2    0  {second}",
            f"BSUP    isup   0  V = {drawn}- i(VPHASE1) * v(up1) - i(VPHASE2) * v(up2)"]


def peak_lines(vector, step, record, window=PEAK_WINDOW, name="idd_peak"):
    """ngspice control lines that print the largest `window` mean of `vector`.

    The vector is put on a uniform grid of `step`, integrated, and each
    window's charge taken as the difference of two shifted copies. Current
    of either sign counts with its sign. `record` is the simulated time.
    """
    if not re.fullmatch(r"[a-z][a-z0-9_]*(\([a-z0-9_.]+\))?", vector, re.I):
        raise NetlistError(f"peak measure: {vector!r} is not an ngspice vector name")
    if not 0 < step <= window / 10:
        raise NetlistError(f"peak measure: step {step!r} must lie above 0 and at most "
                           f"a tenth of the {window:g} s window")
    if not record >= window:
        raise NetlistError(f"peak measure: a record of {record:g} s is shorter than the "
                           f"{window:g} s window")
    shift = int(round(window / step))
    return [f"linearize {vector}",
            f"let peak_charge = integ({vector})",
            f"let peak_last = length(peak_charge) - 1",
            f"let peak_late = peak_charge[{shift},peak_last]",
            f"let peak_early = peak_charge[0,peak_last-{shift}]",
            f"let peak_mean = (peak_late - peak_early) / {shift * step:.6g}",
            f"let {name} = vecmax(peak_mean)",
            f"print {name}"]


def t90_lines(start, window, share=0.9):
    """ngspice control lines for the time from `start` to `share` of the settled output."""
    begin, end = window
    return [f"meas tran vout_settled avg v(vout) from={begin:.6g} to={end:.6g}",
            f"let t90_level = {share:g} * vout_settled",
            "meas tran t90_cross when v(vout)=$&t90_level rise=1",
            f"let t90 = t90_cross - {start:.6g}",
            "print t90"]


def _initial_conditions(bench, stage, stage_nodes):
    # Stage outputs and both top nodes are set. The middle nodes are left to
    # the operating point, which puts them at their share through the
    # bleeder stand-ins.
    vdd = bench.corner.vdd
    outputs = bench.start_outputs or _estimated_outputs(bench, stage)
    values = {}
    for k, nodes in enumerate(stage_nodes, start=1):
        low  = vdd if k == 1 else outputs[k - 2]
        high = outputs[k - 1]
        on_phase1 = "A" if nodes["CKA"] == "phase1" else "B"
        on_phase2 = "B" if on_phase1 == "A" else "A"
        values[nodes["OUT"]]     = high
        values[nodes[on_phase1]] = low
        values[nodes[on_phase2]] = high
    return [".ic " + " ".join(f"v({node})={value:.4f}" for node, value in values.items())]


def _precharge_conditions(bench, stage, stage_nodes):
    # Every top node, stage output and the output at VDD with both phases
    # low, as the precharge bypasses leave them at rest; each series middle
    # node at its share
    vdd = bench.corner.vdd
    values = {"vout": vdd, "mout": vdd / 2}
    for nodes in stage_nodes:
        for branch in "AB":
            top = mim_capacitance(stage.device(f"C{branch}2"))
            bottom = mim_capacitance(stage.device(f"C{branch}1"))
            values[nodes[branch]] = vdd
            values[nodes["M" + branch]] = vdd * top / (top + bottom)
        values[nodes["OUT"]] = vdd
    return [".ic " + " ".join(f"v({node})={value:.4f}" for node, value in values.items())]


def _figure_lines(bench, stage_nodes, devices):
    lines = []
    measures = []

    # Start values
    if bench.start_values:
        probes = ["phase1", "phase2", "vout", "mout"]
        for nodes in stage_nodes:
            probes += [nodes["A"], nodes["B"], nodes["MA"], nodes["MB"], nodes["OUT"]]
        for node in dict.fromkeys(probes):
            name = "start_" + node.replace(".", "_")
            lines.append(f".meas tran {name} find v({node}) at=0")
            measures.append(name)

    # Mean stage outputs
    for index, (begin, end) in enumerate(bench.output_windows):
        for k, nodes in enumerate(stage_nodes, start=1):
            name = f"out{k}_mean_{index}"
            lines.append(f".meas tran {name} avg v({nodes['OUT']}) "
                         f"from={begin:.6g} to={end:.6g}")
            measures.append(name)

    # Body to source, with sign
    # The source is the lower diffusion of an NMOS and the higher of a PMOS
    # at each instant, so each device gets one behavioural probe.
    if bench.body_windows:
        for label, kind, drain, source, body in devices:
            pick = "min" if kind == "n" else "max"
            lines.append(f"BVBS_{label} vbs_{label} 0 "
                         f"V='v({body}) - {pick}(v({drain}), v({source}))'")
        for window, begin, end in bench.body_windows:
            for label, *_ in devices:
                for extreme in ("max", "min"):
                    name = f"vbs_{label}_{window}_{extreme}"
                    lines.append(f".meas tran {name} {extreme} v(vbs_{label}) "
                                 f"from={begin:.6g} to={end:.6g}")
                    measures.append(name)
    return lines, tuple(measures)


def stage_bench(bench=StageBench(), netlist=STAGE_NETLIST, cells=None):
    """ngspice deck of a chain of pump_stage instances.

    The schematic netlist gives the sizes for the start values; `cells`, an
    extracted netlist of the same subcircuit, may stand in for it in the deck.
    """
    bench.check()
    stage = read_stage(netlist)
    cells = pathlib.Path(cells or netlist)
    if not cells.is_file():
        raise NetlistError(f"no cell netlist at {cells}")
    stage_nodes = tuple(_stage_nodes(bench, k) for k in range(1, bench.stages + 1))
    devices = _body_devices(bench, stage_nodes)

    lines = deck_head(f"pump_stage chain, {bench.stages} stages, {bench.wells} wells, "
                      f"start from {bench.start}", bench.corner)
    lines += [f".include {cells.resolve()}", ""]

    # Supply and clock phases
    lines += _clock_lines(bench) + [""]

    # Stage chain
    for k, nodes in enumerate(stage_nodes, start=1):
        ports = " ".join(nodes[port] for port in STAGE_PORTS)
        lines.append(f"X{k} {ports} pump_stage")
    lines.append("")

    # Bleeder stand-ins on the series middle nodes
    for k, nodes in enumerate(stage_nodes, start=1):
        for branch in "AB":
            middle = nodes["M" + branch]
            lines += [f"RTOP{branch}{k} {nodes[branch]} {middle} {bench.bleeder:.6g}",
                      f"RBOT{branch}{k} {middle} {nodes['CK' + branch]} {bench.bleeder:.6g}"]
    lines.append("")

    # Well switches
    for k, nodes in enumerate(stage_nodes, start=1):
        for label, kind, drain, gate, well in _well_switches(bench, k, nodes):
            lines.append(mos_line("X" + label.upper(), drain, gate, well, well, kind,
                                  AUXILIARY_WIDTH, AUXILIARY_LENGTH))
    lines.append("")

    lines += _output_lines(bench)

    # Initial conditions
    if bench.start == "regulation":
        lines += _initial_conditions(bench, stage, stage_nodes) + [""]
    elif bench.start == "precharged":
        lines += _precharge_conditions(bench, stage, stage_nodes) + [""]

    # Figures
    figure_lines, measures = _figure_lines(bench, stage_nodes, devices)
    lines += figure_lines
    analysis, more = _analysis_lines(bench)
    lines += analysis
    return Deck("\n".join(lines) + "\n", measures + more, stage_nodes, devices)


def _output_lines(bench):
    # A series MIM pair like the stage capacitors, its middle node held by a
    # divider stand-in of two equal halves
    side = math.sqrt(2 * bench.output_capacitance / MIM_AREA_CAPACITANCE) - MIM_EDGE_GROWTH
    return [f"XCOUT2  vout mout sky130_fd_pr__cap_mim_m3_2 W={side:.4f} L={side:.4f}",
            f"XCOUT1  mout 0    sky130_fd_pr__cap_mim_m3_1 W={side:.4f} L={side:.4f}",
            f"RDIVTOP vout mout {bench.divider:.6g}",
            f"RDIVBOT mout 0    {bench.divider:.6g}",
            f"ILOAD   vout 0    {bench.load:.6g}",
            ""]


def _analysis_lines(bench):
    """Supply current, the transient and the peak measure of a bench."""
    lines, measures = [], ()
    if bench.supply_window or bench.peak:
        lines += _supply_lines(bench)
    if bench.supply_window:
        begin, end = bench.supply_window
        lines.append(f".meas tran iin avg v(isup) from={begin:.6g} to={end:.6g}")
        measures += ("iin",)

    # The peak and the boost time need the analysis inside the control
    # block, since in batch mode the control lines run before any dot analysis
    lines.append("")
    if bench.peak or bench.settle_window:
        # The record step sets the grid of the peak measure; the largest
        # internal step is held to one edge, which keeps the peak within
        # 0.1 % of a run held to the record step at an eighth of its time
        lines += [".control",
                  "set num_threads=1",
                  f"tran {bench.record_step:.6g} {bench.stop:.6g} 0 {bench.edge:.6g}"]
        if bench.settle_window:
            lines += t90_lines(bench.clock_start, bench.settle_window)
            measures += ("vout_settled", "t90")
        if bench.peak:
            lines += peak_lines("v(isup)", bench.record_step, bench.stop)
            measures += ("idd_peak",)
        lines += [".endc", ".end"]
    else:
        lines += [f".tran {bench.period / 20:.6g} {bench.stop:.6g}",
                  ".control",
                  "set num_threads=1",
                  ".endc",
                  ".end"]
    return lines, measures


# --------------------------------------------------------------------------
# Classic diode chain testbench
# --------------------------------------------------------------------------

# Drop a diode is taken to lose when the start values are estimated
CLASSIC_DROP = 1.0


@dataclasses.dataclass(frozen=True)
class ClassicBench(ClockedBench):
    capacitance:        float  = 2.5e-12
    width:              float  = 8.0
    fingers:            int    = 2
    length:             float  = 0.5

    def check(self):
        super().check()
        if self.start == "rest":
            raise NetlistError("a classic chain starts near regulation or precharged")
        if not self.capacitance > 0:
            raise NetlistError("capacitance must be positive")
        if self.width / self.fingers < 0.42 or self.length < 0.5:
            raise NetlistError("diode devices below the kit's least width or length")


def classic_bench(bench=ClassicBench()):
    """ngspice deck of a classic Dickson chain of diode-connected kit NMOS.

    Each diode's body is on VSS, as in a chain on a common p-substrate, so
    its threshold grows along the chain. Stage capacitors are single
    cap_mim_m3_1 devices; no voltage rating is held in this bench.
    """
    bench.check()
    vdd = bench.corner.vdd
    nodes = ["vdd"] + [f"n{k}" for k in range(1, bench.stages + 1)] + ["vout"]
    side = math.sqrt(bench.capacitance / MIM_AREA_CAPACITANCE) - MIM_EDGE_GROWTH

    lines = deck_head(f"classic Dickson chain, {bench.stages} stages, start {bench.start}",
                      bench.corner)
    lines.append("")
    lines += _clock_lines(bench) + [""]

    # Diodes and stage capacitors
    for k in range(1, bench.stages + 2):
        anode, cathode = nodes[k - 1], nodes[k]
        lines.append(mos_line(f"XD{k}", anode, anode, cathode, "0", "n", bench.width,
                              bench.length, bench.fingers))
    for k in range(1, bench.stages + 1):
        clock = "phase1" if k % 2 else "phase2"
        lines.append(f"XC{k} n{k} {clock} sky130_fd_pr__cap_mim_m3_1 W={side:.4f} L={side:.4f}")
    lines.append("")
    lines += _output_lines(bench)

    # Initial conditions
    if bench.start == "precharged":
        values = {node: vdd for node in nodes[1:]}
    else:
        # Dickson levels with a fixed drop; phase 1 rises at the start, so
        # its nodes start low and the phase 2 nodes high
        current = bench.load + (bench.stages + 1) * vdd / (2 * bench.divider)
        step = vdd - CLASSIC_DROP - current / (bench.frequency * bench.capacitance)
        values = {}
        for k in range(1, bench.stages + 1):
            low = vdd - CLASSIC_DROP + (k - 1) * step
            values[f"n{k}"] = low if k % 2 else low + vdd
        values["vout"] = vdd - CLASSIC_DROP + bench.stages * step
    values["mout"] = values["vout"] / 2
    lines.append(".ic " + " ".join(f"v({node})={value:.4f}" for node, value in values.items()))

    # Figures
    measures = ()
    for index, (begin, end) in enumerate(bench.output_windows):
        name = f"vout_mean_{index}"
        lines.append(f".meas tran {name} avg v(vout) from={begin:.6g} to={end:.6g}")
        measures += (name,)
    analysis, more = _analysis_lines(bench)
    lines += analysis
    return Deck("\n".join(lines) + "\n", measures + more)


# --------------------------------------------------------------------------
# ngspice runs
# --------------------------------------------------------------------------

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed=1
"""

# Guard only; each deck bounds its own simulated time
RUN_TIMEOUT = 600

MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_.]*)\s*=\s*([-+0-9.eE]+)", re.I)


def run_deck(deck, folder=None):
    """Run a deck in its own folder and return its printed figures."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice not found on PATH")
    if folder is None:
        RUNS.mkdir(parents=True, exist_ok=True)
        folder = tempfile.mkdtemp(prefix="stage_bench-", dir=RUNS)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "bench.sp").write_text(deck.text)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", "bench.sp"], cwd=folder,
                                capture_output=True, text=True, env=environment,
                                timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {RUN_TIMEOUT} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "bench.log").write_text(log)

    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}; "
                              f"see {folder / 'bench.log'}")
    # ngspice clamps an index past the end of a vector with only a warning
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I)
              or re.match(r"\s*warning: (upper|lower) limit", line, re.I)
              or "simulation(s) aborted" in line.lower()
              or "timestep too small" in line.lower()]
    if errors:
        raise SimulationError(f"ngspice reported: {errors[0].strip()}; "
                              f"see {folder / 'bench.log'}")

    figures = {}
    for line in result.stdout.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1).lower() in deck.measures:
            figures[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in deck.measures if name not in figures]
    if missing:
        raise SimulationError(f"{len(missing)} figures not printed, first "
                              f"{missing[0]}; see {folder / 'bench.log'}")
    return figures
