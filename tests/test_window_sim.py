import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.bench import Setting, run_settings
from dawn_gyrator.cli import main
from dawn_gyrator.design import load_design
from dawn_gyrator.mismatch import MismatchError
from dawn_gyrator.window import Grid, Job, Window, WindowError, search

DESIGN = PROJECT_ROOT / "specs" / "dai_core.design.toml"

# A coarse grid around the lower edge at tt 27 C keeps the runs short
GRID = Grid(0.88, 1.00, 0.01)
OFFSET_MV = 3.0

MLR = "@m.xreferences.xmlr_1_1.msky130_fd_pr__nfet_01v8"


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


@pytest.fixture(scope="module")
def windows(design, tmp_path_factory):
    jobs = [Job("nominal", "tt", 27), Job("mlr_plus", "tt", 27, offsets={"MLr": OFFSET_MV * 1e-3}),
            Job("mlr_minus", "tt", 27, offsets={"MLr": -OFFSET_MV * 1e-3})]
    found = search(design, jobs, GRID, tmp_path_factory.mktemp("window"), workers=3, progress=None)
    return {window.label: window for window in found}


def test_lower_edge_inside_the_grid(windows):
    nominal = windows["nominal"]

    assert nominal.lcode == 0
    assert GRID.start < nominal.q_start < GRID.stop


def test_reference_offset_against_mirror_hand_figure(design, windows, tmp_path):
    # A VT step on the diode MLr moves every ML output by gm/ID of ML times the step, so the r at
    # which Q reaches 10 moves the other way by the same fraction
    point = Setting("nominal", design.il(0), windows["nominal"].q_start)
    _, values = run_settings(design, [point], "tt", 27, tmp_path, probes=[f"{MLR}[gm]", f"{MLR}[id]"])
    gm_over_id = values["nominal"][f"{MLR}[gm]"] / values["nominal"][f"{MLR}[id]"]
    expected = windows["nominal"].q_start * gm_over_id * 1e-3

    measured = (windows["mlr_plus"].q_start - windows["mlr_minus"].q_start) / (2 * OFFSET_MV)

    assert measured == pytest.approx(expected, rel=0.2)


def test_offsets_need_the_group_in_a_given_netlist(design, tmp_path):
    job = Job("m1a_plus", "tt", 27, offsets={"M1a": 1e-3})

    with pytest.raises(MismatchError, match="the netlist has no instance of M3a, M3b, M1a"):
        search(design, [job], GRID, tmp_path, core=".subckt dai_core\n.ends\n", progress=None)


def test_labels_must_differ(design, tmp_path):
    with pytest.raises(WindowError, match="share a label"):
        search(design, [Job("a", "tt", 27), Job("a", "ss", 27)], GRID, tmp_path, progress=None)


def test_lcode_outside_the_codes(design, tmp_path):
    with pytest.raises(WindowError, match="lcode 4 is outside"):
        search(design, [Job("a", "tt", 27)], GRID, tmp_path, lcodes=(0, 4), progress=None)


# COMMAND LINE

SPEC = str(PROJECT_ROOT / "specs" / "dai.toml")


@pytest.mark.parametrize("arguments, message", [
    (["window", SPEC, "--samples", "3"], "--samples needs --corner"),
    (["window", SPEC, "--corner", "tt_27", "--samples", "-2"], "--samples is -2"),
    (["window", SPEC, "--corner", "tt_99"], "no corner named 'tt_99'"),
    (["window", SPEC, "--core", "tests/cases/missing.spice"], "cannot be read"),
    (["window", SPEC, "--core", "tests/cases/zin_rlc.sp"], "no .subckt dai_core"),
    (["window", SPEC, "--start", "1.1", "--stop", "0.9"], "is empty"),
    (["budget", SPEC, "--corner", "tt_27", "--lcodes", "7"], "lcode 7 is outside"),
    (["powerup", SPEC, "--corner", "nokit_27"], "no corner named 'nokit_27'"),
])
def test_command_refuses_bad_input(arguments, message, capsys, tmp_path):
    assert main([*arguments, "--out", str(tmp_path)]) == 2
    assert message in capsys.readouterr().err


def test_window_command_writes_its_report(monkeypatch, capsys, tmp_path):
    found = [Window("tt_m40_sample_1", 0, 0.95, 1.04, "Re(Zin) is -1 ohm", GRID),
             Window("tt_m40_sample_2", 0, 0.97, 1.05, "Re(Zin) is -1 ohm", GRID)]
    monkeypatch.setattr("dawn_gyrator.cli.search", lambda *arguments, **options: found)

    assert main(["window", SPEC, "--corner", "tt_m40", "--samples", "2", "--out", str(tmp_path)]) == 0

    report = (tmp_path / "dai_core" / "window" / "tt_m40_samples.txt").read_text()
    assert report == capsys.readouterr().out
    assert "0.9700 to 1.0400, 0.0700 wide" in report
