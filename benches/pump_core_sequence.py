# --------------------------------------------------------------------------
# pump_core_sequence.py    sequence runs of the pump core and their records
# --------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

from cacboost import netlists, soa  # noqa: E402
from pumpbench import junctions, sequence, temperature  # noqa: E402

RUNS    = ROOT / "build" / "sim" / "sequence"
RECORDS = ROOT / "doc" / "records"
COMMAND = "python3 benches/pump_core_sequence.py"

# The driver-rail comparison of plan section 5.2
RAIL_CORNER = "ff_hot_3v6"

# R14 limit on the stage-3 gates with EN low
OFF_GATE_LIMIT = 5.0

# Label of a run on the netlists restored to the corner temperature
RESTORED = "restored"

TITLES = {
    "fixed":     "fixed ties one stage away",
    "selectors": "cross-coupled selectors",
    "envelope":  "wells forced to the envelope of their nodes (reference only)",
    "attempt1":  "well_bias attempt 1",
    "attempt2":  "well_bias attempt 2",
    "attempt3":  "well_bias attempt 3",
}
LEGACY   = ("fixed", "selectors", "envelope")
ATTEMPTS = ("attempt1", "attempt2", "attempt3")

# Cost of a current drawn from the output of stage k, at the supply
STAGE_COST = {"idd_well": 1, "iout1_well": 2, "iout2_well": 3}

SHORT = {"body": "body", "gate": "gate", "drain_source": "D-S", "junction": "junction",
         "mim": "MIM", "resistor": "resistor"}


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def attempt_netlist(number, folder):
    """well_bias of one attempt, written and exported into `folder`."""
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, str(ROOT / "xschem" / "well_bias.py"), "--out", str(folder),
                    "--attempt", str(number)], check=True, capture_output=True, text=True)
    return _export(folder, "well_bias")


def chosen_netlist(folder):
    """The chosen well_bias attempt, exported into `folder`, and its number."""
    folder.mkdir(parents=True, exist_ok=True)
    written = subprocess.run([sys.executable, str(ROOT / "xschem" / "well_bias.py"),
                              "--out", str(folder)], check=True, capture_output=True, text=True)
    match = re.match(r"well_bias\.py: attempt (\d+),", written.stdout)
    if not match:
        raise netlists.SimulationError(f"xschem/well_bias.py named no attempt: "
                                       f"{written.stdout.strip()!r}")
    return int(match.group(1)), _export(folder, "well_bias")


def _export(folder, cell):
    home = pathlib.Path.home() / ".xschem"
    home.mkdir(parents=True, exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                    "--tcl", "set top_is_subckt 1; set undo_type memory", "-o", str(folder),
                    str(folder / f"{cell}.sch")], check=True, capture_output=True, text=True)
    netlist = folder / f"{cell}.spice"
    if not netlist.is_file() or not netlist.stat().st_size:
        raise netlists.SimulationError(f"xschem wrote no netlist for {folder / (cell + '.sch')}")
    return netlist


def bench_of(option, corner, folder):
    if option in ATTEMPTS:
        netlist = folder / option / "well_bias.spice"
        return sequence.SequenceBench(corner=corner, wells="well_bias", well_netlist=netlist)
    return sequence.SequenceBench(corner=corner, wells=option)


def sequence_runs(folder, netlist=sequence.CORE_NETLIST, corners=None, options=None,
                  rail=True, step_check=None, restore=False):
    """Bench, run folder and core netlist of each run, by (option, corner name, label).

    With `restore`, each option also runs on the netlists restored to the
    temperature of each hot and cold corner.
    """
    lock = netlists.lock_corners()
    corners = corners or list(lock)
    options = options or list(LEGACY)
    folder = pathlib.Path(folder)
    for option in options:
        if option in ATTEMPTS:
            attempt_netlist(int(option[-1]), folder / option)
    benches = {(option, name, "rail"): bench_of(option, lock[name], folder)
               for option in options for name in corners}
    if step_check:
        bench = bench_of(step_check, lock["tt"], folder)
        benches[(step_check, "tt", "edge_step")] = dataclasses.replace(bench, max_step=bench.edge)
    if rail:
        vdd = lock[RAIL_CORNER].vdd
        benches[("envelope", RAIL_CORNER, "full")] = sequence.SequenceBench(
            corner=lock[RAIL_CORNER], wells="envelope", swing=vdd)

    runs = {key: (bench, folder / "_".join(key), netlist) for key, bench in benches.items()}
    if restore:
        for option in options:
            for name in corners:
                if temperature.restorable(lock[name]):
                    key = (option, name, RESTORED)
                    path = folder / "_".join(key)
                    bench, core = temperature.restored_bench(
                        benches[(option, name, "rail")], netlist, path)
                    runs[key] = (bench, path, core)
    return runs


