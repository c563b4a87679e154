import dataclasses
import re
from collections import Counter

import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.bias import PORTS, bias_groups, load_bias
from dawn_gyrator.bias_layout import PNP_PITCH, build_bias_layout, plan_layout, write_tcl
from dawn_gyrator.cli import main
from dawn_gyrator.primitives import LayoutError
from gds_shapes import top_cell_labels

DESIGN = PROJECT_ROOT / "specs" / "dai_bias.design.toml"
CASES = PROJECT_ROOT / "tests" / "cases"

# A placement comment names the instances that the next getcell or gencell draws
PLACEMENT = re.compile(r"^\s*# (.+)\n\s*box values .+\n\s*(?:getcell \$cell\d+ child 0 0|magic::gencell \S+ (\S+))$",
                       re.MULTILINE)


@pytest.fixture(scope="module")
def design():
    return load_bias(DESIGN)


def test_every_instance_is_placed_once(design, tmp_path):
    tcl = write_tcl(design, tmp_path).read_text()
    placements = PLACEMENT.findall(tcl)
    placed = [name for names, _ in placements for name in names.split() if name != "dummy"]
    expected = Counter(device["name"] for group in bias_groups(design) for device in group["devices"])
    assert Counter(placed) == expected
    assert all(instance == names for names, instance in placements if instance)
    drawn = re.findall(r"^\s*(?:getcell \$cell|magic::gencell sky130::)", tcl, re.MULTILINE)
    assert len(drawn) == len(placements)


def test_pnps_in_a_three_by_three_array_about_q1(design):
    corners = {name: (x, y) for device, x, y, name in plan_layout(design).fixed}
    assert len(corners) == 9
    xs = sorted({x for x, _ in corners.values()})
    ys = sorted({y for _, y in corners.values()})
    assert len(xs) == len(ys) == 3
    assert xs[1] - xs[0] == pytest.approx(PNP_PITCH) and xs[2] - xs[1] == pytest.approx(PNP_PITCH)
    assert ys[1] - ys[0] == pytest.approx(PNP_PITCH) and ys[2] - ys[1] == pytest.approx(PNP_PITCH)
    assert corners["Q1"] == (xs[1], ys[1])

    # The eight share Q1's centroid
    others = [corner for name, corner in corners.items() if name != "Q1"]
    assert sum(x for x, _ in others) / 8 == pytest.approx(xs[1])
    assert sum(y for _, y in others) / 8 == pytest.approx(ys[1])


def test_ports_are_labelled_on_metal3_in_order(design, tmp_path):
    tcl = write_tcl(design, tmp_path).read_text()
    assert re.findall(r"label (\w+) c metal3", tcl) == list(PORTS)


def test_magic_writes_the_gds(design, tmp_path):
    gds = build_bias_layout(design, tmp_path)
    assert gds == tmp_path / "dai_bias.gds"
    name, texts = top_cell_labels(gds)
    assert name == "dai_bias"
    assert sorted(texts) == sorted(PORTS)


def test_build_writes_both_layouts(tmp_path):
    assert main(["build", str(PROJECT_ROOT / "specs" / "dai.toml"), "--out", str(tmp_path),
                 "--design", str(PROJECT_ROOT / "specs" / "dai_core.design.toml")]) == 0
    assert (tmp_path / "dai_core" / "dai_core.gds").is_file()
    assert (tmp_path / "dai_bias" / "dai_bias.gds").is_file()


@pytest.mark.parametrize("case, words", [
    ("dai_bias_leak_fingers.design.toml", ("device.leak", "'fingers'")),
])
def test_design_the_layout_cannot_draw(tmp_path, case, words):
    with pytest.raises(LayoutError) as error:
        write_tcl(load_bias(CASES / case), tmp_path)
    for word in words:
        assert word in str(error.value)
    assert not (tmp_path / "dai_bias.tcl").exists()


@pytest.mark.parametrize("length, drawn", [(20.02, True), (20.03, False)])
def test_segment_beside_the_array(design, tmp_path, length, drawn):
    # The array is 19.58 um tall, less two heads of 2.28 um, and a segment may reach 5 um below it. A design file
    # holds segments of 20 um at most, so this case is built in place.
    longer = dataclasses.replace(design, segment_l=length)
    if drawn:
        write_tcl(longer, tmp_path)
        return
    with pytest.raises(LayoutError) as error:
        write_tcl(longer, tmp_path)
    for word in ("compensator", "'l' is 20.03 um", "3 x 3 PNP array", "20.02 um"):
        assert word in str(error.value)


@pytest.mark.parametrize("segments", [1, 2, 5, 6])
def test_resistor_chain_is_drawn_for_odd_and_even_segments(design, segments):
    # R1 hangs from the last segment's free head, which is the upper one after an odd count
    plan = plan_layout(dataclasses.replace(design, segments=segments))
    assert sorted(name for name in plan.names if name.startswith("R")) == sorted(
        ["R1"] + [f"R2_{index + 1}" for index in range(segments)])
