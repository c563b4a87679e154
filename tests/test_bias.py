import contextlib
import dataclasses
import io
import math
import re

import numpy as np
import pytest

from dawn_gyrator import PROJECT_ROOT, bias, kit_file
from dawn_gyrator.bench import SimulationError
from dawn_gyrator.bias import (PNP_RATIO, SETTLE_BAND, BiasPoint, CornerResult, Startup, bounds, corner_table,
                               load_bias, probe_nodes, read_current, render_bias, run_point, run_startup,
                               sample_table, settle_time, worst)
from dawn_gyrator.cli import main
from dawn_gyrator.design import DesignError
from dawn_gyrator.resistors import (HIGH_BODY, XHIGH_BODY, XHIGH_SHEET, Coefficient, Line, compensated_lengths,
                                    resistor_lines, stated_netlist, stated_ratio, stated_slope)

DESIGN = PROJECT_ROOT / "specs" / "dai_bias.design.toml"
CASES = PROJECT_ROOT / "tests" / "cases"
SPEC = str(CASES / "cli_tt_27.toml")
EXTRACTED = CASES / "dai_bias_extracted.spice"


@pytest.fixture(scope="module")
def design():
    return load_bias(DESIGN)


# DESIGN FILE

@pytest.mark.parametrize("old, new, words", [
    ('cell = "dai_bias"', 'cell = "dai_core"', "field 'cell'"),
    ("[device.kick]", "[device.push]", "table 'device.kick' is missing"),
    ("[resistor]\nl = 15\n", "[resistor]\nl = 500.01\n", "longer than 500 um"),
    ("[resistor]\nl = 15\n", "[resistor]\nl = 0.49\n", "below the least allowed 0.5"),
    ("[resistor]\nl = 15\n", "[resistor]\nl = = 15.0\n", "not valid TOML"),
    ("[compensator]\nl = 17\n", "[compensation]\nl = 17\n", "table 'compensator' is missing"),
    ("[compensator]\nl = 17\n", "[compensator]\nl = 20.01\n", "longer than a segment's 20 um"),
    ("segments = 5\n", "segments = 0\n", "below the least allowed 1"),
    ("segments = 5\n", "segments = 13\n", "'segments' is 13, more than 12"),
    ("segments = 5\n", "segments = 5.0\n", "'segments' must be a whole number"),
    ("segments = 5\n", "", "field 'segments' is missing"),
])
def test_design_file_refuses_bad_input(tmp_path, old, new, words):
    # The sizing step sets the resistors' lengths, so the text starts from known ones
    text = re.sub(r"\[resistor\]\nl = [0-9.]+\n", "[resistor]\nl = 15\n", DESIGN.read_text())
    text = re.sub(r"\[compensator\]\nl = [0-9.]+\nsegments = \d+\n", "[compensator]\nl = 17\nsegments = 5\n", text)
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

OUTPUT = ("i(viref) = 5.001351e-07\ni(vdd) = -1.62162e-06\nv(xbias.e1) = 6.610767e-01\nv(xbias.e8) = 6.066312e-01\n"
          "v(xbias.rtop) = 6.610831e-01\n")


@pytest.mark.parametrize("old, new, words", [
    ("-1.62162e-06", "-1.62162e-0.6", r"printed -1.62162e-0.6 for i\(vdd\) .*not a number"),
    ("6.066312e-01", "nan", r"printed nan for v\(xbias\.e8\) .*not a number"),
    ("v(xbias.rtop) = 6.610831e-01\n", "", r"no value for v\(xbias\.rtop\)"),
], ids=["garbled", "not_a_number", "missing"])
def test_unreadable_printed_value_fails(design, tmp_path, monkeypatch, old, new, words):
    monkeypatch.setattr(bias, "simulate", lambda *arguments, **keywords: OUTPUT.replace(old, new))

    with pytest.raises(SimulationError, match=words):
        run_point(design, "tt", 27, tmp_path)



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

def test_ramp_without_its_current_file_fails(design, tmp_path, monkeypatch):
    monkeypatch.setattr(bias, "simulate", lambda *arguments, **keywords: "")

    with pytest.raises(SimulationError, match=r"supply\.dat: cannot be read"):
        run_startup(design, "tt", 27, 10.0, tmp_path, running=1.6e-6)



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


