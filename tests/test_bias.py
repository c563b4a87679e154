import re

import numpy as np
import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.bench import SimulationError
from dawn_gyrator.bias import (PNP_RATIO, SETTLE_BAND, load_bias, read_current, render_bias, run_point, run_startup,
                               settle_time)
from dawn_gyrator.cli import main
from dawn_gyrator.design import DesignError
from dawn_gyrator.temperature import STATED_TC1, stated_resistor

DESIGN = PROJECT_ROOT / "specs" / "dai_bias.design.toml"


@pytest.fixture(scope="module")
def design():
    return load_bias(DESIGN)


# DESIGN FILE

@pytest.mark.parametrize("old, new, words", [
    ('cell = "dai_bias"', 'cell = "dai_core"', "field 'cell'"),
    ("[device.kick]", "[device.push]", "table 'device.kick' is missing"),
    ("[resistor]\nl = 15\n", "[resistor]\nl = 600.0\n", "longer than 500 um"),
    ("[resistor]\nl = 15\n", "[resistor]\nl = = 15.0\n", "not valid TOML"),
])
def test_design_file_refuses_bad_input(tmp_path, old, new, words):
    # The sizing step sets the resistor's length, so the text starts from a known one
    text = re.sub(r"\[resistor\]\nl = [0-9.]+\n", "[resistor]\nl = 15\n", DESIGN.read_text())
    assert old in text
    path = tmp_path / "bad.design.toml"
    path.write_text(text.replace(old, new))

    with pytest.raises(DesignError, match=re.escape(words)):
        load_bias(path)


def test_eight_separate_pnps_against_one(design):
    netlist = render_bias(design)
    pnps = [line.split() for line in netlist.splitlines() if "pnp_05v5" in line]

    assert [line[3] for line in pnps].count("e1") == 1
    assert [line[3] for line in pnps].count("e8") == PNP_RATIO
    assert not re.search(r"(?i)\bmult\s*=", netlist)


# OPERATING POINT

@pytest.fixture(scope="module")
def points(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    return {temp: run_point(design, "tt", temp, folder / f"t{temp}") for temp in (-40, 27, 125)}


@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_delta_vbe_against_hand_figure(points, temp):
    # By hand: k T ln 8 / q across the resistor
    point = points[temp]
    assert point.delta_vbe == pytest.approx(point.hand_delta_vbe, rel=0.07)


def test_current_rises_with_temperature(points):
    assert 0.45e-6 < points[27].iref < 0.55e-6
    assert points[125].iref / points[27].iref == pytest.approx(398.15 / 300.15, rel=0.08)
    assert points[-40].iref / points[27].iref == pytest.approx(233.15 / 300.15, rel=0.08)


# START-UP

@pytest.mark.parametrize("ramp_us", [10.0, 1000.0])
def test_cell_starts_from_a_supply_ramp(design, tmp_path, ramp_us):
    start = run_startup(design, "tt", -40, ramp_us, tmp_path)

    assert start.final_ratio == pytest.approx(1, abs=0.02)
    assert start.settle_us < 100


def test_cell_without_its_kick_stays_off(design, tmp_path):
    running = run_point(design, "tt", -40, tmp_path / "running").supply
    core = re.sub(r"(?m)^XMSkick.*\n", "", render_bias(design))
    assert "MSkick" not in core

    start = run_startup(design, "tt", -40, 1000.0, tmp_path / "open", core=core, running=running)

    assert start.final_ratio < 0.1


# SETTLING

TIME = np.linspace(0, 200e-6, 201)


def current_with(value_at):
    current = np.full_like(TIME, 1e-6)
    for index, value in value_at.items():
        current[index] = value
    return current


@pytest.mark.parametrize("offset, settled", [(1.01 * SETTLE_BAND, 31e-6), (0.99 * SETTLE_BAND, 0.0)],
                         ids=["just_past_band", "just_inside_band"])
def test_settle_time_at_the_band(offset, settled):
    current = current_with({30: 1e-6 * (1 + offset)})

    assert settle_time(TIME, current, 0.0) == pytest.approx(settled)


def test_settle_time_takes_the_last_excursion_either_way():
    below_last = current_with({20: 1.1e-6, 60: 0.9e-6})
    above_last = current_with({20: 0.9e-6, 60: 1.1e-6})

    assert settle_time(TIME, below_last, 10e-6) == pytest.approx(51e-6)
    assert settle_time(TIME, above_last, 10e-6) == pytest.approx(51e-6)


def test_settle_time_counts_from_the_ramp_end():
    assert settle_time(TIME, current_with({5: 2e-6}), 10e-6) == 0.0


def test_settle_time_needs_a_positive_final_current():
    with pytest.raises(SimulationError, match="no band to settle into"):
        settle_time(TIME, np.zeros_like(TIME), 0.0)


@pytest.mark.parametrize("text", ["", " time supply\n0 1e-6\n", " time supply\n0 x\n1 y\n"],
                         ids=["empty", "one_row", "garbled"])
def test_unreadable_current_file_fails(tmp_path, text):
    path = tmp_path / "supply.dat"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_current(path)


def test_missing_current_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot be read"):
        read_current(tmp_path / "supply.dat")


# COMMAND LINE

def test_spec_without_bias_design(tmp_path, capsys):
    text = (PROJECT_ROOT / "specs" / "dai.toml").read_text()
    spec = tmp_path / "dai.toml"
    spec.write_text(text.replace('bias = "dai_bias.design.toml"\n', ""))

    assert main(["bias", str(spec), "--out", str(tmp_path)]) == 2
    assert "field 'bias' is missing" in capsys.readouterr().err


# STATED RESISTOR COEFFICIENT

def test_stated_resistor_replaces_the_one_kit_resistor(design):
    netlist = stated_resistor(render_bias(design), 109.2e3)

    assert not re.search(r"(?m)^X.*res_xhigh_po", netlist)
    assert re.search(r"(?m)^R1 rtop e8 109200 tc1=-0.0025$", netlist)


def test_stated_resistor_needs_the_kit_resistor(design):
    with pytest.raises(SimulationError, match="no single resistor XR1"):
        stated_resistor(render_bias(design).replace("XR1 ", "XR9 "), 109.2e3)


def test_stated_coefficient_against_hand_figure(design, points, tmp_path):
    # By hand: at 125 C the resistor is 1 + tc1 * 98 of its 27 C value, so the current is that much higher
    ohms = points[27].delta_vbe / points[27].iref
    hot = run_point(design, "tt", 125, tmp_path, core=stated_resistor(render_bias(design), ohms))

    assert hot.iref / points[125].iref == pytest.approx(1 / (1 + STATED_TC1 * 98), rel=0.02)
