# --------------------------------------------------------------------------
# device_fit.py    fits the switch figures of cacboost to the kit models
# --------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import pathlib
import sys

import numpy as np

from cacboost import devices, dickson, netlists, parts, resistors, specification

GENERATOR = "python3 -m cacboost.device_fit"

# --------------------------------------------------------------------------
# Fit points
# --------------------------------------------------------------------------

GATE_STEP    = 0.05


@dataclasses.dataclass(frozen=True)
class Sweep:
    kind:    str     # n or p
    width:   float   # um, at the length of devices.LENGTH
    fingers: int
    drain:   float   # V, drain to source
    top:     float   # V, last gate voltage
    biases:  tuple   # V of the body behind the source, one sweep each


# Saturation sweeps of each fitted device. The thick-oxide switches run at
# a 2 V drain with up to 4 V of body bias. The 1.8 V diodes run at a 1 V
# drain, about their drop, with the gate and body bias held to 1.8 V.
THIN_BIASES = (0.0, 0.45, 0.9, 1.35, 1.8)
SWEEPS = {
    "nfet_g5v0d10v5": Sweep("n", devices.NMOS_WIDTH, 2, 2.0, 4.5, (0.0, 1.0, 2.0, 3.0, 4.0)),
    "pfet_g5v0d10v5": Sweep("p", devices.PMOS_WIDTH, 4, 2.0, 4.5, (0.0, 1.0, 2.0, 3.0, 4.0)),
    "nfet_01v8":      Sweep("n", devices.NMOS_WIDTH, 2, 1.0, 1.8, THIN_BIASES),
    "nfet_01v8_lvt":  Sweep("n", devices.NMOS_WIDTH, 2, 1.0, 1.8, THIN_BIASES),
}

# Switches of the stage, and the diodes that the corner's diodes table holds
SWITCHES = {"nmos": "nfet_g5v0d10v5", "pmos": "pfet_g5v0d10v5"}
DIODES   = tuple(name for name in devices.DIODES if name != devices.STAGE_DIODE)

# Square-law fit window in current per square, around the currents that the
# reversion and transfer of a stage carry
FIT_LOW      = 1.25e-6
FIT_HIGH     = 37.5e-6

# Surface potential held fixed in the body-effect fit
POTENTIAL    = 0.8

# One cross-coupled stage with its input and output held 2 V apart, 1 ns
# edges at 8 MHz. The driver charge above the forwarded charge is the top
# node parasitic once the model's reversion at 1 ns is taken off.
STAGE_GAIN   = 2.0
STAGE_EDGE   = 1e-9
STAGE_CLOCK  = 8e6
STAGE_CAP    = 2.5e-12
STAGE_SKIP   = 8
STAGE_PERIODS = 12

# A 1000 um res_xhigh_po_0p35 at 0.1 V, well inside its voltage terms
RESISTOR_LENGTH  = 1000.0
RESISTOR_VOLTAGE = 0.1

# A 50 um square cap_mim_m3_1 ramped by 1 V in 1 us carries C x 1 V / 1 us
PLATE        = 50.0
RAMP         = 1e-6

# Two complementary clock driver chains tapered by parts.TAPER from VDRV.
# Every inverter has the PMOS/NMOS ratio of the sized driver (88.0 um over
# 25.805 um), fingers of at most 4 um as parts.driver_area assumes, and a
# first inverter of at least CHAIN_FIRST of NMOS. The chain depth follows
# the width, so the fit chain and the sized one both have three inverters.
# The load per um of last NMOS is the sized pump's phase load at tt
# (7.10 pF on 25.805 um), which cacboost sizes for a 2.4 ns edge.
CHAIN_RATIO   = 3.4
CHAIN_FIRST   = 1.0         # um
CHAIN_FINGER  = 4.0         # um
CHAIN_NMOS    = 16.0        # um, last inverter of the fit
CHAIN_LOAD    = 0.275e-12   # F per um of last NMOS
CHAIN_EDGE    = 0.3e-9      # bench clock edge, as the chain's inner edges
CHAIN_CLOCK   = 8e6
CHAIN_SKIP    = 1           # periods before the mean
CHAIN_PERIODS = 3


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def _instance(name, drain, gate, source, body, kind, width, fingers, device=None):
    return netlists.mos_line(name, drain, gate, source, body, kind, width, devices.LENGTH,
                             fingers, device)


SIZES = {"n": (devices.NMOS_WIDTH, 2), "p": (devices.PMOS_WIDTH, 4)}


