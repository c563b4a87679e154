import csv
import hashlib
import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .bench import SimulationError, kit_library, simulate
from .design import DEVICE_KEYS
from .netlist import environment

# Drain-source voltage of each device of dai_core in its table, in volts as a magnitude, or "diode" for VDS = VGS.
# M1 and M2 are not wired as diodes, but the cross-coupling holds each gate at its drain's DC voltage. ML and MP
# take node 1 and MT takes tail, from the core's operating point at tt 27 C and the top code (inp 0.81 V,
# tail 0.27 V).
DRAIN = {"m1": "diode", "m3": "diode", "m2": "diode", "mt": 0.25, "ml": 0.8, "mp": 1.0}

# Columns of a table file, in SI units with widths in um. Voltages and currents keep ngspice's signs, so a PMOS
# has negative vgs and vds. The off-diagonal capacitances are dQi/dVj as ngspice reports them, negative in
# the usual case, and capbd and capbs are the junctions (ngspice's cbd and cbs are body-charge derivatives).
COLUMNS = ("vgs", "vds", "id", "id_per_w", "gm", "gm_over_id", "gds", "gmbs",
           "cgg", "cgs", "cgd", "cdg", "csg", "capbd", "capbs",
           "cgg_total", "cgd_total", "cdg_total", "cdd_total")
PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "csg", "capbd", "capbs")

# ngspice's operating-point capacitances leave out the overlap capacitances, so each point also runs a
# small-signal analysis with the source and body at AC ground. The gate and drain rows of its capacitance
# matrix, overlaps and the drain junction included, are these totals; with the body on the source they
# give the whole three-terminal device.
TOTALS = ("cgg_total", "cgd_total", "cdg_total", "cdd_total")
SMALL_SIGNAL_HZ = 1e6
CAPACITANCES = ("cgg", "cgs", "cgd", "cdg", "csg", "capbd", "capbs") + TOTALS

# Kit folders whose files the cache key covers, under $PDK_ROOT/sky130A. The combined library includes
# some of libs.ref's files, so both count.
KIT_MODEL_FOLDERS = (("libs.tech", "combined"), ("libs.ref", "sky130_fd_pr", "spice"))

KEY_FILE = "key"
WORKERS = 4


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    """Gate-source voltages as magnitudes from start to stop in steps, and the drain bias of each device."""
    start: float = 0.1
    stop: float = 1.8
    step: float = 0.01
    drain: tuple = tuple(DRAIN.items())

    def __post_init__(self):
        if not (self.step > 0 and 0 <= self.start < self.stop <= 1.95):
            raise TableError(f"gate sweep {self.start:g} to {self.stop:g} V in {self.step:g} V steps is not a "
                             f"rising sweep inside 0 to 1.95 V")
        if set(dict(self.drain)) != set(DEVICE_KEYS):
            raise TableError(f"the drain bias must name each of {', '.join(DEVICE_KEYS)}")

    def gate_voltages(self):
        count = int(round((self.stop - self.start) / self.step)) + 1
        return [round(self.start + index * self.step, 9) for index in range(count)]

    def drain_bias(self, key):
        return dict(self.drain)[key]


@dataclass(frozen=True)
class Device:
    """One kit instance of a table: model, finger width and length in um, drain bias, and the design's devices."""
    model: str
    w: float
    l: float
    drain: object
    keys: tuple

    @property
    def sign(self):
        return -1 if self.model.startswith("pfet") else 1

    @property
    def name(self):
        bias = "diode" if self.drain == "diode" else f"vds{self.drain:g}"
        return f"{self.model}_w{self.w:g}_l{self.l:g}_{bias}"

    def points(self, sweep):
        """(vgs, vds) of each point, with ngspice's signs."""
        points = []
        for vgs in sweep.gate_voltages():
            vds = vgs if self.drain == "diode" else self.drain
            points.append((self.sign * vgs, self.sign * vds))
        return points

    def describe(self):
        bias = "VDS = VGS" if self.drain == "diode" else f"|VDS| = {self.drain:g} V"
        return f"{self.model} w={self.w:g} l={self.l:g} ({', '.join(self.keys)}), {bias}"


@dataclass(frozen=True)
class Table:
    device: Device
    corner: object
    path: Path
    data: dict = field(repr=False, compare=False)
    cached: bool = field(default=False, compare=False)

    @property
    def name(self):
        return f"{self.device.name}_{self.corner.name}"

    def densities(self):
        return float(self.data["id_per_w"][0]), float(self.data["id_per_w"][-1])


# DEVICES OF THE DESIGN

