from .primitives import (RING_CLEARANCE, SLOT_GAP, SPINE_PITCH, SPINE_WIDTH, Fet, LayoutError, Plan, Row, Slot,
                         build_cell, draw_deep_well, draw_islands, draw_ring, draw_row, draw_spine, dummy_slot,
                         render_cell, snap, write_script)
from .trim import L_BITS, PORTS, Q_BITS, trim_groups

CELL = "dai_trim"

# Rows of trim diode and step fingers, in one n-well under the legs
STEP_ROWS = 6

# The logic rows stand right of the bus, beside MTr. Each code bit has a group of this width there: its switches and
# inverter, then the spines of its code, inverted code, gate line and, in the first L and first Q group, of pbias
# and trim
BIT_PITCH = 6.4
BIT_SPINES = (3.6, 4.4, 5.2, 6.0)
BITS_LEFT = 75.4

# Spines of the nets that run the height of the cell, over the legs
BUS = ("il_ref", "iqp_ref", "iqn_ref", "vdd", "vss", "balance", "n2r")
BUS_LEFT = 64.0

# A spine on one track only runs this far above it, for met3's least area
SHORT_SPINE = 0.6

# The replica's deep n-well band keeps this much below the last reference row
REPLICA_GAP = 1.5


def _netlist(design, core):
    return {device["name"]: device for group in trim_groups(design, core) for device in group["devices"]}


def _named(netlist, prefix):
    """Devices whose names start with prefix and an underscore, in netlist order."""
    return [device for name, device in netlist.items() if name.startswith(prefix + "_")]


def _bits():
    return [f"L{bit}" for bit in range(L_BITS)] + [f"Q{bit}" for bit in range(Q_BITS)]


# REFERENCE STACKS

def stack_slot(netlist, name, device, body):
    """A series stack as one generator call, its inner nodes on the shared strips, the end on body at the left."""
    fingers = _named(netlist, name)
    if not fingers:
        raise LayoutError(f"dai_trim layout: the netlist has no stack {name}")
    counts = {}
    for finger in fingers:
        for net in (finger["drain"], finger["source"]):
            counts[net] = counts.get(net, 0) + 1
    ends = [net for net, count in counts.items() if count == 1]
    if len(ends) != 2:
        raise LayoutError(f"dai_trim layout: stack {name} is not a chain of fingers in series")
    bottom, top = sorted(ends, key=lambda net: net != body)

    # Fingers from the bottom end up; the one at the top end is unit 1
    strips = [bottom] + [None] * (len(fingers) - 1) + [top]
    order = sorted(fingers, key=lambda finger: -int(finger["name"].split("_")[1]))
    if top in (order[0]["drain"], order[0]["source"]):
        order.reverse()
    gates = [finger["gate"] for finger in order]
    return Slot(Fet(device.model, device.w, device.l, len(fingers)), strips, gates,
                [finger["name"] for finger in order])


def reference_row(netlist, name, device, kind):
    """One stack with a dummy of its device at each end."""
    body = "vdd" if kind == "nwell" else "vss"
    return Row(kind, [dummy_slot(device, body), stack_slot(netlist, name, device, body), dummy_slot(device, body)],
               body=body)


# LEGS AND LOGIC

def leg_slot(netlist, design):
    """The IL DAC legs as one call with il_ref on the shared drains, each bit's legs mirrored about the middle."""
    legs = [device for name, device in netlist.items() if name.startswith("MD")]
    groups = {}
    for leg in legs:
        groups.setdefault(leg["gate"], []).append(leg)
    order = [None] * len(legs)
    left, right, middle = 0, len(legs) - 1, []
    for gate in sorted(groups, key=lambda gate: (gate == "pbias", -len(groups[gate]), gate)):
        members = list(groups[gate])
        while len(members) >= 2:
            order[left], order[right] = members.pop(0), members.pop(0)
            left, right = left + 1, right - 1
        middle += members
    for index in range(left, right + 1):
        order[index] = middle.pop(0)
    device = design.devices["leg"]
    strips = ["vdd" if index % 2 == 0 else "il_ref" for index in range(len(legs) + 1)]
    return Slot(Fet(device.model, device.w, device.l, len(legs)), strips, [leg["gate"] for leg in order],
                [leg["name"] for leg in order])


def _single(device, finger):
    return Slot(Fet(device.model, device.w, device.l, 1), [finger["source"], finger["drain"]], [finger["gate"]],
                [finger["name"]])


