import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .design import L_CODES, Q_CODES

COLUMNS = ("frequency", "zin_re", "zin_im")
MINIMUM_POINTS = 5
FIT_BAND = 0.7
FIT_RMS_LIMIT = 0.10
FIT_EVALUATIONS = 2000

# Re(Zin) is judged from the start of the sweep to this multiple of the self-resonance
BAND_FACTOR = 3

# The repeated lowest code must give the same Zin to this relative tolerance
REPEAT_TOLERANCE = 1e-6

# A running core has Rs = 2·G2/gm1² of about 2 kohm. A port whose Re(Zin) at the start of the sweep is above
# this is a block that powered up with M1 all but off, and it fails however it resonates.
OFF_RESISTANCE = 1e6

# Written by the sizing step, relative to the project root where signoff runs the post script
PREDICTION_FILE = Path("build/dai/prediction.toml")


class ZinError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    frequency: np.ndarray
    zin: np.ndarray

    @property
    def omega(self):
        return 2 * math.pi * self.frequency


@dataclass(frozen=True)
class Fit:
    rs: float
    l: float
    rp: float
    cp: float
    rms: float
    points: int


@dataclass(frozen=True)
class PeakQ:
    q: float
    frequency: float
    unstable_at: float | None


def model_zin(omega, rs, l, rp, cp):
    s = 1j * np.asarray(omega, dtype=float)
    return 1 / (s * cp + 1 / rp + 1 / (rs + s * l))


# READING