def table_devices(design, sweep=Sweep(), keys=DEVICE_KEYS):
    """One table device per model, finger width, length and drain bias among the design's devices named in keys,
    in DEVICE_KEYS order.

    The width is part of it because the kit bins its models by W as well as L."""
    unknown = set(keys) - set(DEVICE_KEYS)
    if unknown:
        raise TableError(f"no device named {', '.join(sorted(unknown))} in dai_core")
    grouped = {}
    for key in (key for key in DEVICE_KEYS if key in keys):
        device = design.devices[key]
        grouped.setdefault((device.model, device.w, device.l, sweep.drain_bias(key)), []).append(key)
    return [Device(model, w, l, drain, tuple(members)) for (model, w, l, drain), members in grouped.items()]


def find(tables, key, corner):
    """The table of the design's device key (such as "m1") at the corner of that name."""
    for table in tables:
        if key in table.device.keys and table.corner.name == corner:
            return table
    raise TableError(f"no table for device {key} at corner {corner}")


# CACHE KEY

def ngspice_version():
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on the PATH")
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)
    lines = [line.strip("* ") for line in done.stdout.splitlines() if "ngspice-" in line]
    if not lines:
        raise SimulationError(f"ngspice -v printed no version: {done.stdout + done.stderr!r}")
    return lines[0]


def kit_model_files():
    kit = kit_library().parents[2]
    files = []
    for parts in KIT_MODEL_FOLDERS:
        files.extend(sorted(path for path in kit.joinpath(*parts).rglob("*") if path.is_file()))
    return files


def cache_key(sweep=Sweep()):
    """Hash of the kit's model files (path, size, modification time), the sweep, the columns and ngspice."""
    digest = hashlib.sha256()
    for path in kit_model_files():
        status = path.stat()
        digest.update(f"{path}\t{status.st_size}\t{status.st_mtime_ns}\n".encode())
    settings = dict(sweep=asdict(sweep), columns=COLUMNS, ngspice=ngspice_version())
    digest.update(json.dumps(settings, sort_keys=True).encode())
    return digest.hexdigest()


def _stored_key(path):
    try:
        return path.read_text(errors="replace").strip()
    except OSError:
        return None


def prepare_cache(folder, key):
    """Deletes the table files of another key and stores this one."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / KEY_FILE
    if _stored_key(path) == key:
        return
    for stale in folder.glob("*.csv"):
        stale.unlink()
    path.write_text(key + "\n")


# TABLE FILES

def _checked(device, corner, sweep, path, values, cached):
    """A Table from rows of COLUMNS, or TableError saying what is wrong with them."""
    points = np.array(device.points(sweep))
    if values.shape != (len(points), len(COLUMNS)):
        raise TableError(f"{path.name}: {values.shape[0]} rows of {values.shape[1]} values, expected "
                         f"{len(points)} of {len(COLUMNS)}")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path.name}: a value is not finite")
    data = {column: values[:, index] for index, column in enumerate(COLUMNS)}
    if not np.allclose(data["vgs"], points[:, 0], rtol=0, atol=1e-9) or \
            not np.allclose(data["vds"], points[:, 1], rtol=0, atol=1e-9):
        raise TableError(f"{path.name}: the bias points are not the sweep's")
    density = data["id_per_w"]
    if density[0] <= 0 or np.any(np.diff(density) <= 0):
        raise TableError(f"{path.name}: ID/W does not rise at every step of VGS")
    return Table(device, corner, path, data, cached)


def read_table(path, device, corner, sweep):
    """The cached table at path, or None if it is missing, garbled or not of this sweep."""
    try:
        rows = list(csv.reader(io.StringIO(path.read_text())))
    except (OSError, UnicodeDecodeError, csv.Error):
        return None
    if not rows or tuple(rows[0]) != COLUMNS:
        return None
    try:
        values = np.array([[float(value) for value in row] for row in rows[1:]], dtype=float)
        if values.ndim != 2:
            return None
        return _checked(device, corner, sweep, path, values, cached=True)
    except (ValueError, TableError):
        return None


def write_table(table):
    """Writes the table's file through a temporary file, so that a stopped run leaves no half file behind."""
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in zip(*(table.data[column] for column in COLUMNS)):
        writer.writerow([f"{value:.12g}" for value in row])
    partial = table.path.with_suffix(".partial")
    partial.write_text(text.getvalue())
    os.replace(partial, table.path)


# SIMULATION

def probe(device, parameter):
    return f"@m.xdevice.x1.msky130_fd_pr__{device.model}[{parameter}]"


def render_deck(device, sweep):
    points = [dict(vgs=f"{vgs:.9g}", vds=f"{vds:.9g}") for vgs, vds in device.points(sweep)]
    drain_text = "VDS = VGS" if device.drain == "diode" else f"|VDS| = {device.drain:g} V"
    return environment().get_template("device_table.sp.j2").render(
        model=device.model, w=f"{device.w:g}", l=f"{device.l:g}", drain_text=drain_text,
        points=points, probes=[probe(device, parameter) for parameter in PARAMETERS], frequency=f"{SMALL_SIGNAL_HZ:g}")


