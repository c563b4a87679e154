import math
import os
import re
import shutil
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.bench import render_zin
from dawn_gyrator.zin import (FIT_RMS_LIMIT, MINIMUM_POINTS, Fit, Sweep, ZinError, check_fit, fit_model,
                              model_zin, peak_q, read_sweep, self_resonance)

CASES = PROJECT_ROOT / "tests" / "cases"

# The bench's sweep, 10 kHz to 1 GHz at 100 points a decade
FREQUENCY = 10 ** (4 + np.arange(501) / 100)

BENCH_PORT = dict(rs=2.2e3, l=420e-6, rp=1e6, cp=4e-15)
PORTS = {
    "bench": BENCH_PORT,
    "high_q": dict(rs=500.0, l=1e-3, rp=5e6, cp=1e-15),
    "low_l": dict(rs=5e3, l=200e-6, rp=300e3, cp=20e-15),
}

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


def run_zin(folder, *arguments, signoff_dir=True):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "dawn_gyrator.zin", *map(str, arguments)], cwd=PROJECT_ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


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


# IDEAL PORT IN NGSPICE

def control_block(deck):
    lines = [line.strip() for line in deck.splitlines()]
    return lines[lines.index(".control"):lines.index(".endc") + 1]


def test_ideal_deck_keeps_bench_lines():
    design = SimpleNamespace(source="dai_core.design.toml", il_ua=1.1, ratio=1.0)
    bench = render_zin(design)
    case = (CASES / "zin_rlc.sp").read_text()

    assert control_block(case) == control_block(bench)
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

    result = run_zin(tmp_path)

    assert result.returncode == 0, result.stderr
    reported = figures(result.stdout)
    fit = figures((tmp_path / "zin_fit.txt").read_text())
    assert reported["l_max_uh"] == pytest.approx(420, rel=0.02)
    assert reported["srf_mhz"] == pytest.approx(analytic_resonance(**BENCH_PORT) / 1e6, rel=0.02)
    assert reported["q_peak"] == pytest.approx(dense_peak_q(BENCH_PORT), rel=0.02)
    assert fit["rs_ohm"] == pytest.approx(2.2e3, rel=0.02)
    assert fit["l_uh"] == pytest.approx(420, rel=0.02)
    assert fit["rp_ohm"] == pytest.approx(1e6, rel=0.02)
    assert fit["cp_ff"] == pytest.approx(4, rel=0.02)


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


# SCRIPT

def test_script_prints_three_figures(tmp_path):
    write_zin(tmp_path / "zin.dat", FREQUENCY, model_zin(2 * np.pi * FREQUENCY, **BENCH_PORT))

    result = run_zin(tmp_path)

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert [FIGURE.match(line)[1] for line in lines] == ["l_max_uh", "srf_mhz", "q_peak"]
    reported = figures(result.stdout)
    assert reported["l_max_uh"] == pytest.approx(420, rel=5e-4)
    assert reported["srf_mhz"] == pytest.approx(analytic_resonance(**BENCH_PORT) / 1e6, rel=5e-4)
    assert reported["q_peak"] == pytest.approx(dense_peak_q(BENCH_PORT), rel=5e-4)
    assert set(figures((tmp_path / "zin_fit.txt").read_text())) == {
        "rs_ohm", "l_uh", "rp_ohm", "cp_ff", "rms_error_pct", "points"}


def test_script_reports_unstable_port(tmp_path):
    sweep = port_sweep(BENCH_PORT)
    zin = sweep.zin.copy()
    zin[300] = complex(-1e-6, zin[300].imag)
    write_zin(tmp_path / "zin.dat", FREQUENCY, zin)

    result = run_zin(tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["q_peak"] == 0
    assert len(result.stdout.splitlines()) == 3
    assert "unstable" in result.stderr


def test_script_reads_given_path(tmp_path):
    write_zin(tmp_path / "port.dat", FREQUENCY, model_zin(2 * np.pi * FREQUENCY, **BENCH_PORT))

    result = run_zin(tmp_path, tmp_path / "port.dat", signoff_dir=False)

    assert result.returncode == 0, result.stderr
    assert (tmp_path / "zin_fit.txt").exists()


def bench_lines():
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


def no_crossing(lines):
    return lines[:1] + [line for line in lines[1:] if float(line.split()[0]) < 100e6]


def short_sweep(lines):
    return lines[:MINIMUM_POINTS]


def extra_field(lines):
    lines[40] += " 1.0"
    return lines


def capacitive_start(lines):
    fields = lines[1].split()
    lines[1] = " ".join(fields[:2] + ["-" + fields[2]])
    return lines


def two_sections(lines):
    omega = 2 * np.pi * FREQUENCY
    zin = model_zin(omega, **BENCH_PORT) + model_zin(omega, rs=100.0, l=100e-6, rp=1e5, cp=1e-12)
    return lines[:1] + [f" {f:.8e}  {z.real:.8e}  {z.imag:.8e}" for f, z in zip(FREQUENCY, zin)]


@pytest.mark.parametrize("damage, message", [
    (garbled, "unparsed line"),
    (missing_column, "column 'zin_im' missing"),
    (decreasing, "does not increase"),
    (repeated, "does not increase"),
    (non_finite, "non-finite"),
    (no_crossing, "no self-resonance"),
    (short_sweep, "points"),
    (extra_field, "fields"),
    (capacitive_start, "not inductive"),
    (two_sections, "rms error"),
])
def test_script_fails_on_bad_sweep(tmp_path, damage, message):
    (tmp_path / "zin.dat").write_text("\n".join(damage(bench_lines())) + "\n")

    result = run_zin(tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_script_fails_on_missing_file(tmp_path):
    result = run_zin(tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


def test_script_fails_on_empty_file(tmp_path):
    (tmp_path / "zin.dat").write_text("")

    result = run_zin(tmp_path)

    assert result.returncode != 0
    assert "empty" in result.stderr


def test_script_fails_without_run_folder(tmp_path):
    result = run_zin(tmp_path, signoff_dir=False)

    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