def sweep_deck(corner, device):
    sweep = SWEEPS[device]
    sign = 1 if sweep.kind == "n" else -1
    lines = netlists.deck_head(f"{device} saturation sweeps", corner)
    lines += [_instance("XM", "d", "g", "0", "b", sweep.kind, sweep.width, sweep.fingers,
                        device),
              f"VD d 0 {sign * sweep.drain:g}",
              "VG g 0 0",
              "VB b 0 0",
              ".control"]
    for index, bias in enumerate(sweep.biases):
        lines += [f"alter VB dc = {-sign * bias:g}",
                  f"dc VG 0 {sign * sweep.top:g} {sign * GATE_STEP:g}",
                  f"wrdata sweep{index}.txt i(VD)"]
    lines += [".endc", ".end"]
    return netlists.Deck("\n".join(lines) + "\n")


def stage_deck(corner, vdd):
    period = 1.0 / STAGE_CLOCK
    edge = STAGE_EDGE
    high = period / 2 - edge
    side = math.sqrt(2 * STAGE_CAP / netlists.MIM_AREA_CAPACITANCE) - netlists.MIM_EDGE_GROWTH
    begin, end = STAGE_SKIP * period, STAGE_PERIODS * period
    output = vdd + STAGE_GAIN
    lines = netlists.deck_head("one cross-coupled stage between fixed input and output", corner)
    lines += [f"VIN  in  0 {vdd:g}",
              f"VOUT out 0 {output:g}",
              f"VNW  nw  0 {output + 1.0:g}",
              f"VPHASE1 p1 0 PULSE(0 {vdd:g} 0 {edge:g} {edge:g} {high:g} {period:g})",
              f"VPHASE2 p2 0 PULSE({vdd:g} 0 0 {edge:g} {edge:g} {high:g} {period:g})",
              _instance("XMN1", "a", "b", "in", "0", "n", *SIZES["n"]),
              _instance("XMN2", "b", "a", "in", "0", "n", *SIZES["n"]),
              _instance("XMP1", "a", "b", "out", "nw", "p", *SIZES["p"]),
              _instance("XMP2", "b", "a", "out", "nw", "p", *SIZES["p"])]
    for node, clock in (("a", "p1"), ("b", "p2")):
        lines += [f"XC{node}2 {node} m{node} sky130_fd_pr__cap_mim_m3_2 W={side:.4f} L={side:.4f}",
                  f"XC{node}1 m{node} {clock} sky130_fd_pr__cap_mim_m3_1 W={side:.4f} L={side:.4f}",
                  f"R{node}1 {node} m{node} 50meg",
                  f"R{node}2 m{node} {clock} 50meg"]
    lines += [f".ic v(a)={vdd:g} v(b)={output:g}"]
    lines += netlists.supply_lines(period, 0.0, regulation=True, pin=None)
    lines += [f".tran {period / 200:.6g} {end:.6g}",
              f".meas tran forward avg i(VOUT) from={begin:.6g} to={end:.6g}",
              f".meas tran driver avg v(isup) from={begin:.6g} to={end:.6g}",
              ".end"]
    return netlists.Deck("\n".join(lines) + "\n", ("forward", "driver"))


def chain_widths(nmos, pmos):
    """NMOS and PMOS widths of a tapered chain, first inverter to last, um."""
    widths = [(nmos, pmos)]
    while widths[-1][0] / parts.TAPER >= CHAIN_FIRST:
        widths.append((widths[-1][0] / parts.TAPER, widths[-1][1] / parts.TAPER))
    return widths[::-1]


def chain_lines(name, clock, output, nmos, pmos):
    widths = chain_widths(nmos, pmos)
    lines = []
    node = clock
    for index, (n_width, p_width) in enumerate(widths, 1):
        drive = output if index == len(widths) else f"{name}{index}"
        for kind, width, source in (("n", n_width, "0"), ("p", p_width, "rail")):
            fingers = max(1, math.ceil(width / CHAIN_FINGER - 1e-9))
            lines.append(_instance(f"X{name}{kind}{index}", drive, node, source, source, kind,
                                   width, fingers))
        node = drive
    return lines


