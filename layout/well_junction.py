import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import traceback
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from sky130_gds import LABEL_PURPOSES, LAYERS, InputError, read_cell

LABELLED = ("li", "met1", "met2", "met3", "met4")

# The GDS carries port labels only. The gyrator pair's drains in the inp
# wells are n2a and in the inn wells n2b, so an unlabelled net is named
# after the port whose wells it drains. The well of the cross-coupled pair,
# with drains on both ports, is named tail.
DRAIN_NETS = {"inp": "n2a", "inn": "n2b"}

KIT_DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn"
SIMULATION_SECONDS = 300


@dataclass
class Well:
    box: db.DBox
    shape: db.Region
    area: float
    perimeter: float
    net: str = ""
    reverse: float = 0.0
    magic: float = 0.0
    kit: float = 0.0


# READING

def magic_area_term(tech):
    """Magic's p-well over deep n-well area capacitance in aF/um2, from the extract section of its tech file."""
    tech = Path(tech)
    if not tech.is_file():
        raise InputError(f"{tech}: no Magic tech file")

    section = re.search(r"(?ms)^extract\b(.*?)^end\b", tech.read_text(errors="replace"))
    if section is None:
        raise InputError(f"{tech}: no extract section")
    if not re.search(r"(?m)^\s*units\s+microns\b", section[1]):
        raise InputError(f"{tech}: extract section is not in microns, so its capacitances are not in aF/um2")

    values = set()
    for types, lower, value in re.findall(r"(?m)^\s*defaultoverlap\s+(\S+)\s+well\s+(\S+)\s+dwell\s+(\S+)",
                                          section[1]):
        if "pwell" in types.split(",") and "dnwell" in lower.split(","):
            values.add(float(value))
    if len(values) != 1:
        found = ", ".join(f"{value:g}" for value in sorted(values)) or "none"
        raise InputError(f"{tech}: expected one p-well over deep n-well overlap capacitance, found {found}")
    return values.pop()


# WELLS

def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def isolated_wells(layout, cell, path):
    # Magic writes no p-well layer: its GDS style cuts the p-well islands out
    # of NWELL and leaves them implicit. An isolated p-well is therefore deep
    # n-well that no n-well covers.
    deep = region(layout, cell, "dnwell")
    if deep.is_empty():
        raise InputError(f"{path}: no deep n-well (64/18) in cell '{cell.name}'")
    islands = (deep - region(layout, cell, "nwell")).merged()
    if islands.is_empty():
        raise InputError(f"{path}: no isolated p-well; n-well (64/20) covers all of the deep n-well")

    # An island that meets the deep n-well edge is open to the substrate
    dbu = layout.dbu
    open_islands = islands.interacting(deep.edges())
    if not open_islands.is_empty():
        where = ", ".join(str(polygon.bbox().to_dtype(dbu)) for polygon in open_islands.each())
        raise InputError(f"{path}: p-well at {where} reaches the deep n-well edge, so it is not isolated")

    wells = [Well(box=polygon.bbox().to_dtype(dbu), shape=db.Region(polygon), area=polygon.area() * dbu * dbu,
                  perimeter=polygon.perimeter() * dbu) for polygon in islands.each()]
    return sorted(wells, key=lambda well: (well.box.left, well.box.bottom)), islands


# CONNECTIVITY

def extract_nets(layout, cell, islands):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*numbers), name) for name, numbers in LAYERS.items()}

    well = l2n.make_polygon_layer(layout.layer(), "isolated")
    well.insert(islands)
    ptap = layers["tap"] & layers["psdm"] & well
    source_drain = layers["diff"] - layers["poly"]
    via3 = layers["via3"] - layers["capm"]
    plate_via = layers["via3"] & layers["capm"]
    for name, derived in (("ptap", ptap), ("source_drain", source_drain), ("via3_plain", via3),
                          ("via3_plate", plate_via)):
        l2n.register(derived, name)

    for conductor in (well, ptap, source_drain, layers["poly"], layers["licon"], layers["li"], layers["mcon"],
                      layers["met1"], layers["via"], layers["met2"], layers["via2"], layers["met3"], via3,
                      plate_via, layers["met4"], layers["capm"]):
        l2n.connect(conductor)
    joints = [(well, ptap), (ptap, layers["licon"]), (source_drain, layers["licon"]),
              (layers["poly"], layers["licon"]), (layers["licon"], layers["li"]), (layers["li"], layers["mcon"]),
              (layers["mcon"], layers["met1"]), (layers["met1"], layers["via"]), (layers["via"], layers["met2"]),
              (layers["met2"], layers["via2"]), (layers["via2"], layers["met3"]), (layers["met3"], via3),
              (via3, layers["met4"]), (layers["capm"], plate_via), (plate_via, layers["met4"])]
    for lower, upper in joints:
        l2n.connect(lower, upper)

    for conductor in LABELLED:
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(LAYERS[conductor][0], purpose)
            if index is not None:
                l2n.connect(layers[conductor], l2n.make_text_layer(index, f"{conductor}_{purpose}"))

    l2n.extract_netlist()
    return l2n, well, ptap, source_drain


