import klayout.db as db
import pytest

from dawn_gyrator.outline import OutlineError, draw, measure
from dawn_gyrator.primitives import Plan, build_cell, render_cell

UM = 1000


def box(x0, y0, x1, y1):
    return db.Box(x0 * UM, y0 * UM, x1 * UM, y1 * UM)


def hand_cell(path, overlap=False):
    """A 2 x 1 um device in a row cell twice, the row placed twice, and an array of two devices, inside an
    11 x 11 um frame; with overlap one more device half over the first."""
    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(66, 20)
    device = layout.create_cell("sky130_fd_pr__nfet_01v8_hand")
    device.shapes(layer).insert(box(0, 0, 2, 1))
    row = layout.create_cell("row")
    for x in (0, 3):
        row.insert(db.CellInstArray(device.cell_index(), db.Trans(x * UM, 0)))
    top = layout.create_cell("hand")
    top.shapes(layout.layer(235, 4)).insert(box(-1, -1, 10, 10))
    for y in (0, 5):
        top.insert(db.CellInstArray(row.cell_index(), db.Trans(0, y * UM)))
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(0, 8 * UM), db.Vector(3 * UM, 0), db.Vector(0, 0), 2, 1))
    if overlap:
        top.insert(db.CellInstArray(device.cell_index(), db.Trans(1 * UM, 0)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("overlap, devices, area", [(False, 6, 12.0), (True, 7, 13.0)])
def test_device_use_against_hand_count(tmp_path, overlap, devices, area):
    # By hand: six devices of 2 um2 apart, and a seventh that adds only the 1 um2 it does not share
    outline = measure(hand_cell(tmp_path / "hand.gds", overlap), "hand")

    assert (outline.width, outline.height) == pytest.approx((11.0, 11.0))
    assert outline.devices == devices
    assert outline.device_area == pytest.approx(area)
    assert outline.use == pytest.approx(area / 121)


def test_device_use_of_two_kit_resistors(tmp_path):
    # By hand: each generator cell without guard ring is 1.27 x 14.56 um, and the two stand 5 um apart
    plan = Plan()
    plan.place("sky130_fd_pr__res_high_po_0p35", "l 10 guard 0", 0, 0, ["R1"])
    plan.place("sky130_fd_pr__res_xhigh_po_0p35", "l 10 guard 0", 5, 0, ["R2"])
    gds = build_cell(render_cell(plan, "resistors", "tests", "hand"), "resistors", tmp_path)
    outline = measure(gds, "resistors")

    assert outline.devices == 2
    assert outline.area == pytest.approx(6.27 * 14.56, rel=1e-6)
    assert outline.use == pytest.approx(2 * 1.27 * 14.56 / (6.27 * 14.56), rel=1e-6)


@pytest.mark.parametrize("name, content, cell, words", [
    ("missing.gds", None, "hand", "no such layout"),
    ("garbled.gds", b"not a stream file", "hand", "cannot be read as GDS"),
    ("hand.gds", "hand", "other", "no cell other"),
])
def test_bad_layout_fails(tmp_path, name, content, cell, words):
    path = tmp_path / name
    if content == "hand":
        hand_cell(path)
    elif content is not None:
        path.write_bytes(content)
    with pytest.raises(OutlineError, match=words):
        measure(path, cell)


def test_picture_of_a_cell(tmp_path):
    png = draw(hand_cell(tmp_path / "hand.gds"), "hand", tmp_path / "hand.png", width=200)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_picture_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(OutlineError, match="PDK_ROOT is not set"):
        draw(hand_cell(tmp_path / "hand.gds"), "hand", tmp_path / "hand.png")
