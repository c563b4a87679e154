import os
import re
import subprocess
import sys

import numpy as np
import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.design import L_CODES
from dawn_gyrator.zin import Sweep, model_zin, self_resonance

# The bench's sweep, 10 kHz to 1 GHz at 100 points a decade
FREQUENCY = 10 ** (4 + np.arange(501) / 100)

BENCH_PORT = dict(rs=2.2e3, l=420e-6, rp=1e6, cp=4e-15)

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def code_file(lcode):
    return f"lcode{lcode}_qcode15.dat"


def port_sweep(port):
    return Sweep(frequency=FREQUENCY, zin=model_zin(2 * np.pi * FREQUENCY, **port))


def with_resistance_at(factor, resistance, port):
    """The port's sweep with one point added at factor times its self-resonance, where Re(Zin) is set."""
    added = factor * self_resonance(port_sweep(port))
    frequency = np.sort(np.append(FREQUENCY, added))
    zin = model_zin(2 * np.pi * frequency, **port)
    index = int(np.searchsorted(frequency, added))
    zin[index] = complex(resistance, zin[index].imag)
    return Sweep(frequency=frequency, zin=zin)


def capacitive_sweep():
    return Sweep(frequency=FREQUENCY, zin=1 / (1 / 10e3 + 2j * np.pi * FREQUENCY * 1e-12))


def sweep_lines(sweep):
    return [" frequency       zin_re          zin_im"] + [f" {f:.8e}  {z.real:.8e}  {z.imag:.8e}"
                                                      for f, z in zip(sweep.frequency, sweep.zin)]


def write_lcodes(folder, sweeps):
    for lcode, sweep in enumerate(sweeps):
        (folder / code_file(lcode)).write_text("\n".join(sweep_lines(sweep)) + "\n")
    return folder


def lcode_ports(resistances):
    return [dict(BENCH_PORT, rs=rs) for rs in resistances]


def run_stab(*arguments, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "dawn_gyrator.stab", *map(str, arguments)], cwd=PROJECT_ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def figures(text):
    return {match[1]: float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}


# LEAST RE(ZIN)

@pytest.mark.parametrize("resistances, lcode", [
    ([500.0, 2200.0, 1500.0, 1000.0], 0),
    ([1000.0, 2200.0, 1500.0, 500.0], 3),
], ids=["least_first", "least_last"])
def test_least_resistance_over_lcodes(tmp_path, resistances, lcode):
    ports = lcode_ports(resistances)
    write_lcodes(tmp_path, [port_sweep(port) for port in ports])

    result = run_stab(signoff_dir=tmp_path)

    assert result.returncode == 0, result.stderr
    assert [FIGURE.match(line)[1] for line in result.stdout.splitlines()] == ["re_zin_min_ohm", "re_zin_lcode"]
    reported = figures(result.stdout)
    assert reported["re_zin_lcode"] == lcode
    # These ports have their least Re(Zin) at the start of the sweep, near Rs in parallel with Rp
    assert reported["re_zin_min_ohm"] == pytest.approx(port_sweep(ports[lcode]).zin.real[0], rel=1e-5)


@pytest.mark.parametrize("factor, lcode", [(2.99, 1), (3.01, 3)])
def test_resistance_judged_to_three_times_resonance(tmp_path, factor, lcode):
    ports = lcode_ports([2200.0, 2000.0, 1800.0, 1600.0])
    sweeps = [port_sweep(port) for port in ports]
    sweeps[1] = with_resistance_at(factor, -1e-6, ports[1])
    write_lcodes(tmp_path, sweeps)

    result = run_stab(signoff_dir=tmp_path)

    assert result.returncode == 0, result.stderr
    reported = figures(result.stdout)
    assert reported["re_zin_lcode"] == lcode
    if lcode == 1:
        assert reported["re_zin_min_ohm"] == -1e-6
    else:
        assert reported["re_zin_min_ohm"] == pytest.approx(sweeps[3].zin.real[0], rel=1e-5)


# PORT NOT INDUCTIVE

@pytest.mark.parametrize("capacitive_at", [1, 2])
def test_capacitive_port_reports_zero(tmp_path, capacitive_at):
    sweeps = [port_sweep(port) for port in lcode_ports([2200.0, 2000.0, 1800.0, 1600.0])]
    sweeps[capacitive_at] = capacitive_sweep()
    write_lcodes(tmp_path, sweeps)

    result = run_stab(signoff_dir=tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"re_zin_min_ohm": 0.0, "re_zin_lcode": capacitive_at}
    assert f"lcode {capacitive_at}: Im(Zin) is" in result.stderr
    assert "not inductive, reported as 0 ohm" in result.stderr


# A block that powered up off is inductive with megohms of Rs, and fails as a capacitive port does
@pytest.mark.parametrize("off_at", [0, 3])
def test_off_block_reports_zero(tmp_path, off_at):
    sweeps = [port_sweep(port) for port in lcode_ports([2200.0, 2000.0, 1800.0, 1600.0])]
    sweeps[off_at] = port_sweep(dict(rs=2e6, l=2.0, rp=1e15, cp=1e-15))
    write_lcodes(tmp_path, sweeps)

    result = run_stab(signoff_dir=tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"re_zin_min_ohm": 0.0, "re_zin_lcode": off_at}
    assert "the block is off, reported as 0 ohm" in result.stderr


def test_port_without_resonance_in_the_sweep_fails(tmp_path):
    sweeps = [port_sweep(port) for port in lcode_ports([2200.0, 2000.0, 1800.0, 1600.0])]
    sweeps[2] = Sweep(FREQUENCY[FREQUENCY < 100e6], port_sweep(BENCH_PORT).zin[FREQUENCY < 100e6])
    write_lcodes(tmp_path, sweeps)

    result = run_stab(signoff_dir=tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "lcode 2" in result.stderr
    assert "no self-resonance" in result.stderr


# FILES AND ARGUMENTS

@pytest.mark.parametrize("lcode", [0, L_CODES - 1])
def test_fails_on_missing_file(tmp_path, lcode):
    write_lcodes(tmp_path, [port_sweep(BENCH_PORT)] * L_CODES)
    (tmp_path / code_file(lcode)).unlink()

    result = run_stab(signoff_dir=tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{code_file(lcode)}: no such file" in result.stderr


def test_fails_on_garbled_line(tmp_path):
    write_lcodes(tmp_path, [port_sweep(BENCH_PORT)] * L_CODES)
    lines = sweep_lines(port_sweep(BENCH_PORT))
    lines[40] = lines[40].replace("e+", "x+", 1)
    (tmp_path / code_file(2)).write_text("\n".join(lines) + "\n")

    result = run_stab(signoff_dir=tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{code_file(2)}:41: unparsed line" in result.stderr


def test_reads_given_folder(tmp_path):
    given = tmp_path / "given"
    elsewhere = tmp_path / "elsewhere"
    given.mkdir()
    elsewhere.mkdir()
    write_lcodes(given, [port_sweep(BENCH_PORT)] * L_CODES)

    result = run_stab(given, signoff_dir=elsewhere)

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["re_zin_lcode"] == 0


def test_fails_without_run_folder():
    result = run_stab()

    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_fails_on_two_arguments(tmp_path):
    write_lcodes(tmp_path, [port_sweep(BENCH_PORT)] * L_CODES)

    result = run_stab(tmp_path, tmp_path, signoff_dir=tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "one argument at most" in result.stderr