def run_all(jobs, folder, netlist=sequence.CORE_NETLIST, corners=None, options=None,
            rail=True, step_check=None, restore=False):
    """Sequence results by (option, corner name, label)."""
    runs = sequence_runs(folder, netlist, corners, options, rail, step_check, restore)
    return run_pool(runs, jobs)


def run_pool(runs, jobs):
    """Each run of `runs`, `jobs` at a time, as results and failures by key."""
    results, failures = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(_timed, bench, path, netlist): key
                   for key, (bench, path, netlist) in runs.items()}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            label = " ".join(map(_label, key))
            try:
                results[key] = future.result()
                print(f"{label:<32} {results[key][1]:6.1f} s", flush=True)
            except (netlists.SimulationError, ValueError) as error:
                failures[key] = str(error)
                print(f"{label:<32} FAILED {error}", flush=True)
    return results, failures


def _label(part):
    return f"{part / 1e6:g}M" if isinstance(part, float) else str(part)


def _timed(bench, folder, netlist):
    start = time.monotonic()
    result = sequence.run(bench, folder, netlist)
    return result, time.monotonic() - start


# --------------------------------------------------------------------------
# Record tables
# --------------------------------------------------------------------------

def rst_table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows)
              for column in range(len(header))]

    def line(row):
        return "  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip()

    rule = line(["=" * width for width in widths])
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule]) + "\n"


def _volts(value):
    return "" if value is None else f"{value:+.3f}"


def _charge(value, per_period):
    if per_period:
        return f"{value * 1e15:.3g} fC/T"
    return f"{value * 1e12:.3g} pC"


def safety_rows(results, wells, corners):
    rows = []
    for name in corners:
        result, _ = results[(wells, name, "rail")]
        for mode in result.bench.modes:
            figures = result.safety[mode]
            classes = [_volts(figures.classes[klass].value if figures.classes[klass] else None)
                       for klass in soa.CLASSES]
            clocked = figures.charge.per_period
            rows.append([name, mode, _volts(figures.soa_margin_v), *classes,
                         _volts(figures.forward_bias_v), _charge(figures.charge.value, clocked),
                         _charge(result.well_charge[mode].value, clocked),
                         _charge(result.npn_charge[mode].value, clocked),
                         f"{result.figures[f'vout_end_{mode}']:.3f}",
                         f"{result.figures[f'idd_core_{mode}'] * 1e6:.2f}"])
    header = ["corner", "mode", "margin", *[SHORT[klass] for klass in soa.CLASSES],
              "forward", "MOS charge", "well charge", "NPN charge", "VOUT end", "I core uA"]
    return header, rows


def sequence_rows(results, wells, corners):
    rows = []
    attempt = wells in ATTEMPTS
    for name in corners:
        result, seconds = results[(wells, name, "rail")]
        figures = result.figures
        wells_phase = ([f"{(figures['wells_end'] - result.bench.clock_start) * 1e6:.1f}"]
                       if attempt else [])
        rows.append([name, *wells_phase,
                     f"{(figures['boost_end'] - result.bench.clock_start) * 1e6:.1f}",
                     f"{figures['t90'] * 1e6:.1f}", f"{figures['vout_settled']:.3f}",
                     f"{figures['vout_min_step']:.3f}",
                     f"{max(figures['vout_max_run'], figures['vout_max_step']):.3f}",
                     f"{figures['gate3_off']:.3f}", f"{seconds:.0f}"])
    header = ["corner", *(["wells us"] if attempt else []), "boost us", "t90 us",
              "VOUT settled", "VOUT min step", "VOUT max run", "stage-3 gate off", "run s"]
    return header, rows


def causes(results, wells, corners):
    """The device and pair behind each negative class, once each."""
    found = {}
    for name in corners:
        result, _ = results[(wells, name, "rail")]
        for mode in result.bench.modes:
            for klass in soa.CLASSES:
                least = result.safety[mode].classes[klass]
                if least is not None and least.value < 0:
                    key = (klass, least.device, least.pair)
                    if key not in found or least.value < found[key][0]:
                        found[key] = (least.value, name, mode)
    return [f"- {klass}: {device} {pair}, {value:+.3f} V at {name} in {mode}"
            for (klass, device, pair), (value, name, mode) in sorted(found.items())]


# --------------------------------------------------------------------------
# Envelope findings
# --------------------------------------------------------------------------

