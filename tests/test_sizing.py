import dataclasses
import math
import re
import tomllib

import pytest

from dawn_gyrator import PROJECT_ROOT, sizing
from dawn_gyrator.cli import main
from dawn_gyrator.design import Trim, load_design
from dawn_gyrator.opmodel import operating_point
from dawn_gyrator.resistors import Line
from dawn_gyrator.sizing import Edge, SizingError, Sizing, Spread, edges_from_states, top_code
from dawn_gyrator.spec import Corner, load_spec
from dawn_gyrator.tables import build_tables, find, lookup, mim_tables
from dawn_gyrator.zin import PeakQ, State

SPEC = PROJECT_ROOT / "specs" / "dai.toml"
DESIGN = PROJECT_ROOT / "specs" / "dai_core.design.toml"


def state(re_zin_min, q=5.0, capacitive=False):
    if capacitive:
        return State(None, None, None, None, "not inductive", capacitive=True)
    return State(1e8, re_zin_min, 1e7, PeakQ(q, 1e6, None), None if re_zin_min > 0 else "Re(Zin) below zero")


def edge(corner, lcode, q_start, stable):
    return Edge(corner, lcode, q_start, stable, q_start, stable)


NO_SPREAD = Spread(0.0, 0.0, 0.0, 0.0, "")


# TOP CODE

def test_top_code_sits_in_the_middle_of_what_is_left():
    # 0.9200 + 2.5 x 0.004 + 0.003 = 0.9330 and 0.9800 - 2.5 x 0.006 - 0.003 = 0.9620, middle 0.9475, which
    # the trim diode's grid of one step takes to 0.95
    spread = Spread(0.004, 0.006, 0.0, 0.0, "samples.toml")
    top, highest, lowest, low, high = top_code([edge("tt_125", 0, 0.92, 0.99), edge("ss_m40", 3, 0.90, 0.98)],
                                               spread)
    assert (low, high) == pytest.approx((0.9330, 0.9620))
    assert top == pytest.approx(0.95)
    assert (highest.corner, lowest.corner) == ("tt_125", "ss_m40")


def test_top_code_takes_the_samples_shifts():
    # The samples lift q_start by 0.01 and lower stable_to by 0.005: 0.933 and 0.972, middle 0.9525, and 0.95
    # on the grid; without the shifts the middle is 0.9475 and also 0.95, so the shifts are seen in low and high
    spread = Spread(0.0, 0.0, 0.01, -0.005, "samples.toml")
    top, highest, lowest, low, high = top_code([edge("tt_27", 0, 0.92, 0.98)], spread)
    assert top == pytest.approx(0.95)
    assert (low, high) == pytest.approx((0.933, 0.972))


def test_binding_edges_in_either_order():
    edges = [edge("tt_125", 0, 0.925, 0.995), edge("ss_m40", 3, 0.900, 0.980), edge("tt_27", 1, 0.910, 0.990)]
    for order in (edges, edges[::-1]):
        highest, lowest = sizing.binding(order)
        assert (highest.corner, lowest.corner) == ("tt_125", "ss_m40")


def test_window_budget_just_past_and_just_inside():
    # Shared window 0.06; 2.5 x (0.0048 + 0.0048) + 0.006 = 0.030 leaves 0.030
    edges = [edge("tt_27", 0, 0.92, 0.98)]
    assert sizing.window_left(0.92, 0.98, 0.0048, 0.0048) == pytest.approx(0.030)
    inside = Spread(0.0107, 0.0107, 0.0, 0.0, "samples.toml")
    past = Spread(0.0109, 0.0109, 0.0, 0.0, "samples.toml")
    assert top_code(edges, inside)[0] == pytest.approx(0.95)
    with pytest.raises(SizingError, match="^window budget: .*leaves -0.0005; it needs at least 0"):
        top_code(edges, past)


def test_window_screen_just_past_and_just_inside():
    # Only the DAC's 0.006 comes off the modelled window before the simulation
    inside = [(0.9200, 0.9261, "ff_125", 0), (0.9100, 0.9800, "ss_m40", 3)]
    past = [(0.9200, 0.9259, "ff_125", 0), (0.9100, 0.9800, "ss_m40", 3)]
    assert sizing.window_screen(None, inside).met
    screen = sizing.window_screen(None, past)
    assert not screen.met and screen.figure == pytest.approx(-0.0001)


