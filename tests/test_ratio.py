from types import SimpleNamespace

import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.bench import Setting, SimulationError, probe_values, run_settings
from dawn_gyrator.bias import load_bias
from dawn_gyrator.design import load_design
from dawn_gyrator.ratio import (HALVES, RATIO_BOUND_STEPS, CodeRatio, _halves, _probes, il_misses, misses, ratio_table,
                                run_block_ratio, run_ratio, worst, worst_il)
from dawn_gyrator.trim import load_trim

DESIGN = PROJECT_ROOT / "specs" / "dai_core.design.toml"
SPECS = PROJECT_ROOT / "specs"
STEP = 0.01
BOUND = RATIO_BOUND_STEPS

TT_27 = SimpleNamespace(name="tt_27", process="tt", temp=27, vdd=1.8)
FF_27 = SimpleNamespace(name="ff_27", process="ff", temp=27, vdd=1.8)
SS_M40 = SimpleNamespace(name="ss_m40", process="ss", temp=-40, vdd=1.8)


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


# COMPARISON

@pytest.mark.parametrize("half_a, half_b, error", [(1.003, 0.995, -0.005), (0.995, 1.003, -0.005),
                                                   (1.006, 0.998, 0.006), (0.998, 1.006, 0.006)])
def test_error_is_the_half_further_off_with_its_sign(half_a, half_b, error):
    assert CodeRatio(3, 1.0, half_a, half_b).error == pytest.approx(error)


def test_worst_code_in_either_order():
    small, large = CodeRatio(0, 0.87, 0.871, 0.871), CodeRatio(1, 0.88, 0.874, 0.88)

    assert worst([small, large]) is large
    assert worst([large, small]) is large


@pytest.mark.parametrize("error, off", [(1.001 * BOUND * STEP, True), (0.999 * BOUND * STEP, False),
                                        (-1.001 * BOUND * STEP, True), (-0.999 * BOUND * STEP, False)])
def test_three_tenths_of_a_step_is_the_limit(error, off):
    ratio = CodeRatio(5, 0.92, 0.92 + error, 0.92)

    assert bool(misses([ratio], STEP)) is off
    assert ("none" not in ratio_table([("tt_27", [ratio])], STEP)) is off


@pytest.mark.parametrize("il, off", [(1.0201, True), (1.0199, False), (0.9799, True), (0.9801, False)])
def test_two_percent_of_il_is_the_limit(il, off):
    ratio = CodeRatio(5, 0.92, 0.92, 0.92, 0, il * 1e-6, 1e-6, 1e-6)

    assert bool(il_misses([ratio])) is off


@pytest.mark.parametrize("il_a, il_b, error", [(1.015, 0.975, -0.025), (0.975, 1.015, -0.025),
                                               (1.03, 0.99, 0.03), (0.99, 1.03, 0.03)])
def test_il_error_is_the_half_further_off_with_its_sign(il_a, il_b, error):
    ratio = CodeRatio(3, 1.0, 1.0, 1.0, 0, il_a * 1e-6, il_b * 1e-6, 1e-6)

    assert ratio.il_error == pytest.approx(error)


def test_worst_il_in_either_order():
    near = CodeRatio(0, 0.87, 0.87, 0.87, 0, 1.005e-6, 1e-6, 1e-6)
    far = CodeRatio(1, 0.88, 0.88, 0.88, 0, 1e-6, 0.97e-6, 1e-6)

    assert worst_il([near, far]) is far
    assert worst_il([far, near]) is far


def test_core_run_reads_no_il():
    ratio = CodeRatio(0, 0.87, 0.87, 0.87)

    assert ratio.il_error is None and worst_il([ratio]) is None and not il_misses([ratio])


# RUN OUTPUT

def block_values(design, value="1e-07"):
    probes = [probe for pair in HALVES.values() for group in pair for probe in _probes(design, group, "xdut.xcore")]
    return {probe: float(value) for probe in probes}