def window_rows(results, corners):
    """Offsets a tracking well bias must keep, from the envelope runs."""
    rows = []
    for name in corners:
        result, _ = results[("envelope", name, "rail")]
        figures = result.figures
        for k in range(1, sequence.STAGES + 1):
            for mode in ("boost", "run", "step"):
                dip = figures[f"stage{k}_dip_{mode}"]
                rise = figures[f"stage{k}_rise_{mode}"]
                rows.append([name, str(k), mode, f"{dip:.2f}", f"{rise:.2f}",
                             f"{figures[f'stage{k}_low_{mode}']:+.2f}",
                             f"{figures[f'stage{k}_high_{mode}']:.2f}"])
    header = ["corner", "stage", "mode", "p-well below input", "n-well above output",
              "node low", "node high"]
    return header, rows


def rail_rows(results):
    rows = []
    for swing in ("rail", "full"):
        key = ("envelope", RAIL_CORNER, swing)
        if key not in results:
            continue
        result, _ = results[key]
        regulation = soa.combine([result.safety["run"], result.safety["step"]])
        gate = 5.5 - regulation.classes["gate"].value
        peak = max(result.figures["stage3_high_run"], result.figures["stage3_high_step"])
        rows.append([f"{result.bench.amplitude:g}", f"{gate:.2f}",
                     regulation.classes["gate"].device, f"{peak:.2f}",
                     f"{result.figures['vout_min_step']:.3f}"])
    header = ["clock high V", "largest gate V", "device", "stage-3 node peak V",
              "VOUT min step"]
    return header, rows


# --------------------------------------------------------------------------
# Records
# --------------------------------------------------------------------------

def record(results, wells, corners, command):
    title = f"Pump core sequence, {TITLES[wells]}"
    attempt = wells in ATTEMPTS
    lines = [title, "=" * len(title), "",
             f"Generated by ``benches/pump_core_sequence.py`` from the run ``{command}``.",
             "Each corner is one deck of ``pumpbench.sequence`` on the exported",
             "``pump_core`` netlist with the well junctions of the drawn stage, one ngspice",
             "thread. The modes are power-up (VDD from 0 V in 10 us, phases low),"]
    if attempt:
        lines += ["wells (EN high at 12 us, phases held low until the cell asserts WELLS_OK,",
                  "with VDRV ramped from 0 V over 10 us),",
                  "boost at 2 MHz and zero load until VOUT reaches 9.0 V, run at 8 MHz gated",
                  "around 9.0 V for 20 us at 0 uA, 20 us after a 0 to 20 uA step, and off (EN",
                  "low, phases low, load off) for at least 150 us. The cell is",
                  f"``xschem/well_bias.py --attempt {wells[-1]}``. The clock's high level is",
                  "min(VDD, 3.0 V).", ""]
    else:
        lines += ["boost at 2 MHz and zero load until VOUT reaches 9.0 V, run at 8 MHz gated",
                  "around 9.0 V for 20 us at 0 uA, 20 us after a 0 to 20 uA step, and off",
                  "(phases low, load off) for at least 150 us. The clock's high level is",
                  "min(VDD, 3.0 V).", ""]
    lines += ["1. Sequence", "-----------", "",
              "Boost time is from EN to VOUT at 9.0 V; t90 is to 90 % of the output settled",
              "at zero load. The stage-3 gate figure is the largest voltage from a stage-3",
              "gate to either diffusion in the off mode.", ""]
    lines += [rst_table(*sequence_rows(results, wells, corners)), ""]
    lines += ["2. Safe-operating figures", "-------------------------", "",
              "Least margin to the kit rating in V per class (``cacboost.soa``), the worst",
              "forward body bias in V (positive is forward), the forward charge of all MOS",
              "junctions, of the well junctions and of the parasitic NPN collectors per",
              "clock period (T) or over the mode, VOUT at the end of the mode and the mean",
              "current into the core's VDD pin.", ""]
    lines += [rst_table(*safety_rows(results, wells, corners)), ""]
    found = causes(results, wells, corners)
    lines += ["3. Causes", "---------", ""]
    if found:
        lines += ["Each class below its rating, with the device and pair that set its least",
                  "margin.", ""] + found + [""]
    else:
        lines += ["Every class holds its rating in every mode at every corner run.", ""]
    if wells == "envelope":
        lines += envelope_sections(results, corners)
    if wells in ATTEMPTS:
        lines += attempt_sections(results, wells, corners)
    if any((wells, name, RESTORED) in results for name in corners):
        number = 1 + sum(bool(re.match(r"\d+\. ", line)) for line in lines)
        lines += temperature_section(results, wells, corners, number)
    return "\n".join(lines).rstrip() + "\n"


# --------------------------------------------------------------------------
# Well-bias attempts
# --------------------------------------------------------------------------

def cell_current(result, mode):
    """Supply current of the well-bias cell in a mode, A.

    Current drawn from the output of stage k costs k + 1 times at the
    supply, as in a Dickson chain.
    """
    return sum(cost * result.figures[f"{name}_{mode}"] for name, cost in STAGE_COST.items())


