# --------------------------------------------------------------------------
# sequence.py    pump core testbench from power-up to off
# --------------------------------------------------------------------------

import dataclasses
import pathlib
import re

from cacboost import netlists, soa
from cacboost.schematic import NetlistError

from pumpbench import junctions

ROOT         = netlists.ROOT
CORE_NETLIST = ROOT / "build" / "xschem" / "pump_core.spice"
WELL_NETLIST = ROOT / "build" / "xschem" / "well_bias.spice"
JUNCTIONS    = ROOT / "build" / "junctions" / "pump_core_junctions.spice"
CORE_PORTS   = ("VDD", "VSS", "PH1", "PH2", "VOUT", "VMID", "OUT1", "OUT2",
                "A1", "B1", "A2", "B2", "A3", "B3",
                "PW1", "PW2", "PW3", "NW1", "NW2", "NW3")
STAGES       = 3

WELL_OPTIONS = ("fixed", "selectors", "envelope", "well_bias")
MODES        = ("power", "boost", "run", "step", "off")
WELL_MODES   = ("power", "wells", "boost", "run", "step", "off")

# Ports of the well-bias cell, xschem/well_bias.sch
WELL_PORTS = ("VDD", "VSS", "EN", "VREF", "VDRV", "OUT1", "OUT2", "VOUT",
              "VMID", "A2", "B2", "A3", "B3", "PW2", "PW3", "NW1", "NW2", "NW3", "WELLS_OK")

# Reference and driver rail of plan section 5.2. With the well-bias cell
# the rail ramps over 10 us from EN, as its reference does (R19), so the
# cell's rail comparator first sees a rail that is not yet good.
VREF      = 1.2
RAIL      = 3.0
RAIL_RAMP = 10e-6

# Well switches of the fixed and selector options, small against the stage
# devices as in the chain benches
SELECTOR_WIDTH  = netlists.AUXILIARY_WIDTH
SELECTOR_LENGTH = netlists.AUXILIARY_LENGTH

# Largest time step. The bench clock's edges are breakpoints of the
# solver, so the step needs no cap at one edge. With well-bias attempt 3 at
# tt, 30 ns gave the figures of a 3 ns cap within 8 mV on VOUT and 41 mV on
# the off-mode margin, in a third of the time
# (doc/records/pump_core_attempt3.rst, section 6).
MAX_STEP = 30e-9

# The envelope wells sit this far beyond their nodes. Held exactly at the
# envelope, the solver's tolerance of some microvolts reads as forward bias.
ENVELOPE_OFFSET = 0.01


# --------------------------------------------------------------------------
# Bench settings
# --------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class SequenceBench:
    corner:          netlists.Corner = netlists.Corner()
    wells:           str             = "fixed"
    swing:           float | None    = None
    power_ramp:      float           = 10e-6
    clock_start:     float           = 12e-6
    boost_frequency: float           = 2e6
    run_frequency:   float           = 8e6
    edge:            float           = 3e-9
    set_point:       float           = 9.0
    run_time:        float           = 20e-6
    step_time:       float           = 20e-6
    load:            float           = 20e-6
    load_edge:       float           = 100e-9
    divider:         float           = 9e6
    boost_allowance: float           = 120e-6
    off_time:        float           = 150e-6
    max_step:        float           = MAX_STEP
    junctions:       pathlib.Path    = JUNCTIONS
    well_netlist:    pathlib.Path    = WELL_NETLIST

    @property
    def amplitude(self):
        """High level of both phases, V."""
        return min(self.corner.vdd, RAIL) if self.swing is None else self.swing

    @property
    def stop(self):
        return (self.clock_start + self.boost_allowance + self.run_time + self.step_time
                + self.off_time)

    @property
    def modes(self):
        """Mode names; only the well-bias cell has a wells phase."""
        return WELL_MODES if self.wells == "well_bias" else MODES

    def check(self):
        self.corner.check()
        if self.wells not in WELL_OPTIONS:
            raise NetlistError(f"wells {self.wells!r} is not one of {', '.join(WELL_OPTIONS)}")
        if not pathlib.Path(self.junctions).is_file():
            raise NetlistError(f"no junction file at {self.junctions}; make junctions "
                               f"writes it from the drawn stage")
        if self.wells == "well_bias" and not pathlib.Path(self.well_netlist).is_file():
            raise NetlistError(f"no well_bias netlist at {self.well_netlist}; make netlists "
                               f"exports it from xschem")
        if self.swing is not None and not 0 < self.swing <= self.corner.vdd:
            raise NetlistError(f"swing {self.swing!r} V must lie above 0 and at most "
                               f"VDD {self.corner.vdd:g} V")
        for name in ("power_ramp", "boost_frequency", "run_frequency", "edge", "set_point",
                     "run_time", "step_time", "load_edge", "divider", "boost_allowance",
                     "off_time", "max_step"):
            if not getattr(self, name) > 0:
                raise NetlistError(f"{name} must be positive, not {getattr(self, name)!r}")
        if not self.load >= 0:
            raise NetlistError(f"load must not be negative, not {self.load!r}")
        if not self.clock_start > self.power_ramp:
            raise NetlistError("the clock must start after the supply ramp")
        fastest = max(self.boost_frequency, self.run_frequency)
        if not 4 * self.edge < 1 / fastest:
            raise NetlistError(f"{self.edge:g} s edges do not fit a {fastest:g} Hz clock")
        if not self.load_edge < self.step_time:
            raise NetlistError("the load edge must be shorter than the step mode")


