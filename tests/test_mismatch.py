import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.design import load_design
from dawn_gyrator.mismatch import MismatchError, by_group, map_instances, offset_core
from dawn_gyrator.netlist import render_core
from dawn_gyrator.opmodel import GROUPS
from dawn_gyrator.window import Grid, Job, search

DESIGN = PROJECT_ROOT / "tests" / "cases" / "dai_core_hand.design.toml"
CASES = PROJECT_ROOT / "tests" / "cases"
EXTRACTED = (CASES / "dai_core_extracted.spice").read_text()
UNMATCHED = (CASES / "dai_core_unmatched.spice").read_text()

EXPECTED = {"M2a": ["X0", "X1"], "M2b": ["X2", "X3"], "M1a": ["X4", "X5"], "M1b": ["X6", "X7"],
            "M3a": ["X8", "X9"], "M3b": ["X10", "X11"], "MT": ["X12", "X13", "X14", "X15"],
            "MLa": ["X16", "X17"], "MLb": ["X18", "X19"], "MPa": ["X20", "X21"], "MPb": ["X22", "X23"]}


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


# GROUPS

def test_extracted_instances_map_to_their_groups(design):
    found = by_group(map_instances(EXTRACTED, design))

    assert list(found) == [group.name for group in GROUPS]
    assert {group: [instance.name for instance in members] for group, members in found.items()} == EXPECTED


def test_swapped_drain_and_source_keep_the_group(design):
    instances = {instance.name: instance for instance in map_instances(EXTRACTED, design)}

    assert (instances["X17"].drain, instances["X17"].source, instances["X17"].group) == ("vss", "inp", "MLa")
    assert (instances["X5"].drain, instances["X5"].source, instances["X5"].group) == ("inp", "n2a", "M1a")


def test_dummies_belong_to_no_group_and_capacitors_are_left_out(design):
    instances = map_instances(EXTRACTED, design)

    assert [instance.name for instance in instances if instance.dummy] == ["X24", "X25"]
    assert not {"X26", "X27"} & {instance.name for instance in instances}


def test_continuation_line_gives_the_size(design):
    x12 = next(instance for instance in map_instances(EXTRACTED, design) if instance.name == "X12")

    assert (x12.w, x12.l, x12.mult) == (6.0, 3.0, 1.0)


def test_schematic_instances_map_to_their_own_names(design):
    for instance in map_instances(render_core(design), design):
        assert instance.name[1:].split("_")[0] == instance.group


def test_instance_that_fits_no_group_is_named(design):
    with pytest.raises(MismatchError, match=r"X5 \(nfet_01v8_lvt, drain inp, gate inn, source n2a, body inp\) "
                                            r"fits no device group"):
        map_instances(UNMATCHED, design)


def test_group_without_instance(design):
    text = EXTRACTED.replace("X2 inn inp tail tail", "* X2").replace("X3 tail inp inn tail", "* X3")

    with pytest.raises(MismatchError, match="no instance of M2b"):
        map_instances(text, design)


def test_body_off_the_source_fits_no_group(design):
    text = EXTRACTED.replace("X4 n2a n2b inp inp", "X4 n2a n2b inp vss")

    with pytest.raises(MismatchError, match="X4 .* fits no device group"):
        map_instances(text, design)


