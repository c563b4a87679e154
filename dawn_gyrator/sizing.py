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
from .design import L_CODES, Q_CODES, Design, Device, Mim, Trim, load_design
from .netlist import render_core
from .opmodel import Layout, ModelError, corner_il, operating_point, predict, stable_to
from .spec import SpecError, parse_corner
from .tables import cache_key, build_tables, find, lookup, mim_tables
from .window import stable_edge, vt_sigma_mv
from .zin import judge

# SIZING RULES
# Each device role's model, finger width and length in um, and fingers per unit. The counts of M1, M3, ML
# and MP are sized; M2 and MT keep the counts given here.
UNITS = {
    "m1": Device("nfet_01v8_lvt", 2.0, 0.5, 1, 1),
    "m3": Device("nfet_01v8_lvt", 2.0, 0.5, 1, 1),
    # Short and narrow, because its gates load node 1; two units per side make the A B B A row
    "m2": Device("nfet_01v8_lvt", 1.0, 0.35, 1, 2),
    # Near weak inversion, as tail leaves it about 0.2 V
    "mt": Device("nfet_01v8_lvt", 6.0, 3.0, 2, 2),
    # The kit's longest channel, for sigma(r)
    "ml": Device("nfet_01v8", 1.67, 20.0, 1, 1),
    "mp": Device("pfet_01v8", 5.4, 20.0, 1, 1),
}

# ILmin is the least current on this grid that meets the rules, in uA at 27 C
IL_GRID_UA = [round(0.5 + 0.05 * index, 2) for index in range(91)]
MOST_UNITS = 8

# M1 keeps this share of its weak-inversion gm/ID, so that gm1 follows the PTAT bias and L holds over temperature
M1_EFFICIENCY = 0.75

# The MiM is at least this share of C2 at every corner, so that an open MiM takes L far down
MIM_SHARE = 0.7
MIM_GRID_UM = 0.1
LEAST_MIM_UM = 2.0

# An open MiM must leave L below row l_target's least L at every corner
OPEN_MIM_UH = 200.0

# C1 budget of the architecture, all of node 1 in differential mode
C1_BUDGET_F = 150e-15

# ML and MP overdrive, taken as 2 ID/gm, at ILmin at the reference corner, so that ML saturates under node 1
SINK_OVERDRIVE_V = 0.3

# sigma of r = I_MP/I_ML, and the top code's margin below the least stable r, in sigmas
SIGMA_R = 0.01
MARGIN_SIGMAS = 3
CODE_STEP = 0.01

# MT must keep at least this share of its reference current at every corner and IL code, at r = 1 while M1
# is sized and at the top code in the budget check
MT_HEADROOM_SHARE = 0.5

# Bias, references and replica at 27 C, PTAT over temperature, on top of the core's current
OVERHEAD_UA = 2.8

# Wiring capacitance of the dai_core layout, from the extracted netlist of the committed layout generator
# (signoff extract signoff/dai.toml dai_core, at IL = 1.35 uA and 3.8 um MiM halves), averaged over the halves
LAYOUT = Layout(node1=27.7e-15, node2=6.53e-15, across1=4.82e-15, across2=6.20e-15, same=2.03e-15,
                opposite=1.87e-15)

# AC search for the stable edge: grid step in r, and points either side of the model's edge
SEARCH_STEP = 0.005
SEARCH_POINTS = 8

DESIGN_FILE = "dai_core.design.toml"
PREDICTION_FILE = "prediction.toml"


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    corner: str
    lcode: int
    modelled: float
    simulated: float


@dataclass(frozen=True)
class Sizing:
    design: Design
    sigma_r: float
    edges: tuple
    lines: tuple


# DESIGN

def rule_design(il_ua=1.0, m1_units=1, sink_units=1, mim_side=LEAST_MIM_UM, top_ratio=1.0):
    m1 = replace(UNITS["m1"], units=m1_units)
    m3 = replace(UNITS["m3"], fingers=m1.units * m1.fingers, units=1)
    devices = dict(m1=m1, m3=m3, m2=UNITS["m2"], mt=UNITS["mt"],
                   ml=replace(UNITS["ml"], units=sink_units), mp=replace(UNITS["mp"], units=sink_units))
    return Design(cell="dai_core", il_ua=il_ua, trim=Trim(top_ratio, CODE_STEP), devices=devices,
                  mim=Mim(mim_side, mim_side), source="dai.toml")


def reference_corner(spec):
    """The corner of the L target: tt at 27 C."""
    return next(corner for corner in spec.corners if corner.process == "tt" and corner.temp == 27)