# --------------------------------------------------------------------------
# Stage nodes and well options
# --------------------------------------------------------------------------

def stage_nodes(k):
    """Bench nodes of stage k, counted from 1."""
    return {"IN":  "vddcore" if k == 1 else f"out{k - 1}",
            "OUT": "vout" if k == STAGES else f"out{k}",
            "A":   f"a{k}",
            "B":   f"b{k}",
            "PW":  f"pw{k}",
            "NW":  f"nw{k}"}


def core_connections(bench):
    """Bench node of each core port."""
    nodes = {"VDD": "vddcore", "VSS": "0", "PH1": "phase1", "PH2": "phase2",
             "VOUT": "vout", "VMID": "vmid", "OUT1": "out1", "OUT2": "out2"}
    for k in range(1, STAGES + 1):
        stage = stage_nodes(k)
        nodes.update({f"A{k}": stage["A"], f"B{k}": stage["B"],
                      f"PW{k}": stage["PW"], f"NW{k}": stage["NW"]})
    if bench.wells == "fixed":
        # One stage away: p-well on the input of stage k-1, n-well on the
        # output of stage k+1, the last n-well on its own selector pair
        nodes.update({"PW1": "0", "PW2": "vddcore", "PW3": "out1",
                      "NW1": "out2", "NW2": "vout"})
    if bench.wells == "well_bias":
        nodes["PW1"] = "0"
    return nodes


def well_bias_connections():
    """Bench node of each well_bias port.

    VDD, OUT1 and OUT2 come through the sense sources of _well_bias_lines.
    """
    nodes = {"VDD": "vddwell", "VSS": "0", "EN": "enable_level", "VREF": "vref",
             "VDRV": "vdrv", "OUT1": "wellout1", "OUT2": "wellout2", "VOUT": "vout",
             "VMID": "vmid", "WELLS_OK": "wells_ok"}
    for port in WELL_PORTS:
        if port not in nodes:
            nodes[port] = stage_nodes(int(port[-1]))[port[:-1]]
    return nodes


def _selector(name, kind, node, other, well):
    return netlists.mos_line(name, node, other, well, well, kind,
                             SELECTOR_WIDTH, SELECTOR_LENGTH)


