import os
from pathlib import Path

PROJECT_ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = PROJECT_ROOT / "templates"


class KitError(RuntimeError):
    pass


def kit_file(*parts):
    """A file of sky130A under $PDK_ROOT, such as kit_file("libs.tech", "magic", "sky130A.magicrc")."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root, "sky130A", *parts)
    if not path.is_file():
        raise KitError(f"{path}: no such sky130A file")
    return path
