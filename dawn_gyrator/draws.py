import math
import os
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from scipy.stats import chi2

from .bench import Setting, run_settings, setting_name
from .design import Q_CODES, Device
from .mismatch import MismatchError, by_group, map_instances
from .window import vt_sigma_mv

# Two-sided confidence of the band that a measured sd over its expected sigma should fall in
CONFIDENCE = 0.99


@dataclass(frozen=True)
class GroupDraws:
    """The VT draws of one device group over the seeds, in mV, against the kit's sigma for the group's size.

    mean_sd is the sd over seeds of the group's mean shift, which the group's sigma predicts. instance_sd pools
    every instance's shift over the seeds, which the sigma of one instance predicts. Draws shared between the
    instances of a group would leave instance_sd in place and lift mean_sd by the square root of their count."""
    group: str
    model: str
    instances: int
    seeds: int
    sigma_mv: float
    mean_sd_mv: float
    instance_sigma_mv: float
    instance_sd_mv: float

    @property
    def ratio(self):
        return self.mean_sd_mv / self.sigma_mv

    @property
    def instance_ratio(self):
        return self.instance_sd_mv / self.instance_sigma_mv

    @property
    def band(self):
        return ratio_band(self.seeds - 1)

    @property
    def inside(self):
        low, high = self.band
        return low <= self.ratio <= high


def ratio_band(freedom, confidence=CONFIDENCE):
    """The range that a sample sd over the true sigma falls in with the given confidence, for a normal draw."""
    if freedom < 1:
        raise MismatchError("an sd needs two seeds or more")
    tail = (1 - confidence) / 2
    return (math.sqrt(chi2.ppf(tail, freedom) / freedom), math.sqrt(chi2.ppf(1 - tail, freedom) / freedom))


def _shift_mv(values, instance, label):
    value = values.get(instance.name)
    if value is None or not math.isfinite(value):
        raise MismatchError(f"{label}: no delvto of {instance.name}")
    return value * 1e3


def group_draws(instances, nominal, drawn):
    """Each group's draws from delvto in volts, by instance name: nominal from the corner without mismatch, and
    drawn by seed. The nominal value holds the corner's own term and is taken off every draw."""
    if len(drawn) < 2:
        raise MismatchError(f"{len(drawn)} seed{'' if len(drawn) == 1 else 's'}; an sd needs two or more")
    found = []
    for group, members in by_group(instances).items():
        multiplied = [member for member in members if member.mult != 1]
        if multiplied:
            raise MismatchError(f"{group}: {multiplied[0].name} has mult={multiplied[0].mult:g}, which the "
                                f"statistic does not weigh")
        sizes = {(member.model, member.w, member.l) for member in members}
        if len(sizes) > 1:
            raise MismatchError(f"{group}: its instances differ in model or size, {sorted(sizes)}")
        model, w, l = sizes.pop()

        means, shifts = [], []
        for seed, values in sorted(drawn.items()):
            row = [_shift_mv(values, member, f"seed {seed}") - _shift_mv(nominal, member, "nominal")
                   for member in members]
            means.append(statistics.fmean(row))
            shifts += row
        device = Device(model=model, w=w, l=l, fingers=1, units=1)
        found.append(GroupDraws(group, model, len(members), len(drawn), vt_sigma_mv(device, len(members)),
                                statistics.stdev(means), vt_sigma_mv(device, 1), statistics.stdev(shifts)))
    return found


def run_draws(design, corner, seeds, folder, core, workers=None):
    """delvto of every kit transistor of the dai_core netlist core, at the corner without mismatch and on seeds
    1 to seeds of its mismatch section, one ngspice process and folder each. Returns the instances, the nominal
    values and the draws by seed."""
    if seeds < 2:
        raise MismatchError(f"{seeds} seed{'' if seeds == 1 else 's'}; an sd needs two or more")
    instances = map_instances(core, design)
    mapped = [instance for instance in instances if not instance.dummy]
    probes = [instance.probe("delvto") for instance in mapped]
    top = Q_CODES - 1
    setting = Setting(setting_name(0, top), design.il(0), design.trim.ratio(top))

    def one(seed):
        label = "nominal" if seed is None else f"seed_{seed:03d}"
        _, values = run_settings(design, [setting], corner.process, corner.temp, Path(folder) / label,
                                 vdd=corner.vdd, core=core, seed=seed, probes=probes)
        printed = values[setting.name]
        return {instance.name: printed[probe] for instance, probe in zip(mapped, probes)}

    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        results = list(pool.map(one, [None, *range(1, seeds + 1)]))
    return instances, results[0], dict(zip(range(1, seeds + 1), results[1:]))


def seed_table(instances, nominal, drawn):
    """Each group's mean VT shift in mV on every seed, one row a seed, for comparing samples."""
    groups = by_group(instances)
    lines = ["seed " + " ".join(f"{group:>8}" for group in groups)]
    for seed, values in sorted(drawn.items()):
        means = [statistics.fmean(_shift_mv(values, member, f"seed {seed}") - _shift_mv(nominal, member, "nominal")
                                  for member in members) for members in groups.values()]
        lines.append(f"{seed:4d} " + " ".join(f"{mean:8.3f}" for mean in means))
    return "\n".join(lines) + "\n"


def draws_table(found, nominal):
    low, high = found[0].band
    lines = [f"{'group':<6} {'model':<14} {'n':>2} {'kit sigma':>9} {'mean sd':>8} {'ratio':>6} {'in band':>7} "
             f"{'inst sigma':>10} {'inst sd':>8} {'ratio':>6}"]
    for draws in found:
        lines.append(f"{draws.group:<6} {draws.model:<14} {draws.instances:2d} {draws.sigma_mv:9.3f} "
                     f"{draws.mean_sd_mv:8.3f} {draws.ratio:6.3f} {'yes' if draws.inside else 'NO':>7} "
                     f"{draws.instance_sigma_mv:10.3f} {draws.instance_sd_mv:8.3f} {draws.instance_ratio:6.3f}")
    values = [value * 1e3 for value in nominal.values()]
    lines.append(f"VT shifts in mV over {found[0].seeds} seeds; mean sd is the sd of the group's mean shift, "
                 f"inst sd that of each instance's")
    lines.append(f"band of the ratio at {CONFIDENCE:.0%} for {found[0].seeds} seeds: {low:.3f} to {high:.3f}")
    lines.append(f"nominal delvto taken off each draw: {min(values):.4f} to {max(values):.4f} mV")
    return "\n".join(lines) + "\n"
