import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .bench import Setting, run_settings
from .design import L_CODES
from .mismatch import offset_core
from .zin import judge

Q_TARGET = 10

# Grid points per ngspice process
BATCH_POINTS = 8

# Kit mismatch: a VT shift of AVT/sqrt(w l) per instance, in mV um
AVT_MV_UM = {"nfet_01v8_lvt": 5.456, "nfet_01v8": 3.356, "pfet_01v8": 5.856, "pfet_01v8_lvt": 10.89}

# Device groups that each draw their own mismatch, with the design key that sizes them
GROUPS = {"M1a": "m1", "M1b": "m1", "M3a": "m3", "M3b": "m3", "M2a": "m2", "M2b": "m2", "MT": "mt", "MTr": "mt",
          "MLa": "ml", "MLb": "ml", "MLr": "ml", "MPa": "mp", "MPb": "mp", "MPr": "mp"}


class WindowError(RuntimeError):
    pass


@dataclass(frozen=True)
class Grid:
    start: float
    stop: float
    step: float

    def ratios(self):
        if not (0 < self.start < self.stop and self.step > 0):
            raise WindowError(f"ratio grid from {self.start:g} to {self.stop:g} in steps of {self.step:g} is empty")
        # The small allowance keeps a stop that is a whole number of steps away, despite rounding
        count = int(math.floor((self.stop - self.start) / self.step + 1e-9)) + 1
        return [round(self.start + index * self.step, 6) for index in range(count)]


@dataclass(frozen=True)
class Job:
    label: str
    process: str
    temp: float
    vdd: float = 1.8
    seed: int | None = None
    offsets: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Window:
    """Edges in r = I_MP/I_ML at one IL code. q_start is None when Q never reaches the target before the port
    fails; stable_to is None when the port never fails on the grid."""
    label: str
    lcode: int
    q_start: float | None
    stable_to: float | None
    reason: str | None
    grid: Grid

    @property
    def width(self):
        if self.q_start is None or self.stable_to is None:
            return None
        return self.stable_to - self.q_start


# EDGES

def _crossing(x0, y0, x1, y1, level):
    if y1 == y0:
        return x1
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def stable_edge(ratios, states, failed):
    """The r where Re(Zin) reaches zero between the last passing state and the first failing one, at index
    failed of a rising grid; the last passing r when the failing port has no Re(Zin) to interpolate."""
    before, after = states[failed - 1], states[failed]
    if after.re_zin_min is None:
        return ratios[failed - 1]
    return _crossing(ratios[failed - 1], before.re_zin_min, ratios[failed], after.re_zin_min, 0.0)


def edges(ratios, states, q_target=Q_TARGET):
    """q_start and stable_to from the states of a rising ratio grid, interpolated between grid points."""
    failed = next((index for index, state in enumerate(states) if not state.passes), None)
    if failed == 0:
        return None, ratios[0], states[0].reason
    tried = range(len(states) if failed is None else failed)

    q_start = None
    for index in tried:
        if states[index].peak.q >= q_target:
            if index == 0:
                raise WindowError(f"Q is {states[0].peak.q:.3g} at the grid's first ratio {ratios[0]:g}, already "
                                  f"at or above {q_target:g}; start the grid lower")
            q_start = _crossing(ratios[index - 1], states[index - 1].peak.q, ratios[index], states[index].peak.q,
                                q_target)
            break

    if failed is None:
        return q_start, None, None
    return q_start, stable_edge(ratios, states, failed), states[failed].reason


# RUNS

def _run(design, job, grid, lcodes, folder, core, block=None):
    """Each IL code's ratios upward in batches of BATCH_POINTS, one ngspice process per batch, until a batch
    holds a failing setting. A port past its edge may oscillate in the power-up transient, which is slow, so
    the search runs few settings beyond the first failure. block, where given, runs the points on the block
    through its own trim in place of the core's testbench."""
    ratios = grid.ratios()
    windows = []
    for lcode in lcodes:
        states = []
        for first in range(0, len(ratios), BATCH_POINTS):
            batch = ratios[first:first + BATCH_POINTS]
            folder_batch = Path(folder) / f"lcode{lcode}_from{first:03d}"
            if block is not None:
                states += [judge(sweep) for sweep in block.sweeps(job, lcode, batch, folder_batch)]
                if not all(state.passes for state in states):
                    break
                continue
            settings = [Setting(f"lcode{lcode}_point{first + index:03d}", design.il(lcode), ratio)
                        for index, ratio in enumerate(batch)]
            sweeps, _ = run_settings(design, settings, job.process, job.temp, folder_batch, vdd=job.vdd, core=core,
                                     seed=job.seed, offsets=job.offsets)
            states += [judge(sweeps[setting.name]) for setting in settings]
            if not all(state.passes for state in states):
                break
        q_start, stable_to, reason = edges(ratios[:len(states)], states)
        windows.append(Window(job.label, lcode, q_start, stable_to, reason, grid))
    return windows