def well_cell(bench):
    """Subcircuit of the well option's devices and its bench connections.

    The envelope option has no devices and gives None.
    """
    if bench.wells == "envelope":
        return None
    if bench.wells == "fixed":
        ports = ("A3", "B3", "NW3")
        devices = [_selector("XNWA3", "p", "A3", "B3", "NW3"),
                   _selector("XNWB3", "p", "B3", "A3", "NW3")]
    else:
        ports = tuple(f"{node}{k}" for k in range(1, STAGES + 1)
                      for node in ("A", "B", "PW", "NW"))
        devices = []
        for k in range(1, STAGES + 1):
            devices += [_selector(f"XPWA{k}", "n", f"A{k}", f"B{k}", f"PW{k}"),
                        _selector(f"XPWB{k}", "n", f"B{k}", f"A{k}", f"PW{k}"),
                        _selector(f"XNWA{k}", "p", f"A{k}", f"B{k}", f"NW{k}"),
                        _selector(f"XNWB{k}", "p", f"B{k}", f"A{k}", f"NW{k}")]
    name = f"well_{bench.wells}"
    text = "\n".join([f"* {name} generated by pumpbench.sequence.well_cell",
                      f".subckt {name} {' '.join(ports)}", *devices, ".ends"]) + "\n"
    connections = {port: stage_nodes(int(port[-1]))[port[:-1]] for port in ports}
    return name, text, connections


def _envelope_lines():
    # Reference only: ideal sources hold each well just beyond the envelope
    # of the nodes it must not forward bias, which no buildable bias can
    # follow. The p-well's nodes are the NMOS diffusions; its deep n-well
    # sits on the n-well, above every node.
    lines = []
    for k in range(1, STAGES + 1):
        node = stage_nodes(k)
        a, b = f"v({node['A']})", f"v({node['B']})"
        below, above = f"v({node['IN']})", f"v({node['OUT']})"
        lines += [f"BPW{k} {node['PW']} 0 V = min(min({a}, {b}), {below}) "
                  f"- {ENVELOPE_OFFSET:g}",
                  f"BNW{k} {node['NW']} 0 V = max(max({a}, {b}), {above}) + {ENVELOPE_OFFSET:g}"]
    return lines


def deep_wells(connections):
    """Deep n-well node of each isolated p-well node.

    pump_stage ties the deep n-well under its NMOS pair to its n-well
    (layout/pump_stage.py), so the p-well of stage k lies on the n-well bias
    of stage k.
    """
    wells = {}
    for k in range(1, STAGES + 1):
        well = connections[f"PW{k}"]
        if well != "0":
            wells[well] = connections[f"NW{k}"]
    return wells


def junction_lines(bench, connections):
    """The core's well junctions, each deep n-well on its stage's n-well."""
    nodes = ([connections[f"PW{k}"] for k in range(1, STAGES + 1)]
             + [connections[f"NW{k}"] for k in range(1, STAGES + 1)]
             + [connections[f"NW{k}"] for k in range(1, STAGES + 1)] + ["0"])
    return ["* Well junctions of the drawn stage",
            f".include {pathlib.Path(bench.junctions).resolve()}",
            f"XJUNCTIONS {' '.join(nodes)} {junctions.CORE_CELL}", ""]


# --------------------------------------------------------------------------
# Bench clock, load and modes
# --------------------------------------------------------------------------

def _time(value):
    return netlists._time(value)


def _well_bias_lines(bench):
    # EN of the cell is high from the clock start to the off mode, at VDD.
    # The phases wait for WELLS_OK, so the wells phase counts in the boost.
    start = bench.clock_start
    return [
        "* Reference, driver rail, EN and current sense of the well-bias cell",
        f"VREF     vref      0  PWL(0 0 {_time(bench.power_ramp)} {VREF:g})",
        f"VDRV     vdrv      0  PWL(0 0 {_time(start)} 0 {_time(start + RAIL_RAMP)} "
        f"{bench.amplitude:g})",
        "AENABLED [enable_d running_d] enabled_d bench_and",
        "AENLEVEL [enabled_d] [enabled] bench_range",
        "BENABLE  enable_level 0  V = v(vddcore) * v(enabled)",
        "AWELLSOK [wells_ok] [wells_ok_d] bench_wells_ok",
        "AREADY   [enable_d wells_ok_d] ready_d bench_and",
        "VWELLDD  vddcore  vddwell  0",
        "VWELLO1  out1     wellout1 0",
        "VWELLO2  out2     wellout2 0",
        f".model bench_wells_ok   adc_bridge(in_low={bench.corner.vdd / 2:g} "
        f"in_high={bench.corner.vdd / 2:g})",
        ""]