def logic_rows(netlist, design, left):
    """The inverter NMOS of each bit and any NMOS pass switch in one row, and its inverter PMOS and two PMOS
    switches in the row below."""
    switch, switch_n, inverter_n, inverter_p = (design.devices[key] for key in
                                                ("switch", "switch_n", "inverter_n", "inverter_p"))
    pmos, nmos = [], []
    for index, bit in enumerate(_bits()):
        start = left + index * BIT_PITCH
        inverter, on, off = (netlist[f"{prefix}_1_1"] for prefix in (f"MI{bit}p", f"MS{bit}on", f"MS{bit}off"))
        slots = [_single(inverter_p, inverter), _single(switch, off), _single(switch, on)]
        slots[0].at = start
        pmos += slots
        slots = [_single(inverter_n, netlist[f"MI{bit}n_1_1"])]
        if f"MS{bit}onn_1_1" in netlist:
            slots.append(_single(switch_n, netlist[f"MS{bit}onn_1_1"]))
        slots[0].at = start
        nmos += slots
    return nmos, pmos


def bit_spines(netlist, left):
    """Spine x of each bit's nets, and of pbias and trim in the first group of their bits."""
    spines = {}
    for index, bit in enumerate(_bits()):
        start = left + index * BIT_PITCH
        inverter, switch = netlist[f"MI{bit}p_1_1"], netlist[f"MS{bit}on_1_1"]
        for net, offset in zip((inverter["gate"], inverter["drain"], switch["drain"]), BIT_SPINES):
            spines[net] = snap(start + offset)
        if bit in ("L0", "Q0"):
            spines[switch["source"]] = snap(start + BIT_SPINES[3])
    return spines


# TRIM DIODE AND STEPS

