import re
import sys
from collections import defaultdict
from pathlib import Path

from .opmodel import Layout

# Node 1 and node 2 of each half, in the extracted netlist's names
HALVES = (("inp", "n2a"), ("inn", "n2b"))
NODES = tuple(node for half in HALVES for node in half)

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
VALUE = re.compile(r"([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


class WiringError(ValueError):
    pass


def _farads(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise WiringError(f"{where}: value {text!r} is not a capacitance")
    number, scale = match.groups()
    value = float(number) * SCALES.get((scale or "").lower(), 1.0)
    if value <= 0:
        raise WiringError(f"{where}: value {text!r} is not above zero")
    return value


def _lines(path):
    """The netlist's lines with SPICE continuation lines joined, each with its first line number."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise WiringError(f"{path}: no such netlist") from None
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def capacitors(path):
    """Each wiring capacitor of an extracted netlist as (first node, second node, farads)."""
    found = []
    for number, line in _lines(path):
        if line[:1] not in ("C", "c"):
            continue
        where = f"{path}:{number}"
        fields = line.split()
        if len(fields) != 4:
            raise WiringError(f"{where}: a capacitor needs a name, two nodes and a value, not {line.strip()!r}")
        name, first, second, value = fields
        if first == second:
            raise WiringError(f"{where}: capacitor {name} has both ends on {first}")
        found.append((first, second, _farads(value, where)))
    return found


def wiring(path):
    """The six wiring capacitances of an extracted dai_core netlist as an opmodel.Layout, each the mean of the two
    halves.

    Every net other than node 1 and node 2 counts as AC ground. tail is one for the differential port, by
    symmetry."""
    pairs = defaultdict(float)
    grounded = defaultdict(float)
    for first, second, value in capacitors(path):
        pairs[frozenset((first, second))] += value
        for node, other in ((first, second), (second, first)):
            if node in NODES and other not in NODES:
                grounded[node] += value
    touched = {node for pair in pairs for node in pair}
    missing = [node for node in NODES if node not in touched]
    if missing:
        raise WiringError(f"{path}: no wiring capacitor on {', '.join(missing)}")

    def mean(*pair_list):
        return sum(pairs[frozenset(pair)] for pair in pair_list) / len(pair_list)

    (port_a, inner_a), (port_b, inner_b) = HALVES
    return Layout(node1=(grounded[port_a] + grounded[port_b]) / 2,
                  node2=(grounded[inner_a] + grounded[inner_b]) / 2,
                  across1=mean((port_a, port_b)),
                  across2=mean((inner_a, inner_b)),
                  same=mean((port_a, inner_a), (port_b, inner_b)),
                  opposite=mean((port_a, inner_b), (port_b, inner_a)))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m dawn_gyrator.wiring EXTRACTED_NETLIST", file=sys.stderr)
        return 2
    try:
        layout = wiring(argv[0])
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for name in ("node1", "node2", "across1", "across2", "same", "opposite"):
        print(f"{name} = {getattr(layout, name) * 1e15:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
