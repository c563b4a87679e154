import ast
import contextlib
import importlib
import io
import re
import tomllib

import pytest

from dawn_gyrator import PROJECT_ROOT, cli, sizing
from dawn_gyrator.cli import main
from dawn_gyrator.design import load_design
from dawn_gyrator.netlist import render_core

CASES = PROJECT_ROOT / "tests" / "cases"
SPEC = str(CASES / "cli_tt_27.toml")
NOKIT = str(CASES / "nokit.toml")
CORNERS = str(CASES / "cli_corners.toml")
MISSING = str(CASES / "missing.toml")
DESIGN = str(PROJECT_ROOT / "specs" / "dai_core.design.toml")
WORKERS = ["--workers", "2"]

# Q reaches 10 near r = 0.910 at tt 27 C and the port stays stable up to 0.984, so this grid holds q_start only
GRID = ["--start", "0.88", "--stop", "0.94", "--step", "0.02", "--lcodes", "0"]

# The budget needs both edges of every offset run on the grid. Four points hold them with offsets of 1 mV.
# The grid ends just past the stable edge: at r = 1.00 with MPr offset by -1 mV the core's testbench comes out in a
# second state whose port passes the judgement with Q under 2, so no stable edge would be found
BUDGET_GRID = ["--start", "0.86", "--stop", "0.995", "--step", "0.045", "--lcodes", "0", "--offset-mv", "1"]


class Searched(Exception):
    pass


def refuse_search(*arguments, **keywords):
    raise Searched


