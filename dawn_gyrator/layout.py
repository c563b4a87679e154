from .design import DEVICE_KEYS, PORTS, instance_groups
from .primitives import (GRID, RING_CLEARANCE, RING_INSIDE, RING_OUTSIDE, SLOT_GAP, SPINE_PITCH, SPINE_WIDTH,
                         WELL_ENCLOSURE, Fet, LayoutError, Plan, Row, Slot, bands, build_cell, draw_deep_well,
                         draw_islands, draw_ring, draw_row, draw_spine, dummy_slot, render_cell, snap, unit_slots,
                         wire_slot, write_script)


# Track pitch under the islands, wider than in the rows
CORE_PITCH = 1.0

# The MiM is metal only, so the guard ring need only stay clear of its plates
MIM_MARGIN = 0.3

# MP stands in an n-well row; every other device in a p-well island or on the substrate
PMOS_KEYS = ("mp",)

# Mirrors folded into stacked rows
MT_ROWS = 3
ML_ROWS = 9
MP_ROWS = 9

# Track pitch of the mirror rows. The port nets run the length of every ML and MP row, and at 0.6 um pitch with
# the mirrors in six rows they took 99 fF to AC ground per port node, against 72 fF in nine rows at 1.2 um
MIRROR_PITCH = 1.2

# Spine order across the bus between the columns
LEFT_SPINES = ("tail", "iqn_ref", "vss", "inp", "vdd", "inn")
RIGHT_SPINES = ("inp", "vdd", "inn", "vss", "il_ref", "iqp_ref")
STRAP_WIDTH = 0.4
STRAP_SEPARATION = 1.2
COLUMN_GAP = 0.8

# Strip tracks under the islands from the top, n2a and n2b each beside one port only
CORE_STRIPS = ("n2a", "inp", "vdd", "inn", "n2b")
LOCAL_NETS = ("n2a", "n2b")


# DEVICE ROWS

def _fet(design, key, fingers=None):
    return Fet.of(design.devices[key], fingers)


def _units(design, key, name, drain, gate, source, drain_left=False):
    return unit_slots(design.devices[key], name, drain, gate, source, drain_left)


def _dummy(design, key, net):
    return dummy_slot(design.devices[key], net)


def _centroid(design, key, groups, net):
    """Units of each group split over the two halves, mirrored about the centre, a dummy at each end."""
    units = design.devices[key].units
    if units % 2:
        raise LayoutError(f"device.{key}: field 'units' must be even for a common-centroid row, not {units}")
    left = [group[index] for index in range(0, units, 2) for group in groups]
    right = [group[index] for index in range(1, units, 2) for group in groups]
    return [_dummy(design, key, net)] + left + right[::-1] + [_dummy(design, key, net)]


def _island(design, name, unit, drain, gate, source, dummy_left):
    """One M1 unit with a dummy finger on the island's outer edge, all of the dummy on the source."""
    device = design.devices["m1"]
    fet = _fet(design, "m1", device.fingers + 1)
    strips = [source if index % 2 == 0 else drain for index in range(device.fingers + 1)]
    gates = [gate] * device.fingers
    names = [f"{name}_{unit}_{finger + 1}" for finger in range(device.fingers)]
    if dummy_left:
        return Slot(fet, [source] + strips, [source] + gates, names, bridges=((0, 0),))
    return Slot(fet, strips[::-1] + [source], gates + [source], names, bridges=((fet.nf - 1, fet.nf),))


def _load(design, name, source):
    """M3 units with every gate tied to the vdd drain beside it, so no vdd track runs above the core."""
    slots = _units(design, "m3", name, "vdd", "vdd", source)
    for slot in slots:
        slot.bridges = tuple((gate, gate + 1 - gate % 2) for gate in range(slot.fet.nf))
    return slots


