import re
from collections import Counter
from dataclasses import replace

import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.design import load_design
from dawn_gyrator.primitives import LayoutError
from dawn_gyrator.trim import PORTS, load_trim, trim_groups
from dawn_gyrator.trim_layout import build_trim_layout, plan_layout, write_tcl
from gds_shapes import placed_instances, top_cell_labels

DESIGN = PROJECT_ROOT / "specs" / "dai_trim.design.toml"
CORE = PROJECT_ROOT / "specs" / "dai_core.design.toml"
CASES = PROJECT_ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def designs():
    core = load_design(CORE)
    return load_trim(DESIGN), core


def test_every_instance_is_placed_once(designs, tmp_path):
    tcl = write_tcl(*designs, tmp_path).read_text()
    expected = Counter(device["name"] for group in trim_groups(*designs) for device in group["devices"])
    assert placed_instances(tcl) == expected
    assert tcl.count("getcell ") == len(re.findall(r"^\s*# .+\n\s*box values .+\n\s*getcell ", tcl, re.MULTILINE))


def test_reference_stacks_have_a_dummy_at_each_end(designs):
    placements = [names for _, _, _, names in plan_layout(*designs).placements]
    for stack in ("MLr", "MQ", "MPr", "MPf", "MTr", "MF"):
        index = next(index for index, names in enumerate(placements) if names and names[0].startswith(stack + "_"))
        assert placements[index - 1] == [] and placements[index + 1] == [], stack


def test_ports_are_labelled_on_metal3_in_order(designs, tmp_path):
    tcl = write_tcl(*designs, tmp_path).read_text()
    assert re.findall(r"label (\w+) c metal3", tcl) == list(PORTS)


def test_magic_writes_the_gds(designs, tmp_path):
    gds = build_trim_layout(*designs, tmp_path)
    assert gds == tmp_path / "dai_trim.gds"
    name, texts = top_cell_labels(gds)
    assert name == "dai_trim"
    assert sorted(texts) == sorted(PORTS)


def test_a_core_whose_reference_row_it_cannot_draw(designs, tmp_path):
    trim, core = designs
    long = replace(core, devices=dict(core.devices, mt=replace(core.devices["mt"], l=30.0)))
    with pytest.raises(LayoutError, match="device.mt: the MTr row is .* wide and runs into the code logic"):
        write_tcl(trim, long, tmp_path)
    assert not (tmp_path / "dai_trim.tcl").exists()


@pytest.mark.parametrize("units, offset", [(100, 3), (99, 2), (99, 3), (100, 2)])
def test_odd_diode_and_step_counts_are_drawn(designs, tmp_path, units, offset):
    # A finger with no partner of its kind ends a row of its own, where its drain strip is the row's last
    trim, core = designs
    trim = replace(trim, trim_units=units, offset_units=offset)
    tcl = write_tcl(trim, core, tmp_path).read_text()
    expected = Counter(device["name"] for group in trim_groups(trim, core) for device in group["devices"])
    assert placed_instances(tcl) == expected
