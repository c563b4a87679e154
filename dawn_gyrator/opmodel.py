import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from .bench import SWEEP
from .models import thermal_voltage
from .tables import TableError, find, lookup
from .zin import Sweep, ZinError, check_fit, fit_model, judge, peak_q, self_resonance

# The benches' reference currents are PTAT about this temperature
REFERENCE_KELVIN = 300.15

# Nodes of the small-signal network; vdd, vss and the reference gates are AC ground
NODES = ("inp", "inn", "n2a", "n2b", "tail")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    """One device group of dai_core: its design key and terminals, the body being on the source."""
    name: str
    key: str
    drain: str
    gate: str
    source: str


GROUPS = (
    Group("M3a", "m3", "vdd", "vdd", "n2a"),
    Group("M3b", "m3", "vdd", "vdd", "n2b"),
    Group("M1a", "m1", "n2a", "n2b", "inp"),
    Group("M1b", "m1", "n2b", "n2a", "inn"),
    Group("M2a", "m2", "inp", "inn", "tail"),
    Group("M2b", "m2", "inn", "inp", "tail"),
    Group("MT", "mt", "tail", "iqn_ref", "vss"),
    Group("MLa", "ml", "inp", "il_ref", "vss"),
    Group("MLb", "ml", "inn", "il_ref", "vss"),
    Group("MPa", "mp", "inp", "iqp_ref", "vdd"),
    Group("MPb", "mp", "inn", "iqp_ref", "vdd"),
)


@dataclass(frozen=True)
class Layout:
    """Wiring capacitance the layout adds, in F, on top of the schematic's devices: from each node to AC ground,
    across the port and across node 2, and between node 1 and node 2 of the same half and of opposite halves."""
    node1: float = 0.0
    node2: float = 0.0
    across1: float = 0.0
    across2: float = 0.0
    same: float = 0.0
    opposite: float = 0.0


@dataclass(frozen=True)
class Point:
    """The operating point of dai_core at one corner and setting, from the device tables: each group's width
    and table values, the node voltages and each group's drain current."""
    corner: str
    il: float
    ratio: float
    biases: dict = field(repr=False)
    voltages: dict
    currents: dict


@dataclass(frozen=True)
class Prediction:
    corner: str
    il: float
    ratio: float
    l: float
    rs: float
    gp: float
    cp: float
    q: float
    resonance: float
    re_zin_min: float


# OPERATING POINT

def corner_il(design, lcode, temp):
    """IL in A at a corner's temperature, from the PTAT reference of the benches."""
    return design.il(lcode) * 1e-6 * (temp + 273.15) / REFERENCE_KELVIN


def _lookup(design, tables, group, corner, current):
    device = design.devices[group.key]
    try:
        return device.width, lookup(find(tables, group.key, corner.name), current / device.width)
    except TableError as error:
        raise ModelError(f"{group.name} at {corner.name}: {error}") from None


def _group(name):
    return next(group for group in GROUPS if group.name == name)


def operating_point(design, tables, corner, il, ratio):
    """Each group's table values at its drain current, and the node voltages of the stack.

    ML and MP carry IL and r IL from their references. MT runs in weak inversion with 2 r IL from its
    reference when saturated, and 2 r IL (1 - exp(-V(tail)/UT)) when tail falls to a few UT, which lowers M2
    and with it M1 (KCL at inp gives I_M1 = IL - r IL + I_M2). MT's output conductance enters the same way."""
    if not il > 0:
        raise ModelError(f"IL must be positive, not {il!r}")
    if not ratio > 0:
        raise ModelError(f"the ratio r must be positive, not {ratio!r}")
    thermal = thermal_voltage(corner.temp + 273.15)

    def stack(half_iq):
        gyrator = il - ratio * il + half_iq
        values = {name: _lookup(design, tables, _group(name), corner, gyrator) for name in ("M3a", "M1a")}
        values["M2a"] = _lookup(design, tables, _group("M2a"), corner, half_iq)
        node2 = corner.vdd - values["M3a"][1]["vgs"]
        node1 = node2 - values["M1a"][1]["vgs"]
        return gyrator, values, dict(n2=node2, inp=node1, tail=node1 - values["M2a"][1]["vgs"])

    # MT's reference is a diode, so its drain sits at its own VGS; channel-length modulation scales the
    # mirrored current by the drain's distance from there
    reference = _lookup(design, tables, _group("MT"), corner, 2 * ratio * il)[1]
    modulation = reference["gds_per_w"] / reference["id_per_w"]

    def balance(half_iq):
        tail = stack(half_iq)[2]["tail"]
        mirrored = 2 * ratio * il * (1 + modulation * (tail - reference["vgs"]))
        return 2 * half_iq - mirrored * (1 - math.exp(-tail / thermal))

    low = max(0.0, (ratio - 1) * il) + 0.01 * il
    high = ratio * il
    half_iq = brentq(balance, low, high, xtol=1e-6 * il) if balance(low) < 0 < balance(high) else high
    gyrator, values, voltages = stack(half_iq)
    current = dict(M3a=gyrator, M3b=gyrator, M1a=gyrator, M1b=gyrator, M2a=half_iq, M2b=half_iq, MT=2 * half_iq,
                   MLa=il, MLb=il, MPa=ratio * il, MPb=ratio * il)
    biases = {group.name: _lookup(design, tables, group, corner, current[group.name]) for group in GROUPS}
    return Point(corner.name, il, ratio, biases, voltages, current)