def read_columns(path, columns):
    """The named columns of a wrdata file with a header line, and the line number of each row."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ZinError(f"{path}: no such file") from None
    except OSError as error:
        raise ZinError(f"{path}: cannot be read ({error.strerror})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise ZinError(f"{path}: empty file")

    header_number, header = numbered[0]
    for name in columns:
        if name not in header:
            raise ZinError(f"{path}:{header_number}: column '{name}' missing from header {' '.join(header)!r}")
    if len(set(header)) != len(header):
        raise ZinError(f"{path}:{header_number}: repeated column in header {' '.join(header)!r}")
    where = [header.index(name) for name in columns]

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise ZinError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ZinError(f"{path}:{number}: unparsed line {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ZinError(f"{path}:{number}: non-finite value in {' '.join(fields)!r}")
        rows.append((number, [values[index] for index in where]))

    numbers = [number for number, _ in rows]
    data = np.array([values for _, values in rows]).reshape(len(rows), len(columns))
    return numbers, data


def read_sweep(path):
    numbers, data = read_columns(path, COLUMNS)
    if len(numbers) < MINIMUM_POINTS:
        raise ZinError(f"{path}: {len(numbers)} points, at least {MINIMUM_POINTS} needed")

    frequency = data[:, 0]
    if frequency[0] <= 0:
        raise ZinError(f"{path}:{numbers[0]}: frequency {frequency[0]:g} is not positive")
    backward = np.flatnonzero(np.diff(frequency) <= 0)
    if backward.size:
        index = backward[0]
        raise ZinError(f"{path}:{numbers[index + 1]}: frequency {frequency[index + 1]:g} does not increase "
                       f"from {frequency[index]:g}")

    return Sweep(frequency=frequency, zin=data[:, 1] + 1j * data[:, 2])


# SELF-RESONANCE

def self_resonance(sweep):
    reactance = sweep.zin.imag
    downward = np.flatnonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))
    if downward.size == 0:
        raise ZinError(f"no downward zero crossing of Im(Zin) from {sweep.frequency[0]:g} Hz "
                       f"to {sweep.frequency[-1]:g} Hz, so no self-resonance in the sweep")

    index = downward[0]
    upper, lower = reactance[index], reactance[index + 1]
    step = math.log(sweep.frequency[index + 1] / sweep.frequency[index])
    return sweep.frequency[index] * math.exp(step * upper / (upper - lower))


# PEAK Q

def peak_q(sweep, resonance):
    below = sweep.frequency <= resonance
    resistance = sweep.zin.real[below]

    unstable = np.flatnonzero(resistance <= 0)
    if unstable.size:
        return PeakQ(q=0.0, frequency=math.nan, unstable_at=float(sweep.frequency[unstable[0]]))

    q = sweep.zin.imag[below] / resistance
    best = int(np.argmax(q))
    return PeakQ(q=float(q[best]), frequency=float(sweep.frequency[best]), unstable_at=None)


# RS-L-RP-CP FIT

def fit_model(sweep, resonance):
    band = sweep.frequency < FIT_BAND * resonance
    points = int(band.sum())
    if points < MINIMUM_POINTS:
        raise ZinError(f"{points} points below {FIT_BAND:g} times the self-resonance "
                       f"({resonance / 1e6:.4g} MHz), at least {MINIMUM_POINTS} needed for the fit")
    omega = sweep.omega[band]
    zin = sweep.zin[band]

    l_start = zin[0].imag / omega[0]
    if l_start <= 0:
        raise ZinError(f"Im(Zin) is {zin[0].imag:g} ohm at {sweep.frequency[0]:g} Hz, "
                       f"so the port is not inductive at the start of the sweep")
    # An unstable port can start with Re(Zin) <= 0. Start Rs small and positive instead, and let the
    # rms error judge the fit.
    rs_start = zin[0].real if zin[0].real > 0 else 1e-3 * omega[0] * l_start
    cp_start = 1 / ((2 * math.pi * resonance) ** 2 * l_start)
    shunt = 1 / zin[-1] - 1 / (rs_start + 1j * omega[-1] * l_start)
    rp_start = 1 / shunt.real if shunt.real > 0 else 100 * omega[-1] * l_start
    start = np.array([rs_start, l_start, rp_start, cp_start])

    scale = np.abs(zin)

    def residual(x):
        error = (model_zin(omega, *(start * np.exp(x))) - zin) / scale
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.zeros(4), method="trf", xtol=1e-12, ftol=1e-12, gtol=1e-12,
                           max_nfev=FIT_EVALUATIONS)
    if result.status <= 0:
        raise ZinError(f"the Rs-L-Rp-Cp fit stopped without converging ({result.message})")

    rs, l, rp, cp = start * np.exp(result.x)
    error = (model_zin(omega, rs, l, rp, cp) - zin) / scale
    rms = float(np.sqrt(np.mean(np.abs(error) ** 2)))
    return Fit(rs=float(rs), l=float(l), rp=float(rp), cp=float(cp), rms=rms, points=points)


def check_fit(fit):
    if not fit.rms <= FIT_RMS_LIMIT:
        raise ZinError(f"rms error of the Rs-L-Rp-Cp fit is {100 * fit.rms:.3g}%, above "
                       f"{100 * FIT_RMS_LIMIT:g}%, so the port is not that model and L is not reported")


# PORT STATE

@dataclass(frozen=True)
class State:
    """One setting judged: reason is None when the port is inductive and Re(Zin) stays positive up to 3x SRF.
    capacitive marks a port that is capacitive at the start of the sweep, such as a latched block, and off a port
    whose Re(Zin) there is that of a block that is off."""
    resonance: float | None
    re_zin_min: float | None
    re_zin_min_at: float | None
    peak: PeakQ | None
    reason: str | None
    capacitive: bool = False
    off: bool = False

    @property
    def passes(self):
        return self.reason is None


def judge(sweep):
    start = sweep.zin[0]
    if start.imag <= 0:
        return State(None, None, None, None, f"Im(Zin) is {start.imag:.4g} ohm at {sweep.frequency[0]:g} Hz, "
                                             f"so the port is not inductive", capacitive=True)
    if start.real > OFF_RESISTANCE:
        return State(None, None, None, None, f"Re(Zin) is {start.real:.4g} ohm at {sweep.frequency[0]:g} Hz, so "
                                             f"the block is off", off=True)
    try:
        resonance = self_resonance(sweep)
    except ZinError as error:
        return State(None, None, None, None, f"not inductive, {error}")

    top = BAND_FACTOR * resonance
    if sweep.frequency[-1] < top:
        raise ZinError(f"the sweep ends at {sweep.frequency[-1]:g} Hz, below {BAND_FACTOR} times the "
                       f"self-resonance ({top:.4g} Hz)")
    band = sweep.frequency <= top
    lowest = int(np.argmin(sweep.zin.real[band]))
    re_zin_min = float(sweep.zin.real[band][lowest])
    at = float(sweep.frequency[band][lowest])
    peak = peak_q(sweep, resonance)
    if re_zin_min <= 0:
        return State(resonance, re_zin_min, at, peak, f"Re(Zin) is {re_zin_min:.4g} ohm at {at:.4g} Hz, "
                                                      f"below {BAND_FACTOR} times the self-resonance")
    return State(resonance, re_zin_min, at, peak, None)


# TRIM SEARCH

@dataclass(frozen=True)
class Trim:
    """The codes tried upward until the first that fails; code is the passing one with the best peak Q."""
    states: tuple
    code: int | None
    failed_at: int | None

    @property
    def q(self):
        return 0.0 if self.code is None else self.states[self.code].peak.q


def trim_search(states):
    failed_at = next((code for code, state in enumerate(states) if not state.passes), None)
    tried = states if failed_at is None else states[:failed_at]
    best = None
    for code, state in enumerate(tried):
        if best is None or state.peak.q > tried[best].peak.q:
            best = code
    return Trim(states=tuple(states), code=best, failed_at=failed_at)


def same_sweep(first, second, tolerance=REPEAT_TOLERANCE):
    """True when two sweeps of one setting agree point by point within the relative tolerance."""
    if first.frequency.shape != second.frequency.shape or not np.array_equal(first.frequency, second.frequency):
        return False
    return bool(np.all(np.abs(first.zin - second.zin) <= tolerance * np.abs(first.zin)))


# REPORT

@dataclass(frozen=True)
class Analysis:
    resonance: float
    peak: PeakQ
    fit: Fit

    def figures(self):
        return {"l_max_uh": self.fit.l * 1e6, "srf_mhz": self.resonance / 1e6, "q_peak": self.peak.q}


def analyse(sweep):
    resonance = self_resonance(sweep)
    peak = peak_q(sweep, resonance)
    fit = fit_model(sweep, resonance)
    check_fit(fit)
    return Analysis(resonance=resonance, peak=peak, fit=fit)


def fit_report(fit):
    lines = [
        f"rs_ohm = {fit.rs:.6g}",
        f"l_uh = {fit.l * 1e6:.6g}",
        f"rp_ohm = {fit.rp:.6g}",
        f"cp_ff = {fit.cp * 1e15:.6g}",
        f"rms_error_pct = {100 * fit.rms:.4g}",
        f"points = {fit.points}",
    ]
    return "\n".join(lines) + "\n"


def trim_report(trim):
    lines = ["qcode  q_peak  re_zin_min_ohm  state"]
    for code, state in enumerate(trim.states):
        q = f"{state.peak.q:7.3f}" if state.peak else "      -"
        re_min = f"{state.re_zin_min:14.4g}" if state.re_zin_min is not None else "             -"
        mark = "chosen" if code == trim.code else ("passes" if state.passes else "fails: " + state.reason)
        if trim.failed_at is not None and code > trim.failed_at:
            mark = "not tried, above the first code that fails"
        lines.append(f"{code:5d}  {q}  {re_min}  {mark}")
    return "\n".join(lines) + "\n"


def read_codes(folder, lcode=0):
    """The zin bench's sweeps at one IL code, one per qcode upward, and the repeat of the lowest code of lcode 0."""
    folder = Path(folder)
    sweeps = [read_sweep(folder / f"lcode{lcode}_qcode{code:02d}.dat") for code in range(Q_CODES)]
    return sweeps, read_sweep(folder / "lcode0_qcode00_repeat.dat")


