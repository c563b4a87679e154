from pathlib import Path

import jinja2

from . import TEMPLATES
from .design import PORTS, instance_groups


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True, lstrip_blocks=True,
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render_core(design):
    template = environment().get_template("dai_core.spice.j2")
    return template.render(source=design.source, ports=PORTS, groups=instance_groups(design))


def write_core(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "dai_core.spice"
    path.write_text(render_core(design))
    return path
