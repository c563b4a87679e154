import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.bench import SINE, render_bench, simulate
from dawn_gyrator.design import load_design
from dawn_gyrator.netlist import render_core
from dawn_gyrator.tran import SETTLE_CYCLES, MINIMUM_CYCLES, bench_files, measure_folder
from dawn_gyrator.zin import model_zin

DESIGN = PROJECT_ROOT / "specs" / "dai_core.design.toml"

# The bench's .ac sweep, 10 kHz to 1 GHz at 100 points a decade
FREQUENCY = 10 ** (4 + np.arange(501) / 100)

BENCH_PORT = dict(rs=2.2e3, l=420e-6, rp=1e6, cp=4e-15)
TEST_HZ = SINE.frequency_hz
AMPLITUDE = SINE.amplitude_na * 1e-9

# Row l_tran_error allows at most 10%
ROW_LIMIT_PCT = 10

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def port_zin(frequency, port=BENCH_PORT):
    return complex(model_zin(2 * np.pi * np.array([frequency]), **port)[0])


def capacitive_zin(frequency):
    return 1 / (1 / 10e3 + 2j * np.pi * frequency * 1e-12)


def sample_times(cycles, frequency=TEST_HZ):
    """The bench's time step with a fixed jitter, as ngspice's own steps are uneven."""
    step = 1 / (SINE.points_per_cycle * frequency)
    count = round(cycles * SINE.points_per_cycle)
    jitter = np.random.default_rng(7).uniform(-0.3, 0.3, count + 1) * step
    jitter[[0, -1]] = 0
    return np.arange(count + 1) * step + jitter


def write_transient(path, zin, frequency=TEST_HZ, cycles=SINE.cycles, swap=False, harmonic=0.0):
    """A drive current into the port and the port voltage it gives, with a start-up transient that decays in
    a third of a cycle."""
    time = sample_times(cycles, frequency)
    omega = 2 * math.pi * frequency
    current = AMPLITUDE * np.sin(omega * time)
    voltage = np.real(zin * AMPLITUDE * -1j * np.exp(1j * omega * time))
    voltage += abs(zin) * AMPLITUDE * (0.5 * np.exp(-3 * frequency * time) + harmonic * np.sin(3 * omega * time))
    if swap:
        voltage, current = current, voltage
    rows = [" time            vdiff           idrive         "]
    rows += [f" {t:.8e}  {v:.8e}  {i:.8e} " for t, v, i in zip(time, voltage, current)]
    path.write_text("\n".join(rows) + "\n")


def write_sweep(path, zin_of_frequency):
    rows = [" frequency       zin_re          zin_im         "]
    rows += [f" {f:.8e}  {z.real:.8e}  {z.imag:.8e} " for f, z in ((f, zin_of_frequency(f)) for f in FREQUENCY)]
    path.write_text("\n".join(rows) + "\n")


def write_bench(folder, transient_zin, sweep_zin=port_zin, **options):
    transient_path, sweep_path = bench_files(folder)
    write_transient(transient_path, transient_zin, **options)
    write_sweep(sweep_path, sweep_zin)
    return folder


def run_tran(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "dawn_gyrator.tran"], cwd=PROJECT_ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(text):
    return {match[1]: float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}


def with_inductance(factor):
    """The port's Zin at the test frequency with its reactance scaled by factor."""
    zin = port_zin(TEST_HZ)
    return complex(zin.real, factor * zin.imag)


# RECOVERED L

def test_known_impedance_is_recovered(tmp_path):
    write_bench(tmp_path, port_zin(TEST_HZ))

    result = measure_folder(tmp_path)

    # The samples carry eight digits, and the start-up transient is gone after the settling cycles
    assert result.zin_tran == pytest.approx(port_zin(TEST_HZ), rel=1e-6)
    assert result.l_tran == pytest.approx(port_zin(TEST_HZ).imag / (2 * math.pi * TEST_HZ), rel=1e-6)
    assert result.cycles == SINE.cycles - SETTLE_CYCLES


@pytest.mark.parametrize("factor, error_pct", [(1.101, 10.1), (1.099, 9.9), (0.899, 10.1), (0.901, 9.9)])
def test_error_figure_either_side_of_the_row(tmp_path, factor, error_pct):
    write_bench(tmp_path, with_inductance(factor))

    result = run_tran(tmp_path)

    assert result.returncode == 0, result.stderr
    reported = figures(result.stdout)
    assert list(reported) == ["l_tran_uh", "l_ac_uh", "l_tran_error_pct"]
    assert reported["l_tran_uh"] == pytest.approx(factor * reported["l_ac_uh"], rel=1e-5)
    assert reported["l_tran_error_pct"] == pytest.approx(error_pct, abs=1e-4)
    assert (reported["l_tran_error_pct"] > ROW_LIMIT_PCT) == (error_pct > ROW_LIMIT_PCT)


