# --------------------------------------------------------------------------
# cli.py    cacboost command line
# --------------------------------------------------------------------------

import argparse
import dataclasses
import json
import pathlib
import re
import sys

from cacboost import boost, dickson, optimise, report, specification, validation
from cacboost.devices import ModelError

# SPICE scale suffixes; m is milli and meg is mega, as in SPICE
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$", re.I)

FIGURES = ("vout_v", "rout_ohm", "iin_a", "efficiency", "peak_ma", "peak_period_ma",
           "t90_us")


# --------------------------------------------------------------------------
# Values
# --------------------------------------------------------------------------

def spice_number(text):
    """A number with an optional SPICE suffix, such as 2.5p, 10meg or 20u."""
    match = VALUE.match(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    number, suffix = match.groups()
    suffix = suffix.lower()
    if suffix and suffix not in SUFFIXES:
        raise argparse.ArgumentTypeError(
            f"{text!r} has the unknown suffix {suffix!r}; use one of "
            f"{', '.join(SUFFIXES)} with no unit after it")
    return float(number) * SUFFIXES.get(suffix, 1.0)


def whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None


# --------------------------------------------------------------------------
# cacboost model
# --------------------------------------------------------------------------

def _model_parser(commands):
    parser = commands.add_parser(
        "model", help="steady state and boost of one pump",
        description="Predict the output, output resistance, input current, efficiency, "
                    "zero-load boost peak and boost time of a two-phase Dickson pump.")
    required = parser.add_argument_group("design point")
    required.add_argument("--stages", type=whole, required=True, help="stage count N")
    required.add_argument("--cap", type=spice_number, required=True,
                          help="capacitance of one stage capacitor, F")
    required.add_argument("--freq", type=spice_number, required=True, help="clock, Hz")
    required.add_argument("--load", type=spice_number,
                          help="load current, A (default 0 with --load-res, else required)")
    required.add_argument("--vdd", type=spice_number, required=True, help="supply, V")

    optional = parser.add_argument_group("stage and clock")
    optional.add_argument("--kind", choices=dickson.KINDS, default="cross")
    optional.add_argument("--boost-freq", type=spice_number,
                          help="clock of the zero-load boost, Hz (default --freq)")
    optional.add_argument("--edge", type=spice_number, default=dickson.Pump.edge,
                          help="full-swing ramp of a clock edge, s")
    optional.add_argument("--swing", type=spice_number, help="clock amplitude, V (default VDD)")
    optional.add_argument("--alpha", type=spice_number, help="C / (C + C_s)")
    optional.add_argument("--switch-drop", type=spice_number, help="switch drop a stage, V")
    optional.add_argument("--quiescent", type=spice_number, default=0.0, help="A")
    optional.add_argument("--bottom", type=spice_number, default=0.0,
                          help="bottom-plate parasitic of a stage capacitor, F")
    optional.add_argument("--output-cap", type=spice_number,
                          default=dickson.Pump.output_capacitance, help="F")
    optional.add_argument("--divider", type=spice_number, help="output to VSS, ohm")
    optional.add_argument("--load-res", type=spice_number, metavar="OHM",
                          help="resistive load from the output to VSS, ohm, drawn beside "
                               "--load")
    optional.add_argument("--diode", metavar="DEVICE",
                          help=f"diode device of a classic chain, one of "
                               f"{', '.join(dickson.DIODES)} (default {dickson.DIODES[0]})")
    optional.add_argument("--diode-body", choices=dickson.BODIES,
                          help="body of a classic chain's diodes: vss, or anode, which "
                               "needs each diode in its own isolated p-well (default vss)")
    optional.add_argument("--wells", choices=dickson.WELLS, default="fixed")
    optional.add_argument("--corner", default="tt", help="a corner of the device figures")
    optional.add_argument("--json", action="store_true", help="print one JSON object")
    parser.set_defaults(run=run_model)


def model_figures(pump, boost_frequency=None):
    """The figures of `cacboost model` for one design point."""
    figures = dickson.process(pump)
    if boost_frequency is not None:
        boosted = boost.boost(dataclasses.replace(pump, frequency=boost_frequency), figures)
    else:
        boosted = boost.boost(pump, figures)
    return {
        "vout_v":         dickson.output_voltage(pump, figures),
        "rout_ohm":       dickson.output_resistance(pump, figures),
        "iin_a":          dickson.input_current(pump, figures),
        "efficiency":     dickson.efficiency(pump, figures),
        "peak_ma":        boosted.peak * 1e3,
        "peak_period_ma": boosted.period * 1e3,
        "t90_us":         boosted.t90 * 1e6,
    }


def run_model(options):
    if options.load is None and options.load_res is None:
        raise ModelError("--load is required unless --load-res gives a resistive load")
    described = [option for option, value in (("--diode", options.diode),
                                              ("--diode-body", options.diode_body))
                 if value is not None]
    if described and options.kind != "classic":
        verb = "applies" if len(described) == 1 else "apply"
        raise ModelError(f"{' and '.join(described)} {verb} to the diodes of a classic chain "
                         f"only; --kind {options.kind} has none")
    pump = dickson.Pump(stages=options.stages, capacitance=options.cap,
                        frequency=options.freq, vdd=options.vdd,
                        load=0.0 if options.load is None else options.load,
                        kind=options.kind, swing=options.swing, edge=options.edge,
                        alpha=options.alpha, switch_drop=options.switch_drop,
                        quiescent=options.quiescent, bottom=options.bottom,
                        output_capacitance=options.output_cap, divider=options.divider,
                        wells=options.wells, corner=options.corner,
                        diode=options.diode or dickson.Pump.diode,
                        diode_body=options.diode_body or dickson.Pump.diode_body,
                        load_resistance=options.load_res)
    if options.boost_freq is not None and not options.boost_freq > 0:
        raise ModelError(f"boost frequency must be a positive number, not {options.boost_freq!r}")
    figures = model_figures(pump, options.boost_freq)
    for warning in dickson.rating_warnings(pump):
        print(f"cacboost model: warning: {warning}", file=sys.stderr)
    if options.json:
        print(json.dumps(figures))
    else:
        for name in FIGURES:
            print(f"{name:<14} = {figures[name]:.6g}")
    return 0


# --------------------------------------------------------------------------
# cacboost size
# --------------------------------------------------------------------------

def _size_parser(commands):
    parser = commands.add_parser(
        "size", help="size the pump and write the report and parameter files",
        description="Choose the least-area pump that meets the specification at every "
                    "corner, and write the sizing report, the figure table and the "
                    "parameter files.")
    parser.add_argument("--spec", type=pathlib.Path,
                        help="specification file (default: the embedded specification "
                             "of the 9 V pump)")
    parser.add_argument("--out", type=pathlib.Path, default=report.OUTPUT,
                        help=f"folder of the written files (default {report.OUTPUT})")
    parser.set_defaults(run=run_size)


def run_size(options):
    spec = specification.load(options.spec)
    sizing = optimise.size(spec)
    written = report.write(sizing, options.out)

    design = sizing.evaluation.design
    print(f"stages {design.stages}, stage capacitor {design.capacitance * 1e12:.3f} pF, "
          f"output capacitor {design.output_capacitance * 1e12:g} pF, "
          f"area {sizing.evaluation.area['total']:.0f} um2")
    for row in sizing.rows + sizing.constraints:
        state = "met" if row.met else ("missed, stretch" if row.stretch else "MISSED")
        print(f"{row.name:<22} {row.value * row.scale:10.4g} {row.unit:<4} "
              f"at {row.corner:<12} limit {row.limit * row.scale:g}  {state}")
    for path in written:
        print(f"wrote {path}")
    return 0


# --------------------------------------------------------------------------
# Entry
# --------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="cacboost",
                                     description="Sizing tool for integrated Dickson charge pumps.")
    commands = parser.add_subparsers(dest="command", required=True)
    _model_parser(commands)
    _size_parser(commands)
    validation.validate_parser(commands)
    options = parser.parse_args(arguments)
    try:
        return options.run(options)
    except (ModelError, specification.SpecificationError) as error:
        print(f"cacboost {options.command}: error: {error}", file=sys.stderr)
        return 2
    except optimise.SizingError as error:
        print(f"cacboost {options.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
