import math

from .bias import PORTS, bias_groups
from .primitives import (RING_CLEARANCE, RING_WIDTH, SPINE_PITCH, SPINE_WIDTH, Fet, LayoutError, Plan, Row, Slot,
                         build_cell, draw_ring, draw_row, draw_spine, dummy_slot, render_cell, snap, unit_slots,
                         write_script)

CELL = "dai_bias"

# PNP ARRAY
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_SIZE = 6.7

# The kit's own array pitch, at which the collector rings of neighbours abut
PNP_PITCH = 6.44
ARRAY_SIZE = 2 * PNP_PITCH + PNP_SIZE

# Collector and base rings of the kit's cell, inner and outer edge from its side, in um
COLLECTOR_RING = (0.13, 0.625)
BASE_RING = (0.945, 1.305)

# Via field on each emitter and the met2 ring through the eight outer emitters
EMITTER_VIAS = 1.0
EMITTER_PAD = 1.2
E8_WIDTH = 0.4

# Q1's via2 sits above its via field, where the e1 spine starts
E1_RISE = 0.95

# RESISTORS
# R1 and the segments of R2 share the generator's shape: poly 0.35 um wide with the same heads
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
COMPENSATOR = "sky130_fd_pr__res_high_po_0p35"

# The generator's cell without guard ring: half its width, its length beyond the body at each end, and the middle
# of the head contact above the body's end
RESISTOR_HALF_WIDTH = 0.635
RESISTOR_HEAD = 2.28
HEAD_MIDDLE = 0.9975
RESISTOR_GAP = 1.5

# Pitch of R2's segments, whose res_high_po implants may touch
SEGMENT_PITCH = 1.67

# R2's segments may reach this far below the array, where the cell's guard ring follows them down
RESISTOR_OVERHANG = 5.0

# A met1 strap joins two heads at the height of their contacts
STRAP_WIDTH = 0.3
HEAD_METAL_HALF_WIDTH = 0.125


# Space between the NMOS row and the array
ARRAY_GAP = 0.6

# The mirror's units, interleaved by branch, fold into rows of whole triples, one unit of each branch, with at most
# this much channel length in a row, so that the mirror stays about as wide as the PNP array and resistors below
MIRROR_ROW_LENGTH = 24.0

# Local spines of the leaker's inner nodes stand this far outside the strip
LOCAL_OFFSET = 0.8

# Bus spines from the column outward
BUS = ("kick", "nbias", "pbias", "iref", "vdd", "vss")
COLUMN_GAP = 0.8

# A spine on one track only runs this far below it, for met3's least area
SHORT_SPINE = 0.6


# DEVICE ROWS

def _netlist(design):
    return {device["name"]: device for group in bias_groups(design) for device in group["devices"]}


def mirror_rows(design):
    """MP1, MP2 and MPout unit by unit, folded into rows with a dummy at each end, in the n-well on vdd."""
    mp = design.devices["mp"]
    legs = [unit_slots(mp, name, drain, "pbias", "vdd") for name, drain in (("MP1", "nbias"), ("MP2", "pbias"),
                                                                          ("MPout", "iref"))]
    slots = [slot for units in zip(*legs) for slot in units]
    per_row = 3 * max(1, math.floor(MIRROR_ROW_LENGTH / (3 * mp.l)))
    return [Row("nwell", [dummy_slot(mp, "vdd")] + slots[start:start + per_row] + [dummy_slot(mp, "vdd")],
                body="vdd") for start in range(0, len(slots), per_row)]


def leaker_rows(design):
    """One leaker unit to a row, turned on every other row so that each inner node lies on one side of two rows."""
    leak = design.devices["leak"]
    if leak.fingers != 1:
        raise LayoutError(f"device.leak: field 'fingers' must be 1 for the leaker's series chain, not {leak.fingers}")
    netlist = _netlist(design)
    rows = []
    for unit in range(leak.units):
        device = netlist[f"MSleak_{unit + 1}_1"]
        strips = [device["source"], device["drain"]]
        if unit % 2:
            strips.reverse()
        rows.append(Row("nwell", [Slot(Fet.of(leak), strips, [device["gate"]], [device["name"]])], body="vdd"))
    return rows


def nmos_row(design):
    """The NMOS pair unit by unit between the start-up's sense and kick devices."""
    mn = design.devices["mn"]
    pair = zip(unit_slots(mn, "MN1", "nbias", "nbias", "e1"), unit_slots(mn, "MN2", "pbias", "nbias", "rtop"))
    return Row("substrate", unit_slots(design.devices["sense"], "MSsense", "kick", "nbias", "vss")
               + [slot for units in pair for slot in units]
               + unit_slots(design.devices["kick"], "MSkick", "pbias", "kick", "vss"))


# PNP ARRAY

