import hashlib
import json
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from .bench import Setting, render_bench, run_settings
from .bias import RESISTOR_L, SEGMENT_L, SEGMENTS, BiasDesign, load_bias, run_point
from .design import L_CODES, Q_CODES, Design, Device, Mim, Trim, load_design
from .models import thermal_voltage
from .netlist import render_core, render_references
from .opmodel import (Layout, ModelError, corner_il, operating_point, port_sweep, predict, stable_to)
from .resistors import compensated_lengths, resistor_lines
from .spec import SpecError, parse_corner
from .tables import cache_key, build_tables, find, lookup, mim_tables
from .trim import load_trim
from .window import WindowError, edges as window_edges, vt_sigma_mv
from .zin import judge

# SIZING RULES
# Each device role's model, finger width and length in um, fingers per unit and units per side. M1 is two
# islands per side, and the sizing sets the fingers of each; M3 is one island per side with as many fingers as
# M1 has in all, and M2 takes M1's unit and count.
UNITS = {
    "m1": Device("nfet_01v8_lvt", 2.0, 0.5, 1, 2),
    # Near weak inversion, as tail leaves it about 0.1 V at the cold corners. MT has twice MP's units per side,
    # so that its reference in the trim cell is one unit fed by one MP unit
    "mt": Device("nfet_01v8_lvt", 1.5, 3.0, 1, 16),
    # The kit's longest channel, for sigma(r). Each reference in the trim cell is one unit and carries an eighth
    # of IL, within the current budget. ML's unit is 0.5 um wide, as the ss model of nfet_01v8 0.42/20 um carries
    # milliamperes with a negative output conductance at 125 C.
    "ml": Device("nfet_01v8", 0.5, 20.0, 1, 8),
    # MP is a low-threshold device, so that the MP reference's gate stands above V(inp) and its follower in the
    # trim cell saturates
    "mp": Device("pfet_01v8_lvt", 4.0, 20.0, 1, 8),
}
MOST_FINGERS = 4

# ILmin is the least current on this grid that meets the rules, in uA at 27 C
IL_GRID_UA = [round(0.5 + 0.05 * index, 2) for index in range(91)]

# M1 keeps this share of its weak-inversion gm/ID, so that gm1 follows the PTAT bias and L holds over temperature
M1_EFFICIENCY = 0.75

# The MiM is sized for the L target alone, down to the least square half the design file allows
MIM_GRID_UM = 0.1
LEAST_MIM_UM = 2.0

# C1 budget of the architecture, all of node 1 in differential mode
C1_BUDGET_F = 150e-15

# Until the bias compensates the resistor's stated coefficient, the simulated self-resonance at the coldest
# corner keeps this factor over the spec's, 23.5 MHz against 20 MHz for the first chip
COLD_RESONANCE_FACTOR = 23.5 / 20

# ML and MP overdrive, taken as 2 ID/gm, at ILmin at the reference corner, so that ML saturates under node 1
SINK_OVERDRIVE_V = 0.3

# MT saturates when tail stands at least this many UT above ground, at every corner and IL code
MT_SATURATION_UT = 4.0

# MT's current over its reference's, which also carries the mirror's output conductance between the diode's VGS
# and tail; printed beside the budgets against the same share
MT_SHARE = 0.95

# Window budget: k sigma of each edge over the samples, and the DAC's tolerance in code steps, both taken off
# the window shared by the corners; the top code sits in the middle of what is left
WINDOW_SIGMAS = 2.5
DAC_STEPS = 0.6
CODE_STEP = 0.01

# The top code's r is one ML unit's current less whole offset units of the trim diode's, so it lies on the step
TOP_GRID = CODE_STEP

# Bias, references and replica at 27 C, PTAT over temperature, on top of the core's current
OVERHEAD_UA = 2.8

# Wiring capacitance of the dai_core layout, from the extracted netlist of the committed layout generator at the
# sized design (signoff extract signoff/dai.toml dai_core, then python3 -m dawn_gyrator.wiring on it)
LAYOUT = Layout(node1=72.25e-15, node2=8.92e-15, across1=8.66e-15, across2=7.69e-15, same=2.97e-15,
                opposite=2.55e-15)

# AC search of the window: grid step in r, and the grid's reach below the modelled Q edge and above the
# modelled stable edge
SEARCH_STEP = 0.005
SEARCH_BELOW = 0.03
SEARCH_ABOVE = 0.03

# The model's Q edge can lie further above the schematic's than SEARCH_BELOW. An edge off the grid moves the grid
# out by its own reach on that side, this many times at most
SEARCH_WIDENINGS = 3

# Modelled Q edge: the lowest ratio tried below the stable edge
MODEL_REACH = 0.3

DESIGN_FILE = "dai_core.design.toml"
BIAS_FILE = "dai_bias.design.toml"
TRIM_FILE = "dai_trim.design.toml"

# BIAS AND TRIM CELLS
# The bias cell's devices. The mirror's unit is the IL DAC's leg, so the legs carry whole eighths of a branch.
# The mirror's two branches stand at drain voltages that differ by 0.4 V and swap sides from -40 to 125 C. At
# 4 um its units' output conductance moved ΔVBE from -7% to +9.2% of k T ln 8 / q over the corners, and at 8 um
# from -5.1% to +5%; longer units take more headroom at -40 C and gave no less.
BIAS_UNITS = {
    "mp": Device("pfet_01v8_lvt", 0.5, 8.0, 1, 8),
    "mn": Device("nfet_01v8_lvt", 8.0, 8.0, 1, 1),
    "leak": Device("pfet_01v8", 0.42, 20.0, 1, 4),
    "sense": Device("nfet_01v8", 0.42, 8.0, 1, 1),
    "kick": Device("nfet_01v8", 2.0, 0.5, 1, 1),
}

# IL DAC legs always on, a multiple of three so that lcode0 adds a third of them and lcode1 two thirds
BASE_LEGS = 3

# Trim diode and IQ step unit, and the code logic
TRIM_UNITS = {
    "step": Device("pfet_01v8", 0.42, 4.0, 1, 1),
    # The replica's follower carries the offset units' current at about M1's current density
    "follower": Device("nfet_01v8_lvt", 0.42, 12.0, 1, 1),
    # Switches 0.5 um long, as at 0.15 um the lift switches leak into the trim diode at 125 C
    "switch": Device("pfet_01v8", 0.42, 0.5, 1, 1),
    "switch_n": Device("nfet_01v8", 0.42, 0.5, 1, 1),
    "inverter_n": Device("nfet_01v8", 0.42, 0.15, 1, 1),
    "inverter_p": Device("pfet_01v8", 0.42, 0.15, 1, 1),
}

