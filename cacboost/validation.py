# --------------------------------------------------------------------------
# validation.py    model figures against ngspice runs of kit devices
# --------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import itertools
import json
import math
import os
import pathlib
import shutil
import sys
import time

from cacboost import boost, devices, dickson, netlists, resistors
from cacboost.devices import ModelError

# A figure passes within 15 % of ngspice
TOLERANCE = 0.15

# Steady state at the block's run clock with 5 ns edges, and a zero-load
# boost from a precharged chain at the boost clock of the plan's peak budget
RUN_FREQUENCY   = 8e6
BOOST_FREQUENCY = 2e6
EDGE            = 5e-9
LOAD            = 20e-6
CLOCK_START     = 0.2e-6

# Run lengths: the steady figures average the last 4 us; the boost runs
# until the output has settled within a few mV
CROSS_STEADY    = 16e-6
CLASSIC_STEADY  = 40e-6
CROSS_BOOST     = 50e-6
CLASSIC_BOOST   = 80e-6
AVERAGE         = 4e-6
SETTLE          = 5e-6


# Scale and unit of each figure when printed
UNITS = {"vout_v": (1.0, "V"), "iin_a": (1e6, "uA"), "peak_ma": (1.0, "mA"),
         "t90_us": (1.0, "us")}


@dataclasses.dataclass(frozen=True)
class Comparison:
    figure:  str
    model:   float
    ngspice: float

    @property
    def error(self):
        return (self.model - self.ngspice) / self.ngspice

    @property
    def within(self):
        return abs(self.error) <= TOLERANCE

    def line(self):
        scale, unit = UNITS[self.figure]
        mark = "within" if self.within else "MISS"
        return (f"{self.figure:<8} model {self.model * scale:8.4g} {unit:<2}  "
                f"ngspice {self.ngspice * scale:8.4g} {unit:<2}  "
                f"{self.error * 100:+6.1f} %  {mark}")


# --------------------------------------------------------------------------
# Benches and the model of the same chain
# --------------------------------------------------------------------------

def _benches(bench, lock, steady_stop, boost_stop):
    """The steady-state bench at the run clock and the boost bench of one chain."""
    steady = bench(corner=lock, frequency=RUN_FREQUENCY, edge=EDGE, load=LOAD, stop=steady_stop,
                   output_windows=((steady_stop - AVERAGE, steady_stop),),
                   supply_window=(steady_stop - AVERAGE, steady_stop))
    end = boost_stop + CLOCK_START
    boosting = bench(corner=lock, frequency=BOOST_FREQUENCY, edge=EDGE, load=0.0,
                     start="precharged", clock_start=CLOCK_START, stop=end, peak=True,
                     settle_window=(end - SETTLE, end))
    return steady, boosting


def cross_case(corner="tt", netlist=netlists.STAGE_NETLIST):
    """Three pump_stage instances from the schematic, and the model of them."""
    lock = netlists.named_corner(corner)
    stage = netlists.read_stage(netlist)
    steady, boosting = _benches(netlists.StageBench, lock, CROSS_STEADY, CROSS_BOOST)
    pump = dickson.Pump(stages=steady.stages, capacitance=netlists.pair_capacitance(stage, "A"),
                        frequency=RUN_FREQUENCY, vdd=lock.vdd, load=LOAD, edge=EDGE,
                        output_capacitance=steady.output_capacitance,
                        divider=2 * steady.divider, wells=steady.wells, corner=corner,
                        nmos_width=stage.device("MN1").w, pmos_width=stage.device("MP1").w,
                        length=stage.device("MN1").l)
    decks = (netlists.stage_bench(steady, netlist), netlists.stage_bench(boosting, netlist))
    return pump, decks, f"out{steady.stages}_mean_0"


