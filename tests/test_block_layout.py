import re
from collections import Counter

import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.bias import bias_groups, load_bias
from dawn_gyrator.block_layout import build_block_layout, plan_block, write_tcl
from dawn_gyrator.design import instance_groups, load_design
from dawn_gyrator.primitives import LayoutError
from dawn_gyrator.trim import BLOCK_PORTS, load_trim, trim_groups
from gds_shapes import placed_instances, top_cell_labels

SPECS = PROJECT_ROOT / "specs"
CASES = PROJECT_ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def designs():
    core = load_design(SPECS / "dai_core.design.toml")
    return core, load_bias(SPECS / "dai_bias.design.toml"), load_trim(SPECS / "dai_trim.design.toml", core)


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
    core, bias, _ = designs
    with pytest.raises(LayoutError, match="device.trim: 28 units"):
        write_tcl(core, bias, load_trim(CASES / "dai_trim_unpaired.design.toml"), tmp_path)
    assert not (tmp_path / "dai.tcl").exists()