# The bias resistor's series value is found by simulation at the reference corner, from this start, until the
# branch current lies within RESISTOR_TOLERANCE of its target. Both resistors are close to linear in their length.
RESISTOR_START_OHMS = 110e3
RESISTOR_GRID_UM = 0.01
RESISTOR_TOLERANCE = 0.002
RESISTOR_TRIES = 4

# A simulated branch current further than this from its target, as a fraction of it, is no step to scale by
RESISTOR_STEP = (0.5, 2.0)
PREDICTION_FILE = "prediction.toml"
WINDOW_FILE = "window.toml"


class SizingError(ValueError):
    pass


class OffGrid(SizingError):
    """An edge of the window off the search grid, below it or above it."""
    def __init__(self, message, side):
        super().__init__(message)
        self.side = side


@dataclass(frozen=True)
class Edge:
    """The window of one corner and IL code: the modelled and simulated Q edge and stable edge."""
    corner: str
    lcode: int
    modelled_q: float
    modelled: float
    q_start: float
    simulated: float


@dataclass(frozen=True)
class Spread:
    """The extracted samples' window at the binding corners: each edge's greatest sd, and its mean shift
    against the schematic's nominal edge at the same corner and IL code, taken the way that narrows the window."""
    q_sigma: float
    stable_sigma: float
    q_shift: float
    stable_shift: float
    source: str


@dataclass(frozen=True)
class Sizing:
    design: Design
    sigma_r: float
    edges: tuple
    lines: tuple


# DESIGN

def rule_design(il_ua=1.0, fingers=1, mim_side=LEAST_MIM_UM, top_ratio=1.0):
    m1 = replace(UNITS["m1"], fingers=fingers)
    m3 = replace(m1, fingers=m1.units * m1.fingers, units=1)
    devices = dict(m1=m1, m3=m3, m2=m1, mt=UNITS["mt"], ml=UNITS["ml"], mp=UNITS["mp"])
    return Design(cell="dai_core", il_ua=il_ua, trim=Trim(top_ratio, CODE_STEP), devices=devices,
                  mim=Mim(mim_side, mim_side), source="dai.toml")


def reference_corner(spec):
    """The corner of the L target: tt at 27 C."""
    return next(corner for corner in spec.corners if corner.process == "tt" and corner.temp == 27)


def _least(found):
    """The entry of least first value; the earlier one when two are equal."""
    least = None
    for entry in found:
        if least is None or entry[0] < least[0]:
            least = entry
    return least


def mt_saturation(design, tables, corners, ratio):
    """The least V(tail)/UT over the corners and IL codes, with its corner, IL code and tail."""
    found = []
    for corner in corners:
        for lcode in range(L_CODES):
            point = operating_point(design, tables, corner, corner_il(design, lcode, corner.temp), ratio)
            tail = point.voltages["tail"]
            found.append((tail / thermal_voltage(corner.temp + 273.15), corner, lcode, tail))
    return _least(found)


def mt_share(design, tables, corners, ratio):
    """The least share of its reference current that MT keeps over the corners and IL codes, with where."""
    found = []
    for corner in corners:
        for lcode in range(L_CODES):
            il = corner_il(design, lcode, corner.temp)
            point = operating_point(design, tables, corner, il, ratio)
            found.append((point.currents["MT"] / (2 * ratio * il), corner, lcode, point.voltages["tail"]))
    return _least(found)


def m1_fingers(tables, corners, reference, il_ua):
    """The fewest M1 fingers per island that keep gm/ID at M1_EFFICIENCY of its weak-inversion value at the
    reference corner and saturate MT at every corner and IL code. M3 and M2 follow M1, so all three lower the
    stack, and the fewest fingers leave the widest window."""
    table = find(tables, "m1", reference.name)
    weak = float(table.data["gm_over_id"][0])
    for fingers in range(1, MOST_FINGERS + 1):
        design = rule_design(il_ua, fingers)
        if lookup(table, il_ua * 1e-6 / design.devices["m1"].width)["gm_over_id"] < M1_EFFICIENCY * weak:
            continue
        if mt_saturation(design, tables, corners, 1.0)[0] >= MT_SATURATION_UT:
            return fingers
    raise SizingError(f"headroom budget: no M1 of up to {2 * MOST_FINGERS} fingers per side at IL = {il_ua:g} uA "
                      f"both keeps {M1_EFFICIENCY:g} of its weak-inversion gm/ID and holds tail "
                      f"{MT_SATURATION_UT:g} UT above ground at every corner")


def sigma_r(design, tables, corner, il, ratio=1.0):
    """sigma of r for one half: ML and MP each against an equal reference, from the kit's VT mismatch."""
    point = operating_point(design, tables, corner, il, ratio)
    total = 0.0
    for key, group in (("ml", "MLa"), ("mp", "MPa")):
        device = design.devices[key]
        sigma = vt_sigma_mv(device, device.units * device.fingers) * 1e-3
        total += 2 * (point.biases[group][1]["gm_over_id"] * sigma) ** 2
    return math.sqrt(total)


def worst_sigma_r(design, tables, corners):
    return max(sigma_r(design, tables, corner, corner_il(design, lcode, corner.temp))
               for corner in corners for lcode in (0, L_CODES - 1))


def sink_overdrive(design, tables, reference):
    """The greater overdrive 2 ID/gm of ML and MP at ILmin at the reference corner, and its group."""
    point = operating_point(design, tables, reference, design.il_ua * 1e-6, 1.0)
    return max((2 / point.biases[group][1]["gm_over_id"], group) for group in ("MLa", "MPa"))


def inductance(design, tables, corner, mim_capacitance, ratio=1.0):
    point = operating_point(design, tables, corner, corner_il(design, 0, corner.temp), ratio)
    return predict(point, mim_capacitance, LAYOUT)


def mim_for_target(design, tables, mims, reference, target):
    """The MiM side that gives the L target at the reference corner, unrounded, or None when the devices alone
    already give it."""
    probe = 30e-15
    open_l = inductance(design, tables, reference, 0.0).l
    if open_l >= target:
        return None
    slope = (inductance(design, tables, reference, probe).l - open_l) / probe
    return mims[reference.name].side((target - open_l) / slope)


