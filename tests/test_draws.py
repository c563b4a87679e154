import math
import statistics
from types import SimpleNamespace

import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.cli import main
from dawn_gyrator.design import load_design
from dawn_gyrator.draws import GroupDraws, draws_table, group_draws, ratio_band, run_draws, seed_table
from dawn_gyrator.mismatch import MismatchError, map_instances

DESIGN = PROJECT_ROOT / "tests" / "cases" / "dai_core_hand.design.toml"
CASES = PROJECT_ROOT / "tests" / "cases"
EXTRACTED = (CASES / "dai_core_extracted.spice").read_text()
SPEC = str(PROJECT_ROOT / "specs" / "dai.toml")

# Made-up delvto of the four MT instances in mV, on a corner term of 1 mV
MT = ("X12", "X13", "X14", "X15")
NOMINAL_MV = (1, 1, 1, 1)
SEEDS_MV = {1: (2, 4, 0, 2), 2: (0, 0, 0, 0), 3: (1, 1, 3, -1)}


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


@pytest.fixture(scope="module")
def instances(design):
    return map_instances(EXTRACTED, design)


def made_up(instances, seeds=SEEDS_MV, nominal=NOMINAL_MV):
    """delvto in volts: the MT values above, and the corner term alone on every other instance."""
    mapped = [instance.name for instance in instances if not instance.dummy]

    def values(row):
        found = dict.fromkeys(mapped, nominal[0] * 1e-3)
        found.update({name: value * 1e-3 for name, value in zip(MT, row)})
        return found

    return values(nominal), {seed: values(row) for seed, row in seeds.items()}


def by_name(found):
    return {draws.group: draws for draws in found}


# ARITHMETIC

def test_draws_against_hand_figures(instances):
    nominal, drawn = made_up(instances)

    mt = by_name(group_draws(instances, nominal, drawn))["MT"]

    # Shifts after the 1 mV corner term: (1, 3, -1, 1), (-1, -1, -1, -1), (0, 0, 2, -2). The group means
    # 1, -1 and 0 have an sd of 1 mV. The twelve shifts sum to 0 and their squares to 24, so their sd is
    # sqrt(24/11) = 1.4771 mV. The kit's sigma for one 6/3 um nfet_01v8_lvt is 5.456/sqrt(18) = 1.2860 mV,
    # and 0.6430 mV for the mean of four.
    assert (mt.instances, mt.seeds, mt.model) == (4, 3, "nfet_01v8_lvt")
    assert mt.mean_sd_mv == pytest.approx(1.0, rel=1e-9)
    assert mt.instance_sd_mv == pytest.approx(1.4771, abs=1e-4)
    assert mt.instance_sigma_mv == pytest.approx(1.2860, abs=1e-4)
    assert mt.sigma_mv == pytest.approx(0.6430, abs=1e-4)
    assert mt.ratio == pytest.approx(1.5552, abs=1e-3)
    assert mt.instance_ratio == pytest.approx(1.1486, abs=1e-3)


def test_draws_of_the_other_groups_are_nil(instances):
    nominal, drawn = made_up(instances)

    found = group_draws(instances, nominal, drawn)

    assert [draws.group for draws in found] == ["M3a", "M3b", "M1a", "M1b", "M2a", "M2b", "MT", "MLa", "MLb",
                                                "MPa", "MPb"]
    assert all(draws.mean_sd_mv == 0 for draws in found if draws.group != "MT")


def test_corner_term_is_taken_off(instances):
    nominal, drawn = made_up(instances)
    lifted_nominal, lifted = made_up(instances, {seed: tuple(value + 7 for value in row)
                                                 for seed, row in SEEDS_MV.items()}, (8, 8, 8, 8))

    lifted_mt = by_name(group_draws(instances, lifted_nominal, lifted))["MT"]
    mt = by_name(group_draws(instances, nominal, drawn))["MT"]
    assert (lifted_mt.mean_sd_mv, lifted_mt.instance_sd_mv) == pytest.approx((mt.mean_sd_mv, mt.instance_sd_mv),
                                                                             rel=1e-9)


def test_shared_draws_stand_out_in_the_mean(instances):
    # Four instances that share one draw: shifts of 2, -2 and 0 mV on every instance. The means have an sd of
    # 2 mV, twice what four independent draws of the same instance sd would give, while the instance sd is
    # sqrt(32/11) = 1.7056 mV and its ratio near 1
    nominal, shared = made_up(instances, {1: (3, 3, 3, 3), 2: (-1, -1, -1, -1), 3: (1, 1, 1, 1)})

    mt = by_name(group_draws(instances, nominal, shared))["MT"]

    assert mt.mean_sd_mv == pytest.approx(2.0, rel=1e-9)
    assert mt.instance_sd_mv == pytest.approx(math.sqrt(32 / 11), rel=1e-9)
    assert mt.instance_ratio == pytest.approx(1.3263, abs=1e-3)
    assert mt.ratio == pytest.approx(3.1104, abs=1e-3)


def test_seed_order_does_not_matter(instances):
    nominal, drawn = made_up(instances)
    reversed_seeds = dict(reversed(list(drawn.items())))

    assert group_draws(instances, nominal, reversed_seeds) == group_draws(instances, nominal, drawn)
    assert seed_table(instances, nominal, reversed_seeds) == seed_table(instances, nominal, drawn)


def test_seed_table_rows(instances):
    nominal, drawn = made_up(instances)

    rows = seed_table(instances, nominal, drawn).splitlines()

    assert rows[0].split() == ["seed", "M3a", "M3b", "M1a", "M1b", "M2a", "M2b", "MT", "MLa", "MLb", "MPa", "MPb"]
    assert [float(row.split()[7]) for row in rows[1:]] == [1.0, -1.0, 0.0]


