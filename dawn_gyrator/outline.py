import os
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Kit devices come into our layouts as subcells whose names start so, from Magic's device generators
DEVICE_PREFIX = "sky130_fd_pr__"


class OutlineError(RuntimeError):
    pass


@dataclass(frozen=True)
class Outline:
    cell: str
    width: float
    height: float
    device_area: float
    devices: int

    @property
    def area(self):
        return self.width * self.height

    @property
    def use(self):
        """Device area over the cell's bounding box."""
        return self.device_area / self.area

    def line(self):
        return (f"{self.cell}: {self.width:.2f} x {self.height:.2f} um, {self.area:.1f} um2, {self.devices} kit device "
                f"cells on {100 * self.use:.1f}% of it")


def _top(path, cell):
    path = Path(path)
    if not path.is_file():
        raise OutlineError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise OutlineError(f"{path}: cannot be read as GDS ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise OutlineError(f"{path}: no cell {cell}")
    return layout, top


def _device_boxes(layout, cell, trans, boxes):
    """The outline of every kit device under cell, in the top cell's units."""
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        for index in range(instance.size()):
            placed = trans * _array_shift(instance, index) * instance.cplx_trans
            if child.name.startswith(DEVICE_PREFIX):
                boxes.append(child.bbox().transformed(placed))
            else:
                _device_boxes(layout, child, placed, boxes)


def _array_shift(instance, index):
    """The displacement of one member of an instance array, as a transformation."""
    if not instance.is_regular_array():
        return db.ICplxTrans()
    columns = max(instance.na, 1)
    column, row = index % columns, index // columns
    return db.ICplxTrans(instance.a * column + instance.b * row)


def measure(path, cell):
    """The cell's bounding box and the area that the union of its kit devices' outlines covers."""
    layout, top = _top(path, cell)
    box = top.bbox()
    if box.empty():
        raise OutlineError(f"{path}: cell {cell} is empty")
    boxes = []
    _device_boxes(layout, top, db.ICplxTrans(), boxes)
    region = db.Region()
    for device in boxes:
        region.insert(device)
    scale = layout.dbu
    return Outline(cell, box.width() * scale, box.height() * scale, region.merged().area() * scale ** 2, len(boxes))


# PICTURES

PICTURE_WIDTH = 800


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise OutlineError("PDK_ROOT is not set, so the kit's KLayout layer colours cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise OutlineError(f"{path}: no such layer properties file")
    return path


def draw(path, cell, png, width=PICTURE_WIDTH):
    """A PNG of the cell with every level of its hierarchy shown, in the kit's layer colours."""
    import klayout.lay as lay

    layout, top = _top(path, cell)
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view = lay.LayoutView()
    view.load_layout(str(path), True)
    view.load_layer_props(str(layer_properties()))
    view.active_cellview().cell_name = cell
    view.max_hier()
    view.zoom_fit()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)
    if not png.is_file():
        raise OutlineError(f"{png}: KLayout wrote no picture")
    return png
