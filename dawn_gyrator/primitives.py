import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import KitError, kit_file
from .netlist import environment

GRID = 0.005

# Track plan, in um
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.32
STUB_WIDTH = 0.32

# Stubs of short devices, whose strips are too close for the full width
NARROW_STUB_WIDTH = 0.26
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.4
SLOT_GAP = 0.4
TAP_HEIGHT = 0.29
TAP_CLEARANCE = 0.35
RING_WIDTH = 0.29
RING_CLEARANCE = 1.0

# Isolated p-well islands in a deep n-well
WELL_ENCLOSURE = 0.34
ISLAND_GAP = 1.0
RING_INSIDE = 1.03
RING_OUTSIDE = 0.4

# Least room between two nets that share a track
LANE_SEPARATION = 1.0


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

    @classmethod
    def of(cls, device, fingers=None):
        """The generator call for one unit of a design file's device, with all its fingers by default."""
        return cls(device.model, device.w, device.l, device.fingers if fingers is None else fingers)


@dataclass
class Slot:
    fet: Fet
    drains: list
    gates: list
    names: list
    bridges: tuple = ()
    x: float = 0.0
    at: float = None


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
    fixed: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    points: dict = field(default_factory=dict)
    names: list = field(default_factory=list)
    spines: dict = field(default_factory=dict)
    subcells: list = field(default_factory=list)
    wires: list = field(default_factory=list)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes.append((layer, x0, y0, x1, y1))

    def wire(self, net, layer, x0, y0, x1, y1, paint=True):
        """A rectangle whose net is known, for the block's check of its routing against the cells. Without paint it
        only names metal that a kit cell draws."""
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if paint:
            self.shapes.append((layer, x0, y0, x1, y1))
        self.wires.append((net, layer, x0, y0, x1, y1))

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

    def stub(self, x, y0, y1, width=STUB_WIDTH):
        self.rect("metal1", x - width / 2, y0, x + width / 2, y1)

    def place(self, device, parameters, x, y, names):
        key = (device, parameters)
        if key not in self.cells:
            self.cells[key] = f"cell{len(self.cells)}"
        self.placements.append((self.cells[key], snap(x), snap(y), names))
        self.names.extend(names)

    def place_fixed(self, device, x, y, name):
        """A kit device that comes as a fixed cell, its lower left corner at x, y."""
        self.fixed.append((device, snap(x), snap(y), name))
        self.names.append(name)

    def tap(self, kind, x0, y0, x1, y1):
        diffusion, contact = ("nsubdiff", "nsubdiffcont") if kind == "n" else ("psubdiff", "psubdiffcont")
        self.rect(diffusion, x0, y0, x1, y1)
        self.rect("locali", x0, y0, x1, y1)

        # Contacts need 0.12 um of tap at the ends of a strip and 0.06 um at its sides
        if x1 - x0 >= y1 - y0:
            self.rect(contact, x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06)
        else:
            self.rect(contact, x0 + 0.06, y0 + 0.12, x1 - 0.06, y1 - 0.12)


# DEVICE SLOTS

def unit_slots(device, name, drain, gate, source, drain_left=False):
    """One generator call per unit holding all its fingers, sources on the outer strips."""
    fet = Fet.of(device)
    slots = []
    for unit in range(device.units):
        strips = [source if index % 2 == 0 else drain for index in range(device.fingers + 1)]
        if drain_left:
            strips = strips[::-1]
        names = [f"{name}_{unit + 1}_{finger + 1}" for finger in range(device.fingers)]
        slots.append(Slot(fet, strips, [gate] * device.fingers, names))
    return slots


def dummy_slot(device, net):
    """A one-finger dummy of the device with its gate and both strips on net."""
    return Slot(Fet.of(device, 1), [net, net], [net], [], bridges=((0, 0),))


# ROUTING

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


def wire_slot(plan, slot, y, gate_tracks, strip_tracks, body, tap_middle):
    """Strips on None are the inner nodes of a series stack and stay unwired."""
    fet = slot.fet
    width = STUB_WIDTH if fet.pitch >= 0.6 else NARROW_STUB_WIDTH
    for offset, net in zip(fet.strips(), slot.drains):
        x = slot.x + offset
        if net is None:
            continue
        if net in strip_tracks:
            end = strip_tracks[net] - 0.16
            plan.via1(x, strip_tracks[net])
            plan.point(net, strip_tracks[net], x)
        elif net == body:
            end = tap_middle - 0.16
        else:
            raise LayoutError(f"layout: strip on {net} has no track and is not on the body {body}")
        plan.stub(x, end, y + fet.channel_bottom + 0.1, width)
        if net == body:
            plan.mcon(x, tap_middle)
    bridged = {gate for gate, _ in slot.bridges}
    for gate, strip in slot.bridges:
        if slot.gates[gate] != slot.drains[strip]:
            raise LayoutError(f"layout: gate on {slot.gates[gate]} bridged to a strip on {slot.drains[strip]}")
        _bridge(plan, slot, y, gate, strip)
    for index, (offset, net) in enumerate(zip(fet.gates(), slot.gates)):
        if index in bridged:
            continue
        x = slot.x + offset
        plan.stub(x, y + fet.pad_middle, gate_tracks[net] + 0.16, width)
        plan.via1(x, gate_tracks[net])
        plan.point(net, gate_tracks[net], x)


