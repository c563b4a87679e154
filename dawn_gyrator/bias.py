import math
import re
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .bench import SimulationError, simulate
from .design import DesignError, _number, read_cell, read_devices
from .netlist import environment

PORTS = ("pbias", "nbias", "iref", "vdd", "vss")
DEVICE_KEYS = ("mp", "mn", "leak", "sense", "kick")

# Emitter area ratio of the PTAT pair, each unit a separate kit instance
PNP_RATIO = 8

# res_xhigh_po_0p35 lengths the kit's model is meant for, in um
RESISTOR_L = (0.5, 500.0)

# The supply current has settled once it stays within this fraction of its final value
SETTLE_BAND = 0.02

BOLTZMANN_OVER_Q = 8.617333e-5


@dataclass(frozen=True)
class BiasDesign:
    devices: dict
    resistor_l: float
    source: str


def load_bias(path):
    path = Path(path)
    table, where = read_cell(path, "dai_bias")
    devices = read_devices(table, where, DEVICE_KEYS)
    if "resistor" not in table:
        raise DesignError(f"{where}: table 'resistor' is missing")
    length = _number(table["resistor"], "l", f"{where}: resistor", RESISTOR_L[0])
    if length > RESISTOR_L[1]:
        raise DesignError(f"{where}: resistor: field 'l' is {length:g} um, longer than {RESISTOR_L[1]:g} um")
    return BiasDesign(devices=devices, resistor_l=length, source=path.name)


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


def bias_groups(design):
    mp, mn = design.devices["mp"], design.devices["mn"]
    return [
        dict(title="PMOS mirror: the two branches and the output leg",
             devices=_mos("MP1", mp, "nbias", "pbias", "vdd", "vdd") + _mos("MP2", mp, "pbias", "pbias", "vdd", "vdd")
             + _mos("MPout", mp, "iref", "pbias", "vdd", "vdd")),
        dict(title="NMOS pair holding the top of the resistor at the small emitter",
             devices=_mos("MN1", mn, "nbias", "nbias", "e1", "vss") + _mos("MN2", mn, "pbias", "nbias", "rtop", "vss")),
        dict(title="PTAT resistor", devices=[dict(kind="resistor", name="R1", top="rtop", bottom="e8",
                                                  l=f"{design.resistor_l:g}")]),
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


PROBES = ("i(viref)", "i(vdd)", "v(xbias.e1)", "v(xbias.e8)", "v(xbias.rtop)")


def _printed(output, name, folder):
    found = re.search(rf"(?m)^{re.escape(name)} = (\S+)$", output)
    if not found:
        raise SimulationError(f"ngspice printed no value for {name} in {folder}")
    return float(found[1])


def run_point(design, process, temp, folder, vdd=1.8, core=None):
    deck = environment().get_template("bias_op.sp.j2").render(source=design.source, probes=PROBES)
    core = render_bias(design) if core is None else core
    output = simulate(deck, folder, core, process, temp, vdd=vdd, cell="dai_bias")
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
    return rows[:, 0], rows[:, 1]


def run_startup(design, process, temp, ramp_us, folder, vdd=1.8, core=None, running=None):
    """A supply ramp from zero with no nodeset; running is the supply current of the running cell to compare with,
    by default the intact cell's operating point at the same corner."""
    folder = Path(folder)
    stop_us = ramp_us + max(100.0, ramp_us / 2)
    deck = environment().get_template("bias_startup.sp.j2").render(
        source=design.source, ramp_us=f"{ramp_us:g}", stop_us=f"{stop_us:g}", step_us=f"{ramp_us / 500:g}")
    simulate(deck, folder, render_bias(design) if core is None else core, process, temp, vdd=vdd, cell="dai_bias")
    time, current = read_current(folder / "supply.dat")
    if running is None:
        running = run_point(design, process, temp, folder / "running", vdd=vdd).supply
    return Startup(ramp_us, 1e6 * settle_time(time, current, ramp_us * 1e-6), current[-1], running)


# CORNERS

@dataclass(frozen=True)
class CornerResult:
    corner: str
    point: BiasPoint
    starts: tuple


def run_corner(design, corner, folder, ramps_us=(10.0, 1000.0)):
    folder = Path(folder) / corner.name
    point = run_point(design, corner.process, corner.temp, folder / "op", vdd=corner.vdd)
    starts = tuple(run_startup(design, corner.process, corner.temp, ramp, folder / f"ramp_{ramp:g}us", vdd=corner.vdd,
                               running=point.supply) for ramp in ramps_us)
    return CornerResult(corner.name, point, starts)


def corner_table(results):
    lines = ["corner   iref_ua  supply_ua  dvbe_mv  hand_mv  error_%  ramp_us  t_settle_us  i_final_ratio"]
    for result in results:
        point = result.point
        error = 100 * (point.delta_vbe / point.hand_delta_vbe - 1)
        for index, start in enumerate(result.starts):
            head = (f"{result.corner:7s}  {1e6 * point.iref:7.4f}  {1e6 * point.supply:9.4f}  "
                    f"{1e3 * point.delta_vbe:7.2f}  {1e3 * point.hand_delta_vbe:7.2f}  {error:7.2f}") if index == 0 \
                else " " * 61
            lines.append(f"{head}  {start.ramp_us:7g}  {start.settle_us:11.3f}  {start.final_ratio:13.5f}")
    return "\n".join(lines) + "\n"
