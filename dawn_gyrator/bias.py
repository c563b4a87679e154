import math
import re
import tomllib
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import PROJECT_ROOT
from .bench import SimulationError, simulate
from .design import DesignError, _number, read_cell, read_devices
from .netlist import environment

PORTS = ("pbias", "nbias", "iref", "vdd", "vss")
DEVICE_KEYS = ("mp", "mn", "leak", "sense", "kick")

# Emitter area ratio of the PTAT pair, each unit a separate kit instance
PNP_RATIO = 8

# res_xhigh_po_0p35 and res_high_po_0p35 lengths the kit's models are meant for, in um
RESISTOR_L = (0.5, 500.0)

# The compensating resistor is drawn in equal segments in series, none longer than this, so that each stands
# beside the PNP array
SEGMENT_L = 20.0
SEGMENTS = (1, 12)

# The supply current has settled once it stays within this fraction of its final value
SETTLE_BAND = 0.02

BOLTZMANN_OVER_Q = 8.617333e-5


@dataclass(frozen=True)
class BiasDesign:
    """R1 is the res_xhigh_po_0p35 and R2 the res_high_po_0p35 in series with it, whose positive coefficient
    offsets R1's stated negative one."""
    devices: dict
    resistor_l: float
    segment_l: float
    segments: int
    source: str

    @property
    def compensator_l(self):
        return self.segment_l * self.segments


def _length(table, key, where):
    if key not in table:
        raise DesignError(f"{where}: table '{key}' is missing")
    length = _number(table[key], "l", f"{where}: {key}", RESISTOR_L[0])
    if length > RESISTOR_L[1]:
        raise DesignError(f"{where}: {key}: field 'l' is {length:g} um, longer than {RESISTOR_L[1]:g} um")
    return length


def load_bias(path):
    path = Path(path)
    table, where = read_cell(path, "dai_bias")
    devices = read_devices(table, where, DEVICE_KEYS)
    segment = _length(table, "compensator", where)
    if segment > SEGMENT_L:
        raise DesignError(f"{where}: compensator: field 'l' is {segment:g} um, longer than a segment's "
                          f"{SEGMENT_L:g} um")
    segments = _number(table["compensator"], "segments", f"{where}: compensator", SEGMENTS[0], whole=True)
    if segments > SEGMENTS[1]:
        raise DesignError(f"{where}: compensator: field 'segments' is {segments}, more than {SEGMENTS[1]}")
    return BiasDesign(devices=devices, resistor_l=_length(table, "resistor", where), segment_l=segment,
                      segments=segments, source=path.name)


# NETLIST

def _mos(name, device, drain, gate, source, body):
    return [dict(kind="mos", name=f"{name}_{unit + 1}_{finger + 1}", drain=drain, gate=gate, source=source, body=body,
                 model=device.model, w=f"{device.w:g}", l=f"{device.l:g}")
            for unit in range(device.units) for finger in range(device.fingers)]


def _leaker(device):
    """The leak device's units in series from vdd to the kick node, all gates on vss."""
    nodes = ["vdd"] + [f"leak{index}" for index in range(1, device.units)] + ["kick"]
    return [dict(kind="mos", name=f"MSleak_{unit + 1}_{finger + 1}", drain=nodes[unit + 1], gate="vss",
                 source=nodes[unit], body="vdd", model=device.model, w=f"{device.w:g}", l=f"{device.l:g}")
            for unit in range(device.units) for finger in range(device.fingers)]


def resistor_chain(design):
    count, length = design.segments, design.segment_l
    nodes = ["rtop", "rmid"] + [f"rseg{index}" for index in range(1, count)] + ["e8"]
    chain = [dict(kind="resistor", name="R1", model="res_xhigh_po_0p35", top=nodes[0], bottom=nodes[1],
                  l=f"{design.resistor_l:g}")]
    chain += [dict(kind="resistor", name=f"R2_{index + 1}", model="res_high_po_0p35", top=nodes[index + 1],
                   bottom=nodes[index + 2], l=f"{length:g}") for index in range(count)]
    return chain


