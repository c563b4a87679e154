import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import KitError, kit_file
from .design import PORTS, instance_groups
from .netlist import environment

GRID = 0.005

# Track plan, in um
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.32
STUB_WIDTH = 0.32
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.4
SLOT_GAP = 0.4
TAP_HEIGHT = 0.29
TAP_CLEARANCE = 0.35
RING_WIDTH = 0.29
RING_CLEARANCE = 1.0

# Isolated p-well islands in the deep n-well
WELL_ENCLOSURE = 0.34
ISLAND_GAP = 1.0
RING_INSIDE = 1.03
RING_OUTSIDE = 0.4

# Track pitch under the islands, wider than in the rows
CORE_PITCH = 1.0

# Mirrors folded into stacked rows
MT_ROWS = 2
ML_ROWS = 4
MP_ROWS = 4

# Spine order across the bus between the columns
LEFT_SPINES = ("tail", "iqn_ref", "vss", "inp", "vdd", "inn")
RIGHT_SPINES = ("inp", "vdd", "inn", "vss", "il_ref", "iqp_ref")
STRAP_WIDTH = 0.4
STRAP_SEPARATION = 1.2
COLUMN_GAP = 0.8

# Strip tracks under the islands from the top, n2a and n2b each beside one port only
CORE_STRIPS = ("n2a", "inp", "vdd", "inn", "n2b")
LOCAL_NETS = ("n2a", "n2b")


