from dataclasses import dataclass

from .bench import Setting, SimulationError, device_probes, run_settings, setting_name
from .block import Codes, run_codes
from .design import Q_CODES
from .trim import code_ratio

# Output devices of the two mirrors whose ratio trims Q, by half
HALVES = {"a": ("MPa", "MLa"), "b": ("MPb", "MLb")}


@dataclass(frozen=True)
class CodeRatio:
    code: int
    wanted: float
    half_a: float
    half_b: float

    @property
    def error(self):
        """The half further from the code's ratio, signed."""
        return max((self.half_a - self.wanted, self.half_b - self.wanted), key=abs)


def _probes(design, group, path="xdut"):
    return device_probes(design, "mp" if group.startswith("MP") else "ml", group, "id", path)


def run_ratio(design, corner, folder, lcode=0, offsets=None):
    """I_MP/I_ML of each half at every qcode, read from the device currents of the schematic."""
    settings = [Setting(setting_name(lcode, code), design.il(lcode), design.trim.ratio(code))
                for code in range(Q_CODES)]
    probes = [probe for pair in HALVES.values() for group in pair for probe in _probes(design, group)]
    _, values = run_settings(design, settings, corner.process, corner.temp, folder, vdd=corner.vdd, probes=probes,
                             offsets=offsets)
    return [_halves(design, values[setting.name], code, setting.ratio, corner.name)
            for code, setting in enumerate(settings)]


def _halves(design, found, code, wanted, where, path="xdut"):
    halves = {}
    for half, (source, sink) in HALVES.items():
        sinking = sum(abs(found[probe]) for probe in _probes(design, sink, path))
        if sinking <= 0:
            raise SimulationError(f"{where}: {sink} carries no current at qcode {code}")
        halves[half] = sum(abs(found[probe]) for probe in _probes(design, source, path)) / sinking
    return CodeRatio(code, wanted, halves["a"], halves["b"])


def run_block_ratio(core, bias, trim, corner, folder, lcode=0):
    """I_MP/I_ML of each half at every qcode of the block dai, its references set by the bias and trim cells,
    against the ratio that the drawn sizes give the code."""
    codes = [Codes(lcode, code) for code in range(Q_CODES)]
    probes = [probe for pair in HALVES.values() for group in pair for probe in _probes(core, group, "xdut.xcore")]
    values = run_codes(core, bias, trim, codes, corner.process, corner.temp, folder, vdd=corner.vdd, probes=probes)
    return [_halves(core, values[item.name], item.qcode, code_ratio(trim, core, item.qcode), corner.name,
                    "xdut.xcore") for item in codes]


def worst(ratios):
    return max(ratios, key=lambda ratio: abs(ratio.error))


def misses(ratios, step):
    """The codes whose ratio is more than one step from the code's."""
    return [ratio for ratio in ratios if abs(ratio.error) > step]


def ratio_table(results, step):
    """The worst code of each corner, and the top code's r from the half further from its code."""
    lines = ["corner   worst qcode  wanted   half a   half b   error     top r    codes more than one step off"]
    for name, ratios in results:
        ratio = worst(ratios)
        top = max(ratios, key=lambda item: item.code)
        off = ", ".join(str(item.code) for item in misses(ratios, step)) or "none"
        lines.append(f"{name:7s}  {ratio.code:11d}  {ratio.wanted:6.4f}  {ratio.half_a:7.4f}  {ratio.half_b:7.4f}  "
                     f"{ratio.error:+8.4f}  {top.wanted + top.error:7.4f}  {off}")
    return "\n".join(lines) + "\n"