def forward_current(result, mode):
    """MOS and well forward charge per period of a clocked mode, as supply current, A."""
    bench = result.bench
    frequency = bench.boost_frequency if mode == "boost" else bench.run_frequency
    charge = result.safety[mode].charge.value + result.well_charge[mode].value
    return charge * frequency


def current_rows(results, wells, corners):
    rows = []
    for name in corners:
        result, _ = results[(wells, name, "rail")]
        rows.append([name, f"{result.figures['idd_well_run'] * 1e6:.3f}",
                     *[f"{cell_current(result, mode) * 1e6:.2f}" for mode in ("run", "step", "off")],
                     *[f"{forward_current(result, mode) * 1e9:.3g}" for mode in ("boost", "run")]])
    header = ["corner", "VDD run uA", "supply run uA", "supply step uA", "supply off uA",
              "forward boost nA", "forward run nA"]
    return header, rows


def step_rows(results, wells):
    coarse, _ = results[(wells, "tt", "rail")]
    fine, fine_seconds = results[(wells, "tt", "edge_step")]
    _, coarse_seconds = results[(wells, "tt", "rail")]
    rows = []
    for name, label in (("t90", "t90 us"), ("vout_settled", "VOUT settled V"),
                        ("vout_min_step", "VOUT min step V"), ("gate3_off", "stage-3 gate off V")):
        scale = 1e6 if name == "t90" else 1
        rows.append([label, f"{fine.figures[name] * scale:.3f}",
                     f"{coarse.figures[name] * scale:.3f}"])
    for mode in fine.bench.modes:
        rows.append([f"margin {mode} V", _volts(fine.safety[mode].soa_margin_v),
                     _volts(coarse.safety[mode].soa_margin_v)])
    rows.append(["run s", f"{fine_seconds:.0f}", f"{coarse_seconds:.0f}"])
    return ["figure", f"{fine.bench.max_step * 1e9:g} ns step",
            f"{coarse.bench.max_step * 1e9:g} ns step"], rows


def attempt_sections(results, wells, corners):
    result, _ = results[(wells, corners[0], "rail")]
    area = junctions.provisional_area(result.bench.well_netlist, "well_bias")
    lines = ["4. Cell current and forward charge", "----------------------------------", "",
             "The cell's current from VDD and from the stage outputs is averaged over each",
             "mode; a current from the output of stage k counts k + 1 times at the supply. The",
             "forward columns give the MOS and well junction charge per clock period of the",
             "boost and the run times the clock, as supply current.", ""]
    lines += [rst_table(*current_rows(results, wells, corners)), ""]
    lines += ["5. Area estimate", "----------------", "",
              "Estimated from the schematic by ``pumpbench.junctions.provisional_area``:",
              "resistor segments at ``cacboost.parts.resistor_area``, NMOS footprints of",
              "``hv_nmos.transistor`` and PMOS n-wells of ``provisional_wells``. Routing and",
              "guard rings are not counted.", "",
              rst_table(["part", "um2"],
                        [["resistors", f"{area.resistors:,.0f}"], ["NMOS", f"{area.nmos:,.0f}"],
                         ["PMOS n-wells", f"{area.n_wells:,.0f}"],
                         ["total", f"{area.total:,.0f}"]]), ""]
    if (wells, "tt", "edge_step") in results:
        lines += ["6. Time step", "------------", "",
                  "The same deck at tt with the largest time step at one clock edge and at",
                  "the bench default.", ""]
        lines += [rst_table(*step_rows(results, wells)), ""]
    return lines


def comparison_rows(results, corners):
    """One row of each option and attempt, worst over the corners."""
    rows = []
    for wells in TITLES:
        if not all((wells, name, "rail") in results for name in corners):
            continue
        entries = [results[(wells, name, "rail")][0] for name in corners]
        modes = entries[0].bench.modes
        forward = max((entry.safety[mode].forward_bias_v or 0.0)
                      for entry in entries for mode in modes)
        boost = max(forward_current(entry, "boost") for entry in entries)
        run = max(max(forward_current(entry, "run"), forward_current(entry, "step"))
                  for entry in entries)
        held = [SHORT[klass] for klass in soa.CLASSES
                if all(entry.safety[mode].classes[klass] is None
                       or entry.safety[mode].classes[klass].value >= 0
                       for entry in entries for mode in modes)]
        if wells in ATTEMPTS:
            current = max(cell_current(entry, "run") for entry in entries)
            area = junctions.provisional_area(entries[0].bench.well_netlist, "well_bias").total
            cell = [f"{current * 1e6:.2f}", f"{area:,.0f}"]
        else:
            cell = ["", ""]
        rows.append([wells, f"{forward:+.2f}", f"{boost * 1e9:.3g}", f"{run * 1e9:.3g}",
                     *cell, ", ".join(held) or "none", f"pump_core_{wells}.rst"])
    header = ["option", "worst forward V", "forward boost nA", "forward run nA",
              "cell supply uA", "area um2", "classes held", "record"]
    return header, rows