def classic_case(corner="tt"):
    """A three-stage classic diode chain, and the model of it."""
    lock = netlists.named_corner(corner)
    steady, boosting = _benches(netlists.ClassicBench, lock, CLASSIC_STEADY, CLASSIC_BOOST)
    pump = dickson.Pump(stages=steady.stages, capacitance=steady.capacitance,
                        frequency=RUN_FREQUENCY, vdd=lock.vdd, load=LOAD, edge=EDGE,
                        kind="classic", output_capacitance=steady.output_capacitance,
                        divider=2 * steady.divider, corner=corner,
                        nmos_width=steady.width, length=steady.length)
    decks = (netlists.classic_bench(steady), netlists.classic_bench(boosting))
    return pump, decks, "vout_mean_0"


CASES = {"cross": cross_case, "classic": classic_case}


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

def compare(kind, folder, corner="tt"):
    """Run both benches of one chain and set the model's figures beside them."""
    if kind not in CASES:
        raise netlists.NetlistError(f"no validation case {kind!r}; the cases are "
                                    f"{', '.join(CASES)}")
    resolve_corner(corner)
    pump, (steady_deck, boost_deck), output_name = CASES[kind](corner)
    folder = pathlib.Path(folder)
    steady = netlists.run_deck(steady_deck, folder / "steady")
    boosted = netlists.run_deck(boost_deck, folder / "boost")

    figures = dickson.process(pump)
    model_boost = boost.boost(dataclasses.replace(pump, frequency=BOOST_FREQUENCY), figures)
    return [
        Comparison("vout_v",  dickson.output_voltage(pump, figures), steady[output_name]),
        Comparison("iin_a",   dickson.input_current(pump, figures),  steady["iin"]),
        Comparison("peak_ma", model_boost.peak * 1e3,                boosted["idd_peak"] * 1e3),
        Comparison("t90_us",  model_boost.t90 * 1e6,                 boosted["t90"] * 1e6),
    ]



# --------------------------------------------------------------------------
# Generated pumps
# --------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Generated:
    name:               str
    stages:             int
    capacitance:        float          # F asked of the stage generator, one branch
    frequency:          float          # Hz
    load:               float          # A
    nmos_width:         float = 8.0    # um
    pmos_width:         float = 16.0   # um
    output_capacitance: float = 40e-12
    bleeder:            float | None = None   # ohm, kit bleeders; None for the stand-ins
    divider:            float | None = None   # ohm, VOUT to VSS; None for the bench's 9 MOhm
    plate_top:          float = 0.0           # F, extraction stand-ins (StageBench)
    plate_bottom:       float = 0.0           # F
    bleeder_edge:       float = 0.0           # F, each bleeder half
    string:             float | None = None   # ohm, tap string from OUT2 to VSS

    def line(self):
        kit = "" if self.bleeder is None else f"  kit bleeders {self.bleeder * 1e-6:g} MOhm"
        return (f"{self.name}  N {self.stages}  C {self.capacitance * 1e12:g} pF  "
                f"f {self.frequency * 1e-6:g} MHz  load {self.load * 1e6:g} uA{kit}")


# Spread over 2 to 5 stages, 1 pF to 8 pF, 1 MHz to 16 MHz and 0 uA to
# 40 uA with both ends of each range, four pumps at 10 MHz or more
PUMPS = (
    Generated("pump01", 2, 8.0e-12,  1e6, 10e-6),
    Generated("pump02", 2, 1.0e-12, 16e6, 20e-6),
    Generated("pump03", 3, 2.0e-12,  4e6,  0.0),
    Generated("pump04", 3, 4.0e-12, 12e6, 40e-6),
    Generated("pump05", 4, 6.0e-12,  2e6, 20e-6),
    Generated("pump06", 4, 1.5e-12,  8e6,  5e-6),
    Generated("pump07", 5, 3.0e-12,  1e6,  2e-6),
    Generated("pump08", 5, 2.0e-12, 16e6, 30e-6),
    Generated("pump09", 2, 5.0e-12,  6e6, 40e-6),
    Generated("pump10", 5, 8.0e-12, 10e6,  0.0),
)