def test_window_screen_picks_the_binding_edges_in_either_order():
    modelled = [(0.925, 0.995, "tt_125", 0), (0.900, 0.980, "ss_m40", 3), (0.910, 0.990, "tt_27", 1)]
    for order in (modelled, modelled[::-1]):
        screen = sizing.window_screen(None, order)
        assert screen.figure == pytest.approx(0.980 - 0.925 - 0.006)
        assert screen.where == "q_start 0.9250 at tt_125 lcode 0, stable_to 0.9800 at ss_m40 lcode 3"


def test_window_screen_without_a_q_edge_fails():
    spec = load_spec(SPEC)
    screen = sizing.window_screen(spec, [(0.92, 0.98, "tt_27", 0), (None, 0.97, "ss_m40", 3)])
    assert not screen.met
    assert screen.line().startswith("window budget, modelled: peak Q never reaches 10 below the stable edge")


def test_missed_window_accepted_keeps_the_middle():
    edges = [edge("tt_27", 0, 0.92, 0.98)]
    top, _, _, low, high = top_code(edges, Spread(0.02, 0.02, 0.0, 0.0, "samples.toml"), accept_window_miss=True)
    assert high < low
    assert top == pytest.approx(0.95)


def test_top_code_refuses_no_edges():
    with pytest.raises(SizingError, match="no window"):
        top_code([], NO_SPREAD)


def test_window_edges_from_a_grid():
    # Q reaches 10 half way from 0.905 to 0.910, and Re(Zin) reaches zero half way from 0.915 to 0.920
    ratios = [0.900, 0.905, 0.910, 0.915, 0.920]
    states = [state(400, 8), state(300, 9), state(200, 11), state(100, 14), state(-100, 0)]
    q_start, stable = edges_from_states(ratios, states, 10, "case")
    assert (q_start, stable) == pytest.approx((0.9075, 0.9175))


def test_stable_edge_at_a_capacitive_failure_is_the_last_pass():
    states = [state(300, 8), state(100, 12), state(0, capacitive=True)]
    assert edges_from_states([1.000, 1.005, 1.010], states, 10, "case")[1] == pytest.approx(1.005)


@pytest.mark.parametrize("states, words", [
    ([state(300, 8), state(200, 12), state(100, 15)], "lies above the grid"),
    ([state(300, 8), state(200, 9), state(-1, 0)], "stays below 10"),
    ([state(300, 11), state(200, 12), state(-1, 0)], "start the grid lower"),
])
def test_window_off_the_grid_fails(states, words):
    with pytest.raises(SizingError, match=words):
        edges_from_states([1.0, 1.005, 1.01], states, 10, "case")


@pytest.mark.parametrize("side, start_shift, stop_shift", [
    ("below", -sizing.SEARCH_BELOW, 0.0),
    ("above", 0.0, sizing.SEARCH_ABOVE),
])
def test_grid_moves_out_on_the_side_of_the_missing_edge(monkeypatch, side, start_shift, stop_shift):
    grids = []

    def first_off(design, corner, lcode, ratios, q_target, folder):
        grids.append(ratios)
        if len(grids) == 1:
            raise sizing.OffGrid(f"case: an edge lies {side} the grid", side)
        return 0.9, 0.98

    monkeypatch.setattr(sizing, "grid_window", first_off)
    assert sizing.simulated_window(None, None, 0, 0.95, 1.0, 10, "folder") == (0.9, 0.98)
    assert grids[1][0] == pytest.approx(grids[0][0] + start_shift)
    assert grids[1][-1] == pytest.approx(grids[0][-1] + stop_shift, abs=1.01 * sizing.SEARCH_STEP)


def test_grid_moves_out_a_counted_number_of_times(monkeypatch):
    calls = []

    def always_below(design, corner, lcode, ratios, q_target, folder):
        calls.append(ratios)
        raise sizing.OffGrid("case: start the grid lower", "below")

    monkeypatch.setattr(sizing, "grid_window", always_below)
    with pytest.raises(SizingError, match="start the grid lower, after the grid moved out 3 times"):
        sizing.simulated_window(None, None, 0, 0.95, 1.0, 10, "folder")
    assert len(calls) == sizing.SEARCH_WIDENINGS + 1