def mt_share(design, tables, corners, ratio):
    """The least share of its reference current that MT keeps over the corners and IL codes, with where."""
    least = None
    for corner in corners:
        for lcode in range(L_CODES):
            il = corner_il(design, lcode, corner.temp)
            point = operating_point(design, tables, corner, il, ratio)
            share = point.currents["MT"] / (2 * ratio * il)
            if least is None or share < least[0]:
                least = (share, corner, lcode, point.voltages["tail"])
    return least


def m1_units(tables, corners, reference, il_ua, sinks=1):
    """The fewest M1 units per side that keep gm/ID at M1_EFFICIENCY of its weak-inversion value at the
    reference corner and leave MT its headroom at every corner. M3 follows M1, so both lower the stack."""
    table = find(tables, "m1", reference.name)
    weak = float(table.data["gm_over_id"][0])
    finger = UNITS["m1"].w * UNITS["m1"].fingers
    for units in range(1, MOST_UNITS + 1):
        if lookup(table, il_ua * 1e-6 / (units * finger))["gm_over_id"] < M1_EFFICIENCY * weak:
            continue
        if mt_share(rule_design(il_ua, units, sinks), tables, corners, 1.0)[0] >= MT_HEADROOM_SHARE:
            return units
    raise SizingError(f"headroom budget: no M1 of up to {MOST_UNITS} units at IL = {il_ua:g} uA both keeps "
                      f"{M1_EFFICIENCY:g} of its weak-inversion gm/ID and leaves MT {MT_HEADROOM_SHARE:g} of its "
                      f"reference current at every corner")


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


def sink_units(tables, reference, il_ua):
    """The fewest ML and MP units per side whose overdrive 2 ID/gm is at most SINK_OVERDRIVE_V at ILmin."""
    for units in range(1, MOST_UNITS + 1):
        point = operating_point(rule_design(il_ua, 1, units), tables, reference, il_ua * 1e-6, 1.0)
        if all(2 / point.biases[group][1]["gm_over_id"] <= SINK_OVERDRIVE_V for group in ("MLa", "MPa")):
            return units
    raise SizingError(f"headroom budget: ML and MP stay above {SINK_OVERDRIVE_V:g} V of overdrive with "
                      f"{MOST_UNITS} units per side")


def inductance(design, tables, corner, mim_capacitance, ratio=1.0):
    point = operating_point(design, tables, corner, corner_il(design, 0, corner.temp), ratio)
    return predict(point, mim_capacitance, LAYOUT)


def mim_for_target(design, tables, mims, reference, target):
    """The MiM side that gives the L target at the reference corner, rounded up to the grid."""
    probe = 30e-15
    open_l = inductance(design, tables, reference, 0.0).l
    slope = (inductance(design, tables, reference, probe).l - open_l) / probe
    if open_l >= target:
        return None
    side = mims[reference.name].side((target - open_l) / slope)
    return max(LEAST_MIM_UM, math.ceil(side / MIM_GRID_UM - 1e-9) * MIM_GRID_UM)


def mim_shares(design, tables, mims, corners):
    """Share of L that the MiM gives, and L with the MiM open, at each corner."""
    shares = {}
    for corner in corners:
        mim = mims[corner.name].capacitance(design.mim.w, design.mim.l)
        whole = inductance(design, tables, corner, mim).l
        open_l = inductance(design, tables, corner, 0.0).l
        shares[corner.name] = (1 - open_l / whole, open_l)
    return shares


# TOP CODE

def _search_key(design, corner, lcode, ratios):
    digest = hashlib.sha256()
    settings = [Setting("probe", design.il(lcode), ratio) for ratio in ratios]
    for text in (render_core(design), render_bench("zin", design, settings), json.dumps(
            [corner.process, corner.temp, corner.vdd, lcode, ratios]), cache_key()):
        digest.update(text.encode())
    return digest.hexdigest()[:24]


def edge_from_states(ratios, states, where):
    """The r where Re(Zin) reaches zero, between the last passing and the first failing state of a rising grid."""
    failed = next((index for index, state in enumerate(states) if not state.passes), None)
    if failed is None or failed == 0:
        side = "above" if failed is None else "below"
        raise SizingError(f"{where}: Re(Zin) does not reach zero inside r = {ratios[0]:g} to {ratios[-1]:g}; "
                          f"the stable edge lies {side} the grid")
    return stable_edge(ratios, states, failed)


