import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from dawn_gyrator.design import load_design
from gds_shapes import DBU, GRID, box, nm

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "well_junction.py"
TECH = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"

# The layout scripts import their shared reader from beside them, as they do when run
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("well_junction", SCRIPT)
well_junction = importlib.util.module_from_spec(spec)
spec.loader.exec_module(well_junction)


# Hand figures for the synthetic cell. Well A is 3 x 5 um: 15 um2 and
# 16 um around. Well B is 4 x 6 um: 24 um2 and 20 um around. Well C is
# 2 x 5 um: 10 um2 and 14 um around.
WELL_A = (3.0, 3.0, 6.0, 8.0)
WELL_B = (10.0, 3.0, 14.0, 9.0)
WELL_C = (16.0, 3.0, 18.0, 8.0)

# pw2dn card at tt, 27 C: cj = sw_pw_dnw_cj x 1e-12 with sw_pw_dnw_cj =
# 3.824e-4, and cjsw = 3.743e-10 x 1e-6 x sw_func_pw_dnw_cj with
# sw_func_pw_dnw_cj = 1. The instance takes area in um2 and perimeter in
# um, so these are fF/um2 and fF/um.
CARD_CJ = 0.3824
CARD_CJSW = 0.3743
CARD_MJ = 0.33982
CARD_PB = 0.58758
CARD_MJSW = 0.23357
CARD_PHP = 0.5348


def tapped(layers, well, label=None):
    # P-tap along the bottom of the well with a contact to li
    left, bottom, right, _ = well
    tap = box(left + 0.5, bottom + 0.5, right - 0.5, bottom + 0.9)
    layers["tap"] += tap
    layers["psdm"] += tap.sized(nm(0.125))
    layers["licon"] += box(left + 0.6, bottom + 0.615, left + 0.77, bottom + 0.785)
    layers["li"] += tap
    return (label, (left + 0.6, bottom + 0.7)) if label else None


def synthetic_cell(wells=(WELL_A, WELL_B), labels=("inp", "inn"), deep=(0.0, 0.0, 20.0, 12.0)):
    layers = {name: db.Region() for name in ("dnwell", "nwell", "tap", "psdm", "licon", "li", "diff", "poly")}
    layers["dnwell"] = box(*deep)
    layers["nwell"] = box(*deep).sized(nm(0.4))
    for well in wells:
        layers["nwell"] -= box(*well)
    texts = [tapped(layers, well, label) for well, label in zip(wells, labels)]
    return layers, [text for text in texts if text]


def write(path, layers, labels=(), cell="dai_core", order=None):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell)
    for name in (order or layers):
        parts = layers[name]
        target = top.shapes(layout.layer(*well_junction.LAYERS[name]))
        for polygon in (parts if isinstance(parts, list) else list(parts.each())):
            target.insert(polygon)
    for text, (x, y) in labels:
        top.shapes(layout.layer(67, 5)).insert(db.Text(text, nm(x), nm(y)))
    layout.write(str(path))
    return path


def measured(path, cell="dai_core"):
    layout, top = well_junction.read_cell(path, cell)
    top.flatten(True)
    wells, islands = well_junction.isolated_wells(layout, top, path)
    return well_junction.name_wells(wells, layout, top, islands)


def run(path, *options, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True,
                            timeout=600, env=env)
    return result.returncode, result.stdout + result.stderr


def net_row(output, net):
    found = [line.split() for line in output.splitlines() if line.split()[:1] == [net]]
    assert len(found) == 1, output
    return found[0]


# GEOMETRY

def test_area_and_perimeter_of_known_wells(tmp_path):
    layers, labels = synthetic_cell()
    wells = measured(write(tmp_path / "two.gds", layers, labels))
    assert [(well.net, round(well.area, 6), round(well.perimeter, 6)) for well in wells] == [
        ("inp", 15.0, 16.0), ("inn", 24.0, 20.0)]