# SAMPLES FILE

SAMPLED = [edge("fs_m40", 0, 0.910, 0.985), edge("fs_m40", 3, 0.905, 0.978), edge("sf_125", 0, 0.925, 0.995)]


def samples_file(tmp_path, design, runs, key=None):
    lines = [f'key = "{key or sizing.sample_key(design)}"']
    for corner, lcode, q_starts, stables in runs:
        lines += ["[[run]]", f'corner = "{corner}"', f"lcode = {lcode}", f"q_start = {q_starts}",
                  f"stable_to = {stables}"]
    path = tmp_path / "samples.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_spread_from_samples_against_hand_figures(tmp_path):
    design = load_design(DESIGN)
    path = samples_file(tmp_path, design, [("fs_m40", 3, [0.91, 0.93], [0.97, 0.98]),
                                           ("sf_125", 0, [0.92, 0.94, 0.96], [0.99, 0.99, 0.99])])
    spread = sizing.read_spread(path, design, SAMPLED)
    # sd of (0.92, 0.94, 0.96) is 0.02 and of (0.97, 0.98) is 0.00707; the shifts are 0.94 - 0.925 = 0.015 for
    # q_start, and 0.975 - 0.978 = -0.003 and 0.99 - 0.995 = -0.005 for stable_to, each the worse for the window
    assert (spread.q_sigma, spread.stable_sigma) == pytest.approx((0.02, 0.0070711), abs=1e-6)
    assert (spread.q_shift, spread.stable_shift) == pytest.approx((0.015, -0.005))


@pytest.mark.parametrize("runs, key, words", [
    ([("fs_m40", 3, [0.91, 0.93], [0.97, 0.98])], None, "no samples at sf_125"),
    ([("fs_m40", 3, [0.91, 0.93], [0.97, 0.98]), ("sf_125", 0, [0.9], [0.99])], None, "two or more"),
    ([("fs_m40", 3, [0.91, "nan"], [0.97, 0.98]), ("sf_125", 0, [0.9, 0.91], [0.99, 0.99])], None, "finite"),
    ([("tt_27", 0, [0.91, 0.92], [0.97, 0.98])], None, "not a corner and IL code"),
    ([("fs_m40", 3, [0.91, 0.93], [0.97, 0.98])], "0123", "drawn for another core"),
])
def test_samples_file_refuses(tmp_path, runs, key, words):
    design = load_design(DESIGN)
    path = samples_file(tmp_path, design, [(c, l, str(q).replace("'nan'", "nan"), s) for c, l, q, s in runs], key)
    with pytest.raises(SizingError, match=words):
        sizing.read_spread(path, design, SAMPLED)


def test_samples_file_missing_or_garbled(tmp_path):
    design = load_design(DESIGN)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[run]\n")
    with pytest.raises(SizingError, match="no such samples file"):
        sizing.read_spread(tmp_path / "missing.toml", design, SAMPLED)
    with pytest.raises(SizingError, match="cannot be read"):
        sizing.read_spread(garbled, design, SAMPLED)


def test_least_of_unequal_values_in_either_order():
    values = [(4.2, "tt_27"), (3.1, "fs_m40")]
    for order in (values, values[::-1]):
        assert sizing._least(order) == (3.1, "fs_m40")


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


def test_m1_fingers_are_the_fewest_that_hold_tail_up(typical):
    spec, tables, _ = typical
    corner = spec.corners[0]
    fingers = sizing.m1_fingers(tables, spec.corners, corner, 1.45)
    table = find(tables, "m1", corner.name)
    weak = table.data["gm_over_id"][0]
    design = sizing.rule_design(1.45, fingers)
    assert lookup(table, 1.45e-6 / design.devices["m1"].width)["gm_over_id"] >= sizing.M1_EFFICIENCY * weak
    assert sizing.mt_saturation(design, tables, spec.corners, 1.0)[0] >= sizing.MT_SATURATION_UT
    if fingers > 1:
        fewer = sizing.rule_design(1.45, fingers - 1)
        low = lookup(table, 1.45e-6 / fewer.devices["m1"].width)["gm_over_id"] < sizing.M1_EFFICIENCY * weak
        assert low or sizing.mt_saturation(fewer, tables, spec.corners, 1.0)[0] < sizing.MT_SATURATION_UT