def envelope_sections(results, corners):
    lines = ["4. Well windows", "---------------", "",
             "With each well at the envelope of its nodes, the table gives how far the",
             "stage nodes fall below the stage input and rise above the stage output. A",
             "p-well that tracks the input must lie at least the first figure below it, and",
             "an n-well that tracks the output at least the second figure above it. The",
             "node columns are the lowest and highest stage node in the mode.", ""]
    lines += [rst_table(*window_rows(results, corners)), ""]
    if ("envelope", RAIL_CORNER, "full") in results:
        lines += ["5. Driver rail", "--------------", "",
                  f"The same sequence at {RAIL_CORNER} with the clock at the rail and at the",
                  "full VDD swing. Gate and node figures cover the run and step modes.", ""]
        lines += [rst_table(*rail_rows(results)), ""]
    return lines


def summary_rows(results, wells, corners):
    rows = []
    for mode in results[(wells, corners[0], "rail")][0].bench.modes:
        margins, held = [], []
        for name in corners:
            result, _ = results[(wells, name, "rail")]
            margins.append(_volts(result.safety[mode].soa_margin_v))
        for klass in soa.CLASSES:
            least = [results[(wells, name, "rail")][0].safety[mode].classes[klass]
                     for name in corners]
            if all(entry is None or entry.value >= 0 for entry in least):
                held.append(SHORT[klass])
        rows.append([mode, *margins, ", ".join(held) or "none"])
    return ["mode", *corners, "classes held at every corner"], rows


def summary(results, corners, command):
    """The least margin of each option by mode and corner, for the datasheet."""
    lines = [f".. Generated by benches/pump_core_sequence.py from the run ``{command}``.", ""]
    for wells in TITLES:
        if not all((wells, name, "rail") in results for name in corners):
            continue
        lines += [f"The least margin of the {TITLES[wells]}, in V, by mode and corner, is "
                  f"given below.", ""]
        lines += [rst_table(*summary_rows(results, wells, corners)), ""]
    rows = comparison_rows(results, corners)
    if rows[1]:
        lines += ["The options and attempts side by side, worst over the corners run, are "
                  "given below.", ""]
        lines += [rst_table(*rows), ""]
    return "\n".join(lines).rstrip() + "\n"


def write_records(results, corners, folder, command):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "pump_core_summary.rst"
    path.write_text(summary(results, corners, command))
    print(f"wrote {path}")
    for wells in TITLES:
        if all((wells, name, "rail") in results for name in corners):
            path = folder / f"pump_core_{wells}.rst"
            path.write_text(record(results, wells, corners, command))
            print(f"wrote {path}")


# --------------------------------------------------------------------------
# Temperature variant
# --------------------------------------------------------------------------

def _run_name(label):
    return "plain" if label in ("rail", "plain") else label


def least_margin(result):
    """Least soa margin over every mode of a run, V."""
    return min(result.safety[mode].soa_margin_v for mode in result.bench.modes)


def temperature_rows(results, wells, corners):
    rows = []
    for name in corners:
        for label in ("rail", RESTORED):
            if (wells, name, label) not in results:
                continue
            result, seconds = results[(wells, name, label)]
            figures = result.figures
            factor = (f"{temperature.corner_factor(result.bench.corner):.3f}"
                      if label == RESTORED else "")
            rows.append([name, _run_name(label), factor,
                         f"{(figures['boost_end'] - result.bench.clock_start) * 1e6:.1f}",
                         f"{figures['t90'] * 1e6:.1f}", f"{figures['vout_settled']:.3f}",
                         f"{figures['vout_min_step']:.3f}", f"{figures['gate3_off']:.3f}",
                         _volts(least_margin(result)),
                         _volts(result.safety["off"].soa_margin_v), f"{seconds:.0f}"])
    header = ["corner", "run", "factor", "boost us", "t90 us", "VOUT settled",
              "VOUT min step", "stage-3 gate off", "least margin", "off margin", "run s"]
    return header, rows