def test_table_lines(instances):
    nominal, drawn = made_up(instances)

    text = draws_table(group_draws(instances, nominal, drawn), nominal)

    mt = next(line for line in text.splitlines() if line.startswith("MT "))
    # Three seeds leave two degrees of freedom, whose 99% band runs from sqrt(0.01003/2) to sqrt(10.597/2)
    assert mt.split() == ["MT", "nfet_01v8_lvt", "4", "0.643", "1.000", "1.555", "yes", "1.286", "1.477", "1.149"]
    assert "band of the ratio at 99% for 3 seeds: 0.071 to 2.302" in text
    assert "nominal delvto taken off each draw: 1.0000 to 1.0000 mV" in text


# BAND

def test_band_against_chi_square_tables():
    # chi-square with 29 degrees of freedom: 13.121 at 0.5% and 52.336 at 99.5%
    low, high = ratio_band(29)

    assert low == pytest.approx(math.sqrt(13.121 / 29), abs=2e-4)
    assert high == pytest.approx(math.sqrt(52.336 / 29), abs=2e-4)


@pytest.mark.parametrize("mean_sd, inside", [(1.344, False), (1.342, True), (0.672, False), (0.674, True)])
def test_ratio_just_past_each_end_of_the_band(mean_sd, inside):
    draws = GroupDraws("M1a", "nfet_01v8_lvt", 2, 30, 1.0, mean_sd, 1.0, 1.0)

    assert draws.inside is inside


def test_band_needs_two_seeds():
    with pytest.raises(MismatchError, match="two seeds or more"):
        ratio_band(0)


# REFUSALS

def test_one_seed_is_refused(instances):
    nominal, drawn = made_up(instances)

    with pytest.raises(MismatchError, match="1 seed; an sd needs two or more"):
        group_draws(instances, nominal, {1: drawn[1]})


def test_missing_draw_is_named(instances):
    nominal, drawn = made_up(instances)
    del drawn[2]["X14"]

    with pytest.raises(MismatchError, match="seed 2: no delvto of X14"):
        group_draws(instances, nominal, drawn)


def test_garbled_draw_is_named(instances):
    nominal, drawn = made_up(instances)
    nominal["X0"] = float("nan")

    with pytest.raises(MismatchError, match="nominal: no delvto of X0"):
        group_draws(instances, nominal, drawn)


def test_unequal_sizes_in_a_group(design):
    text = EXTRACTED.replace("X13 vss iqn_ref tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6",
                             "X13 vss iqn_ref tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0.87 ps=6.29 w=5")
    instances = map_instances(text, design)
    nominal, drawn = made_up(instances)

    with pytest.raises(MismatchError, match="MT: its instances differ in model or size"):
        group_draws(instances, nominal, drawn)


def test_multiplied_instances_are_refused(design):
    instances = map_instances(EXTRACTED.replace("ps=2.58 w=1 l=0.35\nX1", "ps=2.58 w=1 l=0.35 mult=2\nX1"), design)
    nominal, drawn = made_up(instances)

    with pytest.raises(MismatchError, match="M2a: X0 has mult=2"):
        group_draws(instances, nominal, drawn)


def test_run_needs_two_seeds(design, tmp_path):
    corner = SimpleNamespace(name="tt_27", process="tt", temp=27, vdd=1.8)

    with pytest.raises(MismatchError, match="1 seed; an sd needs two or more"):
        run_draws(design, corner, 1, tmp_path, EXTRACTED)


@pytest.mark.parametrize("arguments, message", [
    (["draws", SPEC, "--corner", "tt_m40", "--samples", "1"], "an sd needs two or more"),
    (["draws", SPEC, "--corner", "nokit_27"], "no corner named 'nokit_27'"),
    (["draws", SPEC, "--corner", "tt_m40", "--core", "tests/cases/missing.spice"], "cannot be read"),
    (["draws", SPEC, "--corner", "tt_m40", "--core", "tests/cases/dai_core_unmatched.spice"],
     "X5 (nfet_01v8_lvt, drain inp, gate inn, source n2a, body inp) fits no device group"),
    (["draws", SPEC, "--corner", "tt_m40", "--design", "tests/cases/missing.design.toml"], "no such design file"),
    (["budget", SPEC, "--corner", "tt_m40", "--core", "tests/cases/dai_core_unmatched.spice"],
     "X5 (nfet_01v8_lvt, drain inp, gate inn, source n2a, body inp) fits no device group"),
])
def test_command_refuses_bad_input(arguments, message, capsys, tmp_path):
    assert main([*arguments, "--out", str(tmp_path)]) == 2
    assert message in capsys.readouterr().err


# SIMULATION

def test_kit_draws_on_the_hand_netlist(design, tmp_path):
    # Eight seeds of the 24 mapped instances, each shift over its own kit sigma, pool to an sd within a few
    # per cent of 1; a factor of sqrt(2) either way falls well outside
    corner = SimpleNamespace(name="tt_27", process="tt", temp=27, vdd=1.8)

    instances, nominal, drawn = run_draws(design, corner, 8, tmp_path, EXTRACTED, workers=3)

    found = by_name(group_draws(instances, nominal, drawn))
    mapped = [instance for instance in instances if not instance.dummy]
    assert len(mapped) == 24
    assert all(value == 0 for value in nominal.values())
    normalised = [(values[instance.name] - nominal[instance.name]) * 1e3 / found[instance.group].instance_sigma_mv
                  for values in drawn.values() for instance in mapped]
    assert 0.8 < statistics.pstdev(normalised) < 1.25
