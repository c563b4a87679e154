import dataclasses
import math
import re
import tomllib

import pytest

from dawn_gyrator import PROJECT_ROOT, sizing
from dawn_gyrator.cli import main
from dawn_gyrator.design import load_design
from dawn_gyrator.opmodel import operating_point
from dawn_gyrator.sizing import Edge, SizingError, Sizing, edge_from_states, top_code
from dawn_gyrator.spec import Corner, load_spec
from dawn_gyrator.tables import build_tables, find, lookup, mim_tables
from dawn_gyrator.zin import State

SPEC = PROJECT_ROOT / "specs" / "dai.toml"
DESIGN = PROJECT_ROOT / "specs" / "dai_core.design.toml"


def state(re_zin_min, capacitive=False):
    if capacitive:
        return State(None, None, None, None, "not inductive", capacitive=True)
    return State(1e8, re_zin_min, 1e7, None, None if re_zin_min > 0 else "Re(Zin) below zero")


# TOP CODE

def test_top_code_takes_the_least_edge_in_either_order():
    # 1.0200 - 3 x 0.0083 = 0.9951, down to the 0.01 step gives 0.99
    edges = [Edge("tt_27", 0, 1.04, 1.0300), Edge("fs_m40", 3, 1.03, 1.0200)]
    for order in (edges, edges[::-1]):
        top, least = top_code(order, 0.0083)
        assert top == pytest.approx(0.99)
        assert least.corner == "fs_m40"


def test_top_code_at_and_just_past_a_step():
    edges = [Edge("tt_27", 0, 1.04, 1.0300)]
    assert top_code(edges, 0.0100)[0] == pytest.approx(1.00)
    assert top_code(edges, 0.0101)[0] == pytest.approx(0.99)


def test_top_code_refuses_no_edges():
    with pytest.raises(SizingError, match="no stable edge"):
        top_code([], 0.005)


def test_edge_between_last_pass_and_first_failure():
    # Re(Zin) falls from 100 to -100 ohm over 0.005, so it reaches zero half way: 1.005 + 0.0025
    ratios = [1.000, 1.005, 1.010, 1.015]
    edge = edge_from_states(ratios, [state(300), state(100), state(-100), state(-300)], "case")
    assert edge == pytest.approx(1.0075)


def test_edge_at_a_capacitive_failure_is_the_last_pass():
    edge = edge_from_states([1.000, 1.005, 1.010], [state(300), state(100), state(0, capacitive=True)], "case")
    assert edge == pytest.approx(1.005)


@pytest.mark.parametrize("values, side", [((300, 200, 100), "above"), ((-1, -2, -3), "below")])
def test_edge_outside_the_grid_fails(values, side):
    with pytest.raises(SizingError, match=f"lies {side} the grid"):
        edge_from_states([1.0, 1.005, 1.01], [state(value) for value in values], "case")


# DESIGN FILE

def test_committed_design_file_is_the_generators_text():
    design = dataclasses.replace(load_design(DESIGN), source="dai.toml")
    assert sizing.design_text(Sizing(design, 0.0, (), ())) == DESIGN.read_text()


def test_design_text_reads_back(tmp_path):
    design = load_design(DESIGN)
    path = tmp_path / "dai_core.design.toml"
    path.write_text(sizing.design_text(Sizing(design, 0.0, (), ())))
    again = load_design(path)
    assert (again.il_ua, again.trim, again.devices, again.mim) == (design.il_ua, design.trim, design.devices,
                                                                   design.mim)


def test_build_without_a_sized_design_fails(tmp_path, capsys):
    assert main(["build", str(SPEC), "--out", str(tmp_path)]) == 2
    assert "run dawn-gyrator size first" in capsys.readouterr().err


# BUDGETS AT TT 27 C

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    spec = load_spec(SPEC)
    spec = dataclasses.replace(spec, corners=tuple(corner for corner in spec.corners if corner.name == "tt_27"))
    folder = tmp_path_factory.mktemp("tables")
    tables = build_tables(sizing.rule_design(), spec.corners, folder, workers=3, progress=None)
    return spec, tables, mim_tables(spec.corners, folder, workers=1)


