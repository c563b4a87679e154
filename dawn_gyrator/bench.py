import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import KitError, kit_file
from .design import L_CODES, Q_CODES
from .netlist import environment, render_core, render_references
from .zin import read_sweep

SWEEP = dict(points_per_decade=100, start_hz="10k", stop_hz="1G")

# Power-up transient that gives each setting its operating point. At 100 ns steps the end point kept a
# 1.4 mV offset between inp and inn at tt -40 C; at 20 ns it is within 20 uV of smaller steps.
OPTRAN = dict(step_ns=20, stop_us=50, ramp="0")
SIMULATION_SECONDS = 600

BENCHES = ("zin", "stab", "tran")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    name: str
    il_ua: float
    ratio: float

    def values(self):
        il, ratio = f"{self.il_ua:.6g}u", f"{self.ratio:.6g}"
        return dict(name=self.name, il=il, ratio=ratio, params=dict(il=il, ratio=ratio))


@dataclass(frozen=True)
class Sine:
    frequency_hz: float
    amplitude_na: float
    cycles: int
    points_per_cycle: int

    @property
    def period(self):
        return 1 / self.frequency_hz

    def values(self):
        step = self.period / self.points_per_cycle
        return dict(frequency=f"{self.frequency_hz:.6g}", amplitude=f"{self.amplitude_na:.6g}n", step=f"{step:.6g}",
                    stop=f"{self.cycles * self.period:.6g}")


# Sine test current of the tran bench, far below the self-resonance of 35 to 47 MHz. At 10 nA the port
# stays linear, as 5 nA gave an L within 0.005% of it. At 200 nA L was already 1.1% above the .ac value.
SINE = Sine(frequency_hz=1e6, amplitude_na=10, cycles=30, points_per_cycle=200)


def device_probes(design, key, name, quantity, path="xdut"):
    """ngspice vectors of one quantity of every finger of a device group, such as MLa's [id]."""
    device = design.devices[key]
    return [f"@m.{path}.x{name.lower()}_{unit}_{finger}.msky130_fd_pr__{device.model}[{quantity}]"
            for unit in range(1, device.units + 1) for finger in range(1, device.fingers + 1)]


def setting_name(lcode, qcode, repeat=False):
    return f"lcode{lcode}_qcode{qcode:02d}" + ("_repeat" if repeat else "")


def zin_settings(design):
    """Every qcode upward at the Lmax setting and at the Lmin setting, then the lowest code of the Lmax setting
    again to show that the run kept its mismatch."""
    settings = [Setting(setting_name(lcode, code), design.il(lcode), design.trim.ratio(code))
                for lcode in (0, L_CODES - 1) for code in range(Q_CODES)]
    settings.append(Setting(setting_name(0, 0, repeat=True), design.il(0), design.trim.ratio(0)))
    return settings


def stab_settings(design):
    top = Q_CODES - 1
    return [Setting(setting_name(code, top), design.il(code), design.trim.ratio(top)) for code in range(L_CODES)]


def tran_settings(design):
    """The Lmax setting at the top qcode, the code that the zin bench's search chooses at every corner."""
    top = Q_CODES - 1
    return [Setting(setting_name(0, top), design.il(0), design.trim.ratio(top))]


BENCH_SETTINGS = dict(zin=zin_settings, stab=stab_settings, tran=tran_settings)


def render_bench(bench, design, settings=None, probes=(), offsets=None, sine=SINE):
    if bench not in BENCHES:
        raise ValueError(f"no bench named {bench}")
    if settings is None:
        settings = BENCH_SETTINGS[bench](design)
    values = [setting.values() for setting in settings]
    circuit = environment().get_template("references.j2").render(settings=values,
                                                                  references=render_references(design, offsets))
    return environment().get_template(f"{bench}.sp.j2").render(
        cell="dai_core", generator="dawn_gyrator.bench", source=design.source, circuit=circuit, settings=values,
        probes=list(probes), optran=OPTRAN, tran=sine.values(), **SWEEP)


# SCHEMATIC RUNS

def kit_library():
    try:
        return kit_file("libs.tech", "combined", "sky130.lib.spice")
    except KitError as error:
        raise SimulationError(str(error)) from None


def simulate(deck, folder, core, process, temp, vdd=1.8, seed=None, cell="dai_core", cap=None):
    """Runs a bench deck on a cell's netlist in its own folder with one ngspice thread.

    The kit's corner, temperature and supply go in under the title line, as signoff adds them. A seed
    selects the corner's mismatch section and fixes the draw, which ngspice keeps across reset.
    Returns ngspice's standard output."""
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = kit_library()
    (folder / ".spiceinit").write_text((library.parent / "spinit").read_text() + "set num_threads=1\n")
    (folder / f"{cell}.spice").write_text(core)

    section = process if seed is None else f"{process}_mm"
    header = [f'.lib "{library}" {section}', f".include {cell}.spice", f".temp {temp:g}", f".param vdd={vdd:g}"]
    if cap is not None:
        # The kit's capacitor corner parameters, read after the corner's own so that they take their place
        if cap not in ("low", "high"):
            raise SimulationError(f"capacitor corner {cap!r} is neither low nor high")
        header.insert(1, f".include {library.parent / 'continuous' / f'parameters_cap_{cap}.spice'}")
    if seed is not None:
        header.append(f".option seed={seed}")
    title, body = deck.split("\n", 1)
    (folder / "bench.sp").write_text("\n".join([title, *header, body]))

    try:
        done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=SIMULATION_SECONDS, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran over {SIMULATION_SECONDS} s in {folder}") from None
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^Error|\bError:", done.stdout + done.stderr):
        raise SimulationError(f"ngspice failed in {folder}; see bench.log there")
    return done.stdout


def probe_values(output, settings, probes, folder):
    """The printed operating-point values, by setting name and probe."""
    values = {}
    sections = re.split(r"(?m)^setting (\S+)$", output)
    found = dict(zip(sections[1::2], sections[2::2]))
    for setting in settings:
        if setting.name not in found:
            raise SimulationError(f"ngspice printed no values for setting {setting.name} in {folder}")
        values[setting.name] = {}
        for probe in probes:
            match = re.search(rf"(?m)^{re.escape(probe)} = (\S+)$", found[setting.name])
            if not match:
                raise SimulationError(f"ngspice printed no value for {probe} in {folder}")
            try:
                value = float(match[1])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SimulationError(f"ngspice printed {match[1]} for {probe} at setting {setting.name} in {folder}, "
                                      f"not a number")
            values[setting.name][probe] = value
    return values


def run_settings(design, settings, process, temp, folder, vdd=1.8, core=None, seed=None, probes=(), offsets=None,
                 bench="zin"):
    """Runs settings of a bench on the schematic; returns the sweep of each setting and the probe values."""
    folder = Path(folder)
    deck = render_bench(bench, design, settings, probes, offsets)
    core = render_core(design, offsets) if core is None else core
    output = simulate(deck, folder, core, process, temp, vdd=vdd, seed=seed)
    names = [setting.name for setting in settings]
    sweeps = dict(zip(names, read_sweeps(folder, names)))
    return sweeps, probe_values(output, settings, probes, folder) if probes else {}


def read_sweeps(folder, names):
    """The sweep that each named setting wrote into folder, in order."""
    found = []
    for name in names:
        path = Path(folder) / f"{name}.dat"
        if not path.is_file():
            raise SimulationError(f"ngspice wrote no {path.name} in {folder}; see bench.log there")
        found.append(read_sweep(path))
    return found
