from math import hypot

from . import bias_layout, layout, trim_layout
from .primitives import SPINE_PITCH, TRACK_WIDTH, LayoutError, Plan, build_cell, render_cell, snap, write_script
from .trim import BLOCK_PORTS

CELL = "dai"

# Room between the cells' guard rings
CELL_GAP = 0.5

# Tracks of the channel between dai_core and dai_trim, from the top, one for each net that the two share
CHANNEL = ("il_ref", "iqp_ref", "iqn_ref", "vdd", "vss")
CHANNEL_CLEARANCE = 1.0

# The supplies of dai_bias come straight down onto the highest tie track of dai_trim on each
SUPPLIES = ("vdd", "vss")

# A via stack's met3 pad half width and met3 spacing, kept from every met3 shape of dai_trim
LANDING_CLEARANCE = 0.5

# Least spacing of the block's own metal to metal of other nets, its own and the cells'
SPACING = {"metal2": 0.14, "metal3": 0.3, "metal4": 0.3}

# The output leg of dai_bias is not used, and the block ties iref to vdd
TIED = {"iref": "vdd"}

# Ports labelled over the cell that carries them
CORE_PORTS = ("inp", "inn", "vdd", "vss")


def _bounds(plan):
    """The cell's outline, from its guard ring."""
    return (min(shape[1] for shape in plan.shapes), min(shape[2] for shape in plan.shapes),
            max(shape[3] for shape in plan.shapes), max(shape[4] for shape in plan.shapes))


class Placed:
    """A cell's plan at an offset in the block."""

    def __init__(self, name, plan, dx, dy):
        self.name, self.plan, self.dx, self.dy = name, plan, snap(dx), snap(dy)
        self.bounds = self.move(_bounds(plan))

    def move(self, rect):
        x0, y0, x1, y1 = rect
        return snap(x0 + self.dx), snap(y0 + self.dy), snap(x1 + self.dx), snap(y1 + self.dy)

    def spine(self, net, lowest=True):
        """The spine of net that reaches lowest, or highest, as (x, bottom, top) in the block."""
        spines = self.plan.spines.get(net)
        if not spines:
            raise LayoutError(f"dai layout: {self.name} has no spine for {net}")
        x, bottom, top = min(spines, key=lambda spine: spine[1]) if lowest else max(spines, key=lambda spine: spine[2])
        return snap(x + self.dx), snap(bottom + self.dy), snap(top + self.dy)

    def track(self, net):
        """The highest met2 track of net, as its middle y and right end in the block."""
        tracks = [self.move(wire[2:]) for wire in self.plan.wires if wire[:2] == (net, "metal2")]
        if not tracks:
            raise LayoutError(f"dai layout: {self.name} has no met2 track on {net}")
        x0, y0, x1, y1 = max(tracks, key=lambda track: (track[1], track[2]))
        return snap((y0 + y1) / 2), x1

    def label(self, net):
        for name, x0, y0, x1, y1 in self.plan.labels:
            if name == net:
                return (net,) + self.move((x0, y0, x1, y1))
        raise LayoutError(f"dai layout: {self.name} has no port {net}")


# ROUTING