def _stimulus_lines(bench):
    # The clock is digital: an oscillator at twice the clock toggles a flip
    # flop whose outputs are the complementary phases, so a gated clock
    # holds one phase high and the other low, with no gap. Each mode
    # starts from the one before it, since the end of the boost is only
    # known inside the run.
    start = bench.clock_start
    vdd = bench.corner.vdd
    ready = "ready_d" if bench.wells == "well_bias" else "enable_d"
    return [
        "* Supply and enable",
        f"VSUPPLY  vdd       0  PWL(0 0 {_time(bench.power_ramp)} {vdd:g})",
        "VCORE    vdd       vddcore  0",
        f"VENABLE  enable    0  PWL(0 0 {_time(start)} 0 {_time(start + 1e-9)} 1)",
        "VLOGIC   logic     0  1",
        "",
        *(_well_bias_lines(bench) if bench.wells == "well_bias" else []),
        "* Modes",
        "AINPUTS  [enable logic 0] [enable_d one_d zero_d] bench_input",
        "AABOVE   [vout] [above_d] bench_set_point",
        "ABOOSTED above_d zero_d one_d zero_d zero_d boosted_d boosting_d bench_latch",
        "ASTEPPED boosted_d stepped_d bench_run_time",
        "ASTOPPED stepped_d stopped_d bench_step_time",
        "ARUNNING stopped_d running_d bench_inverter",
        "",
        "* Gated clock",
        "AALLOW   [boosted_d above_d] allow_d bench_nand",
        f"ATOGGLE  [{ready} allow_d] toggle_d bench_and",
        "ARANGE   [boosted_d] [range] bench_range",
        "AOSCILLATOR range oscillator_d bench_oscillator",
        "AFLIP    toggle_d oscillator_d zero_d zero_d flip_d flop_d bench_toggle",
        f"APHASE1  [flip_d {ready} running_d] phase1_d bench_and",
        f"APHASE2  [flop_d {ready} running_d] phase2_d bench_and",
        "APHASES  [phase1_d phase2_d] [phase1_drive phase2_drive] bench_phase",
        "VPHASE1  phase1_drive phase1 0",
        "VPHASE2  phase2_drive phase2 0",
        "",
        "* Load step and bench divider",
        "ALOADED  [stepped_d running_d] loaded_d bench_and",
        "ALEVEL   [loaded_d] [load_level] bench_load",
        f"BLOAD    vout 0    I = {bench.load:.6g} * v(load_level)",
        f"RDIVTOP  vout vmid {bench.divider / 2:.6g}",
        f"RDIVBOT  vmid 0    {bench.divider / 2:.6g}",
        "",
        "* Bench logic",
        ".model bench_input      adc_bridge(in_low=0.5 in_high=0.5)",
        f".model bench_set_point  adc_bridge(in_low={bench.set_point:g} "
        f"in_high={bench.set_point:g})",
        ".model bench_latch      d_srlatch",
        f".model bench_run_time   d_buffer(rise_delay={_time(bench.run_time)} fall_delay=1e-12)",
        f".model bench_step_time  d_buffer(rise_delay={_time(bench.step_time)} fall_delay=1e-12)",
        ".model bench_inverter   d_inverter",
        ".model bench_nand       d_nand",
        ".model bench_and        d_and",
        ".model bench_range      dac_bridge(out_low=0 out_high=1 t_rise=1e-8 t_fall=1e-8)",
        f".model bench_oscillator d_osc(cntl_array=[0 1] freq_array=[{2 * bench.boost_frequency:.6g} "
        f"{2 * bench.run_frequency:.6g}] duty_cycle=0.5 init_phase=0)",
        ".model bench_toggle     d_tff",
        f".model bench_phase      dac_bridge(out_low=0 out_high={bench.amplitude:g} "
        f"t_rise={_time(bench.edge)} t_fall={_time(bench.edge)})",
        f".model bench_load       dac_bridge(out_low=0 out_high=1 t_rise={_time(bench.load_edge)} "
        f"t_fall={_time(bench.load_edge)})",
        ""]


