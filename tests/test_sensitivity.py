from types import SimpleNamespace

import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.bench import SimulationError
from dawn_gyrator.design import load_design
from dawn_gyrator.sensitivity import BAND, EXPECTED, Point, Sensitivity, run_sensitivity, sensitivity_table

TT_27 = SimpleNamespace(name="tt_27", process="tt", temp=27, vdd=1.8)


def result(value):
    """A result whose two points give the sensitivity value over a 10% gm step."""
    low = Point(1.0, 20e-6, 400.0)
    high = Point(1.1, 22e-6, 400.0 * 1.1 ** value)
    return Sensitivity("tt_27", 15, low, high)


@pytest.mark.parametrize("value, inside", [(EXPECTED - BAND * 1.01, False), (EXPECTED - BAND * 0.99, True),
                                           (EXPECTED + BAND * 0.99, True), (EXPECTED + BAND * 1.01, False)])
def test_band_edges(value, inside):
    found = result(value)
    assert found.value == pytest.approx(value)
    assert found.inside is inside
    assert sensitivity_table([found]).splitlines()[1].endswith("yes" if inside else "no")


def test_order_of_the_points_does_not_matter():
    found = result(-2.1)
    swapped = Sensitivity(found.corner, found.code, found.high, found.low)
    assert swapped.value == pytest.approx(found.value)


def test_schematic_at_tt_27_against_the_lossy_model(tmp_path):
    # The lossy model gives L proportional to gm^-2; at the Lmax setting the fitted L must follow it
    found = run_sensitivity(load_design(PROJECT_ROOT / "specs" / "dai_core.design.toml"), TT_27, tmp_path)
    assert found.low.gm1 < found.high.gm1
    assert found.low.l_uh > found.high.l_uh
    assert found.value == pytest.approx(EXPECTED, abs=BAND)


def test_unreachable_corner_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        run_sensitivity(load_design(PROJECT_ROOT / "specs" / "dai_core.design.toml"), TT_27, tmp_path)