def chain_deck(corner, swing, nmos, pmos, load, chains=2):
    """Tapered chains from a rail of `swing` into `load` each, complementary."""
    period = 1.0 / CHAIN_CLOCK
    edge = CHAIN_EDGE
    high = period / 2 - edge
    begin, end = CHAIN_SKIP * period, CHAIN_PERIODS * period
    lines = netlists.deck_head("tapered clock driver chains from VDRV", corner)
    lines += [f"VDRV rail 0 {swing:g}",
              f"VCLOCKA ina 0 PULSE(0 {swing:g} 0 {edge:g} {edge:g} {high:g} {period:g})",
              f"VCLOCKB inb 0 PULSE({swing:g} 0 0 {edge:g} {edge:g} {high:g} {period:g})"]
    for name in "ab"[:chains]:
        lines += chain_lines(name, f"in{name}", f"out{name}", nmos, pmos)
        lines.append(f"CLOAD{name} out{name} 0 {load:g}")
    lines += [f".tran {edge / 20:.6g} {end:.6g}",
              f".meas tran rail avg i(VDRV) from={begin:.6g} to={end:.6g}",
              ".end"]
    return netlists.Deck("\n".join(lines) + "\n", ("rail",))


def chain_charge(corner, swing, nmos, pmos, load, folder, chains=2):
    """Charge of a complementary chain pair from VDRV beyond C x V a transition, C.

    One chain alone toggles each node once a period, as the pair does in one
    transition, so a run of one chain gives the same figure.
    """
    figures = netlists.run_deck(chain_deck(corner, swing, nmos, pmos, load, chains), folder)
    drawn = -figures["rail"] / CHAIN_CLOCK / chains
    extra = drawn - load * swing
    if not extra > 0:
        raise netlists.SimulationError(f"{folder}: the driver chains draw no charge beyond "
                                       f"their load ({drawn:.4g} C a transition against "
                                       f"{load * swing:.4g} C)")
    return extra


def capacitor_deck(corner):
    lines = netlists.deck_head("cap_mim_m3_1 charged by a ramp", corner)
    lines += [f"VC c 0 PWL(0 0 {RAMP:g} 1)",
              f"XC c 0 sky130_fd_pr__cap_mim_m3_1 W={PLATE:g} L={PLATE:g}",
              f".tran {RAMP / 100:g} {RAMP:g}",
              f".meas tran charging avg i(VC) from={0.2 * RAMP:g} to={0.8 * RAMP:g}",
              ".end"]
    return netlists.Deck("\n".join(lines) + "\n", ("charging",))


def resistor_deck(corner):
    lines = netlists.deck_head("res_xhigh_po_0p35 at a low voltage", corner)
    lines += [f"VR r 0 {RESISTOR_VOLTAGE:g}",
              f"XR r 0 0 sky130_fd_pr__res_xhigh_po_0p35 L={RESISTOR_LENGTH:g} mult=1",
              f".dc VR {RESISTOR_VOLTAGE / 2:g} {RESISTOR_VOLTAGE:g} {RESISTOR_VOLTAGE / 2:g}",
              f".meas dc current find i(VR) at={RESISTOR_VOLTAGE:g}",
              ".end"]
    return netlists.Deck("\n".join(lines) + "\n", ("current",))


def resistor_scale(corner, folder):
    """res_xhigh_po at the corner's passives over the kit's nominal sheet.

    ngspice gives the body no temperature term, so the run reads the sheet
    of the corner's passive section alone.
    """
    figures = netlists.run_deck(resistor_deck(corner), folder)
    current = abs(figures["current"])
    if not current > 0:
        raise netlists.SimulationError(f"{folder}: the resistor run carries no current")
    return RESISTOR_VOLTAGE / current / resistors.resistance(RESISTOR_LENGTH)


def capacitance(corner, folder):
    """Capacitance of the test plate at a corner, F."""
    figures = netlists.run_deck(capacitor_deck(corner), folder)
    return abs(figures["charging"]) * RAMP


# --------------------------------------------------------------------------
# Fits
# --------------------------------------------------------------------------

