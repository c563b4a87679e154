import re

import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.bench import SimulationError, run_settings, zin_settings
from dawn_gyrator.design import load_design
from dawn_gyrator.netlist import render_core
from dawn_gyrator.zin import analyse, analyse_codes

DESIGN = PROJECT_ROOT / "specs" / "dai_core.design.toml"

# Row l_target asks at least 200 uH
L_TARGET_ROW_UH = 200

M1 = load_design(DESIGN).devices["m1"]
M1A = [f"@m.xdut.xm1a_{unit}_{finger}.msky130_fd_pr__nfet_01v8_lvt"
       for unit in range(1, M1.units + 1) for finger in range(1, M1.fingers + 1)]
MIM = ["@c.xdut.xc2a.c1[capacitance]", "@c.xdut.xc2b.c1[capacitance]"]
PROBES = [f"{device}[{quantity}]" for device in M1A for quantity in ("gm", "gds")] + MIM


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


def run_zin(design, folder, core=None, probes=()):
    """The zin bench's trim search on the schematic at tt 27 C: the chosen code's analysis and probe values."""
    settings = zin_settings(design)
    sweeps, values = run_settings(design, settings, "tt", 27, folder, core=core, probes=probes)
    trim, analysis = analyse_codes(folder)
    assert trim.code is not None, "no qcode passes at tt 27 C"
    chosen = settings[trim.code].name
    return trim, analysis, values.get(chosen, {})


def open_core(design):
    core = re.sub(r"(?m)^XC2[ab] .*\n", "", render_core(design))
    assert "cap_mim" not in core
    return core


@pytest.fixture(scope="module")
def without_mim(design, tmp_path_factory):
    # With the MiM open the port is unstable at the code chosen with it, so the open core searches its own codes,
    # as the zin bench does under fault mim_open_l
    return run_zin(design, tmp_path_factory.mktemp("without_mim"), core=open_core(design))


@pytest.fixture(scope="module")
def inside_window(design, tmp_path_factory):
    """qcode 10, well inside the window at tt 27 C, with the MiM and with it open."""
    setting = zin_settings(design)[10]
    folder = tmp_path_factory.mktemp("inside_window")
    sweeps, _ = run_settings(design, [setting], "tt", 27, folder / "with")
    open_sweeps, _ = run_settings(design, [setting], "tt", 27, folder / "without", core=open_core(design))
    return analyse(sweeps[setting.name]), analyse(open_sweeps[setting.name])


def test_open_mim_takes_l_below_the_target_row(without_mim):
    trim, analysis, _ = without_mim
    assert trim.code is not None
    assert analysis.fit.l * 1e6 < L_TARGET_ROW_UH


def test_open_mim_inside_the_window_takes_l_below_the_target_row(inside_window):
    assert inside_window[1].fit.l * 1e6 < L_TARGET_ROW_UH


def l_against_hand_figure(analysis, values, without):
    gm1 = sum(values[f"{device}[gm]"] for device in M1A)
    gds1 = sum(values[f"{device}[gds]"] for device in M1A)

    # The floating MiM halves appear as twice their sum on each node in differential mode
    c2_mim = 2 * sum(values[probe] for probe in MIM)
    return 2 * c2_mim / (gm1 ** 2 - gds1 ** 2), analysis.fit.l - without.fit.l


# FAILING INPUTS

def one_setting(design):
    return zin_settings(design)[:1]


def test_missing_pdk_root_fails(design, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        run_settings(design, one_setting(design), "tt", 27, tmp_path)


def test_kit_without_models_fails(design, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="no such sky130A file"):
        run_settings(design, one_setting(design), "tt", 27, tmp_path / "run")


def test_missing_ngspice_fails(design, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on the PATH"):
        run_settings(design, one_setting(design), "tt", 27, tmp_path)


def test_probe_ngspice_cannot_print_fails(design, tmp_path):
    with pytest.raises(SimulationError):
        run_settings(design, one_setting(design), "tt", 27, tmp_path,
                     probes=["@m.xdut.xnothing.msky130_fd_pr__nfet_01v8_lvt[gm]"])


def test_garbled_core_netlist_fails(design, tmp_path):
    core = render_core(design).replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_nothing")
    with pytest.raises(SimulationError, match="ngspice failed"):
        run_settings(design, one_setting(design), "tt", 27, tmp_path, core=core)


def test_fitted_l_against_hand_figure_inside_the_window(design, tmp_path):
    # qcode 10 sits well inside the window at tt 27 C, where the Rs-L-Rp-Cp model holds best
    setting = zin_settings(design)[10]
    sweeps, values = run_settings(design, [setting], "tt", 27, tmp_path / "with", probes=PROBES)
    open_sweeps, _ = run_settings(design, [setting], "tt", 27, tmp_path / "without", core=open_core(design))

    hand, simulated = l_against_hand_figure(analyse(sweeps[setting.name]), values[setting.name],
                                            analyse(open_sweeps[setting.name]))

    assert hand == pytest.approx(simulated, rel=0.05)
