from . import bias_layout, layout, trim_layout
from .primitives import SPINE_PITCH, LayoutError, Plan, build_cell, render_cell, snap, write_script
from .trim import BLOCK_PORTS

CELL = "dai"

# Room between the cells' guard rings
CELL_GAP = 0.5

# Tracks of the channel between dai_core and dai_trim, from the top, one for each net that the two share
CHANNEL = ("il_ref", "iqp_ref", "iqn_ref", "vdd", "vss")
CHANNEL_CLEARANCE = 1.0

# The supplies of dai_bias come down on metal 4 beside dai_trim's spines, to the ties of its top rows
SUPPLY_DROPS = {"vss": 1.0, "vdd": 1.8}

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
        left, bottom, right, top = _bounds(plan)
        self.bounds = (left + self.dx, bottom + self.dy, right + self.dx, top + self.dy)

    def spine(self, net, lowest=True):
        """The spine of net that reaches lowest, or highest, as (x, bottom, top) in the block."""
        spines = self.plan.spines.get(net)
        if not spines:
            raise LayoutError(f"dai layout: {self.name} has no spine for {net}")
        x, bottom, top = min(spines, key=lambda spine: spine[1]) if lowest else max(spines, key=lambda spine: spine[2])
        return snap(x + self.dx), snap(bottom + self.dy), snap(top + self.dy)

    def label(self, net):
        for name, x0, y0, x1, y1 in self.plan.labels:
            if name == net:
                return (net, snap(x0 + self.dx), snap(y0 + self.dy), snap(x1 + self.dx), snap(y1 + self.dy))
        raise LayoutError(f"dai layout: {self.name} has no port {net}")


# ROUTING

def _metal4(plan, x0, y0, x1, y1):
    """A metal-4 wire between two points on a line."""
    half = 0.2
    plan.rect("metal4", min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def _channel_route(plan, source, target, y):
    """Down from source on metal 4, along the channel at y on metal 3, and down onto target's spine on metal 4."""
    plan.via3(*source)
    _metal4(plan, source[0], source[1], source[0], y)
    plan.via3(source[0], y)
    plan.rect("metal3", min(source[0], target[0]) - 0.2, y - 0.2, max(source[0], target[0]) + 0.2, y + 0.2)
    plan.via3(target[0], y)
    _metal4(plan, target[0], y, target[0], target[1])
    plan.via3(*target)


def _drop(plan, spine_point, x, tie):
    """A supply of dai_bias from its spine across to x and down to a tie track of dai_trim, onto its metal 2."""
    plan.via3(*spine_point)
    _metal4(plan, spine_point[0], spine_point[1], x, spine_point[1])
    _metal4(plan, x, spine_point[1], x, tie)
    plan.via3(x, tie)
    plan.via2(x, tie)

    # A via stack alone is under met3's least area
    plan.rect("metal3", x - 0.2, tie - 0.4, x + 0.2, tie + 0.4)


def plan_block(core, bias, trim):
    """Returns the block's plan and the (plan, cell) pairs of its three cells."""
    plans = {"dai_core": layout.plan_layout(core), "dai_bias": bias_layout.plan_layout(bias),
             "dai_trim": trim_layout.plan_layout(trim, core)}
    core_bounds, bias_bounds, trim_bounds = (_bounds(plans[name]) for name in ("dai_core", "dai_bias", "dai_trim"))

    # FLOORPLAN
    # dai_core and dai_bias side by side, tops level, and dai_trim under both with its left edge under dai_core's
    placed_core = Placed("dai_core", plans["dai_core"], 0.0, 0.0)
    placed_bias = Placed("dai_bias", plans["dai_bias"], core_bounds[2] + CELL_GAP - bias_bounds[0],
                         core_bounds[3] - bias_bounds[3])
    channel_bottom = placed_core.bounds[1] - 2 * CHANNEL_CLEARANCE - (len(CHANNEL) - 1) * SPINE_PITCH
    top = min(placed_bias.bounds[1], channel_bottom) - CELL_GAP
    placed_trim = Placed("dai_trim", plans["dai_trim"], core_bounds[0] - trim_bounds[0], top - trim_bounds[3])

    plan = Plan()
    for placed in (placed_core, placed_bias, placed_trim):
        plan.subcells.append((placed.name, placed.dx, placed.dy))

    # CORE TO TRIM
    for index, net in enumerate(CHANNEL):
        x, bottom, _ = placed_core.spine(net)
        target_x, _, target_top = placed_trim.spine(net, lowest=False)
        y = snap(placed_core.bounds[1] - CHANNEL_CLEARANCE - index * SPINE_PITCH)
        _channel_route(plan, (x, snap(bottom + 0.2)), (target_x, snap(target_top - 0.2)), y)

    # BIAS TO TRIM
    # pbias down the bias and across the top of dai_trim on metal 4
    x, bottom, _ = placed_bias.spine("pbias")
    target_x, _, target_top = placed_trim.spine("pbias", lowest=False)
    target_y = snap(target_top - 0.2)
    plan.via3(x, snap(bottom + 0.2))
    _metal4(plan, x, snap(bottom + 0.2), x, target_y)
    _metal4(plan, x, target_y, target_x, target_y)
    plan.via3(target_x, target_y)

    # Supplies, each onto the tie track of dai_trim's highest row on that supply
    spines_right = max(spine[0] for spines in plans["dai_trim"].spines.values() for spine in spines) + placed_trim.dx
    for net, offset in SUPPLY_DROPS.items():
        x, bottom, top = placed_bias.spine(net)
        ties = [y for name, y in plans["dai_trim"].points if name == net]
        tie = snap(max(ties) + placed_trim.dy)
        _drop(plan, (x, snap(bottom + 0.2)), snap(spines_right + offset), tie)

    # The output leg of dai_bias is not used, so iref goes to vdd beside it
    x, bottom, top = placed_bias.spine("iref")
    vdd_x, vdd_bottom, vdd_top = placed_bias.spine("vdd")
    y = snap(max(bottom, vdd_bottom) + 0.2)
    if y > min(top, vdd_top) - 0.2:
        raise LayoutError("dai layout: the iref and vdd spines of dai_bias do not overlap")
    plan.via3(x, y)
    plan.via3(vdd_x, y)
    _metal4(plan, x, y, vdd_x, y)

    # PORTS
    for net in BLOCK_PORTS:
        label = placed_core.label(net) if net in CORE_PORTS else placed_trim.label(net)
        plan.rect("metal3", *label[1:])
        plan.labels.append(label)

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