def windows(bench):
    """Mode windows; the edges after the boost are ngspice control values."""
    start, stop = bench.clock_start, bench.stop
    boost, run = 1 / bench.boost_frequency, 1 / bench.run_frequency
    if bench.wells != "well_bias":
        return (soa.Window("power", 0.0,             start,             None),
                soa.Window("boost", start,           "$&boost_end",     boost),
                soa.Window("run",   "$&boost_end",   "$&step_start",    run),
                soa.Window("step",  "$&step_start",  "$&off_start",     run),
                soa.Window("off",   "$&off_start",   stop,              None))
    return (soa.Window("power", 0.0,             start,             None),
            soa.Window("wells", start,           "$&wells_end",     None),
            soa.Window("boost", "$&wells_end",   "$&boost_end",     boost),
            soa.Window("run",   "$&boost_end",   "$&step_start",    run),
            soa.Window("step",  "$&step_start",  "$&off_start",     run),
            soa.Window("off",   "$&off_start",   stop,              None))


def window_lengths(bench, figures):
    """Length in s of each mode window, from the printed mode edges."""
    boost_start = figures["wells_end"] if bench.wells == "well_bias" else bench.clock_start
    lengths = {"power": bench.clock_start,
               "boost": figures["boost_end"] - boost_start,
               "run":   bench.run_time,
               "step":  bench.step_time,
               "off":   figures["off_length"]}
    if bench.wells == "well_bias":
        lengths["wells"] = figures["wells_end"] - bench.clock_start
    return lengths


def _mode_lines(bench):
    wells = ([f"meas tran wells_end when v(wells_ok)={bench.corner.vdd / 2:g} rise=1",
              "print wells_end"] if bench.wells == "well_bias" else [])
    return [*wells,
            f"meas tran boost_end when v(vout)={bench.set_point:g} rise=1",
            f"let step_start = boost_end + {_time(bench.run_time)}",
            f"let off_start = step_start + {_time(bench.step_time)}",
            f"let off_length = {_time(bench.stop)} - off_start",
            "print off_length"]


# --------------------------------------------------------------------------
# Node figures
# --------------------------------------------------------------------------

def _figure_lines(bench, modes):
    lines, names = [], []

    def measure(name, statistic, vector, window, at=None):
        if at is None:
            lines.append(f"meas tran {name} {statistic} {vector} "
                         f"from={window.begin} to={window.end}")
        else:
            lines.append(f"meas tran {name} find {vector} at={at}")
        names.append(name)

    # Stage nodes against their input and output
    for k in range(1, STAGES + 1):
        node = stage_nodes(k)
        a, b = f"v({node['A']})", f"v({node['B']})"
        lower = f"(({a} + {b} - abs({a} - {b})) / 2)"
        upper = f"(({a} + {b} + abs({a} - {b})) / 2)"
        lines += [f"let stage{k}_dip = v({node['IN']}) - {lower}",
                  f"let stage{k}_rise = {upper} - v({node['OUT']})",
                  f"let stage{k}_low = {lower}",
                  f"let stage{k}_high = {upper}"]
        for window in modes:
            for figure, statistic in (("dip", "max"), ("rise", "max"),
                                      ("low", "min"), ("high", "max")):
                measure(f"stage{k}_{figure}_{window.name}", statistic,
                        f"stage{k}_{figure}", window)
        lines += [f"unlet stage{k}_dip stage{k}_rise stage{k}_low stage{k}_high"]

    # Stage-3 gates against either diffusion (plan R14)
    last = stage_nodes(STAGES)
    a, b = f"v({last['A']})", f"v({last['B']})"
    below, above = f"v({last['IN']})", f"v({last['OUT']})"
    differences = [f"abs({a} - {b})", f"abs({a} - {below})", f"abs({b} - {below})",
                   f"abs({a} - {above})", f"abs({b} - {above})"]
    lines.append(f"let gate3 = {differences[0]}")
    for difference in differences[1:]:
        lines.append(f"let gate3 = (gate3 + {difference} + abs(gate3 - {difference})) / 2")
    for window in modes:
        measure(f"gate3_{window.name}", "max", "gate3", window)
    lines.append("unlet gate3")

    # Output, core supply current and driver current
    for window in modes:
        measure(f"vout_end_{window.name}", "find", "v(vout)", window, at=window.end)
        measure(f"idd_core_{window.name}", "avg", "i(VCORE)", window)
    run = next(window for window in modes if window.name == "run")
    step = next(window for window in modes if window.name == "step")
    measure("vout_max_run", "max", "v(vout)", run)
    measure("out1_avg_run", "avg", "v(out1)", run)
    measure("out2_avg_run", "avg", "v(out2)", run)
    measure("vout_min_step", "min", "v(vout)", step)
    measure("vout_max_step", "max", "v(vout)", step)

    # Boost time: EN to 90 % of the output settled at zero load, averaged
    # over the second half of the run mode
    lines += [f"let settle_start = boost_end + {_time(bench.run_time / 2)}",
              "meas tran vout_settled avg v(vout) from=$&settle_start to=$&step_start",
              "let t90_level = 0.9 * vout_settled",
              "meas tran t90_cross when v(vout)=$&t90_level rise=1",
              f"let t90 = t90_cross - {_time(bench.clock_start)}",
              "print t90"]
    names += ["vout_settled", "t90", "boost_end", "off_length"]

    # Current of the well-bias cell from VDD and from the stage outputs
    if bench.wells == "well_bias":
        for window in modes:
            measure(f"idd_well_{window.name}", "avg", "i(VWELLDD)", window)
            measure(f"iout1_well_{window.name}", "avg", "i(VWELLO1)", window)
            measure(f"iout2_well_{window.name}", "avg", "i(VWELLO2)", window)
        names.append("wells_end")
    return lines, names


