from pathlib import Path

import jinja2

from . import TEMPLATES
from .design import PORTS, REFERENCE_PORTS, instance_groups, reference_groups


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True, lstrip_blocks=True,
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def _owner(device):
    return device["name"].split("_")[0]


def check_offsets(design, offsets):
    known = {_owner(device) for groups in (instance_groups(design), reference_groups(design))
             for group in groups for device in group["devices"]}
    unknown = set(offsets or {}) - known
    if unknown:
        raise ValueError(f"no device named {sorted(unknown)} in {design.cell} or its references")


def _render(design, cell, description, ports, groups, offsets):
    """A subcircuit of groups; offsets maps a device such as "MLr" to a VT shift in volts.

    A VT shift is drawn as a DC source in series with the device's gates, so that the gate sees its net
    less the shift, for NMOS and PMOS alike (the kit's delvto adds to vth0 in both)."""
    check_offsets(design, offsets)
    offsets = dict(offsets or {})
    sources = []
    for group in groups:
        for device in group["devices"]:
            owner = _owner(device)
            if device["kind"] == "mos" and owner in offsets:
                net = device["gate"]
                device["gate"] = f"{net}_{owner.lower()}"
                source = dict(kind="offset", name=f"offset_{owner.lower()}", plus=net, minus=device["gate"],
                              volts=f"{offsets[owner]:.9g}")
                if source not in sources:
                    sources.append(source)
    if sources:
        groups.append(dict(title="VT offsets for the mismatch budget", devices=sources))
    return environment().get_template("cell.spice.j2").render(
        source=design.source, cell=cell, description=description, generator="dawn_gyrator.netlist", ports=ports,
        groups=groups)


def render_core(design, offsets=None):
    return _render(design, "dai_core", "gyrator-C differential active inductor core", PORTS, instance_groups(design),
                   offsets)


def render_references(design, offsets=None):
    """The testbench subcircuit dai_core_references, which stands in for the trim cell."""
    return _render(design, "dai_core_references", "diode references that stand in for the trim cell",
                   REFERENCE_PORTS, reference_groups(design), offsets)


def write_core(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "dai_core.spice"
    path.write_text(render_core(design))
    return path