# Four pumps of a random draw outside the list, all with heavy loads. They
# run beside the ten and are printed and recorded, but the pass count and
# the exit status take the ten only.
EXTRA = (
    Generated("draw02", 4, 1.877e-12, 3.503e6, 28.86e-6),
    Generated("draw03", 2, 1.005e-12, 3.363e6, 17.42e-6),
    Generated("draw05", 4, 2.506e-12, 2.760e6, 28.97e-6),
    Generated("draw08", 2, 1.221e-12, 3.190e6, 25.99e-6),
)

# Every pump at one corner, tt unless another is named, with the block's
# clock: complementary phases with no gap, 3 ns edges and a high level of
# the corner's VDD or the driver rail VDRV, whichever is lower. The stage
# cells keep the switch sizes of pump_stage.
CORNER      = "tt"
DRIVER_RAIL = 3.0
CLOCK_EDGE  = 3e-9

# At its load a pump keeps at least half its zero-load gain above VDD
DELIVERY_SHARE = 0.5

# A pump passes with all three figures within the tolerance, and the
# command with 8 of 10 pumps passing
FIGURES        = ("vout_v", "iin_a", "peak_ma")
REQUIRED_SHARE = 0.8


def clock_swing(vdd):
    return min(vdd, DRIVER_RAIL)


def resolve_corner(name):
    """Kit corner of a lock or characterisation corner name, once the model has it too."""
    try:
        kit = netlists.named_corner(name)
        devices.process(name)
    except (netlists.NetlistError, ModelError) as error:
        raise netlists.NetlistError(f"{error}; the lock corners are "
                                    f"{', '.join(netlists.lock_corners())}") from None
    return kit


def output_constant(stages, capacitance, frequency, output_capacitance):
    """Output time constant N / (2 f C) x C_out of a chain, s."""
    return stages / (2 * frequency * capacitance) * output_capacitance


def delivered_share(pump):
    """Output gain above VDD at the pump's load against its zero-load gain."""
    loaded = dickson.output_voltage(pump) - pump.vdd
    unloaded = dickson.output_voltage(dataclasses.replace(pump, load=0.0)) - pump.vdd
    return loaded / unloaded


def required_passes(count):
    return math.ceil(REQUIRED_SHARE * count - 1e-9)


# --------------------------------------------------------------------------
# Runs of one generated pump
# --------------------------------------------------------------------------

# Steady run from the model's stage outputs at the load: eight output time
# constants, then two windows of one time constant each and at least 8
# periods. The output means of the two windows may differ by 0.2 % at most.
# With windows of one time constant the output then lies within about 0.1 %
# of its settled level.
SETTLE_CONSTANTS = 8
WINDOW_LEAST     = 8
DRIFT            = 0.002

# Boost run from a precharged chain. It lasts four times as many
# transitions as the end of the model's peak window, and at least 40, so
# that the largest window in ngspice may come well after the model's. A
# largest window that starts in the last quarter fails the run, since a
# longer run might hold a larger one.
BOOST_REACH = 4
BOOST_LEAST = 40
TAIL_SHARE  = 0.75


class RunError(Exception):
    """A run whose figures cannot stand as a comparison."""


@dataclasses.dataclass(frozen=True)
class Setup:
    generated: Generated
    model:     dickson.Pump
    steady:    netlists.Deck
    boost:     netlists.Deck | None   # None where only the steady run is set up
    windows:   tuple   # the two output windows of the steady run, s
    periods:   int     # clock periods of the steady run
    reach:     int     # transitions of the boost run
    tail:      float   # start of the boost run's last quarter, s
    start:     tuple   # stage outputs the steady run starts from, V; empty for the estimate
    bench:     netlists.StageBench | None = None   # the steady run's bench
    cell:      pathlib.Path | None = None          # the generated stage cell


def bleeder_fields(generated, corner=CORNER):
    """Kit bleeder fields of the model pump; none for the ideal stand-ins.

    ngspice takes the corner's resistor sheet and leaves out the body's
    temperature terms, so the model's bleeder takes the sheet alone.
    """
    if generated.bleeder is None:
        return {}
    length = resistors.drawn_length(generated.bleeder)
    sheet = devices.process(corner).resistor_scale
    return {"bleeder": generated.bleeder * sheet,
            "bleeder_capacitance": (resistors.capacitance(length, extracted=False)
                                    + generated.bleeder_edge),
            "bled_from": 1}


