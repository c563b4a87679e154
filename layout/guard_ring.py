import argparse
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from sky130_gds import LABEL_PURPOSES, LAYERS, InputError, read_cell

LABELLED = ("li", "met1", "met2", "met3", "met4", "met5")

GROUND = "vss"

# Longest stretch of a tap ring that may go without a contact, in um
MAX_UNCONTACTED = 5.0

# Widest gap in a ring that is named as a gap, in um. A wider opening is
# reported as a missing ring, since it can no longer be told from two
# separate pieces of tap.
MAX_NAMED_GAP = 10.0

# Boxes named in one fault before the rest are counted
LISTED = 5


@dataclass
class Check:
    name: str
    passed: bool
    reason: str


@dataclass
class Ring:
    tap: db.Region
    inside: db.Region
    hull: db.Box
    gaps: list


# READING

def layer_index(layout, name):
    number, datatype = LAYERS[name]
    return layout.find_layer(number, datatype)


def flat_regions(layout, cell):
    regions = {}
    for name in LAYERS:
        index = layer_index(layout, name)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def top_labels(layout, cell):
    labels = []
    for conductor in LABELLED:
        number = LAYERS[conductor][0]
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                labels.append((shape.text_string, conductor, shape.text_pos))
    return labels


# GEOMETRY

class Units:
    def __init__(self, dbu):
        self.dbu = dbu

    def grid(self, microns):
        return int(round(microns / self.dbu))

    def box(self, box):
        d = self.dbu
        return f"({box.left * d:.3f}, {box.bottom * d:.3f})-({box.right * d:.3f}, {box.top * d:.3f}) um"

    def boxes(self, region, limit=LISTED):
        shapes = sorted((polygon.bbox() for polygon in region.each()), key=lambda b: (b.left, b.bottom))
        text = ", ".join(self.box(box) for box in shapes[:limit])
        if len(shapes) > limit:
            text += f" and {len(shapes) - limit} more"
        return text


def hull_region(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def holes_region(polygon):
    holes = db.Region()
    for n in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(n))))
    return holes.merged()


def enclosed_area(polygon):
    return db.Polygon(list(polygon.each_point_hull())).area() - polygon.area()


def largest_loop(region):
    loops = [polygon for polygon in region.each() if polygon.holes() > 0]
    if not loops:
        return None
    return max(loops, key=lambda polygon: (enclosed_area(polygon), polygon.bbox().left, polygon.bbox().bottom))


def loop_at(tap, reach):
    # Closing bridges every opening narrower than twice the reach, but it also
    # fills small holes. Only bridges that meet the outside are kept, so holes
    # survive, and a kept bridge that also meets a hole of the loop cuts across
    # the ring and is a gap.
    closed = tap.sized(reach).sized(-reach).merged() if reach else tap
    outside = closed.hulls().edges()
    bridges = (closed - tap).merged().interacting(outside)
    loop = largest_loop((tap + bridges).merged())
    if loop is None:
        return None

    inside = holes_region(loop)
    gaps = (bridges & db.Region(loop)).merged().interacting(hull_region(loop).edges()).interacting(inside.edges())
    return Ring(tap=(tap & db.Region(loop)).merged(), inside=inside, hull=loop.bbox(),
                gaps=sorted((polygon.bbox() for polygon in gaps.each()), key=lambda b: (b.left, b.bottom)))


def find_ring(tap, units):
    if tap.is_empty():
        return None

    # Reaches double from one database unit, so that a narrow gap is bridged
    # before a small ring's own hole fills. Equal loops keep the least reach.
    limit = units.grid(MAX_NAMED_GAP / 2)
    best = None
    reach = 0
    while True:
        ring = loop_at(tap, reach)
        if ring is not None and (best is None or ring.inside.area() > best.inside.area()):
            best = ring
        if reach >= limit:
            return best
        reach = min(max(1, 2 * reach), limit)


def uncontacted(tap, regions, units):
    landed = (regions["licon"] & regions["li"]).inside(tap)
    reach = units.grid(MAX_UNCONTACTED / 2)
    return landed, (tap - landed.sized(reach)).merged()


# CONNECTIVITY

