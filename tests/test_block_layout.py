import re
from collections import Counter
from dataclasses import replace

import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.bias import bias_groups, load_bias
from dawn_gyrator.block_layout import Placed, build_block_layout, check_clearance, plan_block, write_tcl
from dawn_gyrator.design import instance_groups, load_design
from dawn_gyrator.primitives import LayoutError, Plan
from dawn_gyrator.trim import BLOCK_PORTS, load_trim, trim_groups
from designs import resized
from gds_shapes import placed_instances, top_cell_labels

SPECS = PROJECT_ROOT / "specs"
CASES = PROJECT_ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def designs():
    core = load_design(SPECS / "dai_core.design.toml")
    return core, load_bias(SPECS / "dai_bias.design.toml"), load_trim(SPECS / "dai_trim.design.toml")


def test_every_instance_is_placed_once(designs, tmp_path):
    core, bias, trim = designs
    tcl = write_tcl(*designs, tmp_path).read_text()
    groups = instance_groups(core) + bias_groups(bias) + trim_groups(trim, core)
    expected = Counter(device["name"] for group in groups for device in group["devices"]
                       if device["kind"] != "pnp")
    assert placed_instances(tcl) == expected

    # The PNPs come as fixed cells, and each cell is placed once in the block
    assert len(re.findall(r"magic::gencell sky130::\S+ Q", tcl)) == 9
    assert re.findall(r"getcell (dai_\w+) child 0 0", tcl) == ["dai_core", "dai_bias", "dai_trim"]


def test_ports_are_labelled_on_metal3_in_order(designs):
    plan, _ = plan_block(*designs)
    assert [label[0] for label in plan.labels] == list(BLOCK_PORTS)
    painted = {shape[1:] for shape in plan.shapes if shape[0] == "metal3"}
    assert all(label[1:] in painted for label in plan.labels)


def test_magic_writes_the_gds(designs, tmp_path):
    gds = build_block_layout(*designs, tmp_path)
    assert gds == tmp_path / "dai.gds"
    name, texts = top_cell_labels(gds)
    assert name == "dai"
    assert sorted(texts) == sorted(BLOCK_PORTS)


def test_a_trim_cell_it_cannot_draw(designs, tmp_path):
    core, bias, trim = designs
    long = replace(core, devices=dict(core.devices, mt=replace(core.devices["mt"], l=30.0)))
    with pytest.raises(LayoutError, match="device.mt: the MTr row"):
        write_tcl(long, bias, trim, tmp_path)
    assert not (tmp_path / "dai.tcl").exists()


@pytest.mark.parametrize("fingers", [1, 2, 3, 4])
@pytest.mark.parametrize("side", [2.0, 4.0])
def test_resized_core_is_placed_and_routed(designs, tmp_path, fingers, side):
    core, bias, _ = designs
    core = resized(core, fingers, side)
    trim = load_trim(SPECS / "dai_trim.design.toml")
    tcl = write_tcl(core, bias, trim, tmp_path).read_text()
    groups = instance_groups(core) + bias_groups(bias) + trim_groups(trim, core)
    assert placed_instances(tcl) == Counter(device["name"] for group in groups for device in group["devices"]
                                            if device["kind"] != "pnp")


def test_supplies_of_the_bias_come_straight_down(designs):
    plan, _ = plan_block(*designs)
    for net in ("vdd", "vss"):
        long = [wire for wire in plan.wires if wire[:2] == (net, "metal4") and wire[5] - wire[3] > 10.0]
        assert long and all(wire[4] - wire[2] < 0.5 for wire in long)


# CLEARANCE

def cell(*wires, name="dai_trim", unnamed=()):
    plan = Plan()
    for net, layer, rect in wires:
        plan.wire(net, layer, *rect)
    for layer, rect in unnamed:
        plan.rect(layer, *rect)
    return Placed(name, plan, 0.0, 0.0)


def block(*wires):
    plan = Plan()
    for net, layer, rect in wires:
        plan.wire(net, layer, *rect)
    return plan