def temperature_section(results, wells, corners, number):
    title = f"{number}. Temperature variant"
    return [title, "-" * len(title), "",
            "ngspice reads the res_xhigh_po body at its 25 C value at every temperature. At",
            "each corner where the kit's factor moves the body by more than 1 %, the same",
            "deck also runs on copies of the core and well-bias netlists with every",
            "res_xhigh_po body scaled by that factor (``pumpbench.temperature``), with the",
            "bench divider scaled alike. The longer or shorter bodies also move the model's",
            "area capacitance, which the silicon does not. The least margin is over all",
            "modes.", "",
            rst_table(*temperature_rows(results, wells, corners)), ""]


def greatest(plain, restored):
    """Greatest figure over the corners, restored where a corner has one.

    `plain` and `restored` map corner names to figures; gives (figure, name).
    """
    if not plain:
        raise ValueError("no plain figures to pick from")
    unknown = set(restored) - set(plain)
    if unknown:
        raise ValueError(f"restored figures of corners with no plain run: "
                         f"{', '.join(sorted(unknown))}")
    chosen = {name: restored.get(name, figure) for name, figure in plain.items()}
    name = max(chosen, key=chosen.get)
    return chosen[name], name


# --------------------------------------------------------------------------
# Off-state bleeder attempts
# --------------------------------------------------------------------------

def core_variant(resistance, folder):
    """pump_core exported with bleeder halves of `resistance`, in `folder`.

    With no resistance the generator's own bleeder is drawn.
    """
    folder.mkdir(parents=True, exist_ok=True)
    bleeder = [] if resistance is None else ["--bleeder", repr(resistance)]
    subprocess.run([sys.executable, str(ROOT / "xschem" / "pump_core.py"), "--out", str(folder),
                    *bleeder], check=True, capture_output=True, text=True)
    return _export(folder, "pump_core")


def bleeder_runs(values, corners, folder, restore=False):
    """Bench, run folder and core netlist of each off-state run.

    Keys are (bleeder ohm, corner name, run). With `restore`, each hot and
    cold corner also runs restored, and the chosen well-bias attempt runs
    on the drawn core under the key "chosen"; the attempt's number is
    given with the runs.
    """
    lock = netlists.lock_corners()
    folder = pathlib.Path(folder)
    runs, attempt = {}, None
    for resistance in values:
        variant = folder / f"bleeder_{resistance / 1e6:g}M"
        netlist = core_variant(resistance, variant)
        for name in corners:
            bench = sequence.SequenceBench(corner=lock[name], wells="fixed")
            runs[(resistance, name, "plain")] = (bench, variant / name, netlist)
    if restore:
        chosen = folder / "chosen"
        netlist = core_variant(None, chosen)
        attempt, cell = chosen_netlist(chosen)
        for name in corners:
            bench = sequence.SequenceBench(corner=lock[name], wells="well_bias",
                                           well_netlist=cell)
            runs[("chosen", name, "plain")] = (bench, chosen / name, netlist)
        for (label, name, _), (bench, path, netlist) in list(runs.items()):
            if temperature.restorable(bench.corner):
                restored_path = path.parent / f"{name}_{RESTORED}"
                restored_bench, core = temperature.restored_bench(bench, netlist, restored_path)
                runs[(label, name, RESTORED)] = (restored_bench, restored_path, core)
    # The chosen cell's runs take four times as long, so they start first
    runs = dict(sorted(runs.items(), key=lambda item: item[0][0] != "chosen"))
    return runs, attempt


def bleeder_record(values, results, corners, command):
    title = "Pump core off state, bleeder attempts"
    lines = [title, "=" * len(title), "",
             f"Generated by ``benches/pump_core_sequence.py`` from the run ``{command}``.",
             "Each attempt exports ``pump_core`` with every bleeder half at the resistance",
             "given (``xschem/pump_core.py --bleeder``) and runs the sequence with the fixed",
             "ties at each corner. The figure is the largest voltage from a stage-3 gate to",
             f"either diffusion in the off mode, against the {OFF_GATE_LIMIT:g} V of plan R14.",
             "The area is that of the twelve halves in ``cacboost.parts.resistor_area``.", ""]
    from cacboost import parts
    header = ["bleeder MOhm", *corners, "worst", "area um2"]
    rows = []
    for resistance in values:
        gates = [results[(resistance, name, "plain")][0].figures["gate3_off"]
                 for name in corners]
        rows.append([f"{resistance / 1e6:g}", *[f"{gate:.2f}" for gate in gates],
                     f"{max(gates):.2f}", f"{12 * parts.resistor_area(resistance):,.0f}"])
    lines += [rst_table(header, rows)]
    return "\n".join(lines).rstrip() + "\n"


def _gates(results, label, corners, run):
    return {name: results[(label, name, run)][0].figures["gate3_off"] for name in corners
            if (label, name, run) in results}


