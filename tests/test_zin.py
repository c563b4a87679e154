import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.bench import render_bench, stab_settings, zin_settings
from dawn_gyrator.block import AC_CODES, CODE_PINS, render_ac_bench
from dawn_gyrator.block import OPTRAN as BLOCK_OPTRAN
from dawn_gyrator.netlist import environment
from dawn_gyrator.design import L_CODES, Q_CODES, load_design
from dawn_gyrator.stab import read_codes as read_stab_codes
from dawn_gyrator.trim import load_trim
from dawn_gyrator.zin import (BAND_FACTOR, FIT_RMS_LIMIT, MINIMUM_POINTS, OFF_RESISTANCE, PREDICTION_FILE, Fit, PeakQ, State, Sweep,
                              ZinError, check_fit, fit_error_pct, fit_model, judge, main, model_zin, peak_q,
                              read_codes, read_prediction, read_sweep, same_sweep, self_resonance, trim_search)

CASES = PROJECT_ROOT / "tests" / "cases"
DESIGN = PROJECT_ROOT / "specs" / "dai_core.design.toml"

# L of 400 + code uH at tt_27 and 600 + 2 code uH at fs_m40, against the 420 uH of the sweeps
PREDICTION = CASES / "prediction.toml"

# The bench's sweep, 10 kHz to 1 GHz at 100 points a decade
FREQUENCY = 10 ** (4 + np.arange(501) / 100)

BENCH_PORT = dict(rs=2.2e3, l=420e-6, rp=1e6, cp=4e-15)
PORTS = {
    "bench": BENCH_PORT,
    "high_q": dict(rs=500.0, l=1e-3, rp=5e6, cp=1e-15),
    "low_l": dict(rs=5e3, l=200e-6, rp=300e3, cp=20e-15),
}

REPEAT_FILE = "lcode0_qcode00_repeat.dat"

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def analytic_resonance(rs, l, rp, cp):
    return math.sqrt(1 / (l * cp) - rs ** 2 / l ** 2) / (2 * math.pi)


def analytic_q(frequency, rs, l, rp, cp):
    omega = 2 * math.pi * frequency
    series = rs ** 2 + (omega * l) ** 2
    return (omega * l - omega * cp * series) / (series / rp + rs)


def dense_peak_q(port):
    frequency = np.geomspace(FREQUENCY[0], analytic_resonance(**port), 400001)
    return analytic_q(frequency, **port).max()


def write_zin(path, frequency, zin, header=" frequency       zin_re          zin_im         "):
    rows = [header] + [f" {f:.8e}  {z.real:.8e}  {z.imag:.8e} " for f, z in zip(frequency, zin)]
    path.write_text("\n".join(rows) + "\n")
    return path


def port_sweep(port, frequency=FREQUENCY):
    return Sweep(frequency=frequency, zin=model_zin(2 * np.pi * frequency, **port))


def capacitive_sweep():
    omega = 2 * np.pi * FREQUENCY
    return Sweep(frequency=FREQUENCY, zin=1 / (1 / 10e3 + 1j * omega * 1e-12))


def with_resistance_at(factor, resistance, port=BENCH_PORT):
    """The port's sweep with one point added at factor times its self-resonance, where Re(Zin) is set."""
    added = factor * self_resonance(port_sweep(port))
    frequency = np.sort(np.append(FREQUENCY, added))
    zin = model_zin(2 * np.pi * frequency, **port)
    index = int(np.searchsorted(frequency, added))
    zin[index] = complex(resistance, zin[index].imag)
    return Sweep(frequency=frequency, zin=zin)


def code_file(code):
    return f"lcode0_qcode{code:02d}.dat"


def code_port(code, rising=True):
    """Rs falls with the code when Q rises with it, and grows with the code otherwise."""
    return dict(BENCH_PORT, rs=2.2e3 - 100 * code if rising else 700 + 100 * code)


def code_sweeps(rising=True):
    return [port_sweep(code_port(code, rising)) for code in range(Q_CODES)]


def write_codes(folder, sweeps, repeat=None, lmin=None):
    """The zin bench's files: sweeps at lcode 0, lmin at lcode 3 (the same sweeps unless given), and the repeat."""
    for code, sweep in enumerate(sweeps):
        write_zin(folder / code_file(code), sweep.frequency, sweep.zin)
    for code, sweep in enumerate(sweeps if lmin is None else lmin):
        write_zin(folder / f"lcode3_qcode{code:02d}.dat", sweep.frequency, sweep.zin)
    repeat = sweeps[0] if repeat is None else repeat
    write_zin(folder / REPEAT_FILE, repeat.frequency, repeat.zin)
    return folder


def run_zin(*arguments, signoff_dir=None, prediction=PREDICTION):
    environment = dict(os.environ, SIGNOFF_CORNER="tt_27")
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    command = [sys.executable, "-m", "dawn_gyrator.zin", "--prediction", prediction, *arguments]
    return subprocess.run(list(map(str, command)), cwd=PROJECT_ROOT, env=environment, capture_output=True,
                          text=True, timeout=120)


def figures(text):
    return {match[1]: float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}


# MODEL DATA

