import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from dawn_gyrator.design import load_design
from gds_shapes import DBU, GRID, box, nm

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "guard_ring.py"

# The layout scripts import their shared reader from beside them, as they do when run
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("guard_ring", SCRIPT)
guard_ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guard_ring)

PITCH = 1.0
CONTACT = 0.17


def frame(left, bottom, right, top, width):
    return box(left, bottom, right, top) - box(left + width, bottom + width, right - width, top - width)


def contacts_along(left, bottom, right, top, width, skip=None):
    # Licon on the centre line of the band, one per PITCH. A skip span on the
    # bottom side is left bare between two contacts that end at its ends.
    middle = width / 2
    centres = []
    x = left + middle
    while x <= right - middle + 1e-9:
        centres += [(x, bottom + middle), (x, top - middle)]
        x += PITCH
    y = bottom + middle + PITCH
    while y <= top - middle - PITCH + 1e-9:
        centres += [(left + middle, y), (right - middle, y)]
        y += PITCH

    squares = db.Region()
    half = CONTACT / 2
    for cx, cy in centres:
        if skip and abs(cy - (bottom + middle)) < 1e-9 and skip[0] - half < cx < skip[1] + half:
            continue
        squares += box(cx - half, cy - half, cx + half, cy + half)
    if skip:
        cy = bottom + middle
        squares += box(skip[0] - CONTACT, cy - half, skip[0], cy + half)
        squares += box(skip[1], cy - half, skip[1] + CONTACT, cy + half)
    return squares


def good_cell(contact_skip=None):
    # Guard ring around an nfet and a deep n-well with its rings
    ring = frame(0, 0, 40, 30, 0.6)
    well = box(10, 8, 30, 22)
    well_ring = well.sized(nm(0.4)) - well.sized(-nm(1.03))
    ntap = frame(10.2, 8.2, 29.8, 21.8, 0.6)
    layers = {
        "tap": ring + ntap,
        "psdm": ring.sized(nm(0.125)),
        "nsdm": ntap.sized(nm(0.125)),
        "licon": contacts_along(0, 0, 40, 30, 0.6, contact_skip) + contacts_along(10.2, 8.2, 29.8, 21.8, 0.6),
        "li": ring + ntap,
        "diff": box(4, 4, 6, 5) + box(14, 12, 16, 13),
        "poly": box(4.9, 3.8, 5.1, 5.2) + box(14.9, 11.8, 15.1, 13.2),
        "dnwell": well,
        "nwell": well_ring,
    }
    labels = [("vss", "li", (0.3, 15.0)), ("vdd", "li", (10.5, 15.0))]
    return layers, labels


def write(path, layers, labels=(), cell="dai_core"):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell)
    for name, parts in layers.items():
        for part in (parts if isinstance(parts, list) else [parts]):
            top.shapes(layout.layer(*guard_ring.LAYERS[name])).insert(part)
    for text, conductor, (x, y) in labels:
        number = guard_ring.LAYERS[conductor][0]
        top.shapes(layout.layer(number, 5)).insert(db.Text(text, nm(x), nm(y)))
    layout.write(str(path))
    return path


def cut(layers, region, names=("tap", "psdm", "licon", "li")):
    return {name: (shapes - region if name in names else shapes) for name, shapes in layers.items()}