def factor_rows(corners):
    lock = netlists.lock_corners()
    rows = []
    for name in corners:
        corner = lock[name]
        factor = temperature.corner_factor(corner)
        rows.append([name, f"{corner.temp:g}", corner.res,
                     f"{temperature.SHEETS[corner.res]:g}", f"{factor:.3f}",
                     RESTORED if temperature.restorable(corner) else "plain only"])
    return ["corner", "temp C", "res", "sheet ohm/sq", "body factor", "runs"], rows


def bleeder_temperature_rows(values, results, corners):
    rows = []
    for resistance in values:
        plain = _gates(results, resistance, corners, "plain")
        restored = _gates(results, resistance, corners, RESTORED)
        for run, gates in (("plain", plain), (RESTORED, restored)):
            worst = greatest(plain, {} if run == "plain" else restored)
            rows.append([f"{resistance / 1e6:g}", run,
                         *[f"{gates[name]:.2f}" if name in gates else "" for name in corners],
                         f"{worst[0]:.2f} {worst[1]}"])
    return ["bleeder MOhm", "run", *corners, "worst"], rows


def off_time_constant(result):
    """Time constant of VOUT over the off mode, from its two ends, s."""
    start, end = result.figures["vout_end_step"], result.figures["vout_end_off"]
    if not 0 < end < start:
        raise ValueError(f"VOUT went from {start:.3f} V to {end:.3f} V over the off mode, "
                         f"not a decay")
    return result.figures["off_length"] / math.log(start / end)


def chosen_rows(results, corners):
    rows = []
    for name in corners:
        for run in ("plain", RESTORED):
            if ("chosen", name, run) not in results:
                continue
            result, seconds = results[("chosen", name, run)]
            off = result.safety["off"]
            gate = off.classes["gate"]
            rows.append([name, run, f"{result.figures['gate3_off']:.3f}",
                         _volts(off.soa_margin_v), _volts(gate.value if gate else None),
                         gate.device if gate else "", f"{result.figures['vout_end_off']:.3f}",
                         f"{off_time_constant(result) * 1e6:.0f}",
                         _charge(result.well_charge["off"].value, False),
                         f"{cell_current(result, 'off') * 1e6:.2f}",
                         _volts(least_margin(result)), f"{seconds:.0f}"])
    header = ["corner", "run", "stage-3 gate off", "off margin", "off gate margin",
              "gate device", "VOUT end off", "VOUT tau us", "off well charge",
              "cell supply off uA", "least margin", "run s"]
    return header, rows


def decay_rows(results, corners):
    """Off-mode time constant of VOUT, restored against plain, beside the body factor."""
    rows = []
    for name in corners:
        if ("chosen", name, RESTORED) not in results:
            continue
        plain = off_time_constant(results[("chosen", name, "plain")][0])
        result = results[("chosen", name, RESTORED)][0]
        restored = off_time_constant(result)
        rows.append([name, f"{temperature.corner_factor(result.bench.corner):.3f}",
                     f"{plain * 1e6:.0f}", f"{restored * 1e6:.0f}", f"{restored / plain:.3f}"])
    return ["corner", "body factor", "plain tau us", "restored tau us", "ratio"], rows


def largest_change(values, results, corners):
    """Largest move of the stage-3 gate figure from plain to restored, as text."""
    moves = []
    for label in [*values, "chosen"]:
        plain = _gates(results, label, corners, "plain")
        for name, gate in _gates(results, label, corners, RESTORED).items():
            moves.append((abs(gate - plain[name]), gate - plain[name], label, name))
    if not moves:
        raise ValueError("no restored run to compare")
    _, move, label, name = max(moves)
    what = "the chosen well bias" if label == "chosen" else f"{label / 1e6:g} MOhm bleeders"
    return f"{move:+.3f} V, with {what} at {name}"


