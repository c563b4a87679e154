import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from dawn_gyrator import layout
from dawn_gyrator.design import PORTS, DesignError, instance_groups, load_design
from dawn_gyrator.layout import LayoutError, build_layout, write_tcl
from dawn_gyrator.primitives import RING_WIDTH, run_magic
from designs import resized
from gds_shapes import top_cell_labels

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "specs" / "dai_core.design.toml"
CASES = ROOT / "tests" / "cases"

PLACEMENT = re.compile(r"^\s*# (.+)\n\s*box values .+\n\s*getcell \$cell\d+ child 0 0$", re.MULTILINE)


def placed(tcl):
    return [name for names in PLACEMENT.findall(tcl) for name in names.split() if name != "dummy"]


def test_every_instance_is_placed_once(tmp_path):
    design = load_design(DESIGN)
    tcl = write_tcl(design, tmp_path).read_text()
    expected = Counter(device["name"] for group in instance_groups(design) for device in group["devices"])
    assert Counter(placed(tcl)) == expected
    assert tcl.count("getcell ") == len(PLACEMENT.findall(tcl))


def test_two_dummies_per_mirrored_group(tmp_path):
    tcl = write_tcl(load_design(DESIGN), tmp_path).read_text()
    dummies = [names for names in PLACEMENT.findall(tcl) if names == "dummy"]

    # Two for each mirrored group: M2, MT, ML and MP
    assert len(dummies) == 8


def test_ports_are_labelled_on_metal(tmp_path):
    tcl = write_tcl(load_design(DESIGN), tmp_path).read_text()
    assert sorted(re.findall(r"label (\w+) c metal3", tcl)) == sorted(PORTS)


@pytest.mark.parametrize("case, words", [
    ("dai_core_odd_m1.design.toml", ("device.m1", "'units'")),
    ("dai_core_odd_ml.design.toml", ("device.ml", "'units'")),
    ("dai_core_four_ml.design.toml", ("device.ml", "'units'", "9 rows")),
    ("dai_core_pfet_m2.design.toml", ("device.m2", "'model'", "nfet")),
])
def test_design_the_layout_cannot_draw(tmp_path, case, words):
    with pytest.raises(LayoutError) as error:
        write_tcl(load_design(CASES / case), tmp_path)
    for word in words:
        assert word in str(error.value)


def test_design_with_a_missing_field(tmp_path):
    with pytest.raises(DesignError, match=r"mim: field 'l' is missing"):
        write_tcl(load_design(CASES / "dai_core_no_mim_l.design.toml"), tmp_path)


def test_magic_writes_the_gds(tmp_path):
    gds = build_layout(load_design(DESIGN), tmp_path)
    assert gds == tmp_path / "dai_core.gds"
    name, texts = top_cell_labels(gds)
    assert name == "dai_core"
    assert set(texts) == set(PORTS)


def test_missing_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayoutError, match="PDK_ROOT is not set"):
        build_layout(load_design(DESIGN), tmp_path)


def test_missing_magic(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LayoutError, match="magic is not on PATH"):
        build_layout(load_design(DESIGN), tmp_path)


def test_magic_failure(tmp_path, monkeypatch):
    real = layout.render_tcl

    # Deliberate test bug: the script stops with a Tcl error before it writes the GDS.
    def broken(design):
        return real(design).replace("gds write dai_core.gds", "error {deliberate test bug}")

    monkeypatch.setattr(layout, "render_tcl", broken)
    with pytest.raises(LayoutError, match="magic failed .* exit code 1"):
        build_layout(load_design(DESIGN), tmp_path)
    assert not (tmp_path / "dai_core.gds").exists()