# SMALL SIGNAL

def _stamp(matrix, omega, group, width, values):
    """Adds a three-terminal device, body on source, to the nodal admittance matrix at each omega."""
    s = 1j * omega
    gate = s * width * values["cgg_total_per_w"], s * width * values["cgd_total_per_w"]
    drain = (width * values["gm_over_id"] * values["id_per_w"] + s * width * values["cdg_total_per_w"],
             width * values["gds_per_w"] + s * width * values["cdd_total_per_w"])
    # Rows and columns of a device sum to zero, which gives the source's
    rows = {"g": (gate[0], gate[1], -gate[0] - gate[1]),
            "d": (drain[0], drain[1], -drain[0] - drain[1])}
    rows["s"] = tuple(-rows["g"][column] - rows["d"][column] for column in range(3))
    terminals = dict(g=group.gate, d=group.drain, s=group.source)
    order = ("g", "d", "s")
    for row in order:
        if terminals[row] not in NODES:
            continue
        for column, value in zip(order, rows[row]):
            if terminals[column] in NODES:
                matrix[:, NODES.index(terminals[row]), NODES.index(terminals[column])] += value


def _floating(matrix, omega, first, second, capacitance):
    y = 1j * omega * capacitance
    a, b = NODES.index(first), NODES.index(second)
    matrix[:, a, a] += y
    matrix[:, b, b] += y
    matrix[:, a, b] -= y
    matrix[:, b, a] -= y


def _grounded(matrix, omega, node, capacitance):
    index = NODES.index(node)
    matrix[:, index, index] += 1j * omega * capacitance


def frequencies():
    """The zin bench's .ac grid."""
    start, stop = (float(text.replace("k", "e3").replace("G", "e9")) for text in (SWEEP["start_hz"], SWEEP["stop_hz"]))
    count = int(round(math.log10(stop / start) * SWEEP["points_per_decade"])) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def port_sweep(point, mim_capacitance, layout=Layout(), frequency=None):
    """Zin between inp and inn, from the operating point's devices, two MiM halves of mim_capacitance
    each and the layout's allowance."""
    frequency = frequencies() if frequency is None else np.asarray(frequency, dtype=float)
    omega = 2 * math.pi * frequency
    matrix = np.zeros((len(omega), len(NODES), len(NODES)), dtype=complex)
    for group in GROUPS:
        width, values = point.biases[group.name]
        _stamp(matrix, omega, group, width, values)
    for _ in range(2):
        _floating(matrix, omega, "n2a", "n2b", mim_capacitance)
    for node in ("inp", "inn"):
        _grounded(matrix, omega, node, layout.node1)
    for node in ("n2a", "n2b"):
        _grounded(matrix, omega, node, layout.node2)
    _floating(matrix, omega, "inp", "inn", layout.across1)
    _floating(matrix, omega, "n2a", "n2b", layout.across2)
    for first, second in (("inp", "n2a"), ("inn", "n2b")):
        _floating(matrix, omega, first, second, layout.same)
    for first, second in (("inp", "n2b"), ("inn", "n2a")):
        _floating(matrix, omega, first, second, layout.opposite)
    current = np.zeros((len(omega), len(NODES)), dtype=complex)
    current[:, NODES.index("inp")] = 1
    current[:, NODES.index("inn")] = -1
    try:
        voltage = np.linalg.solve(matrix, current[..., None])[..., 0]
    except np.linalg.LinAlgError:
        raise ModelError(f"the small-signal network at {point.corner} is singular") from None
    return Sweep(frequency=frequency, zin=voltage[:, NODES.index("inp")] - voltage[:, NODES.index("inn")])


def predict(point, mim_capacitance, layout=Layout()):
    """L, Rs, Gp, Cp, peak Q and self-resonance of the modelled port, fitted as the zin post script fits."""
    sweep = port_sweep(point, mim_capacitance, layout)
    try:
        resonance = self_resonance(sweep)
        fit = fit_model(sweep, resonance)
        check_fit(fit)
    except ZinError as error:
        raise ModelError(f"{point.corner}, r = {point.ratio:g}: {error}") from None
    state = judge(sweep)
    peak = peak_q(sweep, resonance)
    return Prediction(corner=point.corner, il=point.il, ratio=point.ratio, l=fit.l, rs=fit.rs, gp=1 / fit.rp,
                      cp=fit.cp, q=peak.q, resonance=resonance,
                      re_zin_min=math.nan if state.re_zin_min is None else state.re_zin_min)


def stable_to(design, tables, corner, il, mim_capacitance, layout=Layout(), low=0.8, high=1.3, tolerance=1e-4):
    """The ratio r at which the modelled Re(Zin) first reaches zero below three times the self-resonance."""
    def passes(ratio):
        point = operating_point(design, tables, corner, il, ratio)
        return judge(port_sweep(point, mim_capacitance, layout)).passes

    if not passes(low):
        raise ModelError(f"{corner.name}: the modelled port already fails at r = {low:g}")
    if passes(high):
        raise ModelError(f"{corner.name}: the modelled port still passes at r = {high:g}")
    while high - low > tolerance:
        middle = (low + high) / 2
        low, high = (middle, high) if passes(middle) else (low, middle)
    return (low + high) / 2