def test_crossing_wires_of_two_nets_fail():
    plan = block(("vdd", "metal4", (0.0, 0.0, 0.4, 10.0)), ("vss", "metal4", (-5.0, 4.0, 5.0, 4.4)))
    with pytest.raises(LayoutError, match="metal4 of vdd .* too close to the block's vss"):
        check_clearance(plan, [])


def test_crossing_wires_of_one_net_pass():
    check_clearance(block(("vdd", "metal4", (0.0, 0.0, 0.4, 10.0)), ("vdd", "metal4", (-5.0, 4.0, 5.0, 4.4))), [])


@pytest.mark.parametrize("gap, fails", [(0.29, True), (0.3, False)])
def test_spacing_between_block_wires(gap, fails):
    for first, second in (("vdd", "vss"), ("vss", "vdd")):
        plan = block((first, "metal3", (0.0, 0.0, 0.4, 10.0)), (second, "metal3", (0.4 + gap, 0.0, 0.8 + gap, 10.0)))
        if fails:
            with pytest.raises(LayoutError, match="too close"):
                check_clearance(plan, [])
        else:
            check_clearance(plan, [])


@pytest.mark.parametrize("gap, fails", [(0.13, True), (0.14, False)])
def test_spacing_to_a_cell_on_metal2(gap, fails):
    trim = cell(("vss", "metal2", (0.0, 0.0, 10.0, 0.32)))
    plan = block(("vdd", "metal2", (0.0, 0.32 + gap, 10.0, 0.64 + gap)))
    if fails:
        with pytest.raises(LayoutError, match="dai_trim's metal of vss"):
            check_clearance(plan, [trim])
    else:
        check_clearance(plan, [trim])


def test_landing_on_a_cell_wire_of_its_own_net_passes():
    trim = cell(("vdd", "metal2", (0.0, 0.0, 10.0, 0.32)), unnamed=[("metal2", (9.8, -0.04, 10.2, 0.36))])
    check_clearance(block(("vdd", "metal2", (10.0, 0.0, 14.0, 0.32))), [trim])


def test_cell_metal_of_no_known_net_fails():
    trim = cell(("vss", "metal3", (20.0, 0.0, 20.4, 10.0)), unnamed=[("metal3", (0.0, 0.0, 0.4, 0.4))])
    with pytest.raises(LayoutError, match="dai_trim's metal of no known net"):
        check_clearance(block(("vdd", "metal3", (0.5, 0.0, 0.9, 0.4))), [trim])


def test_iref_of_the_bias_is_tied_to_vdd():
    bias = cell(("iref", "metal3", (0.0, 0.0, 0.4, 10.0)), name="dai_bias")
    check_clearance(block(("vdd", "metal3", (0.0, 9.0, 0.4, 9.4))), [bias])
    with pytest.raises(LayoutError, match="dai_bias's metal of vdd"):
        check_clearance(block(("vss", "metal3", (0.0, 9.0, 0.4, 9.4))), [bias])


def test_cells_closer_than_their_gap_fail():
    left = cell(("vss", "metal1", (0.0, 0.0, 10.0, 10.0)), name="dai_core")
    right = cell(("vss", "metal1", (10.4, 0.0, 20.0, 10.0)), name="dai_bias")
    with pytest.raises(LayoutError, match="dai_core and dai_bias are closer than 0.5 um"):
        check_clearance(Plan(), [left, right])


def test_supply_lands_on_the_highest_track():
    low, high = ("vdd", "metal2", (0.0, 0.0, 12.0, 0.32)), ("vdd", "metal2", (0.0, 5.0, 9.0, 5.32))
    for order in ((low, high), (high, low)):
        assert cell(*order).track("vdd") == (5.16, 9.0)


def test_supply_without_a_track_fails():
    with pytest.raises(LayoutError, match="dai_trim has no met2 track on vss"):
        cell(("vdd", "metal2", (0.0, 0.0, 12.0, 0.32))).track("vss")