def test_m1_follows_m3_and_m2(typical):
    design = sizing.rule_design(1.45, 3)
    m1, m3, m2 = (design.devices[key] for key in ("m1", "m3", "m2"))
    assert (m1.units, m1.fingers) == (2, 3)
    assert (m3.units, m3.fingers) == (1, 6)
    assert m2 == m1


def test_saturation_in_ut_against_a_hand_figure(typical):
    spec, tables, _ = typical
    design = load_design(DESIGN)
    ratio, corner, lcode, tail = sizing.mt_saturation(design, tables, spec.corners, 1.0)
    # UT at 27 C is 25.87 mV
    assert ratio == pytest.approx(tail / 0.025865, rel=1e-3)


def test_committed_design_meets_every_budget_at_tt_27(typical):
    spec, tables, mims = typical
    design = load_design(DESIGN)
    lines = sizing.check(sizing.final_budgets(spec, design, tables, mims))
    assert len(lines) == 8


SPEC_LIMITS = {"current budget": "current_ua", "Q budget, peak Q at the top code": "q_peak",
               "self-resonance budget": "srf_mhz", "area budget, the core's gates and MiM": "area_um2"}
RULE_LIMITS = {"headroom budget, ML and MP overdrive 2 ID/gm": ("SINK_OVERDRIVE_V", 1),
               "headroom budget, V(tail)/UT": ("MT_SATURATION_UT", 1), "C1 budget": ("C1_BUDGET_F", 1e-15),
               "self-resonance guard at the coldest corners": ("COLD_RESONANCE_FACTOR", None)}


@pytest.mark.parametrize("name", [*SPEC_LIMITS, *RULE_LIMITS])
def test_each_budget_just_past_its_limit_refuses(typical, monkeypatch, name):
    spec, tables, mims = typical
    design = load_design(DESIGN)
    budget = next(found for found in sizing.final_budgets(spec, design, tables, mims) if found.name == name)
    assert budget.met
    past = budget.figure * (0.999 if budget.greatest else 1.001)
    if name in SPEC_LIMITS:
        spec = dataclasses.replace(spec, **{SPEC_LIMITS[name]: past})
    else:
        constant, scale = RULE_LIMITS[name]
        monkeypatch.setattr(sizing, constant, past * scale if scale else past / spec.srf_mhz)
    with pytest.raises(SizingError, match=f"^{re.escape(name)}.*missed"):
        sizing.check(sizing.final_budgets(spec, design, tables, mims))


def test_q_budget_from_the_simulated_edges_just_past_and_inside(typical):
    spec, tables, mims = typical
    design = load_design(DESIGN)
    top = design.trim.top_ratio
    edges = [edge("tt_27", 0, top - 0.0001, 0.99), edge("tt_27", 3, top - 0.02, 0.98)]
    for order in (edges, edges[::-1]):
        budget = sizing.final_budgets(spec, design, tables, mims, order)[2]
        assert budget.line() == "Q budget, top code over the greatest simulated q_start: 0.0001 at tt_27 lcode 0, at least 0"
    past = [edge("tt_27", 0, top + 0.0001, 0.99), edge("tt_27", 3, top - 0.02, 0.98)]
    with pytest.raises(SizingError, match="^Q budget, top code over the greatest simulated q_start: -0.0001 .*missed"):
        sizing.check(sizing.final_budgets(spec, design, tables, mims, past))


def test_unmeetable_spec_is_refused_before_any_simulation(tmp_path, monkeypatch):
    # A 4 uA budget cannot carry the core at any IL that reaches 400 uH with a drawable MiM
    spec = load_spec(PROJECT_ROOT / "tests" / "cases" / "dai_low_current.toml")
    monkeypatch.setattr(sizing, "run_settings", refuse_simulation)
    with pytest.raises(SizingError, match="current budget"):
        sizing.size(spec, tmp_path / "dai", workers=3, progress=None, provisional=True)