@pytest.mark.parametrize("name", PORTS)
def test_fit_recovers_model(tmp_path, name):
    port = PORTS[name]
    zin = model_zin(2 * np.pi * FREQUENCY, **port)
    sweep = read_sweep(write_zin(tmp_path / "zin.dat", FREQUENCY, zin))

    fit = fit_model(sweep, self_resonance(sweep))

    assert fit.rs == pytest.approx(port["rs"], rel=0.01)
    assert fit.l == pytest.approx(port["l"], rel=0.01)
    assert fit.rp == pytest.approx(port["rp"], rel=0.01)
    assert fit.cp == pytest.approx(port["cp"], rel=0.01)
    assert fit.rms < 1e-4


@pytest.mark.parametrize("name", PORTS)
def test_self_resonance_matches_analytic(name):
    port = PORTS[name]
    assert self_resonance(port_sweep(port)) == pytest.approx(analytic_resonance(**port), rel=5e-4)


@pytest.mark.parametrize("name", PORTS)
def test_peak_q_matches_dense_maximum(name):
    port = PORTS[name]
    sweep = port_sweep(port)

    peak = peak_q(sweep, self_resonance(sweep))

    assert peak.unstable_at is None
    assert peak.q == pytest.approx(dense_peak_q(port), rel=5e-4)


# PEAK Q

def last_point_below(sweep, resonance):
    return int(np.flatnonzero(sweep.frequency <= resonance)[-1])


@pytest.mark.parametrize("where", ["first", "peak", "last"])
def test_negative_resistance_gives_zero_q(where):
    sweep = port_sweep(BENCH_PORT)
    resonance = self_resonance(sweep)
    index = {"first": 0, "peak": 237, "last": last_point_below(sweep, resonance)}[where]

    below = sweep.zin.copy()
    below[index] = complex(-1e-6, below[index].imag)
    above = sweep.zin.copy()
    above[index] = complex(1e-6, above[index].imag)

    unstable = peak_q(Sweep(sweep.frequency, below), resonance)
    stable = peak_q(Sweep(sweep.frequency, above), resonance)

    assert unstable.q == 0
    assert unstable.unstable_at == sweep.frequency[index]
    assert stable.unstable_at is None
    assert stable.q == pytest.approx(sweep.zin.imag[index] / 1e-6)


def test_zero_resistance_gives_zero_q():
    sweep = port_sweep(BENCH_PORT)
    resonance = self_resonance(sweep)
    zin = sweep.zin.copy()
    zin[100] = complex(0.0, zin[100].imag)

    assert peak_q(Sweep(sweep.frequency, zin), resonance).q == 0


def test_negative_resistance_above_resonance_is_not_judged():
    sweep = port_sweep(BENCH_PORT)
    resonance = self_resonance(sweep)
    zin = sweep.zin.copy()
    zin[last_point_below(sweep, resonance) + 1] = complex(-1.0, zin[-1].imag)

    assert peak_q(Sweep(sweep.frequency, zin), resonance).q == pytest.approx(dense_peak_q(BENCH_PORT), rel=5e-4)


@pytest.mark.parametrize("heights", [(20.0, 12.0), (12.0, 20.0)])
def test_larger_of_two_q_peaks(heights):
    sweep = port_sweep(BENCH_PORT)
    resonance = self_resonance(sweep)
    decade = np.log10(sweep.frequency)
    shape = 1.0
    for height, index in zip(heights, (150, 250)):
        shape = shape + (height - 1) * np.exp(-(((decade - decade[index]) / 0.1) ** 2))
    below = sweep.frequency <= resonance
    zin = np.where(below, sweep.zin.imag / shape + 1j * sweep.zin.imag, sweep.zin)

    peak = peak_q(Sweep(sweep.frequency, zin), resonance)

    assert peak.q == pytest.approx(20.0, rel=1e-9)
    assert peak.frequency == sweep.frequency[150 if heights[0] > heights[1] else 250]


# SELF-RESONANCE

@pytest.mark.parametrize("reactance, crossing", [
    ([-1, 2, 1, -1, -2, 3, 4, -8], 2),
    ([5, 3, 1, -3, -2, 3, 4, -1], 2),
    ([5, 6, 7, 8, 1, -1, 3, -9], 4),
])
def test_first_downward_crossing(reactance, crossing):
    frequency = 10 ** (6 + np.arange(len(reactance)) / 10)
    sweep = Sweep(frequency=frequency, zin=1000 + 1j * np.array(reactance, dtype=float))
    upper, lower = reactance[crossing], reactance[crossing + 1]
    expected = frequency[crossing] * (frequency[crossing + 1] / frequency[crossing]) ** (upper / (upper - lower))

    assert self_resonance(sweep) == pytest.approx(expected, rel=1e-12)


def test_no_crossing_is_an_error():
    sweep = port_sweep(BENCH_PORT, FREQUENCY[FREQUENCY < 100e6])
    with pytest.raises(ZinError, match="no self-resonance"):
        self_resonance(sweep)


# READING

def test_reader_point_count(tmp_path):
    zin = model_zin(2 * np.pi * FREQUENCY, **BENCH_PORT)

    sweep = read_sweep(write_zin(tmp_path / "enough.dat", FREQUENCY[:MINIMUM_POINTS], zin[:MINIMUM_POINTS]))
    assert len(sweep.frequency) == MINIMUM_POINTS

    short = write_zin(tmp_path / "short.dat", FREQUENCY[:MINIMUM_POINTS - 1], zin[:MINIMUM_POINTS - 1])
    with pytest.raises(ZinError, match="points"):
        read_sweep(short)