def choose_current(spec, tables, mims, progress=None):
    """ILmin, the least current on the grid whose design meets the current budget, takes a MiM of at least
    LEAST_MIM_UM for the L target and leaves the modelled window room for the window budget, with the unit
    counts the rules give there. The window widens with IL, as the MiM takes a larger share of C2 against M1's
    transcapacitance, and sigma(r) of the mirrors falls. Returns the design, its window budget and the least IL
    that reached the L target."""
    reference = reference_corner(spec)
    target = spec.l_target_uh * 1e-6
    best = first = None
    for il_ua in IL_GRID_UA:
        try:
            fingers = m1_fingers(tables, spec.corners, reference, il_ua)
            design = rule_design(il_ua, fingers)
            side = mim_for_target(design, tables, mims, reference, target)
        except ModelError:
            continue
        if side is None or side < LEAST_MIM_UM:
            continue
        side = round(math.ceil(side / MIM_GRID_UM - 1e-9) * MIM_GRID_UM, 6)
        design = replace(design, mim=Mim(side, side))
        first = first or il_ua
        missed = [budget for budget in model_budgets(spec, design, tables, mims, 1.0)[:2] if not budget.met]
        if missed:
            if best is None:
                raise SizingError(f"{missed[0].line()}, missed at ILmin = {il_ua:g} uA, the least IL that "
                                  f"reaches {spec.l_target_uh:g} uH with a MiM of at least {LEAST_MIM_UM:g} um")
            break
        modelled, budget = window_budget(spec, design, tables, mims, worst_sigma_r(design, tables, spec.corners),
                                         lcodes=(0, L_CODES - 1))
        if progress:
            print(f"size: IL {il_ua:g} uA, M1 {fingers} fingers per island, MiM "
                  f"{side:.1f} um, modelled window left {budget.figure:+.4f}", file=progress, flush=True)
        if best is None or budget.figure > best[1].figure:
            best = (design, budget, modelled)
        if budget.met:
            return design, budget, first
    if best is None:
        raise SizingError(f"L target: no IL from {IL_GRID_UA[0]:g} to {IL_GRID_UA[-1]:g} uA within the current "
                          f"budget gives {spec.l_target_uh:g} uH at {reference.name} with a MiM of at least "
                          f"{LEAST_MIM_UM:g} um")
    design, budget, modelled = best
    screen = window_screen(spec, modelled)
    if not screen.met:
        raise SizingError(f"{screen.line()}, missed at every IL within the current budget; the best is "
                          f"IL = {design.il_ua:g} uA")
    return design, budget, first


# MODELLED WINDOW

def modelled_q_edge(design, tables, corner, il, mim, stable, q_target):
    """The r where the modelled peak Q first reaches q_target below the modelled stable edge, or None when it
    never does."""
    def q(ratio):
        state = judge(port_sweep(operating_point(design, tables, corner, il, ratio), mim, LAYOUT))
        return state.peak.q if state.passes and state.peak else 0.0

    high = stable - 1e-3
    if q(high) < q_target:
        return None
    low = stable - MODEL_REACH
    if q(low) >= q_target:
        return low
    while high - low > 1e-4:
        middle = (low + high) / 2
        low, high = (middle, high) if q(middle) < q_target else (low, middle)
    return (low + high) / 2


def modelled_window(spec, design, tables, mims, lcodes=range(L_CODES)):
    """(q_start, stable_to, corner, lcode) of the model at each corner and IL code."""
    found = []
    for corner in spec.corners:
        mim = mims[corner.name].capacitance(design.mim.w, design.mim.l)
        for lcode in lcodes:
            il = corner_il(design, lcode, corner.temp)
            stable = stable_to(design, tables, corner, il, mim, LAYOUT)
            found.append((modelled_q_edge(design, tables, corner, il, mim, stable, spec.q_peak), stable, corner.name,
                          lcode))
    return found


def window_left(q_high, stable_low, q_sigma, stable_sigma):
    """What the window budget leaves: the shared window less k sigma of each edge and the DAC's tolerance."""
    return (stable_low - q_high) - WINDOW_SIGMAS * (q_sigma + stable_sigma) - DAC_STEPS * CODE_STEP


# TOP CODE

def _search_key(design, corner, lcode, ratios):
    digest = hashlib.sha256()
    settings = [Setting("probe", design.il(lcode), ratio) for ratio in ratios]
    for text in (render_core(design), render_bench("zin", design, settings), json.dumps(
            [corner.process, corner.temp, corner.vdd, lcode, ratios]), cache_key()):
        digest.update(text.encode())
    return digest.hexdigest()[:24]


def search_grid(modelled_q, modelled_stable):
    start = math.floor((modelled_q - SEARCH_BELOW) / SEARCH_STEP) * SEARCH_STEP
    stop = modelled_stable + SEARCH_ABOVE
    count = int(math.floor((stop - start) / SEARCH_STEP)) + 1
    return [round(start + index * SEARCH_STEP, 6) for index in range(count)]


def edges_from_states(ratios, states, q_target, where):
    """q_start and stable_to of a rising grid; SizingError when either lies off the grid."""
    try:
        q_start, stable, _ = window_edges(ratios, states, q_target)
    except WindowError as error:
        if "start the grid lower" in str(error):
            raise OffGrid(f"{where}: {error}", "below") from None
        raise SizingError(f"{where}: {error}") from None
    if stable is None:
        raise OffGrid(f"{where}: Re(Zin) does not reach zero inside r = {ratios[0]:g} to {ratios[-1]:g}; the "
                      f"stable edge lies above the grid", "above")
    if q_start is None:
        raise SizingError(f"{where}: peak Q stays below {q_target:g} up to the stable edge at r = {stable:.4f}, so "
                          f"the window is empty")
    return q_start, stable


def simulated_window(design, corner, lcode, modelled_q, modelled_stable, q_target, folder):
    """q_start and stable_to of the schematic from an .ac grid about the modelled window, moved out on the side
    where an edge lies off it."""
    below = above = 0.0
    for widening in range(SEARCH_WIDENINGS + 1):
        try:
            return grid_window(design, corner, lcode, search_grid(modelled_q - below, modelled_stable + above),
                               q_target, folder)
        except OffGrid as error:
            if widening == SEARCH_WIDENINGS:
                raise SizingError(f"{error}, after the grid moved out {SEARCH_WIDENINGS} times") from None
            if error.side == "below":
                below += SEARCH_BELOW
            else:
                above += SEARCH_ABOVE