# SIGN AND FACTOR

def test_swapped_voltage_and_current_fail(tmp_path):
    write_bench(tmp_path, port_zin(TEST_HZ), swap=True)

    result = run_tran(tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "Im(Zin) from the transient" in result.stderr
    assert "not inductive" in result.stderr


def test_reversed_current_fails(tmp_path):
    write_bench(tmp_path, -port_zin(TEST_HZ))

    result = run_tran(tmp_path)

    assert result.returncode != 0
    assert "not inductive" in result.stderr


def test_twice_the_frequency_gives_the_same_inductor(tmp_path):
    # A lossless inductor at 2 MHz has twice the reactance and the same L
    inductor = 400e-6
    write_bench(tmp_path, 2j * math.pi * 2 * TEST_HZ * inductor, frequency=2 * TEST_HZ, cycles=2 * SINE.cycles)

    result = measure_folder(tmp_path, frequency=2 * TEST_HZ)

    assert result.l_tran == pytest.approx(inductor, rel=1e-6)


def test_fit_at_the_wrong_frequency_fails(tmp_path):
    write_bench(tmp_path, port_zin(2 * TEST_HZ), frequency=2 * TEST_HZ, cycles=2 * SINE.cycles)

    result = run_tran(tmp_path)

    assert result.returncode != 0
    assert "rms residual" in result.stderr


# FAILURES

@pytest.mark.parametrize("which", [0, 1], ids=["transient", "sweep"])
def test_missing_file_fails(tmp_path, which):
    write_bench(tmp_path, port_zin(TEST_HZ))
    missing = bench_files(tmp_path)[which]
    missing.unlink()

    result = run_tran(tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{missing.name}: no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    write_bench(tmp_path, port_zin(TEST_HZ))
    path = bench_files(tmp_path)[0]
    lines = path.read_text().splitlines()
    lines[3000] = lines[3000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")

    result = run_tran(tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{path.name}:3001: unparsed line" in result.stderr


def test_too_few_cycles_fail(tmp_path):
    write_bench(tmp_path, port_zin(TEST_HZ), cycles=SETTLE_CYCLES + MINIMUM_CYCLES - 1)

    result = run_tran(tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "settling cycles" in result.stderr


@pytest.mark.parametrize("transient_zin, sweep_zin, source", [
    (capacitive_zin(TEST_HZ), capacitive_zin, "transient"),
    (port_zin(TEST_HZ), capacitive_zin, ".ac sweep"),
], ids=["transient", "sweep"])
def test_capacitive_port_fails(tmp_path, transient_zin, sweep_zin, source):
    write_bench(tmp_path, transient_zin, sweep_zin)

    result = run_tran(tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert f"Im(Zin) from the {source} is" in result.stderr


def test_distorted_sine_fails(tmp_path):
    write_bench(tmp_path, port_zin(TEST_HZ), harmonic=0.05)

    result = run_tran(tmp_path)

    assert result.returncode != 0
    assert "the port voltage" in result.stderr
    assert "rms residual" in result.stderr


# BENCH

def test_deck_powers_up_and_writes_what_the_post_script_reads():
    lines = [line.strip() for line in render_bench("tran", load_design(DESIGN)).splitlines()]

    reset = lines.index("reset")
    assert lines[reset + 1].startswith("optran 0 0 0 ")
    assert lines[reset + 2].startswith("ac dec ")
    assert [line.split()[1] for line in lines if line.startswith("wrdata ")] == [
        path.name for path in reversed(bench_files("."))]
    assert "Isine inn drive dc 0 sin(0 10n 1e+06)" in lines


def test_schematic_at_tt_27(tmp_path):
    design = load_design(DESIGN)
    simulate(render_bench("tran", design), tmp_path, render_core(design), "tt", 27)

    result = measure_folder(tmp_path)

    # A second simulation of the same port, so the two must agree to the row
    assert result.l_tran == pytest.approx(result.l_ac, rel=ROW_LIMIT_PCT / 100)
    assert 200e-6 < result.l_ac < 1e-3
