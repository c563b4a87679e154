from types import SimpleNamespace

import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.bench import Setting, run_settings
from dawn_gyrator.design import load_design
from dawn_gyrator.ratio import CodeRatio, misses, ratio_table, run_ratio, worst

DESIGN = PROJECT_ROOT / "specs" / "dai_core.design.toml"
STEP = 0.01

TT_27 = SimpleNamespace(name="tt_27", process="tt", temp=27, vdd=1.8)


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


@pytest.mark.parametrize("error, off", [(1.001 * STEP, True), (0.999 * STEP, False), (-1.001 * STEP, True)])
def test_one_step_is_the_limit(error, off):
    ratio = CodeRatio(5, 0.92, 0.92 + error, 0.92)

    assert bool(misses([ratio], STEP)) is off
    assert ("none" not in ratio_table([("tt_27", [ratio])], STEP)) is off


# NGSPICE

@pytest.fixture(scope="module")
def nominal(design, tmp_path_factory):
    return run_ratio(design, TT_27, tmp_path_factory.mktemp("nominal"))


def test_every_code_within_one_step_at_tt_27(nominal):
    assert [ratio.code for ratio in nominal] == list(range(16))
    assert not misses(nominal, STEP)


def test_reference_offset_against_mirror_hand_figure(design, nominal, tmp_path):
    # A VT step on the diode MPr moves every MP output by gm/ID of MP times the step, and the sign follows the
    # offset's: the gate sees its net less the step
    offset = 5e-3
    shifted = run_ratio(design, TT_27, tmp_path / "shifted", offsets={"MPr": offset})
    probe = "@m.xdut.xmpa_1_1.msky130_fd_pr__pfet_01v8"
    top = Setting("top", design.il(0), design.trim.ratio(15))
    _, values = run_settings(design, [top], "tt", 27, tmp_path / "op", probes=[f"{probe}[gm]", f"{probe}[id]"])
    gm_over_id = abs(values["top"][f"{probe}[gm]"] / values["top"][f"{probe}[id]"])

    change = shifted[15].half_a / nominal[15].half_a - 1

    assert change == pytest.approx(-gm_over_id * offset, rel=0.25)


def test_table_gives_the_top_code_in_either_order():
    top, below = CodeRatio(15, 1.0, 0.985, 0.99), CodeRatio(14, 0.99, 0.99, 0.99)
    for ratios in ([top, below], [below, top]):
        row = ratio_table([("tt_27", ratios)], STEP).splitlines()[1]
        assert row.split()[6] == "0.9850"