def step_rows(netlist, design):
    """MTD, MQO and MQS fingers in pairs of one drain net that share a drain strip, dealt over STEP_ROWS rows with
    the offset and step pairs spread evenly among the diode pairs, and a lone finger of each drain net at the end
    of one of the last rows."""
    step = design.devices["step"]
    steps = sorted((device for name, device in netlist.items() if name.startswith("MQS")),
                   key=lambda device: (-int(device["name"][3]), device["name"]))
    groups = [_named(netlist, "MTD"), _named(netlist, "MQO"), steps]
    pairs = [[group[index:index + 2] for index in range(0, len(group), 2)] for group in groups]
    full = [[pair for pair in group if len(pair) == 2] for group in pairs]
    lone = [pair for group in pairs for pair in group if len(pair) == 1]

    # Offset and step pairs at even spacing through the diode pairs
    sequence, others = list(full[0]), full[1] + full[2]
    for index, pair in enumerate(others):
        sequence.insert(round((index + 0.5) * len(full[0]) / len(others)) + index, pair)
    per_row = -(-len(sequence) // STEP_ROWS)
    dealt = [sequence[start:start + per_row] for start in range(0, len(sequence), per_row)]
    if len(lone) > len(dealt):
        raise LayoutError(f"dai_trim layout: {len(lone)} lone fingers need as many rows, and the steps fill "
                          f"{len(dealt)}")
    for index, pair in enumerate(lone):
        dealt[-1 - index].append(pair)

    rows = []
    for row_pairs in dealt:
        fingers = [finger for pair in row_pairs for finger in pair]
        strips = ["vdd" if index % 2 == 0 else fingers[index - 1]["drain"] for index in range(len(fingers) + 1)]
        bridges = tuple((index, index + 1 - index % 2) for index, finger in enumerate(fingers)
                        if finger["gate"] == finger["drain"])
        slot = Slot(Fet(step.model, step.w, step.l, len(fingers)), strips, [finger["gate"] for finger in fingers],
                    [finger["name"] for finger in fingers], bridges=bridges)
        rows.append(Row("nwell", [slot], body="vdd"))
    return rows


# REPLICA

def replica_islands(netlist):
    """M3r with its gate bridged to its vdd drain, and M1r, each on the island of its source."""
    m3r, m1r = netlist["M3r_1_1"], netlist["M1r_1_1"]
    load = Slot(Fet(m3r["model"], float(m3r["w"]), float(m3r["l"]), 1), [m3r["source"], m3r["drain"]],
                [m3r["gate"]], [m3r["name"]], bridges=((0, 1),))
    follower = Slot(Fet(m1r["model"], float(m1r["w"]), float(m1r["l"]), 1), [m1r["source"], m1r["drain"]],
                    [m1r["gate"]], [m1r["name"]])
    return [(load, m3r["body"]), (follower, m1r["body"])]


# FLOORPLAN

def plan_layout(design, core):
    netlist = _netlist(design, core)
    plan = Plan()
    ring_left = -RING_CLEARANCE
    tap_span = (ring_left, ring_left)

    nmos_logic, pmos_logic = logic_rows(netlist, design, BITS_LEFT)
    steps = step_rows(netlist, design)
    devices = core.devices
    mt = reference_row(netlist, "MTr", devices["mt"], "substrate")
    rows = [Row("nwell", [leg_slot(netlist, design)], body="vdd")] + steps
    rows += [reference_row(netlist, "MPr", devices["mp"], "nwell"),
             reference_row(netlist, "MPf", devices["mp"], "nwell"),
             reference_row(netlist, "MLr", devices["ml"], "substrate"),
             reference_row(netlist, "MQ", devices["ml"], "substrate"),
             reference_row(netlist, "MF", devices["ml"], "substrate"),
             reference_row(netlist, "MLs", devices["ml"], "substrate")]
    if mt.width > BITS_LEFT:
        raise LayoutError(f"device.mt: the MTr row is {mt.width:.2f} um wide and runs into the code logic at "
                          f"{BITS_LEFT} um")

    spines = bit_spines(netlist, BITS_LEFT)
    spines.update({net: snap(BUS_LEFT + index * SPINE_PITCH) for index, net in enumerate(BUS)})

    # Body ties beyond the widest row
    widest = max(0.5 + sum(2 * slot.fet.half_width for slot in row.slots) + SLOT_GAP * (len(row.slots) - 1)
                 for row in rows)
    tie = snap(max(widest, BITS_LEFT + len(_bits()) * BIT_PITCH) + 0.6)

    # TOP BAND
    # MTr's tap joins the ring, and the logic rows' taps start at their first devices
    band = [draw_row(plan, mt, 0.0, 0.0, tap_span, spines=spines)]
    logic = (BITS_LEFT, BITS_LEFT)
    band.append(draw_row(plan, Row("substrate", nmos_logic), 0.0, 0.0, logic, spines=spines, tie=tie))
    band.append(draw_row(plan, Row("nwell", pmos_logic, body="vdd"), 0.0, band[-1]["bottom"], logic, spines=spines,
                         tie=tie))
    top = min(placed["bottom"] for placed in band)

    # LEGS, STEPS AND REFERENCES
    wells = []
    for row in rows:
        placed = draw_row(plan, row, 0.0, top, tap_span, spines=spines, tie=tie)
        if placed["well"]:
            wells.append(placed["well"])
        top = placed["bottom"]
    # One n-well under the legs, steps and MP rows
    plan.rect("nwell", min(well[0] for well in wells), min(well[1] for well in wells),
              max(well[2] for well in wells), max(well[3] for well in wells))

    # REPLICA
    # M3r and M1r each in an isolated p-well on its own source, as in the core, in a deep n-well of their own
    replica = replica_islands(netlist)
    band = draw_islands(plan, replica, 0.0, top - REPLICA_GAP, spines=spines)
    bottom = min(band["bottom"], draw_deep_well(plan, band["wells"], 0.0, band["right"]) - 0.5)

    # SPINES AND PORTS
    tops = {}
    for net, x in spines.items():
        tracks = {y for name, y in plan.points if name == net}
        if not tracks:
            raise LayoutError(f"dai_trim layout: net {net} has a spine but nothing to join")
        ys = draw_spine(plan, plan.points, net, x, [max(tracks) + SHORT_SPINE] if len(tracks) == 1 else [])
        tops[net] = (x, ys[-1])
    for net in PORTS:
        x, y = tops[net]
        plan.labels.append((net, x - SPINE_WIDTH / 2, y - 0.2, x + SPINE_WIDTH / 2, y + 0.2))
    right = max(tie + 0.8, max(spines.values()) + SPINE_WIDTH / 2)

    # The last row's bottom already keeps 0.35 um below its lowest track
    draw_ring(plan, ring_left, bottom + 0.35 - RING_CLEARANCE, right + RING_CLEARANCE, RING_CLEARANCE)

    # Every kit instance of the netlist drawn once
    wanted = sorted(netlist)
    if sorted(plan.names) != wanted:
        raise LayoutError(f"dai_trim layout: drawn instances {sorted(plan.names)} differ from the netlist's {wanted}")
    return plan


# MAGIC

def render_tcl(design, core):
    return render_cell(plan_layout(design, core), CELL, "dawn_gyrator.trim_layout", design.source)


def write_tcl(design, core, folder):
    return write_script(render_tcl(design, core), CELL, folder)


def build_trim_layout(design, core, folder):
    return build_cell(render_tcl(design, core), CELL, folder)