def analyse_codes(folder, lcode=0):
    """Trim search over the zin bench's codes at one IL code, and the port analysed at the chosen code.

    With no passing code the analysis is of code 0, and None where code 0 cannot be fitted either."""
    folder = Path(folder)
    sweeps, repeat = read_codes(folder, lcode)
    first = sweeps[0] if lcode == 0 else read_sweep(folder / "lcode0_qcode00.dat")
    if not same_sweep(first, repeat):
        raise ZinError("qcode 0 repeated after the search gave another Zin, so the run did not keep its "
                       "operating point or its mismatch")
    trim = trim_search([judge(sweep) for sweep in sweeps])
    if trim.code is not None:
        return trim, analyse(sweeps[trim.code])
    try:
        return trim, analyse(sweeps[0])
    except ZinError:
        return trim, None


def iq_shift_pct(folder, trim, lcode=0):
    """The largest change of the fitted L over the codes that the search tried, in percent of the chosen code's L.
    Raises ZinError when a tried code cannot be fitted."""
    if trim.code is None:
        raise ZinError(f"no qcode passes at lcode {lcode}, so L has no sweep over the codes")
    sweeps, _ = read_codes(folder, lcode)
    tried = range(len(trim.states) if trim.failed_at is None else trim.failed_at)
    inductances = []
    for code in tried:
        try:
            inductances.append(analyse(sweeps[code]).fit.l)
        except ZinError as error:
            raise ZinError(f"lcode {lcode}, qcode {code}: {error}") from None
    return 100 * (max(inductances) - min(inductances)) / inductances[trim.code]


# PREDICTION