@pytest.mark.parametrize("text", ["", " time supply\n0 1e-6\n", " time supply\n0 x\n1 y\n",
                                  " time supply\n0 1e-6\n1 nan\n"],
                         ids=["empty", "one_row", "garbled", "not_a_number"])
def test_unreadable_current_file_fails(tmp_path, text):
    path = tmp_path / "supply.dat"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_current(path)


def test_missing_current_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot be read"):
        read_current(tmp_path / "supply.dat")


# BOUNDS

def run_at(corner="tt_27", error=1.0, settle_us=0.5, ratio=1.0, seed=None, iref=0.5e-6, ramp_us=10.0):
    """A run at 27 C with the given ΔVBE error in %, and the given settling time and final ratio after one ramp,
    the other ramp settled at once."""
    hand = BiasPoint(27, 0, 0, 0, 0, 0).hand_delta_vbe
    point = BiasPoint(27, iref, 1.6e-6, 0.66, 0.6, 0.6 + hand * (1 + error / 100))
    starts = tuple(Startup(ramp, settle_us, ratio * 1.6e-6, 1.6e-6) if ramp == ramp_us
                   else Startup(ramp, 0.0, 1.6e-6, 1.6e-6) for ramp in (10.0, 1000.0))
    return CornerResult(corner, point, starts, seed)


def row(text, first):
    """The first line of text that starts with the word first, split into words."""
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [first])


@pytest.fixture(scope="module")
def limits():
    return bounds()


def test_bounds_of_the_figures(limits):
    assert [bound.text() for bound in limits] == ["-10 <= error_% <= 10", "t_settle_us <= 100",
                                                 "0.98 <= i_final_ratio <= 1.02"]


@pytest.mark.parametrize("figures, missed", [
    (dict(error=10.01), "error_%"), (dict(error=9.99), None), (dict(error=-10.01), "error_%"),
    (dict(settle_us=100.01), "t_settle_us"), (dict(settle_us=99.99), None),
    (dict(ratio=0.9799), "i_final_ratio"), (dict(ratio=0.9801), None),
    (dict(ratio=1.0201), "i_final_ratio"), (dict(ratio=1.0199), None),
], ids=["error_just_over", "error_just_under", "error_just_over_negative", "settle_just_over", "settle_just_under",
        "ratio_just_under_least", "ratio_just_over_least", "ratio_just_over_greatest", "ratio_just_under_greatest"])
def test_figure_at_its_bound(limits, figures, missed):
    table = corner_table([run_at(**figures)], limits)

    assert ("*" in " ".join(row(table, "tt_27"))) == (missed is not None)
    assert table.splitlines()[-1].endswith("all met" if missed is None else f", {missed} missed")


@pytest.mark.parametrize("figure, better, worse", [
    ("error_%", dict(error=4.0), dict(error=-6.0)),
    ("t_settle_us", dict(settle_us=0.2), dict(settle_us=40.0)),
    ("i_final_ratio", dict(ratio=0.99), dict(ratio=1.015)),
])
@pytest.mark.parametrize("worse_first", [True, False], ids=["worse_first", "worse_last"])
def test_worst_corner_in_either_order(limits, figure, better, worse, worse_first):
    runs = [run_at("fs_125", **worse), run_at("ss_m40", **better)]
    if not worse_first:
        runs.reverse()
    bound = next(bound for bound in limits if bound.figure == figure)

    assert worst(runs, bound)[0].corner == "fs_125"
    assert re.search(rf"{re.escape(figure)} \S+ at fs_125\b", corner_table(runs, limits).splitlines()[-1])


def test_worst_names_the_ramp(limits):
    runs = [run_at("tt_27", settle_us=3.0, ramp_us=1000.0), run_at("tt_m40", settle_us=2.0)]

    assert "t_settle_us 3.000 at tt_27 after the 1000 us ramp" in corner_table(runs, limits)


