import io
import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.bench import Setting, run_settings, zin_settings
from dawn_gyrator.design import load_design
from dawn_gyrator.netlist import render_core
from dawn_gyrator.opmodel import (GROUPS, Layout, ModelError, Point, corner_il, operating_point, port_sweep, predict,
                                  stable_to)
from dawn_gyrator.spec import load_spec
from dawn_gyrator.tables import build_tables, mim_tables
from dawn_gyrator.window import Grid, edges
from dawn_gyrator.zin import analyse, judge

DESIGN = PROJECT_ROOT / "specs" / "dai_core.design.toml"
SPEC = PROJECT_ROOT / "specs" / "dai.toml"

# tt 27 C and the two skewed corners at the temperature extremes
CORNERS = ("tt_27", "fs_m40", "sf_125")

# The schematic's edge is searched on this grid about the model's
EDGE_STEP = 0.005
EDGE_POINTS = 8
EDGE_TOLERANCE = 0.05

# At most this many ngspice processes at once
WORKERS = 3

INSIDE_QCODE = 10
L_TOLERANCE = 0.05

# The schematic has no wiring, so the model takes no layout allowance
SCHEMATIC = Layout()


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


@pytest.fixture(scope="module")
def corners():
    found = {corner.name: corner for corner in load_spec(SPEC).corners}
    return {name: found[name] for name in CORNERS}


@pytest.fixture(scope="module")
def tables(design, corners, tmp_path_factory):
    """Device and MiM tables of the three corners, simulated once into a folder of their own."""
    folder = tmp_path_factory.mktemp("tables")
    devices = build_tables(design, list(corners.values()), folder, workers=WORKERS, progress=io.StringIO())
    return devices, mim_tables(list(corners.values()), folder, workers=WORKERS)


def mim_half(design, tables, corner):
    return tables[1][corner].capacitance(design.mim.w, design.mim.l)


def modelled_edge(design, tables, corner):
    il = corner_il(design, 0, corner.temp)
    return stable_to(design, tables[0], corner, il, mim_half(design, tables, corner.name), SCHEMATIC)


def edge_grid(centre):
    start = math.floor(centre / EDGE_STEP) * EDGE_STEP - EDGE_POINTS * EDGE_STEP
    return Grid(start, start + 2 * EDGE_POINTS * EDGE_STEP, EDGE_STEP).ratios()


@pytest.fixture(scope="module")
def edge_runs(design, corners, tables, tmp_path_factory):
    """The model's stable edge at lcode 0 of each corner, and the schematic judged on a grid about it, one
    ngspice run per corner."""
    folder = tmp_path_factory.mktemp("edges")

    def one(corner):
        modelled = modelled_edge(design, tables, corner)
        ratios = edge_grid(modelled)
        settings = [Setting(f"lcode0_point{index:02d}", design.il(0), ratio) for index, ratio in enumerate(ratios)]
        sweeps, _ = run_settings(design, settings, corner.process, corner.temp, folder / corner.name, vdd=corner.vdd)
        return modelled, ratios, [judge(sweeps[setting.name]) for setting in settings]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(zip(corners, pool.map(one, corners.values())))


@pytest.fixture(scope="module")
def inside_window(design, tmp_path_factory):
    """tt 27 C at qcode 10, well inside the window, fitted with the MiM and with both halves removed."""
    setting = zin_settings(design)[INSIDE_QCODE]
    folder = tmp_path_factory.mktemp("inside_window")
    core = re.sub(r"(?m)^XC2[ab] .*\n", "", render_core(design))
    assert "cap_mim" not in core

    def one(run):
        name, netlist = run
        sweeps, _ = run_settings(design, [setting], "tt", 27, folder / name, core=netlist)
        return analyse(sweeps[setting.name])

    with ThreadPoolExecutor(max_workers=2) as pool:
        with_mim, without = pool.map(one, [("with_mim", None), ("without_mim", core)])
    return with_mim, without


def inside_point(design, tables, corners):
    corner = corners["tt_27"]
    return operating_point(design, tables[0], corner, corner_il(design, 0, corner.temp),
                           design.trim.ratio(INSIDE_QCODE))


# AGAINST SIMULATION

@pytest.mark.parametrize("corner", CORNERS)
def test_stable_edge_against_schematic(corner, edge_runs):
    modelled, ratios, states = edge_runs[corner]
    assert states[0].passes, f"{corner}: the schematic fails already at r = {ratios[0]:g}, below the grid"
    # Past its edge the block can power up latched with a positive Re(Zin), so only a failure inside the grid
    # counts, and edges takes the first
    assert not all(state.passes for state in states), f"{corner}: the schematic passes up to r = {ratios[-1]:g}"

    # Q never reaches an infinite target, so edges gives stable_to alone
    _, simulated, _ = edges(ratios, states, q_target=math.inf)

    assert abs(modelled - simulated) <= EDGE_TOLERANCE