def test_reader_follows_header_order(tmp_path):
    zin = model_zin(2 * np.pi * FREQUENCY[:10], **BENCH_PORT)
    rows = ["frequency zin_im zin_re"] + [f"{f:.8e} {z.imag:.8e} {z.real:.8e}" for f, z in zip(FREQUENCY, zin)]
    (tmp_path / "zin.dat").write_text("\n".join(rows) + "\n")

    sweep = read_sweep(tmp_path / "zin.dat")

    np.testing.assert_allclose(sweep.zin, zin, rtol=1e-7)


# FIT LIMIT

def test_fit_rms_limit():
    port = dict(rs=2.2e3, l=420e-6, rp=1e6, cp=4e-15, points=300)
    check_fit(Fit(rms=FIT_RMS_LIMIT * 0.999, **port))
    with pytest.raises(ZinError, match="rms error"):
        check_fit(Fit(rms=FIT_RMS_LIMIT * 1.001, **port))
    with pytest.raises(ZinError, match="rms error"):
        check_fit(Fit(rms=math.nan, **port))


# PORT STATE

@pytest.mark.parametrize("factor, resistance, passes", [
    (2.99, -1e-6, False),
    (2.99, 0.0, False),
    (2.99, 1e-6, True),
    (3.01, -1e-6, True),
])
def test_resistance_judged_to_three_times_resonance(factor, resistance, passes):
    state = judge(with_resistance_at(factor, resistance))

    assert state.passes is passes
    assert state.resonance == pytest.approx(analytic_resonance(**BENCH_PORT), rel=5e-4)
    if factor < BAND_FACTOR:
        assert state.re_zin_min == resistance
        assert state.re_zin_min_at == pytest.approx(factor * state.resonance, rel=1e-6)
    else:
        assert state.re_zin_min > 1e3
    if not passes:
        assert state.reason.startswith("Re(Zin) is")


@pytest.mark.parametrize("resistance, passes", [(-1e-6, False), (1e-6, True)])
def test_resistance_judged_from_sweep_start(resistance, passes):
    sweep = port_sweep(BENCH_PORT)
    zin = sweep.zin.copy()
    zin[0] = complex(resistance, zin[0].imag)

    state = judge(Sweep(FREQUENCY, zin))

    assert state.passes is passes
    assert state.re_zin_min == resistance
    assert state.re_zin_min_at == FREQUENCY[0]


@pytest.mark.parametrize("reactance, passes", [(0.0, False), (1e-6, True)])
def test_port_inductive_at_sweep_start(reactance, passes):
    sweep = port_sweep(BENCH_PORT)
    zin = sweep.zin.copy()
    zin[0] = complex(zin[0].real, reactance)

    state = judge(Sweep(FREQUENCY, zin))

    assert state.passes is passes
    if not passes:
        assert "not inductive" in state.reason
        assert state.resonance is None and state.re_zin_min is None and state.peak is None


def test_port_without_resonance_is_not_inductive():
    state = judge(port_sweep(BENCH_PORT, FREQUENCY[FREQUENCY < 100e6]))

    assert not state.passes
    assert "not inductive" in state.reason
    assert "no self-resonance" in state.reason
    assert state.re_zin_min is None


@pytest.mark.parametrize("factor", [2.99, 3.01])
def test_sweep_reaches_three_times_resonance(factor):
    resonance = self_resonance(port_sweep(BENCH_PORT))
    frequency = np.append(FREQUENCY[FREQUENCY < 2.9 * resonance], factor * resonance)
    sweep = port_sweep(BENCH_PORT, frequency)

    if factor < BAND_FACTOR:
        with pytest.raises(ZinError, match="below 3 times the self-resonance"):
            judge(sweep)
    else:
        assert judge(sweep).passes


# TRIM SEARCH

def judged(q, passes=True):
    peak = PeakQ(q=q, frequency=1e6, unstable_at=None)
    if passes:
        return State(resonance=1.2e8, re_zin_min=100.0, re_zin_min_at=1e4, peak=peak, reason=None)
    return State(resonance=1.2e8, re_zin_min=-1.0, re_zin_min_at=3e8, peak=peak, reason="Re(Zin) is -1 ohm")


@pytest.mark.parametrize("qs, code", [
    ([30.0, 20.0, 10.0], 0),
    ([10.0, 20.0, 30.0], 2),
    ([20.0, 30.0, 30.0, 10.0], 1),
], ids=["best_first", "best_last", "tie_keeps_lower_code"])
def test_trim_picks_best_q(qs, code):
    trim = trim_search([judged(q) for q in qs])

    assert trim.code == code
    assert trim.q == max(qs)
    assert trim.failed_at is None


def test_trim_stops_at_first_failing_code():
    trim = trim_search([judged(10.0), judged(20.0), judged(40.0, passes=False), judged(50.0)])

    assert trim.failed_at == 2
    assert trim.code == 1
    assert trim.q == 20.0


def test_trim_without_passing_code():
    trim = trim_search([judged(40.0, passes=False), judged(50.0)])

    assert trim.failed_at == 0
    assert trim.code is None
    assert trim.q == 0


# REPEATED CODE

@pytest.mark.parametrize("change, same", [(0.5e-6, True), (2e-6, False)])
def test_repeat_tolerance(change, same):
    first = port_sweep(BENCH_PORT)
    zin = first.zin.copy()
    zin[200] *= 1 + change

    assert same_sweep(first, Sweep(FREQUENCY, zin)) is same


