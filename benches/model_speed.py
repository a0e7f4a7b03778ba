# --------------------------------------------------------------------------
# model_speed.py    evaluation time of the cacboost model per design point
# --------------------------------------------------------------------------

import argparse
import itertools
import statistics
import sys
import time

from cacboost import cli, dickson
from cacboost.devices import ModelError

# Design points of the validation span: N, C, f and load, both stage kinds
STAGES      = (2, 3, 4, 5)
CAPACITORS  = (1e-12, 2.5e-12, 4e-12, 8e-12)
FREQUENCIES = (1e6, 2e6, 8e6, 16e6)
LOADS       = (0.0, 10e-6, 20e-6, 40e-6)
KINDS       = ("cross", "classic")
REPEATS     = 3


def points():
    for kind, stages, capacitance, frequency, load in itertools.product(
            KINDS, STAGES, CAPACITORS, FREQUENCIES, LOADS):
        yield dickson.Pump(stages=stages, capacitance=capacitance, frequency=frequency,
                           vdd=3.3, load=load, kind=kind, edge=5e-9, divider=9e6)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Time cli.model_figures over a fixed grid.")
    parser.parse_args(arguments)

    times, refused = [], 0
    for pump in points():
        for _ in range(REPEATS):
            # Each evaluation starts with no steady state cached
            dickson.steady.cache_clear()
            start = time.perf_counter()
            try:
                cli.model_figures(pump)
            except ModelError:
                refused += 1
            times.append(time.perf_counter() - start)

    times.sort()
    print(f"evaluations       {len(times)} ({refused} refused as past the pump's capability)")
    print(f"median            {statistics.median(times) * 1e3:.2f} ms")
    print(f"95th percentile   {times[int(0.95 * len(times))] * 1e3:.2f} ms")
    print(f"slowest           {times[-1] * 1e3:.2f} ms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
