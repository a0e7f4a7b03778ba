# --------------------------------------------------------------------------
# report.py    sizing report, figure table and parameter files
# --------------------------------------------------------------------------

import json
import os
import pathlib
import tempfile

import pandas

from cacboost import optimise

OUTPUT = pathlib.Path("build") / "sizing"
FILES = ("report.rst", "corners.csv", "pump_params.spice", "pump_params.json")

GENERATOR = "cacboost size"

# Parameter name, unit, printed scale and description
PARAMETERS = (
    ("stages",          "",     1,     "stage count N"),
    ("halves",          "",     1,     "half pumps, 2 when interleaved"),
    ("stage_cap",       "pF",   1e12,  "stage capacitor of one branch, at tt"),
    ("stage_mim_units", "",     1,     "MIM units of a series stage capacitor"),
    ("stage_mim_side",  "um",   1,     "side of each such unit, both layers"),
    ("first_mim_units", "",     1,     "MIM units of a stage-1 capacitor, layers in parallel"),
    ("first_mim_side",  "um",   1,     "side of each such unit, both layers"),
    ("nmos_w",          "um",   1,     "stage NMOS width"),
    ("pmos_w",          "um",   1,     "stage PMOS width"),
    ("switch_l",        "um",   1,     "stage switch length"),
    ("out_cap",         "pF",   1e12,  "output capacitor, series pair, at tt"),
    ("out_mim_units",   "",     1,     "MIM units of the output capacitor"),
    ("out_mim_side",    "um",   1,     "side of each such unit, both layers"),
    ("bleeder_r",       "MOhm", 1e-6,  "bleeder across each half of a series stage pair"),
    ("bleeder_l",       "um",   1,     "res_xhigh_po length of a bleeder at 0.35 um"),
    ("divider_r",       "MOhm", 1e-6,  "feedback divider, VOUT to VSS"),
    ("f_run",           "MHz",  1e-6,  "run clock at the slowest oscillator corner"),
    ("f_boost",         "MHz",  1e-6,  "boost clock cap at the fastest oscillator corner"),
    ("t1_w",            "um",   1,     "T1 and T4 width, boost range"),
    ("t1_l",            "um",   1,     "T1 and T4 length"),
    ("t2_w",            "um",   1,     "T2 and T3 width, the rest of the run range"),
    ("t2_l",            "um",   1,     "T2 and T3 length"),
    ("osc_cap",         "pF",   1e12,  "oscillator timing capacitor C2"),
    ("driver_nmos_w",   "um",   1,     "NMOS of the last inverter of each phase chain"),
    ("driver_pmos_w",   "um",   1,     "PMOS of the last inverter of each phase chain"),
    ("driver_taper",    "",     1,     "taper of each phase chain"),
    ("vdrv_decap",      "pF",   1e12,  "VDRV decoupling"),
    ("boost_duration",  "us",   1e6,   "boost timer t_boost"),
)

# Parameters of the p-well tap string, then of each tap by stage
STRING_PARAMETERS = (
    ("tap_string_r",        "MOhm", 1e-6,  "p-well tap string from OUT{top}, end to end"),
)
TAP_PARAMETERS = (
    ("pw{stage}_tap_ratio", "",     1,     "p-well {stage} tap, its share of OUT{top}"),
)

