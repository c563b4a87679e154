from pathlib import Path

import jinja2

from . import TEMPLATES
from .design import PORTS, instance_groups


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True, lstrip_blocks=True,
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render_core(design, offsets=None):
    """The dai_core subcircuit; offsets maps a device such as "MLr" to a VT shift in volts.

    A VT shift is drawn as a DC source in series with the device's gates, so that the gate sees its net
    less the shift, for NMOS and PMOS alike (the kit's delvto adds to vth0 in both)."""
    groups = instance_groups(design)
    offsets = dict(offsets or {})
    sources = []
    for group in groups:
        for device in group["devices"]:
            owner = device["name"].split("_")[0]
            if device["kind"] == "mos" and owner in offsets:
                net = device["gate"]
                device["gate"] = f"{net}_{owner.lower()}"
                source = dict(kind="offset", name=f"offset_{owner.lower()}", plus=net, minus=device["gate"],
                              volts=f"{offsets[owner]:.9g}")
                if source not in sources:
                    sources.append(source)
    unknown = set(offsets) - {device["name"].split("_")[0] for group in groups for device in group["devices"]}
    if unknown:
        raise ValueError(f"no device named {sorted(unknown)} in {design.cell}")
    if sources:
        groups.append(dict(title="VT offsets for the mismatch budget", devices=sources))
    template = environment().get_template("dai_core.spice.j2")
    return template.render(source=design.source, ports=PORTS, groups=groups)


def write_core(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "dai_core.spice"
    path.write_text(render_core(design))
    return path