def render_device(device):
    return (f".subckt device d g s b\n"
            f"X1 d g s b sky130_fd_pr__{device.model} w={device.w:g} l={device.l:g}\n"
            f".ends device\n")


def parse_points(output, device, count, folder):
    """The PARAMETERS of each printed point, as an array of count rows."""
    sections = output.split("\npoint ")
    found = {}
    for section in sections[1:]:
        index, _, body = section.partition("\n")
        values = {}
        for line in body.splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                values[name.strip()] = value.strip()
        found[index.strip()] = values
    rows = []
    for index in range(count):
        values = found.get(str(index))
        if values is None:
            raise SimulationError(f"ngspice printed no values for point {index} in {folder}")
        try:
            rows.append([float(values[probe(device, parameter)]) for parameter in PARAMETERS]
                        + [float(values[total]) for total in TOTALS])
        except (KeyError, ValueError):
            raise SimulationError(f"ngspice printed no operating point for point {index} in {folder}") from None
    return np.array(rows)


def simulate_table(device, corner, sweep, folder, path):
    """Runs one device's sweep at one corner in its own ngspice process and folder."""
    points = np.array(device.points(sweep))
    output = simulate(render_deck(device, sweep), folder, render_device(device), corner.process, corner.temp,
                      vdd=corner.vdd, cell="device")
    raw = dict(zip(PARAMETERS + TOTALS, parse_points(output, device, len(points), folder).T))
    derived = dict(vgs=points[:, 0], vds=points[:, 1], id_per_w=raw["id"] / device.w, gm_over_id=raw["gm"] / raw["id"])
    values = np.column_stack([derived[column] if column in derived else raw[column] for column in COLUMNS])
    try:
        return _checked(device, corner, sweep, path, values, cached=False)
    except TableError as error:
        raise SimulationError(f"{error}; see bench.log in {folder}") from None


def corner_label(corner):
    """The corner's name with every setting that a table depends on, so that two corners of one name but other
    settings never share a cached file."""
    label = f"{corner.name}_{corner.process}_{corner.temp:g}C_{corner.vdd:g}V"
    return f"{label}_{corner.cap}" if corner.cap else label


def table_path(folder, device, corner):
    return Path(folder) / f"{device.name}_{corner_label(corner)}.csv"


def build_tables(design, corners, folder, sweep=Sweep(), workers=WORKERS, progress=sys.stderr, keys=DEVICE_KEYS):
    """The table of each device of the design at each corner, reusing the cache in folder when its key matches.

    Missing, garbled and stale tables are simulated, one ngspice process per device and corner, workers at a
    time, with a line on progress as each finishes. Tables come back in device order, then corner order."""
    if workers < 1:
        raise TableError(f"--workers is {workers}; give 1 or more")
    folder = Path(folder)
    prepare_cache(folder, cache_key(sweep))
    jobs = [(device, corner) for device in table_devices(design, sweep, keys) for corner in corners]

    tables = [read_table(table_path(folder, device, corner), device, corner, sweep) for device, corner in jobs]
    missing = [index for index, table in enumerate(tables) if table is None]
    if len(missing) < len(jobs):
        print(f"tables: {len(jobs) - len(missing)} of {len(jobs)} from the cache in {folder}", file=progress,
              flush=True)
    lock = threading.Lock()
    finished = [0]

    def run(index):
        device, corner = jobs[index]
        start = time.monotonic()
        table = simulate_table(device, corner, sweep, folder / "runs" / f"{device.name}_{corner_label(corner)}",
                               table_path(folder, device, corner))
        write_table(table)
        with lock:
            finished[0] += 1
            print(f"tables: {finished[0]}/{len(missing)} {table.name} in {time.monotonic() - start:.1f} s",
                  file=progress, flush=True)
        return table

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for index, table in zip(missing, pool.map(run, missing)):
            tables[index] = table
    return tables


def tables_summary(tables):
    lines = [f"{'table':<44} {'devices':<10} {'corner':<8} {'ID/W from (A/um)':>17} {'to (A/um)':>10}  source"]
    for table in tables:
        least, greatest = table.densities()
        lines.append(f"{table.device.name:<44} {','.join(table.device.keys):<10} {table.corner.name:<8} "
                     f"{least:>17.3e} {greatest:>10.3e}  {'cache' if table.cached else 'ngspice'}")
    return "\n".join(lines) + "\n"


# LOOKUP

