import re
from dataclasses import dataclass

from .opmodel import GROUPS

KIT_PREFIX = "sky130_fd_pr__"

# Groups that live in the testbench subcircuit dai_core_references, not in dai_core
REFERENCE_GROUPS = ("MTr", "MLr", "MPr")


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    """One kit transistor of a dai_core netlist, with the device group it belongs to, or None for a dummy."""
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    mult: float
    group: str | None
    line: int

    @property
    def dummy(self):
        return self.group is None

    def probe(self, quantity, path="xdut"):
        """The ngspice vector of one quantity of the instance's inner kit device, such as its [delvto]."""
        return f"@m.{path}.{self.name.lower()}.msky130_fd_pr__{self.model}[{quantity}]"


# NETLIST

def _subcircuit(text, cell="dai_core"):
    """The lines of a subcircuit's body, each with its line number, continuation lines joined to the line above."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{cell}\b", line.strip(), re.IGNORECASE)), None)
    if start is None:
        raise MismatchError(f"the netlist has no .subckt {cell}")
    body = []
    for index in range(start + 1, len(lines)):
        line = lines[index].strip()
        if re.match(r"\.ends\b", line, re.IGNORECASE):
            return body
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not body:
                raise MismatchError(f"line {index + 1}: a continuation line with no line above it")
            body[-1] = (body[-1][0], body[-1][1] + " " + line[1:].strip())
            continue
        body.append((index, line))
    raise MismatchError(f"the netlist's .subckt {cell} has no .ends")


def _number(value, name, key):
    try:
        return float(value)
    except ValueError:
        raise MismatchError(f"{name}: {key}={value} is not a plain number") from None


def _parameters(tokens, name):
    found = {}
    for token in tokens:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise MismatchError(f"{name}: cannot read {token!r} as a parameter")
        found[key.lower()] = value
    return found


def _group_of(model, drain, gate, source, body, design):
    for group in GROUPS:
        if design.devices[group.key].model != model or gate != group.gate or body != group.source:
            continue
        if {drain, source} == {group.drain, group.source}:
            return group.name
    return None


def map_instances(text, design):
    """Every kit transistor of the dai_core subcircuit in text, each with its device group of opmodel.GROUPS.

    Drain and source may come in either order, as extraction writes them. An instance whose four terminals are
    one net is a dummy. Kit devices other than transistors carry no VT and are left out. Any other instance, and a group left with no
    instance, is an error that names it."""
    instances = []
    for index, line in _subcircuit(text):
        if line[0] not in "xX":
            continue
        tokens = line.split()
        count = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        positional, named = tokens[:count], tokens[count:]
        name, model = positional[0], positional[-1]
        if len(positional) < 2:
            raise MismatchError(f"{name}: no terminals and no device")
        if not model.startswith(KIT_PREFIX):
            raise MismatchError(f"{name} calls {model}, which is not a kit device")
        model = model[len(KIT_PREFIX):]
        if "fet" not in model:
            continue
        nets = positional[1:-1]
        if len(nets) != 4:
            raise MismatchError(f"{name}: a kit transistor needs four terminals, not {len(nets)}")
        parameters = _parameters(named, name)
        for key in ("w", "l"):
            if key not in parameters:
                raise MismatchError(f"{name}: parameter {key} is missing")
        drain, gate, source, body = nets
        group = None if len(set(nets)) == 1 else _group_of(model, drain, gate, source, body, design)
        if group is None and len(set(nets)) > 1:
            raise MismatchError(f"{name} ({model}, drain {drain}, gate {gate}, source {source}, body {body}) "
                                f"fits no device group of dai_core")
        instances.append(Instance(name, model, drain, gate, source, body, _number(parameters["w"], name, "w"),
                                  _number(parameters["l"], name, "l"),
                                  _number(parameters.get("mult", "1"), name, "mult"), group, index))
    empty = [group.name for group in GROUPS if not any(instance.group == group.name for instance in instances)]
    if empty:
        raise MismatchError(f"the netlist has no instance of {', '.join(empty)}")
    return instances


def by_group(instances):
    """The instances of each group, in the order of opmodel.GROUPS; dummies are left out."""
    return {group.name: [instance for instance in instances if instance.group == group.name] for group in GROUPS}


# GATE OFFSETS

def offset_core(text, design, offsets):
    """A dai_core netlist with each offset group's gates moved to a new net, fed from the old gate net through a
    DC source, so that the group's VT rises by the offset in volts. Offsets on the reference groups are left to
    the testbench's dai_core_references."""
    known = [group.name for group in GROUPS]
    unknown = sorted(set(offsets) - set(known) - set(REFERENCE_GROUPS))
    if unknown:
        raise MismatchError(f"no device group named {', '.join(unknown)}")
    chosen = {group: volts for group, volts in offsets.items() if group in known}
    if not chosen:
        return text

    instances = map_instances(text, design)
    lines = text.splitlines()
    used = {token for line in lines for token in line.split()}
    sources = []
    for group, volts in chosen.items():
        members = by_group(instances)[group]
        gate = members[0].gate
        net = f"{gate}_{group.lower()}"
        if net in used:
            raise MismatchError(f"net {net}, meant for the offset of {group}, is already in the netlist")
        for member in members:
            tokens = lines[member.line].split()
            if len(tokens) < 6 or tokens[2] != gate:
                raise MismatchError(f"{member.name}: its gate is not the third field of line {member.line + 1}, "
                                    f"so it cannot be moved")
            tokens[2] = net
            lines[member.line] = " ".join(tokens)
        sources.append(f"Voffset_{group.lower()} {gate} {net} {volts:.9g}")

    end = next(index for index in range(max(instance.line for instance in instances), len(lines))
               if re.match(r"\.ends\b", lines[index].strip(), re.IGNORECASE))
    lines[end:end] = ["* VT offsets for the mismatch budget", *sources]
    return "\n".join(lines) + "\n"
