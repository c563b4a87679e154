import re
import sys
from pathlib import Path

import numpy as np

from .bench import SimulationError
from .bias import read_current, settle_time
from .zin import ZinError, sweep_folder

RAMP_FILE = re.compile(r"ramp_(\d+(?:\.\d+)?)us\.dat")


def running_current(folder):
    path = Path(folder) / "running.dat"
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: cannot be read as the running block's supply current ({error})") from None
    if rows.size == 0:
        raise SimulationError(f"{path}: holds no current")
    current = float(rows[-1, -1])
    if current <= 0:
        raise SimulationError(f"{path}: the running block draws {current:.4g} A, so there is no current to compare with")
    return current


def ramps(folder):
    """Each supply ramp's file, by its length in us, shortest first."""
    found = sorted((float(match[1]), path) for path in Path(folder).iterdir() if (match := RAMP_FILE.fullmatch(path.name)))
    if not found:
        raise SimulationError(f"{folder}: no ramp_*us.dat file from the startup bench")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = sweep_folder(argv, "startup")
        running = running_current(folder)
        results = []
        for ramp_us, path in ramps(folder):
            time, current = read_current(path)
            settle_us = 1e6 * settle_time(time, current, ramp_us * 1e-6)
            results.append((ramp_us, settle_us, current[-1] / running))
    except (SimulationError, ZinError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    print(f"startup: running block {1e6 * running:.4g} uA", file=sys.stderr)
    for ramp_us, settle_us, ratio in results:
        print(f"startup: {ramp_us:g} us ramp settles {settle_us:.4g} us after its end, at {ratio:.5f} of the running "
              f"current", file=sys.stderr)
        print(f"t_settle_us = {settle_us:.6g}")
        print(f"i_final_ratio = {ratio:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