def grid_window(design, corner, lcode, ratios, q_target, folder):
    """q_start and stable_to of the schematic on one grid, from the cache when it holds them."""
    cache = Path(folder) / "cache" / f"{_search_key(design, corner, lcode, ratios)}.json"
    try:
        cached = json.loads(cache.read_text())
        found = float(cached["q_start"]), float(cached["stable_to"])
        if all(math.isfinite(value) for value in found) and cached.get("q_target") == q_target:
            return found
    except (OSError, ValueError, KeyError, TypeError):
        pass

    settings = [Setting(f"lcode{lcode}_point{index:02d}", design.il(lcode), ratio) for index, ratio in
                enumerate(ratios)]
    sweeps, _ = run_settings(design, settings, corner.process, corner.temp,
                             Path(folder) / f"{corner.name}_lcode{lcode}", vdd=corner.vdd)
    found = edges_from_states(ratios, [judge(sweeps[setting.name]) for setting in settings], q_target,
                              f"{corner.name}, lcode {lcode}")
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps(dict(corner=corner.name, lcode=lcode, q_target=q_target, q_start=found[0],
                                     stable_to=found[1])) + "\n")
    return found


def search_windows(spec, design, modelled, folder, workers, progress):
    """The simulated window at every corner and IL code, from the modelled one."""
    corners = {corner.name: corner for corner in spec.corners}
    done = []

    def one(entry):
        modelled_q, modelled_stable, name, lcode = entry
        q_start, stable = simulated_window(design, corners[name], lcode, modelled_q, modelled_stable, spec.q_peak,
                                           folder)
        done.append(entry)
        print(f"size: window {len(done)} of {len(modelled)}, {name} lcode {lcode}: r = {q_start:.4f} to "
              f"{stable:.4f}", file=progress, flush=True)
        return Edge(name, lcode, modelled_q, modelled_stable, q_start, stable)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return tuple(pool.map(one, modelled))


def binding(edges):
    """The edges of the greatest q_start and of the least simulated stable edge, the earlier one on a tie."""
    highest = lowest = None
    for edge in edges:
        if highest is None or edge.q_start > highest.q_start:
            highest = edge
        if lowest is None or edge.simulated < lowest.simulated:
            lowest = edge
    return highest, lowest


def top_code(edges, spread, accept_window_miss=False):
    """The top ratio in the middle of what the window budget leaves, on the TOP_GRID, with the binding edges.
    SizingError names the window budget when nothing is left, unless the miss is accepted; the ratio is then
    the same middle, as far from each edge in its own budget."""
    if not edges:
        raise SizingError("no window to set the top code from")
    highest, lowest = binding(edges)
    low = highest.q_start + spread.q_shift + WINDOW_SIGMAS * spread.q_sigma + DAC_STEPS * CODE_STEP / 2
    high = lowest.simulated + spread.stable_shift - WINDOW_SIGMAS * spread.stable_sigma - DAC_STEPS * CODE_STEP / 2
    if high < low and not accept_window_miss:
        raise SizingError(
            f"window budget: the window shared by the corners, {highest.q_start:.4f} ({highest.corner} lcode "
            f"{highest.lcode}) to {lowest.simulated:.4f} ({lowest.corner} lcode {lowest.lcode}), less the samples' "
            f"shifts of {spread.q_shift:+.4f} and {spread.stable_shift:+.4f}, {WINDOW_SIGMAS:g} sigma of each edge "
            f"({spread.q_sigma:.4f}, {spread.stable_sigma:.4f}) and {DAC_STEPS:g} of a code step leaves "
            f"{high - low:.4f}; it needs at least 0")
    return round(round((low + high) / 2 / TOP_GRID) * TOP_GRID, 6), highest, lowest, low, high


# SAMPLES

def sample_key(design):
    """What the extracted samples' window depends on: the core, its references and IL, and not the top code or
    the file the design was read from."""
    design = replace(design, source="", trim=Trim(1.0, CODE_STEP))
    digest = hashlib.sha256()
    for text in (render_core(design), render_references(design), f"{design.il_ua:g}"):
        digest.update(text.encode())
    return digest.hexdigest()[:24]


def read_keyed(path, design, kind, missing, stale):
    """The TOML table of a window or samples file, whose key must be the design's sample_key. SizingError names
    the file, with the missing or stale message."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: {missing}") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: cannot be read as a {kind} file ({error})") from None
    if table.get("key") != sample_key(design):
        raise SizingError(f"{path}: {stale.format(key=table.get('key'))}")
    return table


def read_spread(path, design, edges):
    """The Spread of a samples file written by dawn-gyrator samples, checked against the design and the binding
    corners; SizingError naming the file otherwise."""
    path = Path(path)
    table = read_keyed(path, design, "samples", "no such samples file; run dawn-gyrator samples on the extracted core",
                       "drawn for another core than this sizing's (key {key!r}); run dawn-gyrator samples on the "
                       "extracted core of this design")
    runs = table.get("run")
    if not isinstance(runs, list) or not runs:
        raise SizingError(f"{path}: no [[run]] tables")
    nominal = {(edge.corner, edge.lcode): edge for edge in edges}
    highest, lowest = binding(edges)
    drawn = set()
    q_sigmas, stable_sigmas, q_shifts, stable_shifts = [], [], [], []
    for index, run in enumerate(runs):
        where = f"{path}: run[{index}]"
        try:
            corner, lcode = str(run["corner"]), int(run["lcode"])
            q_starts = [float(value) for value in run["q_start"]]
            stables = [float(value) for value in run["stable_to"]]
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{where}: needs corner, lcode, and the lists q_start and stable_to") from None
        if len(q_starts) < 2 or len(q_starts) != len(stables) or not all(map(math.isfinite, q_starts + stables)):
            raise SizingError(f"{where}: q_start and stable_to must be two or more finite values each, one per "
                              f"sample")
        if (corner, lcode) not in nominal:
            raise SizingError(f"{where}: {corner} lcode {lcode} is not a corner and IL code of this sizing")
        drawn.add(corner)
        schematic = nominal[(corner, lcode)]
        q_sigmas.append(_sd(q_starts))
        stable_sigmas.append(_sd(stables))
        q_shifts.append(sum(q_starts) / len(q_starts) - schematic.q_start)
        stable_shifts.append(sum(stables) / len(stables) - schematic.simulated)
    missing = sorted({highest.corner, lowest.corner} - drawn)
    if missing:
        raise SizingError(f"{path}: no samples at {', '.join(missing)}, where the window binds; run dawn-gyrator "
                          f"samples again")
    return Spread(max(q_sigmas), max(stable_sigmas), max(q_shifts), min(stable_shifts), path.name)


def _sd(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def provisional_spread(design, tables, corners):
    """The model's sigma(r) for both edges and no shift, for a design whose extracted samples are not drawn yet."""
    sigma = worst_sigma_r(design, tables, corners)
    return Spread(sigma, sigma, 0.0, 0.0, "")