def parasitic_fields(generated):
    """Extraction stand-ins of the model pump, as the bench carries them."""
    fields = {"top": generated.plate_top, "bottom": generated.plate_bottom}
    if generated.string is not None:
        fields.update(string=generated.string, string_stage=2)
    return fields


def model_pump(generated, stage, bench, corner=CORNER):
    """The model of a generated chain on `bench`, with the cell's drawn sizes."""
    return dickson.Pump(stages=generated.stages,
                        capacitance=netlists.pair_capacitance(stage, "A"),
                        frequency=generated.frequency, vdd=bench.corner.vdd,
                        load=generated.load, swing=bench.amplitude, edge=bench.edge,
                        output_capacitance=bench.output_capacitance,
                        divider=2 * bench.divider, wells=bench.wells, corner=corner,
                        nmos_width=stage.device("MN1").w, pmos_width=stage.device("MP1").w,
                        length=stage.device("MN1").l, **bleeder_fields(generated, corner),
                        **parasitic_fields(generated))


def base_bench(generated, lock):
    """The block's clock at a kit corner, with kit bleeders where the pump names them."""
    bleeders = {}
    if generated.bleeder is not None:
        bleeders = {"bleeder": generated.bleeder, "bleeders": "kit"}
    if generated.divider is not None:
        bleeders["divider"] = generated.divider / 2
    bleeders.update(plate_top=generated.plate_top, plate_bottom=generated.plate_bottom,
                    bleeder_edge=generated.bleeder_edge, string=generated.string)
    return netlists.StageBench(stages=generated.stages, corner=lock,
                               frequency=generated.frequency, edge=CLOCK_EDGE,
                               swing=clock_swing(lock.vdd),
                               output_capacitance=generated.output_capacitance, **bleeders)


def steady_setup(generated, folder, corner=CORNER):
    """Stage cell, model and steady deck of one generated pump, without the boost run."""
    lock = netlists.named_corner(corner)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "pump_stage.spice"
    cell.write_text(netlists.stage_cell(generated.capacitance, generated.nmos_width,
                                        generated.pmos_width))
    stage = netlists.read_stage(cell)
    base = base_bench(generated, lock)
    base.check()
    model = model_pump(generated, stage, base, corner)
    frequency = generated.frequency

    # Steady run at the load
    constant = output_constant(model.stages, model.capacitance, frequency,
                               model.output_capacitance) * frequency
    lead = math.ceil(SETTLE_CONSTANTS * constant)
    window = max(math.ceil(constant), WINDOW_LEAST)
    bounds = [(lead + k * window) / frequency for k in range(3)]
    windows = ((bounds[0], bounds[1]), (bounds[1], bounds[2]))
    start = start_outputs(model)
    steady = dataclasses.replace(base, load=generated.load, stop=bounds[2],
                                 start_outputs=start, output_windows=windows,
                                 supply_window=windows[1])
    return Setup(generated, model, netlists.stage_bench(steady, cell), None, windows,
                 lead + 2 * window, 0, math.nan, start, steady, cell)


def setup(generated, folder, corner=CORNER):
    """Stage cell, decks and model of one generated pump at a corner."""
    case = steady_setup(generated, folder, corner)
    model = case.model
    frequency = generated.frequency

    # Zero-load boost at the pump's own frequency
    boosted = boost.boost(model)
    count = boost.transitions_per_window(frequency)
    reach = max(BOOST_REACH * (boosted.start + count), BOOST_LEAST)
    half = model.half_period
    tail = CLOCK_START + math.floor(TAIL_SHARE * reach) * half
    base = base_bench(generated, case.bench.corner)
    boosting = dataclasses.replace(base, load=0.0, start="precharged",
                                   clock_start=CLOCK_START, stop=CLOCK_START + reach * half,
                                   peak=True, peak_tail=tail)
    return dataclasses.replace(case, boost=netlists.stage_bench(boosting, case.cell),
                               reach=reach, tail=tail)