class LayoutError(RuntimeError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Fet:
    """Geometry of one kit generator call with gate contacts on top only, taken from the sky130A generator."""
    model: str
    w: float
    l: float
    nf: int

    @property
    def pmos(self):
        return self.model.startswith("pfet")

    @property
    def pitch(self):
        return self.l + 0.29

    @property
    def half_width(self):
        return self.nf * self.pitch / 2 + 0.145

    @property
    def channel_bottom(self):
        return -self.w / 2 - (0.18 if self.pmos else 0.155)

    @property
    def channel_top(self):
        return self.w / 2 - (0.18 if self.pmos else 0.155)

    @property
    def pad_middle(self):
        return self.channel_top + (0.32 if self.pmos else 0.275)

    @property
    def pad_top(self):
        return self.channel_top + (0.435 if self.pmos else 0.39)

    def strips(self):
        return [(index - self.nf / 2) * self.pitch for index in range(self.nf + 1)]

    def gates(self):
        return [(index + 0.5 - self.nf / 2) * self.pitch for index in range(self.nf)]

    def parameters(self):
        return (f"w {self.w:g} l {self.l:g} nf {self.nf} guard 0 topc 1 botc 0 full_metal 1 "
                f"viasrc 100 viadrn 100 viagate 100")


@dataclass
class Slot:
    fet: Fet
    drains: list
    gates: list
    names: list
    bridges: tuple = ()
    x: float = 0.0


@dataclass
class Row:
    kind: str
    slots: list
    body: str = "vss"
    column: str = "left"

    @property
    def width(self):
        margin = 0.5 if self.kind == "nwell" else 0.3
        devices = sum(2 * slot.fet.half_width for slot in self.slots) + (len(self.slots) - 1) * SLOT_GAP
        return margin + devices + (0.5 if self.kind == "nwell" else 0.1)


@dataclass
class Plan:
    shapes: list = field(default_factory=list)
    cells: dict = field(default_factory=dict)
    placements: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    points: dict = field(default_factory=dict)
    names: list = field(default_factory=list)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes.append((layer, x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square("metal1", x, y, 0.32)
        self.square("metal2", x, y, 0.32)
        self.square("via1", x, y, 0.26)

    def via2(self, x, y):
        self.square("metal2", x, y, 0.4)
        self.square("metal3", x, y, 0.4)
        self.square("via2", x, y, 0.28)

    def via3(self, x, y):
        self.square("metal3", x, y, 0.4)
        self.square("metal4", x, y, 0.4)
        self.square("via3", x, y, 0.32)

    def mcon(self, x, y):
        self.square("locali", x, y, 0.17)
        self.square("metal1", x, y, 0.23)
        self.square("mcon", x, y, 0.17)

    def point(self, net, y, x):
        self.points.setdefault((net, snap(y)), []).append(snap(x))

    def stub(self, x, y0, y1):
        self.rect("metal1", x - STUB_WIDTH / 2, y0, x + STUB_WIDTH / 2, y1)

    def place(self, device, parameters, x, y, names):
        key = (device, parameters)
        if key not in self.cells:
            self.cells[key] = f"cell{len(self.cells)}"
        self.placements.append((self.cells[key], snap(x), snap(y), names))
        self.names.extend(names)

    def tap(self, kind, x0, y0, x1, y1):
        diffusion, contact = ("nsubdiff", "nsubdiffcont") if kind == "n" else ("psubdiff", "psubdiffcont")
        self.rect(diffusion, x0, y0, x1, y1)
        self.rect("locali", x0, y0, x1, y1)

        # Contacts need 0.12 um of tap at the ends of a strip and 0.06 um at its sides
        if x1 - x0 >= y1 - y0:
            self.rect(contact, x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06)
        else:
            self.rect(contact, x0 + 0.06, y0 + 0.12, x1 - 0.06, y1 - 0.12)


# DEVICE ROWS

def _fet(design, key, fingers=None):
    device = design.devices[key]
    return Fet(device.model, device.w, device.l, device.fingers if fingers is None else fingers)


def _units(design, key, name, drain, gate, source, drain_left=False):
    """One generator call per unit holding all its fingers, sources on the outer strips."""
    device = design.devices[key]
    fet = _fet(design, key)
    slots = []
    for unit in range(device.units):
        strips = [source if index % 2 == 0 else drain for index in range(device.fingers + 1)]
        if drain_left:
            strips = strips[::-1]
        names = [f"{name}_{unit + 1}_{finger + 1}" for finger in range(device.fingers)]
        slots.append(Slot(fet, strips, [gate] * device.fingers, names))
    return slots


def _dummy(design, key, net):
    return Slot(_fet(design, key, 1), [net, net], [net], [], bridges=((0, 0),))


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


def _fold(title, kind, slots, rows, body="vss", column="left"):
    """A mirrored row cut into stacked rows; consecutive pieces keep every group's centroid in the middle."""
    if len(slots) % rows:
        raise LayoutError(f"{title}: {len(slots)} devices do not fold into {rows} rows")
    size = len(slots) // rows
    return [Row(kind, slots[index * size:(index + 1) * size], body, column) for index in range(rows)]


def device_rows(design):
    """M2 goes under the core in the same deep n-well, MT below it, and ML and MP in a column beside the core with
    their drains towards it."""
    m2a = _units(design, "m2", "M2a", "inp", "inn", "tail")
    m2b = _units(design, "m2", "M2b", "inn", "inp", "tail")
    mt = _units(design, "mt", "MT", "tail", "iqn_ref", "vss")
    mtr = _units(design, "mt", "MTr", "iqn_ref", "iqn_ref", "vss")
    mla = _units(design, "ml", "MLa", "inp", "il_ref", "vss", drain_left=True)
    mlb = _units(design, "ml", "MLb", "inn", "il_ref", "vss", drain_left=True)
    mlr = _units(design, "ml", "MLr", "il_ref", "il_ref", "vss", drain_left=True)
    mpa = _units(design, "mp", "MPa", "inp", "iqp_ref", "vdd", drain_left=True)
    mpb = _units(design, "mp", "MPb", "inn", "iqp_ref", "vdd", drain_left=True)
    mpr = _units(design, "mp", "MPr", "iqp_ref", "iqp_ref", "vdd", drain_left=True)
    return (_fold("M2 negative-impedance pair", "island", _centroid(design, "m2", [m2a, m2b], "tail"), 1, body="tail")
            + _fold("MT Q-tuning sink and reference", "substrate", _centroid(design, "mt", [mt, mtr], "vss"), MT_ROWS)
            + _fold("ML IL sinks and reference", "substrate", _centroid(design, "ml", [mla, mlb, mlr], "vss"), ML_ROWS,
                    column="right")
            + _fold("MP Q-tuning sources and reference", "nwell", _centroid(design, "mp", [mpa, mpb, mpr], "vdd"),
                    MP_ROWS, body="vdd", column="right"))


# DRAWING

def _unique(nets):
    """Distinct nets in order, with inp and inn at the two ends of a band to keep their coupling low."""
    nets = list(dict.fromkeys(nets))
    return [net for net in nets if net == "inp"] + [net for net in nets if net not in ("inp", "inn")] \
        + [net for net in nets if net == "inn"]


def _bridge(plan, slot, y, gate, strip):
    """Ties a dummy gate to its neighbouring strip on local interconnect, beside the gate contact."""
    fet = slot.fet
    gate_x = slot.x + fet.gates()[gate]
    strip_x = slot.x + fet.strips()[strip]
    outer = strip_x - 0.085 if strip_x < gate_x else strip_x + 0.085
    plan.rect("locali", outer, y + fet.channel_top - 0.1, gate_x, y + fet.pad_middle + 0.085)

    # The gate contact's own met1 is under the minimum area on short gates
    plan.rect("metal1", gate_x - 0.16, y + fet.pad_middle - 0.115, gate_x + 0.16, y + fet.pad_middle + 0.3)


def _wire_slot(plan, slot, y, gate_tracks, strip_tracks, body, tap_middle):
    fet = slot.fet
    for offset, net in zip(fet.strips(), slot.drains):
        x = slot.x + offset
        if net in strip_tracks:
            end = strip_tracks[net] - 0.16
            plan.via1(x, strip_tracks[net])
            plan.point(net, strip_tracks[net], x)
        elif net == body:
            end = tap_middle - 0.16
        else:
            raise LayoutError(f"dai_core layout: strip on {net} has no track and is not on the body {body}")
        plan.stub(x, end, y + fet.channel_bottom + 0.1)
        if net == body:
            plan.mcon(x, tap_middle)
    bridged = {gate for gate, _ in slot.bridges}
    for gate, strip in slot.bridges:
        if slot.gates[gate] != slot.drains[strip]:
            raise LayoutError(f"dai_core layout: gate on {slot.gates[gate]} bridged to a strip on {slot.drains[strip]}")
        _bridge(plan, slot, y, gate, strip)
    for index, (offset, net) in enumerate(zip(fet.gates(), slot.gates)):
        if index in bridged:
            continue
        x = slot.x + offset
        plan.stub(x, y + fet.pad_middle, gate_tracks[net] + 0.16)
        plan.via1(x, gate_tracks[net])
        plan.point(net, gate_tracks[net], x)


def _bands(slots, top, gate_order=(), strip_order=(), pitch=TRACK_PITCH):
    """Gate tracks above the devices and strip tracks below them, a tap strip in between."""
    active = [slot for slot in slots if slot.names]
    gate_nets = _unique(list(gate_order) + [net for slot in slots for index, net in enumerate(slot.gates)
                                            if index not in {gate for gate, _ in slot.bridges}])
    strip_nets = list(strip_order) or _unique(net for slot in active for net in slot.drains)
    missing = {net for slot in active for net in slot.drains} - set(strip_nets)
    if missing:
        raise LayoutError(f"dai_core layout: no strip track for nets {sorted(missing)}")
    gate_tracks = {net: snap(top - 0.35 - index * pitch) for index, net in enumerate(gate_nets)}
    lowest = top - 0.35 - (len(gate_nets) - 1) * pitch
    y = snap(lowest - 0.45 - max(slot.fet.pad_top for slot in slots))
    tap_top = y + min(slot.fet.channel_bottom for slot in slots) - TAP_CLEARANCE
    tap_bottom = tap_top - TAP_HEIGHT
    strip_tracks = {net: snap(tap_bottom - 0.45 - index * pitch) for index, net in enumerate(strip_nets)}
    bottom = tap_bottom - 0.45 - (len(strip_nets) - 1) * pitch - 0.35
    return gate_tracks, strip_tracks, y, tap_bottom, tap_top, bottom


def draw_islands(plan, islands, left, top):
    """Isolated p-well islands side by side, to go inside a deep n-well that draw_deep_well adds."""
    slots = [slot for slot, _ in islands]
    gate_tracks, strip_tracks, y, tap_bottom, tap_top, bottom = _bands(slots, top, ("n2b", "n2a"), CORE_STRIPS,
                                                                       CORE_PITCH)
    well_bottom = tap_bottom - 0.2
    well_top = y + max(slot.fet.pad_top for slot in slots) + 0.1

    # Island positions
    wells = []
    cursor = left + RING_OUTSIDE + RING_INSIDE
    for slot, body in islands:
        slot.x = snap(cursor + WELL_ENCLOSURE + slot.fet.half_width)
        wells.append((cursor, well_bottom, cursor + 2 * (WELL_ENCLOSURE + slot.fet.half_width), well_top))
        cursor = wells[-1][2] + ISLAND_GAP
    for well in wells:
        plan.rect("pwell", *well)

    # Devices, island taps and wiring
    for slot, body in islands:
        plan.place("sky130_fd_pr__" + slot.fet.model, slot.fet.parameters(), slot.x, y, slot.names)
        plan.tap("p", slot.x - slot.fet.half_width, tap_bottom, slot.x + slot.fet.half_width, tap_top)
        _wire_slot(plan, slot, y, gate_tracks, strip_tracks, body, (tap_bottom + tap_top) / 2)

    right = wells[-1][2] + RING_INSIDE + RING_OUTSIDE
    return dict(gate_tracks=gate_tracks, strip_tracks=strip_tracks, right=right, bottom=bottom, top=top, wells=wells)


def draw_well_row(plan, row, left, top):
    """A row in one isolated p-well whose body tap is on the row's body net, to go inside a deep n-well."""
    gate_tracks, strip_tracks, y, tap_bottom, tap_top, bottom = _bands(row.slots, top)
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
        _wire_slot(plan, slot, y, gate_tracks, strip_tracks, row.body, (tap_bottom + tap_top) / 2)
    return dict(right=well[2] + RING_INSIDE + RING_OUTSIDE, bottom=bottom, top=top, wells=[well])


def draw_deep_well(plan, wells, left, right):
    """One deep n-well around the isolated p-wells, with n-well between them and a closed n-tap ring on vdd.

    Returns the bottom edge of the n-well."""
    deep = (left + RING_OUTSIDE, min(well[1] for well in wells) - RING_INSIDE, right - RING_OUTSIDE,
            max(well[3] for well in wells) + RING_INSIDE)
    plan.rect("dnwell", *deep)
    plan.rect("nwell", left, deep[1] - RING_OUTSIDE, right, deep[3] + RING_OUTSIDE)

    # Magic paints the later of two well layers over the earlier, so the n-well goes in before the p-wells
    plan.shapes[0:0] = plan.shapes[-2:]
    del plan.shapes[-2:]

    # N-well ring taps
    inset = (RING_INSIDE - RING_OUTSIDE) / 2
    ring = (deep[0] + inset, deep[1] + inset, deep[2] - inset, deep[3] - inset)
    half = TAP_HEIGHT / 2
    plan.tap("n", ring[0] - half, ring[1] - half, ring[2] + half, ring[1] + half)
    plan.tap("n", ring[0] - half, ring[3] - half, ring[2] + half, ring[3] + half)
    plan.tap("n", ring[0] - half, ring[1] - half, ring[0] + half, ring[3] + half)
    plan.tap("n", ring[2] - half, ring[1] - half, ring[2] + half, ring[3] + half)

    # Deep n-well tie to vdd, on the side facing the spines, beside the topmost wells
    middle = snap((wells[0][1] + wells[0][3]) / 2)
    plan.mcon(ring[2], middle)
    plan.square("metal1", ring[2], middle, 0.4)
    plan.via1(ring[2], middle)
    plan.point("vdd", middle, ring[2])
    return deep[1] - RING_OUTSIDE


def draw_row(plan, row, left, top, tap_span):
    gate_tracks, strip_tracks, y, tap_bottom, tap_top, bottom = _bands(row.slots, top)
    margin = 0.5 if row.kind == "nwell" else 0.3
    cursor = left + margin
    for slot in row.slots:
        slot.x = snap(cursor + slot.fet.half_width)
        cursor += 2 * slot.fet.half_width + SLOT_GAP
    first = row.slots[0].x - row.slots[0].fet.half_width
    last = row.slots[-1].x + row.slots[-1].fet.half_width

    # Body tap
    if row.kind == "nwell":
        plan.tap("n", first - 0.1, tap_bottom, last + 0.1, tap_top)
        well = (first - 0.5, tap_bottom - 0.4, last + 0.5, y + max(slot.fet.pad_top for slot in row.slots) + 0.25)
        plan.rect("nwell", *well)
        bottom = min(bottom, well[1] - 0.5)
        right = well[2]
    else:
        plan.tap("p", min(tap_span[0], first - 0.1), tap_bottom, max(tap_span[1], last + 0.1), tap_top)
        right = last + 0.1

    for slot in row.slots:
        plan.place("sky130_fd_pr__" + slot.fet.model, slot.fet.parameters(), slot.x, y, slot.names)
        _wire_slot(plan, slot, y, gate_tracks, strip_tracks, row.body, (tap_bottom + tap_top) / 2)
    return dict(right=right, bottom=bottom, top=top)


def draw_mim(plan, design, left, gate_tracks):
    """Two cross-connected MiM halves over the islands' gate tracks, bottom plates on met3, tops on met4.

    Returns the right edge and, for each top-plate net, the x of its met3 pad, where the net's local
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
    return right, pads


def draw_ring(plan, left, bottom, right, top):
    """Closed p-tap guard ring on vss with metal 1 over its contacts."""
    width = RING_WIDTH
    sides = [(left - width, bottom - width, right + width, bottom), (left - width, top, right + width, top + width),
             (left - width, bottom - width, left, top + width), (right, bottom - width, right + width, top + width)]
    for x0, y0, x1, y1 in sides:
        plan.tap("p", x0, y0, x1, y1)
        plan.rect("metal1", x0, y0, x1, y1)
        plan.rect("mcon", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)


def draw_spine(plan, points, net, x, extra=()):
    """A met3 spine at x with a met2 track from the spine to the far point of each of the net's tracks."""
    ys = sorted({y for name, y in points if name == net} | set(extra))
    if not ys:
        raise LayoutError(f"dai_core layout: net {net} has nothing to join")
    plan.rect("metal3", x - SPINE_WIDTH / 2, ys[0] - 0.2, x + SPINE_WIDTH / 2, ys[-1] + 0.2)
    for y in ys:
        xs = points.get((net, y))
        if xs:
            plan.rect("metal2", min(xs + [x]) - 0.16, y - TRACK_WIDTH / 2, max(xs + [x]) + 0.16, y + TRACK_WIDTH / 2)
            plan.via2(x, y)
    return ys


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
        plan.rect("metal4", spines[("left", net)] - 0.2, y - STRAP_WIDTH / 2, spines[("right", net)] + 0.2,
                  y + STRAP_WIDTH / 2)
    for net, (spine, y) in tops.items():
        plan.labels.append((net, spine - SPINE_WIDTH / 2, y - 0.2, spine + SPINE_WIDTH / 2, y + 0.2))
    return x - SPINE_PITCH


def plan_layout(design):
    plan = Plan()
    rows = device_rows(design)
    ring_left = -RING_CLEARANCE

    # LEFT COLUMN
    core = draw_islands(plan, island_row(design), 0.0, 0.0)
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
    mim_right, pads = draw_mim(plan, design, 0.0, core["gate_tracks"])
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
        placed = draw_row(plan, row, column_left, right_bottom, (ring_right, ring_right))
        right_bottom = placed["bottom"]
    right_points = plan.points

    # BUS AND RING
    end = draw_bus(plan, left_points, right_points, column_right + COLUMN_GAP)
    if end > column_left - COLUMN_GAP + 1e-6:
        raise LayoutError(f"dai_core layout: bus ends at {end:.3f} um, too close to the right column")
    draw_ring(plan, ring_left, min(left_bottom, right_bottom) - RING_CLEARANCE, ring_right,
              core["top"] + RING_CLEARANCE)

    # Every kit instance of the netlist drawn once
    wanted = sorted(device["name"] for group in instance_groups(design) for device in group["devices"])
    if sorted(plan.names) != wanted:
        raise LayoutError(f"dai_core layout: drawn instances {sorted(plan.names)} differ from the netlist's {wanted}")
    return plan


# MAGIC

def render_tcl(design):
    plan = plan_layout(design)
    template = environment().get_template("dai_core.tcl.j2")
    cells = [dict(name=name, device=device, parameters=parameters) for (device, parameters), name in plan.cells.items()]
    return template.render(source=design.source, cells=cells, placements=plan.placements, shapes=plan.shapes,
                           labels=plan.labels)


def write_tcl(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "dai_core.tcl"
    path.write_text(render_tcl(design))
    return path


def run_magic(script, folder):
    """Runs a Tcl script in Magic batch mode with the kit's rc file; any failure raises LayoutError."""
    try:
        rcfile = kit_file("libs.tech", "magic", "sky130A.magicrc")
    except KitError as error:
        raise LayoutError(str(error)) from None
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on PATH")

    folder = Path(folder)
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), Path(script).name], cwd=folder,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = folder / (Path(script).stem + ".magic.log")
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-10:])
        raise LayoutError(f"magic failed on {script} with exit code {run.returncode}:\n{tail}")
    return log


def build_layout(design, folder):
    folder = Path(folder)
    script = write_tcl(design, folder)
    gds = folder / "dai_core.gds"
    gds.unlink(missing_ok=True)
    log = run_magic(script, folder)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"magic wrote no {gds}; see {log}")
    return gds
