import re
import sys
from pathlib import Path

import numpy as np

from .bench import SimulationError
from .bias import read_current, settle_time
from .zin import ZinError, read_columns, sweep_folder

RAMP_FILE = re.compile(r"ramp_(\d+(?:\.\d+)?)us\.dat")
STATE_COLUMNS = ("split", "port")

# A core that starts balanced ends within this of its running operating point in V(n2a) - V(n2b) and in
# V(inp). One latched with a side of M1 off moves them by a few hundred millivolts, while its sinks hold
# the supply current where it was.
STATE_TOLERANCE_V = 0.01

# The state is compared only where the supply current ends within this of the running block's. A block that
# never started ends far from it, and its figures then show the failure to row startup_current themselves.
RUNNING_CURRENT_BAND = 0.02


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


def read_state(path):
    """The core's state at the end of a run: V(n2a) - V(n2b) and V(inp), in V."""
    _, data = read_columns(path, STATE_COLUMNS)
    if not len(data):
        raise ZinError(f"{path}: holds no row of the core's state")
    return tuple(float(value) for value in data[-1])


def latched(running, ended, tolerance=STATE_TOLERANCE_V):
    """The reason that a ramp's end state differs from the running block's, or None when it does not."""
    for name, first, second in zip(("V(n2a) - V(n2b)", "V(inp)"), running, ended):
        if abs(second - first) > tolerance:
            return (f"{name} ends at {1e3 * second:.4g} mV against {1e3 * first:.4g} mV in the running block, "
                    f"more than {1e3 * tolerance:g} mV apart, so the core powered up in another state")
    return None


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
        state = read_state(folder / "running_state.dat")
        results = []
        for ramp_us, path in ramps(folder):
            time, current = read_current(path)
            settle_us = 1e6 * settle_time(time, current, ramp_us * 1e-6)
            ended = read_state(folder / f"state_{ramp_us:g}us.dat")
            ratio = current[-1] / running
            reason = latched(state, ended)
            if reason and abs(ratio - 1) <= RUNNING_CURRENT_BAND:
                raise SimulationError(f"after the {ramp_us:g} us ramp the supply current ends at {ratio:.5f} of the "
                                      f"running block's, but {reason}")
            results.append((ramp_us, settle_us, ratio, ended))
    except (SimulationError, ZinError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    print(f"startup: running block {1e6 * running:.4g} uA", file=sys.stderr)
    print(f"startup: running block V(n2a) - V(n2b) {1e3 * state[0]:.4g} mV, V(inp) {state[1]:.4g} V", file=sys.stderr)
    for ramp_us, settle_us, ratio, ended in results:
        print(f"startup: {ramp_us:g} us ramp settles {settle_us:.4g} us after its end, at {ratio:.5f} of the running "
              f"current, V(n2a) - V(n2b) {1e3 * ended[0]:.4g} mV, V(inp) {ended[1]:.4g} V", file=sys.stderr)
        print(f"t_settle_us = {settle_us:.6g}")
        print(f"i_final_ratio = {ratio:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