# --------------------------------------------------------------------------
# Sequence deck
# --------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class SequenceDeck:
    text:          str
    measures:      tuple
    probe:         soa.Probe
    emitters:      dict
    own_junctions: tuple


def _core_netlist(netlist):
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise NetlistError(f"no pump_core netlist at {netlist}; run make to export it from xschem")
    text = netlist.read_text(errors="replace")
    match = re.search(r"^\.subckt\s+pump_core\s+(.*)$", text, re.M | re.I)
    if not match:
        raise NetlistError(f"{netlist}: no .subckt pump_core")
    ports = tuple(match.group(1).split())
    if ports != CORE_PORTS:
        raise NetlistError(f"{netlist}: pump_core ports are {' '.join(ports)}, "
                           f"expected {' '.join(CORE_PORTS)}")
    return netlist.resolve()


def _instance(name, connections, ports, cell):
    return f"{name} {' '.join(connections[port] for port in ports)} {cell}"


def sequence_deck(bench, folder, netlist=CORE_NETLIST):
    """ngspice deck of the pump core through every mode at one corner.

    The well option's cell is written into `folder`, beside the deck.
    """
    bench.check()
    netlist = _core_netlist(netlist)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    connections = core_connections(bench)

    lines = netlists.deck_head(f"pump_core sequence, {bench.wells} wells, "
                               f"{bench.amplitude:g} V clock", bench.corner)
    lines += [f".include {netlist}", ""]
    lines += _stimulus_lines(bench)
    lines += junction_lines(bench, connections)

    # Core and wells
    lines += ["* Pump core and well option",
              _instance("XCORE", connections, CORE_PORTS, "pump_core")]
    others = []
    own_junctions = []
    if bench.wells == "well_bias":
        well_netlist = pathlib.Path(bench.well_netlist).resolve()
        wells = well_bias_connections()
        lines += [f".include {well_netlist}",
                  _instance("XWELLS", wells, WELL_PORTS, "well_bias")]
        others.append((well_netlist, "well_bias", "xwells", wells))
        try:
            found = junctions.provisional_wells(well_netlist, "well_bias", "xwells", wells)
            own_lines, own_junctions = junctions.provisional_lines("wellbias", found)
        except junctions.JunctionError as error:
            raise NetlistError(str(error)) from None
        lines += own_lines
    else:
        cell = well_cell(bench)
        if cell is None:
            lines += _envelope_lines()
        else:
            name, text, wells = cell
            path = folder / f"{name}.spice"
            path.write_text(text)
            lines += [f".include {path.name}", _instance("XWELLS", wells, tuple(wells), name)]
            others.append((path, name, "xwells", wells))
    lines.append("")

    modes = windows(bench)
    deep = deep_wells(connections)
    probe = soa.probe(netlist, "pump_core", "xcore", connections, modes,
                      wells=deep, others=others)
    figure_lines, names = _figure_lines(bench, modes)

    # Well junction charge and the parasitic NPN of each isolated p-well
    core_diodes = junctions.diode_names()
    charge_save = junctions.charge_save_lines("xjunctions", core_diodes)
    charge, charge_names = junctions.charge_lines("xjunctions", modes, core_diodes)
    if own_junctions:
        charge_save += junctions.charge_save_lines(None, own_junctions)
        more, more_names = junctions.charge_lines(None, modes, own_junctions,
                                                  prefix="cellq")
        charge += more
        charge_names += more_names
    try:
        areas = junctions.emitters(netlist, "pump_core", "xcore", connections)
        shadows, npn_save, npn, npn_names = junctions.npn_lines(areas, deep, modes)
    except junctions.JunctionError as error:
        raise NetlistError(str(error)) from None
    lines[-1:-1] = shadows
    names += charge_names + npn_names

    # The analysis runs inside the control block so that every figure is
    # measured there; no waveform file is written.
    lines += [".control",
              "set num_threads=1",
              *probe.save_lines,
              *charge_save,
              *npn_save,
              f"tran 1e-9 {_time(bench.stop)} 0 {_time(bench.max_step)}",
              *_mode_lines(bench),
              *figure_lines,
              *probe.control_lines,
              *charge,
              *npn,
              ".endc",
              ".end"]
    return SequenceDeck("\n".join(lines) + "\n", tuple(names), probe, areas,
                        tuple(own_junctions))