def check(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def line(output, name):
    found = [text for text in output.splitlines() if f" {name}:" in text]
    assert len(found) == 1, output
    return found[0]


# SYNTHETIC CELL

def test_good_ring_passes(tmp_path):
    layers, labels = good_cell()
    status, output = check(write(tmp_path / "good.gds", layers, labels))
    assert status == 0, output
    assert output.splitlines()[-1] == "GUARD RING PASS"
    assert [text.split()[0] for text in output.splitlines()[:-1]] == ["PASS"] * 4
    assert "carries the 'vss' label" in output


def test_gap_in_ring_fails_and_is_named(tmp_path):
    layers, labels = good_cell()
    status, output = check(write(tmp_path / "gap.gds", cut(layers, box(19.5, -1, 20.5, 1)), labels))
    assert status == 1, output
    assert line(output, "p-tap ring").startswith("FAIL")
    assert "gap at (19.500, 0.000)-(20.500, 0.600)" in output
    assert output.splitlines()[-1] == "GUARD RING FAIL"


def test_gap_of_one_grid_step_fails(tmp_path):
    layers, labels = good_cell()
    status, output = check(write(tmp_path / "step.gds", cut(layers, box(20, -1, 20 + GRID, 1), ("tap",)), labels))
    assert status == 1, output
    assert "gap at (20.000, 0.000)-(20.005, 0.600)" in line(output, "p-tap ring")


def test_ring_of_abutting_pieces_passes(tmp_path):
    layers, labels = good_cell()
    ring = frame(0, 0, 40, 30, 0.6)
    layers["tap"] = [layers["tap"] - ring, box(0, 0, 20, 0.6), box(20, 0, 40, 0.6), ring - box(0, 0, 40, 0.6)]
    status, output = check(write(tmp_path / "abut.gds", layers, labels))
    assert status == 0, output


def test_widest_named_gap_is_named(tmp_path):
    layers, labels = good_cell()
    opening = box(15, -1, 15 + guard_ring.MAX_NAMED_GAP, 1)
    status, output = check(write(tmp_path / "wide.gds", cut(layers, opening), labels))
    assert status == 1, output
    assert "gap at (15.000, 0.000)-(25.000, 0.600)" in line(output, "p-tap ring")


def test_gap_past_widest_named_fails_as_missing_ring(tmp_path):
    layers, labels = good_cell()
    opening = box(15, -1, 15 + guard_ring.MAX_NAMED_GAP + GRID, 1)
    status, output = check(write(tmp_path / "wider.gds", cut(layers, opening), labels))
    assert status == 1, output
    assert "no closed loop of p+ tap" in line(output, "p-tap ring")
    assert line(output, "devices inside ring").startswith("FAIL")


def test_device_outside_ring_fails(tmp_path):
    layers, labels = good_cell()
    layers["diff"] += box(45, 4, 47, 5)
    layers["poly"] += box(45.9, 3.8, 46.1, 5.2)
    status, output = check(write(tmp_path / "outside.gds", layers, labels))
    assert status == 1, output
    reason = line(output, "devices inside ring")
    assert reason.startswith("FAIL")
    assert "diff at (45.000, 4.000)-(47.000, 5.000)" in reason
    assert "gate at (45.900, 4.000)-(46.100, 5.000)" in reason


def test_device_on_ring_fails(tmp_path):
    layers, labels = good_cell()
    layers["diff"] += box(0.6 - GRID, 4, 2, 5)
    status, output = check(write(tmp_path / "touch.gds", layers, labels))
    assert status == 1, output
    assert "diff at (0.595, 4.000)-(0.600, 5.000)" in line(output, "devices inside ring")


@pytest.mark.parametrize("order", ["guard ring first", "device ring first"])
def test_outermost_loop_is_the_ring(tmp_path, order):
    layers, labels = good_cell()
    inner = frame(2, 2, 8, 7, 0.4)
    layers["tap"] = [layers["tap"], inner] if order == "guard ring first" else [inner, layers["tap"]]
    layers["psdm"] += inner.sized(nm(0.125))
    status, output = check(write(tmp_path / "loops.gds", layers, labels))
    assert status == 0, output
    assert "around (0.000, 0.000)-(40.000, 30.000)" in line(output, "p-tap ring")


def test_stretch_without_contacts_at_limit_passes(tmp_path):
    layers, labels = good_cell(contact_skip=(10.0, 10.0 + guard_ring.MAX_UNCONTACTED))
    status, output = check(write(tmp_path / "limit.gds", layers, labels))
    assert status == 0, output


def test_stretch_without_contacts_past_limit_fails(tmp_path):
    layers, labels = good_cell(contact_skip=(10.0, 10.0 + guard_ring.MAX_UNCONTACTED + GRID))
    status, output = check(write(tmp_path / "past.gds", layers, labels))
    assert status == 1, output
    reason = line(output, "ring contacts")
    assert reason.startswith("FAIL")
    assert "(12.500, 0.000)-(12.505, 0.600)" in reason


def test_ring_without_contacts_fails(tmp_path):
    layers, labels = good_cell()
    layers["licon"] = layers["licon"] - frame(0, 0, 40, 30, 0.6)
    status, output = check(write(tmp_path / "bare.gds", layers, labels))
    assert status == 1, output
    assert "no licon under li on the ring" in line(output, "ring contacts")


def test_ground_label_off_the_ring_fails(tmp_path):
    layers, labels = good_cell()
    layers["li"] += box(3, 20, 5, 22)
    labels = [("vss", "li", (4.0, 21.0))]
    status, output = check(write(tmp_path / "label.gds", layers, labels))
    assert status == 1, output
    assert "does not reach the 'vss' label on li at (4.000, 21.000) um" in line(output, "ring contacts")


def test_ground_label_through_metal_passes(tmp_path):
    layers, labels = good_cell()
    layers["mcon"] = box(0.215, 20.215, 0.385, 20.385)
    layers["met1"] = box(0, 20, 6, 20.6)
    labels = [("vss", "met1", (5.0, 20.3))]
    status, output = check(write(tmp_path / "metal.gds", layers, labels))
    assert status == 0, output


def test_cell_without_ground_label_checks_contacts_only(tmp_path):
    layers, _ = good_cell()
    status, output = check(write(tmp_path / "unlabelled.gds", layers))
    assert status == 0, output
    assert "no 'vss' label, so the ring's net is not checked" in line(output, "ring contacts")


def test_ring_shorted_to_supply_fails(tmp_path):
    layers, labels = good_cell()
    layers["li"] += box(0.3, 14.9, 10.5, 15.1)
    status, output = check(write(tmp_path / "short.gds", layers, labels))
    assert status == 1, output
    assert "carries 'vss' and also vdd" in line(output, "ring contacts")


def test_deep_well_without_ntap_ring_fails(tmp_path):
    layers, labels = good_cell()
    ntap = frame(10.2, 8.2, 29.8, 21.8, 0.6)
    layers["tap"] -= ntap
    layers["nsdm"] = db.Region()
    status, output = check(write(tmp_path / "ntap.gds", layers, labels))
    assert status == 1, output
    assert "no closed n-tap loop" in line(output, "deep n-well rings")


def test_gap_in_ntap_ring_fails(tmp_path):
    layers, labels = good_cell()
    layers["tap"] -= box(20, 21, 20 + GRID, 22)
    status, output = check(write(tmp_path / "ntap_gap.gds", layers, labels))
    assert status == 1, output
    assert "gap at (20.000, 21.200)-(20.005, 21.800)" in line(output, "deep n-well rings")


def test_gap_in_nwell_ring_fails(tmp_path):
    layers, labels = good_cell()
    layers["nwell"] -= box(9, 15, 11.5, 16)
    status, output = check(write(tmp_path / "nwell_gap.gds", layers, labels))
    assert status == 1, output
    assert "n-well ring open along (10.000, 15.000)-(10.000, 16.000)" in line(output, "deep n-well rings")


def test_uncontacted_ntap_ring_fails(tmp_path):
    layers, labels = good_cell()
    layers["licon"] -= frame(10.2, 8.2, 29.8, 21.8, 0.6)
    status, output = check(write(tmp_path / "ntap_bare.gds", layers, labels))
    assert status == 1, output
    assert "no licon under li on the n-tap ring" in line(output, "deep n-well rings")


# INPUTS

def input_failure(output):
    assert output.splitlines()[-1] == "GUARD RING FAIL", output
    return line(output, "input")


def test_missing_file_fails(tmp_path):
    status, output = check(tmp_path / "absent.gds")
    assert status == 2
    assert "no such file" in input_failure(output)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 16)
    status, output = check(path)
    assert status == 2
    assert "not a readable GDS file" in input_failure(output)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    status, output = check(path)
    assert status == 2
    assert "not a readable GDS file" in input_failure(output)