def test_generator_geometry(tmp_path):
    design = load_design(DESIGN)
    slots = [slot for slot, _ in layout.island_row(design)]
    slots += [slot for row in layout.device_rows(design) for slot in row.slots]
    fets = sorted({slot.fet for slot in slots}, key=repr)
    lines = ["drc off", "load probe"]
    for index, fet in enumerate(fets):
        lines += [f"set cell [magic::gencell_makecell sky130::sky130_fd_pr__{fet.model} {fet.parameters()}]",
                  f"box values {index * 40}um 0 {index * 40}um 0", "getcell $cell child 0 0"]
    (tmp_path / "probe.tcl").write_text("\n".join(lines + ["gds write probe.gds", "quit -noprompt", ""]))
    run_magic(tmp_path / "probe.tcl", tmp_path)

    probe = db.Layout()
    probe.read(str(tmp_path / "probe.gds"))
    metal = db.Region(probe.top_cell().begin_shapes_rec(probe.layer(68, 20))).merged()

    def covered(x0, y0, x1, y1):
        return (db.Region(db.DBox(x0, y0, x1, y1).to_itype(probe.dbu)) - metal).is_empty()

    for index, fet in enumerate(fets):
        for x in fet.strips():
            assert covered(index * 40 + x - 0.1, fet.channel_bottom, index * 40 + x + 0.1, fet.channel_top), fet
        for x in fet.gates():
            assert covered(index * 40 + x - 0.1, fet.pad_top - 0.23, index * 40 + x + 0.1, fet.pad_top), fet
            assert not covered(index * 40 + x - 0.1, fet.pad_top, index * 40 + x + 0.1, fet.pad_top + 0.01), fet


def test_strap_keeps_clear_of_the_straps_placed():
    level = layout._strap_level([(-10.0, 0.0), (-6.0, -2.0)], [-4.0])
    assert -6.0 <= level <= -2.0
    assert abs(level + 4.0) >= layout.STRAP_SEPARATION


def test_strap_without_room_fails():
    with pytest.raises(LayoutError, match="no room for a strap"):
        layout._strap_level([(-4.5, -3.5), (-4.5, -3.5)], [-4.0])


def test_core_nets_have_no_spine(tmp_path):
    plan = layout.plan_layout(load_design(DESIGN))
    spines = [shape for shape in plan.shapes if shape[0] == "metal3" and shape[4] - shape[2] > 10.0]
    core_right = max(shape[3] for shape in plan.shapes if shape[0] == "dnwell")
    assert spines and all(shape[1] > core_right for shape in spines)


def test_m2_row_is_a_b_b_a_with_end_dummies_on_tail():
    design = load_design(DESIGN)
    rows = [row for row in layout.device_rows(design) if row.kind == "island"]
    assert len(rows) == 1 and rows[0].body == "tail"
    groups = [slot.names[0].split("_")[0] if slot.names else "dummy" for slot in rows[0].slots]
    assert groups == ["dummy", "M2a", "M2b", "M2b", "M2a", "dummy"]
    assert [len(slot.names) for slot in rows[0].slots[1:-1]] == [design.devices["m2"].fingers] * 4


def test_m2_has_an_isolated_well_of_its_own():
    plan = layout.plan_layout(load_design(DESIGN))
    wells = [shape[1:] for shape in plan.shapes if shape[0] == "pwell"]
    (deep,) = [shape[1:] for shape in plan.shapes if shape[0] == "dnwell"]
    assert len(wells) == 7
    assert all(deep[0] < well[0] and deep[1] < well[1] and well[2] < deep[2] and well[3] < deep[3] for well in wells)
    for index, well in enumerate(wells):
        for other in wells[index + 1:]:
            assert well[2] < other[0] or other[2] < well[0] or well[3] < other[1] or other[3] < well[1]

    def holds(well, x, y):
        return well[0] < x < well[2] and well[1] < y < well[3]

    # The four M2 units and the row's two dummies, and nothing else
    m2 = [(x, y) for _, x, y, names in plan.placements if names and names[0].startswith("M2")]
    (home,) = [well for well in wells if any(holds(well, x, y) for x, y in m2)]
    inside = [names for _, x, y, names in plan.placements if holds(home, x, y)]
    assert sorted(name[:3] for names in inside for name in names[:1]) == ["M2a", "M2a", "M2b", "M2b"]
    assert inside.count([]) == 2


@pytest.mark.parametrize("fingers", [1, 2, 3, 4])
@pytest.mark.parametrize("side", [2.0, 4.0])
def test_resized_core_keeps_the_mim_inside_the_ring(fingers, side):
    plan = layout.plan_layout(resized(load_design(DESIGN), fingers, side))
    mim_top = max(wire[5] for wire in plan.wires if wire[0] in ("n2a", "n2b") and wire[1] == "metal3")
    ring_inside = max(shape[4] for shape in plan.shapes) - RING_WIDTH
    assert mim_top + layout.MIM_MARGIN <= ring_inside + 1e-9