def test_repeat_on_other_frequencies_differs():
    first = port_sweep(BENCH_PORT)

    assert not same_sweep(first, port_sweep(BENCH_PORT, FREQUENCY[:-1]))
    assert not same_sweep(first, port_sweep(BENCH_PORT, FREQUENCY * (1 + 1e-9)))


# BENCH SETTINGS

def test_zin_settings_search_upward_then_repeat():
    design = load_design(DESIGN)

    settings = zin_settings(design)

    names = [f"lcode{lcode}_qcode{code:02d}" for lcode in (0, 3) for code in range(Q_CODES)]
    assert [setting.name for setting in settings] == names + ["lcode0_qcode00_repeat"]
    assert [setting.il_ua for setting in settings[:Q_CODES]] == [design.il_ua] * Q_CODES
    assert [setting.il_ua for setting in settings[Q_CODES:-1]] == pytest.approx([2 * design.il_ua] * Q_CODES)
    ratios = [setting.ratio for setting in settings]
    for lcode in range(2):
        band = ratios[lcode * Q_CODES:(lcode + 1) * Q_CODES]
        np.testing.assert_allclose(np.diff(band), design.trim.step, rtol=1e-9)
        assert band[-1] == design.trim.top_ratio
    assert ratios[-1] == ratios[0]


def test_stab_settings_top_code_every_lcode():
    design = load_design(DESIGN)

    settings = stab_settings(design)

    assert [setting.name for setting in settings] == [f"lcode{code}_qcode15" for code in range(L_CODES)]
    assert {setting.ratio for setting in settings} == {design.trim.top_ratio}
    expected = [design.il_ua * factor for factor in (1, 4 / 3, 5 / 3, 2)]
    assert [setting.il_ua for setting in settings] == pytest.approx(expected, rel=1e-12)


def block_bench(bench):
    core = load_design(DESIGN)
    return render_ac_bench(bench, load_trim(PROJECT_ROOT / "specs" / "dai_trim.design.toml"))


@pytest.mark.parametrize("bench", ["zin", "stab"])
@pytest.mark.parametrize("render", [lambda bench: render_bench(bench, load_design(DESIGN)), block_bench],
                         ids=["core", "block"])
def test_post_scripts_read_what_the_bench_writes(tmp_path, bench, render):
    deck = render(bench)
    written = re.findall(r"(?m)^wrdata (\S+) zin_re zin_im$", deck)
    for name in written:
        write_zin(tmp_path / name, FREQUENCY, model_zin(2 * np.pi * FREQUENCY, **BENCH_PORT))

    if bench == "zin":
        read = sum(len(read_codes(tmp_path, lcode)[0]) for lcode in (0, 3)) + 1
    else:
        read = len(read_stab_codes(tmp_path))

    assert len(set(written)) == len(written) == read


@pytest.mark.parametrize("bench", ["zin", "stab", "tran"])
def test_block_benches_set_each_code_on_the_pins(bench):
    lines = [line.strip() for line in block_bench(bench).splitlines()]
    codes = AC_CODES[bench]
    power_ups = [index for index, line in enumerate(lines) if line == "optran 0 0 0 100n 120u 10u"]
    retries = [index for index, line in enumerate(lines) if line.startswith("if imag(zin[0]) le 0 | real(zin[0]) gt ")]

    # The pins are altered without a reset, which would put back the netlist's first code
    assert "reset" not in lines
    assert len(power_ups) == len(retries) == len(codes)
    for item, index, retry in zip(codes, power_ups, retries):
        altered = dict(line.removeprefix("alter e").split(" gain=") for line in lines[index - len(CODE_PINS):index])
        assert altered == {pin: str(level) for pin, level in item.levels.items()}
        assert lines[retry + 2] == "optran 0 0 0 10n 120u 10u"
    assert f"Xdut inp inn {' '.join(CODE_PINS)} vdd 0 dai" in lines
    assert [line for line in lines if line.startswith("E")] == [f"E{pin} {pin} 0 vdd 0 {codes[0].levels[pin]}"
                                                                for pin in CODE_PINS]
    assert not [line for line in lines if line[:1] in ("B", "I") and "ac 1" not in line and "sin(" not in line]
    assert not [line for line in lines if "references" in line.lower()]


# IDEAL PORT IN NGSPICE

# Rs of zin_rlc.sp at qcode 11, the last code before Rs turns negative
CASE_CHOSEN_PORT = dict(BENCH_PORT, rs=100.0)


def control_block(deck):
    lines = [line.strip() for line in deck.splitlines()]
    return lines[lines.index(".control"):lines.index(".endc") + 1]


def case_design():
    """The design whose zin bench zin_rlc.sp repeats: IL of 1 uA, and ratios 0.85 to 1 in steps of 0.01."""
    design = load_design(DESIGN)
    return dataclasses.replace(design, il_ua=1.0, trim=dataclasses.replace(design.trim, top_ratio=1.0, step=0.01))


def test_ideal_deck_keeps_bench_lines():
    bench = render_bench("zin", case_design())
    case = (CASES / "zin_rlc.sp").read_text()

    assert control_block(case) == control_block(bench)
    parameters = next(line for line in bench.splitlines() if line.startswith(".param"))
    assert parameters in case.splitlines()
    assert "Iac inn inp dc 0 ac 1" in case.splitlines()
    assert "Iac inn inp dc 0 ac 1" in bench.splitlines()