def search(design, jobs, grid, folder, lcodes=(0,), workers=None, progress=sys.stderr, core=None, block=None):
    """Windows of every job, one ngspice process and one folder per job, spread over the cores.

    core is a dai_core netlist to use in place of the schematic, such as the extracted one. A job's VT offsets
    go into a copy of it for that job. block is a TrimWindow, which runs the jobs on the block through its own
    trim instead."""
    if block is not None and (core is not None or any(job.offsets for job in jobs)):
        raise WindowError("a search through the block's trim takes neither a core netlist nor VT offsets")
    folder = Path(folder)
    workers = workers or os.cpu_count() or 1
    labels = [job.label for job in jobs]
    if len(set(labels)) != len(labels):
        raise WindowError("two jobs share a label, and so a run folder")
    bad = [lcode for lcode in lcodes if not 0 <= lcode < L_CODES]
    if bad:
        raise WindowError(f"lcode {bad[0]} is outside 0 to {L_CODES - 1}")
    cores = {job.label: offset_core(core, design, job.offsets) if core is not None else None for job in jobs}
    done = []

    def one(job):
        windows = _run(design, job, grid, lcodes, folder / job.label, cores[job.label], block)
        done.append(job.label)
        if progress:
            print(f"window: {len(done)} of {len(jobs)} runs done ({job.label})", file=progress, flush=True)
        return windows

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, jobs))
    return [window for windows in results for window in windows]


def corner_jobs(corners):
    return [Job(corner.name, corner.process, corner.temp, corner.vdd) for corner in corners]


def sample_jobs(corner, samples, first_seed=1):
    return [Job(f"{corner.name}_sample_{seed}", corner.process, corner.temp, corner.vdd, seed=seed)
            for seed in range(first_seed, first_seed + samples)]


# MISMATCH BUDGET

def vt_sigma_mv(device, instances):
    """The kit's VT mismatch sigma of a group of equal instances in parallel, in mV."""
    sigma = AVT_MV_UM[device.model] / math.sqrt(device.w * device.l)
    if device.model == "nfet_01v8":
        # This card scales its mismatch term with the instance's size
        sigma *= ((0.008 * 8 / device.l + 0.992) * (0.035 * 7 / device.w + 0.965)
                  * (0.001 * 56 / (device.w * device.l) + 0.999))
    return sigma / math.sqrt(instances)


def group_sigmas(design):
    sigmas = {}
    for group, key in GROUPS.items():
        device = design.devices[key]
        sigmas[group] = vt_sigma_mv(device, device.units * device.fingers)
    return sigmas


@dataclass(frozen=True)
class Share:
    """One group's part in the window edges. The per-mV slopes come from the offsets either way; the bends,
    per mV squared, from their mean against the nominal window, and catch a group that narrows the window
    whichever way it is offset."""
    group: str
    sigma_mv: float
    q_start_per_mv: float
    stable_to_per_mv: float
    q_start_bend: float = 0.0
    stable_to_bend: float = 0.0

    @property
    def q_start_sigma(self):
        return abs(self.q_start_per_mv) * self.sigma_mv

    @property
    def stable_to_sigma(self):
        return abs(self.stable_to_per_mv) * self.sigma_mv

    @property
    def q_start_mean_shift(self):
        return self.q_start_bend * self.sigma_mv ** 2

    @property
    def stable_to_mean_shift(self):
        return self.stable_to_bend * self.sigma_mv ** 2


def offset_jobs(corner, step_mv, groups=GROUPS):
    jobs = [Job(f"{corner.name}_nominal", corner.process, corner.temp, corner.vdd)]
    for group in groups:
        for sign, word in ((1, "plus"), (-1, "minus")):
            jobs.append(Job(f"{corner.name}_{group.lower()}_{word}", corner.process, corner.temp, corner.vdd,
                            offsets={group: sign * step_mv * 1e-3}))
    return jobs