def bands(slots, top, gate_order=(), strip_order=(), pitch=TRACK_PITCH):
    """Gate tracks above the devices and strip tracks below them, a tap strip in between."""
    active = [slot for slot in slots if slot.names]
    gate_nets = _unique(list(gate_order) + [net for slot in slots for index, net in enumerate(slot.gates)
                                            if index not in {gate for gate, _ in slot.bridges}])
    strip_nets = list(strip_order) or _unique(net for slot in active for net in slot.drains if net is not None)
    missing = {net for slot in active for net in slot.drains if net is not None} - set(strip_nets)
    if missing:
        raise LayoutError(f"layout: no strip track for nets {sorted(missing)}")
    y, tap_bottom, tap_top, bottom = _levels(slots, top, len(gate_nets), len(strip_nets), pitch)
    gate_tracks = {net: snap(top - 0.35 - index * pitch) for index, net in enumerate(gate_nets)}
    strip_tracks = {net: snap(tap_bottom - 0.45 - index * pitch) for index, net in enumerate(strip_nets)}
    return gate_tracks, strip_tracks, y, tap_bottom, tap_top, bottom


def _levels(slots, top, gate_count, strip_count, pitch):
    """Device origin, tap edges and bottom of a row under gate_count tracks and over strip_count tracks."""
    lowest = top - 0.35 - (gate_count - 1) * pitch
    y = snap(lowest - 0.45 - max(slot.fet.pad_top for slot in slots))
    tap_top = y + min(slot.fet.channel_bottom for slot in slots) - TAP_CLEARANCE
    tap_bottom = tap_top - TAP_HEIGHT
    bottom = tap_bottom - 0.45 - (strip_count - 1) * pitch - 0.35
    return y, tap_bottom, tap_top, bottom


def _lanes(points, spines, first, step):
    """Tracks from first, step apart, on which nets whose spans do not come within LANE_SEPARATION share a track.

    A net's span runs over its points and its spine."""
    missing = sorted(set(points) - set(spines))
    if missing:
        raise LayoutError(f"layout: no spine for nets {missing}")
    spans = sorted((min(xs + [spines[net]]), max(xs + [spines[net]]), net) for net, xs in points.items())
    ends, tracks = [], {}
    for start, end, net in spans:
        lane = next((index for index, last in enumerate(ends) if start - last >= LANE_SEPARATION), len(ends))
        if lane == len(ends):
            ends.append(end)
        ends[lane] = end
        tracks[net] = lane
    return {net: snap(first + step * lane) for net, lane in tracks.items()}, len(ends)


def lane_bands(slots, top, body, spines, pitch=TRACK_PITCH):
    """Like bands, for placed slots: nets share a track where their spans leave room, and strips on the body net
    take the tap only."""
    gates, strips = {}, {}
    for slot in slots:
        bridged = {gate for gate, _ in slot.bridges}
        for index, (offset, net) in enumerate(zip(slot.fet.gates(), slot.gates)):
            if index not in bridged:
                gates.setdefault(net, []).append(slot.x + offset)
        for offset, net in zip(slot.fet.strips(), slot.drains):
            if net is not None and net != body:
                strips.setdefault(net, []).append(slot.x + offset)
    gate_tracks, gate_count = _lanes(gates, spines, top - 0.35, -pitch)
    y, tap_bottom, tap_top, bottom = _levels(slots, top, max(gate_count, 1), 1, pitch)
    strip_tracks, strip_count = _lanes(strips, spines, tap_bottom - 0.45, -pitch)
    bottom -= (max(strip_count, 1) - 1) * pitch
    return gate_tracks, strip_tracks, y, tap_bottom, tap_top, bottom