def _read_sweep(path):
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise netlists.SimulationError(f"cannot read sweep {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] < 2 or len(table) < 10:
        raise netlists.SimulationError(f"sweep {path} holds no curve")
    return np.abs(table[:, 0]), np.abs(table[:, 1])


def fit_transistor(folder, device):
    sweep = SWEEPS[device]
    squares = sweep.width / devices.LENGTH
    thresholds, gains = [], []
    for index, bias in enumerate(sweep.biases):
        gate, current = _read_sweep(folder / f"sweep{index}.txt")
        density = current / squares
        chosen = (density > FIT_LOW) & (density < FIT_HIGH)
        if np.count_nonzero(chosen) < 4:
            raise netlists.SimulationError(f"{folder}: too few points in the fit window "
                                           f"at a body bias of {bias:g} V")
        slope, offset = np.polyfit(gate[chosen], np.sqrt(current[chosen]), 1)
        thresholds.append(-offset / slope)
        gains.append(2 * slope ** 2 / squares)

    # Body effect with the surface potential held
    roots = np.sqrt(POTENTIAL + np.array(sweep.biases)) - math.sqrt(POTENTIAL)
    shifts = np.array(thresholds) - thresholds[0]
    body = float(np.dot(roots, shifts) / np.dot(roots, roots))
    return devices.Transistor(float(np.mean(gains)), float(thresholds[0]), body, POTENTIAL)


def fit_corner(job):
    name, corner, root = job
    folder = pathlib.Path(root) / name
    fitted = {}
    for device in list(SWITCHES.values()) + list(DIODES):
        run = folder / device
        netlists.run_deck(sweep_deck(corner, device), run)
        fitted[device] = fit_transistor(run, device)

    figures = netlists.run_deck(stage_deck(corner, corner.vdd), folder / "stage")
    process = devices.Process(name, corner.temp, corner.vdd, fitted[SWITCHES["nmos"]],
                              fitted[SWITCHES["pmos"]], 1.0)

    # Per rising edge of one capacitor, less the model's reversion at 1 ns
    rises = 2 * STAGE_CLOCK
    extra = (figures["driver"] - figures["forward"]) / rises
    pump = dickson.Pump(stages=1, capacitance=STAGE_CAP, frequency=STAGE_CLOCK,
                        vdd=corner.vdd, edge=STAGE_EDGE, alpha=1.0)
    reversion = dickson.reversion_charge(pump, STAGE_GAIN, corner.vdd, 1.0, process)
    top = (extra - reversion) / corner.vdd / (devices.NMOS_WIDTH + devices.PMOS_WIDTH)
    if not top > 0:
        raise netlists.SimulationError(f"{name}: the stage run gives no top-node parasitic "
                                       f"({extra:.4g} C a rise against {reversion:.4g} C "
                                       f"of reversion)")

    # Driver chains at the VDRV swing of the default specification
    swing = min(corner.vdd, specification.load().driver_rail)
    pmos = CHAIN_RATIO * CHAIN_NMOS
    charge = chain_charge(corner, swing, CHAIN_NMOS, pmos, CHAIN_LOAD * CHAIN_NMOS,
                          folder / "chains")
    entry = {"temperature": corner.temp, "vdd": corner.vdd, "top_per_width": top,
             "driver_per_width": charge / (CHAIN_NMOS + pmos) / swing,
             "resistor_scale": resistor_scale(corner, folder / "resistor"),
             "plate_capacitance": capacitance(corner, folder / "capacitor")}
    for label, device in SWITCHES.items():
        entry[label] = dataclasses.asdict(fitted[device])
    entry["diodes"] = {device: dataclasses.asdict(fitted[device]) for device in DIODES}
    return name, entry


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Fit the switch figures of cacboost "
                                                 "to the kit models at the lock corners.")
    parser.add_argument("--out", default=str(devices.FIGURES))
    parser.add_argument("--runs", default=str(netlists.RUNS / "device_fit"))
    parser.add_argument("--corner", action="append",
                        help="fit this corner, a lock corner or a characterisation corner "
                             "such as ff_cold_3v0 written in the same table (repeatable, "
                             "default every lock corner)")
    parser.add_argument("--jobs", type=int,
                        help="corners fitted at once (default one a core)")
    options = parser.parse_args(arguments)

    try:
        corners = netlists.lock_corners()
        names = list(dict.fromkeys(options.corner or corners))
        chosen = {name: netlists.named_corner(name) for name in names}
    except netlists.NetlistError as error:
        parser.error(str(error))
    if options.jobs is not None and options.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {options.jobs}")

    # Lock corners first, then the characterisation corners as named
    names = ([name for name in corners if name in chosen]
             + [name for name in names if name not in corners])
    workers = min(len(names), options.jobs or len(os.sched_getaffinity(0)))
    jobs = [(name, chosen[name], options.runs) for name in names]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        fitted = dict(pool.map(fit_corner, jobs))

    # MIM capacitance against tt, the corner at which a drawn value is given
    typical = capacitance(corners["tt"], pathlib.Path(options.runs) / "tt_capacitor")
    for entry in fitted.values():
        entry["capacitance_scale"] = entry.pop("plate_capacitance") / typical

    table = {
        "generated_by": f"{GENERATOR}, from ngspice runs of the kit models; do not edit",
        "sizes_um": {"nmos_width": devices.NMOS_WIDTH, "pmos_width": devices.PMOS_WIDTH,
                     "length": devices.LENGTH},
        "corners": {name: fitted[name] for name in names},
    }
    pathlib.Path(options.out).write_text(json.dumps(table, indent=2) + "\n")
    print(f"wrote {options.out} with {', '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
