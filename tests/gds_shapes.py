import re
from collections import Counter

import klayout.db as db

DBU = 0.001
GRID = 0.005


def nm(microns):
    return int(round(microns / DBU))


def box(left, bottom, right, top):
    return db.Region(db.Box(nm(left), nm(bottom), nm(right), nm(top)))


# Label layer of metal 3, where the generators put the ports
MET3_LABEL = (70, 5)


def top_cell_labels(path, layer=MET3_LABEL):
    """The top cell's name and the texts on one label layer of a GDS file."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    texts = [shape.text.string for shape in top.shapes(layout.layer(*layer)).each() if shape.is_text()]
    return top.name, texts


# A placement comment names the instances that the next getcell draws
PLACEMENT = re.compile(r"^\s*# (.+)\n\s*box values .+\n\s*getcell \$cell\d+ child 0 0$", re.MULTILINE)


def placed_instances(tcl):
    """The kit instances that a generator's Magic Tcl places, dummies left out."""
    return Counter(name for names in PLACEMENT.findall(tcl) for name in names.split() if name != "dummy")