def draw_row(plan, row, left, top, tap_span, spines=None, tie=None, pitch=TRACK_PITCH):
    """A row of slots over its body tap. With spines, a dict of each net's spine x, the nets share tracks where
    they can (lane_bands); tie is then the x where the tap meets the body net's metal."""
    margin = 0.5 if row.kind == "nwell" else 0.3
    cursor = left + margin
    for slot in row.slots:
        if slot.at is not None:
            cursor = slot.at
        slot.x = snap(cursor + slot.fet.half_width)
        cursor += 2 * slot.fet.half_width + SLOT_GAP
    if spines is None:
        gate_tracks, strip_tracks, y, tap_bottom, tap_top, bottom = bands(row.slots, top, pitch=pitch)
    else:
        gate_tracks, strip_tracks, y, tap_bottom, tap_top, bottom = lane_bands(row.slots, top, row.body, spines,
                                                                                pitch)
    first = row.slots[0].x - row.slots[0].fet.half_width
    last = row.slots[-1].x + row.slots[-1].fet.half_width
    if tie is not None:
        if tie < last + 0.5:
            raise LayoutError(f"layout: body tie at {tie:.3f} um is inside the row, which ends at {last:.3f} um")
        last = tie + 0.3

    # Body tap
    well = None
    if row.kind == "nwell":
        plan.tap("n", first - 0.1, tap_bottom, last + 0.1, tap_top)
        well = (first - 0.5, tap_bottom - 0.4, last + 0.5, y + max(slot.fet.pad_top for slot in row.slots) + 0.25)
        plan.rect("nwell", *well)
        bottom = min(bottom, well[1] - 0.5)
        right = well[2]
    else:
        plan.tap("p", min(tap_span[0], first - 0.1), tap_bottom, max(tap_span[1], last + 0.1), tap_top)
        right = last + 0.1
    if tie is not None:
        middle = (tap_bottom + tap_top) / 2
        plan.mcon(tie, middle)
        plan.via1(tie, middle)
        plan.point(row.body, middle, tie)

    for slot in row.slots:
        plan.place("sky130_fd_pr__" + slot.fet.model, slot.fet.parameters(), slot.x, y, slot.names)
        wire_slot(plan, slot, y, gate_tracks, strip_tracks, row.body, (tap_bottom + tap_top) / 2)
    return dict(right=right, bottom=bottom, top=top, well=well, y=y)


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
        raise LayoutError(f"layout: net {net} has nothing to join")
    plan.wire(net, "metal3", x - SPINE_WIDTH / 2, ys[0] - 0.2, x + SPINE_WIDTH / 2, ys[-1] + 0.2)
    plan.spines.setdefault(net, []).append((snap(x), snap(ys[0] - 0.2), snap(ys[-1] + 0.2)))
    for y in ys:
        xs = points.get((net, y))
        if xs:
            plan.wire(net, "metal2", min(xs + [x]) - 0.16, y - TRACK_WIDTH / 2, max(xs + [x]) + 0.16,
                      y + TRACK_WIDTH / 2)
            plan.via2(x, y)
    return ys


# ISOLATED P-WELLS

def draw_islands(plan, islands, left, top, spines=None, gate_order=(), strip_order=(), pitch=TRACK_PITCH):
    """Isolated p-well islands side by side, one slot each with its tap on its own body, to go inside a deep n-well
    that draw_deep_well adds. With spines, nets share tracks where they can, as in draw_row."""
    slots = [slot for slot, _ in islands]
    cursor = left + RING_OUTSIDE + RING_INSIDE
    wells = []
    for slot, _ in islands:
        slot.x = snap(cursor + WELL_ENCLOSURE + slot.fet.half_width)
        wells.append([cursor, 0.0, cursor + 2 * (WELL_ENCLOSURE + slot.fet.half_width), 0.0])
        cursor = wells[-1][2] + ISLAND_GAP
    if spines is None:
        gate_tracks, strip_tracks, y, tap_bottom, tap_top, bottom = bands(slots, top, gate_order, strip_order, pitch)
    else:
        gate_tracks, strip_tracks, y, tap_bottom, tap_top, bottom = lane_bands(slots, top, "", spines, pitch)
    for well in wells:
        well[1], well[3] = tap_bottom - 0.2, y + max(slot.fet.pad_top for slot in slots) + 0.1
        plan.rect("pwell", *well)

    # Devices, island taps and wiring
    for slot, body in islands:
        plan.place("sky130_fd_pr__" + slot.fet.model, slot.fet.parameters(), slot.x, y, slot.names)
        plan.tap("p", slot.x - slot.fet.half_width, tap_bottom, slot.x + slot.fet.half_width, tap_top)
        wire_slot(plan, slot, y, gate_tracks, strip_tracks, body, (tap_bottom + tap_top) / 2)

    right = wells[-1][2] + RING_INSIDE + RING_OUTSIDE
    return dict(gate_tracks=gate_tracks, strip_tracks=strip_tracks, right=right, bottom=bottom, top=top,
                wells=[tuple(well) for well in wells])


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


# MAGIC

def _part(plan, cell):
    cells = [dict(name=name, device=device, parameters=parameters) for (device, parameters), name in plan.cells.items()]
    return dict(cell=cell, cells=cells, placements=plan.placements, fixed=plan.fixed, shapes=plan.shapes,
                labels=plan.labels, subcells=plan.subcells)


def render_cell(plan, cell, generator, source, parts=()):
    """The Magic Tcl that draws plan as the top cell named cell and writes its GDS.

    parts are (plan, cell) pairs of the subcells that plan places, drawn first in the same Magic run."""
    return environment().get_template("cell.tcl.j2").render(
        cell=cell, generator=generator, source=source,
        parts=[_part(*part) for part in parts] + [_part(plan, cell)])


def write_script(text, cell, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.tcl"
    path.write_text(text)
    return path


def build_cell(text, cell, folder):
    """Writes the cell's Tcl into folder, runs Magic on it and returns the GDS that it wrote."""
    folder = Path(folder)
    script = write_script(text, cell, folder)
    gds = folder / f"{cell}.gds"
    gds.unlink(missing_ok=True)
    log = run_magic(script, folder)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"magic wrote no {gds}; see {log}")
    return gds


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