# BUDGETS

@dataclass(frozen=True)
class Budget:
    """One budget: the modelled figure at its worst corner against its limit, the greatest or the least allowed."""
    name: str
    figure: float
    limit: float
    greatest: bool
    where: str
    unit: str

    @property
    def met(self):
        return self.figure <= self.limit if self.greatest else self.figure >= self.limit

    def line(self):
        word = "at most" if self.greatest else "at least"
        unit = f" {self.unit}" if self.unit else ""
        return f"{self.name}: {self.figure:.4g}{unit} at {self.where}, {word} {self.limit:g}{unit}"


def _worst(values, greatest):
    """The (value, corner) pair that is worst: the greatest for a greatest-allowed budget, else the least."""
    return max(values) if greatest else min(values)


def model_budgets(spec, design, tables, mims, ratio):
    """The modelled block against the current, headroom, C1, self-resonance and area budgets at the ratio r,
    each at its worst corner. These need no simulation."""
    found = []

    current = _worst([(2 * (1 + ratio) * corner_il(design, L_CODES - 1, corner.temp) * 1e6
                       + OVERHEAD_UA * (corner.temp + 273.15) / 300.15, corner.name) for corner in spec.corners], True)
    found.append(Budget("current budget", current[0], spec.current_ua, True, current[1], "uA"))
    overdrive, group = sink_overdrive(design, tables, reference_corner(spec))
    found.append(Budget(f"headroom budget, ML and MP overdrive 2 ID/gm", overdrive, SINK_OVERDRIVE_V, True,
                        f"{group} at ILmin, {reference_corner(spec).name}", "V"))

    saturation, corner, lcode, tail = mt_saturation(design, tables, spec.corners, ratio)
    found.append(Budget("headroom budget, V(tail)/UT", saturation, MT_SATURATION_UT, False,
                        f"{corner.name} lcode {lcode}, tail {tail * 1e3:.0f} mV", ""))

    predictions = [inductance(design, tables, corner, mims[corner.name].capacitance(design.mim.w, design.mim.l), ratio)
                   for corner in spec.corners]
    c1 = _worst([(2 * prediction.cp * 1e15, prediction.corner) for prediction in predictions], True)
    found.append(Budget("C1 budget", c1[0], C1_BUDGET_F * 1e15, True, c1[1], "fF"))
    resonance = _worst([(prediction.resonance / 1e6, prediction.corner) for prediction in predictions], False)
    found.append(Budget("self-resonance budget", resonance[0], spec.srf_mhz, False, resonance[1], "MHz"))
    coldest = min(corner.temp for corner in spec.corners)
    cold = _worst([(prediction.resonance / 1e6, corner.name) for prediction, corner in zip(predictions, spec.corners)
                   if corner.temp == coldest], False)
    found.append(Budget("self-resonance guard at the coldest corners", cold[0],
                        COLD_RESONANCE_FACTOR * spec.srf_mhz, False, cold[1], "MHz"))

    gates = sum(2 * device.width * device.l for key, device in design.devices.items() if key != "mt")
    gates += design.devices["mt"].width * design.devices["mt"].l
    found.append(Budget("area budget, the core's gates and MiM", gates + 2 * design.mim.w * design.mim.l,
                        spec.area_um2, True, "dai_core", "um2"))
    return found


def window_budget(spec, design, tables, mims, sigma, lcodes=range(L_CODES)):
    """The modelled window at every corner and IL code less the window budget, with the model's sigma(r)."""
    modelled = modelled_window(spec, design, tables, mims, lcodes)
    empty = [entry for entry in modelled if entry[0] is None]
    if empty:
        _, stable, corner, lcode = empty[0]
        return modelled, Budget(f"window budget, modelled: peak Q never reaches {spec.q_peak:g} below the stable "
                                f"edge", 0.0, spec.q_peak, False, f"{corner} lcode {lcode}, r = {stable:.4f}", "")
    q_high = _worst([(entry[0], f"{entry[2]} lcode {entry[3]}") for entry in modelled], True)
    stable_low = _worst([(entry[1], f"{entry[2]} lcode {entry[3]}") for entry in modelled], False)
    left = window_left(q_high[0], stable_low[0], sigma, sigma)
    return modelled, Budget("window budget, modelled window less the window budget", left, 0.0, False,
                            f"q_start {q_high[0]:.4f} at {q_high[1]}, stable_to {stable_low[0]:.4f} at "
                            f"{stable_low[1]}", "")


def window_screen(spec, modelled):
    """The modelled window shared by the corners less the DAC's tolerance alone. When this leaves nothing, no
    spread of the samples can fit and the spec is refused before the window is simulated."""
    empty = [entry for entry in modelled if entry[0] is None]
    if empty:
        _, stable, corner, lcode = empty[0]
        return Budget(f"window budget, modelled: peak Q never reaches {spec.q_peak:g} below the stable edge", 0.0,
                      spec.q_peak, False, f"{corner} lcode {lcode}, r = {stable:.4f}", "")
    q_high = _worst([(entry[0], f"{entry[2]} lcode {entry[3]}") for entry in modelled], True)
    stable_low = _worst([(entry[1], f"{entry[2]} lcode {entry[3]}") for entry in modelled], False)
    return Budget("window budget, modelled window less the DAC's tolerance", window_left(q_high[0], stable_low[0], 0.0,
                  0.0), 0.0, False, f"q_start {q_high[0]:.4f} at {q_high[1]}, stable_to {stable_low[0]:.4f} at "
                  f"{stable_low[1]}", "")