@pytest.mark.parametrize("worst_error_first", [True, False], ids=["worst_error_first", "worst_error_last"])
def test_samples_spread_and_worst_in_either_order(limits, worst_error_first):
    samples = [run_at("tt_m40", error=-6.0, settle_us=0.1, seed=1, iref=0.4e-6),
               run_at("tt_m40", error=2.0, settle_us=30.0, ratio=0.985, seed=2, iref=0.6e-6, ramp_us=1000.0)]
    if not worst_error_first:
        samples.reverse()
    table = sample_table({"tt_m40": samples}, limits)

    # By hand: mean 0.5 uA, sigma 0.1 * sqrt(2) uA over two samples
    assert row(table, "tt_m40") == ["tt_m40", "2", "0.5000", "0.1414", "0.28284", "-6.00", "1", "30.000", "2", "1000",
                                    "0.98500", "2", "1000"]
    assert table.splitlines()[-1].endswith("all met")


@pytest.mark.parametrize("old, new", [
    ('name = "startup"\n', 'name = "start"\n'),
    ('figure = "startup.i_final_ratio"', 'figure = "startup.i_final"'),
    ('max = 100\nunit = "us"', 'unit = "us"'),
    ("# BINDING ROWS", "[[spec]] = 1"),
], ids=["no_startup_row", "other_figure", "no_bound", "garbled"])
def test_limits_without_a_start_up_row_fail(tmp_path, old, new):
    text = bias.LIMITS.read_text()
    assert old in text
    path = tmp_path / "dai.limits.toml"
    path.write_text(text.replace(old, new))

    with pytest.raises(SimulationError, match=re.escape(str(path))):
        bounds(path)


# COMMAND LINE

def test_spec_without_bias_design(tmp_path, capsys):
    text = (PROJECT_ROOT / "specs" / "dai.toml").read_text()
    spec = tmp_path / "dai.toml"
    spec.write_text(text.replace('bias = "dai_bias.design.toml"\n', ""))

    assert main(["bias", str(spec), "--out", str(tmp_path)]) == 2
    assert "field 'bias' is missing" in capsys.readouterr().err

def refuse_simulation(*arguments, **keywords):
    raise AssertionError("the command ran ngspice before refusing its input")


@pytest.mark.parametrize("pattern, replacement, words", [
    (r"(?m)^\.subckt dai_bias pbias nbias", ".subckt dai_bias nbias pbias",
     "no .subckt dai_bias with the ports pbias nbias iref vdd vss (it has the ports nbias pbias iref vdd vss)"),
    (r"(?m)^\.subckt dai_bias ", ".subckt dai_bias_1 ",
     "no .subckt dai_bias with the ports pbias nbias iref vdd vss\n"),
    *[(rf"\b{node}\b", "a_330_n9#", f"no node {node} in .subckt dai_bias") for node in probe_nodes()],
], ids=["swapped_ports", "no_subcircuit", *[f"lost_{node}" for node in probe_nodes()]])
def test_netlist_refused_before_any_simulation(tmp_path, monkeypatch, capsys, pattern, replacement, words):
    text = EXTRACTED.read_text()
    path = tmp_path / "dai_bias.spice"
    path.write_text(re.sub(pattern, replacement, text))
    assert path.read_text() != text
    monkeypatch.setattr(bias, "simulate", refuse_simulation)

    assert main(["bias", SPEC, "--netlist", str(path), "--out", str(tmp_path)]) == 2
    assert words in capsys.readouterr().err


@pytest.mark.parametrize("content, words", [(None, "cannot be read (No such file or directory)"),
                                            (b"\xff\xfe\x00\x01", "cannot be read (not a text file)")],
                         ids=["missing", "not_text"])
def test_unreadable_netlist_refused(tmp_path, monkeypatch, capsys, content, words):
    path = tmp_path / "dai_bias.spice"
    if content is not None:
        path.write_bytes(content)
    monkeypatch.setattr(bias, "simulate", refuse_simulation)

    assert main(["bias", SPEC, "--netlist", str(path), "--out", str(tmp_path)]) == 2
    assert capsys.readouterr().err == f"dawn-gyrator: {path}: {words}\n"