def test_model_other_than_the_groups_fits_no_group(design):
    text = EXTRACTED.replace("X16 inp il_ref vss vss sky130_fd_pr__nfet_01v8 ",
                             "X16 inp il_ref vss vss sky130_fd_pr__nfet_01v8_lvt ")

    with pytest.raises(MismatchError, match="X16 .* fits no device group"):
        map_instances(text, design)


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "no .subckt dai_core"),
    (EXTRACTED.replace(".ends dai_core", ""), "has no .ends"),
    (EXTRACTED.replace("sky130_fd_pr__cap_mim_m3_1 l=3.6 w=3.6\nX27", "dai_mim l=3.6 w=3.6\nX27"),
     "X26 calls dai_mim, which is not a kit device"),
    (EXTRACTED.replace("X0 inp inn tail tail", "X0 inp inn tail"), "X0: a kit transistor needs four terminals, not 3"),
    (EXTRACTED.replace("ps=2.58 w=1 l=0.35\nX1", "ps=2.58 w=1u l=0.35\nX1"), "X0: w=1u is not a plain number"),
    (EXTRACTED.replace("ps=2.58 w=1 l=0.35\nX1", "ps=2.58 w=1 0.35\nX1"), "X0: cannot read '0.35'"),
    (EXTRACTED.replace("ps=2.58 w=1 l=0.35\nX1", "ps=2.58 w=1\nX1"), "X0: parameter l is missing"),
])
def test_garbled_netlist(design, text, message):
    with pytest.raises(MismatchError, match=message):
        map_instances(text, design)


# GATE OFFSETS

@pytest.mark.parametrize("offsets", [{"M1a": 5e-3}, {"MLb": -5e-3}, {"M3b": 2e-3, "MPa": -1e-3}])
def test_offset_rewrite_on_the_schematic_is_the_schematic_offset(design, offsets):
    assert offset_core(render_core(design), design, offsets) == render_core(design, offsets)


def test_offset_rewrite_moves_the_gates_of_swapped_instances(design):
    lines = offset_core(EXTRACTED, design, {"MLa": 5e-3}).splitlines()

    assert "X16 inp il_ref_mla vss vss sky130_fd_pr__nfet_01v8 ad=0.4843 pd=3.92 as=0.4843 ps=3.92 w=1.67 l=20" in lines
    assert "X17 vss il_ref_mla inp vss sky130_fd_pr__nfet_01v8 ad=0.4843 pd=3.92 as=0.4843 ps=3.92 w=1.67 l=20" in lines
    assert lines[-2:] == ["Voffset_mla il_ref il_ref_mla 0.005", ".ends dai_core"]
    assert sum("il_ref_mla" in line for line in lines) == 3
    assert [line.split()[0] for line in lines if " il_ref " in line and line.startswith("X")] == ["X18", "X19"]


def test_offset_rewrite_leaves_the_rest_alone(design):
    before = EXTRACTED.splitlines()
    after = offset_core(EXTRACTED, design, {"M1b": -2e-3}).splitlines()

    changed = [new for old, new in zip(before[:-1], after) if old != new]
    assert [line.split()[:3] for line in changed] == [["X6", "n2b", "n2a_m1b"], ["X7", "inn", "n2a_m1b"]]
    assert after[len(before) - 1:] == ["* VT offsets for the mismatch budget", "Voffset_m1b n2a n2a_m1b -0.002",
                                       ".ends dai_core"]


def test_reference_offsets_leave_the_netlist_alone(design):
    assert offset_core(EXTRACTED, design, {"MLr": 5e-3, "MPr": -5e-3}) == EXTRACTED


def test_offset_on_an_unknown_group(design):
    with pytest.raises(MismatchError, match="no device group named M9"):
        offset_core(EXTRACTED, design, {"M9": 1e-3})


def test_offset_net_already_in_use(design):
    text = EXTRACTED.replace("C2 tail vss 0.8f", "C2 tail n2b_m1a 0.8f")

    with pytest.raises(MismatchError, match="net n2b_m1a, meant for the offset of M1a, is already in the netlist"):
        offset_core(text, design, {"M1a": 1e-3})


def test_offset_on_an_unmatched_netlist(design):
    with pytest.raises(MismatchError, match="X5 .* fits no device group"):
        offset_core(UNMATCHED, design, {"M1a": 1e-3})


def test_search_refuses_offsets_on_an_unmatched_netlist_before_running(design, tmp_path):
    jobs = [Job("nominal", "tt", 27), Job("m1a_plus", "tt", 27, offsets={"M1a": 1e-3})]

    with pytest.raises(MismatchError, match="X5 .* fits no device group"):
        search(design, jobs, Grid(0.9, 1.0, 0.01), tmp_path, core=UNMATCHED, progress=None)
    assert not any(tmp_path.iterdir())