# Per-corner figures of the CSV and the report, with unit and scale
FIGURES = (
    ("run_clock",     "run clock",             "MHz", 1e-6),
    ("open_output",   "open-loop output",      "V",   1),
    ("load_clock",    "clock at 20 uA",        "MHz", 1e-6),
    ("efficiency",    "efficiency",            "%",   1e2),
    ("ripple",        "ripple",                "mV",  1e3),
    ("undershoot",    "load-step undershoot",  "V",   1),
    ("vout_low",      "lowest output",         "V",   1),
    ("vout_high",     "highest output",        "V",   1),
    ("noload_clock",  "no-load clock",         "kHz", 1e-3),
    ("noload_supply", "no-load supply",        "uA",  1e6),
    ("boost_clock",   "boost clock",           "MHz", 1e-6),
    ("peak",          "boost peak",            "mA",  1e3),
    ("t90",           "t90",                   "us",  1e6),
    ("overshoot",     "boost overshoot",       "V",   1),
    ("driver_charge", "driver charge",         "pC",  1e12),
    ("gate_off",      "stage-3 gate, clocks off", "V", 1),
    ("tap_current",   "tap string at the supply", "uA", 1e6),
    ("tap_body",      "tap body, largest",     "V",   1),
    ("tap_forward",   "tap forward bias, largest", "V", 1),
)

# Column suffix of a unit in the CSV
UNIT_NAMES = {"%": "pct"}

AREA_PARTS = (
    ("stages",     "stages, capacitors, switches and rings"),
    ("output_cap", "output capacitor"),
    ("bleeders",   "bleeders"),
    ("divider",    "feedback divider"),
    ("taps",       "p-well tap string of the well-bias cell"),
    ("drivers",    "clock driver chains"),
    ("decoupling", "VDRV decoupling beyond the MIM arrays"),
    ("well_bias",  "well-bias cell apart from its tap string, allowance"),
    ("other",      "regulator, sequencer and bias, allowance"),
    ("rings",      "VSS rings of the arrays and the block"),
    ("routing",    "routing"),
    ("total",      "block"),
)


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

def parameter_table(sizing):
    """Every parameter as (name, unit, scale, description), the taps last."""
    # A stage 1 drawn as the others' series pair has no parallel plates
    table = [entry for entry in PARAMETERS
             if entry[0] in sizing.parameters or not entry[0].startswith("first_mim")]
    taps = sizing.evaluation.taps
    if not taps:
        return table
    top = optimise.string_stage(sizing.spec) - 1
    table += [(name, unit, scale, about.format(top=top))
              for name, unit, scale, about in STRING_PARAMETERS]
    for stage in taps:
        table += [(name.format(stage=stage), unit, scale, about.format(stage=stage, top=top))
                  for name, unit, scale, about in TAP_PARAMETERS]
    return table


def figure_table(sizing):
    """The per-corner figures as a pandas table, one row a corner."""
    rows = []
    for corner, figures in sizing.evaluation.corners.items():
        row = {"corner": corner}
        for key, _, unit, scale in FIGURES:
            row[f"{key}_{UNIT_NAMES.get(unit, unit.lower())}"] = figures[key] * scale
        rows.append(row)
    return pandas.DataFrame(rows)


def _list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def _number(value, digits=4):
    if isinstance(value, int):
        return str(value)
    if abs(value) >= 10 ** digits:
        return f"{value:.0f}"
    return f"{value:.{digits}g}"


def _row_cells(row):
    sense = ">=" if row.sense == "min" else "<="
    bound = "" if row.bound == row.limit else f"{sense} {_number(row.bound * row.scale)}"
    state = "met" if row.met else ("missed (stretch)" if row.stretch else "MISSED")
    return [row.name, f"{sense} {_number(row.limit * row.scale)} {row.unit}",
            bound, _number(row.value * row.scale), row.corner,
            _number(row.margin * row.scale, 3), state]


# --------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------