def top_code(edges, sigma):
    """The top ratio: the least simulated edge less MARGIN_SIGMAS sigma(r), down to the code step, and that edge."""
    if not edges:
        raise SizingError("no stable edge to set the top code from")
    least = min(edges, key=lambda edge: edge.simulated)
    top = math.floor((least.simulated - MARGIN_SIGMAS * sigma) / CODE_STEP + 1e-9) * CODE_STEP
    return round(top, 6), least


def simulated_edge(design, corner, lcode, centre, folder):
    """The r where Re(Zin) of the schematic first reaches zero, from an .ac grid about the model's edge."""
    start = math.floor(centre / SEARCH_STEP) * SEARCH_STEP - SEARCH_POINTS * SEARCH_STEP
    ratios = [round(start + index * SEARCH_STEP, 6) for index in range(2 * SEARCH_POINTS + 1)]
    cache = Path(folder) / "cache" / f"{_search_key(design, corner, lcode, ratios)}.json"
    try:
        edge = float(json.loads(cache.read_text())["edge"])
        if math.isfinite(edge):
            return edge
    except (OSError, ValueError, KeyError, TypeError):
        pass

    settings = [Setting(f"lcode{lcode}_point{index:02d}", design.il(lcode), ratio) for index, ratio in
                enumerate(ratios)]
    sweeps, _ = run_settings(design, settings, corner.process, corner.temp,
                             Path(folder) / f"{corner.name}_lcode{lcode}", vdd=corner.vdd)
    edge = edge_from_states(ratios, [judge(sweeps[setting.name]) for setting in settings],
                            f"{corner.name}, lcode {lcode}")
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps(dict(corner=corner.name, lcode=lcode, edge=edge)) + "\n")
    return edge


def search_edges(design, tables, mims, corners, folder, workers, progress):
    jobs = [(corner, lcode) for corner in corners for lcode in range(L_CODES)]
    done = []

    def one(job):
        corner, lcode = job
        mim = mims[corner.name].capacitance(design.mim.w, design.mim.l)
        modelled = stable_to(design, tables, corner, corner_il(design, lcode, corner.temp), mim, LAYOUT)
        edge = Edge(corner.name, lcode, modelled, simulated_edge(design, corner, lcode, modelled, folder))
        done.append(job)
        print(f"size: stable edge {len(done)} of {len(jobs)}, {corner.name} lcode {lcode}: r = {edge.simulated:.4f}",
              file=progress, flush=True)
        return edge

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return tuple(pool.map(one, jobs))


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


def budgets(spec, design, tables, mims, sigma):
    """The modelled block against the current, headroom, MiM, open-MiM, Q, C1, self-resonance, area and
    mismatch budgets, each at its worst corner."""
    top = design.trim.top_ratio
    found = []

    current = _worst([(2 * (1 + top) * corner_il(design, L_CODES - 1, corner.temp) * 1e6
                       + OVERHEAD_UA * (corner.temp + 273.15) / 300.15, corner.name) for corner in spec.corners], True)
    found.append(Budget("current budget", *current[:1], spec.current_ua, True, current[1], "uA"))

    share, corner, lcode, tail = mt_share(design, tables, spec.corners, top)
    found.append(Budget("headroom budget, MT's share of its reference current", share, MT_HEADROOM_SHARE, False,
                        f"{corner.name} lcode {lcode}, tail {tail * 1e3:.0f} mV", ""))

    shares = mim_shares(design, tables, mims, spec.corners)
    share = _worst([(value[0], name) for name, value in shares.items()], False)
    found.append(Budget("MiM share of C2", share[0], MIM_SHARE, False, share[1], ""))
    open_l = _worst([(value[1] * 1e6, name) for name, value in shares.items()], True)
    found.append(Budget("open-MiM budget, L with the MiM open", open_l[0], OPEN_MIM_UH, True, open_l[1], "uH"))

    predictions = [inductance(design, tables, corner, mims[corner.name].capacitance(design.mim.w, design.mim.l), top)
                   for corner in spec.corners]
    quality = _worst([(prediction.q, prediction.corner) for prediction in predictions], False)
    found.append(Budget("Q budget, peak Q at the top code", quality[0], spec.q_peak, False, quality[1], ""))
    c1 = _worst([(2 * prediction.cp * 1e15, prediction.corner) for prediction in predictions], True)
    found.append(Budget("C1 budget", c1[0], C1_BUDGET_F * 1e15, True, c1[1], "fF"))
    resonance = _worst([(prediction.resonance / 1e6, prediction.corner) for prediction in predictions], False)
    found.append(Budget("self-resonance budget", resonance[0], spec.srf_mhz, False, resonance[1], "MHz"))

    gates = sum(2 * device.width * device.l for key, device in design.devices.items() if key != "mt")
    gates += design.devices["mt"].width * design.devices["mt"].l
    found.append(Budget("area budget, the core's gates and MiM", gates + 2 * design.mim.w * design.mim.l,
                        spec.area_um2, True, "dai_core", "um2"))
    found.append(Budget("mismatch budget, sigma(r)", sigma, SIGMA_R, True, "the worst corner", ""))
    return found