def conductors(regions):
    diff = regions["diff"]
    return {
        "tap": regions["tap"],
        "source_drain": (diff - regions["poly"]).merged(),
        "poly": regions["poly"],
        "li": regions["li"],
        "met1": regions["met1"],
        "met2": regions["met2"],
        "met3": regions["met3"],
        "met4": regions["met4"],
        "met5": regions["met5"],
        "capm": regions["capm"],
        "cap2m": regions["cap2m"],
    }


def links(regions, layers):
    # A via over a MiM top plate lands on the plate, not on the metal below it
    via3 = regions["via3"]
    via4 = regions["via4"]
    pairs = [
        ("tap", "li", regions["licon"]),
        ("source_drain", "li", regions["licon"]),
        ("poly", "li", regions["licon"]),
        ("li", "met1", regions["mcon"]),
        ("met1", "met2", regions["via"]),
        ("met2", "met3", regions["via2"]),
        ("met3", "met4", via3 - regions["capm"]),
        ("capm", "met4", via3 & regions["capm"]),
        ("met4", "met5", via4 - regions["cap2m"]),
        ("cap2m", "met5", via4 & regions["cap2m"]),
    ]
    return [(lower, upper, (cut & layers[lower] & layers[upper]).merged()) for lower, upper, cut in pairs]


def trace_net(seed_layer, seed, regions):
    # Wells and the substrate join nothing here, so two taps share a net only
    # through contacts and metal.
    layers = conductors(regions)
    joints = links(regions, layers)
    net = {name: db.Region() for name in layers}
    net[seed_layer] = layers[seed_layer].overlapping(seed)

    size = -1
    while size != sum(region.count() for region in net.values()):
        size = sum(region.count() for region in net.values())
        for lower, upper, cuts in joints:
            if not net[lower].is_empty():
                net[upper] = layers[upper].overlapping(cuts.overlapping(net[lower])) + net[upper]
            if not net[upper].is_empty():
                net[lower] = layers[lower].overlapping(cuts.overlapping(net[upper])) + net[lower]
            net[upper] = net[upper].merged()
            net[lower] = net[lower].merged()
    return net


def net_labels(net, labels):
    names = set()
    for text, conductor, position in labels:
        spot = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        if not net[conductor].interacting(spot).is_empty():
            names.add(text)
    return names


# CHECKS

def check_ring(ring, units):
    name = "p-tap ring"
    if ring is None:
        return Check(name, False, "no closed loop of p+ tap outside the n-wells"
                     f" and no gap under {MAX_NAMED_GAP:g} um that would close one")
    if ring.gaps:
        gaps = ", ".join(f"gap at {units.box(box)}" for box in ring.gaps[:LISTED])
        if len(ring.gaps) > LISTED:
            gaps += f" and {len(ring.gaps) - LISTED} more"
        return Check(name, False, f"ring around {units.box(ring.hull)} is open: {gaps}")
    return Check(name, True, f"closed loop of p+ tap around {units.box(ring.hull)}")


def check_devices(ring, regions, units):
    name = "devices inside ring"
    if ring is None:
        return Check(name, False, "no p-tap ring to enclose the devices")

    parts = {
        "diff": regions["diff"],
        "gate": regions["poly"] & regions["diff"],
        "deep n-well": regions["dnwell"],
        "n-well": regions["nwell"],
    }
    outside = []
    counted = []
    for part, region in parts.items():
        counted.append(f"{region.count()} {part}")
        stray = (region - ring.inside).merged()
        if not stray.is_empty():
            outside.append(f"{part} at {units.boxes(stray)}")
    if outside:
        return Check(name, False, "outside the ring: " + ", ".join(outside))
    return Check(name, True, "all inside the ring (" + ", ".join(counted) + " shapes)")