def test_too_narrow_window_is_refused_before_any_simulation(tmp_path, monkeypatch):
    # Q of 40 leaves no modelled window under the stable edge at any IL within the budget
    spec = load_spec(PROJECT_ROOT / "tests" / "cases" / "dai_high_q.toml")
    monkeypatch.setattr(sizing, "run_settings", refuse_simulation)
    with pytest.raises(SizingError, match="window budget"):
        sizing.size(spec, tmp_path / "dai", workers=3, progress=None, provisional=True)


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


def cached_window(tmp_path, text, monkeypatch):
    design = load_design(DESIGN)
    corner = Corner("tt_27", "tt", 1.8, 27)
    ratios = sizing.search_grid(0.92, 0.98)
    path = tmp_path / "cache" / f"{sizing._search_key(design, corner, 0, ratios)}.json"
    path.parent.mkdir()
    path.write_text(text)
    monkeypatch.setattr(sizing, "run_settings", refuse_simulation)
    return sizing.simulated_window(design, corner, 0, 0.92, 0.98, 10.0, tmp_path)


def test_search_reads_its_cache(tmp_path, monkeypatch):
    text = '{"q_target": 10.0, "q_start": 0.9312, "stable_to": 0.9856}'
    assert cached_window(tmp_path, text, monkeypatch) == pytest.approx((0.9312, 0.9856))


@pytest.mark.parametrize("text", ['{"q_target": 10.0, "q_start": "nan", "stable_to": 0.98}',
                                  '{"q_target": 10.0, "q_start": null, "stable_to": 0.98}',
                                  '{"q_target": 12.0, "q_start": 0.93, "stable_to": 0.98}', "{", '{"other": 1}'])
def test_garbled_or_stale_search_cache_is_simulated_again(tmp_path, monkeypatch, text):
    with pytest.raises(Simulated):
        cached_window(tmp_path, text, monkeypatch)


def test_search_grid_spans_the_modelled_window():
    ratios = sizing.search_grid(0.92, 0.98)
    assert ratios[0] <= 0.92 - sizing.SEARCH_BELOW + 1e-9 and ratios[-1] >= 0.98 + sizing.SEARCH_ABOVE - sizing.SEARCH_STEP
    assert all(b - a == pytest.approx(sizing.SEARCH_STEP) for a, b in zip(ratios, ratios[1:]))


# WORST CORNER

def test_worst_of_a_greatest_allowed_budget_in_either_order():
    values = [(17.4, "tt_125"), (18.1, "ff_125")]
    for order in (values, values[::-1]):
        assert sizing._worst(order, True) == (18.1, "ff_125")


def test_worst_of_a_least_allowed_budget_in_either_order():
    values = [(10.86, "sf_m40"), (11.5, "tt_27")]
    for order in (values, values[::-1]):
        assert sizing._worst(order, False) == (10.86, "sf_m40")


# BIAS RESISTORS

def bias_lines():
    return dict(xhigh=Line(-213.0, 7376.0), high=Line(963.0, 995.0))


def test_branch_target_against_hand_figure():
    # By hand: IL of 1.5 uA in 8 ML units per side is 0.1875 uA a unit, which 3 legs of an eighth of a branch give
    design = load_design(DESIGN)
    expected = design.il_ua * 1e-6 / design.devices["ml"].units / sizing.BASE_LEGS * sizing.BIAS_UNITS["mp"].units
    assert sizing.branch_target(design) == pytest.approx(expected, rel=1e-12)
    assert sizing.branch_target(dataclasses.replace(design, il_ua=1.5)) == pytest.approx(0.5e-6, rel=1e-12)


def test_bias_resistors_on_the_grid():
    # Each of the five segments has its 963 ohm of heads, so the pair adds to the series value to the grid's
    # 0.01 um of each length
    lines = bias_lines()
    xhigh, segments, segment = sizing.bias_resistors(lines, 110e3)
    total = lines["xhigh"].ohms(xhigh) + segments * lines["high"].ohms(segment)

    assert segments == 5
    assert total == pytest.approx(110e3, abs=0.005 * 7376 + 5 * 0.005 * 995)
    for length in (xhigh, segment):
        assert length == pytest.approx(round(length / 0.01) * 0.01, abs=1e-9)
    assert segment <= sizing.SEGMENT_L


