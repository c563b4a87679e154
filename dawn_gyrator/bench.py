import re
import shutil
import subprocess
from pathlib import Path

from . import KitError, kit_file
from .netlist import environment, render_core
from .zin import analyse, read_sweep

ZIN_SWEEP = dict(points_per_decade=100, start_hz="10k", stop_hz="1G")
SIMULATION_SECONDS = 300


class SimulationError(RuntimeError):
    pass


def render_zin(design):
    return environment().get_template("zin.sp.j2").render(
        source=design.source, il=f"{design.il_ua:g}u", ratio=f"{design.ratio:g}", **ZIN_SWEEP)


def write_benches(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "zin.sp"
    path.write_text(render_zin(design))
    return [path]


def kit_library():
    try:
        return kit_file("libs.tech", "combined", "sky130.lib.spice")
    except KitError as error:
        raise SimulationError(str(error)) from None


def run_zin(design, process, temp, folder, vdd=1.8, core=None, probes=()):
    """Run the zin deck on the schematic (or on the core netlist given) in folder.

    Returns the analysis of its sweep and the operating-point values of the probes, such as
    @m.xdut.xm1a_1_1.msky130_fd_pr__nfet_01v8_lvt[gm].
    """
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = kit_library()
    (folder / ".spiceinit").write_text((library.parent / "spinit").read_text() + "set num_threads=1\n")
    (folder / "dai_core.spice").write_text(render_core(design) if core is None else core)
    deck = render_zin(design).replace(
        ".param il=", f'.lib "{library}" {process}\n.include dai_core.spice\n.temp {temp:g}\n.param vdd={vdd:g}\n.param il=', 1)
    if probes:
        deck = deck.replace("\nop\n", "\nop\n" + "".join(f"print {probe}\n" for probe in probes), 1)
    (folder / "zin.sp").write_text(deck)

    try:
        done = subprocess.run(["ngspice", "-b", "zin.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=SIMULATION_SECONDS)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran over {SIMULATION_SECONDS} s in {folder}") from None
    (folder / "zin.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "Error" in done.stdout or not (folder / "zin.dat").is_file():
        raise SimulationError(f"ngspice failed in {folder}; see zin.log there")
    values = {}
    for probe in probes:
        found = re.search(rf"(?m)^{re.escape(probe)} = (\S+)$", done.stdout)
        if not found:
            raise SimulationError(f"ngspice printed no value for {probe} in {folder}")
        values[probe] = float(found[1])
    return analyse(read_sweep(folder / "zin.dat")), values