def island_row(design):
    units = design.devices["m1"].units
    if units != 2:
        raise LayoutError(f"device.m1: field 'units' must be 2 for the A B B A islands, not {units}")
    islands = [(slot, "n2a") for slot in _load(design, "M3a", "n2a")]
    islands.append((_island(design, "M1a", 1, "n2a", "n2b", "inp", True), "inp"))
    islands.append((_island(design, "M1b", 1, "n2b", "n2a", "inn", True), "inn"))
    islands.append((_island(design, "M1b", 2, "n2b", "n2a", "inn", False), "inn"))
    islands.append((_island(design, "M1a", 2, "n2a", "n2b", "inp", False), "inp"))
    islands += [(slot, "n2b") for slot in _load(design, "M3b", "n2b")]
    return islands


def _check_models(design):
    for key in DEVICE_KEYS:
        model = design.devices[key].model
        if model.startswith("pfet") != (key in PMOS_KEYS):
            wanted = "a pfet for its n-well row" if key in PMOS_KEYS else "an nfet for its p-well or substrate row"
            raise LayoutError(f"device.{key}: field 'model' must be {wanted}, not {model!r}")


def _fold(key, kind, slots, rows, body="vss", column="left"):
    """A mirrored row cut into stacked rows; consecutive pieces keep every group's centroid in the middle."""
    if len(slots) % rows:
        raise LayoutError(f"device.{key}: field 'units' gives {len(slots)} devices with the two dummies, which do not "
                          f"fold into {rows} rows")
    size = len(slots) // rows
    return [Row(kind, slots[index * size:(index + 1) * size], body, column) for index in range(rows)]


def device_rows(design):
    """M2 goes under the core in the same deep n-well, MT below it, and ML and MP in a column beside the core with
    their drains towards it."""
    m2a = _units(design, "m2", "M2a", "inp", "inn", "tail")
    m2b = _units(design, "m2", "M2b", "inn", "inp", "tail")
    mt = _units(design, "mt", "MT", "tail", "iqn_ref", "vss")
    mla = _units(design, "ml", "MLa", "inp", "il_ref", "vss", drain_left=True)
    mlb = _units(design, "ml", "MLb", "inn", "il_ref", "vss", drain_left=True)
    mpa = _units(design, "mp", "MPa", "inp", "iqp_ref", "vdd", drain_left=True)
    mpb = _units(design, "mp", "MPb", "inn", "iqp_ref", "vdd", drain_left=True)
    return (_fold("m2", "island", _centroid(design, "m2", [m2a, m2b], "tail"), 1, body="tail")
            + _fold("mt", "substrate", _centroid(design, "mt", [mt], "vss"), MT_ROWS)
            + _fold("ml", "substrate", _centroid(design, "ml", [mla, mlb], "vss"), ML_ROWS, column="right")
            + _fold("mp", "nwell", _centroid(design, "mp", [mpa, mpb], "vdd"), MP_ROWS, body="vdd", column="right"))


# DRAWING

def draw_core_islands(plan, islands, left, top):
    """The core's islands, their tracks in the core's order and pitch."""
    return draw_islands(plan, islands, left, top, gate_order=("n2b", "n2a"), strip_order=CORE_STRIPS,
                        pitch=CORE_PITCH)


def draw_well_row(plan, row, left, top):
    """A row in one isolated p-well whose body tap is on the row's body net, to go inside a deep n-well."""
    gate_tracks, strip_tracks, y, tap_bottom, tap_top, bottom = bands(row.slots, top)
    cursor = left + RING_OUTSIDE + RING_INSIDE + WELL_ENCLOSURE
    for slot in row.slots:
        slot.x = snap(cursor + slot.fet.half_width)
        cursor += 2 * slot.fet.half_width + SLOT_GAP
    first = row.slots[0].x - row.slots[0].fet.half_width
    last = row.slots[-1].x + row.slots[-1].fet.half_width
    well = (first - WELL_ENCLOSURE, tap_bottom - 0.2, last + WELL_ENCLOSURE,
            y + max(slot.fet.pad_top for slot in row.slots) + 0.1)
    plan.rect("pwell", *well)
    plan.tap("p", first, tap_bottom, last, tap_top)

    for slot in row.slots:
        plan.place("sky130_fd_pr__" + slot.fet.model, slot.fet.parameters(), slot.x, y, slot.names)
        wire_slot(plan, slot, y, gate_tracks, strip_tracks, row.body, (tap_bottom + tap_top) / 2)
    return dict(right=well[2] + RING_INSIDE + RING_OUTSIDE, bottom=bottom, top=top, wells=[well])