def run(capsys, *arguments):
    code = main(list(arguments))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def row(text, first):
    """The first line of text that starts with the word first, split into words."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == first:
            return words
    raise AssertionError(f"no line starting with {first!r} in:\n{text}")


# NAMES

def imported_names():
    tree = ast.parse((PROJECT_ROOT / "dawn_gyrator" / "cli.py").read_text())
    for node in tree.body:
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            for alias in node.names:
                yield f"dawn_gyrator.{node.module}", alias.name, alias.asname or alias.name


def bound_as_imported(module, name, bound):
    return getattr(cli, bound) is getattr(importlib.import_module(module), name)


@pytest.mark.parametrize("module, name, bound", list(imported_names()))
def test_imported_name_is_not_shadowed(module, name, bound):
    assert bound_as_imported(module, name, bound)


def test_a_shadowed_name_is_caught(monkeypatch):
    monkeypatch.setattr(cli, "spread", cli.command_spread)
    assert not bound_as_imported("dawn_gyrator.window", "spread", "spread")


# REFUSALS

def test_unknown_command_is_refused(capsys):
    with pytest.raises(SystemExit) as stopped:
        main(["nocommand", SPEC])
    assert stopped.value.code == 2
    assert "invalid choice: 'nocommand'" in capsys.readouterr().err


@pytest.mark.parametrize("command, options", [
    ("check", []), ("size", []), ("predict", ["--corners", CORNERS]), ("build", []), ("window", []),
    ("budget", ["--corner", "tt_27"]), ("powerup", ["--corner", "tt_27"]), ("ratio", []), ("sensitivity", []),
    ("report", []), ("temperature", []), ("spread", ["--corner", "tt_27"]), ("tables", []), ("bias", []),
    ("picture", []),
])
def test_missing_spec_is_refused(command, options, capsys, tmp_path):
    if command != "check":
        options = [*options, "--out", str(tmp_path)]
    code, out, err = run(capsys, command, MISSING, *options)
    assert code == 2
    assert f"dawn-gyrator: {MISSING}: no such spec file" in err
    assert out == ""


@pytest.mark.parametrize("command, options, tool", [
    ("size", [], "ngspice"), ("build", ["--design", DESIGN], "magic"), ("window", GRID, "ngspice"),
    ("budget", ["--corner", "tt_27", *BUDGET_GRID], "ngspice"), ("powerup", ["--corner", "tt_27"], "ngspice"),
    ("ratio", [], "ngspice"), ("ratio", ["--block"], "ngspice"), ("sensitivity", [], "ngspice"),
    ("report", [], "ngspice"), ("temperature", ["--temps", "27"], "ngspice"),
    ("spread", ["--corner", "tt_27"], "ngspice"), ("tables", [], "ngspice"), ("bias", [], "ngspice"),
])
def test_missing_tool_fails(command, options, tool, capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    code, _, err = run(capsys, command, SPEC, *options, "--out", str(tmp_path))
    assert code == 2
    assert f"dawn-gyrator: {tool} is not on" in err


def test_predict_without_a_sized_design_is_refused(capsys, tmp_path):
    code, _, err = run(capsys, "predict", SPEC, "--corners", CORNERS, "--out", str(tmp_path))
    assert code == 2
    assert "no sized design file; run dawn-gyrator size first" in err


# CHECK

def test_check(capsys):
    code, out, _ = run(capsys, "check", SPEC)
    assert code == 0
    assert out == f"{SPEC}: dai on sky130A, L target 400 uH, 20 uA budget, 1 corner\n"


# SIZING AND TABLES

@pytest.fixture(scope="module")
def workspace(tmp_path_factory):
    return tmp_path_factory.mktemp("workspace")


# The size command runs once, and predict and tables read the device tables it leaves in the workspace
@pytest.fixture(scope="module")
def sized(workspace):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = main(["size", SPEC, "--provisional", "--accept-window-miss", *WORKERS, "--out", str(workspace)])
    return code, out.getvalue(), err.getvalue()


def test_size_writes_the_design_and_the_prediction(sized, workspace):
    code, out, err = sized
    assert code == 0, err
    design = workspace / "dai" / "dai_core.design.toml"
    assert out.endswith(f"design     {design}\n")
    assert len(out.splitlines()) > 1
    assert load_design(design).cell == "dai_core"
    assert tomllib.loads((workspace / "dai" / "prediction.toml").read_text())


def test_size_without_samples_is_refused_before_the_window(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "search_windows", refuse_search)
    code, _, err = run(capsys, "size", SPEC, *WORKERS, "--out", str(tmp_path))
    assert code == 2
    assert "window budget: the spec names no samples file" in err


def test_samples_of_the_sized_core(sized, workspace, capsys, tmp_path):
    assert sized[0] == 0, sized[2]
    core = tmp_path / "dai_core.spice"
    core.write_text(render_core(load_design(workspace / "dai" / "dai_core.design.toml")))
    code, out, err = run(capsys, "samples", SPEC, "--core", str(core), "--samples", "2", "--lcodes", "0", *WORKERS,
                         "--out", str(workspace))
    assert code == 0, err
    path = workspace / "dai" / "samples.toml"
    assert out.endswith(f"samples    {path}\n")
    assert row(out, "tt_27_sample_2")[1] == "0"
    runs = tomllib.loads(path.read_text())["run"]
    assert [(entry["corner"], entry["lcode"], len(entry["q_start"])) for entry in runs] == [("tt_27", 0, 2)]


def test_samples_need_two_or_more(sized, workspace, capsys, tmp_path):
    assert sized[0] == 0, sized[2]
    core = tmp_path / "dai_core.spice"
    core.write_text(render_core(load_design(workspace / "dai" / "dai_core.design.toml")))
    code, _, err = run(capsys, "samples", SPEC, "--core", str(core), "--samples", "1", "--out", str(workspace))
    assert code == 2
    assert err == "dawn-gyrator: --samples is 1; the spread needs 2 or more\n"


def test_size_refuses_another_kit(capsys, tmp_path):
    code, _, err = run(capsys, "size", NOKIT, *WORKERS, "--out", str(tmp_path))
    assert code == 2
    assert f"dawn-gyrator: {NOKIT}: field 'kit' names 'nokit'" in err
    assert not (tmp_path / "dai" / "dai_core.design.toml").exists()


def test_predict_repeats_the_sizing_prediction(sized, workspace, capsys):
    assert sized[0] == 0, sized[2]
    code, out, _ = run(capsys, "predict", SPEC, "--corners", CORNERS, *WORKERS, "--out", str(workspace))
    path = workspace / "dai" / "prediction_cli_corners.toml"
    assert code == 0
    assert out == f"prediction {path}\n"
    sizing = tomllib.loads((workspace / "dai" / "prediction.toml").read_text())
    assert tomllib.loads(path.read_text())["tt_27"] == sizing["tt_27"]


def test_tables(workspace, capsys):
    code, out, _ = run(capsys, "tables", SPEC, *WORKERS, "--out", str(workspace))
    assert code == 0
    assert re.search(rf"(?m)^4 tables in {re.escape(str(workspace / 'tables'))}, \d+ s$", out)
    assert row(out, "nfet_01v8_lvt_w2_l0.5_diode")[1:3] == ["m1,m3,m2", "tt_27"]


# BUILD

def test_build(capsys, tmp_path):
    code, out, _ = run(capsys, "build", SPEC, "--design", DESIGN, "--out", str(tmp_path))
    assert code == 0
    for path in ("dai_core/dai_core.gds", "dai_bias/dai_bias.gds", "dai_trim/dai_trim.gds", "dai/dai.gds"):
        assert f"layout     {tmp_path / path}\n" in out
        assert (tmp_path / path).stat().st_size > 0
    assert f"bench      {tmp_path / 'dai' / 'startup.sp'}\n" in out
    assert re.search(r"(?m)^outline    dai_bias: [0-9.]+ x [0-9.]+ um, [0-9.]+ um2, \d+ kit device cells on [0-9.]+% of it$",
                     out)

    code, out, _ = run(capsys, "picture", SPEC, "--width", "100", "--out", str(tmp_path))
    assert code == 0
    for cell in ("dai_core", "dai_bias", "dai_trim", "dai"):
        assert f"picture    {tmp_path / cell / (cell + '.png')}\n" in out


def test_picture_needs_a_built_layout(capsys, tmp_path):
    code, out, err = run(capsys, "picture", SPEC, "--out", str(tmp_path))
    assert code == 2
    assert f"dawn-gyrator: {tmp_path / 'dai_core' / 'dai_core.gds'}: no such layout\n" == err


# WINDOW AND BUDGET

def test_window_at_the_corners(capsys, tmp_path):
    code, out, _ = run(capsys, "window", SPEC, *GRID, *WORKERS, "--out", str(tmp_path))
    assert code == 0
    words = row(out, "tt_27")
    assert words[1] == "0" and 0.88 < float(words[2]) < 0.94 and words[3] == ">0.940"
    assert f"from {words[2]} to beyond the grid" in out
    assert (tmp_path / "dai_core" / "window" / "corners.txt").read_text() == out


def test_window_on_samples(capsys, tmp_path):
    code, out, _ = run(capsys, "window", SPEC, *GRID, "--corner", "tt_27", "--samples", "2", *WORKERS,
                       "--out", str(tmp_path))
    assert code == 0
    assert row(out, "tt_27_sample_1")[1] == "0"
    assert row(out, "tt_27_sample_2")[1] == "0"
    assert row(out, "0")[1] == "2"
    assert (tmp_path / "dai_core" / "window" / "tt_27_samples.txt").read_text() == out


def test_budget(capsys, tmp_path):
    code, out, err = run(capsys, "budget", SPEC, "--corner", "tt_27", *BUDGET_GRID, *WORKERS, "--out", str(tmp_path))
    assert code == 0, err
    assert "lcode 0, tt_27, offsets of +-1 mV\n" in out
    assert len(row(out, "M1a")) == 8
    assert len(row(out, "all")) == 5
    assert (tmp_path / "dai_core" / "budget" / "budget.txt").read_text() == out


def test_draws(capsys, tmp_path):
    code, out, err = run(capsys, "draws", SPEC, "--corner", "tt_27", "--samples", "2", *WORKERS, "--out", str(tmp_path))
    assert code == 0, err
    assert len(row(out, "M1a")) == 10
    folder = tmp_path / "dai_core" / "draws" / "tt_27"
    assert (folder / "draws.txt").read_text() == out
    assert len((folder / "seeds.txt").read_text().splitlines()) == 3


# OPERATING POINTS

def test_powerup(capsys, tmp_path):
    code, out, _ = run(capsys, "powerup", SPEC, "--corner", "tt_27", "--out", str(tmp_path))
    assert code == 0
    states = [line.split()[-1] for line in out.splitlines()[1:]]
    assert len(states) == 32 and set(states) == {"same"}
    assert (tmp_path / "dai_core" / "powerup" / "tt_27" / "powerup.txt").read_text() == out


def test_ratio_of_the_core(capsys, tmp_path):
    # The testbench's diode references hold their drains at their own VGS. MP's low-threshold reference then stands
    # with its gate above V(inp), which takes r 0.41 of a step over its code at tt 27 C and lcode 3
    code, out, err = run(capsys, "ratio", SPEC, "--lcode", "3", *WORKERS, "--out", str(tmp_path))
    assert code == 2
    assert "I_MP/I_ML is more than 0.3 of a step from the code at tt_27 lcode 3" in err
    assert row(out, "tt_27")[1:3] == ["3", "15"] and 0.3 < float(row(out, "tt_27")[6]) < 0.6
    assert (tmp_path / "dai_core" / "ratio" / "corners_lcode3.txt").read_text() == out


def test_ratio_through_the_block(capsys, tmp_path):
    # Through the block's own trim every code lies within the bound at tt 27 C, and IL within 2% of the sized IL
    code, out, err = run(capsys, "ratio", SPEC, "--block", "--corner", "tt_27", "--lcode", "0", *WORKERS, "--out",
                         str(tmp_path))
    assert code == 0, err
    assert abs(float(row(out, "tt_27")[6])) < 0.3 and row(out, "tt_27")[-1] == "none"
    assert (tmp_path / "dai" / "ratio" / "tt_27_lcode0.txt").read_text() == out


def test_ratio_refuses_an_il_code_off_the_pins(capsys, tmp_path):
    code, _, err = run(capsys, "ratio", SPEC, "--lcode", "4", "--out", str(tmp_path))
    assert code == 2
    assert "--lcode 4 is outside 0 to 3" in err


def test_bias(capsys, tmp_path):
    code, out, _ = run(capsys, "bias", SPEC, *WORKERS, "--out", str(tmp_path))
    assert code == 0
    words = row(out, "tt_27")
    assert 0.3 < float(words[1]) < 0.8
    assert out.splitlines()[-1].endswith(", all met")
    assert (tmp_path / "dai_bias" / "corners" / "corners.txt").read_text() == out


# PORT

def test_sensitivity(capsys, tmp_path):
    code, out, _ = run(capsys, "sensitivity", SPEC, *WORKERS, "--out", str(tmp_path))
    assert code == 0
    assert row(out, "tt_27")[-1] == "yes"
    assert (tmp_path / "dai_core" / "sensitivity" / "sensitivity.txt").read_text() == out


def test_report(capsys, tmp_path):
    code, out, _ = run(capsys, "report", SPEC, *WORKERS, "--out", str(tmp_path))
    folder = tmp_path / "dai_core" / "report"
    assert code == 0
    assert out == f"datasheet  {folder / 'datasheet.md'}\n"
    assert "| tt_27 |" in (folder / "datasheet.md").read_text()
    for plot in ("zin", "inductance", "q", "resistance"):
        assert (folder / f"{plot}.png").stat().st_size > 0


def test_temperature(capsys, tmp_path):
    code, out, _ = run(capsys, "temperature", SPEC, "--temps", "27,85", *WORKERS, "--out", str(tmp_path))
    assert code == 0
    assert float(row(out, "27")[2]) > float(row(out, "85")[2])
    assert (tmp_path / "dai_core" / "temperature" / "tt.txt").read_text() == out


def test_spread(capsys, tmp_path):
    code, out, _ = run(capsys, "spread", SPEC, "--corner", "tt_27", *WORKERS, "--out", str(tmp_path))
    assert code == 0
    assert re.search(r"(?m)^L \d+\.\d{2} uH, gm1 of M1a \d+\.\d{3} uS at the nominal run$", out)
    assert len(row(out, "all")) == 3
    assert (tmp_path / "dai_core" / "spread" / "tt_27" / "spread.txt").read_text() == out


@pytest.mark.parametrize("options", [[], ["--core", "a.spice", "--block", "b.spice"]], ids=["neither", "both"])
def test_samples_take_one_of_core_and_block(capsys, tmp_path, options):
    (tmp_path / "dai").mkdir()
    (tmp_path / "dai" / "dai_core.design.toml").write_text((PROJECT_ROOT / "specs" / "dai_core.design.toml").read_text())
    code, _, err = run(capsys, "samples", SPEC, *options, "--out", str(tmp_path))
    assert code == 2
    assert "give one of --core and --block" in err