def start_outputs(model):
    """Stage outputs of the model at its load, for the steady run's start.

    Empty where the model refuses the pump, so that the bench takes its own
    estimate, which leaves out the switch resistance.
    """
    try:
        dickson.check(model)
        gains = dickson.steady(model, model.load, dickson.process(model)).levels
    except ModelError:
        return ()
    return tuple(model.vdd + level for level in itertools.accumulate(gains))


def steady_figures(setup, figures):
    """Settled output and supply current of the steady run."""
    return settled_output(setup, figures), figures["iin"]


def settled_output(setup, figures):
    """Output of the steady run's second window, once the two windows agree."""
    last = setup.generated.stages
    early = figures[f"out{last}_mean_0"]
    late = figures[f"out{last}_mean_1"]
    drift = abs(late - early) / abs(late) if late else math.inf
    if not drift <= DRIFT:
        (begin, middle), (_, end) = setup.windows
        raise RunError(f"steady output not settled: {early:.4f} V from {begin * 1e6:.4g} us "
                       f"and {late:.4f} V from {middle * 1e6:.4g} us to {end * 1e6:.4g} us, "
                       f"{drift * 100:.2f} % apart against the {DRIFT * 100:g} % limit")
    return late


def boost_figure(setup, figures):
    """Largest 50 ns mean of the supply current in the boost run, A."""
    peak, tail = figures["idd_peak"], figures["idd_peak_tail"]
    if not tail < peak:
        raise RunError(f"boost peak not contained: the largest 50 ns mean, "
                       f"{peak * 1e3:.4g} mA, starts after {setup.tail * 1e6:.4g} us, "
                       f"in the last quarter of {setup.reach} transitions")
    return peak


# --------------------------------------------------------------------------
# Outcome of one generated pump
# --------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Outcome:
    generated: Generated
    model:     dict           # figure to the model's value
    ngspice:   dict           # figure to ngspice's value, where a run gave it
    reasons:   tuple = ()     # why a run or the model failed
    seconds:   tuple = ()     # (run, s) of each ngspice run

    @property
    def rows(self):
        return tuple(Comparison(name, self.model[name], self.ngspice[name])
                     for name in FIGURES if name in self.model and name in self.ngspice)

    @property
    def passed(self):
        rows = self.rows
        return (not self.reasons and len(rows) == len(FIGURES)
                and all(row.within for row in rows))

    def summary(self):
        """Why the pump misses, with its figures; empty for a pass."""
        if self.passed:
            return ""
        parts = []
        for row in self.rows:
            if not row.within:
                scale, unit = UNITS[row.figure]
                parts.append(f"{row.figure} model {row.model * scale:.4g} {unit} against "
                             f"ngspice {row.ngspice * scale:.4g} {unit}, "
                             f"{row.error * 100:+.1f} %")
        return "; ".join(parts + list(self.reasons))


def model_figures(pump):
    figures = dickson.process(pump)
    return {"vout_v":  dickson.output_voltage(pump, figures),
            "iin_a":   dickson.input_current(pump, figures),
            "peak_ma": boost.boost(pump, figures).peak * 1e3}


def _run(deck, folder):
    """Figures, error text and seconds of one ngspice run."""
    began = time.monotonic()
    try:
        return netlists.run_deck(deck, folder), "", time.monotonic() - began
    except (netlists.SimulationError, OSError) as error:
        return None, str(error), time.monotonic() - began


