# --------------------------------------------------------------------------
# model_comparison.py    cacboost model against ngspice at the lock corners
# --------------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import sys
import tempfile
from pathlib import Path

from cacboost import netlists, validation

ROOT = Path(__file__).resolve().parent.parent


def compare(job):
    kind, corner, folder = job
    return kind, corner, validation.compare(kind, Path(folder) / f"{kind}-{corner}", corner)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compare the model with ngspice at every "
                                                 "lock corner, one ngspice thread a run.")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--rst", action="store_true",
                        help="print one list-table a stage kind, for the model datasheet")
    options = parser.parse_args(arguments)
    if options.workers < 1:
        parser.error("--workers must be at least 1")

    netlists.RUNS.mkdir(parents=True, exist_ok=True)
    folder = tempfile.mkdtemp(prefix="model_comparison-", dir=netlists.RUNS)
    jobs = [(kind, corner, folder) for kind in validation.CASES
            for corner in netlists.lock_corners()]
    with concurrent.futures.ProcessPoolExecutor(max_workers=options.workers) as pool:
        results = list(pool.map(compare, jobs))

    misses = sum(not row.within for _, _, rows in results for row in rows)
    if options.rst:
        print_tables(results)
    else:
        print(f"{'kind':<8} {'corner':<12} figure")
        for kind, corner, rows in results:
            for row in rows:
                print(f"{kind:<8} {corner:<12} {row.line()}")
    print(f"{misses} of {len(jobs) * 4} figures outside {validation.TOLERANCE * 100:.0f} %")
    return 0


TITLES  = {"cross": "Cross-coupled chain:", "classic": "Classic chain:"}
HEADS   = ("VOUT (V)", "Supply current (uA)", "Boost peak (mA)", "t90 (us)")
FORMATS = {"vout_v": ".3f", "iin_a": ".1f", "peak_ma": ".4f", "t90_us": ".2f"}


def print_tables(results):
    for kind in validation.CASES:
        print(f"{TITLES[kind]}\n\n.. list-table::\n   :header-rows: 1\n")
        print("   * - " + "\n     - ".join(("Corner",) + HEADS))
        for name, corner, rows in results:
            if name != kind:
                continue
            cells = [corner]
            for row in rows:
                scale, _ = validation.UNITS[row.figure]
                form = FORMATS[row.figure]
                cells.append(f"{row.model * scale:{form}} / {row.ngspice * scale:{form}}, "
                             f"{row.error * 100:+.1f} %")
            print("   * - " + "\n     - ".join(cells))
        print()


if __name__ == "__main__":
    sys.exit(main())