def check_budgets(spec, design, tables, mims, sigma):
    """A line for each budget; the first missed budget raises SizingError naming it."""
    found = budgets(spec, design, tables, mims, sigma)
    for budget in found:
        if not budget.met:
            raise SizingError(f"{budget.line()}, missed")
    return [budget.line() for budget in found]


# SIZING

def size(spec, folder, workers=None, progress=sys.stderr):
    """Sizes dai_core from the spec file: ILmin and M1, the ML and MP units, the MiM and the top code."""
    folder = Path(folder)
    workers = workers or os.cpu_count() or 1
    reference = reference_corner(spec)
    target = spec.l_target_uh * 1e-6
    tables = build_tables(rule_design(), spec.corners, folder.parent / "tables", workers=workers, progress=progress)
    mims = mim_tables(spec.corners, folder.parent / "tables", workers=workers)
    lines = []

    for il_ua in IL_GRID_UA:
        try:
            sinks = sink_units(tables, reference, il_ua)
            units = m1_units(tables, spec.corners, reference, il_ua, sinks)
            design = rule_design(il_ua, units, sinks)
            side = mim_for_target(design, tables, mims, reference, target)
        except ModelError:
            continue
        if side is None:
            continue
        design = replace(design, mim=Mim(side, side))
        shares = mim_shares(design, tables, mims, spec.corners)
        if min(share for share, _ in shares.values()) >= MIM_SHARE:
            break
    else:
        raise SizingError(f"no IL from {IL_GRID_UA[0]:g} to {IL_GRID_UA[-1]:g} uA gives an L of "
                          f"{spec.l_target_uh:g} uH at {reference.name} with the MiM at least {MIM_SHARE:.0%} of C2")
    lines.append(f"ILmin {design.il_ua:g} uA, the least with the MiM at least {MIM_SHARE:.0%} of C2 at every corner")
    lines.append(f"M1 {units} units of {UNITS['m1'].w:g}/{UNITS['m1'].l:g} um per side, the fewest at "
                 f"{M1_EFFICIENCY:g} of its weak-inversion gm/ID at {reference.name} that leave MT "
                 f"{MT_HEADROOM_SHARE:g} of its current; M3 the same width")
    lines.append(f"ML and MP {design.devices['ml'].units} units per side, the fewest with 2 ID/gm at most "
                 f"{SINK_OVERDRIVE_V:g} V at {reference.name}")
    lines.append(f"MiM halves {side:g} x {side:g} um, for {spec.l_target_uh:g} uH at {reference.name}")

    sigma = worst_sigma_r(design, tables, spec.corners)
    edges = search_edges(design, tables, mims, spec.corners, folder / "search", workers, progress)
    top, least = top_code(edges, sigma)
    design = replace(design, trim=Trim(top, CODE_STEP))
    lines.append(f"top code r = {top:.2f}: least stable edge {least.simulated:.4f} at {least.corner} lcode "
                 f"{least.lcode}, less {MARGIN_SIGMAS} sigma(r) = {MARGIN_SIGMAS * sigma:.4f}, down to the "
                 f"{CODE_STEP:g} step")
    lines += check_budgets(spec, design, tables, mims, sigma)
    return Sizing(design, sigma, edges, tuple(lines)), tables, mims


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


def write_sizing(spec, folder, workers=None, progress=sys.stderr, source="dai.toml"):
    """Sizes the spec, whose file is named source, and writes the design file, the prediction and a report."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizing, tables, mims = size(spec, folder, workers, progress)
    sizing = replace(sizing, design=replace(sizing.design, source=source))
    path = folder / DESIGN_FILE
    path.write_text(design_text(sizing))
    load_design(path)
    (folder / PREDICTION_FILE).write_text(prediction_text(spec, sizing.design, tables, mims))
    report = "\n".join(sizing.lines) + "\n\ncorner   lcode  modelled edge  simulated edge\n" + "".join(
        f"{edge.corner:<8} {edge.lcode:5d}  {edge.modelled:13.4f}  {edge.simulated:14.4f}\n" for edge in sizing.edges)
    (folder / "sizing.txt").write_text(report)
    return sizing, path, report