def name_wells(wells, layout, cell, islands):
    l2n, well_layer, ptap, source_drain = extract_nets(layout, cell, islands)
    top = l2n.netlist().circuit_by_name(cell.name)
    if top is None:
        raise InputError(f"cell '{cell.name}' gave no circuit in the net extraction")
    nets = list(top.each_net())

    def shapes(net, layer):
        return l2n.shapes_of_net(net, layer, True)

    owners = []
    for well in wells:
        found = [net for net in nets if not shapes(net, well_layer).overlapping(well.shape).is_empty()]
        owners.append(found[0] if found else None)
    names = {net.cluster_id: net.name for net in nets if net.name}

    # Drains of the labelled wells name the internal nets
    for port, internal in DRAIN_NETS.items():
        port_wells = db.Region()
        for well, owner in zip(wells, owners):
            if owner is not None and names.get(owner.cluster_id) == port:
                port_wells += well.shape
        drained = [net for net in nets if net.cluster_id not in names
                   and not shapes(net, source_drain).inside(port_wells).is_empty()]
        if len(drained) == 1:
            names[drained[0].cluster_id] = internal

    # The cross-coupled pair's well holds drains on both ports, and its body is tail
    for well, owner in zip(wells, owners):
        if owner is None or owner.cluster_id in names:
            continue
        inside = {names.get(net.cluster_id) for net in nets
                  if not shapes(net, source_drain).inside(well.shape).is_empty()}
        if {"inp", "inn"} <= inside:
            names[owner.cluster_id] = "tail"

    for index, (well, owner) in enumerate(zip(wells, owners), 1):
        if owner is None or shapes(owner, ptap).is_empty():
            well.net = f"floating_{index}"
        else:
            well.net = names.setdefault(owner.cluster_id, f"unlabelled_{index}")
    return wells


# CAPACITANCE

def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set, so the sky130A models cannot be found")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise InputError(f"{library}: no sky130A model library")
    return library