def pnp_places(design):
    """Grid places (column, row) of the nine PNPs, Q1 in the centre and the eight on e8 around it."""
    pnps = [device for device in _netlist(design).values() if device["kind"] == "pnp"]
    small = [device["name"] for device in pnps if device["emitter"] == "e1"]
    large = [device["name"] for device in pnps if device["emitter"] == "e8"]
    if len(small) != 1 or len(large) != 8:
        raise LayoutError(f"dai_bias layout: the 3 x 3 array needs one PNP on e1 and eight on e8, "
                          f"not {len(small)} and {len(large)}")
    ring = [(column, row) for row in range(3) for column in range(3) if (column, row) != (1, 1)]
    return {small[0]: (1, 1)} | dict(zip(large, ring))


def _frame(plan, x, y):
    """Met1 over the collector and base rings of one PNP, with contacts along both rings."""
    size = PNP_SIZE
    inner, outer = COLLECTOR_RING[0], BASE_RING[1]
    for x0, y0, x1, y1 in ((inner, inner, size - inner, outer), (inner, size - outer, size - inner, size - inner),
                           (inner, inner, outer, size - inner), (size - outer, inner, size - inner, size - inner)):
        plan.rect("metal1", x + x0, y + y0, x + x1, y + y1)

    # Contacts 0.06 um inside each ring
    for start, end in (COLLECTOR_RING, BASE_RING):
        near, away = start + 0.06, end - 0.06
        for x0, y0, x1, y1 in ((near, near, size - near, away), (near, size - away, size - near, size - near),
                               (near, near, away, size - near), (size - away, near, size - near, size - near)):
            plan.rect("mcon", x + x0, y + y0, x + x1, y + y1)


def _emitter(plan, x, y):
    half = EMITTER_VIAS / 2
    plan.rect("via1", x - half, y - half, x + half, y + half)
    plan.square("metal2", x, y, EMITTER_PAD)


def draw_array(plan, design, left, bottom):
    """The 3 x 3 PNPs with their frames, e8 as a met2 ring through the outer emitters and e1 lifted to met3.

    Returns the centres of the corners of the ring, bottom left and top right."""
    places = pnp_places(design)
    for name, (column, row) in places.items():
        x, y = left + column * PNP_PITCH, bottom + row * PNP_PITCH
        plan.place_fixed(PNP, x, y, name)
        _frame(plan, x, y)
        middle = PNP_SIZE / 2
        _emitter(plan, x + middle, y + middle)

    low = (left + PNP_SIZE / 2, bottom + PNP_SIZE / 2)
    high = (low[0] + 2 * PNP_PITCH, low[1] + 2 * PNP_PITCH)
    half = E8_WIDTH / 2
    plan.rect("metal2", low[0] - half, low[1] - half, high[0] + half, low[1] + half)
    plan.rect("metal2", low[0] - half, high[1] - half, high[0] + half, high[1] + half)
    plan.rect("metal2", low[0] - half, low[1] - half, low[0] + half, high[1] + half)
    plan.rect("metal2", high[0] - half, low[1] - half, high[0] + half, high[1] + half)

    # Q1 on e1
    centre = (low[0] + PNP_PITCH, low[1] + PNP_PITCH)
    plan.rect("metal2", centre[0] - EMITTER_PAD / 2, centre[1], centre[0] + EMITTER_PAD / 2,
              centre[1] + E1_RISE + 0.2)
    plan.via2(centre[0], centre[1] + E1_RISE)
    plan.point("e1", centre[1] + E1_RISE, centre[0])
    return low, high


def _strap(plan, x0, x1, y):
    half = STRAP_WIDTH / 2
    plan.rect("metal1", min(x0, x1) - HEAD_METAL_HALF_WIDTH, y - half, max(x0, x1) + HEAD_METAL_HALF_WIDTH, y + half)


def draw_resistors(plan, design, x, bottom, strap):
    """R2's segments in columns from x outward, joined head to head in turn, the first on the e8 ring's bottom
    strap, and R1 in the last column, hung from the free head of the last segment with rtop at its other head.

    Each segment stands beside the array with its foot on bottom or, when it is longer than the array is tall,
    below it. Returns the lowest edge of the resistors' cells and the right edge of R1's."""
    count, length = design.segments, design.segment_l
    room = ARRAY_SIZE - 2 * RESISTOR_HEAD
    if length > room + RESISTOR_OVERHANG + 1e-9:
        raise LayoutError(f"compensator: field 'l' is {length:g} um, but each segment of R2 is drawn beside the "
                          f"3 x 3 PNP array and at most {RESISTOR_OVERHANG:g} um below it, which has room for "
                          f"{room + RESISTOR_OVERHANG:.2f} um")
    # The vias on the heads go on the grid, as Magic writes no cut for one that a half grid step shrinks
    middle = bottom + length / 2 + RESISTOR_HEAD - max(0.0, length - room)
    foot = snap(middle - length / 2 - HEAD_MIDDLE)
    head = snap(middle + length / 2 + HEAD_MIDDLE)

    # No guard rings of their own, since the cell's ring on vss encloses them
    columns = [snap(x + index * SEGMENT_PITCH) for index in range(count)]
    for index, column in enumerate(columns):
        plan.place(COMPENSATOR, f"l {length:g} guard 0", column, middle, [f"R2_{count - index}"])

    # First segment's foot to the e8 ring
    plan.via1(columns[0], foot)
    half = E8_WIDTH / 2
    plan.rect("metal2", columns[0] - half, min(foot, strap[1]) - half, columns[0] + half, max(foot, strap[1]) + half)
    plan.rect("metal2", strap[0], strap[1] - half, columns[0] + half, strap[1] + half)

    # Segments head to head, at the top after an even column
    for index in range(count - 1):
        _strap(plan, columns[index], columns[index + 1], head if index % 2 == 0 else foot)
    free = head if (count - 1) % 2 == 0 else foot

    # R1 hangs from the free head, up or down
    resistor_l = design.resistor_l
    column = snap(columns[-1] + 2 * RESISTOR_HALF_WIDTH + RESISTOR_GAP)
    sign = -1 if free == head else 1
    centre = free + sign * (HEAD_MIDDLE + resistor_l / 2)
    plan.place(RESISTOR, f"l {resistor_l:g} guard 0", column, centre, ["R1"])
    _strap(plan, columns[-1], column, free)
    top = snap(centre + sign * (resistor_l / 2 + HEAD_MIDDLE))
    plan.via1(column, top)
    plan.point("rtop", top, column)
    lowest = min(middle - length / 2, centre - resistor_l / 2) - RESISTOR_HEAD
    return lowest, column