def draw_mim(plan, design, left, gate_tracks):
    """Two cross-connected MiM halves over the islands' gate tracks, bottom plates on met3, tops on met4.

    Returns the right and top edges and, for each top-plate net, the x of its met3 pad, where the net's local
    connector drops to the strip tracks."""
    half_width, half_length = design.mim.w / 2, design.mim.l / 2
    y = snap((gate_tracks["n2a"] + gate_tracks["n2b"]) / 2)
    if abs(gate_tracks["n2a"] - y) > half_length - 0.4:
        raise LayoutError(f"mim: field 'l' of {design.mim.l:g} um is too short to reach the n2a and n2b tracks")

    # Capacitor cut and top plate, from the generator with its bottom-plate contact on the right
    capm_left, capm_right = -half_width - 0.73, half_width - 0.73
    contact_left = capm_left + 0.2
    plate_right = half_width + 0.93

    # Unrelated met3 stays 1.34 um away from the capacitor cut
    pad = capm_left - 1.6
    x = snap(left + 0.6 - pad)
    pads = {}
    for name, top, bottom in (("C2a", "n2a", "n2b"), ("C2b", "n2b", "n2a")):
        plan.place("sky130_fd_pr__cap_mim_m3_1", f"w {design.mim.w:g} l {design.mim.l:g}", x, y, [name])

        # Plates as the generator draws them, named for the block's clearance check
        plan.wire(bottom, "metal3", x - plate_right, y - half_length - 0.2, x + plate_right, y + half_length + 0.2,
                  paint=False)
        plan.wire(top, "metal4", x - half_width - 0.535, y - half_length - 0.14, x + half_width + 0.91,
                  y + half_length + 0.14, paint=False)

        # Top-plate pad
        plan.square("metal3", x + pad, gate_tracks[top], 0.5)
        plan.via2(x + pad, gate_tracks[top])
        plan.via3(x + pad, gate_tracks[top])
        plan.rect("metal4", x + pad - 0.2, gate_tracks[top] - 0.2, x + contact_left + 0.3, gate_tracks[top] + 0.2)
        plan.point(top, gate_tracks[top], x + pad)
        pads[top] = snap(x + pad)
        plan.via2(x + capm_right + 0.5, gate_tracks[bottom])
        plan.point(bottom, gate_tracks[bottom], x + capm_right + 0.5)
        right = x + plate_right
        x = snap(x + 2 * half_width + 4.0)
    return right, snap(y + half_length + 0.2), pads


def _span(points, net):
    ys = [y for name, y in points if name == net]
    return min(ys), max(ys)


def _strap_level(spans, taken):
    """A strap height inside both spines where they overlap, clear of the straps already placed."""
    low = max(span[0] for span in spans)
    high = min(span[1] for span in spans)
    if low > high:
        low, high = high, low
    steps = int(round((high - low) / GRID))
    for step in sorted(range(steps + 1), key=lambda step: abs(2 * step - steps)):
        y = snap(low + step * GRID)
        if all(abs(y - other) >= STRAP_SEPARATION for other in taken):
            return y
    raise LayoutError(f"dai_core layout: no room for a strap between {low:.3f} and {high:.3f} um")


def draw_bus(plan, left_points, right_points, x):
    """Spines of the left column, then of the right; a net on both gets a met4 strap across the bus."""
    for side, order, points in (("left", LEFT_SPINES, left_points), ("right", RIGHT_SPINES, right_points)):
        stray = {net for net, _ in points} - set(order)
        if stray:
            raise LayoutError(f"dai_core layout: no spine on the {side} of the bus for nets {sorted(stray)}")

    spines = {}
    for side, order, points in (("left", LEFT_SPINES, left_points), ("right", RIGHT_SPINES, right_points)):
        for net in order:
            if any(name == net for name, _ in points):
                spines[(side, net)] = snap(x)
                x += SPINE_PITCH

    # Straps
    straps = {}
    for net in RIGHT_SPINES:
        if ("left", net) in spines and ("right", net) in spines:
            straps[net] = _strap_level([_span(left_points, net), _span(right_points, net)], straps.values())

    # Spines and port labels
    tops = {}
    for (side, net), spine in spines.items():
        points = left_points if side == "left" else right_points
        ys = draw_spine(plan, points, net, spine, [straps[net]] if net in straps else [])
        if net in straps:
            plan.via3(spine, straps[net])
        if net in PORTS and net not in tops:
            tops[net] = (spine, ys[-1])
    for net, y in straps.items():
        plan.wire(net, "metal4", spines[("left", net)] - 0.2, y - STRAP_WIDTH / 2, spines[("right", net)] + 0.2,
                  y + STRAP_WIDTH / 2)
    for net, (spine, y) in tops.items():
        plan.labels.append((net, spine - SPINE_WIDTH / 2, y - 0.2, spine + SPINE_WIDTH / 2, y + 0.2))
    return x - SPINE_PITCH