def check_ring_contacts(ring, regions, labels, units):
    name = "ring contacts"
    if ring is None:
        return Check(name, False, "no p-tap ring to check")

    landed, bare = uncontacted(ring.tap, regions, units)
    if landed.is_empty():
        return Check(name, False, "no licon under li on the ring")
    if not bare.is_empty():
        return Check(name, False, f"{landed.count()} licon under li, but no contact within"
                     f" {MAX_UNCONTACTED / 2:g} um of {units.boxes(bare)}")

    grounds = [label for label in labels if label[0].lower() == GROUND]
    if not grounds:
        return Check(name, True, f"{landed.count()} licon under li, at most {MAX_UNCONTACTED:g} um apart."
                     f" The top cell has no '{GROUND}' label, so the ring's net is not checked")

    names = net_labels(trace_net("tap", ring.tap, regions), labels)
    if not any(text.lower() == GROUND for text in names):
        where = ", ".join(f"{conductor} at ({position.x * units.dbu:.3f}, {position.y * units.dbu:.3f}) um"
                          for _, conductor, position in grounds[:LISTED])
        return Check(name, False, f"the ring's net does not reach the '{GROUND}' label on {where}")
    others = sorted(text for text in names if text.lower() != GROUND)
    if others:
        return Check(name, False, f"the ring's net carries '{GROUND}' and also " + ", ".join(others))
    return Check(name, True, f"{landed.count()} licon under li, at most {MAX_UNCONTACTED:g} um apart,"
                 f" and the ring's net carries the '{GROUND}' label")


def check_deep_wells(regions, units):
    name = "deep n-well rings"
    wells = regions["dnwell"]
    if wells.is_empty():
        return Check(name, True, "no deep n-well")

    ntap = ((regions["tap"] & regions["nsdm"]) - regions["psdm"]).merged()
    faults = []
    for well in wells.each():
        where = units.box(well.bbox())
        well_region = db.Region(well)
        edge = well_region.edges()

        # N-well ring
        open_edge = edge.outside_part(regions["nwell"]).merged()
        if not open_edge.is_empty():
            spans = sorted((e.bbox() for e in open_edge.each()), key=lambda b: (b.left, b.bottom))
            listed = ", ".join(units.box(box) for box in spans[:LISTED])
            faults.append(f"deep n-well {where}: n-well ring open along {listed}")
            continue
        ring_well = regions["nwell"].interacting(edge)

        # N-tap ring
        ring = find_ring((ntap & ring_well).merged(), units)
        if ring is None:
            faults.append(f"deep n-well {where}: no closed n-tap loop on its n-well ring")
            continue
        if ring.gaps:
            gaps = ", ".join(units.box(box) for box in ring.gaps[:LISTED])
            faults.append(f"deep n-well {where}: n-tap ring open, gap at {gaps}")
            continue
        isolated = (well_region - ring_well).merged()
        stray = (isolated - ring.inside).merged()
        if not stray.is_empty():
            faults.append(f"deep n-well {where}: p-well at {units.boxes(stray)} is not inside the n-tap ring")
            continue

        # N-tap contacts
        landed, bare = uncontacted(ring.tap, regions, units)
        if landed.is_empty():
            faults.append(f"deep n-well {where}: no licon under li on the n-tap ring")
        elif not bare.is_empty():
            faults.append(f"deep n-well {where}: no n-tap contact within {MAX_UNCONTACTED / 2:g} um"
                          f" of {units.boxes(bare)}")

    if faults:
        return Check(name, False, "; ".join(faults))
    return Check(name, True, f"{wells.count()} deep n-well, each in a closed n-well ring"
                 " with a contacted n-tap loop")


def run_checks(path, cell_name):
    layout, cell = read_cell(path, cell_name)
    labels = top_labels(layout, cell)
    regions = flat_regions(layout, cell)
    units = Units(layout.dbu)

    if regions["diff"].is_empty():
        raise InputError(f"{path}: cell '{cell_name}' has no devices (no diff on 65/20)")

    ptap = ((regions["tap"] & regions["psdm"]) - regions["nsdm"] - regions["nwell"] - regions["dnwell"]).merged()
    ring = find_ring(ptap, units)
    return [
        check_ring(ring, units),
        check_devices(ring, regions, units),
        check_ring_contacts(ring, regions, labels, units),
        check_deep_wells(regions, units),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the p-tap guard ring and deep n-well rings of a cell.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", default="dai_core", help="cell to check (default dai_core)")
    arguments = parser.parse_args(argv)

    try:
        checks = run_checks(arguments.gds, arguments.cell)
    except InputError as error:
        print(f"FAIL input: {error}")
        print("GUARD RING FAIL")
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"FAIL internal: {type(error).__name__}: {error}")
        print("GUARD RING FAIL")
        return 3

    for check in checks:
        print(f"{'PASS' if check.passed else 'FAIL'} {check.name}: {check.reason}")
    passed = all(check.passed for check in checks)
    print(f"GUARD RING {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