def final_budgets(spec, design, tables, mims, edges=None):
    """The budgets at the top code. The Q budget is the model's peak Q there, or with the simulated edges the top
    code's margin over the greatest simulated q_start, since the model's Q edge lies above the schematic's."""
    top = design.trim.top_ratio
    found = model_budgets(spec, design, tables, mims, top)
    if edges:
        highest, _ = binding(edges)
        found.insert(2, Budget("Q budget, top code over the greatest simulated q_start", top - highest.q_start, 0.0,
                               False, f"{highest.corner} lcode {highest.lcode}", ""))
        return found
    predictions = [inductance(design, tables, corner, mims[corner.name].capacitance(design.mim.w, design.mim.l), top)
                   for corner in spec.corners]
    quality = _worst([(prediction.q, prediction.corner) for prediction in predictions], False)
    found.insert(2, Budget("Q budget, peak Q at the top code", quality[0], spec.q_peak, False, quality[1], ""))
    return found


def check(found):
    """A line for each budget; the first missed budget raises SizingError naming it."""
    for budget in found:
        if not budget.met:
            raise SizingError(f"{budget.line()}, missed")
    return [budget.line() for budget in found]


def mt_share_line(design, tables, corners):
    share, corner, lcode, tail = mt_share(design, tables, corners, design.trim.top_ratio)
    state = "met" if share >= MT_SHARE else "not met, the mirror's output conductance between its reference's VGS and tail"
    return (f"MT's current over its reference's at the top code: {share:.3f} at {corner.name} lcode {lcode}, tail "
            f"{tail * 1e3:.0f} mV, against {MT_SHARE:g}; {state}")


# SIZING

def size(spec, folder, workers=None, progress=sys.stderr, samples=None, provisional=False,
         accept_window_miss=False):
    """Sizes dai_core from the spec file: ILmin, M1 and its followers, ML and MP, the MiM and the top code.

    samples is the samples file of the extracted core; without it the top code is placed with the model's
    sigma(r) only when provisional is set. accept_window_miss writes a design whose window budget leaves
    nothing, and says so in its report, in place of refusing it."""
    folder = Path(folder)
    workers = workers or os.cpu_count() or 1
    reference = reference_corner(spec)
    print("size: device tables", file=progress, flush=True)
    tables = build_tables(rule_design(), spec.corners, folder.parent / "tables", workers=workers, progress=progress)
    mims = mim_tables(spec.corners, folder.parent / "tables", workers=workers)
    lines = []

    # UNITS AND MIM
    print("size: ILmin, unit counts and MiM from the model", file=progress, flush=True)
    design, chosen, first = choose_current(spec, tables, mims, progress)
    m1 = design.devices["m1"]
    _, corner, lcode, tail = mt_saturation(design, tables, spec.corners, 1.0)
    state = "the least that meets" if chosen.met else "the nearest to meeting, within the current and overdrive budgets,"
    lines.append(f"ILmin {design.il_ua:g} uA, {state} the modelled window budget; from {first:g} uA up a MiM of at "
                 f"least {LEAST_MIM_UM:g} um gives {spec.l_target_uh:g} uH at {reference.name}")
    lines.append(f"M1 {m1.units} islands of {m1.fingers} fingers of {m1.w:g}/{m1.l:g} um per side, the fewest at "
                 f"{M1_EFFICIENCY:g} of its weak-inversion gm/ID that hold tail {MT_SATURATION_UT:g} UT up at r = 1; "
                 f"tightest at {corner.name} lcode {lcode}, tail {tail * 1e3:.0f} mV; M3 and M2 the same unit and count")
    lines.append(f"ML and MP {design.devices['ml'].units} units per side and MT {design.devices['mt'].units} units, "
                 f"each reference in the trim cell one unit")
    lines.append(f"MiM halves {design.mim.w:g} x {design.mim.l:g} um, for {spec.l_target_uh:g} uH at {reference.name}")

    # BUDGETS BEFORE SIMULATION
    print("size: budgets from the model", file=progress, flush=True)
    sigma = worst_sigma_r(design, tables, spec.corners)
    modelled, budget = window_budget(spec, design, tables, mims, sigma)
    lines += check(model_budgets(spec, design, tables, mims, 1.0))
    if budget.met:
        lines.append(budget.line())
    else:
        # The model's window is narrower than the schematic's and its sigma(r) is provisional, so a miss by the
        # model is reported and the simulated window with the samples' spread decides.
        lines.append(f"{budget.line()}, missed by the model, left to the simulated window")
        lines += check([window_screen(spec, modelled)])

    # WINDOW
    if samples is None and not provisional:
        raise SizingError("window budget: the spec names no samples file of the extracted core; size with "
                          "--provisional, build, draw the samples with dawn-gyrator samples and name the file in the "
                          "spec's field 'samples'")
    print(f"size: window at {len(modelled)} corners and IL codes on the schematic", file=progress, flush=True)
    edges = search_windows(spec, design, modelled, folder / "search", workers, progress)
    if samples is not None:
        spread = read_spread(samples, design, edges)
    else:
        spread = provisional_spread(design, tables, spec.corners)
    top, highest, lowest, low, high = top_code(edges, spread, accept_window_miss)
    design = replace(design, trim=Trim(top, CODE_STEP))
    source = f"the samples of {spread.source}" if spread.source else "the model's sigma(r), provisional"
    lines.append(f"top code r = {top:.3f}, the middle of {low:.4f} to {high:.4f}: q_start {highest.q_start:.4f} at "
                 f"{highest.corner} lcode {highest.lcode} and stable_to {lowest.simulated:.4f} at {lowest.corner} "
                 f"lcode {lowest.lcode}, shifted by {spread.q_shift:+.4f} and {spread.stable_shift:+.4f}, less "
                 f"{WINDOW_SIGMAS:g} x {spread.q_sigma:.4f} and {WINDOW_SIGMAS:g} x {spread.stable_sigma:.4f} from "
                 f"{source}, and {DAC_STEPS:g} of the {CODE_STEP:g} step")
    if high < low:
        lines.append(f"window budget: {high - low:.4f} left, at least 0, MISSED and accepted")
    lines += check(final_budgets(spec, design, tables, mims, edges))
    lines.append(mt_share_line(design, tables, spec.corners))
    return Sizing(design, sigma, edges, tuple(lines)), tables, mims


