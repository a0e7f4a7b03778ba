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


# Nominal MIM density and edge growth of the kit model (sw_cap_mim_ca,
# sw_cap_mim_dw in parameters_cap_nom.spice)
MIM_AREA_CAPACITANCE = 2.0e-15
MIM_EDGE_GROWTH      = 0.15

PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
PASSIVES     = ("nom", "low", "high")
WELL_SCHEMES = ("fixed", "switched")
STARTS       = ("regulation", "rest")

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


# --------------------------------------------------------------------------
# Stage chain testbench
# --------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class StageBench:
    stages:             int    = 3
    corner:             Corner = Corner()
    frequency:          float  = 8e6
    edge:               float  = 5e-9
    load:               float  = 20e-6
    output_capacitance: float  = 40e-12
    divider:            float  = 4.5e6
    bleeder:            float  = 50e6
    wells:              str    = "fixed"
    start:              str    = "regulation"
    clock_start:        float  = 0.0
    stop:               float  = 12e-6
    start_outputs:      tuple  = ()
    output_windows:     tuple  = ()
    body_windows:       tuple  = ()
    start_values:       bool   = False

    @property
    def period(self):
        return 1.0 / self.frequency

    def check(self):
        self.corner.check()
        if self.stages < 1:
            raise NetlistError("a chain needs at least one stage")
        if self.wells not in WELL_SCHEMES:
            raise NetlistError(f"wells must be one of {', '.join(WELL_SCHEMES)}")
        if self.start not in STARTS:
            raise NetlistError(f"start must be one of {', '.join(STARTS)}")
        if not 0 < 2 * self.edge < self.period:
            raise NetlistError("each clock edge must be shorter than half a period")
        if self.start_outputs and len(self.start_outputs) != self.stages:
            raise NetlistError("start_outputs needs one voltage per stage")
        if self.start == "rest" and self.start_outputs:
            raise NetlistError("a start from rest takes no initial conditions")
        for window in list(self.output_windows) + [w[1:] for w in self.body_windows]:
            if not 0 <= window[0] < window[1] <= self.stop:
                raise NetlistError(f"window {window} lies outside 0 to {self.stop}")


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


def _auxiliary(name, drain, gate, source, body, kind):
    model = "nfet" if kind == "n" else "pfet"
    area = AUXILIARY_WIDTH * DIFFUSION_EXTENT
    perimeter = 2 * (AUXILIARY_WIDTH + DIFFUSION_EXTENT)
    squares = DIFFUSION_EXTENT / AUXILIARY_WIDTH
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model}_g5v0d10v5 "
            f"L={AUXILIARY_LENGTH} W={AUXILIARY_WIDTH} nf=1 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} "
            f"nrd={squares:.4g} nrs={squares:.4g}")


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
    if bench.start == "rest":
        phase2 = f"PULSE(0 {vdd:g} {start + period / 2:.6g} {timing}"
    else:
        phase2 = f"PULSE({vdd:g} 0 {start:.6g} {timing}"
    return [f"VDD     vdd    0  {vdd:g}",
            f"VPHASE1 phase1 0  PULSE(0 {vdd:g} {start:.6g} {timing}",
            f"VPHASE2 phase2 0  {phase2}"]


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

    lines = [f"* pump_stage chain, {bench.stages} stages, {bench.wells} wells, "
             f"start from {bench.start}"]
    lines += model_lines(bench.corner)
    lines += [f".include {cells.resolve()}",
              f".temp {bench.corner.temp:g}",
              ""]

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
            lines.append(_auxiliary("X" + label.upper(), drain, gate, well, well, kind))
    lines.append("")

    # Output capacitor and load
    # A series MIM pair like the stage capacitors, its middle node held by a
    # divider stand-in of two equal halves
    side = math.sqrt(2 * bench.output_capacitance / MIM_AREA_CAPACITANCE) - MIM_EDGE_GROWTH
    lines += [f"XCOUT2  vout mout sky130_fd_pr__cap_mim_m3_2 W={side:.4f} L={side:.4f}",
              f"XCOUT1  mout 0    sky130_fd_pr__cap_mim_m3_1 W={side:.4f} L={side:.4f}",
              f"RDIVTOP vout mout {bench.divider:.6g}",
              f"RDIVBOT mout 0    {bench.divider:.6g}",
              f"ILOAD   vout 0    {bench.load:.6g}",
              ""]

    # Initial conditions near regulation
    if bench.start == "regulation":
        lines += _initial_conditions(bench, stage, stage_nodes) + [""]

    # Figures
    figure_lines, measures = _figure_lines(bench, stage_nodes, devices)
    lines += figure_lines

    lines += ["",
              f".tran {bench.period / 20:.6g} {bench.stop:.6g}",
              ".control",
              "set num_threads=1",
              ".endc",
              ".end"]
    return Deck("\n".join(lines) + "\n", measures, stage_nodes, devices)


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
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I)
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