# --------------------------------------------------------------------------
# Run and figures
# --------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class SequenceResult:
    bench:       SequenceBench
    figures:     dict
    safety:      dict
    well_charge: dict    # mode to junctions.ForwardCharge, core and cell wells
    npn_charge:  dict    # mode to junctions.ForwardCharge, NPN collectors

    def mode(self, name):
        """Figures of one mode: VOUT at its end, core current and the soa figures."""
        return {"vout_end":    self.figures[f"vout_end_{name}"],
                "idd_core":    self.figures[f"idd_core_{name}"],
                "gate3":       self.figures[f"gate3_{name}"],
                "safety":      self.safety[name],
                "well_charge": self.well_charge[name],
                "npn_charge":  self.npn_charge[name]}


def run(bench, folder, netlist=CORE_NETLIST):
    """Run one sequence deck in `folder` and read every figure back."""
    deck = sequence_deck(bench, folder, netlist)
    figures = netlists.run_deck(deck, folder)
    if figures["off_length"] < bench.off_time * (1 - 1e-6):
        raise netlists.SimulationError(
            f"the boost took {(figures['boost_end'] - bench.clock_start) * 1e6:.1f} us, more "
            f"than the {bench.boost_allowance * 1e6:.0f} us allowed, so the off mode lasted "
            f"{figures['off_length'] * 1e6:.1f} us; see {pathlib.Path(folder) / 'bench.log'}")
    log = pathlib.Path(folder) / "bench.log"
    safety = soa.read_figures(deck.probe, log)
    modes = windows(bench)
    lengths = window_lengths(bench, figures)
    try:
        wells = junctions.read_charges(figures, modes, lengths, junctions.diode_names())
        if deck.own_junctions:
            own = junctions.read_charges(figures, modes, lengths, deck.own_junctions,
                                         prefix="cellq")
            wells = {name: _larger_sum(wells[name], own[name]) for name in wells}
        npn = junctions.read_npn(figures, deck.emitters, modes, lengths)
    except junctions.JunctionError as error:
        raise netlists.SimulationError(f"{error}; see {log}") from None
    return SequenceResult(bench, figures, safety, wells, npn)


def _larger_sum(first, second):
    """Two junction charges added, naming the larger one's diode."""
    total = first.value + second.value
    if not total > 0:
        return junctions.ForwardCharge(0.0, None, 0.0)
    larger = max((first, second), key=lambda charge: charge.value * charge.share)
    return junctions.ForwardCharge(total, larger.largest, larger.value * larger.share / total)