# BIAS AND TRIM

def branch_target(design):
    """The bias branch current in A that gives IL at lcode 0 through BASE_LEGS legs of the mirror's unit into the
    ML reference, one of ML's units per side."""
    mirror = BIAS_UNITS["mp"].units
    return design.il_ua * 1e-6 * mirror / (design.devices["ml"].units * BASE_LEGS)


def bias_resistors(lines, ohms):
    """R1's length and R2's segment count and length for a series value of ohms whose stated first-order
    coefficient is zero, each on the layout grid."""
    # Each segment brings its own heads, which shorten the bodies, so the count only grows until it holds. Near a
    # step the count that R2 needs can swap between two, and the larger one is taken.
    segments = 1
    while True:
        xhigh, high = compensated_lengths(lines, ohms, segments)
        if xhigh < RESISTOR_L[0] or high < RESISTOR_L[0]:
            raise SizingError(f"bias: {ohms / 1e3:.1f} kohm with a zero stated coefficient needs R1 {xhigh:.3f} um "
                              f"and R2 {high:.3f} um, under the kit's least length of {RESISTOR_L[0]:g} um")
        needed = math.ceil(high / SEGMENT_L)
        if needed <= segments:
            grid = RESISTOR_GRID_UM
            return round(xhigh / grid) * grid, segments, min(SEGMENT_L, round(high / segments / grid) * grid)
        if needed > SEGMENTS[1]:
            raise SizingError(f"bias: R2 of {high:.1f} um needs {needed} segments, more than {SEGMENTS[1]}")
        segments = needed


def size_bias(design, corner, folder, progress=sys.stderr):
    """The bias resistors that give branch_target at the corner, from the simulated output leg, with R2 of
    res_high_po taking the share that makes the pair's stated coefficient zero."""
    folder = Path(folder)
    target = branch_target(design)
    lines = resistor_lines(corner.process, corner.temp, folder / "lines", vdd=corner.vdd)
    ohms = RESISTOR_START_OHMS
    for attempt in range(RESISTOR_TRIES):
        xhigh, segments, segment = bias_resistors(lines, ohms)
        bias = BiasDesign(devices=dict(BIAS_UNITS), resistor_l=xhigh, segment_l=segment, segments=segments,
                          source="sizing")
        current = run_point(bias, corner.process, corner.temp, folder / f"bias_{attempt}", vdd=corner.vdd).iref
        print(f"size: bias R1 {xhigh:g} um and R2 {segments} x {segment:g} um give {current * 1e6:.4f} uA against "
              f"{target * 1e6:.4f} uA", file=progress, flush=True)
        if abs(current / target - 1) <= RESISTOR_TOLERANCE:
            return bias, current
        if not RESISTOR_STEP[0] <= current / target <= RESISTOR_STEP[1]:
            raise SizingError(f"bias: the cell's operating point carries {current * 1e6:.4g} uA against "
                              f"{target * 1e6:.4f} uA, too far to scale the resistors by, as an op that is not the "
                              f"running cell's gives")
        ohms *= current / target
    raise SizingError(f"bias: the resistors' value did not bring the branch current within "
                      f"{100 * RESISTOR_TOLERANCE:g}% of {target * 1e6:.4f} uA in {RESISTOR_TRIES} simulations")


def trim_diode_units(design):
    """Trim diode units, one step each, and the offset units that set the top code, from the core's trim."""
    units = round(1 / design.trim.step)
    offset = round((1 - design.trim.top_ratio) * units)
    if abs(design.trim.step * units - 1) > 1e-9 or abs(1 - offset / units - design.trim.top_ratio) > 1e-9:
        raise SizingError(f"trim: the step {design.trim.step:g} and the top ratio {design.trim.top_ratio:g} are not "
                          f"whole units of the trim diode")
    if offset < 0:
        raise SizingError(f"trim: the top ratio {design.trim.top_ratio:g} lies above 1, which one MQ unit against "
                          f"the ML reference cannot give")
    return units, offset


def _device_lines(devices):
    lines = []
    for key, device in devices.items():
        lines += ["", f"[device.{key}]", f'model = "{device.model}"', f"w = {device.w:g}", f"l = {device.l:g}",
                  f"fingers = {device.fingers}", f"units = {device.units}"]
    return lines


def bias_text(bias, source):
    lines = [f"# Generated by dawn_gyrator.sizing from {source}; do not edit.", "", 'cell = "dai_bias"', "",
             "# DEVICES", "# w is the width of one finger in um; each unit is one kit instance per finger."]
    lines += _device_lines(bias.devices)
    lines += ["", "# R1, res_xhigh_po_0p35, l in um, in series with R2 for the branch current that gives IL through "
              "the IL DAC", "[resistor]", f"l = {bias.resistor_l:g}", "",
              "# R2, res_high_po_0p35 in equal segments of l um, whose positive coefficient offsets R1's stated one",
              "[compensator]", f"l = {bias.segment_l:g}", f"segments = {bias.segments}"]
    return "\n".join(lines) + "\n"


def trim_text(design, source):
    units, offset = trim_diode_units(design)
    lines = [f"# Generated by dawn_gyrator.sizing from {source}; do not edit.", "", 'cell = "dai_trim"', "",
             "# IL DAC: legs of the bias mirror's unit always on; lcode0 adds a third of them and lcode1 two thirds",
             "[dac]", f"base_legs = {BASE_LEGS}", "",
             "# IQ DAC: a trim diode of trim_units step units, fed with one ML unit's current; offset_units are",
             "# always on and set the top code",
             "[iq]", f"trim_units = {units}", f"offset_units = {offset}", "", "# DEVICES"]
    lines += _device_lines(dict(leg=replace(BIAS_UNITS["mp"], units=1), **TRIM_UNITS))
    return "\n".join(lines) + "\n"


# FILES

