# --------------------------------------------------------------------------
# tool_speed.py    wall time of cacboost size and cacboost validate
# --------------------------------------------------------------------------

import argparse
import os
import statistics
import subprocess
import sys
import tempfile
import time

# Budgets of issue 4 on two cores
SIZE_BUDGET     = 60.0
VALIDATE_BUDGET = 600.0

SIZE_REPEATS    = 3


def timed(arguments):
    start = time.monotonic()
    result = subprocess.run([sys.executable, "-m", "cacboost"] + arguments,
                            capture_output=True, text=True)
    seconds = time.monotonic() - start
    if result.returncode not in (0, 1):
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"cacboost {arguments[0]} exited with {result.returncode}")
    return seconds, result.returncode


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Time cacboost size and cacboost validate on the cores this process "
                    "may use; run it under taskset -c 0,1 for the two-core budget.")
    parser.parse_args(arguments)
    cores = len(os.sched_getaffinity(0))

    with tempfile.TemporaryDirectory(prefix="tool_speed-") as folder:
        sizes = [timed(["size", "--out", os.path.join(folder, f"sizing{run}")])[0]
                 for run in range(SIZE_REPEATS)]
        validate, code = timed(["validate", "--jobs", str(cores),
                                "--folder", os.path.join(folder, "validate")])

    print(f"cores                 {cores}")
    print(f"cacboost size         median {statistics.median(sizes):.1f} s, slowest "
          f"{max(sizes):.1f} s of {SIZE_REPEATS} runs, budget {SIZE_BUDGET:.0f} s")
    print(f"cacboost validate     {validate:.1f} s, exit {code}, budget "
          f"{VALIDATE_BUDGET:.0f} s")
    return 0 if max(sizes) <= SIZE_BUDGET and validate <= VALIDATE_BUDGET else 1


if __name__ == "__main__":
    sys.exit(main())
