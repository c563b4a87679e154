import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .bench import SINE, setting_name
from .design import Q_CODES
from .zin import ZinError, read_columns, read_sweep, sweep_folder

COLUMNS = ("time", "vdiff", "idrive")

# Cycles left out at the start while the port settles, and the whole cycles the fit needs after them
SETTLE_CYCLES = 10
MINIMUM_CYCLES = 10

# Largest rms residual of each sine fit, as a fraction of the fitted amplitude
RESIDUAL_LIMIT = 0.01


class TranError(ZinError):
    pass


@dataclass(frozen=True)
class Transient:
    time: np.ndarray
    voltage: np.ndarray
    current: np.ndarray


@dataclass(frozen=True)
class Tone:
    """A fitted sine as a phasor, x(t) = Re(phasor·exp(jωt)) + offset, with its rms residual over |phasor|."""
    phasor: complex
    offset: float
    residual: float


@dataclass(frozen=True)
class Result:
    frequency: float
    cycles: int
    voltage: Tone
    current: Tone
    zin_tran: complex
    zin_ac: complex

    @property
    def l_tran(self):
        return inductance(self.zin_tran, self.frequency)

    @property
    def l_ac(self):
        return inductance(self.zin_ac, self.frequency)

    @property
    def error_pct(self):
        return l_error_pct(self.l_tran, self.l_ac)


def inductance(zin, frequency):
    return zin.imag / (2 * math.pi * frequency)


def l_error_pct(l_tran, l_ac):
    return 100 * abs(l_tran - l_ac) / l_ac


# READING

def read_transient(path):
    numbers, data = read_columns(path, COLUMNS)
    if len(numbers) < 2:
        raise TranError(f"{path}: {len(numbers)} time points, too few for a transient")
    time = data[:, 0]
    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        index = backward[0]
        raise TranError(f"{path}:{numbers[index + 1]}: time {time[index + 1]:g} does not increase "
                        f"from {time[index]:g}")
    return Transient(time=time, voltage=data[:, 1], current=data[:, 2])


# SINE FIT

def fit_window(transient, frequency, settle_cycles=SETTLE_CYCLES, minimum_cycles=MINIMUM_CYCLES):
    """The samples of the last whole cycles after the settling ones, and how many cycles they span."""
    period = 1 / frequency
    end = transient.time[-1]
    cycles = math.floor((end - settle_cycles * period) / period + 1e-9)
    if cycles < minimum_cycles:
        raise TranError(f"the transient ends at {end * 1e6:.4g} us, {end / period:.3g} cycles of {frequency / 1e6:g} MHz; "
                        f"{settle_cycles} settling cycles and {minimum_cycles} more for the fit are needed")
    start = end - cycles * period
    return transient.time >= start - 1e-6 * period, cycles


def fit_tone(time, values, frequency):
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time)])
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    phasor = complex(cosine, -sine)
    if abs(phasor) == 0:
        return Tone(phasor=phasor, offset=float(offset), residual=math.inf)
    rms = float(np.sqrt(np.mean((values - basis @ np.array([cosine, sine, offset])) ** 2)))
    return Tone(phasor=phasor, offset=float(offset), residual=rms / abs(phasor))


def check_tone(tone, name, frequency):
    if not tone.residual <= RESIDUAL_LIMIT:
        raise TranError(f"the sine fit of {name} at {frequency / 1e6:g} MHz leaves an rms residual of "
                        f"{100 * tone.residual:.3g}% of its amplitude, above {100 * RESIDUAL_LIMIT:g}%, so the "
                        f"port is not settled or not linear there")


# AC SWEEP AT THE TEST FREQUENCY

def zin_at(sweep, frequency):
    if not sweep.frequency[0] <= frequency <= sweep.frequency[-1]:
        raise TranError(f"the .ac sweep from {sweep.frequency[0]:g} Hz to {sweep.frequency[-1]:g} Hz does not "
                        f"hold the test frequency {frequency:g} Hz")
    position = np.log(frequency)
    scale = np.log(sweep.frequency)
    return complex(np.interp(position, scale, sweep.zin.real), np.interp(position, scale, sweep.zin.imag))


def check_inductive(zin, name, frequency):
    if not zin.imag > 0:
        raise TranError(f"Im(Zin) from the {name} is {zin.imag:.4g} ohm at {frequency / 1e6:g} MHz, "
                        f"so the port is not inductive there")


# REPORT

def measure(transient, sweep, frequency):
    window, cycles = fit_window(transient, frequency)
    time = transient.time[window]
    voltage = fit_tone(time, transient.voltage[window], frequency)
    current = fit_tone(time, transient.current[window], frequency)
    if current.residual == math.inf:
        raise TranError(f"the drive current has no component at {frequency / 1e6:g} MHz")
    check_tone(current, "the drive current", frequency)
    check_tone(voltage, "the port voltage", frequency)

    zin_tran = voltage.phasor / current.phasor
    zin_ac = zin_at(sweep, frequency)
    check_inductive(zin_tran, "transient", frequency)
    check_inductive(zin_ac, ".ac sweep", frequency)
    return Result(frequency=frequency, cycles=cycles, voltage=voltage, current=current, zin_tran=zin_tran,
                  zin_ac=zin_ac)


def bench_files(folder):
    name = setting_name(0, Q_CODES - 1)
    return Path(folder) / f"{name}_tran.dat", Path(folder) / f"{name}_ac.dat"


def measure_folder(folder, frequency=SINE.frequency_hz):
    transient_path, sweep_path = bench_files(folder)
    return measure(read_transient(transient_path), read_sweep(sweep_path), frequency)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        result = measure_folder(sweep_folder(argv, "tran"))
    except ZinError as error:
        print(f"tran: {error}", file=sys.stderr)
        return 1

    print(f"tran: {result.cycles} cycles at {result.frequency / 1e6:g} MHz fitted, rms residual "
          f"{100 * result.voltage.residual:.3g}% on the voltage and {100 * result.current.residual:.3g}% on the "
          f"current", file=sys.stderr)
    print(f"tran: Zin {result.zin_tran.real:.6g} {result.zin_tran.imag:+.6g}j ohm from the transient, "
          f"{result.zin_ac.real:.6g} {result.zin_ac.imag:+.6g}j ohm from the .ac sweep", file=sys.stderr)
    print(f"l_tran_uh = {result.l_tran * 1e6:.6g}")
    print(f"l_ac_uh = {result.l_ac * 1e6:.6g}")
    print(f"l_tran_error_pct = {result.error_pct:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