@pytest.mark.parametrize("ohms, words", [
    (5e3, "under the kit's least length of 0.5 um"),
    (400e3, "more than 12"),
])
def test_bias_resistors_refused(ohms, words):
    with pytest.raises(SizingError, match=re.escape(words)):
        sizing.bias_resistors(bias_lines(), ohms)


class FakePoint:
    def __init__(self, iref):
        self.iref = iref


@pytest.mark.parametrize("first, tries", [(1.0019, 1), (0.9981, 1), (1.0021, 2), (0.9979, 2)])
def test_size_bias_tolerance(monkeypatch, tmp_path, first, tries):
    # The first simulation lands at first times the target; the second always on it
    design = load_design(DESIGN)
    target = sizing.branch_target(design)
    currents = iter([first * target, target])
    calls = []
    monkeypatch.setattr(sizing, "resistor_lines", lambda *args, **kwargs: bias_lines())
    monkeypatch.setattr(sizing, "run_point", lambda *args, **kwargs: calls.append(args) or FakePoint(next(currents)))

    bias, current = sizing.size_bias(design, load_spec(SPEC).corners[0], tmp_path, progress=open("/dev/null", "w"))
    assert len(calls) == tries
    assert current == (first * target if tries == 1 else target)


def test_size_bias_gives_up(monkeypatch, tmp_path):
    design = load_design(DESIGN)
    target = sizing.branch_target(design)
    monkeypatch.setattr(sizing, "resistor_lines", lambda *args, **kwargs: bias_lines())
    monkeypatch.setattr(sizing, "run_point", lambda *args, **kwargs: FakePoint(1.01 * target))

    with pytest.raises(SizingError, match="did not bring the branch current within 0.2% .* in 4 simulations"):
        sizing.size_bias(design, load_spec(SPEC).corners[0], tmp_path, progress=open("/dev/null", "w"))


# TRIM DIODE

@pytest.mark.parametrize("step, top, expected", [
    (0.01, 0.98, (100, 2)),
    (0.01, 1.0, (100, 0)),
    (0.015, 0.98, "not whole units of the trim diode"),
    (0.01, 0.985, "not whole units of the trim diode"),
    (0.01, 1.01, "lies above 1"),
])
def test_trim_diode_units(step, top, expected):
    design = dataclasses.replace(load_design(DESIGN), trim=Trim(top, step))
    if isinstance(expected, tuple):
        assert sizing.trim_diode_units(design) == expected
        return
    with pytest.raises(SizingError, match=re.escape(expected)):
        sizing.trim_diode_units(design)


@pytest.mark.parametrize("ratio, refused", [(0.49, True), (0.51, False), (2.01, True), (1.99, False)])
def test_size_bias_refuses_a_far_operating_point(monkeypatch, tmp_path, ratio, refused):
    # An op that lands off the running cell gives a current far from the target, which must not scale R
    design = load_design(DESIGN)
    target = sizing.branch_target(design)
    currents = iter([ratio * target, target])
    monkeypatch.setattr(sizing, "resistor_lines", lambda *args, **kwargs: bias_lines())
    monkeypatch.setattr(sizing, "run_point", lambda *args, **kwargs: FakePoint(next(currents)))
    progress = open("/dev/null", "w")

    if refused:
        with pytest.raises(SizingError, match="too far to scale the resistors by"):
            sizing.size_bias(design, load_spec(SPEC).corners[0], tmp_path, progress=progress)
    else:
        assert sizing.size_bias(design, load_spec(SPEC).corners[0], tmp_path, progress=progress)[1] == target


def test_bias_resistors_where_the_segment_count_swaps():
    # By hand with these lines: at 124.9 kohm R2 is 100.13 um in five segments, which needs six, and 99.33 um in
    # six, which needs five; the larger count is taken
    lines = bias_lines()
    xhigh, segments, segment = sizing.bias_resistors(lines, 124.9e3)

    assert segments == 6
    assert segment == pytest.approx(16.55)
    assert lines["xhigh"].ohms(xhigh) + 6 * lines["high"].ohms(segment) == pytest.approx(124.9e3, rel=1e-3)
