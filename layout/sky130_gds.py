from pathlib import Path

import klayout.db as db

# SKY130 GDS layers, as in the kit's KLayout LVS deck and Magic's GDS output style
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "cap2m": (97, 44),
}

# Label and pin purposes on each conductor that carries names
LABEL_PURPOSES = (5, 16, 20)


class InputError(Exception):
    pass


def read_cell(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable GDS file ({str(error).strip()})") from None

    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise InputError(f"{path}: no cell '{cell_name}' (top cells: {tops})")
    return layout, cell