def bleeder_temperature_record(values, results, corners, attempt, command):
    title = "Pump core off state at temperature"
    lines = [title, "=" * len(title), "",
             f"Generated by ``benches/pump_core_sequence.py`` from the run ``{command}``.",
             "ngspice reads the res_xhigh_po body at its 25 C value at every temperature,",
             "since the body is an expression of its terminal voltages. Each run below is",
             "made plain and, at the hot and cold corners, on copies of the netlists with",
             "every res_xhigh_po body scaled to the kit's tc1 and tc2 at the corner",
             "(``pumpbench.temperature``). The bench divider, which stands for the",
             "res_xhigh_po feedback divider, is scaled alike. The longer or shorter bodies",
             "also move the model's area capacitance by about the same factor, which the",
             "silicon does not. The heads keep the coefficients that ngspice applies to them.",
             "",
             "1. Body factor", "--------------", "",
             "The body factor is the resistance at the corner's temperature over that at",
             "25 C. The kit's tc1 follows the sheet of the passive corner. A restored run is",
             f"made where the factor departs from 1 by more than "
             f"{temperature.RESTORE_LEAST * 100:g} %.", "",
             rst_table(*factor_rows(corners)), "",
             "2. Bleeder attempts", "-------------------", "",
             "Each attempt exports ``pump_core`` with every bleeder half at the resistance",
             "given (``xschem/pump_core.py --bleeder``) and runs the sequence with the fixed",
             "ties. The figure is the largest voltage in V from a stage-3 gate to either",
             f"diffusion in the off mode, against the {OFF_GATE_LIMIT:g} V of plan R14. The worst of a",
             "restored row takes the plain figure where a corner has no restored run.", "",
             rst_table(*bleeder_temperature_rows(values, results, corners)), ""]
    if any(key[0] == "chosen" for key in results):
        lines += ["3. Chosen well bias", "-------------------", "",
                  "The drawn ``pump_core`` with the chosen well-bias cell",
                  f"(``xschem/well_bias.py`` attempt {attempt}) in the off mode. Margins are the",
                  "least to the kit rating in V. The off gate margin is that of the gate class",
                  "alone, and the least margin is over all modes. A current the cell draws from",
                  "the output of stage k counts k + 1 times in its supply current. The VOUT",
                  "time constant is the off mode's length over the log of VOUT at its start",
                  "over VOUT at its end.", "",
                  rst_table(*chosen_rows(results, corners)), "",
                  "In the off mode VOUT discharges mainly through the bench divider, which the",
                  "restored run scales with the bodies, so its time constant should follow the",
                  "body factor. The ratio below compares them.", "",
                  rst_table(*decay_rows(results, corners)), ""]
    number = 4 if any(key[0] == "chosen" for key in results) else 3
    title = f"{number}. Largest change"
    lines += [title, "-" * len(title), "",
              "The largest move of the stage-3 gate figure from a plain run to its restored",
              f"run is {largest_change(values, results, corners)}.", ""]
    return "\n".join(lines).rstrip() + "\n"


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the pump core sequence and write its records.")
    parser.add_argument("--corners", nargs="+", help="lock corners (default all)")
    parser.add_argument("--wells", nargs="+", choices=list(TITLES),
                        help="well options and well_bias attempts (default all)")
    parser.add_argument("--step-check", choices=ATTEMPTS,
                        help="also run this attempt at tt with the time step at one edge")
    parser.add_argument("--bleeders", nargs="+", type=float, metavar="OHM",
                        help="off-state attempts with these bleeder halves, fixed ties")
    parser.add_argument("--restore-temperature", action="store_true",
                        help="also run the hot and cold corners on netlists with every "
                             "res_xhigh_po body scaled to the corner temperature")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the run folders")
    parser.add_argument("--records", default=str(RECORDS), help="folder of the records")
    parser.add_argument("--no-records", action="store_true", help="print only")
    arguments = parser.parse_args(argv)

    try:
        corners = list(netlists.chosen_corners(arguments.corners))
    except netlists.NetlistError as error:
        parser.error(str(error))
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    runs = pathlib.Path(arguments.runs)
    if runs.exists():
        shutil.rmtree(runs)
    command = " ".join([COMMAND] + (argv if argv is not None else sys.argv[1:]))
    restore = arguments.restore_temperature

    if arguments.bleeders:
        planned, attempt = bleeder_runs(arguments.bleeders, corners, runs, restore)
        results, failures = run_pool(planned, arguments.jobs)
        for key, error in failures.items():
            print(f"error: {' '.join(map(_label, key))}: {error}", file=sys.stderr)
        if failures:
            return 1
        if restore:
            text = bleeder_temperature_record(arguments.bleeders, results, corners, attempt,
                                              command)
            name = "pump_core_bleeders_temperature.rst"
        else:
            text = bleeder_record(arguments.bleeders, results, corners, command)
            name = "pump_core_bleeders.rst"
        print(text)
        if not arguments.no_records:
            path = pathlib.Path(arguments.records) / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(f"wrote {path}")
        return 0

    options = arguments.wells or list(TITLES)
    if arguments.step_check and (arguments.step_check not in options or "tt" not in corners):
        parser.error("--step-check needs its attempt among --wells and tt among --corners")
    results, failures = run_all(arguments.jobs, runs, corners=corners, options=options,
                                rail=RAIL_CORNER in corners and "envelope" in options,
                                step_check=arguments.step_check, restore=restore)
    for key, error in failures.items():
        print(f"error: {' '.join(key)}: {error}", file=sys.stderr)
    for wells in options:
        if all((wells, name, "rail") in results for name in corners):
            print(record(results, wells, corners, command))
    if not arguments.no_records:
        write_records(results, corners, pathlib.Path(arguments.records), command)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