def test_sink_units_are_the_fewest_within_the_overdrive(typical):
    spec, tables, _ = typical
    corner = spec.corners[0]
    units = sizing.sink_units(tables, corner, 1.3)

    def overdrive(count):
        point = operating_point(sizing.rule_design(1.3, 1, count), tables, corner, 1.3e-6, 1.0)
        return max(2 / point.biases[group][1]["gm_over_id"] for group in ("MLa", "MPa"))

    assert overdrive(units) <= sizing.SINK_OVERDRIVE_V < overdrive(units - 1)


def test_m1_units_are_the_fewest_at_the_efficiency(typical):
    spec, tables, _ = typical
    corner = spec.corners[0]
    units = sizing.m1_units(tables, spec.corners, corner, 1.3)
    table = find(tables, "m1", corner.name)
    weak = table.data["gm_over_id"][0]
    assert lookup(table, 1.3e-6 / (2 * units))["gm_over_id"] >= sizing.M1_EFFICIENCY * weak
    if units > 1:
        fewer = lookup(table, 1.3e-6 / (2 * (units - 1)))["gm_over_id"] < sizing.M1_EFFICIENCY * weak
        share = sizing.mt_share(sizing.rule_design(1.3, units - 1, 1), tables, spec.corners, 1.0)[0]
        assert fewer or share < sizing.MT_HEADROOM_SHARE


def test_committed_design_meets_every_budget_at_tt_27(typical):
    spec, tables, mims = typical
    design = load_design(DESIGN)
    lines = sizing.check_budgets(spec, design, tables, mims, sizing.worst_sigma_r(design, tables, spec.corners))
    assert len(lines) == 9


SPEC_LIMITS = {"current budget": "current_ua", "Q budget, peak Q at the top code": "q_peak",
               "self-resonance budget": "srf_mhz", "area budget, the core's gates and MiM": "area_um2"}
RULE_LIMITS = {"headroom budget, MT's share of its reference current": ("MT_HEADROOM_SHARE", 1),
               "MiM share of C2": ("MIM_SHARE", 1), "open-MiM budget, L with the MiM open": ("OPEN_MIM_UH", 1),
               "C1 budget": ("C1_BUDGET_F", 1e-15), "mismatch budget, sigma(r)": ("SIGMA_R", 1)}


@pytest.mark.parametrize("name", [*SPEC_LIMITS, *RULE_LIMITS])
def test_each_budget_just_past_its_limit_refuses(typical, monkeypatch, name):
    spec, tables, mims = typical
    design = load_design(DESIGN)
    sigma = sizing.worst_sigma_r(design, tables, spec.corners)
    budget = next(found for found in sizing.budgets(spec, design, tables, mims, sigma) if found.name == name)
    past = budget.figure * (0.999 if budget.greatest else 1.001)
    if name in SPEC_LIMITS:
        spec = dataclasses.replace(spec, **{SPEC_LIMITS[name]: past})
    else:
        constant, scale = RULE_LIMITS[name]
        monkeypatch.setattr(sizing, constant, past * scale)
    with pytest.raises(SizingError, match=f"^{re.escape(name)}.*missed"):
        sizing.check_budgets(spec, design, tables, mims, sigma)


def test_prediction_file_holds_each_qcode(typical):
    spec, tables, mims = typical
    design = load_design(DESIGN)
    table = tomllib.loads(sizing.prediction_text(spec, design, tables, mims))
    assert set(table) == {"tt_27"}
    for key in ("l_uh", "rs_ohm", "gp_us", "cp_ff", "q_peak", "srf_mhz"):
        assert len(table["tt_27"][key]) == 16
        assert all(math.isfinite(value) for value in table["tt_27"][key])
    assert all(value > 0 for value in table["tt_27"]["l_uh"])


# OTHER CORNERS

def test_crossings_file_reads_its_own_corners():
    corners = sizing.read_corners(PROJECT_ROOT / "signoff" / "crossings.toml")
    names = [corner.name for corner in corners]
    assert len(names) == len(set(names)) == 18
    assert {corner.cap for corner in corners} == {None, "low", "high"}
    assert next(corner for corner in corners if corner.name == "ss_m40_1v62").vdd == pytest.approx(1.62)


