# --------------------------------------------------------------------------
# sized_chain.py    sized chain clocks and efficiency in ngspice
# --------------------------------------------------------------------------

import argparse
import concurrent.futures
import pathlib
import sys
import tempfile
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

from cacboost import netlists, optimise, specification  # noqa: E402
from pumpbench import driven  # noqa: E402

# The no-load runs stop within 10 mV of the set point, the loaded runs
# within 20 mV; both take at most six runs
NOLOAD_TOLERANCE = 0.01
LOAD_TOLERANCE   = 0.02
SEARCH_RUNS      = 6

SHARES = (0.85, 1.0, 1.15)


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def sampled(job):
    """Settled output of the sized chain at zero load at one corner and clock share."""
    sizing, corner, share, folder = job
    clock = sizing.evaluation.corners[corner]["noload_clock"] * share
    generated = driven.sized_pump(sizing, f"noload_{corner}_{share:g}", clock, 0.0, corner)
    began = time.monotonic()
    output, _ = driven.steady_output(generated, folder / generated.name, corner)
    return corner, share, clock, output, time.monotonic() - began


def noload_search(sizing, corner, folder):
    """Clock at which the sized chain holds the set point at zero load."""
    spec = sizing.spec

    def output_at(frequency):
        generated = driven.sized_pump(sizing, f"noload_{frequency:.0f}", frequency, 0.0,
                                      corner)
        output, _ = driven.steady_output(generated, folder / generated.name, corner)
        print(f"  {frequency * 1e-3:9.2f} kHz  {output:.4f} V", flush=True)
        return driven.Driven(frequency, output, 0.0, 0.0, 0.0, ())

    start = sizing.evaluation.corners[corner]["noload_clock"]
    return driven.regulated_clock(output_at, start, spec.setpoint, NOLOAD_TOLERANCE,
                                  SEARCH_RUNS)


def load_search(sizing, corner, folder):
    """Clock and runs at which the driven chain holds the set point at the load."""
    spec, driver = sizing.spec, sizing.evaluation.driver

    def output_at(frequency):
        generated = driven.sized_pump(sizing, f"load_{frequency:.0f}", frequency, spec.load,
                                      corner)
        result = driven.driven_run(generated, folder / generated.name, corner,
                                   driver["nmos"], driver["pmos"])
        print(f"  {frequency * 1e-6:9.4f} MHz  {result.output:.4f} V  "
              f"VDD pin {result.vdd_pin * 1e6:.2f} uA  rail {result.rail * 1e6:.2f} uA",
              flush=True)
        return result

    start = sizing.evaluation.corners[corner]["load_clock"]
    return driven.regulated_clock(output_at, start, spec.setpoint, LOAD_TOLERANCE,
                                  SEARCH_RUNS)


# --------------------------------------------------------------------------
# Commands
# --------------------------------------------------------------------------

def run_corners(sizing, options, folder):
    jobs = [(sizing, corner, share, folder) for corner in options.corners for share in SHARES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(sampled, jobs))
    print(f"{'corner':<13}{'sizing kHz':>11}" + "".join(f"{share:>9.2f} x" for share in SHARES)
          + "   brackets")
    for corner in options.corners:
        rows = [row for row in results if row[0] == corner]
        outputs = [row[3] for row in rows]
        brackets = driven.bracketing(outputs[0], outputs[-1], sizing.spec.setpoint)
        print(f"{corner:<13}{rows[0][2] / SHARES[0] * 1e-3:>11.2f}"
              + "".join(f"{output:>9.4f} V" for output in outputs)
              + f"   {'yes' if brackets else 'no'}")
    print("seconds a run: " + ", ".join(f"{row[0]} {row[1]:g} {row[4]:.1f}" for row in results))
    return 0


def run_noload(sizing, options, folder):
    for corner in options.corners:
        predicted = sizing.evaluation.corners[corner]["noload_clock"]
        print(f"{corner}: sizing no-load clock {predicted * 1e-3:.2f} kHz")
        clock, samples = noload_search(sizing, corner, folder / corner)
        print(f"{corner}: ngspice holds {sizing.spec.setpoint:g} V at "
              f"{clock * 1e-3:.2f} kHz, {(clock / predicted - 1) * 100:+.1f} % against the "
              f"sizing, after {len(samples)} runs")
    return 0


def run_efficiency(sizing, options, folder):
    spec = sizing.spec
    for corner in options.corners:
        figures = sizing.evaluation.corners[corner]
        print(f"{corner}: sizing load clock {figures['load_clock'] * 1e-6:.4f} MHz")
        clock, samples = load_search(sizing, corner, folder / corner)
        print(f"{corner}: ngspice holds {spec.setpoint:g} V at {clock * 1e-6:.4f} MHz, "
              f"the last run")
        print("\n".join(driven.split_lines(sizing, corner,
                                           driven.measured_parts(sizing, corner, samples))))
    return 0


COMMANDS = {"corners": run_corners, "noload": run_noload, "efficiency": run_efficiency}


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="The default sizing's chain with its kit bleeders in ngspice: outputs "
                    "at 0.85, 1 and 1.15 times the sizing's no-load clock (corners), the "
                    "no-load clock that holds the set point (noload), and the efficiency "
                    "at the load on a transistor driver (efficiency).")
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("--corner", dest="corners", action="append", metavar="NAME",
                        help="a lock corner; may be given more than once (default all "
                             "for corners, tt otherwise)")
    parser.add_argument("--jobs", type=int, default=3,
                        help="ngspice runs at once for corners (default 3)")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    lock = netlists.lock_corners()
    options.corners = options.corners or (list(lock) if options.command == "corners"
                                          else ["tt"])
    unknown = [name for name in options.corners if name not in lock]
    if unknown:
        parser.error(f"no lock corner {', '.join(unknown)}")

    sizing = optimise.size(specification.load())
    netlists.RUNS.mkdir(parents=True, exist_ok=True)
    folder = pathlib.Path(tempfile.mkdtemp(prefix="sized_chain-", dir=netlists.RUNS))
    return COMMANDS[options.command](sizing, options, folder)


if __name__ == "__main__":
    sys.exit(main())
