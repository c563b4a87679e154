import io
import shutil

import numpy as np
import pytest

from dawn_gyrator import PROJECT_ROOT, tables
from dawn_gyrator.bench import SimulationError, simulate
from dawn_gyrator.cli import main
from dawn_gyrator.design import load_design
from dawn_gyrator.spec import Corner, load_spec
from dawn_gyrator.tables import (COLUMNS, PARAMETERS, Sweep, TableError, build_tables, cache_key, lookup, probe,
                                 read_table, render_device, table_devices)

SPEC = PROJECT_ROOT / "tests" / "cases" / "one_corner.toml"
CASES = PROJECT_ROOT / "tests" / "cases"

# Three gate voltages of M1 from weak into moderate inversion
TINY = Sweep(start=0.4, stop=0.6, step=0.1)


@pytest.fixture(scope="module")
def setting():
    spec = load_spec(SPEC)
    return load_design(spec.design), spec.corners[0]


def build(setting, folder, sweep=TINY):
    design, corner = setting
    progress = io.StringIO()
    found = build_tables(design, [corner], folder, sweep=sweep, workers=1, progress=progress, keys=("m1",))
    return found, progress.getvalue()


@pytest.fixture(scope="module")
def built(setting, tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    found, progress = build(setting, folder)
    return folder, found, progress


@pytest.fixture
def cache(built, tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(built[0], folder)
    return folder


def no_ngspice(*arguments, **keywords):
    raise AssertionError("ngspice ran although the cache was current")


# BUILDING AND THE CACHE

def test_one_device_at_one_corner_is_one_run(built):
    folder, found, progress = built
    assert [table.name for table in found] == ["nfet_01v8_lvt_w2_l0.5_diode_tt_27"]
    assert not found[0].cached
    assert len(progress.splitlines()) == 1 and progress.startswith("tables: 1/1 nfet_01v8_lvt_w2_l0.5_diode_tt_27 ")
    assert (folder / "key").read_text().strip() == cache_key(TINY)

    header, *rows = (folder / "nfet_01v8_lvt_w2_l0.5_diode_tt_27_tt_27C_1.8V.csv").read_text().splitlines()
    assert header == ",".join(COLUMNS)
    assert len(rows) == 3


def test_cache_is_reused_when_nothing_changed(setting, cache, monkeypatch):
    monkeypatch.setattr(tables, "simulate", no_ngspice)
    found, progress = build(setting, cache)
    assert found[0].cached
    assert progress == "tables: 1 of 1 from the cache in " + str(cache) + "\n"


def test_cache_is_rebuilt_when_the_sweep_changes(setting, cache):
    wider = Sweep(start=0.4, stop=0.7, step=0.1)
    found, _ = build(setting, cache, wider)
    assert not found[0].cached
    assert len(found[0].data["vgs"]) == 4
    assert (cache / "key").read_text().strip() == cache_key(wider)


def test_cache_key_follows_the_kit_files(tmp_path, monkeypatch):
    model = tmp_path / "models_fet.spice"
    model.write_text("* model\n")
    monkeypatch.setattr(tables, "kit_model_files", lambda: [model])
    before = cache_key(TINY)
    model.write_text("* model, changed\n")
    assert cache_key(TINY) != before


def test_garbled_cache_file_is_rebuilt(setting, cache):
    path = cache / "nfet_01v8_lvt_w2_l0.5_diode_tt_27_tt_27C_1.8V.csv"
    good = path.read_text()
    path.write_text(good[: len(good) // 2])
    found, progress = build(setting, cache)
    assert not found[0].cached
    assert progress.startswith("tables: 1/1 ")
    assert path.read_text() == good


def test_garbled_key_file_clears_the_cache(setting, cache):
    (cache / "key").write_bytes(b"\x00\xff not a key")
    found, _ = build(setting, cache)
    assert not found[0].cached


@pytest.mark.parametrize("garble", [
    lambda rows: rows[:-1],
    lambda rows: rows[:2] + [rows[2].replace(rows[2].split(",")[4], "nan", 1)] + rows[3:],
    lambda rows: rows[:2] + [rows[2] + ",1"] + rows[3:],
    lambda rows: [rows[0].replace("cgg", "cgb")] + rows[1:],
    lambda rows: rows[:1] + rows[2:3] + rows[1:2] + rows[3:],
    lambda rows: [],
], ids=["short", "nan", "long_row", "header", "order", "empty"])
def test_garbled_file_is_not_read(built, tmp_path, garble):
    folder, found, _ = built
    path = folder / "nfet_01v8_lvt_w2_l0.5_diode_tt_27_tt_27C_1.8V.csv"
    garbled = tmp_path / path.name
    garbled.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    assert read_table(path, found[0].device, found[0].corner, TINY) is not None
    assert read_table(garbled, found[0].device, found[0].corner, TINY) is None


def test_binary_file_is_not_read(built, tmp_path):
    _, found, _ = built
    garbled = tmp_path / "binary.csv"
    garbled.write_bytes(b"\x00\xff\xfe" * 40)
    assert read_table(garbled, found[0].device, found[0].corner, TINY) is None


# AGAINST A SINGLE OPERATING POINT

SINGLE_OP = """* one operating point of M1
Vgate gate 0 0.5
Xdevice gate gate 0 0 device
.control
set numdgt=12
op
print {probes}
.endc
.end
"""


def test_table_point_matches_a_single_op(built, tmp_path):
    _, found, _ = built
    table = found[0]
    device = table.device
    deck = SINGLE_OP.format(probes=" ".join(probe(device, parameter) for parameter in PARAMETERS))
    output = simulate(deck, tmp_path, render_device(device), table.corner.process, table.corner.temp, cell="device")
    single = {parameter: float(line.split(" = ")[1]) for parameter in PARAMETERS
              for line in output.splitlines() if line.startswith(probe(device, parameter) + " = ")}

    point = list(table.data["vgs"]).index(0.5)
    for parameter in PARAMETERS:
        assert table.data[parameter][point] == pytest.approx(single[parameter], rel=1e-3), parameter
    assert single["cgg"] > 0 and single["cdg"] < 0
    assert table.data["id_per_w"][point] == pytest.approx(single["id"] / device.w, rel=1e-3)
    assert table.data["gm_over_id"][point] == pytest.approx(single["gm"] / single["id"], rel=1e-3)


# The kit's nfet_01v8_lvt card gives each edge an overlap of cgdo = cgso = 2.5378e-10 F/m
OVERLAP_F_PER_UM = 2.5378e-16


def test_small_signal_totals_add_the_overlaps(built):
    # At VGS = 0.5 V an M1 unit of 2 um has 0.508 fF of overlap on each edge: cgg_total takes both, and the
    # gate-drain and drain-gate totals take one each, in the sign of a charge that falls as the other node rises
    table = built[1][0]
    point = list(table.data["vgs"]).index(0.5)
    data = {column: table.data[column][point] for column in table.data}
    overlap = OVERLAP_F_PER_UM * table.device.w
    assert data["cgg_total"] - data["cgg"] == pytest.approx(2 * overlap, rel=0.02)
    assert data["cgd_total"] - data["cgd"] == pytest.approx(-overlap, rel=0.02)
    assert data["cdg_total"] - data["cdg"] == pytest.approx(-overlap, rel=0.02)
    assert data["cdd_total"] > data["capbd"] + 0.9 * overlap


# LOOKUP

def test_lookup_at_a_table_point_gives_its_row(built):
    table = built[1][0]
    found = lookup(table, table.data["id_per_w"][1])
    assert found["gm_over_id"] == pytest.approx(table.data["gm_over_id"][1], rel=1e-9)
    assert found["vgs"] == pytest.approx(0.5, rel=1e-9)
    for column in ("cgg", "cgs", "cgd", "cdg", "csg", "capbd", "capbs"):
        assert found[f"{column}_per_w"] == pytest.approx(table.data[column][1] / table.device.w, rel=1e-9)


def test_lookup_between_points_lies_between_them(built):
    table = built[1][0]
    low, high = table.data["id_per_w"][:2]
    found = lookup(table, np.sqrt(low * high))
    assert found["vgs"] == pytest.approx(0.45, rel=1e-9)
    assert table.data["gm_over_id"][1] < found["gm_over_id"] < table.data["gm_over_id"][0]
    assert found["id_per_w"] == pytest.approx(np.sqrt(low * high))


def test_lookup_takes_unequal_densities_in_either_order(built):
    table = built[1][0]
    low, high = table.data["id_per_w"][0] * 1.5, table.data["id_per_w"][2] * 0.9
    rising = lookup(table, [low, high])
    falling = lookup(table, [high, low])
    for name in rising:
        assert list(rising[name]) == list(falling[name][::-1]), name
    assert rising["gm_over_id"][0] > rising["gm_over_id"][1]
    assert lookup(table, low)["gm_over_id"] == rising["gm_over_id"][0]


@pytest.mark.parametrize("end, factor", [(0, 1 - 1e-6), (-1, 1 + 1e-6)])
def test_lookup_refuses_a_density_just_outside_the_table(built, end, factor):
    table = built[1][0]
    least, greatest = table.data["id_per_w"][0], table.data["id_per_w"][-1]
    with pytest.raises(TableError, match="lies outside the table"):
        lookup(table, table.data["id_per_w"][end] * factor)
    assert lookup(table, [least, greatest])["vgs"][-1] == pytest.approx(0.6)


@pytest.mark.parametrize("density", [0.0, -1e-6, float("nan")])
def test_lookup_refuses_a_density_that_is_not_positive(built, density):
    with pytest.raises(TableError, match="must be a positive number"):
        lookup(built[1][0], density)


# REFUSALS

def test_devices_follow_the_design_file(setting):
    design, _ = setting
    devices = table_devices(design)
    assert [device.keys for device in devices] == [("m1", "m3", "m2"), ("mt",), ("ml",), ("mp",)]
    assert [(device.model, device.w, device.l) for device in devices] == \
        [(design.devices[device.keys[0]].model, design.devices[device.keys[0]].w, design.devices[device.keys[0]].l)
         for device in devices]
    with pytest.raises(TableError, match="no device named m9"):
        table_devices(design, keys=("m9",))


def test_spec_with_an_unknown_process_fails(tmp_path, capsys):
    assert main(["tables", str(CASES / "bad_process.toml"), "--out", str(tmp_path)]) == 2
    assert "corner[1].process" in capsys.readouterr().err
    assert not (tmp_path / "tables").exists()


def test_missing_ngspice_fails(setting, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match="ngspice is not on the PATH"):
        build(setting, tmp_path / "tables")


def test_workers_below_one_are_refused(setting, tmp_path):
    design, corner = setting
    with pytest.raises(TableError, match="--workers is 0"):
        build_tables(design, [corner], tmp_path, sweep=TINY, workers=0)


# MIM TABLES

def test_mim_table_against_hand_figure():
    # 2 fF/um2 with 0.15 um grown on each side: 34.445 fF at 4 um and 524.88 fF at 16 um
    table = tables._mim_table("tt_27", [2e-15 * 4.15 ** 2, 2e-15 * 16.15 ** 2])
    assert table.area_f_per_um2 == pytest.approx(2e-15)
    assert table.grow_um == pytest.approx(0.15)
    assert table.capacitance(3.6, 3.6) == pytest.approx(2e-15 * 3.75 ** 2)
    assert table.side(2e-15 * 3.75 ** 2) == pytest.approx(3.6)


@pytest.mark.parametrize("values", [[3.4e-14, 3.4e-14], [5.2e-13, 3.4e-14], [0.0, 5.2e-13]])
def test_mim_table_refuses_capacitance_that_does_not_grow(values):
    with pytest.raises(TableError, match="do not grow with the side"):
        tables._mim_table("tt_27", values)


def test_mim_output_without_a_size_fails(tmp_path):
    with pytest.raises(SimulationError, match="no MiM capacitance for each size"):
        tables.parse_mim("-imag(i(vtop0))/(2*pi*1e+06) = 3.4e-14\n", tmp_path)


def test_garbled_mim_cache_is_simulated_again(tmp_path):
    corner = load_spec(SPEC).corners[0]
    first = tables.mim_tables([corner], tmp_path, workers=1)[corner.name]
    path = tmp_path / tables.MIM_FILE.format(corner=tables.corner_label(corner))
    path.write_text("side_4,side_16\nnot,numbers\n")
    again = tables.mim_tables([corner], tmp_path, workers=1)[corner.name]
    assert again == first
    assert "not" not in path.read_text()


def test_corners_of_one_name_keep_their_own_files():
    device = table_devices(load_design(PROJECT_ROOT / "specs" / "dai_core.design.toml"))[0]
    base = Corner("tt_27", "tt", 1.8, 27)
    others = [Corner("tt_27", "ss", 1.8, 27), Corner("tt_27", "tt", 1.62, 27), Corner("tt_27", "tt", 1.8, 125),
              Corner("tt_27", "tt", 1.8, 27, "cap_high")]
    paths = {tables.table_path("cache", device, corner) for corner in [base, *others]}
    assert len(paths) == 5
    assert tables.table_path("cache", device, base).name == f"{device.name}_tt_27_tt_27C_1.8V.csv"