def _metal4(plan, x0, y0, x1, y1):
    """A metal-4 wire between two points on a line."""
    half = 0.2
    plan.rect("metal4", min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def _name(plan, net, start):
    """Puts the block's shapes from index start on net, for the clearance check."""
    plan.wires += [(net,) + shape for shape in plan.shapes[start:]]


def _channel_route(plan, source, target, y):
    """Down from source on metal 4, along the channel at y on metal 3, and down onto target's spine on metal 4."""
    plan.via3(*source)
    _metal4(plan, source[0], source[1], source[0], y)
    plan.via3(source[0], y)
    plan.rect("metal3", min(source[0], target[0]) - 0.2, y - 0.2, max(source[0], target[0]) + 0.2, y + 0.2)
    plan.via3(target[0], y)
    _metal4(plan, target[0], y, target[0], target[1])
    plan.via3(*target)


def _supply(plan, spine_point, landing, track_right):
    """A supply of dai_bias straight down its spine's x onto a met2 track of dai_trim, which runs out to meet it."""
    x, y = spine_point[0], landing
    plan.via3(*spine_point)
    _metal4(plan, x, spine_point[1], x, y)
    plan.via3(x, y)
    plan.via2(x, y)

    # A via stack alone is under met3's least area
    plan.rect("metal3", x - 0.2, y - 0.4, x + 0.2, y + 0.4)
    plan.rect("metal2", track_right, y - TRACK_WIDTH / 2, x + 0.2, y + TRACK_WIDTH / 2)


# CLEARANCE

def _touching(a, b, spacing=0.0):
    """Whether two rectangles overlap, abut, or come closer than spacing."""
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    if dx <= 0 and dy <= 0:
        return True
    return hypot(max(dx, 0.0), max(dy, 0.0)) < spacing - 1e-6


def _cell_metal(placed):
    """The cell's metal on the checked layers in the block, each shape with the nets of the named wires it touches,
    as the block joins them."""
    wires = [(TIED.get(net, net), layer, placed.move(rect)) for net, layer, *rect in placed.plan.wires
             if layer in SPACING]
    metal = []
    for layer, *rect in placed.plan.shapes:
        if layer in SPACING:
            rect = placed.move(rect)
            metal.append((layer, rect, {net for net, other, wire in wires if other == layer and _touching(rect, wire)}))
    metal += [(layer, rect, {net}) for net, layer, rect in wires]
    return metal


def check_clearance(plan, cells):
    """Raises LayoutError where the block's metal of one net touches, or comes closer than SPACING to, the block's or
    a cell's metal of another net, or a cell's metal of no known net."""
    own = [(net, layer, tuple(rect)) for net, layer, *rect in plan.wires if layer in SPACING]
    for index, (net, layer, rect) in enumerate(own):
        for other, other_layer, other_rect in own[index + 1:]:
            if other != net and other_layer == layer and _touching(rect, other_rect, SPACING[layer]):
                raise LayoutError(f"dai layout: {layer} of {net} at {_at(rect)} is too close to the block's {other} "
                                  f"at {_at(other_rect)}")
    for placed in cells:
        outline = placed.bounds
        near = [wire for wire in own if _touching(wire[2], outline, SPACING[wire[1]])]
        if not near:
            continue
        metal = _cell_metal(placed)
        for net, layer, rect in near:
            for other_layer, other_rect, nets in metal:
                if other_layer == layer and nets != {net} and _touching(rect, other_rect, SPACING[layer]):
                    what = " and ".join(sorted(nets)) if nets else "no known net"
                    raise LayoutError(f"dai layout: {layer} of {net} at {_at(rect)} is too close to {placed.name}'s "
                                      f"metal of {what} at {_at(other_rect)}")
    for index, placed in enumerate(cells):
        for other in cells[index + 1:]:
            if _touching(placed.bounds, other.bounds, CELL_GAP):
                raise LayoutError(f"dai layout: {placed.name} and {other.name} are closer than {CELL_GAP} um")


def _at(rect):
    return f"({rect[0]:.3f}, {rect[1]:.3f})-({rect[2]:.3f}, {rect[3]:.3f}) um"


def plan_block(core, bias, trim):
    """Returns the block's plan and the (plan, cell) pairs of its three cells."""
    plans = {"dai_core": layout.plan_layout(core), "dai_bias": bias_layout.plan_layout(bias),
             "dai_trim": trim_layout.plan_layout(trim, core)}
    core_bounds, bias_bounds, trim_bounds = (_bounds(plans[name]) for name in ("dai_core", "dai_bias", "dai_trim"))

    # FLOORPLAN
    # dai_core and dai_bias side by side, tops level, and dai_trim under both with its left edge under dai_core's.
    # dai_bias moves further right when its supply spines would come down among dai_trim's met3.
    placed_core = Placed("dai_core", plans["dai_core"], 0.0, 0.0)
    trim_dx = core_bounds[0] - trim_bounds[0]
    trim_metal3 = max(shape[3] for shape in plans["dai_trim"].shapes if shape[0] == "metal3") + trim_dx
    supplies = min(Placed("dai_bias", plans["dai_bias"], 0.0, 0.0).spine(net)[0] for net in SUPPLIES)
    bias_dx = max(core_bounds[2] + CELL_GAP - bias_bounds[0], trim_metal3 + LANDING_CLEARANCE - supplies)
    placed_bias = Placed("dai_bias", plans["dai_bias"], bias_dx, core_bounds[3] - bias_bounds[3])
    channel_bottom = placed_core.bounds[1] - 2 * CHANNEL_CLEARANCE - (len(CHANNEL) - 1) * SPINE_PITCH
    top = min(placed_bias.bounds[1], channel_bottom) - CELL_GAP
    placed_trim = Placed("dai_trim", plans["dai_trim"], trim_dx, top - trim_bounds[3])

    plan = Plan()
    for placed in (placed_core, placed_bias, placed_trim):
        plan.subcells.append((placed.name, placed.dx, placed.dy))

    # CORE TO TRIM
    for index, net in enumerate(CHANNEL):
        start = len(plan.shapes)
        x, bottom, _ = placed_core.spine(net)
        target_x, _, target_top = placed_trim.spine(net, lowest=False)
        y = snap(placed_core.bounds[1] - CHANNEL_CLEARANCE - index * SPINE_PITCH)
        _channel_route(plan, (x, snap(bottom + 0.2)), (target_x, snap(target_top - 0.2)), y)
        _name(plan, net, start)

    # BIAS TO TRIM
    # pbias down the bias and across the top of dai_trim on metal 4
    start = len(plan.shapes)
    x, bottom, _ = placed_bias.spine("pbias")
    target_x, _, target_top = placed_trim.spine("pbias", lowest=False)
    target_y = snap(target_top - 0.2)
    plan.via3(x, snap(bottom + 0.2))
    _metal4(plan, x, snap(bottom + 0.2), x, target_y)
    _metal4(plan, x, target_y, target_x, target_y)
    plan.via3(target_x, target_y)
    _name(plan, "pbias", start)

    for net in SUPPLIES:
        start = len(plan.shapes)
        x, bottom, _ = placed_bias.spine(net)
        landing, track_right = placed_trim.track(net)
        _supply(plan, (x, snap(bottom + 0.2)), landing, track_right)
        _name(plan, net, start)

    # iref to vdd beside it
    start = len(plan.shapes)
    x, bottom, top = placed_bias.spine("iref")
    vdd_x, vdd_bottom, vdd_top = placed_bias.spine("vdd")
    y = snap(max(bottom, vdd_bottom) + 0.2)
    if y > min(top, vdd_top) - 0.2:
        raise LayoutError("dai layout: the iref and vdd spines of dai_bias do not overlap")
    plan.via3(x, y)
    plan.via3(vdd_x, y)
    _metal4(plan, x, y, vdd_x, y)
    _name(plan, "vdd", start)

    # PORTS
    for net in BLOCK_PORTS:
        label = placed_core.label(net) if net in CORE_PORTS else placed_trim.label(net)
        start = len(plan.shapes)
        plan.rect("metal3", *label[1:])
        _name(plan, net, start)
        plan.labels.append(label)

    check_clearance(plan, [placed_core, placed_bias, placed_trim])
    parts = [(plans[name], name) for name in ("dai_core", "dai_bias", "dai_trim")]
    return plan, parts


# MAGIC

def render_tcl(core, bias, trim):
    plan, parts = plan_block(core, bias, trim)
    source = f"{core.source}, {bias.source} and {trim.source}"
    return render_cell(plan, CELL, "dawn_gyrator.block_layout", source, parts)


def write_tcl(core, bias, trim, folder):
    return write_script(render_tcl(core, bias, trim), CELL, folder)


def build_block_layout(core, bias, trim, folder):
    return build_cell(render_tcl(core, bias, trim), CELL, folder)
