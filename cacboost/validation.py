# --------------------------------------------------------------------------
# validation.py    model figures against ngspice runs of kit devices
# --------------------------------------------------------------------------

import dataclasses
import pathlib

from cacboost import boost, dickson, netlists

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
    lock = netlists.lock_corners()[corner]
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
    lock = netlists.lock_corners()[corner]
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
    if corner not in netlists.lock_corners():
        raise netlists.NetlistError(f"no lock corner {corner!r}; the corners are "
                                    f"{', '.join(netlists.lock_corners())}")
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