def read_prediction(path, corner):
    """The sizing step's L at lcode 0 for one corner, one value per qcode, in H."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ZinError(f"{path}: no such prediction file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ZinError(f"{path}: cannot be read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise ZinError(f"{path}: not valid TOML ({error})") from None

    rows = table.get(corner)
    if not isinstance(rows, dict):
        raise ZinError(f"{path}: no table for corner {corner}")
    values = rows.get("l_uh")
    if not isinstance(values, list):
        raise ZinError(f"{path}: [{corner}] has no array l_uh")
    if len(values) != Q_CODES:
        raise ZinError(f"{path}: [{corner}] l_uh has {len(values)} values, one per qcode makes {Q_CODES}")
    for code, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise ZinError(f"{path}: [{corner}] l_uh at qcode {code} is {value!r}, not a positive number")
    return [value * 1e-6 for value in values]


def fit_error_pct(fitted, predicted):
    return 100 * abs(fitted - predicted) / predicted


def signoff_corner(prediction):
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise ZinError(f"SIGNOFF_CORNER is not set, so no corner of {prediction} can be compared with the fitted L")
    return corner


# ARGUMENTS

def prediction_option(argv):
    """The path of --prediction PATH, else of the environment's DAI_PREDICTION, else the sizing step's file, and
    the arguments left over."""
    path = os.environ.get("DAI_PREDICTION") or PREDICTION_FILE
    rest = []
    words = iter(argv)
    for word in words:
        if word == "--prediction":
            path = next(words, None)
            if path is None:
                raise ZinError("--prediction needs the path of the prediction file")
        elif word.startswith("--prediction="):
            path = word.removeprefix("--prediction=")
        elif word.startswith("--"):
            raise ZinError(f"unknown option {word}, only --prediction PATH is taken")
        else:
            rest.append(word)
    return Path(path), rest


def sweep_folder(argv, bench):
    """The folder of a bench's sweeps: the one argument, or else signoff's run folder."""
    if len(argv) > 1:
        raise ZinError(f"one argument at most, the folder of the {bench} sweeps, not {len(argv)}")
    if argv:
        return Path(argv[0])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise ZinError("SIGNOFF_DIR is not set and no folder was given")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        prediction, rest = prediction_option(argv)
        folder = sweep_folder(rest, "zin")

        trim, analysis = analyse_codes(folder)
        lmin_trim, lmin_analysis = analyse_codes(folder, L_CODES - 1)

        report = trim_report(trim) + f"\nlcode {L_CODES - 1}\n" + trim_report(lmin_trim)
        if analysis is not None:
            code = 0 if trim.code is None else trim.code
            predicted = read_prediction(prediction, signoff_corner(prediction))[code]
            report += fit_report(analysis.fit) + f"l_predicted_uh = {predicted * 1e6:.6g}\n"
        try:
            (folder / "zin_fit.txt").write_text(report)
        except OSError as error:
            raise ZinError(f"{folder / 'zin_fit.txt'}: cannot be written ({error.strerror})") from None
    except ZinError as error:
        print(f"zin: {error}", file=sys.stderr)
        return 1

    if trim.failed_at is not None:
        print(f"zin: qcode {trim.failed_at} fails ({trim.states[trim.failed_at].reason}), so the search stops there",
              file=sys.stderr)
    if trim.code is None:
        print("zin: no qcode passes, so q_peak is reported as 0", file=sys.stderr)
    if analysis is None:
        print("zin: qcode 0 cannot be fitted either, so L, the self-resonance and the L fit error are not reported",
              file=sys.stderr)
    else:
        print(f"l_max_uh = {analysis.fit.l * 1e6:.6g}")
        print(f"srf_mhz = {analysis.resonance / 1e6:.6g}")
        print(f"l_predicted_uh = {predicted * 1e6:.6g}")
        print(f"l_fit_error_pct = {fit_error_pct(analysis.fit.l, predicted):.6g}")
    if lmin_trim.code is None:
        print(f"zin: no qcode passes at lcode {L_CODES - 1}, so q_peak is reported as 0", file=sys.stderr)
    if analysis is None or lmin_analysis is None:
        print("zin: the port cannot be fitted at one IL code, so l_ratio is not reported", file=sys.stderr)
    else:
        print(f"l_min_uh = {lmin_analysis.fit.l * 1e6:.6g}")
        print(f"l_ratio = {analysis.fit.l / lmin_analysis.fit.l:.6g}")
    shifts = []
    for lcode, searched in ((0, trim), (L_CODES - 1, lmin_trim)):
        try:
            shifts.append(iq_shift_pct(folder, searched, lcode))
        except ZinError as error:
            print(f"zin: {error}, so l_iq_shift_pct is not reported", file=sys.stderr)
    if len(shifts) == 2:
        print(f"l_iq_shift_pct = {max(shifts):.6g}")
    print(f"q_peak = {min(trim.q, lmin_trim.q):.6g}")
    if trim.code is not None:
        print(f"q_code = {trim.code}")
    if lmin_trim.code is not None:
        print(f"q_code_lmin = {lmin_trim.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