def test_ideal_deck_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "zin_rlc.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    simulation = subprocess.run([ngspice, "-b", "zin_rlc.sp"], cwd=tmp_path, capture_output=True, text=True,
                                timeout=120)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr

    result = run_zin(signoff_dir=tmp_path)

    assert result.returncode == 0, result.stderr
    assert "qcode 12 fails" in result.stderr
    reported = figures(result.stdout)
    fit = figures((tmp_path / "zin_fit.txt").read_text())
    assert reported["q_code"] == 11
    assert reported["l_max_uh"] == pytest.approx(420, rel=0.02)
    assert reported["srf_mhz"] == pytest.approx(analytic_resonance(**CASE_CHOSEN_PORT) / 1e6, rel=0.02)
    assert reported["q_peak"] == pytest.approx(dense_peak_q(CASE_CHOSEN_PORT), rel=0.02)
    assert fit["rs_ohm"] == pytest.approx(100, rel=0.02)
    assert fit["l_uh"] == pytest.approx(420, rel=0.02)
    assert fit["rp_ohm"] == pytest.approx(1e6, rel=0.02)
    assert fit["cp_ff"] == pytest.approx(4, rel=0.02)
    assert reported["l_predicted_uh"] == fit["l_predicted_uh"] == 411
    assert reported["l_min_uh"] == pytest.approx(210, rel=0.02)
    assert reported["l_ratio"] == pytest.approx(2, rel=0.02)
    assert reported["l_iq_shift_pct"] == pytest.approx(0, abs=0.5)


# SCRIPT

@pytest.mark.parametrize("rising, code", [(True, Q_CODES - 1), (False, 0)], ids=["q_rising", "q_falling"])
def test_script_reports_best_code(tmp_path, rising, code):
    write_codes(tmp_path, code_sweeps(rising))

    result = run_zin(signoff_dir=tmp_path)

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    names = [FIGURE.match(line)[1] for line in result.stdout.splitlines()]
    assert names == ["l_max_uh", "srf_mhz", "l_predicted_uh", "l_fit_error_pct", "l_min_uh", "l_ratio",
                     "l_iq_shift_pct", "q_peak", "q_code", "q_code_lmin"]
    reported = figures(result.stdout)
    port = code_port(code, rising)
    assert reported["q_code"] == code
    assert reported["q_peak"] == pytest.approx(dense_peak_q(port), rel=5e-4)
    assert reported["l_max_uh"] == pytest.approx(420, rel=5e-4)
    assert reported["srf_mhz"] == pytest.approx(analytic_resonance(**port) / 1e6, rel=5e-4)
    fit = figures((tmp_path / "zin_fit.txt").read_text())
    assert {"rs_ohm", "l_uh", "rp_ohm", "cp_ff", "rms_error_pct", "points", "l_predicted_uh"} <= set(fit)
    assert fit["rs_ohm"] == pytest.approx(port["rs"], rel=0.01)
    assert reported["l_predicted_uh"] == fit["l_predicted_uh"] == 400 + code
    assert reported["l_fit_error_pct"] == pytest.approx(100 * (20 - code) / (400 + code), rel=0.01)


@pytest.mark.parametrize("factor, code", [(2.99, 8), (3.01, Q_CODES - 1)])
def test_script_stops_at_first_failing_code(tmp_path, factor, code):
    # Code 9's Q is above code 8's and the codes above it are higher still
    sweeps = code_sweeps()
    sweeps[9] = with_resistance_at(factor, -1e-6, code_port(9))
    write_codes(tmp_path, sweeps)

    result = run_zin(signoff_dir=tmp_path)

    assert result.returncode == 0, result.stderr
    reported = figures(result.stdout)
    assert reported["q_code"] == code
    assert reported["q_peak"] == pytest.approx(dense_peak_q(code_port(code)), rel=5e-4)
    table = (tmp_path / "zin_fit.txt").read_text()
    assert re.search(rf"(?m)^ +{code} .* chosen$", table)
    if code == 8:
        assert "qcode 9 fails" in result.stderr
        assert re.search(r"(?m)^ +9 .* fails: Re\(Zin\) is -1e-06 ohm", table)
        assert re.search(r"(?m)^ +10 .* not tried", table)


@pytest.mark.parametrize("code_zero", [port_sweep(dict(BENCH_PORT, rs=-100.0)), with_resistance_at(2.99, -1e-6)],
                         ids=["negative_rs", "negative_above_resonance"])
def test_script_reports_zero_q_for_unstable_port(tmp_path, code_zero):
    write_codes(tmp_path, [code_zero] + code_sweeps()[1:])

    result = run_zin(signoff_dir=tmp_path)

    assert result.returncode == 0, result.stderr
    reported = figures(result.stdout)
    assert result.stdout.splitlines()[-1] == "q_peak = 0"
    assert "q_code" not in reported
    assert "qcode 0 fails" in result.stderr
    assert "no qcode passes" in result.stderr