def kit_capacitance(junctions, corner="tt", temp=27.0):
    """Junction capacitance in F of the kit's pw2dn diode for each (area um2, perimeter um, reverse bias V)."""
    if not shutil.which("ngspice"):
        raise InputError("ngspice is not on the PATH")
    library = kit_library()
    for area, perimeter, reverse in junctions:
        if area < 0 or perimeter < 0:
            raise InputError(f"junction of {area:g} um2 and {perimeter:g} um: area and perimeter must not be negative")
        if reverse < 0:
            raise InputError(f"reverse bias of {reverse:g} V: the well junction must not be forward biased")

    lines = ["* pw2dn junctions", f'.lib "{library}" {corner}', f".temp {temp:g}"]
    for index, (area, perimeter, reverse) in enumerate(junctions, 1):
        lines.append(f"Vw{index} c{index} 0 {reverse:.6g}")
        lines.append(f"Xw{index} 0 c{index} {KIT_DIODE} area={area:.6g} perim={perimeter:.6g}")
    probes = [f"@d.xw{index}.d{KIT_DIODE}[cd]" for index in range(1, len(junctions) + 1)]
    lines += [".control", "op", *(f"print {probe}" for probe in probes), ".endc", ".end", ""]

    with tempfile.TemporaryDirectory(prefix="well_junction_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text((library.parent / "spinit").read_text() + "\nset num_threads=1\n")
        (folder / "junction.sp").write_text("\n".join(lines))
        try:
            done = subprocess.run(["ngspice", "-b", "junction.sp"], cwd=folder, capture_output=True, text=True,
                                  stdin=subprocess.DEVNULL, timeout=SIMULATION_SECONDS)
        except subprocess.TimeoutExpired:
            raise InputError(f"ngspice ran over {SIMULATION_SECONDS} s on the junction deck") from None

    output = done.stdout + done.stderr
    tail = "\n".join(output.strip().splitlines()[-10:])
    if done.returncode != 0 or re.search(r"(?m)^\s*Error", output):
        raise InputError(f"ngspice failed on the junction deck with exit code {done.returncode}:\n{tail}")
    values = []
    for probe in probes:
        found = re.search(rf"(?m)^{re.escape(probe)} = (\S+)$", done.stdout)
        if not found:
            raise InputError(f"ngspice printed no value for {probe}:\n{tail}")
        values.append(float(found[1]))
    return values


# REPORT

def measure(path, cell_name, tech, biases, default_bias, corner, temp):
    layout, cell = read_cell(path, cell_name)
    cell.flatten(True)
    term = magic_area_term(tech)
    wells, islands = isolated_wells(layout, cell, path)
    name_wells(wells, layout, cell, islands)

    stray = sorted(set(biases) - {well.net for well in wells})
    if stray:
        raise InputError(f"bias given for {', '.join(stray)}, which holds no isolated p-well")
    for well in wells:
        well.reverse = biases.get(well.net, default_bias)
        well.magic = term * well.area * 1e-18
    farads = kit_capacitance([(well.area, well.perimeter, well.reverse) for well in wells], corner, temp)
    for well, value in zip(wells, farads):
        well.kit = value
    return wells, term


def totals(wells):
    nets = {}
    for well in wells:
        nets.setdefault(well.net, []).append(well)
    return sorted(nets.items())


def report(wells, term, corner, temp):
    femto = 1e15
    lines = [f"Magic area term: {term:g} aF/um2 for p-well over deep n-well, no perimeter term",
             f"Kit model: {KIT_DIODE} at {corner} {temp:g} C",
             "",
             f"{'well':>4}  {'net':<12} {'box (um)':<34} {'area um2':>9} {'perim um':>9} {'reverse V':>9}"
             f" {'Magic fF':>9} {'kit fF':>9}"]
    for index, well in enumerate(wells, 1):
        box = f"({well.box.left:.3f}, {well.box.bottom:.3f})-({well.box.right:.3f}, {well.box.top:.3f})"
        lines.append(f"{index:>4}  {well.net:<12} {box:<34} {well.area:9.3f} {well.perimeter:9.3f}"
                     f" {well.reverse:9.3f} {well.magic * femto:9.3f} {well.kit * femto:9.3f}")
    lines += ["", f"{'net':<12} {'wells':>5} {'area um2':>9} {'perim um':>9} {'Magic fF':>9} {'kit fF':>9}"
              f" {'kit-Magic fF':>12}"]
    for net, group in totals(wells):
        area = sum(well.area for well in group)
        perimeter = sum(well.perimeter for well in group)
        magic = sum(well.magic for well in group) * femto
        kit = sum(well.kit for well in group) * femto
        lines.append(f"{net:<12} {len(group):>5} {area:9.3f} {perimeter:9.3f} {magic:9.3f} {kit:9.3f}"
                     f" {kit - magic:12.3f}")
    return "\n".join(lines)


def default_tech():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set, so the sky130A Magic tech file cannot be found")
    return Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def parse_bias(text):
    net, separator, value = text.partition("=")
    try:
        if not separator or not net:
            raise ValueError
        return net, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not NET=VOLTS") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure the isolated p-wells of a cell and compare Magic's area-only capacitance"
                    " with the kit's pw2dn junction model.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", default="dai_core", help="cell to measure (default dai_core)")
    parser.add_argument("--tech", help="Magic tech file (default the sky130A one under PDK_ROOT)")
    parser.add_argument("--bias", action="append", type=parse_bias, default=[], metavar="NET=VOLTS",
                        help="reverse bias from the deep n-well to the wells of NET, repeatable")
    parser.add_argument("--default-bias", type=float, default=0.0, metavar="VOLTS",
                        help="reverse bias of the wells of nets not named by --bias (default 0)")
    parser.add_argument("--corner", default="tt", help="kit model corner (default tt)")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C (default 27)")
    arguments = parser.parse_args(argv)

    try:
        tech = arguments.tech or default_tech()
        wells, term = measure(arguments.gds, arguments.cell, tech, dict(arguments.bias),
                              arguments.default_bias, arguments.corner, arguments.temp)
    except InputError as error:
        print(f"FAIL input: {error}")
        print("WELL JUNCTION FAIL")
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"FAIL internal: {type(error).__name__}: {error}")
        print("WELL JUNCTION FAIL")
        return 3

    print(report(wells, term, arguments.corner, arguments.temp))
    return 0


if __name__ == "__main__":
    sys.exit(main())