def test_wrong_cell_name_fails(tmp_path):
    layers, labels = good_cell()
    status, output = check(write(tmp_path / "named.gds", layers, labels, cell="dai_bias"))
    assert status == 2
    assert "no cell 'dai_core' (top cells: dai_bias)" in input_failure(output)


def test_other_cell_option(tmp_path):
    layers, labels = good_cell()
    status, output = check(write(tmp_path / "named.gds", layers, labels, cell="dai_bias"), "--cell", "dai_bias")
    assert status == 0, output


def test_cell_without_devices_fails(tmp_path):
    layers, labels = good_cell()
    layers["diff"] = db.Region()
    status, output = check(write(tmp_path / "empty_cell.gds", layers, labels))
    assert status == 2
    assert "has no devices" in input_failure(output)


# BUILT CELL

@pytest.fixture(scope="module")
def built_cell(tmp_path_factory):
    from dawn_gyrator.layout import build_layout

    folder = tmp_path_factory.mktemp("dai_core")
    return Path(build_layout(load_design(ROOT / "specs" / "dai_core.design.toml"), folder))


def plant_gap(source, target):
    # Deliberate test bug: cuts a 1 um gap through the left side of the guard ring.
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell("dai_core")
    top.flatten(True)

    regions = guard_ring.flat_regions(layout, top)
    ptap = ((regions["tap"] & regions["psdm"]) - regions["nsdm"] - regions["nwell"] - regions["dnwell"]).merged()
    units = guard_ring.Units(layout.dbu)
    ring = guard_ring.find_ring(ptap, units)
    middle, half = ring.hull.center().y, units.grid(0.5)
    band = ring.tap & db.Region(db.Box(ring.hull.left, middle - half, ring.hull.center().x, middle + half))
    edge = min((polygon.bbox() for polygon in band.each()), key=lambda found: found.left)
    gap = db.Region(db.Box(edge.left - 2 * half, middle - half, edge.right, middle + half))

    for name in ("tap", "psdm", "licon", "li"):
        index = guard_ring.layer_index(layout, name)
        shapes = top.shapes(index)
        kept = db.Region(shapes) - gap
        shapes.clear(db.Shapes.SAll & ~db.Shapes.STexts)
        shapes.insert(kept)
    layout.write(str(target))
    return gap.bbox(), layout.dbu


def test_built_cell_passes(built_cell):
    status, output = check(built_cell)
    assert status == 0, output


def test_built_cell_with_planted_gap_fails(built_cell, tmp_path):
    gap, dbu = plant_gap(built_cell, tmp_path / "dai_core_gap.gds")
    status, output = check(tmp_path / "dai_core_gap.gds")
    assert status == 1, output
    reason = line(output, "p-tap ring")
    assert reason.startswith("FAIL")
    named = re.search(r"gap at \(([-\d.]+), ([-\d.]+)\)-\(([-\d.]+), ([-\d.]+)\)", reason)
    assert named, reason
    assert gap.bottom * dbu <= float(named[2]) and float(named[4]) <= gap.top * dbu