def budget(design, windows, corner, step_mv, lcode=0):
    """Edge shifts per mV of each group's VT offset, from the windows of offset_jobs, with the kit's sigma."""
    found = {window.label: window for window in windows if window.lcode == lcode}
    sigmas = group_sigmas(design)
    nominal = found.get(f"{corner.name}_nominal")
    if nominal is None:
        raise WindowError(f"no nominal run at lcode {lcode}")
    shares = []
    for group in GROUPS:
        plus = found.get(f"{corner.name}_{group.lower()}_plus")
        minus = found.get(f"{corner.name}_{group.lower()}_minus")
        if plus is None or minus is None:
            raise WindowError(f"no offset runs for {group} at lcode {lcode}")
        for window in (nominal, plus, minus):
            if window.q_start is None or window.stable_to is None:
                raise WindowError(f"{window.label}: the window has no {'q_start' if window.q_start is None else 'stable_to'} "
                                  f"on the grid, so its shift cannot be measured")
        shares.append(Share(group, sigmas[group],
                            (plus.q_start - minus.q_start) / (2 * step_mv),
                            (plus.stable_to - minus.stable_to) / (2 * step_mv),
                            ((plus.q_start + minus.q_start) / 2 - nominal.q_start) / step_mv ** 2,
                            ((plus.stable_to + minus.stable_to) / 2 - nominal.stable_to) / step_mv ** 2))
    return shares


def combined(shares):
    """The edges' sigma from independent groups: the root sum of squares."""
    return (math.sqrt(sum(share.q_start_sigma ** 2 for share in shares)),
            math.sqrt(sum(share.stable_to_sigma ** 2 for share in shares)))


def mean_shifts(shares):
    """The edges' mean shift under mismatch from the bends, which add."""
    return (sum(share.q_start_mean_shift for share in shares), sum(share.stable_to_mean_shift for share in shares))


# REPORT

def _edge(value, grid, below):
    if value is None:
        return f">{grid.stop:.3f}" if not below else "none"
    return f"{value:.4f}"


def window_table(windows):
    lines = ["run                      lcode  q_start  stable_to  width   first failure"]
    for window in windows:
        width = "-" if window.width is None else f"{window.width:.4f}"
        lines.append(f"{window.label:24s} {window.lcode:5d}  {_edge(window.q_start, window.grid, True):7s}  "
                     f"{_edge(window.stable_to, window.grid, False):9s}  {width:6s}  {window.reason or '-'}")
    return "\n".join(lines) + "\n"


def spread(windows):
    """For each IL code, the highest q_start and the lowest stable_to over the runs, and the gap between them."""
    lines = ["lcode  runs  q_start least..greatest  stable_to least..greatest  common window"]
    for lcode in sorted({window.lcode for window in windows}):
        chosen = [window for window in windows if window.lcode == lcode]
        starts = [window.q_start for window in chosen]
        stops = [window.stable_to for window in chosen]
        highest_start = None if None in starts else max(starts)
        lowest_stop = min((stop for stop in stops if stop is not None), default=None)
        start_text = "none" if highest_start is None else f"{min(starts):.4f}..{highest_start:.4f}"
        beyond = f">{chosen[0].grid.stop:.3f}"
        if lowest_stop is None:
            stop_text = f"{beyond}..{beyond}"
        elif None in stops:
            stop_text = f"{lowest_stop:.4f}..{beyond}"
        else:
            stop_text = f"{lowest_stop:.4f}..{max(stops):.4f}"
        if highest_start is None:
            common = "none: Q stays below the target on some run"
        elif lowest_stop is None:
            common = f"from {highest_start:.4f} to beyond the grid"
        elif lowest_stop > highest_start:
            common = f"{highest_start:.4f} to {lowest_stop:.4f}, {lowest_stop - highest_start:.4f} wide"
        else:
            common = f"none: short by {highest_start - lowest_stop:.4f}"
        lines.append(f"{lcode:5d}  {len(chosen):4d}  {start_text:24s}  {stop_text:26s}  {common}")
    return "\n".join(lines) + "\n"


def budget_table(shares):
    lines = ["group  sigma_vt_mv  d(q_start)/dmV  d(stable_to)/dmV  q_start_sigma  stable_to_sigma  "
             "q_start_mean_shift  stable_to_mean_shift"]
    for share in shares:
        lines.append(f"{share.group:5s}  {share.sigma_mv:11.3f}  {share.q_start_per_mv:14.5f}  "
                     f"{share.stable_to_per_mv:16.5f}  {share.q_start_sigma:13.5f}  {share.stable_to_sigma:15.5f}  "
                     f"{share.q_start_mean_shift:18.5f}  {share.stable_to_mean_shift:20.5f}")
    q_sigma, stable_sigma = combined(shares)
    q_shift, stable_shift = mean_shifts(shares)
    lines.append(f"all    {'':11s}  {'':14s}  {'':16s}  {q_sigma:13.5f}  {stable_sigma:15.5f}  "
                 f"{q_shift:18.5f}  {stable_shift:20.5f}")
    return "\n".join(lines) + "\n"