def lookup(table, density):
    """The device at current density ID/W (A/um, a number or an array), interpolated in log(ID/W).

    Returns vgs, id_per_w, gm_over_id, gds_per_w, gmbs_per_w and each capacitance per width (F/um, such as
    cgg_per_w). A density outside the table raises TableError."""
    values = np.asarray(density, dtype=float)
    least, greatest = table.densities()
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise TableError(f"{table.name}: current density must be a positive number of A/um, not {density!r}")
    outside = values[(values < least) | (values > greatest)]
    if outside.size:
        raise TableError(f"{table.name}: current density {outside.flat[0]:.4g} A/um lies outside the table, "
                         f"{least:.4g} to {greatest:.4g} A/um ({table.device.describe()}, VGS "
                         f"{table.data['vgs'][0]:g} to {table.data['vgs'][-1]:g} V)")

    position = np.log(values)
    grid = np.log(table.data["id_per_w"])

    def at(column, scale=1.0):
        found = np.interp(position, grid, table.data[column]) / scale
        return float(found) if found.ndim == 0 else found

    result = dict(vgs=at("vgs"), id_per_w=values if values.ndim else float(values), gm_over_id=at("gm_over_id"),
                  gds_per_w=at("gds", table.device.w), gmbs_per_w=at("gmbs", table.device.w))
    for column in CAPACITANCES:
        result[f"{column}_per_w"] = at(column, table.device.w)
    return result



# MIM CAPACITOR

# Square MiM sides in um at which each corner's capacitance is measured
MIM_SIDES = (4.0, 16.0)
MIM_FILE = "cap_mim_m3_1_{corner}.csv"


@dataclass(frozen=True)
class MimTable:
    """C = area_f_per_um2 (w + grow)(l + grow) of one cap_mim_m3_1 at one corner, from two square sizes."""
    corner: str
    area_f_per_um2: float
    grow_um: float

    def capacitance(self, w, l):
        if w <= 0 or l <= 0:
            return 0.0
        return self.area_f_per_um2 * (w + self.grow_um) * (l + self.grow_um)

    def side(self, capacitance):
        """The side of a square MiM of this capacitance."""
        if not capacitance > 0:
            raise TableError(f"a MiM capacitance must be positive, not {capacitance!r}")
        return math.sqrt(capacitance / self.area_f_per_um2) - self.grow_um


def render_mim_deck():
    lines = ["* cap_mim_m3_1 at two square sizes", "* Generated by dawn_gyrator.tables; do not edit."]
    for index, side in enumerate(MIM_SIDES):
        lines += [f"Vtop{index} top{index} 0 dc 0 ac 1",
                  f"Xmim{index} top{index} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"]
    lines += [".control", "set numdgt=12", f"ac lin 1 {SMALL_SIGNAL_HZ:g} {SMALL_SIGNAL_HZ:g}"]
    lines += [f"print -imag(i(vtop{index}))/(2*pi*{SMALL_SIGNAL_HZ:g})" for index in range(len(MIM_SIDES))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_mim(output, folder):
    values = re.findall(r"(?m)^-imag\(i\(vtop(\d)\)\)/\S+ = (\S+)$", output)
    found = {int(index): float(value) for index, value in values}
    if sorted(found) != list(range(len(MIM_SIDES))):
        raise SimulationError(f"ngspice printed no MiM capacitance for each size in {folder}")
    return [found[index] for index in range(len(MIM_SIDES))]


def _mim_table(corner, capacitances):
    roots = [math.sqrt(value) for value in capacitances]
    if not all(value > 0 for value in capacitances) or roots[1] <= roots[0]:
        raise TableError(f"MiM capacitances {capacitances} at {corner} do not grow with the side")
    slope = (roots[1] - roots[0]) / (MIM_SIDES[1] - MIM_SIDES[0])
    return MimTable(corner, slope ** 2, roots[0] / slope - MIM_SIDES[0])


def mim_tables(corners, folder, workers=WORKERS):
    """The MiM's capacitance per corner, from the cache in folder when its key matches."""
    folder = Path(folder)
    prepare_cache(folder, cache_key())

    def one(corner):
        path = folder / MIM_FILE.format(corner=corner_label(corner))
        try:
            rows = list(csv.reader(io.StringIO(path.read_text())))
            return _mim_table(corner.name, [float(value) for value in rows[1]])
        except (OSError, IndexError, ValueError, TableError):
            pass
        run = folder / "runs" / f"cap_mim_m3_1_{corner_label(corner)}"
        output = simulate(render_mim_deck(), run, "", corner.process, corner.temp, vdd=corner.vdd, cell="empty",
                          cap=getattr(corner, "cap", None))
        capacitances = parse_mim(output, run)
        table = _mim_table(corner.name, capacitances)
        partial = path.with_suffix(".partial")
        partial.write_text(",".join(f"side_{side:g}" for side in MIM_SIDES) + "\n"
                           + ",".join(f"{value:.12g}" for value in capacitances) + "\n")
        os.replace(partial, path)
        return table

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip((corner.name for corner in corners), pool.map(one, corners)))