def bias_groups(design):
    mp, mn = design.devices["mp"], design.devices["mn"]
    return [
        dict(title="PMOS mirror: the two branches and the output leg",
             devices=_mos("MP1", mp, "nbias", "pbias", "vdd", "vdd") + _mos("MP2", mp, "pbias", "pbias", "vdd", "vdd")
             + _mos("MPout", mp, "iref", "pbias", "vdd", "vdd")),
        dict(title="NMOS pair holding the top of the resistor at the small emitter",
             devices=_mos("MN1", mn, "nbias", "nbias", "e1", "vss") + _mos("MN2", mn, "pbias", "nbias", "rtop", "vss")),
        dict(title="PTAT resistor: R1 and the segments of R2 in series from rtop to the large emitter",
             devices=resistor_chain(design)),
        dict(title=f"PNPs, one against {PNP_RATIO}",
             devices=[dict(kind="pnp", name="Q1", emitter="e1")]
             + [dict(kind="pnp", name=f"Q8_{index + 1}", emitter="e8") for index in range(PNP_RATIO)]),
        dict(title="Start-up: the leaker lifts kick while the cell is off, and the kick device pulls pbias down",
             devices=_leaker(design.devices["leak"])
             + _mos("MSsense", design.devices["sense"], "kick", "nbias", "vss", "vss")
             + _mos("MSkick", design.devices["kick"], "pbias", "kick", "vss", "vss")),
    ]


def render_bias(design):
    return environment().get_template("dai_bias.spice.j2").render(source=design.source, ports=PORTS,
                                                                     groups=bias_groups(design))


