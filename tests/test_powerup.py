import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.bench import SimulationError, render_bench, zin_settings
from dawn_gyrator.design import load_design
from dawn_gyrator.powerup import NODES, TOLERANCE_V, Start, _section, powerup_table, run_powerup

DESIGN = PROJECT_ROOT / "specs" / "dai_core.design.toml"


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


def start(operating_point, ramped):
    return Start("lcode0_qcode15", dict(zip(NODES, operating_point)), dict(zip(NODES, ramped)))


# STATE

def test_largest_node_difference_in_either_order():
    base = [0.74, 0.74, 1.27, 1.27, 0.14]
    shifted = [0.74, 0.7412, 1.27, 1.2705, 0.14]

    assert start(base, shifted).deviation == pytest.approx(1.2e-3)
    assert start(shifted, base).deviation == pytest.approx(1.2e-3)


def test_difference_just_past_tolerance_is_another_state():
    base = [0.74, 0.74, 1.27, 1.27, 0.14]
    inside = [0.74 + TOLERANCE_V * 0.99, 0.74, 1.27, 1.27, 0.14]
    past = [0.74, 0.74, 1.27, 1.27, 0.14 + TOLERANCE_V * 1.01]

    assert start(base, inside).same_state
    assert not start(base, past).same_state
    assert "other state" in powerup_table([start(base, past)])


def test_missing_section_fails():
    output = "setting lcode0_qcode15 tran\nend_1 = 7.4e-01\n"

    with pytest.raises(SimulationError, match="no op values for setting lcode0_qcode15"):
        _section(output, "lcode0_qcode15", "op", "run")


# BENCHES

@pytest.mark.parametrize("bench", ["zin", "stab"])
def test_every_setting_powers_up_before_its_sweep(design, bench):
    lines = [line.strip() for line in render_bench(bench, design).splitlines()]
    resets = [index for index, line in enumerate(lines) if line == "reset"]

    assert resets
    for index in resets:
        assert lines[index + 1].startswith("optran 0 0 0 ")


# NGSPICE

def test_operating_point_is_the_powered_up_state(design, tmp_path):
    settings = [zin_settings(design)[code] for code in (0, 15)]

    starts = run_powerup(design, settings, "tt", 27, tmp_path)

    assert [item.setting for item in starts] == ["lcode0_qcode00", "lcode0_qcode15"]
    for item in starts:
        assert item.same_state, powerup_table(starts)
        assert 0.3 < item.operating_point["inp"] < 1.2


@pytest.mark.parametrize("n2a, n2b, shown", [(1.27, 1.25, "20.00 mV"), (1.25, 1.27, "-20.00 mV")])
def test_table_gives_the_node_two_imbalance_with_its_sign(n2a, n2b, shown):
    values = [0.74, 0.74, n2a, n2b, 0.14]

    assert f" {shown} " in powerup_table([start(values, values)])
