import math
from types import SimpleNamespace

import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.bench import Setting, run_settings, setting_name
from dawn_gyrator.design import load_design
from dawn_gyrator.spread import SpreadError, combined, run_offsets, shares, spread_table
from dawn_gyrator.zin import analyse
from dawn_gyrator.window import GROUPS, group_sigmas

DESIGN = PROJECT_ROOT / "specs" / "dai_core.design.toml"
CORNER = SimpleNamespace(name="tt_m40")


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


def runs_with(moves, step_mv=2.0, nominal=(400e-6, 25e-6)):
    """Offset runs in which each group in moves shifts L by its given fraction per mV, and the rest not at all."""
    runs = {"tt_m40_nominal": nominal}
    for group in GROUPS:
        slope = moves.get(group, 0.0)
        for sign, word in ((1, "plus"), (-1, "minus")):
            runs[f"tt_m40_{group.lower()}_{word}"] = (nominal[0] * (1 + sign * slope * step_mv), nominal[1])
    return runs


def test_share_against_hand_figure(design):
    # MT moves L by 4% per mV; its sigma is the kit's, so its share of L is 4% times sigma in mV
    nominal, found = shares(design, runs_with({"MT": 0.04}), CORNER, 2.0)
    share = next(share for share in found if share.group == "MT")
    sigma = group_sigmas(design)["MT"]
    assert share.l_per_mv == pytest.approx(0.04 * 400e-6)
    assert share.l_sigma / nominal[0] == pytest.approx(0.04 * sigma)


def test_groups_add_as_root_sum_of_squares_in_either_order(design):
    # Two groups of 3% and 4% of L per sigma give 5%
    sigmas = group_sigmas(design)
    moves = {"MT": 0.03 / sigmas["MT"], "MLr": 0.04 / sigmas["MLr"]}
    for order in (moves, dict(reversed(list(moves.items())))):
        nominal, found = shares(design, runs_with(order), CORNER, 2.0)
        assert combined(found)[0] / nominal[0] == pytest.approx(0.05)


def test_table_lists_the_largest_share_first(design):
    nominal, found = shares(design, runs_with({"MLa": 0.01, "MT": 0.04}), CORNER, 2.0)
    rows = spread_table(nominal, found).splitlines()
    assert rows[1].split()[0] == "MT"
    assert rows[2].split()[0] == "MLa"


def test_missing_nominal_run_fails(design):
    runs = runs_with({})
    del runs["tt_m40_nominal"]
    with pytest.raises(SpreadError, match="no nominal run"):
        shares(design, runs, CORNER, 2.0)


def test_missing_offset_run_fails(design):
    runs = runs_with({})
    del runs["tt_m40_mpr_minus"]
    with pytest.raises(SpreadError, match="no offset runs for MPr"):
        shares(design, runs, CORNER, 2.0)


def test_spread_matches_a_second_simulation(design, tmp_path):
    # The method against a direct run: L with MT's VT offset by 1.5 mV against L read off the 2 mV slope
    corner = SimpleNamespace(name="tt_27", process="tt", temp=27, vdd=1.8)
    runs = run_offsets(design, corner, 2.0, tmp_path / "offsets", workers=3)
    nominal, found = shares(design, runs, corner, 2.0)
    slope = next(share for share in found if share.group == "MT").l_per_mv
    setting = Setting(setting_name(0, 15), design.il(0), design.trim.ratio(15))
    sweeps, _ = run_settings(design, [setting], "tt", 27, tmp_path / "direct", offsets={"MT": 1.5e-3})
    direct = analyse(sweeps[setting.name]).fit.l
    assert direct - nominal[0] == pytest.approx(1.5 * slope, rel=0.1)
    assert not math.isclose(slope, 0.0)
