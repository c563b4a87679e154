from pathlib import Path

from .netlist import environment

ZIN_SWEEP = dict(points_per_decade=100, start_hz="10k", stop_hz="1G")


def render_zin(design):
    return environment().get_template("zin.sp.j2").render(
        source=design.source, il=f"{design.il_ua:g}u", ratio=f"{design.ratio:g}", **ZIN_SWEEP)


def write_benches(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "zin.sp"
    path.write_text(render_zin(design))
    return [path]