@pytest.mark.parametrize("first", ["A", "B"])
def test_reading_order_does_not_change_the_wells(tmp_path, first):
    wells = (WELL_A, WELL_B) if first == "A" else (WELL_B, WELL_A)
    labels = ("inp", "inn") if first == "A" else ("inn", "inp")
    layers, texts = synthetic_cell(wells, labels)
    order = ["li", "licon", "tap", "psdm", "nwell", "dnwell"] if first == "B" else None
    found = measured(write(tmp_path / f"{first}.gds", layers, texts, order=order))
    assert [(well.net, round(well.area, 6)) for well in found] == [("inp", 15.0), ("inn", 24.0)]


def test_well_split_over_two_islands_is_summed_per_net(tmp_path):
    layers, labels = synthetic_cell((WELL_A, WELL_B, WELL_C), ("inp", "inn", "inp"))
    status, output = run(write(tmp_path / "three.gds", layers, labels), "--tech", str(TECH))
    assert status == 0, output
    assert net_row(output, "inp")[1:4] == ["2", "25.000", "30.000"]
    assert net_row(output, "inn")[1:4] == ["1", "24.000", "20.000"]


def test_drain_of_an_inp_well_names_its_net_n2a(tmp_path):
    layers, labels = synthetic_cell((WELL_A, WELL_B, WELL_C), ("inp", "inn", None))

    # Device in well A: source on the inp tap, drain on li over to well C's tap
    layers["diff"] += box(3.5, 5.0, 5.5, 6.0)
    layers["poly"] += box(4.4, 4.8, 4.6, 6.2)
    layers["licon"] += box(3.6, 5.4, 3.77, 5.57) + box(5.23, 5.4, 5.4, 5.57)
    layers["li"] += box(3.5, 3.5, 3.85, 6.0) + box(5.15, 5.3, 5.5, 10.0) + box(5.15, 9.7, 16.7, 10.0)
    layers["li"] += box(16.5, 3.5, 16.9, 10.0)
    wells = measured(write(tmp_path / "drain.gds", layers, labels))
    assert [well.net for well in wells] == ["inp", "inn", "n2a"]


def test_unlabelled_well_keeps_a_numbered_name(tmp_path):
    layers, labels = synthetic_cell((WELL_A, WELL_B, WELL_C), ("inp", "inn", None))
    wells = measured(write(tmp_path / "unlabelled.gds", layers, labels))
    assert [well.net for well in wells] == ["inp", "inn", "unlabelled_3"]


def test_well_without_tap_is_floating(tmp_path):
    layers, labels = synthetic_cell()
    layers["nwell"] -= box(*WELL_C)
    wells = measured(write(tmp_path / "floating.gds", layers, labels))
    assert [well.net for well in wells] == ["inp", "inn", "floating_3"]


def test_drawn_pwell_layer_does_not_change_the_wells(tmp_path):
    layers, labels = synthetic_cell()
    path = write(tmp_path / "pwell.gds", layers, labels)
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(64, 44)).insert(db.Box(nm(1), nm(1), nm(19), nm(11)))
    layout.write(str(path))
    assert [round(well.area, 6) for well in measured(path)] == [15.0, 24.0]


def test_well_one_grid_step_inside_the_deep_well_is_isolated(tmp_path):
    layers, labels = synthetic_cell((WELL_A, (GRID, 3.0, 2.0, 8.0)), ("inp", "inn"))
    wells = measured(write(tmp_path / "inside.gds", layers, labels))
    assert [well.net for well in wells] == ["inn", "inp"]


def test_well_on_the_deep_well_edge_fails(tmp_path):
    layers, labels = synthetic_cell((WELL_A, (0.0, 3.0, 2.0, 8.0)), ("inp", "inn"))
    status, output = run(write(tmp_path / "edge.gds", layers, labels), "--tech", str(TECH))
    assert status == 2, output
    assert "reaches the deep n-well edge, so it is not isolated" in output
    assert output.splitlines()[-1] == "WELL JUNCTION FAIL"