@pytest.mark.parametrize("options, words", [
    (["--samples", "31"], "--samples is 31; give 2 to 30"),
    (["--samples", "1"], "--samples is 1; give 2 to 30"),
    (["--samples", "2"], "no corner named 'tt_m40'"),
], ids=["too_many", "too_few", "no_sample_corner"])
def test_samples_refused_before_any_simulation(tmp_path, monkeypatch, capsys, options, words):
    monkeypatch.setattr(bias, "simulate", refuse_simulation)

    assert main(["bias", SPEC, *options, "--out", str(tmp_path)]) == 2
    assert words in capsys.readouterr().err


def test_command_fails_on_a_ramp_it_cannot_read(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bias, "simulate", lambda *arguments, **keywords: OUTPUT)

    assert main(["bias", SPEC, "--out", str(tmp_path)]) == 2
    assert "supply.dat: cannot be read" in capsys.readouterr().err


# EXTRACTED NETLIST

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    out = tmp_path_factory.mktemp("extracted")
    printed, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
        code = main(["bias", SPEC, "--corner", "tt_27", "--netlist", str(EXTRACTED), "--samples", "2",
                     "--workers", "3", "--out", str(out)])
    return code, printed.getvalue(), errors.getvalue(), out / "dai_bias" / "corners_extracted"


def test_extracted_delta_vbe_against_hand_figure(extracted):
    code, out, err, _ = extracted
    assert code == 0, err

    # By hand: k T ln 8 / q at 300.15 K
    hand_mv = 1e3 * 1.380649e-23 * 300.15 * math.log(8) / 1.602176634e-19
    words = row(out, "tt_27")
    assert float(words[4]) == pytest.approx(hand_mv, abs=0.01)
    assert float(words[3]) == pytest.approx(hand_mv, rel=0.05)


def test_extracted_samples(extracted):
    code, out, err, folder = extracted
    assert code == 0, err

    corners, samples = (folder / "tt_27.txt").read_text(), (folder / "tt_27_samples.txt").read_text()
    assert out == corners + samples
    assert corners.splitlines()[-1].endswith("all met") and samples.splitlines()[-1].endswith("all met")
    words = row(samples, "tt_27")
    assert words[1] == "2" and float(words[3]) > 0
    runs = (folder / "tt_27_sample_runs.txt").read_text()
    assert row(runs, "tt_27_sample_1") and row(runs, "tt_27_sample_2")


def test_extracted_cell_runs_at_ff_27(design, tmp_path):
    # A plain op of this earlier extraction at ff 27 C landed with almost no current and rtop at megavolts
    point = run_point(design, "ff", 27, tmp_path, core=(CASES / "dai_bias_extracted_mirror4.spice").read_text())
    assert point.iref == pytest.approx(0.49e-6, rel=0.05)
    assert point.delta_vbe == pytest.approx(point.hand_delta_vbe, rel=0.1)


def test_cell_with_a_longer_sense_device_runs_at_tt_27(design, tmp_path):
    # With MSsense at 0.42/16 um, an op of the schematic that set only pbias and nbias landed in the same state
    longer = dataclasses.replace(design, devices=dict(design.devices, sense=dataclasses.replace(
        design.devices["sense"], l=16.0)))
    point = run_point(longer, "tt", 27, tmp_path)
    assert point.iref == pytest.approx(0.5e-6, rel=0.05)
    assert point.delta_vbe == pytest.approx(point.hand_delta_vbe, rel=0.1)


# STATED RESISTOR COEFFICIENTS