def test_open_mim_inductance_against_schematic(design, corners, tables, inside_window):
    modelled = predict(inside_point(design, tables, corners), 0.0, SCHEMATIC).l

    # 5% covers M1's current, which the model takes from MT's mirror and the stack, and the single drain bias
    # of the sinks' and MT's tables. A factor of 2 in the loop gain or in a device capacitance lies far outside.
    assert modelled == pytest.approx(inside_window[1].fit.l, rel=L_TOLERANCE)


def test_inductance_against_schematic(design, corners, tables, inside_window):
    point = inside_point(design, tables, corners)
    modelled = predict(point, mim_half(design, tables, "tt_27"), SCHEMATIC).l

    # As above. Counting the floating MiM halves once in C2 instead of twice would take L about 40% down.
    assert modelled == pytest.approx(inside_window[0].fit.l, rel=L_TOLERANCE)


# HAND FIGURES

QUIET = dict(gm_over_id=0.0, id_per_w=0.0, gds_per_w=0.0, cgg_total_per_w=0.0, cgd_total_per_w=0.0,
             cdg_total_per_w=0.0, cdd_total_per_w=0.0)
MIM_HALF = 50e-15


def hand_point():
    """M1 and M3 at 30 uS with gds1 a tenth of gm1, M2 cancelling node 1's conductance, and every other device
    and capacitance zero."""
    m1 = dict(QUIET, gm_over_id=25.0, id_per_w=0.3e-6, gds_per_w=0.75e-6)
    m3 = dict(QUIET, gm_over_id=25.0, id_per_w=0.3e-6, gds_per_w=0.25e-6)
    m2 = dict(QUIET, gm_over_id=27.5, id_per_w=0.6e-6)
    biases = {group.name: (1.0, QUIET) for group in GROUPS}

    # M2 also ties tail to the network, which is singular with tail floating
    biases.update(M1a=(4.0, m1), M1b=(4.0, m1), M3a=(4.0, m3), M3b=(4.0, m3), M2a=(2.0, m2), M2b=(2.0, m2))
    return Point("tt_27", 1.2e-6, 1.0, biases, {}, {})


# Per half, gm1 = 4 um * 0.3 uA/um * 25 /V = 30 uS, gds1 = 4 * 0.75 = 3 uS, gm3 = 30 uS, gds3 = 1 uS and
# gm2 = 2 * 0.6 * 27.5 = 33 uS. M2 gives node 1 gds2 - gm2 = -33 uS, which cancels gm1 + gds1 there, so
# Zin = 2/Y1 is the series branch 2 (G2 + s C2)/(gm1^2 - gds1^2) at every frequency, with
# G2 = gm3 + gds3 + gds1 - gm1 = gds1 + gds3.
#   C2 = 4 * 50 fF = 200 fF, as each of the two halves floating across node 2 counts twice
#   gm1^2 - gds1^2 = 900e-12 - 9e-12 = 891e-12 S^2
#   L = 2 * 200e-15 / 891e-12 = 448.93 uH
#   Rs = 2 * (gds1 + gds3) / 891e-12 = 2 * 4e-6 / 891e-12 = 8978.7 ohm
HAND_L = 448.93e-6
HAND_RS = 8978.7
LOW_HZ = 10e3


def test_inductance_of_a_hand_built_point():
    zin = port_sweep(hand_point(), MIM_HALF, frequency=[LOW_HZ]).zin[0]

    assert zin.imag / (2 * math.pi * LOW_HZ) == pytest.approx(HAND_L, rel=1e-3)


def test_series_resistance_of_a_hand_built_point():
    zin = port_sweep(hand_point(), MIM_HALF, frequency=[LOW_HZ]).zin[0]

    assert zin.real == pytest.approx(HAND_RS, rel=1e-3)


# REFUSALS

@pytest.mark.parametrize("il, ratio, message", [
    (0.0, 1.0, "IL must be positive"),
    (-1.35e-6, 1.0, "IL must be positive"),
    (float("nan"), 1.0, "IL must be positive"),
    (1.35e-6, 0.0, "ratio r must be positive"),
    (1.35e-6, -0.5, "ratio r must be positive"),
])
def test_operating_point_refuses_non_physical_bias(il, ratio, message, design, corners):
    # The bias is refused before any table is read
    with pytest.raises(ModelError, match=message):
        operating_point(design, [], corners["tt_27"], il, ratio)


def test_stable_to_refuses_a_port_that_fails_at_its_low_bound(design, corners, tables):
    corner = corners["tt_27"]

    with pytest.raises(ModelError, match="already fails at r = 1.1"):
        stable_to(design, tables[0], corner, corner_il(design, 0, corner.temp), mim_half(design, tables, "tt_27"),
                  SCHEMATIC, low=1.1)


def test_stable_to_refuses_a_port_that_passes_at_its_high_bound(design, corners, tables):
    corner = corners["tt_27"]

    with pytest.raises(ModelError, match="still passes at r = 0.95"):
        stable_to(design, tables[0], corner, corner_il(design, 0, corner.temp), mim_half(design, tables, "tt_27"),
                  SCHEMATIC, high=0.95)