def _outcome(setup, steady, boosted):
    ngspice, reasons = {}, []
    figures, error, _ = steady
    if error:
        reasons.append(f"steady run: {error}")
    else:
        try:
            ngspice["vout_v"], ngspice["iin_a"] = steady_figures(setup, figures)
        except RunError as failure:
            reasons.append(str(failure))
    figures, error, _ = boosted
    if error:
        reasons.append(f"boost run: {error}")
    else:
        try:
            ngspice["peak_ma"] = boost_figure(setup, figures) * 1e3
        except RunError as failure:
            reasons.append(str(failure))

    # A pump the model refuses keeps its ngspice figures and misses
    try:
        model = model_figures(setup.model)
    except ModelError as error:
        model = {}
        reasons.append(f"model: {error}")
    return Outcome(setup.generated, model, ngspice, tuple(reasons),
                   (("steady", steady[2]), ("boost", boosted[2])))


def validate(pumps, folder, jobs, corner=CORNER):
    """Both runs of each pump at a corner, one ngspice a worker, and the model beside them."""
    folder = pathlib.Path(folder)
    outcomes, setups = {}, []
    for generated in pumps:
        try:
            setups.append(setup(generated, folder / generated.name, corner))
        except ModelError as error:
            outcomes[generated.name] = Outcome(generated, {}, {}, (f"model: {error}",))

    # Longest runs first, by stage count times clock periods
    runs = []
    for case in setups:
        name, stages = case.generated.name, case.generated.stages
        runs += [(case.periods * stages, name, "steady", case.steady),
                 (case.reach * stages / 2, name, "boost", case.boost)]
    runs.sort(key=lambda run: -run[0])
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(name, kind): pool.submit(_run, deck, folder / name / kind)
                   for _, name, kind, deck in runs}
        results = {key: future.result() for key, future in futures.items()}

    for case in setups:
        name = case.generated.name
        outcomes[name] = _outcome(case, results[name, "steady"], results[name, "boost"])
    return [outcomes[generated.name] for generated in pumps]


# --------------------------------------------------------------------------
# cacboost validate
# --------------------------------------------------------------------------

def _workers(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} workers; at least 1 is needed")
    return value