def test_script_compares_code_zero_when_no_code_passes(tmp_path):
    write_codes(tmp_path, [with_resistance_at(2.99, -1e-6)] + code_sweeps()[1:])

    result = run_zin(signoff_dir=tmp_path)

    assert result.returncode == 0, result.stderr
    reported = figures(result.stdout)
    assert "q_code" not in reported
    assert reported["l_predicted_uh"] == 400
    assert reported["l_fit_error_pct"] == pytest.approx(5, rel=0.01)


def test_script_reports_zero_q_for_port_that_is_not_inductive(tmp_path):
    write_codes(tmp_path, [capacitive_sweep()] * Q_CODES)

    result = run_zin(signoff_dir=tmp_path, prediction=tmp_path / "absent.toml")

    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["q_peak = 0"]
    assert "not inductive" in result.stderr
    assert "L fit error are not reported" in result.stderr


@pytest.mark.parametrize("change, same", [(0.5e-6, True), (2e-6, False)])
def test_script_checks_repeated_code(tmp_path, change, same):
    sweeps = code_sweeps()
    zin = sweeps[0].zin.copy()
    zin[200] *= 1 + change
    write_codes(tmp_path, sweeps, repeat=Sweep(FREQUENCY, zin))

    result = run_zin(signoff_dir=tmp_path)

    if same:
        assert result.returncode == 0, result.stderr
        assert figures(result.stdout)["q_code"] == Q_CODES - 1
    else:
        assert result.returncode != 0
        assert result.stdout == ""
        assert "qcode 0 repeated" in result.stderr


def sweep_lines():
    zin = model_zin(2 * np.pi * FREQUENCY, **BENCH_PORT)
    return [" frequency       zin_re          zin_im"] + [f" {f:.8e}  {z.real:.8e}  {z.imag:.8e}"
                                                      for f, z in zip(FREQUENCY, zin)]


def garbled(lines):
    lines[40] = lines[40].replace("e+", "x+", 1)
    return lines


def missing_column(lines):
    return [" ".join(line.split()[:2]) for line in lines]


def decreasing(lines):
    lines[40], lines[41] = lines[41], lines[40]
    return lines


def repeated(lines):
    lines[41] = lines[40]
    return lines


def non_finite(lines):
    lines[40] = " ".join(lines[40].split()[:2] + ["nan"])
    return lines


def short_sweep(lines):
    return lines[:MINIMUM_POINTS]


def extra_field(lines):
    lines[40] += " 1.0"
    return lines


def empty(lines):
    return []