def design_text(sizing):
    design = sizing.design
    lines = [f"# Generated by dawn_gyrator.sizing from {design.source}; do not edit.", "", 'cell = "dai_core"', "",
             "# Bench setting: IL at the Lmax setting at 27 C, in uA", f"il_ua = {design.il_ua:g}", "",
             "# IQ trim: qcode 15 sets top_ratio, and each code below it is one step lower", "[trim]",
             f"top_ratio = {design.trim.top_ratio:g}", f"step = {design.trim.step:g}", "", "# DEVICES",
             "# w is the width of one finger in um; each unit is one kit instance per finger."]
    for key, device in design.devices.items():
        lines += ["", f"[device.{key}]", f'model = "{device.model}"', f"w = {device.w:g}", f"l = {device.l:g}",
                  f"fingers = {device.fingers}", f"units = {device.units}"]
    lines += ["", "# MiM halves, each cap_mim_m3_1 of w by l um", "[mim]", f"w = {round(design.mim.w, 2):g}",
              f"l = {round(design.mim.l, 2):g}"]
    return "\n".join(lines) + "\n"


def prediction_text(spec, design, tables, mims):
    """The modelled port at the Lmax setting at every corner and qcode, in the zin bench's units."""
    lines = [f"# Generated by dawn_gyrator.sizing from {design.source}; do not edit.",
             "# The operating-point model at lcode 0, one value per qcode from 0 to 15."]
    for corner in spec.corners:
        mim = mims[corner.name].capacitance(design.mim.w, design.mim.l)
        il = corner_il(design, 0, corner.temp)
        found = [predict(operating_point(design, tables, corner, il, design.trim.ratio(code)), mim, LAYOUT)
                 for code in range(Q_CODES)]
        columns = dict(l_uh=[p.l * 1e6 for p in found], rs_ohm=[p.rs for p in found],
                       gp_us=[p.gp * 1e6 for p in found], cp_ff=[p.cp * 1e15 for p in found],
                       q_peak=[p.q for p in found], srf_mhz=[p.resonance / 1e6 for p in found])
        lines += ["", f"[{corner.name}]"]
        lines += [f"{name} = [{', '.join(f'{value:.6g}' for value in values)}]" for name, values in columns.items()]
    return "\n".join(lines) + "\n"


def read_corners(path):
    """The [[corner]] tables of a TOML file such as signoff/crossings.toml, with their capacitor corner."""
    path = Path(path)
    try:
        entries = tomllib.loads(path.read_text()).get("corner")
    except (OSError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: cannot be read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None
    if not entries or not isinstance(entries, list):
        raise SizingError(f"{path}: no [[corner]] tables")
    corners = []
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict):
            raise SizingError(f"{path}: corner[{index}] must be a table")
        entry = dict(entry)
        cap, res = entry.pop("cap", None), entry.pop("res", None)
        if cap not in (None, "low", "high") or cap != res:
            raise SizingError(f"{path}: corner[{index}]: cap and res must both be low or both high, or both left out")
        try:
            corners.append(replace(parse_corner(entry, index), cap=cap))
        except SpecError as error:
            raise SizingError(f"{path}: {error}") from None
    return tuple(corners)


def write_prediction(spec, design, corners, path, workers=None, progress=sys.stderr):
    """The model's prediction of the sized design at other corners than the spec's, such as the crossings."""
    folder = Path(path).parent
    tables = build_tables(rule_design(), corners, folder.parent / "tables", workers=workers or os.cpu_count() or 1,
                          progress=progress)
    mims = mim_tables(corners, folder.parent / "tables", workers=workers or os.cpu_count() or 1)
    Path(path).write_text(prediction_text(replace(spec, corners=corners), design, tables, mims))
    return path


def window_text(sizing, spec):
    """The schematic's window at every corner and IL code, which dawn-gyrator samples reads for its corners."""
    highest, lowest = binding(sizing.edges)
    lines = [f"# Generated by dawn_gyrator.sizing from {sizing.design.source}; do not edit.",
             f'key = "{sample_key(sizing.design)}"', f"q_target = {spec.q_peak:g}",
             f'q_corner = "{highest.corner}"', f'stable_corner = "{lowest.corner}"']
    for edge in sizing.edges:
        lines += ["", "[[edge]]", f'corner = "{edge.corner}"', f"lcode = {edge.lcode}",
                  f"q_start = {edge.q_start:.6f}", f"stable_to = {edge.simulated:.6f}"]
    return "\n".join(lines) + "\n"


def edge_table(edges):
    return "corner   lcode  modelled q_start  q_start  modelled stable_to  stable_to\n" + "".join(
        f"{edge.corner:<8} {edge.lcode:5d}  {edge.modelled_q:16.4f}  {edge.q_start:7.4f}  {edge.modelled:18.4f}  "
        f"{edge.simulated:9.4f}\n" for edge in edges)


def write_sizing(spec, folder, workers=None, progress=sys.stderr, source="dai.toml", provisional=False,
                 accept_window_miss=False):
    """Sizes the spec, whose file is named source, and writes the design file, the prediction, the window and a
    report."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizing, tables, mims = size(spec, folder, workers, progress, samples=spec.samples, provisional=provisional,
                                accept_window_miss=accept_window_miss)
    sizing = replace(sizing, design=replace(sizing.design, source=source))
    path = folder / DESIGN_FILE
    path.write_text(design_text(sizing))
    load_design(path)

    # Bias and trim cells from the sized core
    bias, current = size_bias(sizing.design, reference_corner(spec), folder / "bias", progress)
    (folder / BIAS_FILE).write_text(bias_text(bias, source))
    load_bias(folder / BIAS_FILE)
    (folder / TRIM_FILE).write_text(trim_text(sizing.design, source))
    load_trim(folder / TRIM_FILE)
    units, offset = trim_diode_units(sizing.design)
    il = current * sizing.design.devices["ml"].units * BASE_LEGS / bias.devices["mp"].units
    sizing = replace(sizing, lines=sizing.lines + (
        f"bias resistors R1 {bias.resistor_l:g} um and R2 {bias.segments} x {bias.segment_l:g} um, for "
        f"{current * 1e6:.4f} uA in each branch at "
        f"{reference_corner(spec).name}, which gives IL = {il * 1e6:.4f} uA through {BASE_LEGS} legs of "
        f"1/{bias.devices['mp'].units} of a branch",
        f"trim diode {units} units, {offset} of them always on for the top code {sizing.design.trim.top_ratio:g}"))
    (folder / PREDICTION_FILE).write_text(prediction_text(spec, sizing.design, tables, mims))
    (folder / WINDOW_FILE).write_text(window_text(sizing, spec))
    report = "\n".join(sizing.lines) + "\n\n" + edge_table(sizing.edges)
    (folder / "sizing.txt").write_text(report)
    return sizing, path, report