def report_text(sizing):
    spec = sizing.spec
    evaluation = sizing.evaluation
    design = evaluation.design
    parameters = sizing.parameters
    title = "Sizing report of the charge pump"
    lines = ["=" * len(title), title, "=" * len(title), "",
             f"Written by ``{GENERATOR}`` from {spec.source}. Do not edit; run the "
             f"command again.", ""]

    # Design
    lines += ["1. Design", "=========", "",
              f"The pump has {design.stages} cross-coupled stages"
              + (" in two interleaved half pumps" if design.interleaved else "")
              + f". It is the least-area design of {sizing.search.candidates} in the search, "
              f"found after {sizing.search.evaluated} were evaluated at every corner. "
              "The parameters are listed in the table below.", ""]
    rows = []
    for name, unit, scale, about in parameter_table(sizing):
        rows.append([f"``{name}``", _number(parameters[name] * scale), unit, about])
    lines += _list_table(["Parameter", "Value", "Unit", "Description"], rows, "18 12 8 62")

    if evaluation.taps:
        top = optimise.string_stage(spec) - 1
        lines += [f"The p-well of each stage from 2 on sits on a tap of one res_xhigh_po "
                  f"string of {_number(spec.string_resistance * 1e-6)} MOhm from OUT{top}, "
                  f"switched off with EN. The ratios are those of the drawn string, and "
                  f"they are checked, not chosen. The window of each tap holds the ratios "
                  f"that meet the body rating and the dip of its stage's nodes at every "
                  f"corner at both ends of the boost. They are listed below.", ""]
        rows = []
        for stage, tap in evaluation.taps.items():
            low, high = tap["window"]
            inside = "yes" if low <= tap["ratio"] <= high else "no"
            rows.append([f"PW{stage}", f"OUT{stage - 1}", _number(tap["ratio"]),
                         _number(low), _number(high), inside])
        lines += _list_table(["Tap", "Stage input", "Drawn ratio", "Least ratio",
                              "Greatest ratio", "Inside"], rows, "10 16 18 18 20 18")

    lines += ["The next smaller value of each search variable fails as listed below.", ""]
    rows = [[name, text] for name, text in sizing.neighbours.items()]
    lines += _list_table(["Variable", "Next smaller value"], rows, "22 78")

    # Rows
    lines += ["2. Specification rows", "======================", "",
              "Each row gives the worst corner of the prediction. The bound holds the "
              "prediction inside the limit by the share that the model may be off. The "
              "margin is taken to the limit.", ""]
    header = ["Row", "Limit", "Bound", "Predicted", "Corner", "Margin", "State"]
    lines += _list_table(header, [_row_cells(row) for row in sizing.rows],
                         "20 14 12 12 14 12 16")
    lines += ["The design constraints of the plan that are not rows are listed below.", ""]
    lines += _list_table(header, [_row_cells(row) for row in sizing.constraints],
                         "20 14 12 12 14 12 16")

    # Corners
    lines += ["3. Figures per corner", "=====================", "",
              "The predicted figures at each corner are listed below, also in "
              "``corners.csv``.", ""]
    corners = list(evaluation.corners)
    rows = []
    for key, label, unit, scale in FIGURES:
        rows.append([f"{label}, {unit}"] + [_number(evaluation.corners[corner][key] * scale)
                                            for corner in corners])
    lines += _list_table(["Figure"] + corners, rows, " ".join(["22"] + ["13"] * len(corners)))

    # Area
    lines += ["4. Area", "=======", "",
              "The area counts every capacitor, resistor, MIM margin and ring. The parts "
              "are listed below.", ""]
    rows = [[label, _number(evaluation.area[key], 6)] for key, label in AREA_PARTS]
    lines += _list_table(["Part", "Area, um2"], rows, "70 30")

    # Other arrangement
    lines += ["5. Other arrangement", "====================", ""]
    other = sizing.alternative
    if other is None:
        searched = sizing.other_search
        reasons = ", ".join(f"{count} on {reason}" for reason, count in
                            sorted(searched.rejections.items(), key=lambda item: -item[1]))
        lines += [f"No design of the other arrangement meets the specification. Of its "
                  f"{searched.candidates} candidates, {searched.evaluated} were evaluated "
                  f"and rejected, {reasons}.", ""]
    else:
        mine, theirs = ("interleaved", "single") if design.interleaved else \
            ("single", "interleaved")
        lines += [f"The {theirs} arrangement was sized in the same way. The two are "
                  f"compared below.", ""]
        designs = (design, other.evaluation.design)
        keys = (("stages", "", 1, lambda item: item.stages),
                ("stage capacitance a branch, both halves", "pF", 1e12,
                 lambda item: item.capacitance),
                ("output capacitor", "pF", 1e12, lambda item: item.output_capacitance),
                ("bleeder", "MOhm", 1e-6, lambda item: item.bleeder))
        rows = [[f"{label}, {unit}" if unit else label]
                + [_number(value(item) * scale) for item in designs]
                for label, unit, scale, value in keys]
        rows.append(["boost clock cap, MHz", _number(sizing.parameters["f_boost"] * 1e-6),
                     _number(other.parameters["f_boost"] * 1e-6)])
        for mine_row, other_row in zip(sizing.rows, other.rows):
            rows.append([f"{mine_row.name}, {mine_row.unit}",
                         _number(mine_row.value * mine_row.scale),
                         _number(other_row.value * other_row.scale)])
        lines += _list_table(["Figure", mine, theirs], rows, "40 30 30")

    # Basis
    lines += ["6. Basis", "========", "",
              "The steady state and the boost come from ``cacboost.dickson`` and "
              "``cacboost.boost``, compared with ngspice in ``doc/cacboost_model.rst``. "
              "The oscillator, the clock driver, the off-state decay, the p-well taps "
              "and the area come from the hand models of ``cacboost.parts``, which no "
              "simulation of this block has yet checked. The dips of the stage nodes "
              "below their inputs are an estimate from the specification, not a model "
              "figure. The wells phase of the sequence is not modelled, so t90 and the "
              "peak hold the boost alone.", ""]
    return "\n".join(lines)