@pytest.mark.parametrize("damage, message", [
    (garbled, "unparsed line"),
    (missing_column, "column 'zin_im' missing"),
    (decreasing, "does not increase"),
    (repeated, "does not increase"),
    (non_finite, "non-finite"),
    (short_sweep, "points"),
    (extra_field, "fields"),
    (empty, "empty file"),
])
def test_script_fails_on_bad_sweep(tmp_path, damage, message):
    write_codes(tmp_path, code_sweeps())
    (tmp_path / code_file(3)).write_text("\n".join(damage(sweep_lines())) + "\n")

    result = run_zin(signoff_dir=tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert code_file(3) in result.stderr
    assert message in result.stderr


def test_script_fails_when_chosen_code_is_not_the_model(tmp_path):
    omega = 2 * np.pi * FREQUENCY
    two_sections = model_zin(omega, **BENCH_PORT) + model_zin(omega, rs=100.0, l=100e-6, rp=1e5, cp=1e-12)
    write_codes(tmp_path, [Sweep(FREQUENCY, two_sections)] * Q_CODES)

    result = run_zin(signoff_dir=tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "rms error" in result.stderr


@pytest.mark.parametrize("name", [code_file(0), code_file(7), code_file(Q_CODES - 1), REPEAT_FILE])
def test_script_fails_on_missing_file(tmp_path, name):
    write_codes(tmp_path, code_sweeps())
    (tmp_path / name).unlink()

    result = run_zin(signoff_dir=tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{name}: no such file" in result.stderr


def test_script_reads_given_folder(tmp_path):
    given = tmp_path / "given"
    elsewhere = tmp_path / "elsewhere"
    given.mkdir()
    elsewhere.mkdir()
    write_codes(given, code_sweeps())

    result = run_zin(given, signoff_dir=elsewhere)

    assert result.returncode == 0, result.stderr
    assert (given / "zin_fit.txt").exists()
    assert not (elsewhere / "zin_fit.txt").exists()


def test_script_fails_without_run_folder():
    result = run_zin()

    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_script_fails_on_two_arguments(tmp_path):
    write_codes(tmp_path, code_sweeps())

    result = run_zin(tmp_path, tmp_path, signoff_dir=tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "one argument at most" in result.stderr


# L AGAINST THE PREDICTION

@pytest.mark.parametrize("fitted", [420e-6, 380e-6])
def test_fit_error_either_side_of_prediction(fitted):
    assert fit_error_pct(fitted, 400e-6) == pytest.approx(5, rel=1e-12)


@pytest.mark.parametrize("corner, first, step", [("tt_27", 400, 1), ("fs_m40", 600, 2)])
def test_prediction_per_corner_in_henries(corner, first, step):
    predicted = read_prediction(PREDICTION, corner)

    assert predicted == pytest.approx([(first + step * code) * 1e-6 for code in range(Q_CODES)], rel=1e-12)


@pytest.mark.parametrize("corner, seed, predicted", [("tt_27", None, 408), ("fs_m40", "16", 616)],
                         ids=["tt_27", "fs_m40_sample"])
def test_main_compares_chosen_code(tmp_path, monkeypatch, capsys, corner, seed, predicted):
    # Code 9 fails, so the search stops there and takes code 8
    sweeps = code_sweeps()
    sweeps[9] = with_resistance_at(2.99, -1e-6, code_port(9))
    write_codes(tmp_path, sweeps)
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    if seed is not None:
        monkeypatch.setenv("SIGNOFF_SEED", seed)

    assert main([str(tmp_path), "--prediction", str(PREDICTION)]) == 0

    reported = figures(capsys.readouterr().out)
    assert reported["q_code"] == 8
    assert reported["l_predicted_uh"] == predicted
    assert reported["l_fit_error_pct"] == pytest.approx(100 * abs(420 - predicted) / predicted, rel=1e-3)


def test_main_reads_prediction_under_project_root(tmp_path, monkeypatch, capsys):
    (tmp_path / PREDICTION_FILE).parent.mkdir(parents=True)
    shutil.copy(PREDICTION, tmp_path / PREDICTION_FILE)
    folder = tmp_path / "run"
    folder.mkdir()
    write_codes(folder, code_sweeps())
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_27")

    assert main([str(folder)]) == 0

    assert figures(capsys.readouterr().out)["l_predicted_uh"] == 415


def test_main_takes_the_prediction_named_in_the_environment(tmp_path, monkeypatch, capsys):
    # The environment's file holds fs_m40, 600 + 2 code uH, while the project's default file is absent;
    # a --prediction given on the command line still takes precedence
    folder = tmp_path / "run"
    folder.mkdir()
    write_codes(folder, code_sweeps())
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "fs_m40")
    monkeypatch.setenv("DAI_PREDICTION", str(PREDICTION))

    assert main([str(folder)]) == 0
    assert figures(capsys.readouterr().out)["l_predicted_uh"] == 630

    monkeypatch.setenv("DAI_PREDICTION", str(tmp_path / "missing.toml"))
    assert main(["--prediction", str(PREDICTION), str(folder)]) == 0
    assert figures(capsys.readouterr().out)["l_predicted_uh"] == 630
    assert main([str(folder)]) == 1
    assert "missing.toml: no such prediction file" in capsys.readouterr().err


def replaced(old, new):
    return lambda text: text.replace(old, new, 1)


@pytest.mark.parametrize("damage, message", [
    (None, "no such prediction file"),
    (lambda text: text[:text.index("402")], "not valid TOML"),
    (replaced("[tt_27]", "[ss_27]"), "no table for corner tt_27"),
    (replaced("l_uh", "l_nh"), "has no array l_uh"),
    (replaced(", 415]", "]"), "l_uh has 15 values"),
    (replaced("407, 408, 409", '407, "408", 409'), "qcode 8 is '408', not a positive number"),
    (replaced("407, 408, 409", "407, 0, 409"), "qcode 8 is 0, not a positive number"),
    (replaced("407, 408, 409", "407, -408, 409"), "qcode 8 is -408, not a positive number"),
    (replaced("407, 408, 409", "407, nan, 409"), "qcode 8 is nan, not a positive number"),
], ids=["missing", "garbled", "no_corner", "no_l_uh", "short", "string", "zero", "negative", "nan"])
def test_main_fails_on_bad_prediction(tmp_path, monkeypatch, capsys, damage, message):
    write_codes(tmp_path, code_sweeps())
    path = tmp_path / "prediction.toml"
    if damage is not None:
        path.write_text(damage(PREDICTION.read_text()))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_27")

    assert main([str(tmp_path), "--prediction", str(path)]) == 1

    output = capsys.readouterr()
    assert output.out == ""
    assert str(path) in output.err
    assert message in output.err


def test_main_fails_without_corner(tmp_path, monkeypatch, capsys):
    write_codes(tmp_path, code_sweeps())
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)

    assert main([str(tmp_path), "--prediction", str(PREDICTION)]) == 1

    output = capsys.readouterr()
    assert output.out == ""
    assert "SIGNOFF_CORNER is not set" in output.err
    assert str(PREDICTION) in output.err


# IL RANGE AND IQ SWEEP

def lmin_sweeps(l, rising=True):
    return [port_sweep(dict(code_port(code, rising), l=l)) for code in range(Q_CODES)]


def test_l_ratio_is_lmax_over_lmin(tmp_path):
    # 420 uH at lcode 0 over 120 uH at lcode 3 gives 3.5
    write_codes(tmp_path, code_sweeps(), lmin=lmin_sweeps(120e-6))

    reported = figures(run_zin(signoff_dir=tmp_path).stdout)

    assert reported["l_max_uh"] == pytest.approx(420, rel=5e-4)
    assert reported["l_min_uh"] == pytest.approx(120, rel=5e-4)
    assert reported["l_ratio"] == pytest.approx(3.5, rel=1e-3)


def test_q_peak_is_the_lesser_of_both_il_codes(tmp_path):
    # Q rises with the code at lcode 0 and falls at lcode 3, so each end's best code differs; in either
    # order of the two IL codes the lesser peak is reported
    rising, falling = code_sweeps(True), lmin_sweeps(420e-6, rising=False)
    for first, second, lmin_code in ((rising, falling, 0), (falling, rising, Q_CODES - 1)):
        folder = tmp_path / f"lmin_code{lmin_code}"
        folder.mkdir()
        write_codes(folder, first, lmin=second)

        reported = figures(run_zin(signoff_dir=folder).stdout)

        peaks = [dense_peak_q(code_port(Q_CODES - 1, True)), dense_peak_q(code_port(0, False))]
        assert reported["q_peak"] == pytest.approx(min(peaks), rel=5e-4)
        assert reported["q_code_lmin"] == lmin_code


def iq_sweeps(lowest, highest):
    """Q rises with the code, and L runs from lowest at qcode 0 to highest at qcode 15."""
    inductances = np.linspace(lowest, highest, Q_CODES)
    return [port_sweep(dict(code_port(code), l=inductance)) for code, inductance in enumerate(inductances)]


def test_iq_shift_against_hand_figure(tmp_path):
    # L from 400 to 440 uH over the codes, chosen at the top code: 40/440 = 9.09 %
    write_codes(tmp_path, iq_sweeps(400e-6, 440e-6), lmin=lmin_sweeps(120e-6))

    reported = figures(run_zin(signoff_dir=tmp_path).stdout)

    assert reported["l_iq_shift_pct"] == pytest.approx(100 * 40 / 440, rel=1e-3)


def test_iq_shift_takes_the_greater_il_code_in_either_order(tmp_path):
    # 4.76 % at one IL code and 9.09 % at the other, whichever holds which
    small, large = iq_sweeps(400e-6, 420e-6), iq_sweeps(400e-6, 440e-6)
    for index, (first, second) in enumerate(((small, large), (large, small))):
        folder = tmp_path / f"order{index}"
        folder.mkdir()
        write_codes(folder, first, lmin=second)

        reported = figures(run_zin(signoff_dir=folder).stdout)

        assert reported["l_iq_shift_pct"] == pytest.approx(100 * 40 / 440, rel=1e-3)


def test_missing_lmin_sweep_fails(tmp_path):
    write_codes(tmp_path, code_sweeps())
    (tmp_path / "lcode3_qcode07.dat").unlink()

    result = run_zin(signoff_dir=tmp_path)

    assert result.returncode == 1
    assert "lcode3_qcode07.dat: no such file" in result.stderr


def test_unfitted_lmin_port_reports_no_l_ratio(tmp_path):
    write_codes(tmp_path, code_sweeps(), lmin=[capacitive_sweep()] * Q_CODES)

    result = run_zin(signoff_dir=tmp_path)

    assert result.returncode == 0
    reported = figures(result.stdout)
    assert "l_ratio" not in reported and "l_iq_shift_pct" not in reported
    assert reported["q_peak"] == 0
    assert "l_ratio is not reported" in result.stderr


# A capacitive port powers up again with the retry step and is written as it then stands
RETRY_DECK = """* retry: an ideal port, a 1 pF capacitor at cap = 1, and 10 Mohm in series with 2 H at off = 1
{% import "settings.j2" as settings_macros %}
.param cap=0 off=0
Rl inp mid {100 + 1e15*cap + 1e7*off}
L mid inn {420u + 2*off}
Cport inp inn {1f + 1p*cap}
Vref inn 0 dc 0
Iac inn inp dc 0 ac 1
{{ settings_macros.sweep(settings, 20, "10k", "10meg", optran) }}
.end
"""


def test_capacitive_port_powers_up_again_once(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    settings = [dict(name="inductive", params=dict(cap=0, off=0)), dict(name="capacitive", params=dict(cap=1, off=0)),
                dict(name="off", params=dict(cap=0, off=1))]
    deck = environment().from_string(RETRY_DECK).render(settings=settings, optran=BLOCK_OPTRAN)
    (tmp_path / "retry.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")

    simulation = subprocess.run([ngspice, "-b", "retry.sp"], cwd=tmp_path, capture_output=True, text=True,
                                timeout=120)

    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    retried = re.findall(r"(?m)^setting (\S+) was capacitive or off", simulation.stdout)
    assert retried == ["capacitive", "off"]
    assert read_sweep(tmp_path / "inductive.dat").zin[0].imag > 0
    assert read_sweep(tmp_path / "capacitive.dat").zin[0].imag < 0
    assert judge(read_sweep(tmp_path / "off.dat")).off


@pytest.mark.parametrize("factor, off", [(1.001, True), (0.999, False)])
def test_port_resistance_past_the_off_limit_fails(factor, off):
    # M1 all but off makes L as well as Rs large
    port = dict(rs=factor * OFF_RESISTANCE, l=2.0, rp=1e15, cp=1e-15)
    sweep = Sweep(FREQUENCY, model_zin(2 * np.pi * FREQUENCY, **port))

    state = judge(sweep)

    assert state.off is off
    if off:
        assert not state.passes and "the block is off" in state.reason


# A second DC state past the stable edge. The core's testbench at tt 27 C with MPr offset by -1 mV and r = 1.00
# came out of its power-up with the port at 17 kOhm and Q of 1.4, still inductive and stable, and the judgement
# passes it as a running port. This is a listed miss: the benches judge a setting by its port alone.
@pytest.mark.xfail(strict=True, reason="a setting is judged by its port alone, and a latched core that stays "
                                       "inductive passes")
def test_latched_core_with_an_inductive_port_fails():
    state = judge(read_sweep(CASES / "zin_latched_core.dat"))
    assert state.peak.q < 2
    assert not state.passes
