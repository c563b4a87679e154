import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .bench import OPTRAN, SWEEP, SimulationError, simulate
from .bias import render_bias, run_point
from .design import Q_CODES
from .netlist import environment, render_core, render_references
from .resistors import REFERENCE_TEMP, resistor_lines, stated_netlist
from .zin import ZinError, analyse, read_sweep


@dataclass(frozen=True)
class TemperaturePoint:
    temp: float
    iref: float
    l_uh: float | None
    srf_mhz: float | None
    q_peak: float | None
    reason: str | None


def _point(design, bias_netlist, gain, ratio, process, temp, vdd, folder):
    deck = environment().get_template("temperature.sp.j2").render(
        source=design.source, gain=f"{gain:.6g}", ratio=f"{ratio:.6g}", optran=OPTRAN, **SWEEP)
    cells = render_core(design) + render_references(design) + bias_netlist
    output = simulate(deck, folder, cells, process, temp, vdd=vdd, cell="cells")
    found = re.search(r"(?m)^i\(viref\) = (\S+)$", output)
    if not found:
        raise SimulationError(f"ngspice printed no i(viref) in {folder}")
    try:
        analysis = analyse(read_sweep(Path(folder) / "zin.dat"))
    except ZinError as error:
        return TemperaturePoint(temp, float(found[1]), None, None, None, str(error))
    figures = analysis.figures()
    return TemperaturePoint(temp, float(found[1]), figures["l_max_uh"], figures["srf_mhz"], figures["q_peak"], None)


def run_temperatures(design, bias_design, process, temps, folder, vdd=1.8, stated=False, workers=None):
    """L at the Lmax setting and the top qcode over temperature, with the gain of the testbench mirrors set so
    that IL is the design's at 27 C."""
    folder = Path(folder)
    nominal = run_point(bias_design, process, REFERENCE_TEMP, folder / "nominal", vdd=vdd)
    bias_netlist = render_bias(bias_design)
    if stated:
        line = resistor_lines(process, REFERENCE_TEMP, folder / "lines", vdd=vdd)["xhigh"]
        bias_netlist = stated_netlist(bias_netlist, line.ohms(bias_design.resistor_l))
    gain = design.il(0) * 1e-6 / nominal.iref
    ratio = design.trim.ratio(Q_CODES - 1)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda temp: _point(design, bias_netlist, gain, ratio, process, temp, vdd,
                                                 folder / f"t{temp:g}"), temps))


def temperature_table(kit_points, stated_points):
    lines = ["temp_c  iref_ua  l_uh     srf_mhz  q_peak  |  stated R1:   iref_ua  l_uh     srf_mhz  q_peak"]
    for kit, stated in zip(kit_points, stated_points):
        cells = []
        for point in (kit, stated):
            if point.l_uh is None:
                cells.append(f"{1e6 * point.iref:7.4f}  {'none':7s}  {'-':7s}  {'-':6s}")
            else:
                cells.append(f"{1e6 * point.iref:7.4f}  {point.l_uh:7.1f}  {point.srf_mhz:7.2f}  {point.q_peak:6.2f}")
        lines.append(f"{kit.temp:6g}  {cells[0]}  |  {' ' * 11}{cells[1]}")
    return "\n".join(lines) + "\n"