# --------------------------------------------------------------------------
# Parameter files
# --------------------------------------------------------------------------

# Unit of each printed unit in the parameter files; sizes stay in um as the
# kit's device parameters take them
FILE_UNITS = {"": "", "pF": "F", "MOhm": "ohm", "MHz": "Hz", "us": "s", "um": "um"}


def spice_text(sizing):
    lines = [f"* pump_params.spice    written by {GENERATOR} from {sizing.spec.source}",
             "* Do not edit; run the command again.", ""]
    table = parameter_table(sizing)
    width = max(len(name) for name, *_ in table)
    for name, unit, _, about in table:
        value = sizing.parameters[name]
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        unit = FILE_UNITS[unit]
        lines += [f"* {about}" + (f", {unit}" if unit else ""),
                  f".param {name:<{width}} = {text}"]
    return "\n".join(lines) + "\n"


def json_text(sizing):
    parameters = parameter_table(sizing)
    table = {
        "generated_by": f"{GENERATOR} from {sizing.spec.source}",
        "parameters":   {name: sizing.parameters[name] for name, *_ in parameters},
        "units":        {name: FILE_UNITS[unit] for name, unit, *_ in parameters},
        "rows":         {row.name: {"value": row.value, "limit": row.limit,
                                    "corner": row.corner, "met": row.met}
                         for row in sizing.rows + sizing.constraints},
        "area_um2":     sizing.evaluation.area,
    }
    return json.dumps(table, indent=2) + "\n"


def write(sizing, folder=OUTPUT):
    """Write the four files together; on any failure none is left half written."""
    folder = pathlib.Path(folder)
    texts = {
        "report.rst":        report_text(sizing),
        "corners.csv":       figure_table(sizing).to_csv(index=False, float_format="%.6g"),
        "pump_params.spice": spice_text(sizing),
        "pump_params.json":  json_text(sizing),
    }
    folder.mkdir(parents=True, exist_ok=True)
    staging = pathlib.Path(tempfile.mkdtemp(prefix=".sizing-", dir=folder))
    try:
        for name, text in texts.items():
            (staging / name).write_text(text)
        for name in texts:
            os.replace(staging / name, folder / name)
    finally:
        for leftover in staging.iterdir():
            leftover.unlink()
        staging.rmdir()
    return [folder / name for name in texts]