# CAPACITANCE

def test_zero_bias_capacitance_matches_the_card():
    area_only, perimeter_only, both = well_junction.kit_capacitance([(10.0, 0.0, 0.0), (0.0, 10.0, 0.0),
                                                                     (15.0, 16.0, 0.0)])
    assert area_only * 1e15 == pytest.approx(10 * CARD_CJ, rel=0.01)
    assert perimeter_only * 1e15 == pytest.approx(10 * CARD_CJSW, rel=0.01)
    assert both * 1e15 == pytest.approx(15 * CARD_CJ + 16 * CARD_CJSW, rel=0.01)


def test_reverse_bias_capacitance_follows_the_card():
    reverse = 1.0
    hand = (15 * CARD_CJ / (1 + reverse / CARD_PB) ** CARD_MJ
            + 16 * CARD_CJSW / (1 + reverse / CARD_PHP) ** CARD_MJSW)
    value, = well_junction.kit_capacitance([(15.0, 16.0, reverse)])
    assert value * 1e15 == pytest.approx(hand, rel=0.01)


def test_magic_term_from_the_kit_tech_file():
    assert well_junction.magic_area_term(TECH) == 120


def test_report_of_known_wells_at_bias(tmp_path):
    layers, labels = synthetic_cell()
    status, output = run(write(tmp_path / "report.gds", layers, labels), "--tech", str(TECH),
                         "--bias", "inp=0", "--bias", "inn=1")
    assert status == 0, output
    inp = net_row(output, "inp")
    assert [float(value) for value in inp[4:7]] == pytest.approx(
        [1.8, 15 * CARD_CJ + 16 * CARD_CJSW, 15 * CARD_CJ + 16 * CARD_CJSW - 1.8], abs=0.06)
    inn = net_row(output, "inn")
    assert float(inn[4]) == pytest.approx(24 * 0.12)
    assert float(inn[5]) < 24 * CARD_CJ + 20 * CARD_CJSW


def test_zero_reverse_bias_passes_and_forward_bias_fails(tmp_path):
    layers, labels = synthetic_cell()
    path = write(tmp_path / "bias.gds", layers, labels)
    status, output = run(path, "--tech", str(TECH), "--default-bias", "0")
    assert status == 0, output
    status, output = run(path, "--tech", str(TECH), "--default-bias", "-0.001")
    assert status == 2, output
    assert "must not be forward biased" in output


def test_bias_for_a_net_without_wells_fails(tmp_path):
    layers, labels = synthetic_cell()
    status, output = run(write(tmp_path / "stray.gds", layers, labels), "--tech", str(TECH), "--bias", "n2c=0.5")
    assert status == 2, output
    assert "bias given for n2c, which holds no isolated p-well" in output


def test_unknown_corner_fails(tmp_path):
    layers, labels = synthetic_cell()
    status, output = run(write(tmp_path / "corner.gds", layers, labels), "--tech", str(TECH), "--corner", "zz")
    assert status == 2, output
    assert "ngspice failed on the junction deck" in output


def test_garbled_bias_fails(tmp_path):
    layers, labels = synthetic_cell()
    status, output = run(write(tmp_path / "garbled_bias.gds", layers, labels), "--bias", "inp:0.5")
    assert status == 2, output
    assert "'inp:0.5' is not NET=VOLTS" in output


# INPUTS

def test_missing_file_fails(tmp_path):
    status, output = run(tmp_path / "absent.gds", "--tech", str(TECH))
    assert status == 2
    assert "no such file" in output
    assert output.splitlines()[-1] == "WELL JUNCTION FAIL"


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 16)
    status, output = run(path, "--tech", str(TECH))
    assert status == 2
    assert "not a readable GDS file" in output