# --------------------------------------------------------------------------
# Restart near regulation
# --------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class RestartBench:
    corner:    netlists.Corner = netlists.Corner()
    wells:     str             = "fixed"
    swing:     float | None    = None
    frequency: float           = 8e6
    edge:      float           = 3e-9
    levels:    tuple           = ()
    divider:   float           = 9e6
    stop:      float           = 16e-6
    window:    tuple           = (14e-6, 16e-6)
    junctions: pathlib.Path    = JUNCTIONS

    @property
    def amplitude(self):
        return self.corner.vdd if self.swing is None else self.swing

    def check(self):
        self.corner.check()
        if self.wells not in WELL_OPTIONS:
            raise NetlistError(f"wells {self.wells!r} is not one of {', '.join(WELL_OPTIONS)}")
        if len(self.levels) != STAGES:
            raise NetlistError(f"levels needs one start voltage per stage, not {self.levels!r}")
        if not 0 < 2 * self.edge < 1 / self.frequency:
            raise NetlistError("each clock edge must be shorter than half a period")
        if not 0 <= self.window[0] < self.window[1] <= self.stop:
            raise NetlistError(f"window {self.window} lies outside 0 to {self.stop:g} s")
        if not pathlib.Path(self.junctions).is_file():
            raise NetlistError(f"no junction file at {self.junctions}; make junctions "
                               f"writes it from the drawn stage")


def restart_deck(bench, folder, netlist=CORE_NETLIST):
    """The core started near regulation by .ic at zero load, clock free running.

    Phase 1 rises at the start and phase 2 starts high, so each stage's node
    on phase 1 starts at its input and the other at its output.
    """
    bench.check()
    netlist = _core_netlist(netlist)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    connections = core_connections(SequenceBench(corner=bench.corner, wells=bench.wells))
    period = 1 / bench.frequency
    high = bench.amplitude
    timing = f"{_time(bench.edge)} {_time(bench.edge)} {_time(period / 2 - bench.edge)} {_time(period)})"

    lines = netlists.deck_head(f"pump_core restart near regulation, {bench.wells} wells",
                               bench.corner)
    lines += [f".include {netlist}", "",
              f"VSUPPLY vdd     0       {bench.corner.vdd:g}",
              "VCORE   vdd     vddcore 0",
              f"VPHASE1 phase1  0       PULSE(0 {high:g} 0 {timing}",
              f"VPHASE2 phase2  0       PULSE({high:g} 0 0 {timing}",
              f"RDIVTOP vout    vmid    {bench.divider / 2:.6g}",
              f"RDIVBOT vmid    0       {bench.divider / 2:.6g}",
              "",
              *junction_lines(bench, connections),
              _instance("XCORE", connections, CORE_PORTS, "pump_core")]
    cell = well_cell(SequenceBench(corner=bench.corner, wells=bench.wells,
                                   junctions=bench.junctions))
    if cell is None:
        lines += _envelope_lines()
    else:
        name, text, wells = cell
        (folder / f"{name}.spice").write_text(text)
        lines += [f".include {name}.spice", _instance("XWELLS", wells, tuple(wells), name)]

    # Start values
    values = {}
    for k in range(1, STAGES + 1):
        node = stage_nodes(k)
        low = bench.corner.vdd if k == 1 else bench.levels[k - 2]
        on_phase1, on_phase2 = ("A", "B") if k % 2 else ("B", "A")
        values[node["OUT"]] = bench.levels[k - 1]
        values[node[on_phase1]] = low
        values[node[on_phase2]] = bench.levels[k - 1]
    lines.append(".ic " + " ".join(f"v({node})={value:.4f}" for node, value in values.items()))

    # Stage nodes over the last window
    begin, end = bench.window
    names = []
    for k in range(1, STAGES + 1):
        node = stage_nodes(k)
        for label in ("A", "B", "OUT", "IN"):
            for statistic in ("min", "max", "avg"):
                name = f"stage{k}_{label.lower()}_{statistic}"
                lines.append(f".meas tran {name} {statistic} v({node[label]}) "
                             f"from={_time(begin)} to={_time(end)}")
                names.append(name)
    lines += [".control", "set num_threads=1",
              f"tran 1e-9 {_time(bench.stop)} 0 {_time(bench.edge)}",
              ".endc", ".end"]
    return netlists.Deck("\n".join(lines) + "\n", tuple(names))
