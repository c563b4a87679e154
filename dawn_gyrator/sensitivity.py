from dataclasses import dataclass

from .bench import Setting, SimulationError, device_probes, run_settings
from .design import Q_CODES
from .models import central_step, inductance_sensitivity
from .zin import ZinError, analyse

# The lossy model's figure (the current-mirror OTA paper, equation 13) and the band the study holds it to
EXPECTED = -2.0
BAND = 0.3


@dataclass(frozen=True)
class Point:
    il_ua: float
    gm1: float
    l_uh: float


@dataclass(frozen=True)
class Sensitivity:
    corner: str
    code: int
    low: Point
    high: Point

    @property
    def value(self):
        return inductance_sensitivity((self.low.gm1, self.low.l_uh), (self.high.gm1, self.high.l_uh))

    @property
    def inside(self):
        return abs(self.value - EXPECTED) <= BAND


def run_sensitivity(design, corner, folder, code=Q_CODES - 1):
    """L and gm1 of M1a at IL 5% below and above the Lmax setting, at one qcode."""
    low, high = central_step(design.il(0))
    settings = [Setting(f"il_{tag}", il, design.trim.ratio(code)) for tag, il in (("low", low), ("high", high))]
    probes = device_probes(design, "m1", "M1a", "gm")
    sweeps, values = run_settings(design, settings, corner.process, corner.temp, folder, vdd=corner.vdd,
                                  probes=probes)
    points = []
    for setting in settings:
        try:
            analysis = analyse(sweeps[setting.name])
        except ZinError as error:
            raise SimulationError(f"{corner.name}: at IL = {setting.il_ua:.4g} uA {error}") from None
        gm1 = sum(values[setting.name][probe] for probe in probes)
        points.append(Point(setting.il_ua, gm1, analysis.fit.l * 1e6))
    return Sensitivity(corner.name, code, *points)


def sensitivity_table(results):
    lines = ["corner   qcode  IL low uA  gm1 low uS  L low uH  IL high uA  gm1 high uS  L high uH  sensitivity  "
             f"within {EXPECTED:g} +- {BAND:g}"]
    for result in results:
        low, high = result.low, result.high
        lines.append(f"{result.corner:7s}  {result.code:5d}  {low.il_ua:9.4f}  {1e6 * low.gm1:10.3f}  {low.l_uh:8.2f}  "
                     f"{high.il_ua:10.4f}  {1e6 * high.gm1:11.3f}  {high.l_uh:9.2f}  {result.value:11.4f}  "
                     f"{'yes' if result.inside else 'no'}")
    return "\n".join(lines) + "\n"