def test_wrong_cell_name_fails(tmp_path):
    layers, labels = synthetic_cell()
    status, output = run(write(tmp_path / "named.gds", layers, labels, cell="dai_bias"), "--tech", str(TECH))
    assert status == 2
    assert "no cell 'dai_core' (top cells: dai_bias)" in output


def test_cell_without_deep_well_fails(tmp_path):
    layers, labels = synthetic_cell()
    layers["dnwell"] = db.Region()
    status, output = run(write(tmp_path / "no_deep.gds", layers, labels), "--tech", str(TECH))
    assert status == 2
    assert "no deep n-well (64/18)" in output


def test_deep_well_without_isolated_well_fails(tmp_path):
    layers, labels = synthetic_cell()
    layers["nwell"] = box(-0.4, -0.4, 20.4, 12.4)
    status, output = run(write(tmp_path / "no_island.gds", layers, labels), "--tech", str(TECH))
    assert status == 2
    assert "no isolated p-well" in output


def test_missing_tech_file_fails(tmp_path):
    layers, labels = synthetic_cell()
    status, output = run(write(tmp_path / "tech.gds", layers, labels), "--tech", str(tmp_path / "absent.tech"))
    assert status == 2
    assert "no Magic tech file" in output


@pytest.mark.parametrize("text, reason", [
    ("extract\n units microns\n defaultareacap dnwell dwell 120\nend\n", "found none"),
    ("extract\n units microns\n defaultoverlap pwell well dnwell dwell 120\n"
     " defaultoverlap pwell well dnwell dwell 90\nend\n", "found 90, 120"),
    ("extract\n defaultoverlap pwell well dnwell dwell 120\nend\n", "not in microns"),
    ("drc\n units microns\nend\n", "no extract section"),
])
def test_tech_file_without_one_well_term_fails(tmp_path, text, reason):
    tech = tmp_path / "garbled.tech"
    tech.write_text(text)
    with pytest.raises(well_junction.InputError, match=reason):
        well_junction.magic_area_term(tech)


def test_tech_file_with_one_well_term_passes(tmp_path):
    tech = tmp_path / "small.tech"
    tech.write_text("extract\n units microns\n defaultoverlap pwell,rpw well dnwell dwell 95\nend\n")
    assert well_junction.magic_area_term(tech) == 95


def test_missing_kit_fails(tmp_path):
    layers, labels = synthetic_cell()
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    status, output = run(write(tmp_path / "kit.gds", layers, labels), "--tech", str(TECH), env=env)
    assert status == 2, output
    assert "PDK_ROOT is not set" in output


def test_missing_ngspice_fails(tmp_path):
    layers, labels = synthetic_cell()
    env = dict(os.environ, PATH=str(tmp_path))
    status, output = run(write(tmp_path / "tool.gds", layers, labels), "--tech", str(TECH), env=env)
    assert status == 2, output
    assert "ngspice is not on the PATH" in output


# BUILT CELL

@pytest.fixture(scope="module")
def built_cell(tmp_path_factory):
    from dawn_gyrator.layout import build_layout

    folder = tmp_path_factory.mktemp("dai_core")
    return Path(build_layout(load_design(ROOT / "specs" / "dai_core.design.toml"), folder))


def test_built_cell_wells_sit_on_their_bodies(built_cell):
    wells = measured(built_cell)
    assert [well.net for well in wells] == ["tail", "n2a", "inp", "inn", "inn", "inp", "n2b"]
    assert all(well.area > 0 and well.perimeter > 0 for well in wells)


def test_built_cell_report(built_cell):
    status, output = run(built_cell, "--bias", "inp=1", "--bias", "inn=1", "--bias", "n2a=0.5",
                         "--bias", "n2b=0.5")
    assert status == 0, output
    for net in ("inp", "inn", "n2a", "n2b"):
        row = net_row(output, net)
        assert float(row[2]) * 0.12 == pytest.approx(float(row[4]), abs=0.002)
        assert float(row[5]) > float(row[4])