def plan_layout(design):
    _check_models(design)
    plan = Plan()
    rows = device_rows(design)
    ring_left = -RING_CLEARANCE

    # LEFT COLUMN
    core = draw_core_islands(plan, island_row(design), 0.0, 0.0)
    wells = list(core["wells"])
    deep_right = core["right"]
    left_bottom = core["bottom"]
    for row in rows:
        if row.kind == "island":
            placed = draw_well_row(plan, row, 0.0, left_bottom)
            wells += placed["wells"]
            deep_right = max(deep_right, placed["right"])
            left_bottom = placed["bottom"]
    well_bottom = draw_deep_well(plan, wells, 0.0, deep_right)
    left_bottom = min(left_bottom, well_bottom - 0.5)
    mim_right, mim_top, pads = draw_mim(plan, design, 0.0, core["gate_tracks"])
    column_right = max(deep_right, mim_right)
    for row in rows:
        if row.column == "left" and row.kind != "island":
            placed = draw_row(plan, row, column_right - row.width, left_bottom, (ring_left, ring_left))
            left_bottom = placed["bottom"]

    # Local n2a and n2b
    for net in LOCAL_NETS:
        draw_spine(plan, plan.points, net, pads[net])
    left_points = {key: xs for key, xs in plan.points.items() if key[0] not in LOCAL_NETS}

    # RIGHT COLUMN
    right_rows = [row for row in rows if row.column == "right"]
    right_nets = {net for row in right_rows for slot in row.slots for net in slot.drains + slot.gates}
    count = len([net for net in LEFT_SPINES if any(name == net for name, _ in left_points)])
    count += len([net for net in RIGHT_SPINES if net in right_nets])
    column_left = snap(column_right + 2 * COLUMN_GAP + (count - 1) * SPINE_PITCH)
    ring_right = column_left + max(row.width for row in right_rows) + RING_CLEARANCE
    plan.points = {}
    right_bottom = 0.0
    for row in right_rows:
        placed = draw_row(plan, row, column_left, right_bottom, (ring_right, ring_right), pitch=MIRROR_PITCH)
        right_bottom = placed["bottom"]
    right_points = plan.points

    # BUS AND RING
    end = draw_bus(plan, left_points, right_points, column_right + COLUMN_GAP)
    if end > column_left - COLUMN_GAP + 1e-6:
        raise LayoutError(f"dai_core layout: bus ends at {end:.3f} um, too close to the right column")
    draw_ring(plan, ring_left, min(left_bottom, right_bottom) - RING_CLEARANCE, ring_right,
              max(core["top"] + RING_CLEARANCE, mim_top + MIM_MARGIN))

    # Every kit instance of the netlist drawn once
    wanted = sorted(device["name"] for group in instance_groups(design) for device in group["devices"])
    if sorted(plan.names) != wanted:
        raise LayoutError(f"dai_core layout: drawn instances {sorted(plan.names)} differ from the netlist's {wanted}")
    return plan


# MAGIC

def render_tcl(design):
    return render_cell(plan_layout(design), "dai_core", "dawn_gyrator.layout", design.source)


def write_tcl(design, folder):
    return write_script(render_tcl(design), "dai_core", folder)


def build_layout(design, folder):
    return build_cell(render_tcl(design), "dai_core", folder)