def write_bias(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "dai_bias.spice"
    path.write_text(render_bias(design))
    return path


# OPERATING POINT

@dataclass(frozen=True)
class BiasPoint:
    temp: float
    iref: float
    supply: float
    small_emitter: float
    large_emitter: float
    resistor_top: float

    @property
    def delta_vbe(self):
        """VEB of the single PNP less VEB of the eight, as the loop sets it across the resistor."""
        return self.resistor_top - self.large_emitter

    @property
    def hand_delta_vbe(self):
        return BOLTZMANN_OVER_Q * (self.temp + 273.15) * math.log(PNP_RATIO)

    @property
    def error_percent(self):
        return 100 * (self.delta_vbe / self.hand_delta_vbe - 1)


PROBES = ("i(viref)", "i(vdd)", "v(xbias.e1)", "v(xbias.e8)", "v(xbias.rtop)")


def probe_nodes(probes=PROBES):
    """The cell's inner nodes that the probes read, such as e1 of v(xbias.e1)."""
    return [found[1] for probe in probes if (found := re.fullmatch(r"v\(xbias\.(\w+)\)", probe))]


def check_probes(netlist, path):
    """Refuses a netlist of the cell without a node that a probe reads.

    The extractor keeps a schematic net's name only where it can match the net, so a probe of a lost node would
    stop ngspice or read another net."""
    found = re.search(r"(?ims)^\.subckt dai_bias\b.*?^\.ends\b", netlist)
    if not found:
        raise SimulationError(f"{path}: no .subckt dai_bias ended by .ends")
    nodes = set()
    for line in re.sub(r"\n\+", " ", found[0]).splitlines()[1:-1]:
        words = line.split()
        if words and words[0][0].isalpha():
            nodes.update(word.lower() for word in words[1:] if "=" not in word)
    missing = [node for node in probe_nodes() if node not in nodes]
    if missing:
        raise SimulationError(f"{path}: no node {' or '.join(missing)} in .subckt dai_bias, which the operating "
                              f"point reads; the layout must label it")


def _printed(output, name, folder):
    found = re.search(rf"(?m)^{re.escape(name)} = (\S+)$", output)
    if not found:
        raise SimulationError(f"ngspice printed no value for {name} in {folder}")
    try:
        value = float(found[1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SimulationError(f"ngspice printed {found[1]} for {name} in {folder}, not a number")
    return value


def running_guess(temp):
    """Node voltages near the running cell's at temp: Q1's emitter falls about 1.9 mV/K from 0.66 V at 27 C, R
    spans k T ln 8 / q below it, and MN1's VGS and MP's VSG are about 0.57 and 0.6 V."""
    emitter = 0.66 - 1.9e-3 * (temp - 27)
    delta = BOLTZMANN_OVER_Q * (temp + 273.15) * math.log(PNP_RATIO)
    return {"pbias": "{vdd-0.6}", "nbias": f"{emitter + 0.57:.4g}", "xbias.e1": f"{emitter:.4g}",
            "xbias.rtop": f"{emitter:.4g}", "xbias.e8": f"{emitter - delta:.4g}"}


def run_point(design, process, temp, folder, vdd=1.8, core=None, seed=None):
    deck = environment().get_template("bias_op.sp.j2").render(source=design.source, probes=PROBES,
                                                              nodeset=running_guess(temp))
    core = render_bias(design) if core is None else core
    output = simulate(deck, folder, core, process, temp, vdd=vdd, seed=seed, cell="dai_bias")
    values = [_printed(output, probe, folder) for probe in PROBES]
    return BiasPoint(temp, values[0], -values[1], *values[2:])


# START-UP

@dataclass(frozen=True)
class Startup:
    ramp_us: float
    settle_us: float
    final: float
    running: float

    @property
    def final_ratio(self):
        return self.final / self.running


def settle_time(time, current, ramp_end):
    """Time after ramp_end until the current stays within SETTLE_BAND of its final value, 0 if it already is."""
    final = current[-1]
    if final <= 0:
        raise SimulationError(f"the supply current ends at {final:.4g} A, so it has no band to settle into")
    outside = np.flatnonzero(np.abs(current - final) > SETTLE_BAND * final)
    if outside.size == 0:
        return 0.0
    return max(0.0, time[min(outside[-1] + 1, len(time) - 1)] - ramp_end)


def read_current(path):
    try:
        with warnings.catch_warnings():
            # An empty file is refused below, so numpy's own warning about it is not needed
            warnings.simplefilter("ignore", UserWarning)
            rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: cannot be read as time and current columns ({error})") from None
    if rows.shape[1] != 2 or len(rows) < 2:
        raise SimulationError(f"{path}: expected two columns and two rows or more")
    if not np.isfinite(rows).all():
        raise SimulationError(f"{path}: holds a value that is not a number")
    return rows[:, 0], rows[:, 1]


def run_startup(design, process, temp, ramp_us, folder, vdd=1.8, core=None, running=None, seed=None):
    """A supply ramp from zero with no nodeset; running is the supply current of the running cell to compare with,
    by default the intact cell's operating point at the same corner and seed."""
    folder = Path(folder)
    stop_us = ramp_us + max(100.0, ramp_us / 2)
    deck = environment().get_template("bias_startup.sp.j2").render(
        source=design.source, ramp_us=f"{ramp_us:g}", stop_us=f"{stop_us:g}", step_us=f"{ramp_us / 500:g}")
    simulate(deck, folder, render_bias(design) if core is None else core, process, temp, vdd=vdd, seed=seed,
             cell="dai_bias")
    time, current = read_current(folder / "supply.dat")
    if running is None:
        running = run_point(design, process, temp, folder / "running", vdd=vdd, seed=seed).supply
    return Startup(ramp_us, 1e6 * settle_time(time, current, ramp_us * 1e-6), current[-1], running)


# CORNERS

RAMPS_US = (10.0, 1000.0)

# Mismatch samples run at the typical process at both ends of the temperature range, where iref is least and most
SAMPLE_CORNERS = ("tt_m40", "tt_125")

# As many as the spec's mismatch rows draw
MAX_SAMPLES = 30


def sample_name(corner, seed):
    """A corner's name, or that of one of its mismatch samples."""
    return corner if seed is None else f"{corner}_sample_{seed}"


@dataclass(frozen=True)
class CornerResult:
    corner: str
    point: BiasPoint
    starts: tuple
    seed: int | None = None

    @property
    def name(self):
        return sample_name(self.corner, self.seed)


def run_corner(design, corner, folder, ramps_us=RAMPS_US, core=None, seed=None):
    """The operating point and each supply ramp of the cell, or of the netlist core, at a corner or one of its
    mismatch samples."""
    folder = Path(folder) / sample_name(corner.name, seed)
    point = run_point(design, corner.process, corner.temp, folder / "op", vdd=corner.vdd, core=core, seed=seed)
    starts = tuple(run_startup(design, corner.process, corner.temp, ramp, folder / f"ramp_{ramp:g}us", vdd=corner.vdd,
                               core=core, running=point.supply, seed=seed) for ramp in ramps_us)
    return CornerResult(corner.name, point, starts, seed)


# BOUNDS

# Our own bound on the ΔVBE error against k T ln 8 / q, as no row of the spec judges the cell alone
DELTA_VBE_BOUND = 0.10

LIMITS = PROJECT_ROOT / "signoff" / "dai.limits.toml"

# The block's start-up rows, which bound the same figures of the cell
STARTUP_ROWS = (("t_settle_us", "startup", 3, 11), ("i_final_ratio", "startup_current", 5, 13))


@dataclass(frozen=True)
class Bound:
    figure: str
    low: float | None
    high: float | None
    digits: int
    width: int

    def margin(self, value):
        """How far the value lies inside the bound, below zero outside it and for a value that is not a number."""
        if not math.isfinite(value):
            return -math.inf
        return min(math.inf if self.low is None else value - self.low,
                   math.inf if self.high is None else self.high - value)

    def met(self, value):
        return self.margin(value) >= 0

    def text(self):
        low = [] if self.low is None else [f"{self.low:g}"]
        high = [] if self.high is None else [f"{self.high:g}"]
        return " <= ".join(low + [self.figure] + high)


def bounds(path=LIMITS):
    """The ΔVBE error's bound and those of the start-up figures from the locked limits, in the table's order."""
    try:
        rows = {row.get("name"): row for row in tomllib.loads(Path(path).read_text())["spec"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, AttributeError) as error:
        raise SimulationError(f"{path}: cannot be read as the locked limits ({error})") from None
    found = [Bound("error_%", -100 * DELTA_VBE_BOUND, 100 * DELTA_VBE_BOUND, 2, 7)]
    for figure, name, digits, width in STARTUP_ROWS:
        row = rows.get(name, {})
        if row.get("figure") != f"startup.{figure}" or not ({"min", "max"} & row.keys()):
            raise SimulationError(f"{path}: no row {name!r} that bounds startup.{figure}")
        found.append(Bound(figure, row.get("min"), row.get("max"), digits, width))
    return tuple(found)


def figures(result):
    """Each bounded figure of a run as figure, ramp and value, with no ramp for the operating point's."""
    yield "error_%", None, result.point.error_percent
    for start in result.starts:
        yield "t_settle_us", start.ramp_us, start.settle_us
        yield "i_final_ratio", start.ramp_us, start.final_ratio


def worst(results, bound):
    """The run, ramp and value of the figure with the least margin to its bound, the first of equals."""
    found = [(result, ramp, value) for result in results for figure, ramp, value in figures(result)
             if figure == bound.figure]
    return min(found, key=lambda item: bound.margin(item[2]))


def _value(value, bound):
    return f"{value:{bound.width}.{bound.digits}f}" + (" " if bound.met(value) else "*")


def _listed(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def _legend(results, limits):
    """The bounds, and the worst run of each figure with the verdict on all of them."""
    worsts, missed = [], []
    for bound in limits:
        result, ramp, value = worst(results, bound)
        where = result.name if ramp is None else f"{result.name} after the {ramp:g} us ramp"
        worsts.append(f"{bound.figure} {value:.{bound.digits}f} at {where}")
        if not bound.met(value):
            missed.append(bound.figure)
    verdict = "all met" if not missed else f"{_listed(missed)} missed"
    return (f"* outside its bound: {', '.join(bound.text() for bound in limits)}\n"
            f"worst {', '.join(worsts)}, {verdict}\n")


def corner_table(results, limits):
    marks = {bound.figure: bound for bound in limits}
    width = max(len("corner"), *(len(result.name) for result in results))
    lines = [f"{'corner':{width}s}  iref_ua  supply_ua  dvbe_mv  hand_mv  error_%   ramp_us  t_settle_us   "
             f"i_final_ratio"]
    for result in results:
        point = result.point
        for index, start in enumerate(result.starts):
            head = (f"{result.name:{width}s}  {1e6 * point.iref:7.4f}  {1e6 * point.supply:9.4f}  "
                    f"{1e3 * point.delta_vbe:7.2f}  {1e3 * point.hand_delta_vbe:7.2f}  "
                    f"{_value(point.error_percent, marks['error_%'])}") if index == 0 else " " * (width + 48)
            lines.append(f"{head}  {start.ramp_us:7g}  {_value(start.settle_us, marks['t_settle_us'])}  "
                         f"{_value(start.final_ratio, marks['i_final_ratio'])}".rstrip())
    return "\n".join(lines) + "\n" + _legend(results, limits)


def sample_table(groups, limits):
    """iref's mean and sigma over the samples of each corner, and the sample and ramp of each figure's worst;
    groups holds each corner's runs by its name."""
    width = max(len("corner"), *map(len, groups))
    header = [f"{'corner':{width}s}", "samples", "iref_mean_ua", "iref_sigma_ua", "sigma/mean"]
    for bound in limits:
        header += [f"{bound.figure:>{bound.width}s} ", "seed"] + ([] if bound.figure == "error_%" else ["ramp_us"])
    lines = ["  ".join(header)]
    for corner, results in groups.items():
        iref = np.array([result.point.iref for result in results])
        mean, sigma = iref.mean(), iref.std(ddof=1)
        cells = [f"{corner:{width}s}", f"{len(results):7d}", f"{1e6 * mean:12.4f}", f"{1e6 * sigma:13.4f}",
                 f"{sigma / mean:10.5f}"]
        for bound in limits:
            result, ramp, value = worst(results, bound)
            cells += [_value(value, bound), f"{result.seed:4d}"] + ([] if ramp is None else [f"{ramp:7g}"])
        lines.append("  ".join(cells))
    return "\n".join(lines) + "\n" + _legend([result for results in groups.values() for result in results], limits)