def validate_parser(commands):
    parser = commands.add_parser(
        "validate", help="model against ngspice on ten generated pumps",
        description=f"Run ten generated cross-coupled pumps, and {len(EXTRA)} extra ones "
                    f"with heavy loads, in ngspice at one corner and set the model's output, "
                    f"supply current and boost peak beside them. A pump passes with all "
                    f"three within {TOLERANCE * 100:.0f} %. The command exits 0 when "
                    f"{REQUIRED_SHARE * 100:.0f} % of the ten run pass, 1 when fewer do, and "
                    f"2 on a usage error or without ngspice. The extra pumps are printed "
                    f"and recorded but not counted.")
    parser.add_argument("--corner", default=CORNER, metavar="NAME",
                        help=f"a lock corner, or a characterisation corner named "
                             f"process_temperature_supply such as ff_cold_3v0 "
                             f"(default {CORNER})")
    parser.add_argument("--jobs", type=_workers, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once, one thread each (default the cores "
                             "available)")
    parser.add_argument("--folder", type=pathlib.Path, default=netlists.RUNS / "validate",
                        help="folder of the runs, one folder a pump and run "
                             "(default build/sim/validate)")
    parser.add_argument("--only", action="append", metavar="NAME",
                        help="run this pump only, one of the ten or an extra one; may be "
                             "given more than once")
    parser.set_defaults(run=run_validate)


def _print_outcome(outcome, extra):
    seconds = "  ".join(f"{run} {value:.1f} s" for run, value in outcome.seconds)
    mark = "within" if outcome.passed else "MISS"
    label = "extra" if extra else ""
    print("  ".join(part for part in (outcome.generated.line(), seconds, mark, label)
                    if part))
    for name in FIGURES:
        if name in outcome.model and name in outcome.ngspice:
            print("    " + Comparison(name, outcome.model[name], outcome.ngspice[name]).line())
            continue
        scale, unit = UNITS[name]
        values = [f"{source[name] * scale:8.4g} {unit:<2}" if name in source
                  else f"{'none':>8}   " for source in (outcome.model, outcome.ngspice)]
        print(f"    {name:<8} model {values[0]}  ngspice {values[1]}            MISS")
    for reason in outcome.reasons:
        print(f"    MISS: {reason}")


def _record(outcome, extra):
    generated = outcome.generated
    return {"name": generated.name, "extra": extra, "stages": generated.stages,
            "capacitance": generated.capacitance, "frequency": generated.frequency,
            "load": generated.load, "bleeder": generated.bleeder, "model": outcome.model,
            "ngspice": outcome.ngspice,
            "passed": outcome.passed, "summary": outcome.summary(),
            "seconds": dict(outcome.seconds)}


def run_validate(options):
    names = [generated.name for generated in PUMPS + EXTRA]
    unknown = [name for name in options.only or () if name not in names]
    if unknown:
        print(f"cacboost validate: error: no generated pump {', '.join(unknown)}; "
              f"the pumps are {PUMPS[0].name} to {PUMPS[-1].name} and the extra "
              f"{', '.join(generated.name for generated in EXTRA)}", file=sys.stderr)
        return 2
    try:
        corner = resolve_corner(options.corner)
    except netlists.NetlistError as error:
        print(f"cacboost validate: error: {error}", file=sys.stderr)
        return 2
    if shutil.which("ngspice") is None:
        print("cacboost validate: error: ngspice not found on PATH", file=sys.stderr)
        return 2
    pumps = [generated for generated in PUMPS + EXTRA
             if not options.only or generated.name in options.only]

    began = time.monotonic()
    try:
        outcomes = validate(pumps, options.folder, options.jobs, options.corner)
    except netlists.NetlistError as error:
        print(f"cacboost validate: error: {error}", file=sys.stderr)
        return 2
    elapsed = time.monotonic() - began

    # The ten, then the extra pumps
    extra = {generated.name for generated in EXTRA}
    marked = [(outcome, outcome.generated.name in extra) for outcome in outcomes]
    counted = [outcome for outcome, beside in marked if not beside]
    extras = [outcome for outcome, beside in marked if beside]
    for outcome, beside in marked:
        _print_outcome(outcome, beside)

    passed = sum(outcome.passed for outcome in counted)
    print(f"{passed} of {len(counted)} within {TOLERANCE * 100:.0f} % at {options.corner}, "
          f"{elapsed:.0f} s with {options.jobs} workers")
    if extras:
        print(f"extra {sum(outcome.passed for outcome in extras)} of {len(extras)} within "
              f"{TOLERANCE * 100:.0f} %, not counted")
    for outcome, beside in marked:
        if not outcome.passed:
            label = " (extra)" if beside else ""
            print(f"miss {outcome.generated.name}{label}: {outcome.summary()}")

    required = required_passes(len(counted))
    summary = {"corner": options.corner, "kit_corner": dataclasses.asdict(corner),
               "passed": passed, "count": len(counted), "required": required,
               "extra_passed": sum(outcome.passed for outcome in extras),
               "extra_count": len(extras), "seconds": elapsed, "jobs": options.jobs,
               "pumps": [_record(outcome, beside) for outcome, beside in marked]}
    record = pathlib.Path(options.folder) / "validate.json"
    try:
        write_record(record, summary)
    except OSError as error:
        print(f"cacboost validate: error: cannot write {record}: {error}", file=sys.stderr)
        return 2
    return 0 if passed >= required else 1


def write_record(path, summary):
    """Write the summary to `path` whole, or leave what was there."""
    # A run stopped while writing must not leave half a record for the
    # tests to read, so the text goes to a file beside it that then takes
    # its name
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    try:
        with open(temporary, "w") as stream:
            json.dump(summary, stream, indent=1)
            stream.write("\n")
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


def main(arguments=None):
    """The validate command on its own, as python3 -m cacboost.validation validate."""
    parser = argparse.ArgumentParser(prog="cacboost")
    commands = parser.add_subparsers(dest="command", required=True)
    validate_parser(commands)
    options = parser.parse_args(arguments)
    return options.run(options)


if __name__ == "__main__":
    sys.exit(main())
