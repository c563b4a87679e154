import math
from dataclasses import dataclass

from .bench import Setting, SimulationError, device_probes, run_settings, setting_name
from .block import Codes, run_codes
from .design import Q_CODES
from .opmodel import corner_il
from .trim import code_ratio

# Output devices of the two mirrors whose ratio trims Q, by half
HALVES = {"a": ("MPa", "MLa"), "b": ("MPb", "MLb")}

# r through the references and DACs must lie within this fraction of a code step of the code's r, and IL
# within this fraction of the sized IL
RATIO_BOUND_STEPS = 0.3
IL_BOUND = 0.02


@dataclass(frozen=True)
class CodeRatio:
    """I_MP/I_ML of each half at one code; il_a and il_b are each half's I_ML in A where the run reads IL."""
    code: int
    wanted: float
    half_a: float
    half_b: float
    lcode: int = 0
    il_a: float | None = None
    il_b: float | None = None
    il_wanted: float | None = None

    @property
    def error(self):
        """The half further from the code's ratio, signed."""
        return max((self.half_a - self.wanted, self.half_b - self.wanted), key=abs)

    @property
    def il_error(self):
        """The half whose IL is further from the sized IL, signed, as a fraction; None where IL is not read."""
        if self.il_wanted is None:
            return None
        return max((self.il_a / self.il_wanted - 1, self.il_b / self.il_wanted - 1), key=abs)


def _probes(design, group, path="xdut"):
    return device_probes(design, "mp" if group.startswith("MP") else "ml", group, "id", path)


def run_ratio(design, corner, folder, lcode=0, offsets=None):
    """I_MP/I_ML of each half at every qcode, read from the device currents of the schematic."""
    settings = [Setting(setting_name(lcode, code), design.il(lcode), design.trim.ratio(code))
                for code in range(Q_CODES)]
    probes = [probe for pair in HALVES.values() for group in pair for probe in _probes(design, group)]
    _, values = run_settings(design, settings, corner.process, corner.temp, folder, vdd=corner.vdd, probes=probes,
                             offsets=offsets)
    return [_halves(design, values[setting.name], code, setting.ratio, corner.name, lcode=lcode)
            for code, setting in enumerate(settings)]


def _current(design, found, group, path, where, code):
    total = 0.0
    for probe in _probes(design, group, path):
        if probe not in found:
            raise SimulationError(f"{where}: no value of {probe} at qcode {code}")
        value = found[probe]
        if not math.isfinite(value):
            raise SimulationError(f"{where}: {probe} is {value} at qcode {code}")
        total += abs(value)
    if total <= 0:
        raise SimulationError(f"{where}: {group} carries no current at qcode {code}")
    return total


def _halves(design, found, code, wanted, where, path="xdut", lcode=0, il_wanted=None):
    ratios, sinks = {}, {}
    for half, (source, sink) in HALVES.items():
        sinks[half] = _current(design, found, sink, path, where, code)
        ratios[half] = _current(design, found, source, path, where, code) / sinks[half]
    if il_wanted is None:
        return CodeRatio(code, wanted, ratios["a"], ratios["b"], lcode)
    return CodeRatio(code, wanted, ratios["a"], ratios["b"], lcode, sinks["a"], sinks["b"], il_wanted)


def run_block_ratio(core, bias, trim, corner, folder, lcode=0, qcodes=range(Q_CODES)):
    """I_MP/I_ML and IL of each half at each qcode of the block dai, its references set by the bias and trim
    cells, against the ratio that the drawn sizes give the code and the sized IL at the corner's temperature."""
    codes = [Codes(lcode, code) for code in qcodes]
    probes = [probe for pair in HALVES.values() for group in pair for probe in _probes(core, group, "xdut.xcore")]
    values = run_codes(core, bias, trim, codes, corner.process, corner.temp, folder, vdd=corner.vdd, probes=probes)
    il_wanted = corner_il(core, lcode, corner.temp)
    return [_halves(core, values[item.name], item.qcode, code_ratio(trim, item.qcode), corner.name,
                    "xdut.xcore", lcode, il_wanted) for item in codes]


def worst(ratios):
    return max(ratios, key=lambda ratio: abs(ratio.error))


def worst_il(ratios):
    """The code whose IL is furthest from the sized IL, or None where the run does not read IL."""
    read = [ratio for ratio in ratios if ratio.il_error is not None]
    return max(read, key=lambda ratio: abs(ratio.il_error)) if read else None


def misses(ratios, step, bound=RATIO_BOUND_STEPS):
    """The codes whose ratio is more than the bound, in code steps, from the code's."""
    return [ratio for ratio in ratios if abs(ratio.error) > bound * step]


def il_misses(ratios, bound=IL_BOUND):
    return [ratio for ratio in ratios if ratio.il_error is not None and abs(ratio.il_error) > bound]


def ratio_table(results, step):
    """For each corner and IL code, the worst code in steps, the IL furthest from the sized IL, and the top
    code's r from the half further from its code."""
    lines = [f"corner   lcode  worst qcode  wanted   half a   half b   steps   IL error  top r    "
             f"codes over {RATIO_BOUND_STEPS:g} step"]
    for name, ratios in results:
        ratio = worst(ratios)
        top = max(ratios, key=lambda item: item.code)
        furthest = worst_il(ratios)
        il = "      -" if furthest is None else f"{100 * furthest.il_error:+6.2f}%"
        off = ", ".join(str(item.code) for item in misses(ratios, step)) or "none"
        lines.append(f"{name:7s}  {ratio.lcode:5d}  {ratio.code:11d}  {ratio.wanted:6.4f}  {ratio.half_a:7.4f}  "
                     f"{ratio.half_b:7.4f}  {ratio.error / step:+6.2f}  {il}  {top.wanted + top.error:7.4f}  {off}")
    return "\n".join(lines) + "\n"