@pytest.mark.parametrize("entry, words", [
    ('name = "a"\nprocess = "tt"\nvdd = 1.8', "field 'corner\\[0\\].temp' is missing"),
    ('name = "a"\nprocess = "xx"\nvdd = 1.8\ntemp = 27', "must be one of tt, ss, ff, sf, fs, not 'xx'"),
    ('name = "a"\nprocess = "tt"\nvdd = 2.5\ntemp = 27', "outside the possible range"),
    ('name = "a"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\ncap = "high"\nres = "low"', "must both be low or both high"),
    ('name = "a"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\ncap = "middle"\nres = "middle"', "must both be low or both high"),
])
def test_corners_file_refuses(tmp_path, entry, words):
    path = tmp_path / "corners.toml"
    path.write_text(f"[[corner]]\n{entry}\n")
    with pytest.raises(SizingError, match=words):
        sizing.read_corners(path)


def test_corners_file_without_corners_or_garbled_fails(tmp_path):
    empty, garbled = tmp_path / "empty.toml", tmp_path / "garbled.toml"
    empty.write_text('include = "signoff/dai.toml"\n')
    garbled.write_text("[[corner]\nname =\n")
    with pytest.raises(SizingError, match="no \\[\\[corner\\]\\] tables"):
        sizing.read_corners(empty)
    with pytest.raises(SizingError, match="not valid TOML"):
        sizing.read_corners(garbled)
    with pytest.raises(SizingError, match="cannot be read"):
        sizing.read_corners(tmp_path / "missing.toml")


def test_capacitor_corner_moves_the_mim(tmp_path):
    # The kit's high corner raises the area term by 11.5% and the grown edge to 0.245 um, the low one lowers
    # them to 88.9% and 0.055 um
    corners = [Corner(f"tt_27_{level or 'nominal'}", "tt", 1.8, 27, level) for level in (None, "low", "high")]
    found = mim_tables(corners, tmp_path, workers=3)
    nominal, low, high = (found[corner.name] for corner in corners)
    assert high.area_f_per_um2 == pytest.approx(1.115 * nominal.area_f_per_um2, rel=1e-3)
    assert low.area_f_per_um2 == pytest.approx(0.889 * nominal.area_f_per_um2, rel=1e-3)
    assert (low.grow_um, nominal.grow_um, high.grow_um) == pytest.approx((0.055, 0.15, 0.245), abs=1e-3)


# SEARCH CACHE

class Simulated(Exception):
    pass


def refuse_simulation(*arguments, **keywords):
    raise Simulated


def cached_edge(tmp_path, text, monkeypatch):
    design = load_design(DESIGN)
    corner = Corner("tt_27", "tt", 1.8, 27)
    start = math.floor(1.04 / sizing.SEARCH_STEP) * sizing.SEARCH_STEP - sizing.SEARCH_POINTS * sizing.SEARCH_STEP
    ratios = [round(start + index * sizing.SEARCH_STEP, 6) for index in range(2 * sizing.SEARCH_POINTS + 1)]
    path = tmp_path / "cache" / f"{sizing._search_key(design, corner, 0, ratios)}.json"
    path.parent.mkdir()
    path.write_text(text)
    monkeypatch.setattr(sizing, "run_settings", refuse_simulation)
    return sizing.simulated_edge(design, corner, 0, 1.04, tmp_path)


def test_search_reads_its_cache(tmp_path, monkeypatch):
    assert cached_edge(tmp_path, '{"edge": 1.0368}', monkeypatch) == pytest.approx(1.0368)


@pytest.mark.parametrize("text", ['{"edge": "nan"}', '{"edge": null}', "{", '{"other": 1}'])
def test_garbled_search_cache_is_simulated_again(tmp_path, monkeypatch, text):
    with pytest.raises(Simulated):
        cached_edge(tmp_path, text, monkeypatch)


# WORST CORNER

def test_worst_of_a_greatest_allowed_budget_in_either_order():
    values = [(17.4, "tt_125"), (18.1, "ff_125")]
    for order in (values, values[::-1]):
        assert sizing._worst(order, True) == (18.1, "ff_125")


def test_worst_of_a_least_allowed_budget_in_either_order():
    values = [(10.86, "sf_m40"), (11.5, "tt_27")]
    for order in (values, values[::-1]):
        assert sizing._worst(order, False) == (10.86, "sf_m40")