def test_stated_coefficients_are_the_kit_files(design):
    # A second reading of the model files: the xhigh body's law with the nominal sheet resistance, and the
    # high_po body's parameters
    models = kit_file("libs.tech", "combined", "continuous", "models_resistors.spice").read_text()
    nominal = kit_file("libs.tech", "combined", "continuous", "parameters_res_nom.spice").read_text()
    body = re.search(r"\.model resbody r tc1 = \{(\S+)-5e-7\*sw_sky130_fd_pr__res_xhigh_po_rs\} tc2 = (\S+) tnom = "
                     r"(\S+)", models)
    sheet = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs = \{(\S+)\+corner_factor", nominal)
    high = {name: float(re.search(rf"\.param\s+{name}sky130_fd_pr__res_generic_pobody=\s*(\S+)", models)[1])
            for name in ("tc1", "tc2")}
    high_tnom = re.search(r"tc1 = \{tc1sky130_fd_pr__res_generic_pobody\} tc2 = \{tc2sky130_fd_pr__res_generic_pobody\} "
                          r"tnom = (\S+)", models)

    assert XHIGH_SHEET == float(sheet[1])
    assert XHIGH_BODY == Coefficient(float(body[1]) - 5e-7 * XHIGH_SHEET, float(body[2]), float(body[3]))
    assert HIGH_BODY == Coefficient(high["tc1"], high["tc2"], float(high_tnom[1]))


def test_coefficient_about_another_temperature():
    # 1 + tc1 d + tc2 d^2 about 25 C, taken about 27 C, gives the same value at 125 C
    law = Coefficient(-2.47e-3, 2.7e-6, 25.0)
    tc1, tc2 = law.about(27)
    assert law.factor(27) * (1 + tc1 * 98 + tc2 * 98 ** 2) == pytest.approx(law.factor(125), rel=1e-12)
    assert tc1 == pytest.approx((-2.47e-3 + 2 * 2.7e-6 * 2) / law.factor(27), rel=1e-12)


def test_compensated_lengths_against_hand_figure():
    # By hand, with no heads and one ohm per um of each: R2 over R1 is R1's slope over R2's, both taken about
    # 27 C, 2.4714e-3 over 5.0745e-4 = 4.870, and the two add to the series value
    lines = dict(xhigh=Line(0.0, 1.0), high=Line(0.0, 1.0))
    xhigh, high = compensated_lengths(lines, 58700.0)

    assert high / xhigh == pytest.approx(4.870, rel=1e-3)
    assert xhigh + high == pytest.approx(58700.0, rel=1e-12)


def test_compensated_pair_is_flat_by_the_stated_law():
    lines = dict(xhigh=Line(224.0, 7376.0), high=Line(963.0, 995.0))
    xhigh, high = compensated_lengths(lines, 107e3)
    total = lines["xhigh"].ohms(xhigh) + lines["high"].ohms(high)

    assert stated_slope("xhigh", lines["xhigh"], xhigh) + stated_slope("high", lines["high"], high) == \
        pytest.approx(0, abs=1e-6 * total)
    assert total == pytest.approx(107e3, rel=1e-12)


def test_stated_netlist_replaces_the_kit_xhigh_resistor(design):
    netlist = stated_netlist(render_bias(design), 18.4e3)
    tc1, tc2 = XHIGH_BODY.about(27)

    assert not re.search(r"(?m)^X.*res_xhigh_po", netlist)
    assert re.search(rf"(?m)^R1 rtop rmid 18400 tc1={tc1:.6g} tc2={tc2:.6g}$", netlist)
    assert len(re.findall(r"(?m)^XR2_\d+ .* sky130_fd_pr__res_high_po_0p35 ", netlist)) == design.segments


def test_stated_netlist_needs_the_kit_resistor(design):
    with pytest.raises(SimulationError, match="no single res_xhigh_po XR1"):
        stated_netlist(render_bias(design).replace("XR1 ", "XR9 "), 18.4e3)


def test_stated_coefficient_against_hand_figure(design, points, tmp_path):
    # By hand: at 125 C R1 is its stated factor of its 27 C value and R2 is what ngspice gives it, so the current
    # over the kit's is the pair's value in ngspice over the pair's stated value
    lines = resistor_lines("tt", 27, tmp_path / "lines")
    r1 = lines["xhigh"].ohms(design.resistor_l)
    r2 = design.segments * lines["high"].ohms(design.segment_l)
    r2_hot = r2 * stated_ratio("high", lines["high"], design.segment_l, 125)
    r1_hot = r1 * XHIGH_BODY.factor(125) / XHIGH_BODY.factor(27)
    hot = run_point(design, "tt", 125, tmp_path / "hot", core=stated_netlist(render_bias(design), r1))

    assert hot.iref / points[125].iref == pytest.approx((r1 + r2_hot) / (r1_hot + r2_hot), rel=0.005)