import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .bench import Setting, SimulationError, device_probes, run_settings, setting_name
from .design import Q_CODES
from .window import GROUPS, group_sigmas, offset_jobs
from .zin import ZinError, analyse


class SpreadError(ValueError):
    pass


@dataclass(frozen=True)
class Share:
    """One device group's part in the spread of L: the shift of L per mV of its VT offset, the kit's sigma of its
    VT, and the shift of gm1 per mV."""
    group: str
    sigma_mv: float
    l_per_mv: float
    gm1_per_mv: float

    @property
    def l_sigma(self):
        return abs(self.l_per_mv) * self.sigma_mv

    @property
    def gm1_sigma(self):
        return abs(self.gm1_per_mv) * self.sigma_mv


def shares(design, runs, corner, step_mv):
    """Each group's share from the runs of offset_jobs: a dict of job label to (L, gm1)."""
    nominal = runs.get(f"{corner.name}_nominal")
    if nominal is None:
        raise SpreadError(f"no nominal run at {corner.name}")
    sigmas = group_sigmas(design)
    found = []
    for group in GROUPS:
        plus = runs.get(f"{corner.name}_{group.lower()}_plus")
        minus = runs.get(f"{corner.name}_{group.lower()}_minus")
        if plus is None or minus is None:
            raise SpreadError(f"no offset runs for {group} at {corner.name}")
        found.append(Share(group, sigmas[group], (plus[0] - minus[0]) / (2 * step_mv),
                           (plus[1] - minus[1]) / (2 * step_mv)))
    return nominal, found


def combined(found):
    """sigma of L and of gm1 from independent groups, the root sum of squares."""
    return (math.sqrt(sum(share.l_sigma ** 2 for share in found)),
            math.sqrt(sum(share.gm1_sigma ** 2 for share in found)))


def run_offsets(design, corner, step_mv, folder, qcode=Q_CODES - 1, workers=None):
    """L and gm1 of M1a at the Lmax setting and qcode, nominal and with each group's VT offset either way."""
    setting = Setting(setting_name(0, qcode), design.il(0), design.trim.ratio(qcode))
    probes = device_probes(design, "m1", "M1a", "gm")
    jobs = offset_jobs(corner, step_mv)

    def one(job):
        sweeps, values = run_settings(design, [setting], job.process, job.temp, Path(folder) / job.label,
                                      vdd=job.vdd, offsets=job.offsets, probes=probes)
        try:
            inductance = analyse(sweeps[setting.name]).fit.l
        except ZinError as error:
            raise SimulationError(f"{job.label}: {error}") from None
        return job.label, (inductance, sum(values[setting.name][probe] for probe in probes))

    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        return dict(pool.map(one, jobs))


def spread_table(nominal, found):
    l_nominal, gm1_nominal = nominal
    lines = [f"{'group':<6} {'sigma VT (mV)':>13} {'L per mV (%)':>13} {'L sigma (%)':>12} {'gm1 sigma (%)':>14}"]
    for share in sorted(found, key=lambda share: -share.l_sigma):
        lines.append(f"{share.group:<6} {share.sigma_mv:13.3f} {100 * share.l_per_mv / l_nominal:13.4f} "
                     f"{100 * share.l_sigma / l_nominal:12.3f} {100 * share.gm1_sigma / gm1_nominal:14.3f}")
    l_sigma, gm1_sigma = combined(found)
    lines.append(f"all    {'':13} {'':13} {100 * l_sigma / l_nominal:12.3f} {100 * gm1_sigma / gm1_nominal:14.3f}")
    lines.append(f"L {l_nominal * 1e6:.2f} uH, gm1 of M1a {gm1_nominal * 1e6:.3f} uS at the nominal run")
    return "\n".join(lines) + "\n"
