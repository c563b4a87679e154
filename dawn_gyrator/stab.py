import sys
from pathlib import Path

from .design import L_CODES, Q_CODES
from .zin import ZinError, judge, read_sweep, sweep_folder


def read_codes(folder):
    """The stab bench's sweeps, one per lcode with IQ at its top code."""
    folder = Path(folder)
    return [read_sweep(folder / f"lcode{code}_qcode{Q_CODES - 1:02d}.dat") for code in range(L_CODES)]


def least_resistance(states):
    """The least Re(Zin) over the IL codes and the code where it lies.

    A port that is capacitive at the start of the sweep, or off, has failed as an inductor, and counts as 0 ohm. A port
    with no self-resonance in the sweep cannot be judged."""
    for code, state in enumerate(states):
        if state.capacitive or state.off:
            return 0.0, code
        if state.re_zin_min is None:
            raise ZinError(f"at lcode {code} with IQ at its top code {state.reason}, so Re(Zin) has no band to "
                           f"be judged in")
    worst = min(range(len(states)), key=lambda code: states[code].re_zin_min)
    return states[worst].re_zin_min, worst


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = sweep_folder(argv, "stab")
        states = [judge(sweep) for sweep in read_codes(folder)]
        re_zin_min, worst = least_resistance(states)
    except ZinError as error:
        print(f"stab: {error}", file=sys.stderr)
        return 1

    for code, state in enumerate(states):
        if state.capacitive or state.off:
            print(f"stab: lcode {code}: {state.reason}, reported as 0 ohm", file=sys.stderr)
        else:
            print(f"stab: lcode {code}: Re(Zin) least {state.re_zin_min:.6g} ohm at {state.re_zin_min_at:.4g} Hz, "
                  f"self-resonance {state.resonance / 1e6:.4g} MHz", file=sys.stderr)
    print(f"re_zin_min_ohm = {re_zin_min:.6g}")
    print(f"re_zin_lcode = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