# FLOORPLAN

def _local_spines(plan, rows):
    """A short met3 spine for each inner node of the leaker, outside the strip the two rows share."""
    for upper, lower in zip(rows, rows[1:]):
        slot = upper.slots[0]
        shared = set(slot.drains) & set(lower.slots[0].drains)
        for net in shared:
            x = slot.x + slot.fet.strips()[slot.drains.index(net)]
            side = 1 if x > slot.x else -1
            draw_spine(plan, plan.points, net, x + side * LOCAL_OFFSET)


def plan_layout(design):
    plan = Plan()
    ring_left = -RING_CLEARANCE

    # MIRROR AND LEAKER
    top = 0.0
    wells = []
    leakers = leaker_rows(design)
    for row in mirror_rows(design) + leakers:
        placed = draw_row(plan, row, 0.0, top, (ring_left, ring_left))
        wells.append(placed["well"])
        top = placed["bottom"]
    right = max(well[2] for well in wells)

    # One n-well under all the PMOS rows, so that the leaker rows take vdd from the mirror's taps
    plan.rect("nwell", min(well[0] for well in wells), min(well[1] for well in wells), right,
              max(well[3] for well in wells))
    _local_spines(plan, leakers)

    # NMOS ROW
    row = nmos_row(design)
    placed = draw_row(plan, row, 0.0, top, (ring_left, ring_left))
    right = max(right, placed["right"])

    # PNP ARRAY AND RESISTOR
    bottom = placed["bottom"] - ARRAY_GAP - ARRAY_SIZE
    low, high = draw_array(plan, design, 0.0, bottom)
    resistor_x = snap(ARRAY_SIZE + RESISTOR_GAP + RESISTOR_HALF_WIDTH)
    lowest, resistor_x = draw_resistors(plan, design, resistor_x, bottom, low)
    right = max(right, resistor_x + RESISTOR_HALF_WIDTH)
    draw_spine(plan, plan.points, "e1", high[0] - PNP_PITCH)
    draw_spine(plan, plan.points, "rtop", resistor_x)

    # Base and collector frames to the guard ring on the left and below
    ring_bottom = min(bottom, lowest) - RING_CLEARANCE
    plan.rect("metal1", ring_left - RING_WIDTH, bottom + COLLECTOR_RING[0], COLLECTOR_RING[1],
              bottom + ARRAY_SIZE - COLLECTOR_RING[0])
    plan.rect("metal1", COLLECTOR_RING[0], ring_bottom - RING_WIDTH, ARRAY_SIZE - COLLECTOR_RING[0],
              bottom + COLLECTOR_RING[1])

    # BUS AND RING
    x = snap(right + COLUMN_GAP)
    tops = {}
    for net in BUS:
        tracks = {y for name, y in plan.points if name == net}
        ys = draw_spine(plan, plan.points, net, x, [min(tracks) - SHORT_SPINE] if len(tracks) == 1 else [])
        tops[net] = (x, ys[-1])
        x += SPINE_PITCH
    for net in PORTS:
        spine, y = tops[net]
        plan.labels.append((net, spine - SPINE_WIDTH / 2, y - 0.2, spine + SPINE_WIDTH / 2, y + 0.2))
    draw_ring(plan, ring_left, ring_bottom, x - SPINE_PITCH + SPINE_WIDTH / 2 + RING_CLEARANCE, RING_CLEARANCE)

    # Every kit instance of the netlist drawn once
    wanted = sorted(_netlist(design))
    if sorted(plan.names) != wanted:
        raise LayoutError(f"dai_bias layout: drawn instances {sorted(plan.names)} differ from the netlist's {wanted}")
    return plan


# MAGIC

def render_tcl(design):
    return render_cell(plan_layout(design), CELL, "dawn_gyrator.bias_layout", design.source)


def write_tcl(design, folder):
    return write_script(render_tcl(design), CELL, folder)


def build_bias_layout(design, folder):
    return build_cell(render_tcl(design), CELL, folder)
