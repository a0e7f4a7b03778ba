# --------------------------------------------------------------------------
# stage_corners.py    stage chain output at the lock corners
# --------------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import sys
import tempfile
from pathlib import Path

from cacboost import netlists

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "pump_stage.spice"

CORNERS = netlists.lock_corners()

LOAD      = 20e-6
FREQUENCY = 8e6
STOP      = 16e-6
WINDOWS   = ((12e-6, 14e-6), (14e-6, 16e-6))


def settled_output(job):
    name, cells, folder = job
    bench = netlists.StageBench(corner=CORNERS[name], frequency=FREQUENCY, load=LOAD,
                                stop=STOP, output_windows=WINDOWS, start_values=True)
    figures = netlists.run_deck(netlists.stage_bench(bench, cells=cells), folder)
    return figures["out3_mean_1"], figures["out3_mean_1"] - figures["out3_mean_0"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stage chain output at the lock corners.")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)
    if not EXTRACTED.is_file():
        print(f"stage_corners.py: error: {EXTRACTED} is missing; run make extracted",
              file=sys.stderr)
        return 1

    # One run folder a worker run
    runs = ROOT / "build" / "sim"
    runs.mkdir(parents=True, exist_ok=True)
    base = Path(tempfile.mkdtemp(prefix="stage_corners-", dir=runs))
    jobs = [(name, cells, base / f"{name}_{kind}")
            for name in CORNERS
            for kind, cells in (("schematic", None), ("extracted", EXTRACTED))]
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.workers) as pool:
        results = dict(zip([(job[0], job[2].name) for job in jobs], pool.map(settled_output, jobs)))

    # Table
    print(f"{'corner':<14}{'schematic V':>13}{'extracted V':>13}{'difference mV':>15}{'drift mV':>10}")
    for name in CORNERS:
        schematic, drift_s = results[(name, f"{name}_schematic")]
        extracted, drift_e = results[(name, f"{name}_extracted")]
        drift = max(abs(drift_s), abs(drift_e))
        print(f"{name:<14}{schematic:>13.3f}{extracted:>13.3f}"
              f"{1e3 * (extracted - schematic):>15.0f}{1e3 * drift:>10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