def test_missing_device_current_fails(design):
    found = block_values(design)
    found.pop(next(iter(found)))

    with pytest.raises(SimulationError, match="no value of"):
        _halves(design, found, 15, 0.97, "tt_27", "xdut.xcore", 0, 1e-6)


def test_device_current_that_is_not_a_number_fails(design):
    found = block_values(design)
    found[next(iter(found))] = float("nan")

    with pytest.raises(SimulationError, match="is nan"):
        _halves(design, found, 15, 0.97, "tt_27", "xdut.xcore", 0, 1e-6)


@pytest.mark.parametrize("printed, message", [("", "no value"), ("@m.x[id] = 1.2.3e-7", "not a number"),
                                              ("@m.x[id] = nan", "not a number")])
def test_garbled_ngspice_output_fails(printed, message):
    output = f"setting lcode0_qcode15\n{printed}\n"
    setting = SimpleNamespace(name="lcode0_qcode15")

    with pytest.raises(SimulationError, match=message):
        probe_values(output, [setting], ["@m.x[id]"], "run")


# NGSPICE

@pytest.fixture(scope="module")
def nominal(design, tmp_path_factory):
    return run_ratio(design, TT_27, tmp_path_factory.mktemp("nominal"))


# The testbench's diode references hold their drains at their own VGS, not at V(inp), and at lcode 0 that alone
# takes the top codes 0.31 of a step low at tt 27 C (open item unbuilt:dai:replica)
@pytest.mark.xfail(strict=True, reason="diode references without the replica miss the bound at qcodes 12 to 15")
def test_every_code_within_the_bound_at_tt_27(nominal):
    assert [ratio.code for ratio in nominal] == list(range(16))
    assert not misses(nominal, STEP)


def test_reference_offset_against_mirror_hand_figure(design, nominal, tmp_path):
    # A VT step on the diode MPr moves every MP output by gm/ID of MP times the step, and the sign follows the
    # offset's: the gate sees its net less the step
    offset = 5e-3
    shifted = run_ratio(design, TT_27, tmp_path / "shifted", offsets={"MPr": offset})
    probe = f"@m.xdut.xmpa_1_1.msky130_fd_pr__{design.devices['mp'].model}"
    top = Setting("top", design.il(0), design.trim.ratio(15))
    _, values = run_settings(design, [top], "tt", 27, tmp_path / "op", probes=[f"{probe}[gm]", f"{probe}[id]"])
    gm_over_id = abs(values["top"][f"{probe}[gm]"] / values["top"][f"{probe}[id]"])

    change = shifted[15].half_a / nominal[15].half_a - 1

    assert change == pytest.approx(-gm_over_id * offset, rel=0.25)


def test_table_gives_the_top_code_in_either_order():
    top, below = CodeRatio(15, 1.0, 0.985, 0.99), CodeRatio(14, 0.99, 0.99, 0.99)
    for ratios in ([top, below], [below, top]):
        row = ratio_table([("tt_27", ratios)], STEP).splitlines()[1]
        assert row.split()[8] == "0.9850"


# With every source stepped at the start of optran, the operating point that followed at ff 27 C, lcode 3 and
# qcode 12 had the bias cell's nodes at megavolts and the block off. With the supply and pins ramped the block
# runs there. At ss -40 C, lcode 0 and qcode 7 the ramped power-up in 100 ns steps left the bias cell off, and
# the block runs after the power-up in 10 ns steps that follows.
@pytest.mark.parametrize("corner, lcode, qcode", [(FF_27, 3, 12), (SS_M40, 0, 7)], ids=["ff_27", "ss_m40"])
def test_setting_that_powered_up_off_runs(design, tmp_path, corner, lcode, qcode):
    trim = load_trim(SPECS / "dai_trim.design.toml")
    bias = load_bias(SPECS / "dai_bias.design.toml")

    ratio, = run_block_ratio(design, bias, trim, corner, tmp_path, lcode=lcode, qcodes=[qcode])

    assert abs(ratio.il_error) < 0.5
    assert 0.8 < ratio.half_a < 1.0 and ratio.half_a == pytest.approx(ratio.half_b, rel=1e-3)
